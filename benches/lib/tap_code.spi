* The string's tap as the band controller sets it (rtl/band_control.sv): the trim code plus the band's
* offset, held at code 31. Benches that drive the channel's tap pins include this after their .param line
* with band and trim_code, so that their trim_code is the code on the filter's trim pins.
.param tap_offset={band == 1 ? 1 : band == 2 ? 1 : band == 3 ? 2 : 0}
.param tap_code={min(trim_code + tap_offset, 31)}
