* Constant-gm bias loop: start-up from zero with the supply ramped in 1 us and in 100 us

.param ramp=1u trim_code=16

* Supply ramp from zero. The controller's reset loads the band 0 enables (010); this deck instead holds
* them low through the ramp and loads band 3 (110), the largest tail load, 0.5 us after it.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vss vss 0 0
ven en_drv 0 pwl(0 0 {ramp+0.5u} 0 {ramp+0.501u} {vdd})
ren2 en_drv en2 1k
ren1 en_drv en1 1k
ren0 en0 0 1k
cen2 en2 0 20f
cen1 en1 0 20f
cen0 en0 0 20f
vt4 t4 0 pwl(0 0 {ramp} {vdd*floor(trim_code/16)})
vt3 t3 0 pwl(0 0 {ramp} {vdd*(floor(trim_code/8)-2*floor(trim_code/16))})
vt2 t2 0 pwl(0 0 {ramp} {vdd*(floor(trim_code/4)-2*floor(trim_code/8))})
vt1 t1 0 pwl(0 0 {ramp} {vdd*(floor(trim_code/2)-2*floor(trim_code/4))})
vt0 t0 0 pwl(0 0 {ramp} {vdd*(trim_code-2*floor(trim_code/2))})

xbias vbn vbp vcm t4 t3 t2 t1 t0 vdd vss bias_loop

* both sections, input at vcm, channel output load
xa vcm vcm mid_p mid_n vbn vbp vcm en2 en1 en0 vdd vss section_a
xb mid_p mid_n out_p out_n vbn vbp vcm en2 en1 en0 vdd vss section_b
cop out_p 0 200f
con out_n 0 200f
cwvbn vbn vss 100f
cwvbp vbp vss 100f
cwvcm vcm vss 100f

* tail monitor: a unit tail and its switch on vbn, drain held near the pairs' common source
xmon dmon vbn smon vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xmsw smon vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
vmon dsrc dmon 0
emon dsrc 0 vol='min(0.3, v(vdd)/4)'

.include ../cells/bias_loop.spice
.include ../cells/section_a.spice
.include ../cells/section_b.spice
.include ../cells/cccii_bank.spice

.control
set num_threads=1
foreach r 1e-6 100e-6
  alterparam ramp = $r
  reset
  let tstop = $r + 25e-6
  let tfrom = tstop - 1e-6
  let t95 = 0.95*$r
  tran 100n $&tstop uic
  let itail = i(vmon)
  meas tran ifinal avg itail from=$&tfrom to=$&tstop
  if ifinal < 1e-6
    let settle_us = 1000
  else
    let err = abs(itail/ifinal - 1)
    meas tran tsettle when err=0.01 cross=last
    let settle_us = max(tsettle - t95, 0)*1e6
  end
  let ifinal_ua = ifinal*1e6
  print settle_us ifinal_ua
end
.endc

.end
