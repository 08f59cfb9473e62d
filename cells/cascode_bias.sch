v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p7 lab=vss}
C {ipin.sym} -300 200 0 0 {name=p8 lab=vbn}
C {ipin.sym} -300 -150 0 0 {name=p9 lab=vbp}
C {ipin.sym} -300 60 0 0 {name=p10 lab=vcm}
C {opin.sym} 500 -60 0 0 {name=p11 lab=vcasp}
C {opin.sym} 1000 -60 0 0 {name=p12 lab=vcasn}
T {cascode_bias: cascode gate lines of one section} -300 -540 0 0 0.35 0.35 {}
T {vcasp sits one mirror drop plus a diode of W/L 0.8 below vdd; vcasn follows vcm, one unit tail through rppd above it.} -300 -490 0 0 0.22 0.22 {}
C {sg13g2_pr/rppd.sym} 220 -330 0 0 {name=RC w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 220 -250 0 0 {name=l16 sig_type=std_logic lab=sc}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=MDP w=0.5u l=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as='((0.5u)/(1))*(0.34u+0*0.38u)' ad='((0.5u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 220 -180 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 80 0 0 {name=MSN w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as='floor((2)/2)*2==(2)?((4u)/(2))*(2*0.34u+max(0,((2)-2)/2)*0.38u):((4u)/(2))*(0.34u+((2)-1)/2*0.38u)' ad='floor((2)/2)*2==(2)?((4u)/(2))*0.38u/2*(2):((4u)/(2))*(0.34u+((2)-1)/2*0.38u)' ps='floor((2)/2)*2==(2)?2*(((4u)/(2))*(2+max((2)-2,0)/2)+2*0.34u+max((2)-2,0)/2*0.38u):2*(((4u)/(2))*(((2)-1)/2+1)+0.34u+((2)-1)/2*0.38u)' pd='floor((2)/2)*2==(2)?(((4u)/(2))+0.38u)*(2):2*(((4u)/(2))*(((2)-1)/2+1)+0.34u+((2)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 220 80 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 150 0 0 {name=l21 sig_type=std_logic lab=tn}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 180 0 0 {name=MSS w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as='floor((2)/2)*2==(2)?((4u)/(2))*(2*0.34u+max(0,((2)-2)/2)*0.38u):((4u)/(2))*(0.34u+((2)-1)/2*0.38u)' ad='floor((2)/2)*2==(2)?((4u)/(2))*0.38u/2*(2):((4u)/(2))*(0.34u+((2)-1)/2*0.38u)' ps='floor((2)/2)*2==(2)?2*(((4u)/(2))*(2+max((2)-2,0)/2)+2*0.34u+max((2)-2,0)/2*0.38u):2*(((4u)/(2))*(((2)-1)/2+1)+0.34u+((2)-1)/2*0.38u)' pd='floor((2)/2)*2==(2)?(((4u)/(2))+0.38u)*(2):2*(((4u)/(2))*(((2)-1)/2+1)+0.34u+((2)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 220 180 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 180 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {RC: two mirror resistors, the unit tail
is two mirror currents} 240 -350 0 0 0.16 0.16 {}
T {MDP: 0.5u/0.6u diode, sets 50 mV above
saturation on the mirrors at slow_cold} 240 -200 0 0 0.16 0.16 {}
T {MSN, MSS: unit tail and its switch} 240 70 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -180 0 0 {name=MSP w=5u l=1u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as='floor((10)/2)*2==(10)?((5u)/(10))*(2*0.34u+max(0,((10)-2)/2)*0.38u):((5u)/(10))*(0.34u+((10)-1)/2*0.38u)' ad='floor((10)/2)*2==(10)?((5u)/(10))*0.38u/2*(10):((5u)/(10))*(0.34u+((10)-1)/2*0.38u)' ps='floor((10)/2)*2==(10)?2*(((5u)/(10))*(2+max((10)-2,0)/2)+2*0.34u+max((10)-2,0)/2*0.38u):2*(((5u)/(10))*(((10)-1)/2+1)+0.34u+((10)-1)/2*0.38u)' pd='floor((10)/2)*2==(10)?(((5u)/(10))+0.38u)*(10):2*(((5u)/(10))*(((10)-1)/2+1)+0.34u+((10)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 720 -180 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -150 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -180 0 1 {name=l31 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rppd.sym} 720 10 0 0 {name=R0 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
T {MSP: one unit tail from vbp,
ten correction-source fingers} 740 -200 0 0 0.16 0.16 {}
T {R0: rppd 0.5u/12u, vcasn about 0.17 V over vcm} 740 -10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 140 0 0 {name=MSV w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as='floor((2)/2)*2==(2)?((4u)/(2))*(2*0.34u+max(0,((2)-2)/2)*0.38u):((4u)/(2))*(0.34u+((2)-1)/2*0.38u)' ad='floor((2)/2)*2==(2)?((4u)/(2))*0.38u/2*(2):((4u)/(2))*(0.34u+((2)-1)/2*0.38u)' ps='floor((2)/2)*2==(2)?2*(((4u)/(2))*(2+max((2)-2,0)/2)+2*0.34u+max((2)-2,0)/2*0.38u):2*(((4u)/(2))*(((2)-1)/2+1)+0.34u+((2)-1)/2*0.38u)' pd='floor((2)/2)*2==(2)?(((4u)/(2))+0.38u)*(2):2*(((4u)/(2))*(((2)-1)/2+1)+0.34u+((2)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 720 140 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 140 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 720 210 0 0 {name=l38 sig_type=std_logic lab=tv}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 240 0 0 {name=MSW w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as='floor((2)/2)*2==(2)?((4u)/(2))*(2*0.34u+max(0,((2)-2)/2)*0.38u):((4u)/(2))*(0.34u+((2)-1)/2*0.38u)' ad='floor((2)/2)*2==(2)?((4u)/(2))*0.38u/2*(2):((4u)/(2))*(0.34u+((2)-1)/2*0.38u)' ps='floor((2)/2)*2==(2)?2*(((4u)/(2))*(2+max((2)-2,0)/2)+2*0.34u+max((2)-2,0)/2*0.38u):2*(((4u)/(2))*(((2)-1)/2+1)+0.34u+((2)-1)/2*0.38u)' pd='floor((2)/2)*2==(2)?(((4u)/(2))+0.38u)*(2):2*(((4u)/(2))*(((2)-1)/2+1)+0.34u+((2)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 720 240 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 240 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {MSV, MSW: takes the same unit tail
back out of vcm} 740 140 0 0 0.16 0.16 {}
C {capa.sym} 1200 100 0 0 {name=CW0 value=20f}
C {lab_pin.sym} 1200 70 0 0 {name=l44 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1200 130 0 0 {name=l45 sig_type=std_logic lab=vss}
C {capa.sym} 1300 100 0 0 {name=CW1 value=20f}
C {lab_pin.sym} 1300 70 0 0 {name=l47 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1300 130 0 0 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 1400 100 0 0 {name=CW2 value=1f}
C {lab_pin.sym} 1400 70 0 0 {name=l50 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1400 130 0 0 {name=l51 sig_type=std_logic lab=vss}
C {capa.sym} 1500 100 0 0 {name=CW3 value=1f}
C {lab_pin.sym} 1500 70 0 0 {name=l53 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1500 130 0 0 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} 1600 100 0 0 {name=CW4 value=1f}
C {lab_pin.sym} 1600 70 0 0 {name=l56 sig_type=std_logic lab=tv}
C {lab_pin.sym} 1600 130 0 0 {name=l57 sig_type=std_logic lab=vss}
T {Estimated wire loads} 1200 180 0 0 0.2 0.2 {}
N 220 -400 220 -360 {}
N 220 -300 220 -250 {}
N 220 -250 220 -210 {}
N 220 -150 220 -60 {}
N 180 -180 180 -60 {}
N 180 -60 220 -60 {}
N 220 -60 500 -60 {}
N 220 -60 220 50 {}
N -300 200 100 200 {}
N 100 200 100 80 {}
N 100 80 180 80 {}
N 220 110 220 150 {}
N 220 210 220 400 {}
N 720 -400 720 -210 {}
N -300 -150 0 -150 {}
N 720 -150 720 -60 {}
N 720 -60 1000 -60 {}
N 720 -60 720 -20 {}
N 720 40 720 60 {}
N -300 60 720 60 {}
N 720 60 720 110 {}
N 720 170 720 210 {}
N 720 270 720 400 {}
N -300 -400 220 -400 {}
N 220 -400 720 -400 {}
N -300 400 220 400 {}
N 220 400 720 400 {}
