* Whole filter from power-up: the controller steps through the four bands, a tone at each nominal f0

.param trim_code=16 tone=10m t_reset=1.5u t_band1=9u t_band2=11.5u t_band3=14u t_stop=16.5u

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

* 20 MHz clock, 6 cycles after each band change, one more than the controller takes to load the enables,
* 1 ns edges (points typed out by benches/clock_pwl.py 6 9000 11500 14000)
vclk clk_drv 0 pwl(0.000n 0 9000.000n 0 9001.000n {vdd*1} 9025.000n {vdd*1} 9026.000n 0 9050.000n 0 9051.000n
+ {vdd*1} 9075.000n {vdd*1} 9076.000n 0 9100.000n 0 9101.000n {vdd*1} 9125.000n {vdd*1} 9126.000n 0 9150.000n
+ 0 9151.000n {vdd*1} 9175.000n {vdd*1} 9176.000n 0 9200.000n 0 9201.000n {vdd*1} 9225.000n {vdd*1} 9226.000n
+ 0 9250.000n 0 9251.000n {vdd*1} 9275.000n {vdd*1} 9276.000n 0 11500.000n 0 11501.000n {vdd*1} 11525.000n
+ {vdd*1} 11526.000n 0 11550.000n 0 11551.000n {vdd*1} 11575.000n {vdd*1} 11576.000n 0 11600.000n 0 11601.000n
+ {vdd*1} 11625.000n {vdd*1} 11626.000n 0 11650.000n 0 11651.000n {vdd*1} 11675.000n {vdd*1} 11676.000n 0
+ 11700.000n 0 11701.000n {vdd*1} 11725.000n {vdd*1} 11726.000n 0 11750.000n 0 11751.000n {vdd*1} 11775.000n
+ {vdd*1} 11776.000n 0 14000.000n 0 14001.000n {vdd*1} 14025.000n {vdd*1} 14026.000n 0 14050.000n 0 14051.000n
+ {vdd*1} 14075.000n {vdd*1} 14076.000n 0 14100.000n 0 14101.000n {vdd*1} 14125.000n {vdd*1} 14126.000n 0
+ 14150.000n 0 14151.000n {vdd*1} 14175.000n {vdd*1} 14176.000n 0 14200.000n 0 14201.000n {vdd*1} 14225.000n
+ {vdd*1} 14226.000n 0 14250.000n 0 14251.000n {vdd*1} 14275.000n {vdd*1} 14276.000n 0)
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

* KLU: the standard cells' many small nodes make the sparse solver slow
.option klu

.save v(in_p) v(in_n) v(out_p) v(out_n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 16.5u uic
let vin = v(in_p)-v(in_n)
let vout = v(out_p)-v(out_n)
wrdata function.txt vin vout
.endc

.end
