v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {vcm_ref: common-mode reference, vcm = Vgs + 0.3 (vdd - Vgs), held by a shunt regulator} -120 -520 0 0 0.35 0.35 {}
T {vcm must not move with the string current (5 to 9 uA out of vcm) or with the cascode-bias residues (about 1 uA each),} -120 -470 0 0 0.22 0.22 {}
T {so the divider is buffered: at 50 kOhm bare it would move 0.25 V; the regulator holds about 1 kOhm over -3 to +12 uA of load.} -120 -445 0 0 0.22 0.22 {}
C {lab_pin.sym} -100 -340 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -100 -340 560 -340 {lab=vdd}
C {iopin.sym} -100 -340 0 0 {name=p2 lab=vdd}
C {lab_pin.sym} -100 140 0 0 {name=l3 sig_type=std_logic lab=vss}
N -100 140 640 140 {lab=vss}
C {iopin.sym} -100 140 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -280 0 0 {name=R2 w=0.5u l=280u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 0 -120 0 0 {name=R1 w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 60 0 1 {name=MD w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((2u)/(1))*(0.34u+0*0.38u)' ad='((2u)/(1))*(0.34u+0*0.38u)' ps='2*(((2u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((2u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 0 60 0 0 {name=l5 sig_type=std_logic lab=vss}
N 0 -340 0 -310 {}
C {lab_pin.sym} 0 -250 0 0 {name=l6 sig_type=std_logic lab=ref}
N 0 -250 0 -150 {lab=ref}
C {lab_pin.sym} 0 -90 0 0 {name=l7 sig_type=std_logic lab=nbias}
N 0 -90 0 30 {lab=nbias}
N 0 30 40 30 {lab=nbias}
N 40 30 40 60 {lab=nbias}
N 0 90 0 140 {}
C {lab_pin.sym} 0 -250 0 0 {name=l8 sig_type=std_logic lab=ref}
T {R2, R1: rppd 0.5u/280u and 0.5u/120u, ratio 0.3} -150 -200 0 0 0.16 0.16 {}
T {MD: the pair's W/L, about 4 uA} -170 100 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 -200 0 1 {name=M3 w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as='((1u)/(1))*(0.34u+0*0.38u)' ad='((1u)/(1))*(0.34u+0*0.38u)' ps='2*(((1u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((1u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 160 -200 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M4 w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as='((1u)/(1))*(0.34u+0*0.38u)' ad='((1u)/(1))*(0.34u+0*0.38u)' ps='2*(((1u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((1u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 320 -200 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -60 0 0 {name=M1 w=8u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as='((8u)/(4))*(2*0.34u+max(0,((4)-2)/2)*0.38u)' ad='((8u)/(4))*0.38u/2*(4)' ps='2*(((8u)/(4))*(2+max((4)-2,0)/2)+2*0.34u+max((4)-2,0)/2*0.38u)' pd='(((8u)/(4))+0.38u)*(4)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 160 -60 0 1 {name=l11 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -60 0 1 {name=M2 w=8u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as='((8u)/(4))*(2*0.34u+max(0,((4)-2)/2)*0.38u)' ad='((8u)/(4))*0.38u/2*(4)' ps='2*(((8u)/(4))*(2+max((4)-2,0)/2)+2*0.34u+max((4)-2,0)/2*0.38u)' pd='(((8u)/(4))+0.38u)*(4)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 320 -60 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 60 0 0 {name=MT w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((2u)/(1))*(0.34u+0*0.38u)' ad='((2u)/(1))*(0.34u+0*0.38u)' ps='2*(((2u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((2u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 240 60 0 1 {name=l13 sig_type=std_logic lab=vss}
N 160 -230 160 -340 {}
N 320 -230 320 -340 {}
C {lab_pin.sym} 160 -170 0 0 {name=l14 sig_type=std_logic lab=da}
N 160 -170 160 -130 {lab=da}
N 160 -130 160 -90 {lab=da}
N 160 -130 240 -130 {lab=da}
N 240 -130 240 -200 {lab=da}
N 200 -200 240 -200 {lab=da}
N 240 -200 280 -200 {lab=da}
C {lab_pin.sym} 320 -170 0 0 {name=l15 sig_type=std_logic lab=o1}
N 320 -170 320 -130 {lab=o1}
N 320 -130 320 -90 {lab=o1}
C {lab_pin.sym} 160 -30 0 0 {name=l16 sig_type=std_logic lab=tail}
N 160 -30 160 0 {lab=tail}
N 160 0 240 0 {lab=tail}
N 240 0 320 0 {lab=tail}
N 320 0 320 -30 {lab=tail}
N 240 0 240 30 {lab=tail}
N 240 90 240 140 {}
N 40 60 200 60 {lab=nbias}
C {lab_pin.sym} 120 -60 0 1 {name=l17 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 360 -60 0 0 {name=l18 sig_type=std_logic lab=ref}
T {M1, M2: 4 fingers 2u/1u, inputs at vcm} -60 -20 0 0 0.16 0.16 {}
T {M3, M4: 1u/2u, da and o1 level} 20 -290 0 0 0.16 0.16 {}
T {MT: tail from the divider, alive with vdd} 120 110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -200 0 0 {name=MSH w=10u l=2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as='((10u)/(10))*(2*0.34u+max(0,((10)-2)/2)*0.38u)' ad='((10u)/(10))*0.38u/2*(10)' ps='2*(((10u)/(10))*(2+max((10)-2,0)/2)+2*0.34u+max((10)-2,0)/2*0.38u)' pd='(((10u)/(10))+0.38u)*(10)' format="@spiceprefix@name @pinlist @model w=10u l=@l ng=10 as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 480 -200 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 60 0 0 {name=MSK w=6u l=0.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as='((6u)/(3))*(0.34u+((3)-1)/2*0.38u)' ad='((6u)/(3))*(0.34u+((3)-1)/2*0.38u)' ps='2*(((6u)/(3))*(((3)-1)/2+1)+0.34u+((3)-1)/2*0.38u)' pd='2*(((6u)/(3))*(((3)-1)/2+1)+0.34u+((3)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=6u l=@l ng=3 as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 480 60 0 1 {name=l20 sig_type=std_logic lab=vss}
N 320 -130 420 -130 {lab=o1}
N 420 -130 420 -200 {lab=o1}
N 420 -200 440 -200 {lab=o1}
N 480 -230 480 -340 {}
C {lab_pin.sym} 480 -170 0 0 {name=l21 sig_type=std_logic lab=vcm}
N 480 -170 480 -60 {lab=vcm}
N 480 -60 480 30 {lab=vcm}
N 480 90 480 140 {}
C {lab_pin.sym} 440 60 0 1 {name=l22 sig_type=std_logic lab=nbias}
C {sg13g2_pr/rppd.sym} 420 -270 0 0 {name=RZ w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 560 -200 0 0 {name=CC w=30u l=30u model=cap_cmim spiceprefix=X m=1}
N 420 -240 420 -200 {lab=o1}
C {lab_pin.sym} 420 -300 0 0 {name=l23 sig_type=std_logic lab=cz}
N 420 -300 560 -300 {lab=cz}
N 560 -300 560 -230 {lab=cz}
N 560 -170 560 -60 {lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 640 0 0 0 {name=CL w=36u l=36u model=cap_cmim spiceprefix=X m=1}
N 480 -60 560 -60 {lab=vcm}
N 560 -60 640 -60 {lab=vcm}
N 640 -60 720 -60 {lab=vcm}
N 640 -30 640 -60 {}
N 640 30 640 140 {}
C {opin.sym} 720 -60 0 1 {name=p24 lab=vcm}
N 440 60 440 100 {lab=nbias}
N 440 100 720 100 {lab=nbias}
C {opin.sym} 720 100 0 1 {name=p25 lab=nbias}
T {MSH: shunt, sources the string current} 500 -250 0 0 0.16 0.16 {}
T {MSK: fixed 12 uA sink, so the shunt} 500 20 0 0 0.16 0.16 {}
T {also holds vcm when loads push current in} 500 38 0 0 0.16 0.16 {}
T {CC 1.35 pF, RZ 21 kOhm: Miller, zero past the vcm pole} 600 -320 0 0 0.16 0.16 {}
T {CL: about 2 pF} 660 -20 0 0 0.16 0.16 {}
T {Estimated wire loads} 800 180 0 0 0.2 0.2 {}
C {capa.sym} 820 260 0 0 {name=CW0 value=1f}
C {lab_pin.sym} 820 290 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 230 0 0 {name=l27 sig_type=std_logic lab=ref}
C {capa.sym} 900 260 0 0 {name=CW1 value=1f}
C {lab_pin.sym} 900 290 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 230 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {capa.sym} 980 260 0 0 {name=CW2 value=1f}
C {lab_pin.sym} 980 290 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 230 0 0 {name=l31 sig_type=std_logic lab=tail}
C {capa.sym} 1060 260 0 0 {name=CW3 value=1f}
C {lab_pin.sym} 1060 290 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 230 0 0 {name=l33 sig_type=std_logic lab=da}
C {capa.sym} 1140 260 0 0 {name=CW4 value=1f}
C {lab_pin.sym} 1140 290 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 230 0 0 {name=l35 sig_type=std_logic lab=o1}
C {capa.sym} 1220 260 0 0 {name=CW5 value=1f}
C {lab_pin.sym} 1220 290 0 0 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 230 0 0 {name=l37 sig_type=std_logic lab=cz}
