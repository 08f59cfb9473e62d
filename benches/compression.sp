* Compression at f0: one stepped-amplitude transient per band, enables static, trim code 16

.include lib/channel_drive.spi
.include ../cells/channel.spice
.include ../cells/bias_loop.spice
.include ../cells/section_a.spice
.include ../cells/section_b.spice
.include ../cells/cccii_bank.spice

* tone at the band's nominal f0 in steps of 4, 10, 20, 30, 40, 50, 60, 75 mV peak differential
.param f_tone={band==0 ? 4e6 : band==1 ? 6e6 : band==2 ? 8e6 : 12e6} dwell={8/f_tone}
bsig sig 0 v = pwl(time, {0*dwell}, 4m, {1*dwell-20n}, 4m, {1*dwell}, 10m, {2*dwell-20n}, 10m, {2*dwell}, 20m, {3*dwell-20n}, 20m, {3*dwell}, 30m, {4*dwell-20n}, 30m, {4*dwell}, 40m, {5*dwell-20n}, 40m, {5*dwell}, 50m, {6*dwell-20n}, 50m, {6*dwell}, 60m, {7*dwell-20n}, 60m, {7*dwell}, 75m, {8*dwell-20n}, 75m)*sin(2*pi*{f_tone}*time)
* A load on sig gives the node a diagonal entry, so KLU accepts the node set that staging puts on it.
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

* Gear's numerical damping lowers the gain at f0 as the step grows, most at the large amplitudes and in the
* 4 MHz band, so the step stays at 2 ns in every band and is not scaled with the tone period.
foreach b 0 1 2 3
  alterparam band = $b
  reset
  optran 0 0 0 100n 80u 0
  let tstop = 64/tone[$b]
  tran 2n $&tstop
  let vin = v(in_p)-v(in_n)
  let vout = v(out_p)-v(out_n)
  wrdata compression_band{$b}.txt vin vout
  destroy
end
.endc

.end
