* Follower loops at the tied X nodes of both sections and at the replica's X port: loop gain by two injections, every band

.param band=0 trim_code=16

vdd vdd 0 {vdd}
vss vss 0 0

* band enables 010 011 100 110 as the controller's flops drive them, trim pins static
ven2 en2_drv 0 {band>=2 ? vdd : 0}
ven1 en1_drv 0 {band!=2 ? vdd : 0}
ven0 en0_drv 0 {band==1 ? vdd : 0}
ren2 en2_drv en2 1k
ren1 en1_drv en1 1k
ren0 en0_drv en0 1k
vt4 t4 0 {vdd*floor(trim_code/16)}
vt3 t3 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vt2 t2 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vt1 t1 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vt0 t0 0 {vdd*(trim_code-2*floor(trim_code/2))}

* the channel's bias and sections, inputs at vcm as the coupling network holds them
xbias vbn vbp vcm t4 t3 t2 t1 t0 vdd vss bias_loop
xa vcm vcm mid_p mid_n vbn vbp vcm en2 en1 en0 vdd vss section_a
xb mid_p mid_n out_p out_n vbn vbp vcm en2 en1 en0 vdd vss section_b
cop out_p 0 200f
con out_n 0 200f

* Loops opened by benches/tied_x_post.py, which moves every pair gate that a net reaches onto a net of its
* own: instance path, net, node side, gate side. The gates' capacitance stays on the gate side and the X
* outputs, the tied capacitor and every other load stay on the node, so the break keeps the loading intact.
*@open xa.xcore xfb nafb gafb
*@open xa.xcore xin nain gain
*@open xb.xcore xfb nbfb gbfb
*@open xb.xcore xin nbin gbin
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

* released start-up and the design's bias voltages as the starting guess
.nodeset v(vbn)=0.34 v(vbp)=0.675 v(vcm)=0.6 v(xbias.xcore.x)=0.565 v(xbias.xcore.tap)=0.565
.nodeset v(xbias.xcore.kick)=0 v(xbias.xcore.iref)=0.555 v(xbias.xcore.nbias)=0.34 v(xbias.xcore.vcasn)=0.653 v(xbias.xcore.vcasp)=0.353
.nodeset v(xbias.xcore.xrep.d1)=0.6 v(xbias.xcore.xrep.d2)=0.68 v(xbias.xcore.xrep.src)=0.234
.nodeset v(mid_p)=0.6 v(mid_n)=0.6 v(out_p)=0.6 v(out_n)=0.6 v(nrep)=0.565 v(grep)=0.565

.include ../cells/bias_loop.spice
.include ../cells/section_a.spice
.include ../cells/section_b.spice
.include ../cells/cccii_bank.spice


.control
set num_threads=1
* Newton and gmin stepping fail from the node sets (see the design notes), so each band's operating point
* is a transient of 80 us (optran), taken once and written out. benches/tied_x_post.py then runs the ten
* injections of the band from node sets on every node of it, where Newton converges in a few iterations.
* reset restores the default, so optran follows every reset.
foreach b 0 1 2 3
  alterparam band = $b
  reset
  optran 0 0 0 100n 80u 0
  op
  wrnodev tied_x_op{$b}.ic
end
.endc

.end
