* Whole filter from power-up: the controller steps through the four bands, a tone at each nominal f0

.param trim_code=16 tone=10m t_reset=1.5u t_band1=8u t_band2=12.5u t_band3=17u t_stop=21u burst=0.6u

* supply ramp from zero, 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* reset released after the ramp
vrst rst_drv 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
rrst rst_drv rst_n 1k

* band pins 00, 01, 10, 11 at the three change times, 1 ns edges
vb0 b0_drv 0 pwl(0 0 {t_band1} 0 {t_band1+1n} {vdd} {t_band2} {vdd} {t_band2+1n} 0 {t_band3} 0 {t_band3+1n} {vdd})
vb1 b1_drv 0 pwl(0 0 {t_band2} 0 {t_band2+1n} {vdd})
rb0 b0_drv band0 1k
rb1 b1_drv band1 1k

* 20 MHz clock, 12 cycles after each band change, 1 ns edges (points typed out by
* benches/clock_pwl.py 12 8000 12500 17000)
vclk clk_drv 0 pwl(0.000n 0 8000.000n 0 8001.000n {vdd*1} 8025.000n {vdd*1} 8026.000n 0 8050.000n 0 8051.000n {vdd*1} 8075.000n
+ {vdd*1} 8076.000n 0 8100.000n 0 8101.000n {vdd*1} 8125.000n {vdd*1} 8126.000n 0 8150.000n 0 8151.000n {vdd*1}
+ 8175.000n {vdd*1} 8176.000n 0 8200.000n 0 8201.000n {vdd*1} 8225.000n {vdd*1} 8226.000n 0 8250.000n 0
+ 8251.000n {vdd*1} 8275.000n {vdd*1} 8276.000n 0 8300.000n 0 8301.000n {vdd*1} 8325.000n {vdd*1} 8326.000n 0
+ 8350.000n 0 8351.000n {vdd*1} 8375.000n {vdd*1} 8376.000n 0 8400.000n 0 8401.000n {vdd*1} 8425.000n {vdd*1}
+ 8426.000n 0 8450.000n 0 8451.000n {vdd*1} 8475.000n {vdd*1} 8476.000n 0 8500.000n 0 8501.000n {vdd*1}
+ 8525.000n {vdd*1} 8526.000n 0 8550.000n 0 8551.000n {vdd*1} 8575.000n {vdd*1} 8576.000n 0 12500.000n 0
+ 12501.000n {vdd*1} 12525.000n {vdd*1} 12526.000n 0 12550.000n 0 12551.000n {vdd*1} 12575.000n {vdd*1}
+ 12576.000n 0 12600.000n 0 12601.000n {vdd*1} 12625.000n {vdd*1} 12626.000n 0 12650.000n 0 12651.000n {vdd*1}
+ 12675.000n {vdd*1} 12676.000n 0 12700.000n 0 12701.000n {vdd*1} 12725.000n {vdd*1} 12726.000n 0 12750.000n 0
+ 12751.000n {vdd*1} 12775.000n {vdd*1} 12776.000n 0 12800.000n 0 12801.000n {vdd*1} 12825.000n {vdd*1}
+ 12826.000n 0 12850.000n 0 12851.000n {vdd*1} 12875.000n {vdd*1} 12876.000n 0 12900.000n 0 12901.000n {vdd*1}
+ 12925.000n {vdd*1} 12926.000n 0 12950.000n 0 12951.000n {vdd*1} 12975.000n {vdd*1} 12976.000n 0 13000.000n 0
+ 13001.000n {vdd*1} 13025.000n {vdd*1} 13026.000n 0 13050.000n 0 13051.000n {vdd*1} 13075.000n {vdd*1}
+ 13076.000n 0 17000.000n 0 17001.000n {vdd*1} 17025.000n {vdd*1} 17026.000n 0 17050.000n 0 17051.000n {vdd*1}
+ 17075.000n {vdd*1} 17076.000n 0 17100.000n 0 17101.000n {vdd*1} 17125.000n {vdd*1} 17126.000n 0 17150.000n 0
+ 17151.000n {vdd*1} 17175.000n {vdd*1} 17176.000n 0 17200.000n 0 17201.000n {vdd*1} 17225.000n {vdd*1}
+ 17226.000n 0 17250.000n 0 17251.000n {vdd*1} 17275.000n {vdd*1} 17276.000n 0 17300.000n 0 17301.000n {vdd*1}
+ 17325.000n {vdd*1} 17326.000n 0 17350.000n 0 17351.000n {vdd*1} 17375.000n {vdd*1} 17376.000n 0 17400.000n 0
+ 17401.000n {vdd*1} 17425.000n {vdd*1} 17426.000n 0 17450.000n 0 17451.000n {vdd*1} 17475.000n {vdd*1}
+ 17476.000n 0 17500.000n 0 17501.000n {vdd*1} 17525.000n {vdd*1} 17526.000n 0 17550.000n 0 17551.000n {vdd*1}
+ 17575.000n {vdd*1} 17576.000n 0)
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
bsig sig 0 v = {tone}*sin(2*pi*time*(time < {t_band1} ? 4e6 : time < {t_band2} ? 6e6 : time < {t_band3} ? 8e6 : 12e6))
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

.save v(in_p) v(in_n) v(out_p) v(out_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 21u uic
let vin = v(in_p)-v(in_n)
let vout = v(out_p)-v(out_n)
wrdata function.txt vin vout
.endc

.end
