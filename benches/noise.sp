* Channel filter input-referred noise over each band, trim code 16

.include lib/channel_drive.spi
vsig sig 0 dc 0 ac 1
.include ../cells/channel.spice
.include ../cells/bias_loop.spice
.include ../cells/section_a.spice
.include ../cells/section_b.spice
.include ../cells/cccii_bank.spice

* The source resistors are made noiseless, so the figure is the filter's own noise.
.param noisy_source=0

.control
set num_threads=1
* In sign-off this deck runs through benches/staging.py, which finds the operating point in stages and
* drops the optran lines. Run on its own, every operating point is a transient of 80 us (optran), which
* covers the 13 us input coupling and the common-mode loops, and reset restores the default.
set wr_singlescale
set wr_vecnames

compose nominal values 4e6 6e6 8e6 12e6

* Both sweeps span an octave either side of the band's nominal f0, which holds its -3 dB edges at every
* corner and code; the post script fails a band whose edges fall outside. In sign-off, staging runs the ac
* sweep on KLU and the noise sweep on the default solver that .noise needs, which takes about 1.1 s a point
* on this netlist, so the noise sweep covers no more than the band.
foreach b 0 1 2 3
  alterparam band = $b
  reset
  optran 0 0 0 100n 80u 0
  let f_start = nominal[$b]/2
  let f_stop = nominal[$b]*2
  ac dec 100 $&f_start $&f_stop
  let gain = db((v(out_p)-v(out_n))/(v(in_p)-v(in_n)))
  wrdata noise_ac_band{$b}.txt gain
  noise v(out_p,out_n) vsig dec 100 $&f_start $&f_stop
  setplot previous
  wrdata noise_band{$b}.txt inoise_spectrum
end
.endc

.end
