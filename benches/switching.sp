* Band switching through the controller: every change into the 4 MHz band and out of the 12 MHz band

.param trim_code=16 tone=10m

* supply ramp, reset, then the controller is clocked into band 3 before the first change
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vrst rst_drv 0 pwl(0 0 1.5u 0 1.501u {vdd})
rrst rst_drv rst_n 1k

* band pins 3 0 3 1 0 3 2 0, changes every 3.2 us from 7 us, 1 ns edges
vb1 b1_drv 0 pwl(0 {vdd*1} 7.0u {vdd*1} 7.001u {vdd*0} 10.2u {vdd*0} 10.201u {vdd*1} 13.4u {vdd*1} 13.401u {vdd*0} 19.8u {vdd*0} 19.801u {vdd*1} 26.2u {vdd*1} 26.201u {vdd*0})
vb0 b0_drv 0 pwl(0 {vdd*1} 7.0u {vdd*1} 7.001u {vdd*0} 10.2u {vdd*0} 10.201u {vdd*1} 16.6u {vdd*1} 16.601u {vdd*0} 19.8u {vdd*0} 19.801u {vdd*1} 23.0u {vdd*1} 23.001u {vdd*0})
rb1 b1_drv band1 1k
rb0 b0_drv band0 1k

* 20 MHz clock, 6 cycles after reset and after each band change, one more than the controller takes to
* load the enables, 1 ns edges (points typed out
* by benches/clock_pwl.py 6 2000 7000 10200 13400 16600 19800 23000 26200)
vclk clk_drv 0 pwl(0.000n 0 2000.000n 0 2001.000n {vdd*1} 2025.000n {vdd*1} 2026.000n 0 2050.000n 0
+ 2051.000n {vdd*1} 2075.000n {vdd*1} 2076.000n 0 2100.000n 0 2101.000n {vdd*1} 2125.000n {vdd*1} 2126.000n 0
+ 2150.000n 0 2151.000n {vdd*1} 2175.000n {vdd*1} 2176.000n 0 2200.000n 0 2201.000n {vdd*1} 2225.000n {vdd*1}
+ 2226.000n 0 2250.000n 0 2251.000n {vdd*1} 2275.000n {vdd*1} 2276.000n 0 7000.000n 0 7001.000n {vdd*1}
+ 7025.000n {vdd*1} 7026.000n 0 7050.000n 0 7051.000n {vdd*1} 7075.000n {vdd*1} 7076.000n 0 7100.000n 0
+ 7101.000n {vdd*1} 7125.000n {vdd*1} 7126.000n 0 7150.000n 0 7151.000n {vdd*1} 7175.000n {vdd*1} 7176.000n 0
+ 7200.000n 0 7201.000n {vdd*1} 7225.000n {vdd*1} 7226.000n 0 7250.000n 0 7251.000n {vdd*1} 7275.000n {vdd*1}
+ 7276.000n 0 10200.000n 0 10201.000n {vdd*1} 10225.000n {vdd*1} 10226.000n 0 10250.000n 0 10251.000n {vdd*1}
+ 10275.000n {vdd*1} 10276.000n 0 10300.000n 0 10301.000n {vdd*1} 10325.000n {vdd*1} 10326.000n 0
+ 10350.000n 0 10351.000n {vdd*1} 10375.000n {vdd*1} 10376.000n 0 10400.000n 0 10401.000n {vdd*1}
+ 10425.000n {vdd*1} 10426.000n 0 10450.000n 0 10451.000n {vdd*1} 10475.000n {vdd*1} 10476.000n 0
+ 13400.000n 0 13401.000n {vdd*1} 13425.000n {vdd*1} 13426.000n 0 13450.000n 0 13451.000n {vdd*1}
+ 13475.000n {vdd*1} 13476.000n 0 13500.000n 0 13501.000n {vdd*1} 13525.000n {vdd*1} 13526.000n 0
+ 13550.000n 0 13551.000n {vdd*1} 13575.000n {vdd*1} 13576.000n 0 13600.000n 0 13601.000n {vdd*1}
+ 13625.000n {vdd*1} 13626.000n 0 13650.000n 0 13651.000n {vdd*1} 13675.000n {vdd*1} 13676.000n 0
+ 16600.000n 0 16601.000n {vdd*1} 16625.000n {vdd*1} 16626.000n 0 16650.000n 0 16651.000n {vdd*1}
+ 16675.000n {vdd*1} 16676.000n 0 16700.000n 0 16701.000n {vdd*1} 16725.000n {vdd*1} 16726.000n 0
+ 16750.000n 0 16751.000n {vdd*1} 16775.000n {vdd*1} 16776.000n 0 16800.000n 0 16801.000n {vdd*1}
+ 16825.000n {vdd*1} 16826.000n 0 16850.000n 0 16851.000n {vdd*1} 16875.000n {vdd*1} 16876.000n 0
+ 19800.000n 0 19801.000n {vdd*1} 19825.000n {vdd*1} 19826.000n 0 19850.000n 0 19851.000n {vdd*1}
+ 19875.000n {vdd*1} 19876.000n 0 19900.000n 0 19901.000n {vdd*1} 19925.000n {vdd*1} 19926.000n 0
+ 19950.000n 0 19951.000n {vdd*1} 19975.000n {vdd*1} 19976.000n 0 20000.000n 0 20001.000n {vdd*1}
+ 20025.000n {vdd*1} 20026.000n 0 20050.000n 0 20051.000n {vdd*1} 20075.000n {vdd*1} 20076.000n 0
+ 23000.000n 0 23001.000n {vdd*1} 23025.000n {vdd*1} 23026.000n 0 23050.000n 0 23051.000n {vdd*1}
+ 23075.000n {vdd*1} 23076.000n 0 23100.000n 0 23101.000n {vdd*1} 23125.000n {vdd*1} 23126.000n 0
+ 23150.000n 0 23151.000n {vdd*1} 23175.000n {vdd*1} 23176.000n 0 23200.000n 0 23201.000n {vdd*1}
+ 23225.000n {vdd*1} 23226.000n 0 23250.000n 0 23251.000n {vdd*1} 23275.000n {vdd*1} 23276.000n 0
+ 26200.000n 0 26201.000n {vdd*1} 26225.000n {vdd*1} 26226.000n 0 26250.000n 0 26251.000n {vdd*1}
+ 26275.000n {vdd*1} 26276.000n 0 26300.000n 0 26301.000n {vdd*1} 26325.000n {vdd*1} 26326.000n 0
+ 26350.000n 0 26351.000n {vdd*1} 26375.000n {vdd*1} 26376.000n 0 26400.000n 0 26401.000n {vdd*1}
+ 26425.000n {vdd*1} 26426.000n 0 26450.000n 0 26451.000n {vdd*1} 26475.000n {vdd*1} 26476.000n 0)
rclk clk_drv clk 1k

