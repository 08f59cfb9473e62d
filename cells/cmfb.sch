v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {cmfb: common-mode feedback of one node pair} -1250 -800 0 0 0.35 0.35 {}
T {RAP and RAN average the pair, the error pair compares the average with vcm, and a tenth of each drain current is} -1250 -745 0 0 0.2 0.2 {}
T {copied to vcmfb, the gate line of the pair's correction sinks. vcmfb is a high-impedance node, so the loop integrates and} -1250 -720 0 0 0.2 0.2 {}
T {the common-mode error stays within a few mV over the sinks' range. CC and RZ on vcmfb set the dominant pole and its zero.} -1250 -695 0 0 0.2 0.2 {}
C {iopin.sym} -1250 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1250 480 0 0 {name=p2 lab=vss}
C {iopin.sym} -1250 -110 0 0 {name=p3 lab=p}
C {sg13g2_pr/rhigh.sym} -1050 -50 0 0 {name=RAP w=0.5u l=1600u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -930 -50 0 0 {name=CAP w=9.8u l=9.8u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} -640 0 0 1 {name=l1 sig_type=std_logic lab=avg}
C {sg13g2_pr/rhigh.sym} -1050 50 0 0 {name=RAN w=0.5u l=1600u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -930 50 0 0 {name=CAN w=9.8u l=9.8u model=cap_cmim spiceprefix=X m=1}
C {iopin.sym} -1250 110 0 0 {name=p4 lab=n}
T {RAP, RAN: rhigh 0.5u/1600u, 5.2 MOhm, and} -1250 160 0 0 0.16 0.16 {}
T {3.4 MOhm at bcs and 85 C, so a low-pass pair} -1250 182 0 0 0.16 0.16 {}
T {loses little Q to its own averaging} -1250 204 0 0 0.16 0.16 {}
T {CAP, CAN: 146 fF across each resistor carry the} -1250 -276 0 0 0.16 0.16 {}
T {average past the resistors' own capacitance, the} -1250 -254 0 0 0.16 0.16 {}
T {pair's gate and the drawn wiring on avg, about} -1250 -232 0 0 0.16 0.16 {}
T {0.2 pF together; they put 73 fF across the pair,} -1250 -210 0 0 0.16 0.16 {}
T {which the sections' integrator MIMs allow for} -1250 -188 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 0 0 0 {name=MEA w=8u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} -440 0 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 1 {name=MEB w=8u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} -220 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -330 60 0 1 {name=l4 sig_type=std_logic lab=tail}
C {ipin.sym} -60 0 0 1 {name=p5 lab=vcm}
T {MEA, MEB: 4 fingers 2u/1u, the} -150 40 0 0 0.16 0.16 {}
T {slice pair's current density;} -150 62 0 0 0.16 0.16 {}
T {8 um2 each against offset} -150 84 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 130 0 0 {name=MT w=4u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} -330 130 0 1 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 230 0 0 {name=MTS w=4u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} -330 230 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -330 180 0 1 {name=l7 sig_type=std_logic lab=tsw}
C {ipin.sym} -520 130 0 0 {name=p6 lab=vbn}
C {lab_pin.sym} -370 230 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {MT, MTS: a unit slice's tail} -270 180 0 0 0.16 0.16 {}
T {and its switch, held on, so} -270 202 0 0 0.16 0.16 {}
T {the pair runs at a slice's current} -270 224 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -300 0 0 {name=MPA w=10u l=2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=2.2p ad=1.9p ps=16.4u pd=13.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} -440 -300 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 1 {name=MPB w=10u l=2u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X as=2.2p ad=1.9p ps=16.4u pd=13.8u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} -220 -300 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 -230 0 0 {name=l11 sig_type=std_logic lab=da}
C {lab_pin.sym} -160 -230 0 1 {name=l12 sig_type=std_logic lab=db}
T {MPA, MPB: diode loads,} -760 -340 0 0 0.16 0.16 {}
T {10 fingers 1u/2u} -760 -318 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MCB w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 320 -300 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 150 0 1 {name=MND w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 320 150 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 90 0 1 {name=l15 sig_type=std_logic lab=dn}
T {MCB, MCA: one finger of} 340 -450 0 0 0.16 0.16 {}
T {each load, a tenth of} 340 -428 0 0 0.16 0.16 {}
T {its current} 340 -406 0 0 0.16 0.16 {}
T {MND, MNO: 0.3u/4u, the} 340 300 0 0 0.16 0.16 {}
T {density of a sink finger,} 340 322 0 0 0.16 0.16 {}
T {so dn sits at vcmfb} 340 344 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -300 0 0 {name=MCA w=1u l=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 560 -300 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -300 0 0 {name=l17 sig_type=std_logic lab=da}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 150 0 0 {name=MNO w=0.3u l=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng as=@as ad=@ad ps=@ps pd=@pd m=@m"}
C {lab_pin.sym} 560 150 0 1 {name=l18 sig_type=std_logic lab=vss}
C {opin.sym} 820 -100 0 0 {name=p7 lab=vcmfb}
C {sg13g2_pr/rppd.sym} 680 70 0 0 {name=RZ w=0.5u l=45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 680 140 0 1 {name=l19 sig_type=std_logic lab=cz}
C {sg13g2_pr/cap_cmim.sym} 680 210 0 0 {name=CC w=78u l=78u model=cap_cmim spiceprefix=X m=1}
T {RZ: rppd 0.5u/45u, 23 kOhm, sets the gain} 720 -64 0 0 0.16 0.16 {}
T {above the zero, which keeps the 12 MHz band's} 720 -42 0 0 0.16 0.16 {}
T {crossing below the pole of the vcmfb line} 720 -20 0 0 0.16 0.16 {}
T {and the zero with CC near 0.74 MHz} 720 2 0 0 0.16 0.16 {}
T {CC: cmim 78u, 9 pF, the dominant pole;} 720 250 0 0 0.16 0.16 {}
T {no larger, because a tenth of the error} 720 272 0 0 0.16 0.16 {}
T {pair's current charges it at power-up} 720 294 0 0 0.16 0.16 {}
T {estimated wire loads, 1 fF per inner net} 900 330 0 0 0.16 0.16 {}
C {capa.sym} 920 420 0 0 {name=CW0 m=1 value=1f}
C {lab_pin.sym} 920 390 0 0 {name=l20 sig_type=std_logic lab=avg}
C {lab_pin.sym} 920 450 0 0 {name=l21 sig_type=std_logic lab=vss}
C {capa.sym} 1000 420 0 0 {name=CW1 m=1 value=1f}
C {lab_pin.sym} 1000 390 0 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1000 450 0 0 {name=l23 sig_type=std_logic lab=vss}
C {capa.sym} 1080 420 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 1080 390 0 0 {name=l24 sig_type=std_logic lab=tsw}
C {lab_pin.sym} 1080 450 0 0 {name=l25 sig_type=std_logic lab=vss}
C {capa.sym} 1160 420 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 1160 390 0 0 {name=l26 sig_type=std_logic lab=da}
C {lab_pin.sym} 1160 450 0 0 {name=l27 sig_type=std_logic lab=vss}
C {capa.sym} 1240 420 0 0 {name=CW4 m=1 value=1f}
C {lab_pin.sym} 1240 390 0 0 {name=l28 sig_type=std_logic lab=db}
C {lab_pin.sym} 1240 450 0 0 {name=l29 sig_type=std_logic lab=vss}
C {capa.sym} 1320 420 0 0 {name=CW5 m=1 value=1f}
C {lab_pin.sym} 1320 390 0 0 {name=l30 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1320 450 0 0 {name=l31 sig_type=std_logic lab=vss}
C {capa.sym} 1400 420 0 0 {name=CW6 m=1 value=1f}
C {lab_pin.sym} 1400 390 0 0 {name=l32 sig_type=std_logic lab=cz}
C {lab_pin.sym} 1400 450 0 0 {name=l33 sig_type=std_logic lab=vss}
N -1250 -560 -440 -560 {lab=vdd}
N -440 -560 -220 -560 {lab=vdd}
N -220 -560 320 -560 {lab=vdd}
N 320 -560 560 -560 {lab=vdd}
N -1250 480 -330 480 {lab=vss}
N -330 480 320 480 {lab=vss}
N 320 480 560 480 {lab=vss}
N 560 480 680 480 {lab=vss}
N -1250 -110 -1050 -110 {lab=p}
N -1050 -110 -930 -110 {lab=p}
N -1050 -110 -1050 -80 {lab=p}
N -930 -110 -930 -80 {lab=p}
N -1050 -20 -1050 0 {lab=avg}
N -1050 0 -1050 20 {lab=avg}
N -930 -20 -930 0 {lab=avg}
N -930 0 -930 20 {lab=avg}
N -1050 0 -930 0 {lab=avg}
N -930 0 -640 0 {lab=avg}
N -640 0 -480 0 {lab=avg}
N -1050 80 -1050 110 {lab=n}
N -930 80 -930 110 {lab=n}
N -1250 110 -1050 110 {lab=n}
N -1050 110 -930 110 {lab=n}
N -440 30 -440 60 {lab=tail}
N -440 60 -330 60 {lab=tail}
N -330 60 -220 60 {lab=tail}
N -220 60 -220 30 {lab=tail}
N -330 60 -330 100 {lab=tail}
N -180 0 -60 0 {lab=vcm}
N -330 160 -330 180 {lab=tsw}
N -330 180 -330 200 {lab=tsw}
N -330 260 -330 480 {lab=vss}
N -520 130 -370 130 {lab=vbn}
N -440 -330 -440 -560 {lab=vdd}
N -220 -330 -220 -560 {lab=vdd}
N -440 -270 -440 -230 {lab=da}
N -440 -230 -440 -30 {lab=da}
N -220 -270 -220 -230 {lab=db}
N -220 -230 -220 -30 {lab=db}
N -480 -300 -500 -300 {lab=da}
N -500 -300 -500 -230 {lab=da}
N -500 -230 -440 -230 {lab=da}
N -180 -300 -160 -300 {lab=db}
N -160 -300 -160 -230 {lab=db}
N -160 -230 -220 -230 {lab=db}
N -160 -300 280 -300 {lab=db}
N 320 -330 320 -560 {lab=vdd}
N 320 -270 320 90 {lab=dn}
N 320 90 320 120 {lab=dn}
N 320 90 400 90 {lab=dn}
N 400 90 400 150 {lab=dn}
N 360 150 400 150 {lab=dn}
N 400 150 520 150 {lab=dn}
N 320 180 320 480 {lab=vss}
N 560 -330 560 -560 {lab=vdd}
N 560 180 560 480 {lab=vss}
N 560 -270 560 -100 {lab=vcmfb}
N 560 -100 560 120 {lab=vcmfb}
N 560 -100 680 -100 {lab=vcmfb}
N 680 -100 820 -100 {lab=vcmfb}
N 680 -100 680 40 {lab=vcmfb}
N 680 100 680 140 {lab=cz}
N 680 140 680 180 {lab=cz}
N 680 240 680 480 {lab=vss}
