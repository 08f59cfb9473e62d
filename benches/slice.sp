* CCCII unit slice: transconductance, current ratio, excess phase, output conductance, noise

.param itail=7u vcm=0.6

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}

* bias references as the loop provides them
it vdd vbn {itail}
xrn vbn vbn tn vss sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xrs tn vdd vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
ip vbp 0 {itail}
xrp vbp vbp vdd vdd sg13_lv_pmos w=5u l=1u ng=10 as=0.9p ad=0.95p ps=12.4u pd=8.8u
vcml vcml 0 {vcm}
xcas vbn vbp vcml vcasn vcasp vdd vss cascode_bias
ic vdd vcmfb {itail}
xrc vcmfb vcmfb vss vss sg13_lv_nmos w=3u l=2u ng=10 as=0.54p ad=0.57p ps=7.6u pd=6.8u

* unit slice with Z ratio 1: Y driven, X and Z held at vcm
vy y 0 {vcm} ac 1
vx x 0 {vcm}
vz z 0 {vcm}
xdut y x z vbn vbp vcasn vcasp vcmfb en vdd vss cccii units=1 zratio=1

* second unit for output conductance and noise: Z into a noiseless load
vy2 y2 0 {vcm}
vx2 x2 0 {vcm}
xdut2 y2 x2 z2 vbn vbp vcasn vcasp vcmfb en vdd vss cccii units=1 zratio=1
rz z2 vz2 10k noisy=0
vz2 vz2 0 {vcm} ac 0

.control
set num_threads=1
op
let iz_dc = i(vz)
print iz_dc

ac dec 20 1e5 1e9
let gz = i(vz)
let gx = i(vx)
let ratio = gz/gx
let pz = 180/PI*cph(gz)
meas ac gx_1m find gx at=1e6
let gm_us = gx_1m*1e6
print gm_us
let ratio_mag = mag(ratio)
meas ac iz_ix find ratio_mag at=1e6
meas ac iz_ix_14m find ratio_mag at=14e6
meas ac z_phase_deg find pz at=14e6
let cy = -imag(i(vy))/(2*PI*frequency)
meas ac cy_on find cy at=10e6



alter vy acmag=0
alter vz2 acmag=1
ac dec 20 1e5 1e9
let gout = -i(vz2)
meas ac gout_1m find gout at=1e6
let gout_us = gout_1m*1e6
print gout_us

alter vz2 acmag=0
alter vy2 acmag=1
noise v(z2) vy2 dec 20 1e4 1e8
setplot previous

* the grid starts at 10 kHz with 20 points a decade, so 100 kHz and 1 MHz are points 20 and 40
let vn_100k = inoise_spectrum[20]
let vn_1m = inoise_spectrum[40]
let vn_nv = vn_1m*1e9
let flicker_ratio = (vn_100k/vn_1m)^2
print vn_nv flicker_ratio

* Y-port capacitance of a disabled slice, the part that band switching moves
alter ven dc = 0
alter vy2 acmag=0
alter vy acmag=1
ac lin 3 9e6 11e6
let cy_off_vector = -imag(i(vy))/(2*PI*frequency)
let cy_off = real(cy_off_vector[1])
let switched_y_ff = (ac1.cy_on - cy_off)*1e15
print switched_y_ff
.endc

.end
