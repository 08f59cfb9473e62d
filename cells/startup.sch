v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {startup: kick of the constant-gm loop while the replica's PMOS side is dead} -160 -560 0 0 0.35 0.35 {}
T {sense carries one heavy-side copy finger of the replica (half a tail when settled). Below about 0.9 uA kick is high:} -160 -510 0 0 0.22 0.22 {}
T {twice the divider current flows into vbn against a diode of 2.5 unit tails, so every tail runs near half its final current,} -160 -485 0 0 0.22 0.22 {}
T {vbp is pulled down, x is tied to vcm and the amplifier's output stage is held off. Once released, MR2 is switched out,} -160 -460 0 0 0.22 0.22 {}
T {so kick returns only when sense falls below about 0.2 uA.} -160 -435 0 0 0.22 0.22 {}
C {lab_pin.sym} -160 -380 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -160 -380 980 -380 {lab=vdd}
C {iopin.sym} -160 -380 0 0 {name=p2 lab=vdd}
C {lab_pin.sym} -160 300 0 0 {name=l3 sig_type=std_logic lab=vss}
N -160 300 980 300 {lab=vss}
C {iopin.sym} -160 300 0 0 {name=p4 lab=vss}
C {ipin.sym} -160 -100 0 0 {name=p5 lab=sense}
C {lab_pin.sym} -160 -100 0 0 {name=l6 sig_type=std_logic lab=sense}
N -160 -100 20 -100 {lab=sense}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MR1 w=0.5u l=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((0.5u)/(1))*(0.34u+0*0.38u)' ad='((0.5u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 20 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MHS w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((0.5u)/(1))*(0.34u+0*0.38u)' ad='((0.5u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 120 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MR2 w=1.5u l=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as='((1.5u)/(3))*(0.34u+((3)-1)/2*0.38u)' ad='((1.5u)/(3))*(0.34u+((3)-1)/2*0.38u)' ps='2*(((1.5u)/(3))*(((3)-1)/2+1)+0.34u+((3)-1)/2*0.38u)' pd='2*(((1.5u)/(3))*(((3)-1)/2+1)+0.34u+((3)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 120 120 0 1 {name=l9 sig_type=std_logic lab=vss}
N 20 -100 20 30 {}
N 20 -100 120 -100 {}
N 120 -100 120 -30 {}
C {lab_pin.sym} 120 30 0 0 {name=l10 sig_type=std_logic lab=hs}
N 120 30 120 90 {lab=hs}
N 20 90 20 300 {}
N 120 150 120 300 {}
C {lab_pin.sym} -20 60 0 1 {name=l11 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 80 120 0 1 {name=l12 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 80 0 0 1 {name=l13 sig_type=std_logic lab=kick}
T {MR1: 0.5u/9u on the divider bias, re-arm level} -150 100 0 0 0.16 0.16 {}
T {MR2: three more, switched out once released} 140 160 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -160 0 0 {name=MIP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as='((0.5u)/(1))*(0.34u+0*0.38u)' ad='((0.5u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 260 -160 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 -40 0 0 {name=MIN w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((0.5u)/(1))*(0.34u+0*0.38u)' ad='((0.5u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 260 -40 0 1 {name=l15 sig_type=std_logic lab=vss}
N 120 -100 200 -100 {}
N 200 -100 200 -160 {}
N 200 -160 220 -160 {}
N 200 -100 200 -40 {}
N 200 -40 220 -40 {}
N 260 -190 260 -380 {}
C {lab_pin.sym} 260 -130 0 0 {name=l16 sig_type=std_logic lab=kick}
N 260 -130 260 -100 {lab=kick}
N 260 -100 260 -70 {}
N 260 -10 260 300 {}
N 260 -100 340 -100 {}
C {opin.sym} 340 -100 0 1 {name=p17 lab=kick}
T {MIP, MIN: kick is high while sense is low} 280 -60 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -300 0 1 {name=MPK w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as='((4u)/(2))*(2*0.34u+max(0,((2)-2)/2)*0.38u)' ad='((4u)/(2))*0.38u/2*(2)' ps='2*(((4u)/(2))*(2+max((2)-2,0)/2)+2*0.34u+max((2)-2,0)/2*0.38u)' pd='(((4u)/(2))+0.38u)*(2)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 440 -300 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -300 0 0 {name=MPC w=4u l=1u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as='((4u)/(2))*(2*0.34u+max(0,((2)-2)/2)*0.38u)' ad='((4u)/(2))*0.38u/2*(2)' ps='2*(((4u)/(2))*(2+max((2)-2,0)/2)+2*0.34u+max((2)-2,0)/2*0.38u)' pd='(((4u)/(2))+0.38u)*(2)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 580 -300 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -120 0 0 {name=MKS w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((1u)/(1))*(0.34u+0*0.38u)' ad='((1u)/(1))*(0.34u+0*0.38u)' ps='2*(((1u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((1u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 440 -120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MKR w=4u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as='((4u)/(2))*(2*0.34u+max(0,((2)-2)/2)*0.38u)' ad='((4u)/(2))*0.38u/2*(2)' ps='2*(((4u)/(2))*(2+max((2)-2,0)/2)+2*0.34u+max((2)-2,0)/2*0.38u)' pd='(((4u)/(2))+0.38u)*(2)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 440 0 0 1 {name=l21 sig_type=std_logic lab=vss}
N 440 -330 440 -380 {}
N 580 -330 580 -380 {}
C {lab_pin.sym} 440 -270 0 0 {name=l22 sig_type=std_logic lab=pk}
N 440 -270 440 -240 {lab=pk}
N 440 -240 440 -150 {}
N 440 -240 500 -240 {}
N 500 -240 500 -300 {}
N 480 -300 500 -300 {}
N 500 -300 540 -300 {}
C {lab_pin.sym} 440 -90 0 0 {name=l23 sig_type=std_logic lab=kr}
N 440 -90 440 -30 {lab=kr}
N 440 30 440 300 {}
C {lab_pin.sym} 400 -120 0 1 {name=l24 sig_type=std_logic lab=kick}
C {lab_pin.sym} 400 0 0 1 {name=l25 sig_type=std_logic lab=nbias}
T {MKR: 2 fingers of the divider diode, twice its current} 240 40 0 0 0.16 0.16 {}
T {MPK, MPC: 1:1, the kick into vbn} 600 -330 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 1 {name=MKT w=6u l=1u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as='((6u)/(3))*(0.34u+((3)-1)/2*0.38u)' ad='((6u)/(3))*(0.34u+((3)-1)/2*0.38u)' ps='2*(((6u)/(3))*(((3)-1)/2+1)+0.34u+((3)-1)/2*0.38u)' pd='2*(((6u)/(3))*(((3)-1)/2+1)+0.34u+((3)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=6u l=@l ng=3 as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 660 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 120 0 0 {name=MKTS w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as='((4u)/(2))*(2*0.34u+max(0,((2)-2)/2)*0.38u)' ad='((4u)/(2))*0.38u/2*(2)' ps='2*(((4u)/(2))*(2+max((2)-2,0)/2)+2*0.34u+max((2)-2,0)/2*0.38u)' pd='(((4u)/(2))+0.38u)*(2)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 660 120 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -270 0 0 {name=l28 sig_type=std_logic lab=vbn}
N 580 -270 580 -100 {lab=vbn}
N 580 -100 660 -100 {}
N 660 -100 660 -30 {}
N 660 -30 660 -60 {}
N 660 -60 720 -60 {}
N 720 -60 720 0 {}
N 700 0 720 0 {}
C {lab_pin.sym} 660 30 0 0 {name=l29 sig_type=std_logic lab=kt}
N 660 30 660 90 {lab=kt}
N 660 150 660 300 {}
C {lab_pin.sym} 620 120 0 1 {name=l30 sig_type=std_logic lab=kick}
N 580 -100 580 -180 {}
N 580 -180 760 -180 {}
C {iopin.sym} 760 -180 0 1 {name=p31 lab=vbn}
T {MKT: 3 tail fingers 2u/1u as a diode, caps the kick near half a tail} 740 40 0 0 0.16 0.16 {}
T {MKTS: its switch} 740 140 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -120 0 0 {name=MKP w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((0.5u)/(1))*(0.34u+0*0.38u)' ad='((0.5u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 860 -120 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 860 -20 0 0 {name=RKP w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 860 -90 0 0 {name=l33 sig_type=std_logic lab=kps}
N 860 -90 860 -50 {lab=kps}
N 860 10 860 300 {}
C {lab_pin.sym} 820 -120 0 1 {name=l34 sig_type=std_logic lab=kick}
N 860 -150 860 -200 {}
N 860 -200 980 -200 {}
C {iopin.sym} 980 -200 0 1 {name=p35 lab=vbp}
T {MKP, RKP: about 2 uA out of vbp} 880 -60 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 160 0 0 {name=MXS w=0.5u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((0.5u)/(1))*(0.34u+0*0.38u)' ad='((0.5u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.5u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 920 160 0 1 {name=l36 sig_type=std_logic lab=vss}
N 920 130 920 100 {}
N 920 100 980 100 {}
C {iopin.sym} 980 100 0 1 {name=p37 lab=x}
N 920 190 920 220 {}
N 920 220 980 220 {}
C {ipin.sym} 980 220 0 1 {name=p38 lab=vcm}
C {lab_pin.sym} 880 160 0 1 {name=l39 sig_type=std_logic lab=kick}
T {MXS: DC path for x while the loop is dead} 940 150 0 0 0.16 0.16 {}
T {Estimated wire loads} 1100 180 0 0 0.2 0.2 {}
C {capa.sym} 1120 260 0 0 {name=CW0 value=1f}
C {lab_pin.sym} 1120 290 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 230 0 0 {name=l41 sig_type=std_logic lab=sense}
C {capa.sym} 1190 260 0 0 {name=CW1 value=1f}
C {lab_pin.sym} 1190 290 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1190 230 0 0 {name=l43 sig_type=std_logic lab=kick}
C {capa.sym} 1260 260 0 0 {name=CW2 value=1f}
C {lab_pin.sym} 1260 290 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 230 0 0 {name=l45 sig_type=std_logic lab=hs}
C {capa.sym} 1330 260 0 0 {name=CW3 value=1f}
C {lab_pin.sym} 1330 290 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 230 0 0 {name=l47 sig_type=std_logic lab=pk}
C {capa.sym} 1400 260 0 0 {name=CW4 value=1f}
C {lab_pin.sym} 1400 290 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 230 0 0 {name=l49 sig_type=std_logic lab=kr}
C {capa.sym} 1470 260 0 0 {name=CW5 value=1f}
C {lab_pin.sym} 1470 290 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1470 230 0 0 {name=l51 sig_type=std_logic lab=kt}
C {capa.sym} 1540 260 0 0 {name=CW6 value=1f}
C {lab_pin.sym} 1540 290 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 230 0 0 {name=l53 sig_type=std_logic lab=kps}
