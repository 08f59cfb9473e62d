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

The filter works as a whole at typical: from power-up, with the controller stepping through the bands, it
meets the gain row in every band. At fast_hot it runs but misses the gain row by up to 0.72 dB, and at
slow_cold every operating point found by a transient stops with "timestep too small", so most rows have no
slow_cold figure yet. Every figure below is a schematic simulation in ngspice unless it names the drawn
section; none comes from the model, which is not built. Each names its run: "CI run" is
`.ci/run` on a clean clone of commit 8922b9f (circuit as now, benches before the start-up bench's last
change), and "bench run" is `make bench BENCH=name CORNER=corner` on the commit named. Every row not met,
with its figure, is in `signoff/pending`.

![AC response at tt, CI run](doc/response_tt.png)

The plot is made by `scripts/plot_response.py` from the ac bench folder of the CI run at tt.

![Section B as drawn](doc/section_b.png)

| row | limit | tt | slow_cold | fast_hot | run |
|---|---|---|---|---|---|
| function_typical | -1 to +1 dB | 0.685 to 0.935 dB | | | bench run, ee8cf76 tree with the common-mode redesign |
| gain | -1 to +1 dB | 0.691 to 0.899 dB | no operating point | 1.075 to 1.717 dB | CI run |
| gain_mismatch (10 samples, tt) | -1 to +1 dB | -0.002 to 2.275 dB | | | CI run |
| f0_trimmed | within 3 % | code 13, 2.739 % | code 0, search at the end of the range | code 29, 3.292 % | CI run |
| f0_trimmed_mismatch (5 samples, tt) | within 3 % | 4.29 to 11.69 % | | | CI run |
| noise | below 150 uVrms | 102.96 to 105.84 | no operating point | 114.58 to 117.92 | CI run |
| bias_loop_margin | at least 50 degrees | 100.7 to 101.1 | no operating point | | CI run |
| cmfb_margin | at least 45 degrees | 62.2 | 62.9 | 59.7 | bench run, 546c601 |
| startup, 1 us ramp | below 10 us | 6.84 us | 9.68 us | | bench run, 681ac26 |
| startup, 100 us ramp | below 10 us | stops at 40.3 us | stops at 55.0 us | | bench run, 681ac26 |
| cm_error (project row) | at most 20 mV | 1.57 mV | 0.81 mV | 9.3 mV | bench run, 546c601 |
| headroom (project row) | at least 50 mV | -93.7 mV | | | bench run, ee8cf76 |
| slice_current_ratio (project row) | 0.99 to 1.01 | 1.0009 | 1.0008 | 1.0011 | bench run, 681ac26 |
| lu_b, wide_metal_spacing (project rows, drawn section B) | 0 | 0 and 0 | | | rule check, c6dfbcd |
| section_b_q (drawn section B alone) | see signoff/section_b.toml | 3.25 to 6.39 | 3.24 to 5.21 | 3.19 to 9.62 | extracted, cd000cb |
| logic_bench, logic_reset | 0 | 0 failures in 396 cases | | | Icarus, RTL and gate netlist |
| band_switch | below 2 us | 0.354 to 0.595 us | 30-minute limit reached | 0.396 to 0.736 us | CI run |
| bias_loop_margin at fast_hot | at least 50 degrees | | | 99.2 to 99.7 | CI run |
| compression | at least 30 mV | 30-minute limit reached | no operating point | 30-minute limit reached | CI run |
| power (12 MHz band) | below 2.5 mW | 2.184 mW | | | bench run, 2a22909 |
| tied_x_margin (project row) | at least 45 degrees | 30-minute limit reached | 30-minute limit reached | 30-minute limit reached | bench run, 2a22909 |
| model_f0, function_corners, flow rows | see the specification | not built | | | |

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
