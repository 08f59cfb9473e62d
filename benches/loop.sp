* Constant-gm bias loop: loop gain by two injections at the amplifier output, both sections as the tail load, every band

.param band=0 trim_code=16
.include lib/tap_code.spi

vdd vdd 0 {vdd}
vss vss 0 0

* band enables 010 011 100 110 as the controller's flops drive them, trim pins static
ven2 en2_drv 0 {band>=2 ? vdd : 0}
ven1 en1_drv 0 {band!=2 ? vdd : 0}
ven0 en0_drv 0 {band==1 ? vdd : 0}
ren2 en2_drv en2 1k
ren1 en1_drv en1 1k
ren0 en0_drv en0 1k
vt4 t4 0 {vdd*floor(tap_code/16)}
vt3 t3 0 {vdd*(floor(tap_code/8)-2*floor(tap_code/16))}
vt2 t2 0 {vdd*(floor(tap_code/4)-2*floor(tap_code/8))}
vt1 t1 0 {vdd*(floor(tap_code/2)-2*floor(tap_code/4))}
vt0 t0 0 {vdd*(tap_code-2*floor(tap_code/2))}

* loop opened between the amplifier (drive) and the tail line (vbn)
xbias drive vbn vbp vcm t4 t3 t2 t1 t0 vdd vss bias_core
vprobe vbn drive dc 0 ac 0
iprobe 0 vbn dc 0 ac 0

* both sections, inputs at vcm as the coupling network holds them, with the channel's output load
xa vcm vcm mid_p mid_n vbn vbp vcm en2 en1 en0 vdd vss section_a
xb mid_p mid_n out_p out_n vbn vbp vcm en2 en1 en0 vdd vss section_b
cop out_p 0 200f
con out_n 0 200f

* released start-up and the design's bias voltages as the starting guess
.nodeset v(vbn)=0.34 v(vbp)=0.675 v(vcm)=0.6 v(xbias.x)=0.565 v(xbias.tap)=0.565
.nodeset v(xbias.kick)=0 v(xbias.iref)=0.555 v(xbias.nbias)=0.34 v(xbias.vcasn)=0.653 v(xbias.vcasp)=0.353
.nodeset v(xbias.xrep.d1)=0.6 v(xbias.xrep.d2)=0.68 v(xbias.xrep.src)=0.234
.nodeset v(drive)=0.34 v(mid_p)=0.6 v(mid_n)=0.6 v(out_p)=0.6 v(out_n)=0.6

.include ../cells/bias_loop.spice
.include ../cells/section_a.spice
.include ../cells/section_b.spice
.include ../cells/cccii_bank.spice


.control
set num_threads=1
* In sign-off this deck runs through benches/staging.py, which finds the operating point in stages and
* drops the optran lines. Run on its own, every operating point is a transient of 80 us (optran), which
* covers the 13 us input coupling and the common-mode loops, and reset restores the default.
set wr_singlescale
set wr_vecnames

foreach b 0 1 2 3
  alterparam band = $b
  reset
  optran 0 0 0 100n 80u 0
  alter @vprobe[acmag] = 1
  ac dec 40 100 1e10
  wrdata loop_{$b}_series.txt v(vbn) i(vprobe)
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 40 100 1e10
  wrdata loop_{$b}_shunt.txt v(vbn) i(vprobe)
  alter @iprobe[acmag] = 0
end
.endc

.end
