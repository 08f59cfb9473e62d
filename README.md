# GNSS low-IF channel filter on IHP SG13G2

A fully differential fourth-order Butterworth band-pass for a multi-constellation GNSS receiver. It selects
one of four IF bands (4, 6, 8 or 12 MHz), each with a -3 dB bandwidth of f0/2. Two second-order sections
are stagger-tuned to 0.8365 f0 and 1.1955 f0 with Q = 2.874. Every transconductor is a balanced
differential-pair CCCII whose X-port resistance Rx = 1/gm sets the integrator time constant, and a replica
slice in a constant-gm loop servos Rx to a trimmed rppd string, so f0 follows one resistor and one MIM
capacitor. A band is chosen by enabling slices of 1, 2 and 4 units in every CCCII, switched in their source
legs, so no switch sits in the signal path.

```
            AC coupling        section A (0.8365 f0, gain 2.06)     section B (1.1955 f0, gain 1)
in_p/in_n ──||──┬──────► 6 CCCII banks, C_BP, C_LP, 2 CMFB ───► 6 CCCII banks, C_BP, C_LP, 2 CMFB ──► out_p/out_n
                │              ▲ en[2:0]     ▲ vbn vbp vcm              ▲                 ▲
               vcm             │             └──────────── bias loop ───┴─────────────────┘
                               │                   (replica, trim string, Miller amplifier,
band[1:0] ─► band controller ──┘                    start-up, vcm reference)     ◄── trim[4:0]
clk, rst_n   (synchroniser, two-sample agreement, registered enables)
```

## Results

The filter works as a whole at typical. From power-up, with the controller stepping through the bands, it
meets the gain row in every band, and after its own trim search it holds f0 within 3 % over -40 to 85 C. At
code 16 the gain row is met at every corner, and the trimmed f0 is met at fast_hot too. At slow_cold the
slices run out of headroom at 85 C (design notes), so at the code the search picks (4) f0 reads up to 67 %
low there, and the bias loop does not start, neither in the whole-filter transients nor on the start-up
bench's 1 us ramp. At fast_hot the trimmed channel reads up to 1.70 dB (CI run on ad0692c), because Q rises
when the trim code lowers the slices' currents. On the start-up bench's 100 us supply ramp the run still
stops with "timestep too small" at every corner (design notes). Every row not met, with its figure, is in
`signoff/pending`.

Every figure is a schematic simulation in ngspice with section B extracted from its drawing (capacitance
only), unless the table says otherwise; none comes from the model, which is not built. "CI run" is
`.ci/run` on a clean clone of commit ad0692c. A figure from a later single-bench run names the command
(`signoff sim signoff/channel_filter.toml BENCH --corner CORNER`) and its commit.

out_p and out_n are section B's band-pass nodes. Every figure holds with 200 fF on each, and a larger load
lowers f0, raises the gain and lowers the common-mode loop margin. The trim code is chosen at 27 C as the code
whose worst f0 error over the four bands is smallest, and each band then runs at that code plus its tap
offset (0, 1, 1 and 2 codes).

![AC response at tt](doc/response_tt.png)

The plot is made by `scripts/plot_response.py` from the ac bench folder of the CI run at tt (trim code 16).

![Section B as drawn](doc/section_b.png)

