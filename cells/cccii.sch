v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -560 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 560 0 0 {name=p7 lab=vss}
C {ipin.sym} -300 -300 0 0 {name=p8 lab=vcasp}
C {ipin.sym} -300 -240 0 0 {name=p9 lab=vbp}
C {ipin.sym} -300 -180 0 0 {name=p10 lab=vcasn}
C {ipin.sym} -300 -120 0 0 {name=p11 lab=vcmfb}
T {vdd} -280 -590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -490 0 0 {name=RD1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=units}
C {lab_pin.sym} 20 -460 0 0 {name=l14 sig_type=std_logic lab=sd1}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -380 0 0 {name=MD1 w='units*0.6u' l=0.6u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*0.6u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*0.6u)/(units))*0.38u/2*(units):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*0.6u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*0.6u)/(units))+0.38u)*(units):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} -20 -380 0 1 {name=l16 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -380 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -320 0 0 {name=l18 sig_type=std_logic lab=d1c}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=MDC1 w='units*4u' l=0.5u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*4u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*4u)/(units))*0.38u/2*(units):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*4u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*4u)/(units))+0.38u)*(units):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} -20 -260 0 1 {name=l20 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 20 -260 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -150 0 0 {name=l22 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=MY w='units*2u' l=0.5u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*2u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*2u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*2u)/(units))*0.38u/2*(units):((units*2u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*2u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*2u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*2u)/(units))+0.38u)*(units):2*(((units*2u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 20 170 0 0 {name=l24 sig_type=std_logic lab=vss}
C {iopin.sym} -300 170 0 0 {name=p25 lab=y}
T {y} -300 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -490 0 0 {name=RD2 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=units}
C {lab_pin.sym} 420 -460 0 1 {name=l28 sig_type=std_logic lab=sd2}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -380 0 1 {name=MD2 w='units*0.6u' l=0.6u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*0.6u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*0.6u)/(units))*0.38u/2*(units):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*0.6u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*0.6u)/(units))+0.38u)*(units):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 460 -380 0 0 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 -380 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -320 0 1 {name=l32 sig_type=std_logic lab=d2c}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -260 0 1 {name=MDC2 w='units*4u' l=0.5u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*4u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*4u)/(units))*0.38u/2*(units):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*4u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*4u)/(units))+0.38u)*(units):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 460 -260 0 0 {name=l34 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 420 -260 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -150 0 1 {name=l36 sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 170 0 1 {name=MX w='units*2u' l=0.5u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*2u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*2u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*2u)/(units))*0.38u/2*(units):((units*2u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*2u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*2u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*2u)/(units))+0.38u)*(units):2*(((units*2u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 420 170 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 170 0 0 {name=l39 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 220 0 0 {name=l40 sig_type=std_logic lab=src}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 280 0 0 {name=MT w='units*4u' l=1u ng='units*2' m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units*2)/2)*2==(units*2)?((units*4u)/(units*2))*(2*0.34u+max(0,((units*2)-2)/2)*0.38u):((units*4u)/(units*2))*(0.34u+((units*2)-1)/2*0.38u)' ad='floor((units*2)/2)*2==(units*2)?((units*4u)/(units*2))*0.38u/2*(units*2):((units*4u)/(units*2))*(0.34u+((units*2)-1)/2*0.38u)' ps='floor((units*2)/2)*2==(units*2)?2*(((units*4u)/(units*2))*(2+max((units*2)-2,0)/2)+2*0.34u+max((units*2)-2,0)/2*0.38u):2*(((units*4u)/(units*2))*(((units*2)-1)/2+1)+0.34u+((units*2)-1)/2*0.38u)' pd='floor((units*2)/2)*2==(units*2)?(((units*4u)/(units*2))+0.38u)*(units*2):2*(((units*4u)/(units*2))*(((units*2)-1)/2+1)+0.34u+((units*2)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 220 280 0 0 {name=l42 sig_type=std_logic lab=vss}
C {ipin.sym} -300 280 0 0 {name=p43 lab=vbn}
C {lab_pin.sym} 220 330 0 0 {name=l44 sig_type=std_logic lab=tsw}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 380 0 0 {name=MTS w='units*4u' l=0.13u ng='units*2' m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units*2)/2)*2==(units*2)?((units*4u)/(units*2))*(2*0.34u+max(0,((units*2)-2)/2)*0.38u):((units*4u)/(units*2))*(0.34u+((units*2)-1)/2*0.38u)' ad='floor((units*2)/2)*2==(units*2)?((units*4u)/(units*2))*0.38u/2*(units*2):((units*4u)/(units*2))*(0.34u+((units*2)-1)/2*0.38u)' ps='floor((units*2)/2)*2==(units*2)?2*(((units*4u)/(units*2))*(2+max((units*2)-2,0)/2)+2*0.34u+max((units*2)-2,0)/2*0.38u):2*(((units*4u)/(units*2))*(((units*2)-1)/2+1)+0.34u+((units*2)-1)/2*0.38u)' pd='floor((units*2)/2)*2==(units*2)?(((units*4u)/(units*2))+0.38u)*(units*2):2*(((units*4u)/(units*2))*(((units*2)-1)/2+1)+0.34u+((units*2)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 220 380 0 0 {name=l46 sig_type=std_logic lab=vss}
C {ipin.sym} -300 380 0 0 {name=p47 lab=en}
C {sg13g2_pr/rppd.sym} 820 -490 0 0 {name=RF2 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=units}
C {lab_pin.sym} 820 -460 0 0 {name=l49 sig_type=std_logic lab=sf2}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -380 0 0 {name=MF2 w='units*0.6u' l=0.6u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*0.6u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*0.6u)/(units))*0.38u/2*(units):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*0.6u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*0.6u)/(units))+0.38u)*(units):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 780 -380 0 1 {name=l51 sig_type=std_logic lab=d2}
C {lab_pin.sym} 820 -380 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -320 0 0 {name=l53 sig_type=std_logic lab=f2c}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -260 0 0 {name=MFC2 w='units*4u' l=0.5u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*4u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*4u)/(units))*0.38u/2*(units):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*4u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*4u)/(units))+0.38u)*(units):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 780 -260 0 1 {name=l55 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 820 -260 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l57 sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MNC2 w='units*4u' l=0.5u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*4u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*4u)/(units))*0.38u/2*(units):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*4u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*4u)/(units))+0.38u)*(units):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 780 260 0 1 {name=l59 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 820 260 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 320 0 0 {name=l61 sig_type=std_logic lab=n2c}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 380 0 0 {name=MN2 w='units*0.5u' l=1u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*0.5u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*0.5u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*0.5u)/(units))*0.38u/2*(units):((units*0.5u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*0.5u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*0.5u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*0.5u)/(units))+0.38u)*(units):2*(((units*0.5u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 780 380 0 1 {name=l63 sig_type=std_logic lab=n2}
C {lab_pin.sym} 820 380 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 820 490 0 0 {name=RN2 w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m=units}
C {lab_pin.sym} 820 460 0 0 {name=l66 sig_type=std_logic lab=sn2}
C {sg13g2_pr/rppd.sym} 1220 -490 0 0 {name=RX1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=units}
C {lab_pin.sym} 1220 -460 0 0 {name=l68 sig_type=std_logic lab=sx1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -380 0 0 {name=MX1 w='units*0.6u' l=0.6u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*0.6u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*0.6u)/(units))*0.38u/2*(units):((units*0.6u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*0.6u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*0.6u)/(units))+0.38u)*(units):2*(((units*0.6u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1180 -380 0 1 {name=l70 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 -380 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -320 0 0 {name=l72 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -260 0 0 {name=MXC1 w='units*4u' l=0.5u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*4u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*4u)/(units))*0.38u/2*(units):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*4u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*4u)/(units))+0.38u)*(units):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1180 -260 0 1 {name=l74 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1220 -260 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {iopin.sym} 1340 0 0 0 {name=p76 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 260 0 0 {name=MXC2 w='units*4u' l=0.5u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*4u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*4u)/(units))*0.38u/2*(units):((units*4u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*4u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*4u)/(units))+0.38u)*(units):2*(((units*4u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1180 260 0 1 {name=l78 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1220 260 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 320 0 0 {name=l80 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 380 0 0 {name=MX2 w='units*0.5u' l=1u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*0.5u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*0.5u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*0.5u)/(units))*0.38u/2*(units):((units*0.5u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*0.5u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*0.5u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*0.5u)/(units))+0.38u)*(units):2*(((units*0.5u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1180 380 0 1 {name=l82 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 380 0 0 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1220 490 0 0 {name=RX2 w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m=units}
C {lab_pin.sym} 1220 460 0 0 {name=l85 sig_type=std_logic lab=sx2}
C {sg13g2_pr/rppd.sym} 1620 -490 0 0 {name=RZ1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m='zratio*units'}
C {lab_pin.sym} 1620 -460 0 0 {name=l87 sig_type=std_logic lab=sz1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -380 0 0 {name=MZ1 w='zratio*units*0.6u' l=0.6u ng='zratio*units' m=1 model=sg13_lv_pmos spiceprefix=X as='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.6u)/(zratio*units))*(2*0.34u+max(0,((zratio*units)-2)/2)*0.38u):((zratio*units*0.6u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ad='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.6u)/(zratio*units))*0.38u/2*(zratio*units):((zratio*units*0.6u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ps='floor((zratio*units)/2)*2==(zratio*units)?2*(((zratio*units*0.6u)/(zratio*units))*(2+max((zratio*units)-2,0)/2)+2*0.34u+max((zratio*units)-2,0)/2*0.38u):2*(((zratio*units*0.6u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' pd='floor((zratio*units)/2)*2==(zratio*units)?(((zratio*units*0.6u)/(zratio*units))+0.38u)*(zratio*units):2*(((zratio*units*0.6u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1580 -380 0 1 {name=l89 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1620 -380 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -320 0 0 {name=l91 sig_type=std_logic lab=zp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -260 0 0 {name=MZC1 w='zratio*units*4u' l=0.5u ng='zratio*units' m=1 model=sg13_lv_pmos spiceprefix=X as='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*4u)/(zratio*units))*(2*0.34u+max(0,((zratio*units)-2)/2)*0.38u):((zratio*units*4u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ad='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*4u)/(zratio*units))*0.38u/2*(zratio*units):((zratio*units*4u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ps='floor((zratio*units)/2)*2==(zratio*units)?2*(((zratio*units*4u)/(zratio*units))*(2+max((zratio*units)-2,0)/2)+2*0.34u+max((zratio*units)-2,0)/2*0.38u):2*(((zratio*units*4u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' pd='floor((zratio*units)/2)*2==(zratio*units)?(((zratio*units*4u)/(zratio*units))+0.38u)*(zratio*units):2*(((zratio*units*4u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1580 -260 0 1 {name=l93 sig_type=std_logic lab=vcasp}
C {lab_pin.sym} 1620 -260 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MZC2 w='zratio*units*4u' l=0.5u ng='zratio*units' m=1 model=sg13_lv_nmos spiceprefix=X as='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*4u)/(zratio*units))*(2*0.34u+max(0,((zratio*units)-2)/2)*0.38u):((zratio*units*4u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ad='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*4u)/(zratio*units))*0.38u/2*(zratio*units):((zratio*units*4u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ps='floor((zratio*units)/2)*2==(zratio*units)?2*(((zratio*units*4u)/(zratio*units))*(2+max((zratio*units)-2,0)/2)+2*0.34u+max((zratio*units)-2,0)/2*0.38u):2*(((zratio*units*4u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' pd='floor((zratio*units)/2)*2==(zratio*units)?(((zratio*units*4u)/(zratio*units))+0.38u)*(zratio*units):2*(((zratio*units*4u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1580 260 0 1 {name=l96 sig_type=std_logic lab=vcasn}
C {lab_pin.sym} 1620 260 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l98 sig_type=std_logic lab=zn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 380 0 0 {name=MZ2 w='zratio*units*0.5u' l=1u ng='zratio*units' m=1 model=sg13_lv_nmos spiceprefix=X as='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.5u)/(zratio*units))*(2*0.34u+max(0,((zratio*units)-2)/2)*0.38u):((zratio*units*0.5u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ad='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.5u)/(zratio*units))*0.38u/2*(zratio*units):((zratio*units*0.5u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ps='floor((zratio*units)/2)*2==(zratio*units)?2*(((zratio*units*0.5u)/(zratio*units))*(2+max((zratio*units)-2,0)/2)+2*0.34u+max((zratio*units)-2,0)/2*0.38u):2*(((zratio*units*0.5u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' pd='floor((zratio*units)/2)*2==(zratio*units)?(((zratio*units*0.5u)/(zratio*units))+0.38u)*(zratio*units):2*(((zratio*units*0.5u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1580 380 0 1 {name=l100 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1620 380 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1620 490 0 0 {name=RZ2 w=0.5u l=15u model=rppd body=vss spiceprefix=X b=0 m='zratio*units'}
C {lab_pin.sym} 1620 460 0 0 {name=l103 sig_type=std_logic lab=sz2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -380 0 0 {name=MCPS w='units*1u' l=0.13u ng=units m=1 model=sg13_lv_pmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*1u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*1u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*1u)/(units))*0.38u/2*(units):((units*1u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*1u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*1u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*1u)/(units))+0.38u)*(units):2*(((units*1u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1980 -380 0 1 {name=l105 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 -380 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -320 0 0 {name=l107 sig_type=std_logic lab=scp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -260 0 0 {name=MCP w='zratio*units*0.5u' l=1u ng='zratio*units' m=1 model=sg13_lv_pmos spiceprefix=X as='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.5u)/(zratio*units))*(2*0.34u+max(0,((zratio*units)-2)/2)*0.38u):((zratio*units*0.5u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ad='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.5u)/(zratio*units))*0.38u/2*(zratio*units):((zratio*units*0.5u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ps='floor((zratio*units)/2)*2==(zratio*units)?2*(((zratio*units*0.5u)/(zratio*units))*(2+max((zratio*units)-2,0)/2)+2*0.34u+max((zratio*units)-2,0)/2*0.38u):2*(((zratio*units*0.5u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' pd='floor((zratio*units)/2)*2==(zratio*units)?(((zratio*units*0.5u)/(zratio*units))+0.38u)*(zratio*units):2*(((zratio*units*0.5u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1980 -260 0 1 {name=l109 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 -260 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MCN w='zratio*units*0.3u' l=2u ng='zratio*units' m=1 model=sg13_lv_nmos spiceprefix=X as='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.3u)/(zratio*units))*(2*0.34u+max(0,((zratio*units)-2)/2)*0.38u):((zratio*units*0.3u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ad='floor((zratio*units)/2)*2==(zratio*units)?((zratio*units*0.3u)/(zratio*units))*0.38u/2*(zratio*units):((zratio*units*0.3u)/(zratio*units))*(0.34u+((zratio*units)-1)/2*0.38u)' ps='floor((zratio*units)/2)*2==(zratio*units)?2*(((zratio*units*0.3u)/(zratio*units))*(2+max((zratio*units)-2,0)/2)+2*0.34u+max((zratio*units)-2,0)/2*0.38u):2*(((zratio*units*0.3u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' pd='floor((zratio*units)/2)*2==(zratio*units)?(((zratio*units*0.3u)/(zratio*units))+0.38u)*(zratio*units):2*(((zratio*units*0.3u)/(zratio*units))*(((zratio*units)-1)/2+1)+0.34u+((zratio*units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1980 260 0 1 {name=l112 sig_type=std_logic lab=vcmfb}
C {lab_pin.sym} 2020 260 0 0 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 320 0 0 {name=l114 sig_type=std_logic lab=scn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 380 0 0 {name=MCNS w='units*1u' l=0.13u ng=units m=1 model=sg13_lv_nmos spiceprefix=X as='floor((units)/2)*2==(units)?((units*1u)/(units))*(2*0.34u+max(0,((units)-2)/2)*0.38u):((units*1u)/(units))*(0.34u+((units)-1)/2*0.38u)' ad='floor((units)/2)*2==(units)?((units*1u)/(units))*0.38u/2*(units):((units*1u)/(units))*(0.34u+((units)-1)/2*0.38u)' ps='floor((units)/2)*2==(units)?2*(((units*1u)/(units))*(2+max((units)-2,0)/2)+2*0.34u+max((units)-2,0)/2*0.38u):2*(((units*1u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' pd='floor((units)/2)*2==(units)?(((units*1u)/(units))+0.38u)*(units):2*(((units*1u)/(units))*(((units)-1)/2+1)+0.34u+((units)-1)/2*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 1980 380 0 1 {name=l116 sig_type=std_logic lab=en}
C {lab_pin.sym} 2020 380 0 0 {name=l117 sig_type=std_logic lab=vss}
C {iopin.sym} 2140 0 0 0 {name=p118 lab=z}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=MIP w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as='((0.3u)/(1))*(0.34u+0*0.38u)' ad='((0.3u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MIN w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((0.3u)/(1))*(0.34u+0*0.38u)' ad='((0.3u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 2420 -100 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l122 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -50 0 0 {name=l123 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2380 -50 0 1 {name=l124 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MU1 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as='((0.3u)/(1))*(0.34u+0*0.38u)' ad='((0.3u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 2720 -270 0 0 {name=l126 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2680 -300 0 1 {name=l127 sig_type=std_logic lab=en}
C {lab_pin.sym} 2720 -330 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -300 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -120 0 0 {name=MU2 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as='((0.3u)/(1))*(0.34u+0*0.38u)' ad='((0.3u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 2720 -90 0 0 {name=l131 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2680 -120 0 1 {name=l132 sig_type=std_logic lab=en}
C {lab_pin.sym} 2720 -150 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 -120 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 60 0 0 {name=MU3 w=0.3u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as='((0.3u)/(1))*(0.34u+0*0.38u)' ad='((0.3u)/(1))*(0.34u+0*0.38u)' ps='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' pd='2*(((0.3u)/(1))*(0+1)+0.34u+0*0.38u)' format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 2720 30 0 0 {name=l136 sig_type=std_logic lab=n2}
C {lab_pin.sym} 2680 60 0 1 {name=l137 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2720 90 0 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2720 60 0 0 {name=l139 sig_type=std_logic lab=vss}
C {capa.sym} 0 760 0 0 {name=CW0 value=1f}
C {lab_pin.sym} 0 730 0 0 {name=l141 sig_type=std_logic lab=d1}
C {lab_pin.sym} 0 790 0 0 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 100 760 0 0 {name=CW1 value=1f}
C {lab_pin.sym} 100 730 0 0 {name=l144 sig_type=std_logic lab=d2}
C {lab_pin.sym} 100 790 0 0 {name=l145 sig_type=std_logic lab=vss}
C {capa.sym} 200 760 0 0 {name=CW2 value=1f}
C {lab_pin.sym} 200 730 0 0 {name=l147 sig_type=std_logic lab=n2}
C {lab_pin.sym} 200 790 0 0 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 300 760 0 0 {name=CW3 value=1f}
C {lab_pin.sym} 300 730 0 0 {name=l150 sig_type=std_logic lab=src}
C {lab_pin.sym} 300 790 0 0 {name=l151 sig_type=std_logic lab=vss}
C {capa.sym} 400 760 0 0 {name=CW4 value=1f}
C {lab_pin.sym} 400 730 0 0 {name=l153 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 400 790 0 0 {name=l154 sig_type=std_logic lab=vss}
C {capa.sym} 500 760 0 0 {name=CW5 value=1f}
C {lab_pin.sym} 500 730 0 0 {name=l156 sig_type=std_logic lab=d1c}
C {lab_pin.sym} 500 790 0 0 {name=l157 sig_type=std_logic lab=vss}
C {capa.sym} 600 760 0 0 {name=CW6 value=1f}
C {lab_pin.sym} 600 730 0 0 {name=l159 sig_type=std_logic lab=d2c}
C {lab_pin.sym} 600 790 0 0 {name=l160 sig_type=std_logic lab=vss}
C {capa.sym} 700 760 0 0 {name=CW7 value=1f}
C {lab_pin.sym} 700 730 0 0 {name=l162 sig_type=std_logic lab=f2c}
C {lab_pin.sym} 700 790 0 0 {name=l163 sig_type=std_logic lab=vss}
C {capa.sym} 800 760 0 0 {name=CW8 value=1f}
C {lab_pin.sym} 800 730 0 0 {name=l165 sig_type=std_logic lab=n2c}
C {lab_pin.sym} 800 790 0 0 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} 900 760 0 0 {name=CW9 value=1f}
C {lab_pin.sym} 900 730 0 0 {name=l168 sig_type=std_logic lab=xp}
C {lab_pin.sym} 900 790 0 0 {name=l169 sig_type=std_logic lab=vss}
C {capa.sym} 1000 760 0 0 {name=CW10 value=1f}
C {lab_pin.sym} 1000 730 0 0 {name=l171 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1000 790 0 0 {name=l172 sig_type=std_logic lab=vss}
C {capa.sym} 1100 760 0 0 {name=CW11 value=1f}
C {lab_pin.sym} 1100 730 0 0 {name=l174 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1100 790 0 0 {name=l175 sig_type=std_logic lab=vss}
C {capa.sym} 1200 760 0 0 {name=CW12 value=1f}
C {lab_pin.sym} 1200 730 0 0 {name=l177 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1200 790 0 0 {name=l178 sig_type=std_logic lab=vss}
C {capa.sym} 1300 760 0 0 {name=CW13 value=1f}
C {lab_pin.sym} 1300 730 0 0 {name=l180 sig_type=std_logic lab=sd1}
C {lab_pin.sym} 1300 790 0 0 {name=l181 sig_type=std_logic lab=vss}
C {capa.sym} 1400 760 0 0 {name=CW14 value=1f}
C {lab_pin.sym} 1400 730 0 0 {name=l183 sig_type=std_logic lab=sd2}
C {lab_pin.sym} 1400 790 0 0 {name=l184 sig_type=std_logic lab=vss}
C {capa.sym} 1500 760 0 0 {name=CW15 value=1f}
C {lab_pin.sym} 1500 730 0 0 {name=l186 sig_type=std_logic lab=sf2}
C {lab_pin.sym} 1500 790 0 0 {name=l187 sig_type=std_logic lab=vss}
C {capa.sym} 1600 760 0 0 {name=CW16 value=1f}
C {lab_pin.sym} 1600 730 0 0 {name=l189 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 1600 790 0 0 {name=l190 sig_type=std_logic lab=vss}
C {capa.sym} 1700 760 0 0 {name=CW17 value=1f}
C {lab_pin.sym} 1700 730 0 0 {name=l192 sig_type=std_logic lab=sx1}
C {lab_pin.sym} 1700 790 0 0 {name=l193 sig_type=std_logic lab=vss}
C {capa.sym} 1800 760 0 0 {name=CW18 value=1f}
C {lab_pin.sym} 1800 730 0 0 {name=l195 sig_type=std_logic lab=sx2}
C {lab_pin.sym} 1800 790 0 0 {name=l196 sig_type=std_logic lab=vss}
C {capa.sym} 1900 760 0 0 {name=CW19 value=1f}
C {lab_pin.sym} 1900 730 0 0 {name=l198 sig_type=std_logic lab=sz1}
C {lab_pin.sym} 1900 790 0 0 {name=l199 sig_type=std_logic lab=vss}
C {capa.sym} 2000 760 0 0 {name=CW20 value=1f}
C {lab_pin.sym} 2000 730 0 0 {name=l201 sig_type=std_logic lab=sz2}
C {lab_pin.sym} 2000 790 0 0 {name=l202 sig_type=std_logic lab=vss}
C {capa.sym} 2100 760 0 0 {name=CW21 value=1f}
C {lab_pin.sym} 2100 730 0 0 {name=l204 sig_type=std_logic lab=scp}
C {lab_pin.sym} 2100 790 0 0 {name=l205 sig_type=std_logic lab=vss}
C {capa.sym} 2200 760 0 0 {name=CW22 value=1f}
C {lab_pin.sym} 2200 730 0 0 {name=l207 sig_type=std_logic lab=scn}
C {lab_pin.sym} 2200 790 0 0 {name=l208 sig_type=std_logic lab=vss}
C {capa.sym} 2300 760 0 0 {name=CW23 value=1f}
C {lab_pin.sym} 2300 730 0 0 {name=l210 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2300 790 0 0 {name=l211 sig_type=std_logic lab=vss}
T {cccii: balanced differential-pair CCCII slice, 50 uS per unit, i_z = zratio i_x} -300 -700 0 0 0.35 0.35 {}
T {Every copy is a finger-for-finger multiple of its diode: same W, L and degeneration resistor per finger.} -300 -650 0 0 0.22 0.22 {}
T {RD1, RD2: rppd 0.5u/30u per finger,
about 50 mV, quiets the mirrors} 60 -520 0 0 0.16 0.16 {}
T {MD1, MD2: diodes 0.6u/0.6u per finger,
W/L 1 leaves the cascode room at fast_hot,
small gate area keeps d1, d2 fast} 60 -410 0 0 0.16 0.16 {}
T {MDC1, MDC2: low-voltage cascodes 4u/0.5u,
so every copy sees its diode's vds} 60 -290 0 0 0.16 0.16 {}
T {MY, MX: pair 2u/0.5u per unit, gm 50 uS
at 3.5 uA a side, W*L 1 um2 keeps the
switched gate charge small} 60 110 0 0 0.16 0.16 {}
T {MT: tail 2 fingers 2u/1u per unit,
wide for headroom at slow_cold} 240 265 0 0 0.16 0.16 {}
T {MTS: source-leg switch, under 10 mV} 240 375 0 0 0.16 0.16 {}
T {MF2: copy of drain 2, folded
into the NMOS diode} 860 -410 0 0 0.16 0.16 {}
T {MN2: NMOS diode 0.5u/1u per finger,
high vgs keeps its cascode saturated;
RN2 rppd 0.5u/15u per finger} 860 370 0 0 0.16 0.16 {}
T {X port: both halves of the
drain difference} 1260 -410 0 0 0.16 0.16 {}
T {Z port: zratio fingers per unit,
i_z = zratio i_x} 1660 -410 0 0 0.16 0.16 {}
T {MCP: fixed correction source on vbp,
0.7 uA per finger, 20% of the Z bias} 2060 -290 0 0 0.16 0.16 {}
T {MCN: correction sink on vcmfb,
0 to 40% of the Z bias} 2060 250 0 0 0.16 0.16 {}
T {MCPS, MCNS: source-leg switches} 2060 -410 0 0 0.16 0.16 {}
T {Off slice: mirror gates to their rails} 2700 -420 0 0 0.16 0.16 {}
T {Estimated wire loads, 1 fF on every inner net; the extracted layout replaces them} 0 820 0 0 0.2 0.2 {}
N 20 -560 20 -520 {}
N 20 -460 20 -410 {}
N 20 -350 20 -320 {}
N 20 -320 20 -290 {}
N 20 -230 20 -150 {}
N 20 -150 20 140 {}
N -300 170 -20 170 {}
N 420 -560 420 -520 {}
N 420 -460 420 -410 {}
N 420 -350 420 -320 {}
N 420 -320 420 -290 {}
N 420 -230 420 -150 {}
N 420 -150 420 140 {}
N 20 200 20 220 {}
N 20 220 220 220 {}
N 220 220 420 220 {}
N 420 220 420 200 {}
N 220 220 220 250 {}
N -300 280 180 280 {}
N 220 310 220 350 {}
N -300 380 180 380 {}
N 220 410 220 560 {}
N 820 -560 820 -520 {}
N 820 -460 820 -410 {}
N 820 -350 820 -320 {}
N 820 -320 820 -290 {}
N 820 -230 820 0 {}
N 820 0 820 230 {}
N 820 290 820 320 {}
N 820 320 820 350 {}
N 820 410 820 460 {}
N 820 520 820 560 {}
N 1220 -560 1220 -520 {}
N 1220 -460 1220 -410 {}
N 1220 -350 1220 -320 {}
N 1220 -320 1220 -290 {}
N 1220 -230 1220 0 {}
N 1220 0 1220 230 {}
N 1220 0 1340 0 {}
N 1220 290 1220 320 {}
N 1220 320 1220 350 {}
N 1220 410 1220 460 {}
N 1220 520 1220 560 {}
N 1620 -560 1620 -520 {}
N 1620 -460 1620 -410 {}
N 1620 -350 1620 -320 {}
N 1620 -320 1620 -290 {}
N 1620 -230 1620 0 {}
N 1620 0 1620 230 {}
N 1620 290 1620 320 {}
N 1620 320 1620 350 {}
N 1620 410 1620 460 {}
N 1620 520 1620 560 {}
N 1620 0 2020 0 {}
N 2020 -410 2020 -560 {}
N 2020 -350 2020 -320 {}
N 2020 -320 2020 -290 {}
N 2020 -230 2020 0 {}
N 2020 0 2020 230 {}
N 2020 290 2020 320 {}
N 2020 320 2020 350 {}
N 2020 410 2020 560 {}
N 2020 0 2140 0 {}
N 2420 -130 2420 -560 {}
N 2420 30 2420 560 {}
N 2420 -70 2420 -50 {}
N 2420 -50 2420 -30 {}
N 2380 -100 2380 -50 {}
N 2380 -50 2380 0 {}
N -300 -560 20 -560 {}
N 20 -560 220 -560 {}
N 220 -560 420 -560 {}
N 420 -560 820 -560 {}
N 820 -560 1220 -560 {}
N 1220 -560 1620 -560 {}
N 1620 -560 2020 -560 {}
N 2020 -560 2420 -560 {}
N -300 560 20 560 {}
N 20 560 220 560 {}
N 220 560 420 560 {}
N 420 560 820 560 {}
N 820 560 1220 560 {}
N 1220 560 1620 560 {}
N 1620 560 2020 560 {}
N 2020 560 2420 560 {}
