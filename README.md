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

The filter works as a whole at typical. From power-up, with the controller stepping through the bands,
it meets the gain row in every band, and after its own trim search it holds f0 within 3 % over -40 to 85 C.
At slow_cold the gain, noise, compression and loop rows are met at code 16, but the trim search ends at
code 3 with 5.2 % predicted. At fast_hot Q rises with the slices' excess phase, so the gain row is missed
by up to 1 dB and the trimmed f0 by 2.6 %. The start-up on a 100 us supply ramp is still broken by a
latched state of the bias loop. Every row not met, with its figure, is in `signoff/pending`.

Every figure is a schematic simulation in ngspice with section B extracted from its drawing (capacitance
only), unless the table says otherwise; none comes from the model, which is not built. "CI run" is
`.ci/run` on a clean clone of commit dc03c7f. A figure from a later single-bench run names the command
(`signoff sim signoff/channel_filter.toml BENCH --corner CORNER`) and its commit.

![AC response at tt](doc/response_tt.png)

The plot is made by `scripts/plot_response.py` from the ac bench folder of the CI run at tt (trim code 16).

![Section B as drawn](doc/section_b.png)

| row | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| function_typical (code 16) | -1 to +1 dB | 0.451 to 0.949 dB | | | CI run |
| function_corners (own trim search) | -1 to +1 dB | 0.337 to 0.840 dB, code 15 | code 4, bias loop not started, -18.8 to -13.0 dB (bench run on f368fe0) | 1.835 to 3.461 dB, code 28 | CI run |
| gain (code 16) | -1 to +1 dB | 0.436 to 0.918 dB | -0.187 to 0.605 dB | 1.301 to 2.013 dB | CI run |
| gain_mismatch (10 samples, tt) | -1 to +1 dB | 9 samples -0.080 to 2.026 dB, 1 stopped | | | CI run |
| f0_trimmed | within 3 % | code 15, 2.898 % | code 3, 6.115 % at -40 C, no figure at 85 C | code 28, 5.638 % | CI run |
| f0_trimmed_mismatch (5 samples, tt) | within 3 % | worst 4.793 to 10.277 % | | | CI run |
| noise | below 150 uVrms | 102.19 to 114.50 | 88.14 to 100.24 | 106.65 to 121.84 | CI run |
| compression | at least 30 mV | 34.63 to 47.87 mV | 58.16 to 64.69 mV | 26.05 to 29.74 mV | CI run |
| band_switch | below 2 us | 0.358 to 0.620 us | bias loop not started, band 0 never reached after the first change (25.1 dB short, bench run on 72a8f6a) | 0.266 to 0.645 us | CI run |
| bias_loop_margin | at least 50 degrees | 100.49 to 100.66 | 100.33 to 100.42 | 98.96 to 99.21 | CI run |
| cmfb_margin | at least 45 degrees | 62.4 to 83.8 | 59.4 to 81.5 | 61.5 to 82.6 | CI run |
| startup, 1 us ramp | below 10 us | 6.84 us | 9.68 us | | bench run on 681ac26 |
| startup, 100 us ramp | below 10 us | stops at 40.3 us | stops at 55.0 us | | CI run (tt), bench run on 681ac26 (slow_cold) |
| power (12 MHz band) | below 2.5 mW | 2.165 mW | | | CI run |
| cm_error (project row) | at most 20 mV | 1.41 to 1.67 mV | 0.82 to 0.83 mV | 6.36 to 10.47 mV | CI run |
| cm_error_mismatch (project row, 5 samples) | at most 20 mV | up to 284.54 mV, 3 of 77 values over | | | CI run |
| headroom (project row) | at least 50 mV | -96.3 mV | -85.1 mV | -117.0 mV | CI run |
| tied_x_margin (project row) | at least 45 degrees | 53.3 to 100.7 | 56.0 to 103.5 | 49.8 to 94.7 | CI run |
| slice_current_ratio (project row) | 0.99 to 1.01 | 1.0009 | 1.0008 | 1.0011 | CI run |
| lu_b, wide_metal_spacing (project rows, drawn section B) | 0 | 0 and 0 | | | CI run |
| section_b_q (drawn section B alone, code 16) | 2.587 to 3.161 | 2.729 to 3.062 | 2.606 to 2.803 | 2.809 to 3.757 | CI run |
| section B DRC and LVS | 0 errors, match | 0, match for 7 cells | | | CI run |
| logic_bench, logic_reset | 0 | 0 failures in 396 cases | | | CI run, RTL and gate netlist in Icarus |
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
