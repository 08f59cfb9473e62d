* Follower loops at the tied X nodes of both sections and at the replica's X port: loop gain by two injections, every band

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

* the channel's bias and sections, inputs at vcm as the coupling network holds them
xbias vbn vbp vcm t4 t3 t2 t1 t0 vdd vss bias_loop
xa vcm vcm mid_p mid_n vbn vbp vcm en2 en1 en0 vdd vss section_a
xb mid_p mid_n out_p out_n vbn vbp vcm en2 en1 en0 vdd vss section_b
cop out_p 0 200f
con out_n 0 200f

* Loops opened by benches/tied_x_post.py, which moves every pair gate that a net reaches onto a net of its
* own: instance path, net, node side, gate side. The gates' capacitance stays on the gate side and the X
* outputs, the tied capacitor and every other load stay on the node, so the break keeps the loading intact.
* Section B is flat as extracted: its nets open in xb, and their wire capacitance stays on the node side.
*@open xa.xcore xfb nafb gafb
*@open xa.xcore xin nain gain
*@open xb xcore_xfb nbfb gbfb
*@open xb xcore_xin nbin gbin
*@open xbias.xcore.xrep x nrep grep

* probes, gate side positive, and the shunt injections into the gate side
vpafb gafb nafb dc 0 ac 0
iiafb 0 gafb dc 0 ac 0
vpain gain nain dc 0 ac 0
iiain 0 gain dc 0 ac 0
vpbfb gbfb nbfb dc 0 ac 0
iibfb 0 gbfb dc 0 ac 0
vpbin gbin nbin dc 0 ac 0
iibin 0 gbin dc 0 ac 0
vprep grep nrep dc 0 ac 0
iirep 0 grep dc 0 ac 0

* For the replica's injections only, benches/tied_x_post.py raises this capacitor to 1 F, which holds vbn
* at AC ground: the break at the replica's X gate then opens the replica's follower loop alone, not the
* bias loop through the amplifier as well. DC and the other loops see 1 aF.
chold vbn 0 1e-18

* released start-up and the design's bias voltages, the staged operating point's starting guess
.nodeset v(vbn)=0.34 v(vbp)=0.675 v(vcm)=0.6 v(xbias.xcore.x)=0.565 v(xbias.xcore.tap)=0.565
.nodeset v(xbias.xcore.kick)=0 v(xbias.xcore.iref)=0.555 v(xbias.xcore.nbias)=0.34 v(xbias.xcore.vcasn)=0.653 v(xbias.xcore.vcasp)=0.353
.nodeset v(xbias.xcore.xrep.d1)=0.6 v(xbias.xcore.xrep.d2)=0.68 v(xbias.xcore.xrep.src)=0.234
.nodeset v(mid_p)=0.6 v(mid_n)=0.6 v(out_p)=0.6 v(out_n)=0.6

.include ../cells/bias_loop.spice
.include ../cells/section_a.spice
.include ../cells/section_b.spice
.include ../cells/cccii_bank.spice

.end
