* Band-select bank of CCCII slices weighted 1, 2 and 4 units

.subckt cccii_bank y x z vbn vbp vcasn vcasp vcmfb en2 en1 en0 vdd vss zratio=1
x1 y x z vbn vbp vcasn vcasp vcmfb en0 vdd vss cccii units=1 zratio={zratio}
x2 y x z vbn vbp vcasn vcasp vcmfb en1 vdd vss cccii units=2 zratio={zratio}
x4 y x z vbn vbp vcasn vcasp vcmfb en2 vdd vss cccii units=4 zratio={zratio}
.ends

* the same with its own Z ratio on the unit slice, for a zratio that the unit slice cannot take as whole fingers
.subckt cccii_bank_split y x z vbn vbp vcasn vcasp vcmfb en2 en1 en0 vdd vss zratio=1 zratio1=1
x1 y x z vbn vbp vcasn vcasp vcmfb en0 vdd vss cccii units=1 zratio={zratio1}
x2 y x z vbn vbp vcasn vcasp vcmfb en1 vdd vss cccii units=2 zratio={zratio}
x4 y x z vbn vbp vcasn vcasp vcmfb en2 vdd vss cccii units=4 zratio={zratio}
.ends