| row | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| function_typical (code 16) | -1 to +1 dB | -0.345 to -0.043 dB | | | CI run on ad0692c |
| function_corners (own trim search) | -1 to +1 dB | -0.494 to -0.075 dB, code 14 | code 4, 4 MHz window refused, gain -12.5 to -15.1 dB across it | 0.796 to 1.701 dB, code 28 | CI run on ad0692c |
| gain (code 16) | -1 to +1 dB | -0.265 to -0.013 dB | -0.768 to -0.097 dB | 0.407 to 0.759 dB | CI run on ad0692c |
| gain_mismatch (10 samples, tt) | -1 to +1 dB | -1.088 to 2.056 dB, 3 samples outside | | | CI run on ad0692c |
| f0_trimmed | within 3 % | code 14, 2.787 % | code 4, 67.38 % (f0 low at 85 C) | code 28, 1.592 % | CI run on ad0692c |
| f0_trimmed_mismatch (5 samples, tt) | within 3 % | 4.049 to 11.63 %, all 5 samples outside | | | CI run on ad0692c |
| noise | below 150 uVrms | 110.8 to 117.4 | 95.34 to 100.4 | 119.0 to 130.8 | CI run on ad0692c |
| compression | at least 30 mV | 47.76 to 57.57 mV | 62.48 to 68.18 mV | 28.83 to 45.59 mV | CI run on ad0692c |
| band_switch | below 2 us | 0.359 to 0.627 us | fails, the final tone is 15.1 dB below its expected level | 0.386 to 0.659 us | CI run on ad0692c |
| bias_loop_margin | at least 50 degrees | 100.42 to 100.65 | 100.27 to 100.42 | 98.86 to 99.20 | CI run on ad0692c |
| cmfb_margin (16 loops; section B extracted, section A schematic) | at least 45 degrees | 54.2 to 95.5 | 52.6 to 94.8 | 54.4 to 95.4 | CI run on ad0692c |
| startup, 1 us ramp | below 10 us | 6.89 us | fails, the bias loop does not start | 4.35 us | CI run on ad0692c |
| startup, 100 us ramp | below 10 us | stops at 40.3 us | stops at 55.0 us | stops at 30.2 us | CI run on ad0692c |
| power (12 MHz band) | below 2.5 mW | 2.199 mW | | | CI run on ad0692c |
| cm_error (project row; section B extracted, section A schematic) | at most 20 mV | 1.36 to 1.72 mV | 0.81 to 0.83 mV | 6.01 to 11.87 mV | CI run on ad0692c |
| cm_error_mismatch (project row, 5 samples; section B extracted, section A schematic) | at most 20 mV | samples 1 to 3 up to 9.36 mV, sample 4 317.5 mV, sample 5 86.06 mV | | | CI run on ad0692c |
| headroom (project row) | at least 50 mV | -94.8 mV | -86.6 mV | -117.5 mV | CI run on ad0692c |
| tied_x_margin (project row) | at least 45 degrees | 64.7 to 100.4 | 67.1 to 103.2 | 61.6 to 94.1 | CI run on ad0692c |
| slice_current_ratio (project row) | 0.99 to 1.01 | 1.0006 | 1.0005 | 1.0007 | CI run on ad0692c |
| lu_b, wide_metal_spacing (project rows, drawn section B) | 0 | 0 and 0 | | | CI run on ad0692c |
| section_b_q (drawn section B alone, code 16) | 2.587 to 3.161 | 2.673 to 2.858 | 2.625 to 2.832 | 2.740 to 3.106 | CI run on ad0692c |
| section B DRC and LVS | 0 errors, match | 0, match for 7 cells | | | CI run on ad0692c |
| logic_bench, logic_reset | 0 | 0 failures in 396 cases | | | CI run on ad0692c, RTL and gate netlist in Icarus |
| model_f0, flow rows | see the specification | not built | | | |

### CPU time of the whole-filter transients

One core, one ngspice thread, `signoff sim ... --samples 0 -j 1` on the cells of 4bf59fd, unless the
table says otherwise. The design notes ("Where the whole-filter transients spend their time") give the
reasons.

| bench | corner | before (4bf59fd) | after | after on |
|---|---|---|---|---|
| function (code 16) | tt | 938 s, 13 842 time points | 663 s, 9 952 time points | f368fe0 |
| switching | tt | 1 320 s, 19 044 time points | 1 004 s, 13 790 time points | 72a8f6a |
| function_trimmed | slow_cold | transient stopped at 7 us after 426 s, scratch copy at code 3 | 1 444 s with the trim search (about 3 minutes), 14 270 time points | f368fe0 |
| switching | slow_cold | 2 555 s, 27 599 time points, scratch copy of the deck | 1 733 s, 19 120 time points | 72a8f6a |

function_trimmed at tt stops on 4bf59fd in the held op of its trim search (code 16, band 0), before its
transient, so the function bench at code 16 stands in for it at tt.

The whole CI run on ad0692c took 6 528 s on this machine's eight cores: the spec stage of channel_filter
5 422 s, its faults 921 s, and the build, the tests and section_b together 185 s, against 7 088 s on
9e26c0a. The design notes ("The CI run outgrew its two hours", "The bench jobs cut again") say where the
time goes. That is within the two hours that CI allows, but not by much, and the same benches have run up to
about 10 % slower on another machine. One change came after that run: in band 1 the staging's held op now
tries the circuit without the deck's own node sets second (design notes, "The bench jobs cut again"); the
cm_error bench at tt with its five samples and the loop bench at tt and fast_hot gave the run's figures again
with it (`signoff sim` on e28cf04, cm_error sample 5 in 362 s).

## Running it

On a fresh machine with the tools below:

| what | command |
|---|---|
| the filter at typical, and its table | `make typical` |
| the tests (measurement code, band controller) | `make test` |
| every sign-off configuration | `make signoff` |

The project needs ngspice, xschem, Yosys (with read_slang), Icarus Verilog, Python 3 with numpy and scipy,
and `signoff`, this machine's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | leaf cells as xschem schematics, drawn by hand except the replica array and the trim string, which `cells/replica.py` and `cells/trim_res.py` type out, and the SPICE levels above them |
| rtl/ | band controller, its synthesis script and its self-checking testbench |
| benches/ | one ngspice deck per row of the specification, block benches, and the scripts that turn their output into figures |
| measure/ | measurement code (f0, gain, noise, compression, settling, loop gain), tested in tests/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the Magic script that draws section B, and its build steps |
| doc/ | design review, design notes |
