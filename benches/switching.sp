* Band switching through the controller: every change into the 4 MHz band and out of the 12 MHz band

.param trim_code=16 tone=10m

* supply ramp, reset, then the controller is clocked into band 3 before the first change
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vrst rst_drv 0 pwl(0 0 1.5u 0 1.501u {vdd})
rrst rst_drv rst_n 1k

* band pins 3 0 3 1 0 3 2 0, changes every 1.8 us from 7 us, 1 ns edges
vb1 b1_drv 0 pwl(0 {vdd*1} 7.0u {vdd*1} 7.001u {vdd*0} 8.8u {vdd*0} 8.801u {vdd*1} 10.6u {vdd*1} 10.601u {vdd*0} 14.2u {vdd*0} 14.201u {vdd*1} 17.8u {vdd*1} 17.801u {vdd*0})
vb0 b0_drv 0 pwl(0 {vdd*1} 7.0u {vdd*1} 7.001u {vdd*0} 8.8u {vdd*0} 8.801u {vdd*1} 12.4u {vdd*1} 12.401u {vdd*0} 14.2u {vdd*0} 14.201u {vdd*1} 16.0u {vdd*1} 16.001u {vdd*0})
rb1 b1_drv band1 1k
rb0 b0_drv band0 1k

* 20 MHz clock, 6 cycles after reset and after each band change, one more than the controller takes to
* load the enables, 1 ns edges (points typed out by
* benches/clock_pwl.py 6 2000 7000 8800 10600 12400 14200 16000 17800)
vclk clk_drv 0 pwl(0.000n 0 2000.000n 0 2001.000n {vdd*1} 2025.000n {vdd*1} 2026.000n 0 2050.000n 0 2051.000n
+ {vdd*1} 2075.000n {vdd*1} 2076.000n 0 2100.000n 0 2101.000n {vdd*1} 2125.000n {vdd*1} 2126.000n 0 2150.000n
+ 0 2151.000n {vdd*1} 2175.000n {vdd*1} 2176.000n 0 2200.000n 0 2201.000n {vdd*1} 2225.000n {vdd*1} 2226.000n
+ 0 2250.000n 0 2251.000n {vdd*1} 2275.000n {vdd*1} 2276.000n 0 7000.000n 0 7001.000n {vdd*1} 7025.000n
+ {vdd*1} 7026.000n 0 7050.000n 0 7051.000n {vdd*1} 7075.000n {vdd*1} 7076.000n 0 7100.000n 0 7101.000n
+ {vdd*1} 7125.000n {vdd*1} 7126.000n 0 7150.000n 0 7151.000n {vdd*1} 7175.000n {vdd*1} 7176.000n 0 7200.000n
+ 0 7201.000n {vdd*1} 7225.000n {vdd*1} 7226.000n 0 7250.000n 0 7251.000n {vdd*1} 7275.000n {vdd*1} 7276.000n
+ 0 8800.000n 0 8801.000n {vdd*1} 8825.000n {vdd*1} 8826.000n 0 8850.000n 0 8851.000n {vdd*1} 8875.000n
+ {vdd*1} 8876.000n 0 8900.000n 0 8901.000n {vdd*1} 8925.000n {vdd*1} 8926.000n 0 8950.000n 0 8951.000n
+ {vdd*1} 8975.000n {vdd*1} 8976.000n 0 9000.000n 0 9001.000n {vdd*1} 9025.000n {vdd*1} 9026.000n 0 9050.000n
+ 0 9051.000n {vdd*1} 9075.000n {vdd*1} 9076.000n 0 10600.000n 0 10601.000n {vdd*1} 10625.000n {vdd*1}
+ 10626.000n 0 10650.000n 0 10651.000n {vdd*1} 10675.000n {vdd*1} 10676.000n 0 10700.000n 0 10701.000n {vdd*1}
+ 10725.000n {vdd*1} 10726.000n 0 10750.000n 0 10751.000n {vdd*1} 10775.000n {vdd*1} 10776.000n 0 10800.000n 0
+ 10801.000n {vdd*1} 10825.000n {vdd*1} 10826.000n 0 10850.000n 0 10851.000n {vdd*1} 10875.000n {vdd*1}
+ 10876.000n 0 12400.000n 0 12401.000n {vdd*1} 12425.000n {vdd*1} 12426.000n 0 12450.000n 0 12451.000n {vdd*1}
+ 12475.000n {vdd*1} 12476.000n 0 12500.000n 0 12501.000n {vdd*1} 12525.000n {vdd*1} 12526.000n 0 12550.000n 0
+ 12551.000n {vdd*1} 12575.000n {vdd*1} 12576.000n 0 12600.000n 0 12601.000n {vdd*1} 12625.000n {vdd*1}
+ 12626.000n 0 12650.000n 0 12651.000n {vdd*1} 12675.000n {vdd*1} 12676.000n 0 14200.000n 0 14201.000n {vdd*1}
+ 14225.000n {vdd*1} 14226.000n 0 14250.000n 0 14251.000n {vdd*1} 14275.000n {vdd*1} 14276.000n 0 14300.000n 0
+ 14301.000n {vdd*1} 14325.000n {vdd*1} 14326.000n 0 14350.000n 0 14351.000n {vdd*1} 14375.000n {vdd*1}
+ 14376.000n 0 14400.000n 0 14401.000n {vdd*1} 14425.000n {vdd*1} 14426.000n 0 14450.000n 0 14451.000n {vdd*1}
+ 14475.000n {vdd*1} 14476.000n 0 16000.000n 0 16001.000n {vdd*1} 16025.000n {vdd*1} 16026.000n 0 16050.000n 0
+ 16051.000n {vdd*1} 16075.000n {vdd*1} 16076.000n 0 16100.000n 0 16101.000n {vdd*1} 16125.000n {vdd*1}
+ 16126.000n 0 16150.000n 0 16151.000n {vdd*1} 16175.000n {vdd*1} 16176.000n 0 16200.000n 0 16201.000n {vdd*1}
+ 16225.000n {vdd*1} 16226.000n 0 16250.000n 0 16251.000n {vdd*1} 16275.000n {vdd*1} 16276.000n 0 17800.000n 0
+ 17801.000n {vdd*1} 17825.000n {vdd*1} 17826.000n 0 17850.000n 0 17851.000n {vdd*1} 17875.000n {vdd*1}
+ 17876.000n 0 17900.000n 0 17901.000n {vdd*1} 17925.000n {vdd*1} 17926.000n 0 17950.000n 0 17951.000n {vdd*1}
+ 17975.000n {vdd*1} 17976.000n 0 18000.000n 0 18001.000n {vdd*1} 18025.000n {vdd*1} 18026.000n 0 18050.000n 0
+ 18051.000n {vdd*1} 18075.000n {vdd*1} 18076.000n 0)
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
bsig sig 0 v = {tone}*sin(2*pi*time*(time < 7.0u ? 12e6 : time < 8.8u ? 4e6 : time < 10.6u ? 12e6 : time < 12.4u ? 6e6 : time < 14.2u ? 4e6 : time < 16.0u ? 12e6 : time < 17.8u ? 8e6 : 4e6))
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
tran 2n 19.6u uic
let vout = v(out_p)-v(out_n)
let vin = v(in_p)-v(in_n)
wrdata switching.txt vout vin v(vdd) v(band1) v(band0) v(xdut.en2) v(xdut.en1) v(xdut.en0)
.endc

.end
