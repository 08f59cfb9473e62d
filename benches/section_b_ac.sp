* Section B alone: AC response from its input pair to its band-pass outputs in every band, trim code 16
* benches/section_b_ac.py runs it with the bias voltages that the bias loop gives at the same corner, which it
* sets as vbn_bias, vbp_bias and vcm_bias.

vdd vdd 0 {vdd}
vss vss 0 0

* bias lines from the loop's own operating point
vbn vbn 0 {vbn_bias}
vbp vbp 0 {vbp_bias}
vcm vcm 0 {vcm_bias}

* band enables 010 011 100 110 as the controller's flops drive them
.param band=0
ven2 en2_drv 0 {band>=2 ? vdd : 0}
ven1 en1_drv 0 {band!=2 ? vdd : 0}
ven0 en0_drv 0 {band==1 ? vdd : 0}
ren2 en2_drv en2 1k
ren1 en1_drv en1 1k
ren0 en0_drv en0 1k

* input around vcm, 500 Ohm per side
vsig sig 0 dc 0 ac 1
esp sp vcm sig 0 0.5
esn sn vcm sig 0 -0.5
rsp sp in_p 500
rsn sn in_n 500

* section B and the next stage's gates
xb in_p in_n bp_p bp_n vbn vbp vcm en2 en1 en0 vdd vss section_b
cop bp_p 0 200f
con bp_n 0 200f

.nodeset v(bp_p)=0.6 v(bp_n)=0.6 v(in_p)=0.6 v(in_n)=0.6 v(xb.lp_p)=0.6 v(xb.lp_n)=0.6
.nodeset v(xb.xcore.xfb)=0.6 v(xb.xcore.xin)=0.6 v(xb.xcore.vcasn)=0.653 v(xb.xcore.vcasp)=0.353
.nodeset v(xb.xcore.xfbr)=0.6 v(xb.xcore.xinr)=0.6
* the same nets of the extracted section, whose netlist names them flat; ngspice ignores the set that does
* not exist in a run
.nodeset v(xb.xcore_xfb)=0.6 v(xb.xcore_xin)=0.6 v(xb.xcore_xfbr)=0.6 v(xb.xcore_xinr)=0.6
.nodeset v(xb.xcore_vcasn)=0.653 v(xb.xcore_vcasp)=0.353

* KLU solves the flat extracted section about twenty times faster than the default solver; there is
* no .noise here, which KLU would break.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach b 0 1 2 3
  alterparam band = $b
  reset
  ac dec 100 2e6 40e6
  let gain = db((v(bp_p)-v(bp_n))/(v(in_p)-v(in_n)))
  wrdata section_b_band{$b}.txt gain
end
.endc

.end
