* Supply power in the 12 MHz band from a transient, whole filter with the controller clocked

.param trim_code=16

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
vrst rst_drv 0 pwl(0 0 1.5u 0 1.501u {vdd})
rrst rst_drv rst_n 1k

* band 3 on the pins from the start, 20 MHz clock with 1 ns edges from 2 us on
vb1 band1 0 {vdd}
vb0 band0 0 {vdd}
vclk clk_drv 0 pulse(0 {vdd} 2u 1n 1n 24n 50n)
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
