* Common-mode error of every node pair with a Z-port imbalance of up to 20 % of its Z bias, every band

.param band=0 trim_code=16
.param units={band==0 ? 2 : band==1 ? 3 : band==2 ? 4 : 6}

* Z ratios that end on one node of each pair; benches/cm_error_post.py checks them against the sections.
* Section A's input bank counts at 4.5 in every band, a little above the 4.33 of its 6 MHz band.
.param nz_abp=6.5 nz_alp=1 nz_bbp=4 nz_blp=1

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
xca1 abp_p abp_n vcm fb1 vbn vdd vss cmfb
xca2 alp_p alp_n vcm fb2 vbn vdd vss cmfb
cwa1 abp_p vss 40f
cwa2 abp_n vss 40f

* section B with the channel's output load
xb abp_p abp_n bbp_p bbp_n blp_p blp_n vbn vbp vcm fb3 fb4 en2 en1 en0 vdd vss biquad_b
xcb1 bbp_p bbp_n vcm fb3 vbn vdd vss cmfb
xcb2 blp_p blp_n vcm fb4 vbn vdd vss cmfb
cob1 bbp_p 0 200f
cob2 bbp_n 0 200f

* A unit slice's pair and tail on vbn measure the drain bias of a unit, so the injected imbalance follows
* the bias loop at every corner. Each drain carries half of i(vsense).
vsense vdd sense 0
xsp sense vcm stail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xsn sense vcm stail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u m=1
xst stail vbn sswitch vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u m=1
xss sswitch vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u m=1

* imbalance into both nodes of every pair: imbalance times 20 % of the Z bias, positive into the node
vimbalance imbalance 0 0
bap vss abp_p i = v(imbalance)*0.2*nz_abp*units*i(vsense)/2
ban vss abp_n i = v(imbalance)*0.2*nz_abp*units*i(vsense)/2
blp vss alp_p i = v(imbalance)*0.2*nz_alp*units*i(vsense)/2
bln vss alp_n i = v(imbalance)*0.2*nz_alp*units*i(vsense)/2
bbp vss bbp_p i = v(imbalance)*0.2*nz_bbp*units*i(vsense)/2
bbn vss bbp_n i = v(imbalance)*0.2*nz_bbp*units*i(vsense)/2
bcp vss blp_p i = v(imbalance)*0.2*nz_blp*units*i(vsense)/2
bcn vss blp_n i = v(imbalance)*0.2*nz_blp*units*i(vsense)/2

* released start-up and the design's bias voltages as the starting guess
.nodeset v(vbn)=0.34 v(vbp)=0.675 v(vcm)=0.6 v(xbias.xcore.x)=0.565 v(xbias.xcore.tap)=0.565
.nodeset v(xbias.xcore.kick)=0 v(xbias.xcore.iref)=0.555 v(xbias.xcore.nbias)=0.34 v(xbias.xcore.vcasn)=0.653 v(xbias.xcore.vcasp)=0.353
.nodeset v(xbias.xcore.xrep.d1)=0.6 v(xbias.xcore.xrep.d2)=0.68 v(xbias.xcore.xrep.src)=0.234
.nodeset v(abp_p)=0.6 v(abp_n)=0.6 v(alp_p)=0.6 v(alp_n)=0.6 v(bbp_p)=0.6 v(bbp_n)=0.6 v(blp_p)=0.6 v(blp_n)=0.6

.include ../cells/bias_loop.spice
.include ../cells/section_a.spice
.include ../cells/section_b.spice
.include ../cells/cccii_bank.spice

* benches/cm_error_post.py --simulate runs the same sweeps from staged node sets, where every operating
* point converges by Newton. As a plain deck each band's first point is an 80 us transient (optran), as in
* the other channel benches, and reset restores the default, so optran follows every reset.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach b 0 1 2 3
  alterparam band = $b
  reset
  optran 0 0 0 100n 80u 0
  dc vimbalance 0 1 0.25
  wrdata cm_error_{$b}_push.txt v(abp_p) v(abp_n) v(alp_p) v(alp_n) v(bbp_p) v(bbp_n) v(blp_p) v(blp_n) v(vcm)
  dc vimbalance 0 -1 -0.25
  wrdata cm_error_{$b}_pull.txt v(abp_p) v(abp_n) v(alp_p) v(alp_n) v(bbp_p) v(bbp_n) v(blp_p) v(blp_n) v(vcm)
end
.endc

.end
