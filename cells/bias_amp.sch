v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias_amp: two-stage Miller amplifier of the constant-gm loop, out rises with inp - inn} -120 -560 0 0 0.35 0.35 {}
T {PMOS inputs, because x and the tap sit 0.1 to 0.16 V below vcm. While hold is high the output stage is off,} -120 -510 0 0 0.22 0.22 {}
T {so only the start-up kick drives vbn.} -120 -485 0 0 0.22 0.22 {}
C {lab_pin.sym} -120 -400 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -120 -400 640 -400 {lab=vdd}
C {iopin.sym} -120 -400 0 0 {name=p2 lab=vdd}
C {lab_pin.sym} -120 300 0 0 {name=l3 sig_type=std_logic lab=vss}
N -120 300 640 300 {lab=vss}
C {iopin.sym} -120 300 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -320 0 1 {name=MBP w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as='((4u)/(2))*(2*0.34u+max(0,((2)-2)/2)*0.38u)' ad='((4u)/(2))*0.38u/2*(2)' ps='2*(((4u)/(2))*(2+max((2)-2,0)/2)+2*0.34u+max((2)-2,0)/2*0.38u)' pd='(((4u)/(2))+0.38u)*(2)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 20 -320 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MBN w=2u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((2u)/(1))*(0.34u+0*0.38u)' ad='((2u)/(1))*(0.34u+0*0.38u)' ps='2*(((2u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((2u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 20 100 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MBS w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((2u)/(1))*(0.34u+0*0.38u)' ad='((2u)/(1))*(0.34u+0*0.38u)' ps='2*(((2u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((2u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 20 200 0 1 {name=l7 sig_type=std_logic lab=vss}
N 20 -350 20 -400 {}
C {lab_pin.sym} 20 -290 0 0 {name=l8 sig_type=std_logic lab=pb}
N 20 -290 20 70 {lab=pb}
N 20 -290 60 -290 {}
N 60 -290 60 -320 {}
C {lab_pin.sym} 20 130 0 0 {name=l9 sig_type=std_logic lab=bs}
N 20 130 20 170 {lab=bs}
N 20 230 20 300 {}
C {ipin.sym} -20 100 0 0 {name=p10 lab=vbn}
C {lab_pin.sym} -20 200 0 1 {name=l11 sig_type=std_logic lab=vdd}
T {MBN, MBS: one tail finger and its switch, 3.5 uA} -220 150 0 0 0.16 0.16 {}
T {MBP: 2 fingers 2u/1u} 80 -360 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -320 0 0 {name=MT w=2u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as='((2u)/(1))*(0.34u+0*0.38u)' ad='((2u)/(1))*(0.34u+0*0.38u)' ps='2*(((2u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((2u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 220 -320 0 1 {name=l12 sig_type=std_logic lab=vdd}
N 60 -320 180 -320 {lab=pb}
N 220 -350 220 -400 {}
C {lab_pin.sym} 220 -290 0 0 {name=l13 sig_type=std_logic lab=tail}
N 220 -290 220 -260 {lab=tail}
N 160 -260 220 -260 {}
N 220 -260 280 -260 {}
C {sg13g2_pr/rppd.sym} 160 -230 0 0 {name=RD1 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 280 -230 0 0 {name=RD2 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -170 0 0 {name=M1 w=32u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as='((32u)/(8))*(2*0.34u+max(0,((8)-2)/2)*0.38u)' ad='((32u)/(8))*0.38u/2*(8)' ps='2*(((32u)/(8))*(2+max((8)-2,0)/2)+2*0.34u+max((8)-2,0)/2*0.38u)' pd='(((32u)/(8))+0.38u)*(8)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 160 -170 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -170 0 1 {name=M2 w=32u l=2u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as='((32u)/(8))*(2*0.34u+max(0,((8)-2)/2)*0.38u)' ad='((32u)/(8))*0.38u/2*(8)' ps='2*(((32u)/(8))*(2+max((8)-2,0)/2)+2*0.34u+max((8)-2,0)/2*0.38u)' pd='(((32u)/(8))+0.38u)*(8)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 280 -170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 -200 0 0 {name=l16 sig_type=std_logic lab=s1}
C {lab_pin.sym} 280 -200 0 0 {name=l17 sig_type=std_logic lab=s2}
C {ipin.sym} 120 -170 0 0 {name=p18 lab=inn}
C {ipin.sym} 320 -170 0 1 {name=p19 lab=inp}
T {M1, M2: 8 fingers 4u/2u, 0.4 mV offset} -40 -130 0 0 0.16 0.16 {}
T {RD1, RD2: 31 kOhm, set gm1 for the Miller cap} 330 -260 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 1 {name=M3 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((1u)/(1))*(0.34u+0*0.38u)' ad='((1u)/(1))*(0.34u+0*0.38u)' ps='2*(((1u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((1u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 160 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M4 w=1u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((1u)/(1))*(0.34u+0*0.38u)' ad='((1u)/(1))*(0.34u+0*0.38u)' ps='2*(((1u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((1u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 280 0 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 160 -140 0 0 {name=l22 sig_type=std_logic lab=da}
N 160 -140 160 -60 {lab=da}
N 160 -60 160 -30 {}
N 160 -60 220 -60 {}
N 220 -60 220 0 {}
N 200 0 220 0 {}
N 220 0 240 0 {}
C {lab_pin.sym} 280 -140 0 0 {name=l23 sig_type=std_logic lab=o1}
N 280 -140 280 -90 {lab=o1}
N 280 -90 280 -30 {}
N 160 30 160 300 {}
N 280 30 280 300 {}
T {M3, M4: 1u/2u} 100 60 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -320 0 0 {name=MH w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as='((2u)/(1))*(0.34u+0*0.38u)' ad='((2u)/(1))*(0.34u+0*0.38u)' ps='2*(((2u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((2u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 480 -320 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -230 0 0 {name=M5 w=8u l=1u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as='((8u)/(4))*(2*0.34u+max(0,((4)-2)/2)*0.38u)' ad='((8u)/(4))*0.38u/2*(4)' ps='2*(((8u)/(4))*(2+max((4)-2,0)/2)+2*0.34u+max((4)-2,0)/2*0.38u)' pd='(((8u)/(4))+0.38u)*(4)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 480 -230 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 60 0 0 {name=M6 w=8u l=2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as='((8u)/(8))*(2*0.34u+max(0,((8)-2)/2)*0.38u)' ad='((8u)/(8))*0.38u/2*(8)' ps='2*(((8u)/(8))*(2+max((8)-2,0)/2)+2*0.34u+max((8)-2,0)/2*0.38u)' pd='(((8u)/(8))+0.38u)*(8)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 480 60 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 150 0 0 {name=MHO w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((0.5u)/(1))*(0.34u+0*0.38u)' ad='((0.5u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 400 150 0 1 {name=l27 sig_type=std_logic lab=vss}
N 480 -350 480 -400 {}
C {lab_pin.sym} 480 -290 0 0 {name=l28 sig_type=std_logic lab=ph}
N 480 -290 480 -260 {lab=ph}
C {lab_pin.sym} 440 -320 0 1 {name=l29 sig_type=std_logic lab=hold}
C {lab_pin.sym} 440 -230 0 1 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 480 -200 0 0 {name=l31 sig_type=std_logic lab=out}
N 480 -200 480 -100 {lab=out}
N 480 -100 480 30 {}
N 280 -90 400 -90 {}
N 400 -90 400 60 {}
N 400 60 440 60 {}
N 400 60 400 110 {}
N 400 110 400 120 {}
N 480 90 480 300 {}
N 400 180 400 300 {}
C {lab_pin.sym} 360 150 0 1 {name=l32 sig_type=std_logic lab=hold}
T {MH, MHO: hold turns the output stage off} 500 -360 0 0 0.16 0.16 {}
T {M5: 4 fingers 2u/1u, 7 uA} 500 -250 0 0 0.16 0.16 {}
T {M6: 8 fingers 1u/2u, the load's density} 500 110 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 560 -40 0 0 {name=CC w=62u l=62u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/rppd.sym} 560 50 0 0 {name=RZ w=0.5u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
N 480 -100 560 -100 {lab=out}
N 560 -100 560 -70 {}
N 560 -100 660 -100 {}
C {opin.sym} 660 -100 0 1 {name=p33 lab=out}
C {lab_pin.sym} 560 -10 0 0 {name=l34 sig_type=std_logic lab=cz}
N 560 -10 560 20 {lab=cz}
N 560 80 560 110 {}
N 560 110 400 110 {}
T {CC 5.8 pF, RZ 62 kOhm: the zero sits on the vbn pole} 600 -10 0 0 0.16 0.16 {}
C {ipin.sym} -120 -460 0 0 {name=p35 lab=hold}
C {lab_pin.sym} -120 -460 0 0 {name=l36 sig_type=std_logic lab=hold}
T {Estimated wire loads} 760 180 0 0 0.2 0.2 {}
C {capa.sym} 780 260 0 0 {name=CW0 value=1f}
C {lab_pin.sym} 780 290 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 230 0 0 {name=l38 sig_type=std_logic lab=pb}
C {capa.sym} 850 260 0 0 {name=CW1 value=1f}
C {lab_pin.sym} 850 290 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 850 230 0 0 {name=l40 sig_type=std_logic lab=bs}
C {capa.sym} 920 260 0 0 {name=CW2 value=1f}
C {lab_pin.sym} 920 290 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 230 0 0 {name=l42 sig_type=std_logic lab=tail}
C {capa.sym} 990 260 0 0 {name=CW3 value=1f}
C {lab_pin.sym} 990 290 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 990 230 0 0 {name=l44 sig_type=std_logic lab=s1}
C {capa.sym} 1060 260 0 0 {name=CW4 value=1f}
C {lab_pin.sym} 1060 290 0 0 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 230 0 0 {name=l46 sig_type=std_logic lab=s2}
C {capa.sym} 1130 260 0 0 {name=CW5 value=1f}
C {lab_pin.sym} 1130 290 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1130 230 0 0 {name=l48 sig_type=std_logic lab=da}
C {capa.sym} 1200 260 0 0 {name=CW6 value=1f}
C {lab_pin.sym} 1200 290 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1200 230 0 0 {name=l50 sig_type=std_logic lab=o1}
C {capa.sym} 1270 260 0 0 {name=CW7 value=1f}
C {lab_pin.sym} 1270 290 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 230 0 0 {name=l52 sig_type=std_logic lab=ph}
C {capa.sym} 1340 260 0 0 {name=CW8 value=1f}
C {lab_pin.sym} 1340 290 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 230 0 0 {name=l54 sig_type=std_logic lab=cz}
