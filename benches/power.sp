* Supply power in the 12 MHz band from a transient, whole filter with the controller clocked

.param trim_code=16

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vrst rst_drv 0 pwl(0 0 1.5u 0 1.501u {vdd})
rrst rst_drv rst_n 1k

* band 3 on the pins from the start; 20 MHz clock with 1 ns edges for 12 cycles after reset and
* throughout the measuring window, where its own power counts (points typed out by
* benches/clock_pwl.py 12 2000 7400 8000 8600 9200 9800)
vb1 band1 0 {vdd}
vb0 band0 0 {vdd}
vclk clk_drv 0 pwl(0.000n 0 2000.000n 0 2001.000n {vdd*1} 2025.000n {vdd*1} 2026.000n 0 2050.000n 0 2051.000n
+ {vdd*1} 2075.000n {vdd*1} 2076.000n 0 2100.000n 0 2101.000n {vdd*1} 2125.000n {vdd*1} 2126.000n 0 2150.000n
+ 0 2151.000n {vdd*1} 2175.000n {vdd*1} 2176.000n 0 2200.000n 0 2201.000n {vdd*1} 2225.000n {vdd*1} 2226.000n
+ 0 2250.000n 0 2251.000n {vdd*1} 2275.000n {vdd*1} 2276.000n 0 2300.000n 0 2301.000n {vdd*1} 2325.000n
+ {vdd*1} 2326.000n 0 2350.000n 0 2351.000n {vdd*1} 2375.000n {vdd*1} 2376.000n 0 2400.000n 0 2401.000n
+ {vdd*1} 2425.000n {vdd*1} 2426.000n 0 2450.000n 0 2451.000n {vdd*1} 2475.000n {vdd*1} 2476.000n 0 2500.000n
+ 0 2501.000n {vdd*1} 2525.000n {vdd*1} 2526.000n 0 2550.000n 0 2551.000n {vdd*1} 2575.000n {vdd*1} 2576.000n
+ 0 7400.000n 0 7401.000n {vdd*1} 7425.000n {vdd*1} 7426.000n 0 7450.000n 0 7451.000n {vdd*1} 7475.000n
+ {vdd*1} 7476.000n 0 7500.000n 0 7501.000n {vdd*1} 7525.000n {vdd*1} 7526.000n 0 7550.000n 0 7551.000n
+ {vdd*1} 7575.000n {vdd*1} 7576.000n 0 7600.000n 0 7601.000n {vdd*1} 7625.000n {vdd*1} 7626.000n 0 7650.000n
+ 0 7651.000n {vdd*1} 7675.000n {vdd*1} 7676.000n 0 7700.000n 0 7701.000n {vdd*1} 7725.000n {vdd*1} 7726.000n
+ 0 7750.000n 0 7751.000n {vdd*1} 7775.000n {vdd*1} 7776.000n 0 7800.000n 0 7801.000n {vdd*1} 7825.000n
+ {vdd*1} 7826.000n 0 7850.000n 0 7851.000n {vdd*1} 7875.000n {vdd*1} 7876.000n 0 7900.000n 0 7901.000n
+ {vdd*1} 7925.000n {vdd*1} 7926.000n 0 7950.000n 0 7951.000n {vdd*1} 7975.000n {vdd*1} 7976.000n 0 8000.000n
+ 0 8001.000n {vdd*1} 8025.000n {vdd*1} 8026.000n 0 8050.000n 0 8051.000n {vdd*1} 8075.000n {vdd*1} 8076.000n
+ 0 8100.000n 0 8101.000n {vdd*1} 8125.000n {vdd*1} 8126.000n 0 8150.000n 0 8151.000n {vdd*1} 8175.000n
+ {vdd*1} 8176.000n 0 8200.000n 0 8201.000n {vdd*1} 8225.000n {vdd*1} 8226.000n 0 8250.000n 0 8251.000n
+ {vdd*1} 8275.000n {vdd*1} 8276.000n 0 8300.000n 0 8301.000n {vdd*1} 8325.000n {vdd*1} 8326.000n 0 8350.000n
+ 0 8351.000n {vdd*1} 8375.000n {vdd*1} 8376.000n 0 8400.000n 0 8401.000n {vdd*1} 8425.000n {vdd*1} 8426.000n
+ 0 8450.000n 0 8451.000n {vdd*1} 8475.000n {vdd*1} 8476.000n 0 8500.000n 0 8501.000n {vdd*1} 8525.000n
+ {vdd*1} 8526.000n 0 8550.000n 0 8551.000n {vdd*1} 8575.000n {vdd*1} 8576.000n 0 8600.000n 0 8601.000n
+ {vdd*1} 8625.000n {vdd*1} 8626.000n 0 8650.000n 0 8651.000n {vdd*1} 8675.000n {vdd*1} 8676.000n 0 8700.000n
+ 0 8701.000n {vdd*1} 8725.000n {vdd*1} 8726.000n 0 8750.000n 0 8751.000n {vdd*1} 8775.000n {vdd*1} 8776.000n
+ 0 8800.000n 0 8801.000n {vdd*1} 8825.000n {vdd*1} 8826.000n 0 8850.000n 0 8851.000n {vdd*1} 8875.000n
+ {vdd*1} 8876.000n 0 8900.000n 0 8901.000n {vdd*1} 8925.000n {vdd*1} 8926.000n 0 8950.000n 0 8951.000n
+ {vdd*1} 8975.000n {vdd*1} 8976.000n 0 9000.000n 0 9001.000n {vdd*1} 9025.000n {vdd*1} 9026.000n 0 9050.000n
+ 0 9051.000n {vdd*1} 9075.000n {vdd*1} 9076.000n 0 9100.000n 0 9101.000n {vdd*1} 9125.000n {vdd*1} 9126.000n
+ 0 9150.000n 0 9151.000n {vdd*1} 9175.000n {vdd*1} 9176.000n 0 9200.000n 0 9201.000n {vdd*1} 9225.000n
+ {vdd*1} 9226.000n 0 9250.000n 0 9251.000n {vdd*1} 9275.000n {vdd*1} 9276.000n 0 9300.000n 0 9301.000n
+ {vdd*1} 9325.000n {vdd*1} 9326.000n 0 9350.000n 0 9351.000n {vdd*1} 9375.000n {vdd*1} 9376.000n 0 9400.000n
+ 0 9401.000n {vdd*1} 9425.000n {vdd*1} 9426.000n 0 9450.000n 0 9451.000n {vdd*1} 9475.000n {vdd*1} 9476.000n
+ 0 9500.000n 0 9501.000n {vdd*1} 9525.000n {vdd*1} 9526.000n 0 9550.000n 0 9551.000n {vdd*1} 9575.000n
+ {vdd*1} 9576.000n 0 9600.000n 0 9601.000n {vdd*1} 9625.000n {vdd*1} 9626.000n 0 9650.000n 0 9651.000n
+ {vdd*1} 9675.000n {vdd*1} 9676.000n 0 9700.000n 0 9701.000n {vdd*1} 9725.000n {vdd*1} 9726.000n 0 9750.000n
+ 0 9751.000n {vdd*1} 9775.000n {vdd*1} 9776.000n 0 9800.000n 0 9801.000n {vdd*1} 9825.000n {vdd*1} 9826.000n
+ 0 9850.000n 0 9851.000n {vdd*1} 9875.000n {vdd*1} 9876.000n 0 9900.000n 0 9901.000n {vdd*1} 9925.000n
+ {vdd*1} 9926.000n 0 9950.000n 0 9951.000n {vdd*1} 9975.000n {vdd*1} 9976.000n 0 10000.000n 0 10001.000n
+ {vdd*1} 10025.000n {vdd*1} 10026.000n 0 10050.000n 0 10051.000n {vdd*1} 10075.000n {vdd*1} 10076.000n 0
+ 10100.000n 0 10101.000n {vdd*1} 10125.000n {vdd*1} 10126.000n 0 10150.000n 0 10151.000n {vdd*1} 10175.000n
+ {vdd*1} 10176.000n 0 10200.000n 0 10201.000n {vdd*1} 10225.000n {vdd*1} 10226.000n 0 10250.000n 0 10251.000n
+ {vdd*1} 10275.000n {vdd*1} 10276.000n 0 10300.000n 0 10301.000n {vdd*1} 10325.000n {vdd*1} 10326.000n 0
+ 10350.000n 0 10351.000n {vdd*1} 10375.000n {vdd*1} 10376.000n 0)
rclk clk_drv clk 1k

vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0

* inputs at rest through the source resistance
vscm scm 0 0.6
rsp scm in_p 500
rsn scm in_n 500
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

* KLU: the standard cells' many small nodes make the sparse solver slow
.option klu

.save i(vdd) v(vdd) v(band1) v(band0) v(xdut.en2) v(xdut.en1) v(xdut.en0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 10u uic
let supply = -v(vdd)*i(vdd)
meas tran power_w avg supply from=8u to=10u
let power_mw = power_w*1e3
print power_mw
* the post script holds the enables to the band pins
wrdata power_logic.txt v(vdd) v(band1) v(band0) v(xdut.en2) v(xdut.en1) v(xdut.en0)
.endc

.end
