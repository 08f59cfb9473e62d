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
meets the gain row in every band. It does not work yet at slow_cold, so most rows stay open. All figures
are schematic simulations in ngspice (no layout is drawn yet), run with `make bench BENCH=name CORNER=tt`
on the circuit of commit 23fb0ac; none comes from the model, which is not built. CI signs off only the
rows in the table marked "CI"; every other row, with its reason and best figure, is in `signoff/pending`.

![AC response at tt](doc/response_tt.png)

| row | limit | tt result | source |
|---|---|---|---|
| function_typical (gain at nominal f0, whole circuit from power-up) | -1 to +1 dB | -0.62 to +0.09 dB, met | schematic, CI |
| power (12 MHz band, tt) | below 2.5 mW | 2.12 mW, met | schematic, CI |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs in 396 cases, met | Icarus, RTL and gate netlist, CI |
| gain (at measured f0) | -1 to +1 dB | -0.62 to +0.08 dB at tt; -47 to -39 dB at slow_cold, missed | schematic |
| noise (input-referred, -3 dB band) | below 150 uVrms | 106 to 111 uVrms at tt; other corners not run | schematic |
| startup (1 us and 100 us ramps) | below 10 us | 0.73 us and 19.6 us, missed | schematic |
| f0_trimmed | within 3 % | code 13 at tt; -51.6 % at slow_cold after trim, missed | schematic |
| compression, band_switch, bias_loop_margin, cmfb_margin | see the specification | benches written, not run to the end at every corner | schematic |
| model_f0, function_corners, flow rows | see the specification | not built | |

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