* trim pins, code 16
vt4 t4_drv 0 {vdd*floor(trim_code/16)}
vt3 t3_drv 0 {vdd*(floor(trim_code/8)-2*floor(trim_code/16))}
vt2 t2_drv 0 {vdd*(floor(trim_code/4)-2*floor(trim_code/8))}
vt1 t1_drv 0 {vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vt0 t0_drv 0 {vdd*(trim_code-2*floor(trim_code/2))}
rt4 t4_drv t4 1k
rt3 t3_drv t3 1k
rt2 t2_drv t2 1k
rt1 t1_drv t1 1k
rt0 t0_drv t0 1k

* tone at the nominal f0 of the band the pins ask for, 500 Ohm per side
bsig sig 0 v = {tone}*sin(2*pi*time*(time < 7.0u ? 12e6 : time < 10.2u ? 4e6 : time < 13.4u ? 12e6 : time < 16.6u ? 6e6 : time < 19.8u ? 4e6 : time < 23.0u ? 12e6 : time < 26.2u ? 8e6 : 4e6))
vscm scm 0 0.6
esp sp scm sig 0 0.5
esn sn scm sig 0 -0.5
rsp sp in_p 500
rsn sn in_n 500

cop out_p 0 200f
con out_n 0 200f

* pin and wire capacitance of the digital inputs
cpclk clk 0 20f
cprst rst_n 0 20f
cpb1 band1 0 20f
cpb0 band0 0 20f

xdut in_p in_n out_p out_n band1 band0 t4 t3 t2 t1 t0 clk rst_n vdd vss filter

.include ../cells/filter.spice
.include ../cells/channel.spice
.include ../cells/bias_loop.spice
.include ../cells/section_a.spice
.include ../cells/section_b.spice
.include ../cells/cccii_bank.spice

.save v(out_p) v(out_n) v(in_p) v(in_n) v(vdd) v(band1) v(band0) v(xdut.en2) v(xdut.en1) v(xdut.en0)

.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 29.4u uic
let vout = v(out_p)-v(out_n)
let vin = v(in_p)-v(in_n)
wrdata switching.txt vout vin v(vdd) v(band1) v(band0) v(xdut.en2) v(xdut.en1) v(xdut.en0)
.endc

.end
