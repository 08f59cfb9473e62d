* Compression at f0: one stepped-amplitude transient per band, enables static, trim code 16

.include lib/channel_drive.spi
.include ../cells/channel.spice
.include ../cells/bias_loop.spice
.include ../cells/section_a.spice
.include ../cells/section_b.spice
.include ../cells/cccii_bank.spice

* Tone at the band's nominal f0 in steps of 4, 10, 20, 30, 40, 50, 60, 75 mV peak differential: one sine
* source per step in series, each starting at its step in phase with the others. With sig driven by
* independent voltage sources, Newton finds the held operating point as in the ac bench, where a
* behavioural source of the same tone, or a current into a resistor, stopped it. The 1 MOhm loads give
* the inner nodes and sig a diagonal entry, so KLU accepts the node sets that staging puts on them.
.param f_tone={band==0 ? 4e6 : band==1 ? 6e6 : band==2 ? 8e6 : 12e6} dwell={8/f_tone}
vsig0 tone1 0 sin(0 4m {f_tone} 0)
vsig1 tone2 tone1 sin(0 6m {f_tone} {1*dwell})
vsig2 tone3 tone2 sin(0 10m {f_tone} {2*dwell})
vsig3 tone4 tone3 sin(0 10m {f_tone} {3*dwell})
vsig4 tone5 tone4 sin(0 10m {f_tone} {4*dwell})
vsig5 tone6 tone5 sin(0 10m {f_tone} {5*dwell})
vsig6 tone7 tone6 sin(0 10m {f_tone} {6*dwell})
vsig7 sig tone7 sin(0 15m {f_tone} {7*dwell})
rtone1 tone1 0 1meg
rtone2 tone2 0 1meg
rtone3 tone3 0 1meg
rtone4 tone4 0 1meg
rtone5 tone5 0 1meg
rtone6 tone6 0 1meg
rtone7 tone7 0 1meg
rsig sig 0 1meg

.save v(in_p) v(in_n) v(out_p) v(out_n)

.control
set num_threads=1
* In sign-off this deck runs through benches/staging.py, which finds the operating point in stages and
* drops the optran lines. Run on its own, every operating point is a transient of 80 us (optran), which
* covers the 13 us input coupling and the common-mode loops, and reset restores the default.
set wr_singlescale
set wr_vecnames
compose tone values 4e6 6e6 8e6 12e6

* Trapezoidal integration, with the step held to a fortieth of the tone period. Gear's numerical damping
* lowers the gain at f0 as the step grows: at the 2 ns step that Gear needed in the 4 MHz band, the 12 MHz
* band read 0.04 to 0.22 dB low against the trapezoidal rule, which has no such damping. In the 4 MHz band
* the trapezoidal rule at T/40 and T/80 and Gear at 2 ns agree within 0.3 mV on the 1 dB input (57.57,
* 57.26 and 57.37 mV at tt), at a third of Gear's time points (scratch copies of the staged decks of the CI
* run on 9e26c0a).
foreach b 0 1 2 3
  alterparam band = $b
  reset
  optran 0 0 0 100n 80u 0
  option method=trap
  let tstop = 64/tone[$b]
  let tmax = 1/(40*tone[$b])
  tran 2n $&tstop 0 $&tmax
  let vin = v(in_p)-v(in_n)
  let vout = v(out_p)-v(out_n)
  wrdata compression_band{$b}.txt vin vout
  destroy
end
.endc

.end
