* Drive and load of the analog channel: supply, source, output load, enables and trim

.param noisy_source=1 source_cm=0.6 band=0 trim_code=16
.include tap_code.spi

vdd vdd 0 {vdd}
vss vss 0 0

* the deck's own stimulus on sig, split around the source common mode, 500 Ohm per side
vscm scm 0 {source_cm}
esp sp scm sig 0 0.5
esn sn scm sig 0 -0.5
rsp sp in_p 500 noisy={noisy_source}
rsn sn in_n 500 noisy={noisy_source}

* next stage gates
cop out_p 0 200f
con out_n 0 200f

* enables as the controller's flops drive them (band 0 to 3: 010 011 100 110), trim pins from static levels
ven2 en2_drv 0 {band>=2 ? vdd : 0}
ven1 en1_drv 0 {band!=2 ? vdd : 0}
ven0 en0_drv 0 {band==1 ? vdd : 0}
ren2 en2_drv en2 1k
ren1 en1_drv en1 1k
ren0 en0_drv en0 1k
vt4 t4_drv 0 {vdd*floor(tap_code/16)}
vt3 t3_drv 0 {vdd*(floor(tap_code/8)-2*floor(tap_code/16))}
vt2 t2_drv 0 {vdd*(floor(tap_code/4)-2*floor(tap_code/8))}
vt1 t1_drv 0 {vdd*(floor(tap_code/2)-2*floor(tap_code/4))}
vt0 t0_drv 0 {vdd*(tap_code-2*floor(tap_code/2))}
rt4 t4_drv t4 1k
rt3 t3_drv t3 1k
rt2 t2_drv t2 1k
rt1 t1_drv t1 1k
rt0 t0_drv t0 1k

xdut in_p in_n out_p out_n en2 en1 en0 t4 t3 t2 t1 t0 vdd vss channel

* starting guess of the operating point: the design's bias voltages at tt, the same at every corner
.nodeset v(xdut.vbn)=0.34 v(xdut.vbp)=0.675 v(xdut.vcm)=0.6 v(xdut.xbias.xcore.x)=0.565 v(xdut.xbias.xcore.tap)=0.565
.nodeset v(xdut.xbias.xcore.kick)=0 v(xdut.xbias.xcore.iref)=0.555 v(xdut.xbias.xcore.nbias)=0.34
.nodeset v(xdut.xbias.xcore.xrep.d1)=0.6 v(xdut.xbias.xcore.xrep.d2)=0.68 v(xdut.xbias.xcore.xrep.src)=0.234
.nodeset v(xdut.xbias.xcore.vcasn)=0.653 v(xdut.xbias.xcore.vcasp)=0.353
.nodeset v(xdut.ia_p)=0.6 v(xdut.ia_n)=0.6 v(xdut.mid_p)=0.6 v(xdut.mid_n)=0.6 v(out_p)=0.6 v(out_n)=0.6
.nodeset v(xdut.xa.lp_p)=0.6 v(xdut.xa.lp_n)=0.6 v(xdut.xb.lp_p)=0.6 v(xdut.xb.lp_n)=0.6
.nodeset v(xdut.xa.xcore.xfb)=0.6 v(xdut.xa.xcore.xin)=0.6 v(xdut.xb.xcore.xfb)=0.6 v(xdut.xb.xcore.xin)=0.6
.nodeset v(xdut.xa.xcore.vcasn)=0.653 v(xdut.xa.xcore.vcasp)=0.353 v(xdut.xb.xcore.vcasn)=0.653 v(xdut.xb.xcore.vcasp)=0.353
.nodeset v(xdut.xa.xcore.xfbr)=0.6 v(xdut.xa.xcore.xinr)=0.6 v(xdut.xb.xcore.xfbr)=0.6 v(xdut.xb.xcore.xinr)=0.6
* the same nets of the extracted section B, whose netlist names them flat; ngspice ignores the set that
* does not exist in a run
.nodeset v(xdut.xb.xcore_xfb)=0.6 v(xdut.xb.xcore_xin)=0.6 v(xdut.xb.xcore_xfbr)=0.6 v(xdut.xb.xcore_xinr)=0.6
.nodeset v(xdut.xb.xcore_vcasn)=0.653 v(xdut.xb.xcore_vcasp)=0.353
