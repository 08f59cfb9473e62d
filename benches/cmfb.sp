* Common-mode feedback loops of both sections: loop gain by two injections at each vcmfb line, every band

.param band=0 trim_code=16

vdd vdd 0 {vdd}
vss vss 0 0

ven2 en2_drv 0 {band>=2 ? vdd : 0}
ven1 en1_drv 0 {band!=2 ? vdd : 0}
ven0 en0_drv 0 {band==1 ? vdd : 0}
ren2 en2_drv en2 1k
ren1 en1_drv en1 1k
ren0 en0_drv en0 1k
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

xbias vbn vbp vcm t4 t3 t2 t1 t0 vdd vss bias_loop

* section A with its input at vcm, as the coupling network holds it
xa vcm vcm abp_p abp_n alp_p alp_n vbn vbp vcm fb1 fb2 en2 en1 en0 vdd vss biquad_a
xca1 abp_p abp_n vcm drv1 vbn vdd vss cmfb
xca2 alp_p alp_n vcm drv2 vbn vdd vss cmfb
cwa1 abp_p vss 40f
cwa2 abp_n vss 40f

* section B with the channel's output load
xb abp_p abp_n bbp_p bbp_n blp_p blp_n vbn vbp vcm fb3 fb4 en2 en1 en0 vdd vss biquad_b
xcb1 bbp_p bbp_n vcm drv3 vbn vdd vss cmfb
xcb2 blp_p blp_n vcm drv4 vbn vdd vss cmfb
cob1 bbp_p 0 200f
cob2 bbp_n 0 200f

* probes between each error amplifier and its correction sinks
vp1 fb1 drv1 dc 0 ac 0
ii1 0 fb1 dc 0 ac 0
vp2 fb2 drv2 dc 0 ac 0
ii2 0 fb2 dc 0 ac 0
vp3 fb3 drv3 dc 0 ac 0
ii3 0 fb3 dc 0 ac 0
vp4 fb4 drv4 dc 0 ac 0
ii4 0 fb4 dc 0 ac 0

* released start-up and the design's bias voltages as the starting guess
.nodeset v(vbn)=0.34 v(vbp)=0.675 v(vcm)=0.6 v(xbias.xcore.x)=0.565 v(xbias.xcore.tap)=0.565
.nodeset v(xbias.xcore.kick)=0 v(xbias.xcore.iref)=0.555 v(xbias.xcore.nbias)=0.34 v(xbias.xcore.vcasn)=0.653 v(xbias.xcore.vcasp)=0.353
.nodeset v(xbias.xcore.xrep.d1)=0.6 v(xbias.xcore.xrep.d2)=0.68 v(xbias.xcore.xrep.src)=0.234
.nodeset v(abp_p)=0.6 v(abp_n)=0.6 v(alp_p)=0.6 v(alp_n)=0.6 v(bbp_p)=0.6 v(bbp_n)=0.6 v(blp_p)=0.6 v(blp_n)=0.6

.include ../cells/bias_loop.spice
.include ../cells/section_a.spice
.include ../cells/section_b.spice
.include ../cells/cccii_bank.spice

* benches/cmfb_post.py --simulate runs the same injections from staged node sets, where every operating
* point converges by Newton, in about a tenth of the time of the transients below.
.control
set num_threads=1
* Newton and gmin stepping fail from the node sets (see the design notes), so every operating point is
* a transient of 80 us (optran), which covers the 13 us input coupling and the common-mode loops.
* reset restores the default, so optran follows every reset.
set wr_singlescale
set wr_vecnames

foreach b 0 1 2 3
  alterparam band = $b
  reset
  optran 0 0 0 100n 80u 0
  * alter takes the source name as vp{$k}; the form @vp$k[acmag] is silently ignored
  foreach k 1 2 3 4
    alter vp{$k} acmag = 1
    ac dec 40 1e4 1e10
    wrdata cmfb_{$b}_{$k}_series.txt v(fb{$k}) i(vp{$k})
    alter vp{$k} acmag = 0
    alter ii{$k} acmag = 1
    ac dec 40 1e4 1e10
    wrdata cmfb_{$b}_{$k}_shunt.txt v(fb{$k}) i(vp{$k})
    alter ii{$k} acmag = 0
  end
end
.endc

.end
