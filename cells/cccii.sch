v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cccii: balanced differential-pair CCCII slice, 50 uS per unit, i_z = zratio i_x} -360 -690 0 0 0.35 0.35 {}
T {Every copy is a finger-for-finger multiple of its diode, with the same W, L and degeneration resistor per finger.} -360 -640 0 0 0.22 0.22 {}
T {The rppd texts are hidden because the symbol's value expression does not evaluate with m=units.} -360 -610 0 0 0.16 0.16 {}
N -360 -490 2580 -490 {}
N -360 490 2420 490 {}
C {iopin.sym} -360 -490 0 1 {name=p1 lab=vdd}
C {iopin.sym} -360 490 0 1 {name=p2 lab=vss}
C {ipin.sym} -360 -160 0 0 {name=p3 lab=vcasp}
C {ipin.sym} -360 -120 0 0 {name=p4 lab=vbp}
C {ipin.sym} -360 -80 0 0 {name=p5 lab=vcasn}
C {ipin.sym} -360 -40 0 0 {name=p6 lab=vcmfb}
C {iopin.sym} -360 120 0 1 {name=p7 lab=y}
N -360 120 -40 120 {}
C {ipin.sym} -360 260 0 0 {name=p8 lab=vbn}
N -360 260 180 260 {}
C {ipin.sym} -360 360 0 0 {name=p9 lab=en}
N -360 360 180 360 {}
T {bias lines} -450 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -410 0 0 {name=RD1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=units hide_texts=true}
T {RD1
0.5u/30u} 15 -440 0 0 0.2 0.2 {}
N 0 -490 0 -440 {}
N 0 -380 0 -340 {}
C {lab_pin.sym} 0 -360 0 0 {name=l1 sig_type=std_logic lab=sd1}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -310 0 0 {name=MD1 w='units*0.6u' l=0.6u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*0.6u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*0.6u)/(units))*0.38u/2*(units):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*0.6u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*0.6u)/(units))+0.38u)*(units):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 0 -310 0 1 {name=l2 sig_type=std_logic lab=vdd}
N 0 -280 0 -240 {}
C {lab_pin.sym} 0 -260 0 0 {name=l3 sig_type=std_logic lab=d1c}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -210 0 0 {name=MDC1 w='units*4u' l=0.5u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*4u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*4u)/(units))*0.38u/2*(units):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*4u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*4u)/(units))+0.38u)*(units):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 0 -210 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -40 -210 0 0 {name=l5 sig_type=std_logic lab=vcasp}
N 0 -180 0 90 {}
N -40 -310 -120 -310 {}
N -120 -310 -120 -110 {}
N -120 -110 0 -110 {}
C {lab_pin.sym} 0 -50 0 0 {name=l6 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 120 0 0 {name=MY w='units*2u' l=0.5u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*2u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*2u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*2u)/(units))*0.38u/2*(units):((units*2u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*2u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*2u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*2u)/(units))+0.38u)*(units):2*(((units*2u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 0 120 0 1 {name=l7 sig_type=std_logic lab=vss}
N 0 150 0 190 {}
N 0 190 440 190 {}
N 440 190 440 150 {}
C {lab_wire.sym} 120 190 0 0 {name=l8 sig_type=std_logic lab=src}
T {RD1, RD2: rppd 0.5u/30u per finger,
about 50 mV, quiets the mirrors} 130 -450 0 0 0.16 0.16 {}
T {MD1, MD2: diodes 0.6u/0.6u per finger,
W/L 1 leaves the cascode room at fast_hot,
small gate area keeps d1, d2 fast} 130 -350 0 0 0.16 0.16 {}
T {MDC1, MDC2: low-voltage cascodes 4u/0.5u,
so every copy sees its diode's vds} 130 -245 0 0 0.16 0.16 {}
T {MY, MX: pair 2u/0.5u per unit, gm 50 uS
at 3.5 uA a side, W*L 1 um2 keeps the
switched gate charge small} 120 80 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 440 -410 0 1 {name=RD2 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=units hide_texts=true}
T {RD2
0.5u/30u} 425 -440 0 1 0.2 0.2 {}
N 440 -490 440 -440 {}
N 440 -380 440 -340 {}
C {lab_pin.sym} 440 -360 0 1 {name=l9 sig_type=std_logic lab=sd2}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -310 0 1 {name=MD2 w='units*0.6u' l=0.6u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*0.6u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*0.6u)/(units))*0.38u/2*(units):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*0.6u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*0.6u)/(units))+0.38u)*(units):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 440 -310 0 0 {name=l10 sig_type=std_logic lab=vdd}
N 440 -280 440 -240 {}
C {lab_pin.sym} 440 -260 0 1 {name=l11 sig_type=std_logic lab=d2c}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 -210 0 1 {name=MDC2 w='units*4u' l=0.5u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*4u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*4u)/(units))*0.38u/2*(units):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*4u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*4u)/(units))+0.38u)*(units):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 440 -210 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -210 0 1 {name=l13 sig_type=std_logic lab=vcasp}
N 440 -180 440 90 {}
N 480 -310 680 -310 {}
N 560 -310 560 -110 {}
N 560 -110 440 -110 {}
C {lab_pin.sym} 440 -50 0 1 {name=l14 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 120 0 1 {name=MX w='units*2u' l=0.5u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*2u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*2u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*2u)/(units))*0.38u/2*(units):((units*2u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*2u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*2u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*2u)/(units))+0.38u)*(units):2*(((units*2u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 440 120 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 120 0 1 {name=l16 sig_type=std_logic lab=x}
N 220 190 220 230 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 260 0 0 {name=MT w='units*4u' l=1u ng='units*2' m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units*2)/2)*2==(units*2)?((units*4u)/(units*2))*(2*0.34u+max(0,((units*2)-2)/2)*0.38u):((units*4u)/(units*2))*(0.34u+((units*2)-1)/2*0.38u)' ad='floor((units*2)/2)*2==(units*2)?((units*4u)/(units*2))*0.38u/2*(units*2):((units*4u)/(units*2))*(0.34u+((units*2)-1)/2*0.38u)' ps='floor((units*2)/2)*2==(units*2)?2*(((units*4u)/(units*2))*(2+max((units*2)-2,0)/2)+2*0.34u+max((units*2)-2,0)/2*0.38u):2*(((units*4u)/(units*2))*(((units*2)-1)/2+1)+0.34u+((units*2)-1)/2*0.38u)' pd='floor((units*2)/2)*2==(units*2)?(((units*4u)/(units*2))+0.38u)*(units*2):2*(((units*4u)/(units*2))*(((units*2)-1)/2+1)+0.34u+((units*2)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 220 260 0 1 {name=l17 sig_type=std_logic lab=vss}
N 220 290 220 330 {}
C {lab_pin.sym} 220 310 0 0 {name=l18 sig_type=std_logic lab=tsw}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 360 0 0 {name=MTS w='units*4u' l=0.13u ng='units*2' m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units*2)/2)*2==(units*2)?((units*4u)/(units*2))*(2*0.34u+max(0,((units*2)-2)/2)*0.38u):((units*4u)/(units*2))*(0.34u+((units*2)-1)/2*0.38u)' ad='floor((units*2)/2)*2==(units*2)?((units*4u)/(units*2))*0.38u/2*(units*2):((units*4u)/(units*2))*(0.34u+((units*2)-1)/2*0.38u)' ps='floor((units*2)/2)*2==(units*2)?2*(((units*4u)/(units*2))*(2+max((units*2)-2,0)/2)+2*0.34u+max((units*2)-2,0)/2*0.38u):2*(((units*4u)/(units*2))*(((units*2)-1)/2+1)+0.34u+((units*2)-1)/2*0.38u)' pd='floor((units*2)/2)*2==(units*2)?(((units*4u)/(units*2))+0.38u)*(units*2):2*(((units*4u)/(units*2))*(((units*2)-1)/2+1)+0.34u+((units*2)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 220 360 0 1 {name=l19 sig_type=std_logic lab=vss}
N 220 390 220 490 {}
T {MT: tail 2 fingers 2u/1u per unit,
wide for headroom at slow_cold} 340 245 0 0 0.16 0.16 {}
T {MTS: source-leg switch, under 10 mV} 340 350 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 720 -410 0 0 {name=RF2 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=units hide_texts=true}
T {RF2
0.5u/30u} 735 -440 0 0 0.2 0.2 {}
N 720 -490 720 -440 {}
N 720 -380 720 -340 {}
C {lab_pin.sym} 720 -360 0 0 {name=l20 sig_type=std_logic lab=sf2}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -310 0 0 {name=MF2 w='units*0.6u' l=0.6u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*0.6u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*0.6u)/(units))*0.38u/2*(units):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*0.6u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*0.6u)/(units))+0.38u)*(units):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 720 -310 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 720 -280 720 -240 {}
C {lab_pin.sym} 720 -260 0 0 {name=l22 sig_type=std_logic lab=f2c}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -210 0 0 {name=MFC2 w='units*4u' l=0.5u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*4u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*4u)/(units))*0.38u/2*(units):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*4u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*4u)/(units))+0.38u)*(units):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 720 -210 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -210 0 0 {name=l24 sig_type=std_logic lab=vcasp}
N 720 -180 720 180 {}
C {lab_pin.sym} 720 0 0 0 {name=l25 sig_type=std_logic lab=n2}
T {MF2: copy of drain 2, folded
into the NMOS diode} 850 -350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 210 0 1 {name=MNC2 w='units*4u' l=0.5u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*4u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*4u)/(units))*0.38u/2*(units):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*4u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*4u)/(units))+0.38u)*(units):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 720 210 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 210 0 1 {name=l27 sig_type=std_logic lab=vcasn}
N 720 240 720 280 {}
C {lab_pin.sym} 720 260 0 1 {name=l28 sig_type=std_logic lab=n2c}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 310 0 1 {name=MN2 w='units*0.5u' l=1u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*0.5u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*0.5u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*0.5u)/(units))*0.38u/2*(units):((units*0.5u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*0.5u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*0.5u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*0.5u)/(units))+0.38u)*(units):2*(((units*0.5u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 720 310 0 0 {name=l29 sig_type=std_logic lab=vss}
N 720 340 720 380 {}
C {lab_pin.sym} 720 360 0 1 {name=l30 sig_type=std_logic lab=sn2}
C {sg13g2_pr/rppd.sym} 720 410 0 0 {name=RN2 w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m=units hide_texts=true}
T {RN2
0.5u/15u} 735 380 0 0 0.2 0.2 {}
N 720 440 720 490 {}
N 760 310 1080 310 {}
N 850 310 850 110 {}
N 850 110 720 110 {}
T {MN2: NMOS diode 0.5u/1u per finger,
high vgs keeps its cascode saturated} 870 325 0 0 0.16 0.16 {}
T {RN2: rppd 0.5u/15u per finger} 830 400 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1120 -410 0 0 {name=RX1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=units hide_texts=true}
T {RX1
0.5u/30u} 1135 -440 0 0 0.2 0.2 {}
N 1120 -490 1120 -440 {}
N 1120 -380 1120 -340 {}
C {lab_pin.sym} 1120 -360 0 0 {name=l31 sig_type=std_logic lab=sx1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -310 0 0 {name=MX1 w='units*0.6u' l=0.6u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*0.6u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*0.6u)/(units))*0.38u/2*(units):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*0.6u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*0.6u)/(units))+0.38u)*(units):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1120 -310 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -310 0 0 {name=l33 sig_type=std_logic lab=d1}
N 1120 -280 1120 -240 {}
C {lab_pin.sym} 1120 -260 0 0 {name=l34 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -210 0 0 {name=MXC1 w='units*4u' l=0.5u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*4u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*4u)/(units))*0.38u/2*(units):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*4u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*4u)/(units))+0.38u)*(units):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1120 -210 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -210 0 0 {name=l36 sig_type=std_logic lab=vcasp}
N 1120 -180 1120 180 {}
N 1120 0 1200 0 {}
C {iopin.sym} 1200 0 0 0 {name=p10 lab=x}
T {X port: both halves of the
drain difference} 1140 20 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 210 0 0 {name=MXC2 w='units*4u' l=0.5u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*4u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*4u)/(units))*0.38u/2*(units):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*4u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*4u)/(units))+0.38u)*(units):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1120 210 0 1 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 210 0 0 {name=l38 sig_type=std_logic lab=vcasn}
N 1120 240 1120 280 {}
C {lab_pin.sym} 1120 260 0 0 {name=l39 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 310 0 0 {name=MX2 w='units*0.5u' l=1u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*0.5u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*0.5u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*0.5u)/(units))*0.38u/2*(units):((units*0.5u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*0.5u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*0.5u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*0.5u)/(units))+0.38u)*(units):2*(((units*0.5u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1120 310 0 1 {name=l40 sig_type=std_logic lab=vss}
N 1120 340 1120 380 {}
C {lab_pin.sym} 1120 360 0 0 {name=l41 sig_type=std_logic lab=sx2}
C {sg13g2_pr/rppd.sym} 1120 410 0 0 {name=RX2 w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m=units hide_texts=true}
T {RX2
0.5u/15u} 1135 380 0 0 0.2 0.2 {}
N 1120 440 1120 490 {}
C {sg13g2_pr/rppd.sym} 1440 -410 0 0 {name=RZ1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m='zratio*units' hide_texts=true}
T {RZ1
0.5u/30u} 1455 -440 0 0 0.2 0.2 {}
N 1440 -490 1440 -440 {}
N 1440 -380 1440 -340 {}
C {lab_pin.sym} 1440 -360 0 0 {name=l42 sig_type=std_logic lab=sz1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -310 0 0 {name=MZ1 w='zratio*units*0.6u' l=0.6u ng='zratio*units' m=1 model=sg13_lv_pmos spiceprefix=X as='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.6u)/(zratio*units))*(2*0.34u+max(0,((zratio*units)-2)/2)*0.38u):((zratio*units*0.6u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ad='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.6u)/(zratio*units))*0.38u/2*(zratio*units):((zratio*units*0.6u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ps='floor((zratio*units)/2)*2==(zratio*units)?2*(((zratio*units*0.6u)/(zratio*units))*(2+max((zratio*units)-2,0)/2)+2*0.34u+max((zratio*units)-2,0)/2*0.38u):2*(((zratio*units*0.6u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' pd='floor((zratio*units)/2)*2==(zratio*units)?(((zratio*units*0.6u)/(zratio*units))+0.38u)*(zratio*units):2*(((zratio*units*0.6u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1440 -310 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -310 0 0 {name=l44 sig_type=std_logic lab=d1}
N 1440 -280 1440 -240 {}
C {lab_pin.sym} 1440 -260 0 0 {name=l45 sig_type=std_logic lab=zp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 -210 0 0 {name=MZC1 w='zratio*units*4u' l=0.5u ng='zratio*units' m=1 model=sg13_lv_pmos spiceprefix=X as='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*4u)/(zratio*units))*(2*0.34u+max(0,((zratio*units)-2)/2)*0.38u):((zratio*units*4u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ad='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*4u)/(zratio*units))*0.38u/2*(zratio*units):((zratio*units*4u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ps='floor((zratio*units)/2)*2==(zratio*units)?2*(((zratio*units*4u)/(zratio*units))*(2+max((zratio*units)-2,0)/2)+2*0.34u+max((zratio*units)-2,0)/2*0.38u):2*(((zratio*units*4u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' pd='floor((zratio*units)/2)*2==(zratio*units)?(((zratio*units*4u)/(zratio*units))+0.38u)*(zratio*units):2*(((zratio*units*4u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1440 -210 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 -210 0 0 {name=l47 sig_type=std_logic lab=vcasp}
N 1440 -180 1440 180 {}
N 1440 0 1720 0 {}
T {Z port: zratio fingers per unit,
i_z = zratio i_x} 1460 20 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 210 0 0 {name=MZC2 w='zratio*units*4u' l=0.5u ng='zratio*units' m=1 model=sg13_lv_nmos spiceprefix=X as='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*4u)/(zratio*units))*(2*0.34u+max(0,((zratio*units)-2)/2)*0.38u):((zratio*units*4u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ad='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*4u)/(zratio*units))*0.38u/2*(zratio*units):((zratio*units*4u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ps='floor((zratio*units)/2)*2==(zratio*units)?2*(((zratio*units*4u)/(zratio*units))*(2+max((zratio*units)-2,0)/2)+2*0.34u+max((zratio*units)-2,0)/2*0.38u):2*(((zratio*units*4u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' pd='floor((zratio*units)/2)*2==(zratio*units)?(((zratio*units*4u)/(zratio*units))+0.38u)*(zratio*units):2*(((zratio*units*4u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1440 210 0 1 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 210 0 0 {name=l49 sig_type=std_logic lab=vcasn}
N 1440 240 1440 280 {}
C {lab_pin.sym} 1440 260 0 0 {name=l50 sig_type=std_logic lab=zn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 310 0 0 {name=MZ2 w='zratio*units*0.5u' l=1u ng='zratio*units' m=1 model=sg13_lv_nmos spiceprefix=X as='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.5u)/(zratio*units))*(2*0.34u+max(0,((zratio*units)-2)/2)*0.38u):((zratio*units*0.5u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ad='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.5u)/(zratio*units))*0.38u/2*(zratio*units):((zratio*units*0.5u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ps='floor((zratio*units)/2)*2==(zratio*units)?2*(((zratio*units*0.5u)/(zratio*units))*(2+max((zratio*units)-2,0)/2)+2*0.34u+max((zratio*units)-2,0)/2*0.38u):2*(((zratio*units*0.5u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' pd='floor((zratio*units)/2)*2==(zratio*units)?(((zratio*units*0.5u)/(zratio*units))+0.38u)*(zratio*units):2*(((zratio*units*0.5u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1440 310 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 310 0 0 {name=l52 sig_type=std_logic lab=n2}
N 1440 340 1440 380 {}
C {lab_pin.sym} 1440 360 0 0 {name=l53 sig_type=std_logic lab=sz2}
C {sg13g2_pr/rppd.sym} 1440 410 0 0 {name=RZ2 w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m='zratio*units' hide_texts=true}
T {RZ2
0.5u/15u} 1455 380 0 0 0.2 0.2 {}
N 1440 440 1440 490 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -310 0 0 {name=MCPS w='units*1u' l=0.13u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*1u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*1u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*1u)/(units))*0.38u/2*(units):((units*1u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*1u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*1u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*1u)/(units))+0.38u)*(units):2*(((units*1u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
N 1720 -490 1720 -340 {}
C {lab_pin.sym} 1720 -310 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -310 0 0 {name=l55 sig_type=std_logic lab=enb}
N 1720 -280 1720 -240 {}
C {lab_pin.sym} 1720 -260 0 0 {name=l56 sig_type=std_logic lab=scp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -210 0 0 {name=MCP w='zratio*units*0.5u' l=1u ng='zratio*units' m=1 model=sg13_lv_pmos spiceprefix=X as='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.5u)/(zratio*units))*(2*0.34u+max(0,((zratio*units)-2)/2)*0.38u):((zratio*units*0.5u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ad='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.5u)/(zratio*units))*0.38u/2*(zratio*units):((zratio*units*0.5u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ps='floor((zratio*units)/2)*2==(zratio*units)?2*(((zratio*units*0.5u)/(zratio*units))*(2+max((zratio*units)-2,0)/2)+2*0.34u+max((zratio*units)-2,0)/2*0.38u):2*(((zratio*units*0.5u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' pd='floor((zratio*units)/2)*2==(zratio*units)?(((zratio*units*0.5u)/(zratio*units))+0.38u)*(zratio*units):2*(((zratio*units*0.5u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1720 -210 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -210 0 0 {name=l58 sig_type=std_logic lab=vbp}
N 1720 -180 1720 180 {}
N 1720 0 1800 0 {}
C {iopin.sym} 1800 0 0 0 {name=p11 lab=z}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 210 0 0 {name=MCN w='zratio*units*0.3u' l=2u ng='zratio*units' m=1 model=sg13_lv_nmos spiceprefix=X as='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.3u)/(zratio*units))*(2*0.34u+max(0,((zratio*units)-2)/2)*0.38u):((zratio*units*0.3u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ad='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.3u)/(zratio*units))*0.38u/2*(zratio*units):((zratio*units*0.3u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ps='floor((zratio*units)/2)*2==(zratio*units)?2*(((zratio*units*0.3u)/(zratio*units))*(2+max((zratio*units)-2,0)/2)+2*0.34u+max((zratio*units)-2,0)/2*0.38u):2*(((zratio*units*0.3u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' pd='floor((zratio*units)/2)*2==(zratio*units)?(((zratio*units*0.3u)/(zratio*units))+0.38u)*(zratio*units):2*(((zratio*units*0.3u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1720 210 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 210 0 0 {name=l60 sig_type=std_logic lab=vcmfb}
N 1720 240 1720 280 {}
C {lab_pin.sym} 1720 260 0 0 {name=l61 sig_type=std_logic lab=scn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 310 0 0 {name=MCNS w='units*1u' l=0.13u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*1u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*1u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*1u)/(units))*0.38u/2*(units):((units*1u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*1u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*1u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*1u)/(units))+0.38u)*(units):2*(((units*1u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1720 310 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 310 0 0 {name=l63 sig_type=std_logic lab=en}
N 1720 340 1720 490 {}
T {MCPS: source-leg switch} 1870 -325 0 0 0.16 0.16 {}
T {MCP: fixed correction source on vbp,
0.7 uA per finger, 20% of the Z bias} 1870 -225 0 0 0.16 0.16 {}
T {MCN: correction sink on vcmfb,
0 to 40% of the Z bias} 1870 195 0 0 0.16 0.16 {}
T {MCNS: source-leg switch} 1870 300 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -100 0 0 {name=MIP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as='((0.3u)/(1))*(0.34u+0*0.38u)' ad='((0.3u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
N 2200 -490 2200 -130 {}
C {lab_pin.sym} 2200 -100 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 100 0 0 {name=MIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((0.3u)/(1))*(0.34u+0*0.38u)' ad='((0.3u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
N 2200 130 2200 490 {}
C {lab_pin.sym} 2200 100 0 1 {name=l65 sig_type=std_logic lab=vss}
N 2200 -70 2200 70 {}
N 2200 0 2280 0 {}
C {lab_pin.sym} 2280 0 0 1 {name=l66 sig_type=std_logic lab=enb}
N 2160 -100 2120 -100 {}
N 2120 -100 2120 100 {}
N 2120 100 2160 100 {}
N 2120 0 2060 0 {}
C {lab_pin.sym} 2060 0 0 0 {name=l67 sig_type=std_logic lab=en}
T {MIP, MIN: enable inverter} 2220 -180 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -310 0 0 {name=MU1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as='((0.3u)/(1))*(0.34u+0*0.38u)' ad='((0.3u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
N 2420 -490 2420 -340 {}
C {lab_pin.sym} 2420 -310 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -310 0 0 {name=l69 sig_type=std_logic lab=en}
N 2420 -280 2420 -250 {}
C {lab_pin.sym} 2420 -250 0 0 {name=l70 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -310 0 0 {name=MU2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as='((0.3u)/(1))*(0.34u+0*0.38u)' ad='((0.3u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
N 2580 -490 2580 -340 {}
C {lab_pin.sym} 2580 -310 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2540 -310 0 0 {name=l72 sig_type=std_logic lab=en}
N 2580 -280 2580 -250 {}
C {lab_pin.sym} 2580 -250 0 0 {name=l73 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 310 0 0 {name=MU3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((0.3u)/(1))*(0.34u+0*0.38u)' ad='((0.3u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
N 2420 340 2420 490 {}
C {lab_pin.sym} 2420 310 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 310 0 0 {name=l75 sig_type=std_logic lab=enb}
N 2420 280 2420 250 {}
C {lab_pin.sym} 2420 250 0 0 {name=l76 sig_type=std_logic lab=n2}
T {MU1, MU2, MU3: off slice,
mirror gates to their rails} 2380 -210 0 0 0.16 0.16 {}
N -80 490 -80 680 {}
N -80 680 2300 680 {}
C {capa.sym} 0 650 0 0 {name=CW0 value=1f}
C {lab_pin.sym} 0 620 0 0 {name=l77 sig_type=std_logic lab=d1}
C {capa.sym} 100 650 0 0 {name=CW1 value=1f}
C {lab_pin.sym} 100 620 0 0 {name=l78 sig_type=std_logic lab=d2}
C {capa.sym} 200 650 0 0 {name=CW2 value=1f}
C {lab_pin.sym} 200 620 0 0 {name=l79 sig_type=std_logic lab=n2}
C {capa.sym} 300 650 0 0 {name=CW3 value=1f}
C {lab_pin.sym} 300 620 0 0 {name=l80 sig_type=std_logic lab=src}
C {capa.sym} 400 650 0 0 {name=CW4 value=1f}
C {lab_pin.sym} 400 620 0 0 {name=l81 sig_type=std_logic lab=tsw}
C {capa.sym} 500 650 0 0 {name=CW5 value=1f}
C {lab_pin.sym} 500 620 0 0 {name=l82 sig_type=std_logic lab=d1c}
C {capa.sym} 600 650 0 0 {name=CW6 value=1f}
C {lab_pin.sym} 600 620 0 0 {name=l83 sig_type=std_logic lab=d2c}
C {capa.sym} 700 650 0 0 {name=CW7 value=1f}
C {lab_pin.sym} 700 620 0 0 {name=l84 sig_type=std_logic lab=f2c}
C {capa.sym} 800 650 0 0 {name=CW8 value=1f}
C {lab_pin.sym} 800 620 0 0 {name=l85 sig_type=std_logic lab=n2c}
C {capa.sym} 900 650 0 0 {name=CW9 value=1f}
C {lab_pin.sym} 900 620 0 0 {name=l86 sig_type=std_logic lab=xp}
C {capa.sym} 1000 650 0 0 {name=CW10 value=1f}
C {lab_pin.sym} 1000 620 0 0 {name=l87 sig_type=std_logic lab=xn}
C {capa.sym} 1100 650 0 0 {name=CW11 value=1f}
C {lab_pin.sym} 1100 620 0 0 {name=l88 sig_type=std_logic lab=zp}
C {capa.sym} 1200 650 0 0 {name=CW12 value=1f}
C {lab_pin.sym} 1200 620 0 0 {name=l89 sig_type=std_logic lab=zn}
C {capa.sym} 1300 650 0 0 {name=CW13 value=1f}
C {lab_pin.sym} 1300 620 0 0 {name=l90 sig_type=std_logic lab=sd1}
C {capa.sym} 1400 650 0 0 {name=CW14 value=1f}
C {lab_pin.sym} 1400 620 0 0 {name=l91 sig_type=std_logic lab=sd2}
C {capa.sym} 1500 650 0 0 {name=CW15 value=1f}
C {lab_pin.sym} 1500 620 0 0 {name=l92 sig_type=std_logic lab=sf2}
C {capa.sym} 1600 650 0 0 {name=CW16 value=1f}
C {lab_pin.sym} 1600 620 0 0 {name=l93 sig_type=std_logic lab=sn2}
C {capa.sym} 1700 650 0 0 {name=CW17 value=1f}
C {lab_pin.sym} 1700 620 0 0 {name=l94 sig_type=std_logic lab=sx1}
C {capa.sym} 1800 650 0 0 {name=CW18 value=1f}
C {lab_pin.sym} 1800 620 0 0 {name=l95 sig_type=std_logic lab=sx2}
C {capa.sym} 1900 650 0 0 {name=CW19 value=1f}
C {lab_pin.sym} 1900 620 0 0 {name=l96 sig_type=std_logic lab=sz1}
C {capa.sym} 2000 650 0 0 {name=CW20 value=1f}
C {lab_pin.sym} 2000 620 0 0 {name=l97 sig_type=std_logic lab=sz2}
C {capa.sym} 2100 650 0 0 {name=CW21 value=1f}
C {lab_pin.sym} 2100 620 0 0 {name=l98 sig_type=std_logic lab=scp}
C {capa.sym} 2200 650 0 0 {name=CW22 value=1f}
C {lab_pin.sym} 2200 620 0 0 {name=l99 sig_type=std_logic lab=scn}
C {capa.sym} 2300 650 0 0 {name=CW23 value=1f}
C {lab_pin.sym} 2300 620 0 0 {name=l100 sig_type=std_logic lab=enb}
T {Estimated wire loads of 1 fF on every inner net, replaced by the extracted layout} 0 720 0 0 0.2 0.2 {}
