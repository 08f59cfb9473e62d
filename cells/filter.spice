* GNSS low-IF channel filter, top level
* The controller sets the slice enables from the band pins and the string's tap from the trim pins plus the
* band's offset (rtl/band_control.sv).

.subckt filter in_p in_n out_p out_n band1 band0 trim4 trim3 trim2 trim1 trim0 clk rst_n vdd vss
xchannel in_p in_n out_p out_n en2 en1 en0 tap4 tap3 tap2 tap1 tap0 vdd vss channel
xcontrol clk rst_n band1 band0 trim4 trim3 trim2 trim1 trim0 en2 en1 en0 tap4 tap3 tap2 tap1 tap0 vdd vss band_control
.ends
