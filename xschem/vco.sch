v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=outp}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -480 0 0 {name=p5 lab=vctrl}
C {ipin.sym} -400 -450 0 0 {name=p6 lab=vvar}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=band0}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=band1}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=band2}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=band3}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=band4}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=vbp}
T {cooqclk LC oscillator core, varactors and band bank} -400 -700 0 0 0.3 0.3 {}
C {lvpmos.sym} 0 -500 0 0 {name=MT w=360u l=0.3u ng=40 ad=68.4p as=71.1p pd=375.2u ps=393.8u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 2 0 {name=l1 sig_type=std_logic lab=vtail}
C {lab_pin.sym} -20 -500 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -470 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -500 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {tail 2.45 mA at tt, 1:10 copy of the bias diode. Wide so Vds stays over 0.15 V at ss_hot, L 0.3u for output resistance} 90 -520 0 0 0.15 0.15 {}
C {lvpmos.sym} -150 -350 0 0 {name=MP1 w=256u l=0.13u ng=64 ad=48.64p as=49.84p pd=280.3u ps=288.9u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -130 -380 2 0 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} -170 -350 0 0 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} -130 -320 2 0 {name=l7 sig_type=std_logic lab=vtail}
C {lab_pin.sym} -130 -350 2 0 {name=l8 sig_type=std_logic lab=vtail}
T {PMOS pair, wide for a low Vgs so the tail keeps its headroom} -60 -370 0 0 0.15 0.15 {}
C {lvpmos.sym} 150 -350 0 0 {name=MP2 w=256u l=0.13u ng=64 ad=48.64p as=49.84p pd=280.3u ps=288.9u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -380 2 0 {name=l9 sig_type=std_logic lab=outn}
C {lab_pin.sym} 130 -350 0 0 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 170 -320 2 0 {name=l11 sig_type=std_logic lab=vtail}
C {lab_pin.sym} 170 -350 2 0 {name=l12 sig_type=std_logic lab=vtail}
T {bulk on vtail, no body effect} 240 -370 0 0 0.15 0.15 {}
C {lvnmos.sym} -150 -200 0 0 {name=MN1 w=36u l=0.13u ng=12 ad=6.84p as=7.74p pd=40.56u ps=47.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -130 -230 2 0 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} -170 -200 0 0 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} -130 -170 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -130 -200 2 0 {name=l16 sig_type=std_logic lab=vss}
T {NMOS pair, Vgs sets the tank near 0.53 V} -60 -220 0 0 0.15 0.15 {}
C {lvnmos.sym} 150 -200 0 0 {name=MN2 w=36u l=0.13u ng=12 ad=6.84p as=7.74p pd=40.56u ps=47.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -230 2 0 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 130 -200 0 0 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 170 -170 2 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 -200 2 0 {name=l20 sig_type=std_logic lab=vss}
T {sized with the PMOS pair to start on every code at ss_hot} 240 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 -450 0 0 {name=CCP model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -480 3 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 500 -420 1 0 {name=l22 sig_type=std_logic lab=gatep}
T {coupling 400 fF, about 4.4x the varactor top C (90 fF)} 530 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 -450 0 0 {name=CCN model=cap_cmim w=16.3e-6 l=16.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -480 3 0 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 800 -420 1 0 {name=l24 sig_type=std_logic lab=gaten}
C {sg13g2_pr/rppd.sym} 500 -300 0 0 {name=RVP w=0.5e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -330 3 0 {name=l25 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 500 -270 1 0 {name=l26 sig_type=std_logic lab=gatep}
T {about 6 kOhm, gate settles in 3 ns, under 5 % of tank loss} 530 -310 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RVN w=0.5e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -330 3 0 {name=l27 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 800 -270 1 0 {name=l28 sig_type=std_logic lab=gaten}
C {lvnmos_rf.sym} 500 -150 0 0 {name=MVP w=14.2u l=0.5u ng=6 ad=2.698p as=3.408p pd=16.71u ps=21.87u model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 520 -180 2 0 {name=l29 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 480 -150 0 0 {name=l30 sig_type=std_logic lab=gatep}
C {lab_pin.sym} 520 -120 2 0 {name=l31 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 520 -150 2 0 {name=l32 sig_type=std_logic lab=vss}
C {lvnmos_rf.sym} 800 -150 0 0 {name=MVN w=14.2u l=0.5u ng=6 ad=2.698p as=3.408p pd=16.71u ps=21.87u model=sg13_lv_nmos spiceprefix=X rfmode=1}
C {lab_pin.sym} 820 -180 2 0 {name=l33 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 780 -150 0 0 {name=l34 sig_type=std_logic lab=gaten}
C {lab_pin.sym} 820 -120 2 0 {name=l35 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 820 -150 2 0 {name=l36 sig_type=std_logic lab=vss}
T {varactor, rfmode=1. Widened from 12u, 13.2u and 13.5u to 14.2u for reach of the vctrl window, the last time for the drawn divider's clock wiring on the tank} 890 -170 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -450 0 0 {name=CFA model=cap_cmim w=7.62e-6 l=7.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -480 3 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1100 -420 1 0 {name=l38 sig_type=std_logic lab=outn}
T {fixed tank C. Sized so band 0 at vmid at ff_cold stays just above 6.56 GHz with the drawn divider's clock wiring on the tank, which leaves the wider bank all its reach at the bottom} 1130 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -450 0 0 {name=CFB model=cap_cmim w=7.62e-6 l=7.62e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -480 3 0 {name=l39 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1300 -420 1 0 {name=l40 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} -300 200 0 0 {name=CB0P model=cap_cmim w=3.29e-6 l=3.29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 170 3 0 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} -300 230 1 0 {name=l42 sig_type=std_logic lab=bankp0}
T {bit 0, 16.8 fF per side, about 19 MHz a step near 6.4 GHz at tt. Bits 0 and 1 are drawn 1.3x and 1.15x their binary share, because at binary size the tt map gave them 0.77 and 0.87 of it. Every bank capacitor has 6.9 % more area than the earlier 18 MHz bank, so band 31 at vmid sits more than two counts under 6.24 GHz with bcs passives. The switches kept their size, which costs the branch Q about 7 %} -270 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} -300 500 0 0 {name=CB0N model=cap_cmim w=3.29e-6 l=3.29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -300 470 3 0 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} -300 530 1 0 {name=l44 sig_type=std_logic lab=bankn0}
C {lvnmos.sym} -260 350 0 0 {name=MS0 w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.22u ps=19.7u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 320 2 0 {name=l45 sig_type=std_logic lab=bankp0}
C {lab_pin.sym} -280 350 0 0 {name=l46 sig_type=std_logic lab=band0}
C {lab_pin.sym} -240 380 2 0 {name=l47 sig_type=std_logic lab=bankn0}
C {lab_pin.sym} -240 350 2 0 {name=l48 sig_type=std_logic lab=vss}
T {switch 4 fingers of 3u. Every switch was scaled with its capacitor of the 18 MHz bank, for a branch Q near 35 at ss_hot, and about 33 with the present capacitors (scaled, not run)} -170 330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -150 260 0 0 {name=RB0P w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 230 3 0 {name=l49 sig_type=std_logic lab=bankp0}
C {lab_pin.sym} -150 290 1 0 {name=l50 sig_type=std_logic lab=bandb0}
T {pulls of 21 kOhm on bits 0 and 1 and 16, 8 and 4 kOhm on bits 2 to 4, so every bank node recharges in about 0.6 ns after its bit turns off. At code 0 they take about 9 % of the tank loss} -120 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} -150 440 0 0 {name=RB0N w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -150 410 3 0 {name=l51 sig_type=std_logic lab=bankn0}
C {lab_pin.sym} -150 470 1 0 {name=l52 sig_type=std_logic lab=bandb0}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -220 620 0 0 {name=XI0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -260 620 0 0 {name=l53 sig_type=std_logic lab=band0}
C {lab_pin.sym} -180 620 2 0 {name=l54 sig_type=std_logic lab=bandb0}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CB1P model=cap_cmim w=4.381e-6 l=4.381e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 3 0 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 230 1 0 {name=l56 sig_type=std_logic lab=bankp1}
T {2x unit} 30 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CB1N model=cap_cmim w=4.381e-6 l=4.381e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 3 0 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 530 1 0 {name=l58 sig_type=std_logic lab=bankn1}
C {lvnmos.sym} 40 350 0 0 {name=MS1 w=21u l=0.13u ng=8 ad=3.99p as=4.778p pd=23.13u ps=28.8u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 320 2 0 {name=l59 sig_type=std_logic lab=bankp1}
C {lab_pin.sym} 20 350 0 0 {name=l60 sig_type=std_logic lab=band1}
C {lab_pin.sym} 60 380 2 0 {name=l61 sig_type=std_logic lab=bankn1}
C {lab_pin.sym} 60 350 2 0 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 150 260 0 0 {name=RB1P w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 230 3 0 {name=l63 sig_type=std_logic lab=bankp1}
C {lab_pin.sym} 150 290 1 0 {name=l64 sig_type=std_logic lab=bandb1}
C {sg13g2_pr/rppd.sym} 150 440 0 0 {name=RB1N w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 410 3 0 {name=l65 sig_type=std_logic lab=bankn1}
C {lab_pin.sym} 150 470 1 0 {name=l66 sig_type=std_logic lab=bandb1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 80 620 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 40 620 0 0 {name=l67 sig_type=std_logic lab=band1}
C {lab_pin.sym} 120 620 2 0 {name=l68 sig_type=std_logic lab=bandb1}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=CB2P model=cap_cmim w=5.914e-6 l=5.914e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 170 3 0 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 230 1 0 {name=l70 sig_type=std_logic lab=bankp2}
T {4x unit} 330 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 500 0 0 {name=CB2N model=cap_cmim w=5.914e-6 l=5.914e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 470 3 0 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 530 1 0 {name=l72 sig_type=std_logic lab=bankn2}
C {lvnmos.sym} 340 350 0 0 {name=MS2 w=36u l=0.13u ng=16 ad=6.84p as=7.518p pd=39.65u ps=44.51u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 320 2 0 {name=l73 sig_type=std_logic lab=bankp2}
C {lab_pin.sym} 320 350 0 0 {name=l74 sig_type=std_logic lab=band2}
C {lab_pin.sym} 360 380 2 0 {name=l75 sig_type=std_logic lab=bankn2}
C {lab_pin.sym} 360 350 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 450 260 0 0 {name=RB2P w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 230 3 0 {name=l77 sig_type=std_logic lab=bankp2}
C {lab_pin.sym} 450 290 1 0 {name=l78 sig_type=std_logic lab=bandb2}
C {sg13g2_pr/rppd.sym} 450 440 0 0 {name=RB2N w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 410 3 0 {name=l79 sig_type=std_logic lab=bankn2}
C {lab_pin.sym} 450 470 1 0 {name=l80 sig_type=std_logic lab=bandb2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 380 620 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 620 0 0 {name=l81 sig_type=std_logic lab=band2}
C {lab_pin.sym} 420 620 2 0 {name=l82 sig_type=std_logic lab=bandb2}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CB3P model=cap_cmim w=8.259e-6 l=8.259e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 3 0 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 230 1 0 {name=l84 sig_type=std_logic lab=bankp3}
T {8x unit} 630 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=CB3N model=cap_cmim w=8.259e-6 l=8.259e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 3 0 {name=l85 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 530 1 0 {name=l86 sig_type=std_logic lab=bankn3}
C {lvnmos.sym} 640 350 0 0 {name=MS3 w=72u l=0.13u ng=32 ad=13.68p as=14.36p pd=79.32u ps=84.18u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 320 2 0 {name=l87 sig_type=std_logic lab=bankp3}
C {lab_pin.sym} 620 350 0 0 {name=l88 sig_type=std_logic lab=band3}
C {lab_pin.sym} 660 380 2 0 {name=l89 sig_type=std_logic lab=bankn3}
C {lab_pin.sym} 660 350 2 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 750 260 0 0 {name=RB3P w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 230 3 0 {name=l91 sig_type=std_logic lab=bankp3}
C {lab_pin.sym} 750 290 1 0 {name=l92 sig_type=std_logic lab=bandb3}
C {sg13g2_pr/rppd.sym} 750 440 0 0 {name=RB3N w=0.5e-6 l=15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 410 3 0 {name=l93 sig_type=std_logic lab=bankn3}
C {lab_pin.sym} 750 470 1 0 {name=l94 sig_type=std_logic lab=bandb3}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 680 620 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 640 620 0 0 {name=l95 sig_type=std_logic lab=band3}
C {lab_pin.sym} 720 620 2 0 {name=l96 sig_type=std_logic lab=bandb3}
C {sg13g2_pr/cap_cmim.sym} 900 200 0 0 {name=CB4P model=cap_cmim w=11.642e-6 l=11.642e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 170 3 0 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 900 230 1 0 {name=l98 sig_type=std_logic lab=bankp4}
T {16x unit} 930 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 500 0 0 {name=CB4N model=cap_cmim w=11.642e-6 l=11.642e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 470 3 0 {name=l99 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 530 1 0 {name=l100 sig_type=std_logic lab=bankn4}
C {lvnmos.sym} 940 350 0 0 {name=MS4 w=144u l=0.13u ng=64 ad=27.36p as=28.03p pd=158.6u ps=163.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 320 2 0 {name=l101 sig_type=std_logic lab=bankp4}
C {lab_pin.sym} 920 350 0 0 {name=l102 sig_type=std_logic lab=band4}
C {lab_pin.sym} 960 380 2 0 {name=l103 sig_type=std_logic lab=bankn4}
C {lab_pin.sym} 960 350 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1050 260 0 0 {name=RB4P w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 230 3 0 {name=l105 sig_type=std_logic lab=bankp4}
C {lab_pin.sym} 1050 290 1 0 {name=l106 sig_type=std_logic lab=bandb4}
C {sg13g2_pr/rppd.sym} 1050 440 0 0 {name=RB4N w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 410 3 0 {name=l107 sig_type=std_logic lab=bankn4}
C {lab_pin.sym} 1050 470 1 0 {name=l108 sig_type=std_logic lab=bandb4}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 980 620 0 0 {name=XI4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 620 0 0 {name=l109 sig_type=std_logic lab=band4}
C {lab_pin.sym} 1020 620 2 0 {name=l110 sig_type=std_logic lab=bandb4}
T {An off switch has both ends pulled to vdd through the rppd pulls, so its junctions stay reverse biased over the swing. An on switch has them at vss and a full Vgs.} -300 700 0 0 0.2 0.2 {}
C {lvnmos.sym} -260 850 0 0 {name=MD0P w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 820 2 0 {name=l200 sig_type=std_logic lab=bankp0}
C {lab_pin.sym} -280 850 0 0 {name=l201 sig_type=std_logic lab=band0}
C {lab_pin.sym} -240 880 2 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 850 2 0 {name=l203 sig_type=std_logic lab=vss}
C {lvnmos.sym} -260 1000 0 0 {name=MD0N w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -240 970 2 0 {name=l204 sig_type=std_logic lab=bankn0}
C {lab_pin.sym} -280 1000 0 0 {name=l205 sig_type=std_logic lab=band0}
C {lab_pin.sym} -240 1030 2 0 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} -240 1000 2 0 {name=l207 sig_type=std_logic lab=vss}
C {lvnmos.sym} 40 850 0 0 {name=MD1P w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 820 2 0 {name=l208 sig_type=std_logic lab=bankp1}
C {lab_pin.sym} 20 850 0 0 {name=l209 sig_type=std_logic lab=band1}
C {lab_pin.sym} 60 880 2 0 {name=l210 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 850 2 0 {name=l211 sig_type=std_logic lab=vss}
C {lvnmos.sym} 40 1000 0 0 {name=MD1N w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 970 2 0 {name=l212 sig_type=std_logic lab=bankn1}
C {lab_pin.sym} 20 1000 0 0 {name=l213 sig_type=std_logic lab=band1}
C {lab_pin.sym} 60 1030 2 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 1000 2 0 {name=l215 sig_type=std_logic lab=vss}
C {lvnmos.sym} 340 850 0 0 {name=MD2P w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 820 2 0 {name=l216 sig_type=std_logic lab=bankp2}
C {lab_pin.sym} 320 850 0 0 {name=l217 sig_type=std_logic lab=band2}
C {lab_pin.sym} 360 880 2 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 850 2 0 {name=l219 sig_type=std_logic lab=vss}
C {lvnmos.sym} 340 1000 0 0 {name=MD2N w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 970 2 0 {name=l220 sig_type=std_logic lab=bankn2}
C {lab_pin.sym} 320 1000 0 0 {name=l221 sig_type=std_logic lab=band2}
C {lab_pin.sym} 360 1030 2 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1000 2 0 {name=l223 sig_type=std_logic lab=vss}
C {lvnmos.sym} 640 850 0 0 {name=MD3P w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 820 2 0 {name=l224 sig_type=std_logic lab=bankp3}
C {lab_pin.sym} 620 850 0 0 {name=l225 sig_type=std_logic lab=band3}
C {lab_pin.sym} 660 880 2 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 850 2 0 {name=l227 sig_type=std_logic lab=vss}
C {lvnmos.sym} 640 1000 0 0 {name=MD3N w=2.8u l=0.13u ng=1 ad=0.952p as=0.952p pd=6.28u ps=6.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 970 2 0 {name=l228 sig_type=std_logic lab=bankn3}
C {lab_pin.sym} 620 1000 0 0 {name=l229 sig_type=std_logic lab=band3}
C {lab_pin.sym} 660 1030 2 0 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1000 2 0 {name=l231 sig_type=std_logic lab=vss}
C {lvnmos.sym} 940 850 0 0 {name=MD4P w=5.6u l=0.13u ng=1 ad=1.904p as=1.904p pd=11.88u ps=11.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 820 2 0 {name=l232 sig_type=std_logic lab=bankp4}
C {lab_pin.sym} 920 850 0 0 {name=l233 sig_type=std_logic lab=band4}
C {lab_pin.sym} 960 880 2 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 850 2 0 {name=l235 sig_type=std_logic lab=vss}
C {lvnmos.sym} 940 1000 0 0 {name=MD4N w=5.6u l=0.13u ng=1 ad=1.904p as=1.904p pd=11.88u ps=11.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 970 2 0 {name=l236 sig_type=std_logic lab=bankn4}
C {lab_pin.sym} 920 1000 0 0 {name=l237 sig_type=std_logic lab=band4}
C {lab_pin.sym} 960 1030 2 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 1000 2 0 {name=l239 sig_type=std_logic lab=vss}
T {pull-downs scaled with the bit, so a bank node empties in well under 1 ns when its bit turns on instead of through its pull. About 29 um per pF of branch capacitor, because at half that bit 1 still settled by 20 MHz within its 0.75 ns map step at ss_hot} -300 1150 0 0 0.15 0.15 {}
