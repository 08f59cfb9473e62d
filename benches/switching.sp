* Band switching through the controller: every change into the 4 MHz band and out of the 12 MHz band

.param trim_code=16 tone=10m

* supply ramp, reset, then the controller is clocked into band 3 before the first change
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vrst rst_drv 0 pwl(0 0 1.5u 0 1.501u {vdd})
rrst rst_drv rst_n 1k

* band pins 3 0 3 1 0 3 2 0, changes every 1.7 us from 7 us, 1 ns edges
vb1 b1_drv 0 pwl(0 {vdd*1} 7.0u {vdd*1} 7.001u {vdd*0} 8.7u {vdd*0} 8.701u {vdd*1} 10.4u {vdd*1} 10.401u {vdd*0} 13.8u {vdd*0} 13.801u {vdd*1} 17.2u {vdd*1} 17.201u {vdd*0})
vb0 b0_drv 0 pwl(0 {vdd*1} 7.0u {vdd*1} 7.001u {vdd*0} 8.7u {vdd*0} 8.701u {vdd*1} 12.1u {vdd*1} 12.101u {vdd*0} 13.8u {vdd*0} 13.801u {vdd*1} 15.5u {vdd*1} 15.501u {vdd*0})
rb1 b1_drv band1 1k
rb0 b0_drv band0 1k

* 20 MHz clock, 6 cycles after reset and after each band change, one more than the controller takes to
* load the enables, 1 ns edges (points typed out by
* benches/clock_pwl.py 6 2000 7000 8700 10400 12100 13800 15500 17200)
vclk clk_drv 0 pwl(0.000n 0 2000.000n 0 2001.000n {vdd*1} 2025.000n {vdd*1} 2026.000n 0 2050.000n 0 2051.000n
+ {vdd*1} 2075.000n {vdd*1} 2076.000n 0 2100.000n 0 2101.000n {vdd*1} 2125.000n {vdd*1} 2126.000n 0 2150.000n
+ 0 2151.000n {vdd*1} 2175.000n {vdd*1} 2176.000n 0 2200.000n 0 2201.000n {vdd*1} 2225.000n {vdd*1} 2226.000n
+ 0 2250.000n 0 2251.000n {vdd*1} 2275.000n {vdd*1} 2276.000n 0 7000.000n 0 7001.000n {vdd*1} 7025.000n
+ {vdd*1} 7026.000n 0 7050.000n 0 7051.000n {vdd*1} 7075.000n {vdd*1} 7076.000n 0 7100.000n 0 7101.000n
+ {vdd*1} 7125.000n {vdd*1} 7126.000n 0 7150.000n 0 7151.000n {vdd*1} 7175.000n {vdd*1} 7176.000n 0 7200.000n
+ 0 7201.000n {vdd*1} 7225.000n {vdd*1} 7226.000n 0 7250.000n 0 7251.000n {vdd*1} 7275.000n {vdd*1} 7276.000n
+ 0 8700.000n 0 8701.000n {vdd*1} 8725.000n {vdd*1} 8726.000n 0 8750.000n 0 8751.000n {vdd*1} 8775.000n
+ {vdd*1} 8776.000n 0 8800.000n 0 8801.000n {vdd*1} 8825.000n {vdd*1} 8826.000n 0 8850.000n 0 8851.000n
+ {vdd*1} 8875.000n {vdd*1} 8876.000n 0 8900.000n 0 8901.000n {vdd*1} 8925.000n {vdd*1} 8926.000n 0 8950.000n
+ 0 8951.000n {vdd*1} 8975.000n {vdd*1} 8976.000n 0 10400.000n 0 10401.000n {vdd*1} 10425.000n {vdd*1}
+ 10426.000n 0 10450.000n 0 10451.000n {vdd*1} 10475.000n {vdd*1} 10476.000n 0 10500.000n 0 10501.000n {vdd*1}
+ 10525.000n {vdd*1} 10526.000n 0 10550.000n 0 10551.000n {vdd*1} 10575.000n {vdd*1} 10576.000n 0 10600.000n 0
+ 10601.000n {vdd*1} 10625.000n {vdd*1} 10626.000n 0 10650.000n 0 10651.000n {vdd*1} 10675.000n {vdd*1}
+ 10676.000n 0 12100.000n 0 12101.000n {vdd*1} 12125.000n {vdd*1} 12126.000n 0 12150.000n 0 12151.000n {vdd*1}
+ 12175.000n {vdd*1} 12176.000n 0 12200.000n 0 12201.000n {vdd*1} 12225.000n {vdd*1} 12226.000n 0 12250.000n 0
+ 12251.000n {vdd*1} 12275.000n {vdd*1} 12276.000n 0 12300.000n 0 12301.000n {vdd*1} 12325.000n {vdd*1}
+ 12326.000n 0 12350.000n 0 12351.000n {vdd*1} 12375.000n {vdd*1} 12376.000n 0 13800.000n 0 13801.000n {vdd*1}
+ 13825.000n {vdd*1} 13826.000n 0 13850.000n 0 13851.000n {vdd*1} 13875.000n {vdd*1} 13876.000n 0 13900.000n 0
+ 13901.000n {vdd*1} 13925.000n {vdd*1} 13926.000n 0 13950.000n 0 13951.000n {vdd*1} 13975.000n {vdd*1}
+ 13976.000n 0 14000.000n 0 14001.000n {vdd*1} 14025.000n {vdd*1} 14026.000n 0 14050.000n 0 14051.000n {vdd*1}
+ 14075.000n {vdd*1} 14076.000n 0 15500.000n 0 15501.000n {vdd*1} 15525.000n {vdd*1} 15526.000n 0 15550.000n 0
+ 15551.000n {vdd*1} 15575.000n {vdd*1} 15576.000n 0 15600.000n 0 15601.000n {vdd*1} 15625.000n {vdd*1}
+ 15626.000n 0 15650.000n 0 15651.000n {vdd*1} 15675.000n {vdd*1} 15676.000n 0 15700.000n 0 15701.000n {vdd*1}
+ 15725.000n {vdd*1} 15726.000n 0 15750.000n 0 15751.000n {vdd*1} 15775.000n {vdd*1} 15776.000n 0 17200.000n 0
+ 17201.000n {vdd*1} 17225.000n {vdd*1} 17226.000n 0 17250.000n 0 17251.000n {vdd*1} 17275.000n {vdd*1}
+ 17276.000n 0 17300.000n 0 17301.000n {vdd*1} 17325.000n {vdd*1} 17326.000n 0 17350.000n 0 17351.000n {vdd*1}
+ 17375.000n {vdd*1} 17376.000n 0 17400.000n 0 17401.000n {vdd*1} 17425.000n {vdd*1} 17426.000n 0 17450.000n 0
+ 17451.000n {vdd*1} 17475.000n {vdd*1} 17476.000n 0)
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
bsig sig 0 v = {tone}*sin(2*pi*time*(time < 7.0u ? 12e6 : time < 8.7u ? 4e6 : time < 10.4u ? 12e6 : time < 12.1u ? 6e6 : time < 13.8u ? 4e6 : time < 15.5u ? 12e6 : time < 17.2u ? 8e6 : 4e6))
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
tran 2n 18.9u uic
let vout = v(out_p)-v(out_n)
let vin = v(in_p)-v(in_n)
wrdata switching.txt vout vin v(vdd) v(band1) v(band0) v(xdut.en2) v(xdut.en1) v(xdut.en0)
.endc

.end
