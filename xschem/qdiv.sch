v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clkp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=clkn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbn}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trq0}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trq1}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trq2}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trq3}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trq4}
C {ipin.sym} -400 400 0 0 {name=p11 lab=trq5}
C {ipin.sym} -400 440 0 0 {name=p12 lab=trib0}
C {ipin.sym} -400 480 0 0 {name=p13 lab=trib1}
C {ipin.sym} -400 520 0 0 {name=p14 lab=trib2}
C {ipin.sym} -400 560 0 0 {name=p15 lab=trib3}
C {ipin.sym} -400 600 0 0 {name=p16 lab=trib4}
C {ipin.sym} -400 640 0 0 {name=p17 lab=trib5}
C {ipin.sym} -400 680 0 0 {name=p18 lab=trqb0}
C {ipin.sym} -400 720 0 0 {name=p19 lab=trqb1}
C {ipin.sym} -400 760 0 0 {name=p20 lab=trqb2}
C {ipin.sym} -400 800 0 0 {name=p21 lab=trqb3}
C {ipin.sym} -400 840 0 0 {name=p22 lab=trqb4}
C {ipin.sym} -400 880 0 0 {name=p23 lab=trqb5}
C {opin.sym} -400 920 0 0 {name=p24 lab=ck_i}
C {opin.sym} -400 960 0 0 {name=p25 lab=ck_q}
C {opin.sym} -400 1000 0 0 {name=p26 lab=ck_ib}
C {opin.sym} -400 1040 0 0 {name=p27 lab=ck_qb}
T {Dynamic MCML divide-by-2 on the tank, after Yu, Fully-integrated CMOS building blocks for phase-locked loops in the multi-GHz range, section 7.2} 0 -500 0 0 0.35 0.35 {}
T {No tail. The tank sits near 0.52 V, so a rail only conducts at the crossing with its source at ground, which leaves no headroom for a vbn mirror. vbn is not used.} 0 -450 0 0 0.25 0.25 {}
T {The rppd loads set the common mode, which keeps the two latches out of the all-high/all-low state. Tank gate load per side: two 16 um rails and two 1 um PMOS loads, about 50 fF by gate area and overlap.} 0 -400 0 0 0.25 0.25 {}
T {m latch, tracks while clkp is high} 0 -200 0 0 0.3 0.3 {}
C {lvpmos.sym} 0 0 0 0 {name=Mmlp w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l28 sig_type=std_logic lab=m}
C {lab_pin.sym} -20 0 0 0 {name=l29 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 20 30 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l31 sig_type=std_logic lab=vdd}
T {clocked load, on while tracking. A wider one lifts the common mode at the crossing and moves the duty cycle} 60 -20 0 0 0.2 0.2 {}
C {lvpmos.sym} 400 0 0 0 {name=Mmln w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l32 sig_type=std_logic lab=mb}
C {lab_pin.sym} 380 0 0 0 {name=l33 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 420 30 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 2 0 {name=l35 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rmp w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 30 2 0 {name=l37 sig_type=std_logic lab=m}
T {1.35 kOhm at tt, holds the common mode while the clocked load is off} 1630 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Rmn w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 30 2 0 {name=l39 sig_type=std_logic lab=mb}
C {lvnmos.sym} 0 200 0 0 {name=Mmip w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 2 0 {name=l40 sig_type=std_logic lab=mb}
C {lab_pin.sym} -20 200 0 0 {name=l41 sig_type=std_logic lab=sb}
C {lab_pin.sym} 20 230 2 0 {name=l42 sig_type=std_logic lab=m_track}
C {lab_pin.sym} 20 200 2 0 {name=l43 sig_type=std_logic lab=vss}
T {track pair} 60 180 0 0 0.2 0.2 {}
C {lvnmos.sym} 400 200 0 0 {name=Mmin w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 2 0 {name=l44 sig_type=std_logic lab=m}
C {lab_pin.sym} 380 200 0 0 {name=l45 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 230 2 0 {name=l46 sig_type=std_logic lab=m_track}
C {lab_pin.sym} 420 200 2 0 {name=l47 sig_type=std_logic lab=vss}
C {lvnmos.sym} 800 200 0 0 {name=Mmhp w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 2 0 {name=l48 sig_type=std_logic lab=mb}
C {lab_pin.sym} 780 200 0 0 {name=l49 sig_type=std_logic lab=m}
C {lab_pin.sym} 820 230 2 0 {name=l50 sig_type=std_logic lab=m_hold}
C {lab_pin.sym} 820 200 2 0 {name=l51 sig_type=std_logic lab=vss}
T {hold pair, 3/4 of the track pair so it can be overwritten} 860 180 0 0 0.2 0.2 {}
C {lvnmos.sym} 1200 200 0 0 {name=Mmhn w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 2 0 {name=l52 sig_type=std_logic lab=m}
C {lab_pin.sym} 1180 200 0 0 {name=l53 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1220 230 2 0 {name=l54 sig_type=std_logic lab=m_hold}
C {lab_pin.sym} 1220 200 2 0 {name=l55 sig_type=std_logic lab=vss}
C {lvnmos.sym} 0 400 0 0 {name=Mmrt w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 2 0 {name=l56 sig_type=std_logic lab=m_track}
C {lab_pin.sym} -20 400 0 0 {name=l57 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 20 430 2 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 2 0 {name=l59 sig_type=std_logic lab=vss}
T {rail on the tank node, 16 um for current at the 0.52 V tank common mode} 60 380 0 0 0.2 0.2 {}
C {lvnmos.sym} 800 400 0 0 {name=Mmrh w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 2 0 {name=l60 sig_type=std_logic lab=m_hold}
C {lab_pin.sym} 780 400 0 0 {name=l61 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 820 430 2 0 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 2 0 {name=l63 sig_type=std_logic lab=vss}
T {s latch, tracks while clkn is high} 2200 -200 0 0 0.3 0.3 {}
C {lvpmos.sym} 2200 0 0 0 {name=Mslp w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 2 0 {name=l64 sig_type=std_logic lab=s}
C {lab_pin.sym} 2180 0 0 0 {name=l65 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 2220 30 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 2 0 {name=l67 sig_type=std_logic lab=vdd}
T {clocked load, on while tracking. A wider one lifts the common mode at the crossing and moves the duty cycle} 2260 -20 0 0 0.2 0.2 {}
C {lvpmos.sym} 2600 0 0 0 {name=Msln w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 2 0 {name=l68 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2580 0 0 0 {name=l69 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 2620 30 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 0 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 3800 0 0 0 {name=Rsp w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 -30 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3800 30 2 0 {name=l73 sig_type=std_logic lab=s}
T {1.35 kOhm at tt, holds the common mode while the clocked load is off} 3830 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 0 0 0 {name=Rsn w=1e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 -30 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3700 30 2 0 {name=l75 sig_type=std_logic lab=sb}
C {lvnmos.sym} 2200 200 0 0 {name=Msip w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 2 0 {name=l76 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2180 200 0 0 {name=l77 sig_type=std_logic lab=m}
C {lab_pin.sym} 2220 230 2 0 {name=l78 sig_type=std_logic lab=s_track}
C {lab_pin.sym} 2220 200 2 0 {name=l79 sig_type=std_logic lab=vss}
T {track pair} 2260 180 0 0 0.2 0.2 {}
C {lvnmos.sym} 2600 200 0 0 {name=Msin w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 2 0 {name=l80 sig_type=std_logic lab=s}
C {lab_pin.sym} 2580 200 0 0 {name=l81 sig_type=std_logic lab=mb}
C {lab_pin.sym} 2620 230 2 0 {name=l82 sig_type=std_logic lab=s_track}
C {lab_pin.sym} 2620 200 2 0 {name=l83 sig_type=std_logic lab=vss}
C {lvnmos.sym} 3000 200 0 0 {name=Mshp w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 2 0 {name=l84 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2980 200 0 0 {name=l85 sig_type=std_logic lab=s}
C {lab_pin.sym} 3020 230 2 0 {name=l86 sig_type=std_logic lab=s_hold}
C {lab_pin.sym} 3020 200 2 0 {name=l87 sig_type=std_logic lab=vss}
T {hold pair, 3/4 of the track pair so it can be overwritten} 3060 180 0 0 0.2 0.2 {}
C {lvnmos.sym} 3400 200 0 0 {name=Mshn w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 170 2 0 {name=l88 sig_type=std_logic lab=s}
C {lab_pin.sym} 3380 200 0 0 {name=l89 sig_type=std_logic lab=sb}
C {lab_pin.sym} 3420 230 2 0 {name=l90 sig_type=std_logic lab=s_hold}
C {lab_pin.sym} 3420 200 2 0 {name=l91 sig_type=std_logic lab=vss}
C {lvnmos.sym} 2200 400 0 0 {name=Msrt w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 370 2 0 {name=l92 sig_type=std_logic lab=s_track}
C {lab_pin.sym} 2180 400 0 0 {name=l93 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 2220 430 2 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 400 2 0 {name=l95 sig_type=std_logic lab=vss}
T {rail on the tank node, 16 um for current at the 0.52 V tank common mode} 2260 380 0 0 0.2 0.2 {}
C {lvnmos.sym} 3000 400 0 0 {name=Msrh w=16u l=0.13u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 2 0 {name=l96 sig_type=std_logic lab=s_hold}
C {lab_pin.sym} 2980 400 0 0 {name=l97 sig_type=std_logic lab=clkp}
C {lab_pin.sym} 3020 430 2 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 400 2 0 {name=l99 sig_type=std_logic lab=vss}
T {phase buffer i} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=Cic model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 2 0 {name=l100 sig_type=std_logic lab=m}
C {lab_pin.sym} 0 1230 2 0 {name=l101 sig_type=std_logic lab=i_in}
T {couples the latch to the self-biased inverter} 30 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=Rif w=0.5e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 2 0 {name=l102 sig_type=std_logic lab=i_in}
C {lab_pin.sym} 300 1230 2 0 {name=l103 sig_type=std_logic lab=i_y1}
T {about 12 kOhm, 1.2 ns with the coupling cap} 330 1180 0 0 0.2 0.2 {}
C {lvpmos.sym} 600 1200 0 0 {name=Mip1 w=6.6u l=0.13u ng=3 ad=1.584p as=1.584p pd=10.24u ps=10.24u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1170 2 0 {name=l104 sig_type=std_logic lab=i_y1}
C {lab_pin.sym} 580 1200 0 0 {name=l105 sig_type=std_logic lab=i_in}
C {lab_pin.sym} 620 1230 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 1200 2 0 {name=l107 sig_type=std_logic lab=vdd}
T {self-biased at its trip point. P/N 1.65 keeps the trip point at vdd/2 at every corner} 660 1180 0 0 0.2 0.2 {}
C {lvnmos.sym} 600 1350 0 0 {name=Min1 w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1320 2 0 {name=l108 sig_type=std_logic lab=i_y1}
C {lab_pin.sym} 580 1350 0 0 {name=l109 sig_type=std_logic lab=i_in}
C {lab_pin.sym} 620 1380 2 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1350 2 0 {name=l111 sig_type=std_logic lab=vss}
C {lvpmos.sym} 1000 1200 0 0 {name=Mip2 w=9.9u l=0.13u ng=5 ad=2.178p as=2.178p pd=14.08u ps=14.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1170 2 0 {name=l112 sig_type=std_logic lab=i_y2}
C {lab_pin.sym} 980 1200 0 0 {name=l113 sig_type=std_logic lab=i_y1}
C {lab_pin.sym} 1020 1230 2 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1200 2 0 {name=l115 sig_type=std_logic lab=vdd}
T {fan-out 1.5} 1060 1180 0 0 0.2 0.2 {}
C {lvnmos.sym} 1000 1350 0 0 {name=Min2 w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1320 2 0 {name=l116 sig_type=std_logic lab=i_y2}
C {lab_pin.sym} 980 1350 0 0 {name=l117 sig_type=std_logic lab=i_y1}
C {lab_pin.sym} 1020 1380 2 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1350 2 0 {name=l119 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 1050 0 0 {name=Cic4 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1020 2 0 {name=l120 sig_type=std_logic lab=i_y3}
C {lab_pin.sym} 1300 1080 2 0 {name=l121 sig_type=std_logic lab=i_in4}
T {second AC coupling, into the output stage. 16 x 16 um (about 0.42 pF), several times the stage's gate load, so most of the swing reaches it} 1330 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1050 0 0 {name=Rif4 w=0.5e-6 l=5.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1020 2 0 {name=l122 sig_type=std_logic lab=i_in4}
C {lab_pin.sym} 1500 1080 2 0 {name=l123 sig_type=std_logic lab=ck_i}
C {lvpmos.sym} 1400 1200 0 0 {name=Mip3 w=19.8u l=0.13u ng=9 ad=4.092p as=4.092p pd=25.72u ps=25.72u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1170 2 0 {name=l124 sig_type=std_logic lab=i_y3}
C {lab_pin.sym} 1380 1200 0 0 {name=l125 sig_type=std_logic lab=i_y2}
C {lab_pin.sym} 1420 1230 2 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1200 2 0 {name=l127 sig_type=std_logic lab=vdd}
T {DC-coupled from the second stage} 1460 1180 0 0 0.2 0.2 {}
C {lvnmos.sym} 1400 1350 0 0 {name=Min3 w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1320 2 0 {name=l128 sig_type=std_logic lab=i_y3}
C {lab_pin.sym} 1380 1350 0 0 {name=l129 sig_type=std_logic lab=i_y2}
C {lab_pin.sym} 1420 1380 2 0 {name=l130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1350 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lvpmos.sym} 1800 1200 0 0 {name=Mip4 w=60.8u l=0.13u ng=24 ad=11.55p as=12.31p pd=69.92u ps=75.59u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 2 0 {name=l132 sig_type=std_logic lab=ck_i}
C {lab_pin.sym} 1780 1200 0 0 {name=l133 sig_type=std_logic lab=i_in4}
C {lab_pin.sym} 1820 1230 2 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1200 2 0 {name=l135 sig_type=std_logic lab=vdd}
T {drives the 200 fF spine and the trim bank in fingers of about 2.5 um. It is self-biased from ck_i through about 3 kOhm (1.2 ns with the coupling cap), so the mean of ck_i sits at its trip point however slow either edge is. P/N 1.9 puts that trip point close to vdd/2 at ss_hot and at ss, -40 C} 1860 1180 0 0 0.2 0.2 {}
C {lvnmos.sym} 1800 1350 0 0 {name=Min4 w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1320 2 0 {name=l136 sig_type=std_logic lab=ck_i}
C {lab_pin.sym} 1780 1350 0 0 {name=l137 sig_type=std_logic lab=i_in4}
C {lab_pin.sym} 1820 1380 2 0 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1350 2 0 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 1600 0 0 {name=Cit0 model=cap_cmim w=1.14e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 2 0 {name=l140 sig_type=std_logic lab=ck_i}
C {lab_pin.sym} 0 1630 2 0 {name=l141 sig_type=std_logic lab=i_t0}
T {trim bit on the output, cap_cmim switched to ground, 1.14 x 2.5 um unit (about 4 fF)} 30 1580 0 0 0.2 0.2 {}
C {lvnmos.sym} 0 1750 0 0 {name=Mis0 w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 2 0 {name=l142 sig_type=std_logic lab=i_t0}
C {lab_pin.sym} -20 1750 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1780 2 0 {name=l144 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1750 2 0 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 1600 0 0 {name=Cit1 model=cap_cmim w=1.14e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1570 2 0 {name=l146 sig_type=std_logic lab=ck_i}
C {lab_pin.sym} 300 1630 2 0 {name=l147 sig_type=std_logic lab=i_t1}
C {lvnmos.sym} 300 1750 0 0 {name=Mis1 w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1720 2 0 {name=l148 sig_type=std_logic lab=i_t1}
C {lab_pin.sym} 280 1750 0 0 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1780 2 0 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1750 2 0 {name=l151 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 1600 0 0 {name=Cit2 model=cap_cmim w=1.14e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 1570 2 0 {name=l152 sig_type=std_logic lab=ck_i}
C {lab_pin.sym} 600 1630 2 0 {name=l153 sig_type=std_logic lab=i_t2}
C {lvnmos.sym} 600 1750 0 0 {name=Mis2 w=4.4u l=0.13u ng=2 ad=0.836p as=1.496p pd=5.16u ps=10.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1720 2 0 {name=l154 sig_type=std_logic lab=i_t2}
C {lab_pin.sym} 580 1750 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1780 2 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1750 2 0 {name=l157 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1600 0 0 {name=Cit3 model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1570 2 0 {name=l158 sig_type=std_logic lab=ck_i}
C {lab_pin.sym} 900 1630 2 0 {name=l159 sig_type=std_logic lab=i_t3}
C {lvnmos.sym} 900 1750 0 0 {name=Mis3 w=8.8u l=0.13u ng=4 ad=1.672p as=2.332p pd=10.32u ps=15.32u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1720 2 0 {name=l160 sig_type=std_logic lab=i_t3}
C {lab_pin.sym} 880 1750 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1780 2 0 {name=l162 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 1750 2 0 {name=l163 sig_type=std_logic lab=vss}
T {bits 4 and 5 are 1.14 x 20 um units in parallel, the longest MIM that the kit's layout generator draws} 1200 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1600 0 0 {name=Cit4a model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1570 2 0 {name=l164 sig_type=std_logic lab=ck_i}
C {lab_pin.sym} 1200 1630 2 0 {name=l165 sig_type=std_logic lab=i_t4}
C {sg13g2_pr/cap_cmim.sym} 1270 1600 0 0 {name=Cit4b model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1270 1570 2 0 {name=l164b sig_type=std_logic lab=ck_i}
C {lab_pin.sym} 1270 1630 2 0 {name=l165b sig_type=std_logic lab=i_t4}
C {lvnmos.sym} 1200 1750 0 0 {name=Mis4 w=17.6u l=0.13u ng=8 ad=3.344p as=4.004p pd=20.64u ps=25.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1720 2 0 {name=l166 sig_type=std_logic lab=i_t4}
C {lab_pin.sym} 1180 1750 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1780 2 0 {name=l168 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1750 2 0 {name=l169 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 1600 0 0 {name=Cit5a model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1570 2 0 {name=l170 sig_type=std_logic lab=ck_i}
C {lab_pin.sym} 1500 1630 2 0 {name=l171 sig_type=std_logic lab=i_t5}
C {sg13g2_pr/cap_cmim.sym} 1570 1600 0 0 {name=Cit5b model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1570 1570 2 0 {name=l170b sig_type=std_logic lab=ck_i}
C {lab_pin.sym} 1570 1630 2 0 {name=l171b sig_type=std_logic lab=i_t5}
C {sg13g2_pr/cap_cmim.sym} 1640 1600 0 0 {name=Cit5c model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 1570 2 0 {name=l170c sig_type=std_logic lab=ck_i}
C {lab_pin.sym} 1640 1630 2 0 {name=l171c sig_type=std_logic lab=i_t5}
C {sg13g2_pr/cap_cmim.sym} 1710 1600 0 0 {name=Cit5d model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1710 1570 2 0 {name=l170d sig_type=std_logic lab=ck_i}
C {lab_pin.sym} 1710 1630 2 0 {name=l171d sig_type=std_logic lab=i_t5}
C {lvnmos.sym} 1500 1750 0 0 {name=Mis5 w=35.2u l=0.13u ng=16 ad=6.688p as=7.348p pd=41.28u ps=46.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1720 2 0 {name=l172 sig_type=std_logic lab=i_t5}
C {lab_pin.sym} 1480 1750 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 1780 2 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 1750 2 0 {name=l175 sig_type=std_logic lab=vss}
T {phase buffer q} 2600 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 1200 0 0 {name=Cqc model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1170 2 0 {name=l176 sig_type=std_logic lab=s}
C {lab_pin.sym} 2600 1230 2 0 {name=l177 sig_type=std_logic lab=q_in}
T {couples the latch to the self-biased inverter} 2630 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 1200 0 0 {name=Rqf w=0.5e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 1170 2 0 {name=l178 sig_type=std_logic lab=q_in}
C {lab_pin.sym} 2900 1230 2 0 {name=l179 sig_type=std_logic lab=q_y1}
T {about 12 kOhm, 1.2 ns with the coupling cap} 2930 1180 0 0 0.2 0.2 {}
C {lvpmos.sym} 3200 1200 0 0 {name=Mqp1 w=6.6u l=0.13u ng=3 ad=1.584p as=1.584p pd=10.24u ps=10.24u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 1170 2 0 {name=l180 sig_type=std_logic lab=q_y1}
C {lab_pin.sym} 3180 1200 0 0 {name=l181 sig_type=std_logic lab=q_in}
C {lab_pin.sym} 3220 1230 2 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 1200 2 0 {name=l183 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 3200 1350 0 0 {name=Mqn1 w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1320 2 0 {name=l184 sig_type=std_logic lab=q_y1}
C {lab_pin.sym} 3180 1350 0 0 {name=l185 sig_type=std_logic lab=q_in}
C {lab_pin.sym} 3220 1380 2 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1350 2 0 {name=l187 sig_type=std_logic lab=vss}
C {lvpmos.sym} 3600 1200 0 0 {name=Mqp2 w=9.9u l=0.13u ng=5 ad=2.178p as=2.178p pd=14.08u ps=14.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1170 2 0 {name=l188 sig_type=std_logic lab=q_y2}
C {lab_pin.sym} 3580 1200 0 0 {name=l189 sig_type=std_logic lab=q_y1}
C {lab_pin.sym} 3620 1230 2 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 1200 2 0 {name=l191 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 3600 1350 0 0 {name=Mqn2 w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 1320 2 0 {name=l192 sig_type=std_logic lab=q_y2}
C {lab_pin.sym} 3580 1350 0 0 {name=l193 sig_type=std_logic lab=q_y1}
C {lab_pin.sym} 3620 1380 2 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 1350 2 0 {name=l195 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3900 1050 0 0 {name=Cqc4 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 1020 2 0 {name=l196 sig_type=std_logic lab=q_y3}
C {lab_pin.sym} 3900 1080 2 0 {name=l197 sig_type=std_logic lab=q_in4}
C {sg13g2_pr/rppd.sym} 4100 1050 0 0 {name=Rqf4 w=0.5e-6 l=5.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 1020 2 0 {name=l198 sig_type=std_logic lab=q_in4}
C {lab_pin.sym} 4100 1080 2 0 {name=l199 sig_type=std_logic lab=ck_q}
C {lvpmos.sym} 4000 1200 0 0 {name=Mqp3 w=19.8u l=0.13u ng=9 ad=4.092p as=4.092p pd=25.72u ps=25.72u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 1170 2 0 {name=l200 sig_type=std_logic lab=q_y3}
C {lab_pin.sym} 3980 1200 0 0 {name=l201 sig_type=std_logic lab=q_y2}
C {lab_pin.sym} 4020 1230 2 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 1200 2 0 {name=l203 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 4000 1350 0 0 {name=Mqn3 w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 1320 2 0 {name=l204 sig_type=std_logic lab=q_y3}
C {lab_pin.sym} 3980 1350 0 0 {name=l205 sig_type=std_logic lab=q_y2}
C {lab_pin.sym} 4020 1380 2 0 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 1350 2 0 {name=l207 sig_type=std_logic lab=vss}
C {lvpmos.sym} 4400 1200 0 0 {name=Mqp4 w=60.8u l=0.13u ng=24 ad=11.55p as=12.31p pd=69.92u ps=75.59u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1170 2 0 {name=l208 sig_type=std_logic lab=ck_q}
C {lab_pin.sym} 4380 1200 0 0 {name=l209 sig_type=std_logic lab=q_in4}
C {lab_pin.sym} 4420 1230 2 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 1200 2 0 {name=l211 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 4400 1350 0 0 {name=Mqn4 w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1320 2 0 {name=l212 sig_type=std_logic lab=ck_q}
C {lab_pin.sym} 4380 1350 0 0 {name=l213 sig_type=std_logic lab=q_in4}
C {lab_pin.sym} 4420 1380 2 0 {name=l214 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 1350 2 0 {name=l215 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 1600 0 0 {name=Cqt0 model=cap_cmim w=1.14e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1570 2 0 {name=l216 sig_type=std_logic lab=ck_q}
C {lab_pin.sym} 2600 1630 2 0 {name=l217 sig_type=std_logic lab=q_t0}
C {lvnmos.sym} 2600 1750 0 0 {name=Mqs0 w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1720 2 0 {name=l218 sig_type=std_logic lab=q_t0}
C {lab_pin.sym} 2580 1750 0 0 {name=l219 sig_type=std_logic lab=trq0}
C {lab_pin.sym} 2620 1780 2 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 1750 2 0 {name=l221 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2900 1600 0 0 {name=Cqt1 model=cap_cmim w=1.14e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 1570 2 0 {name=l222 sig_type=std_logic lab=ck_q}
C {lab_pin.sym} 2900 1630 2 0 {name=l223 sig_type=std_logic lab=q_t1}
C {lvnmos.sym} 2900 1750 0 0 {name=Mqs1 w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1720 2 0 {name=l224 sig_type=std_logic lab=q_t1}
C {lab_pin.sym} 2880 1750 0 0 {name=l225 sig_type=std_logic lab=trq1}
C {lab_pin.sym} 2920 1780 2 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 1750 2 0 {name=l227 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 1600 0 0 {name=Cqt2 model=cap_cmim w=1.14e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 1570 2 0 {name=l228 sig_type=std_logic lab=ck_q}
C {lab_pin.sym} 3200 1630 2 0 {name=l229 sig_type=std_logic lab=q_t2}
C {lvnmos.sym} 3200 1750 0 0 {name=Mqs2 w=4.4u l=0.13u ng=2 ad=0.836p as=1.496p pd=5.16u ps=10.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 1720 2 0 {name=l230 sig_type=std_logic lab=q_t2}
C {lab_pin.sym} 3180 1750 0 0 {name=l231 sig_type=std_logic lab=trq2}
C {lab_pin.sym} 3220 1780 2 0 {name=l232 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 1750 2 0 {name=l233 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3500 1600 0 0 {name=Cqt3 model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 1570 2 0 {name=l234 sig_type=std_logic lab=ck_q}
C {lab_pin.sym} 3500 1630 2 0 {name=l235 sig_type=std_logic lab=q_t3}
C {lvnmos.sym} 3500 1750 0 0 {name=Mqs3 w=8.8u l=0.13u ng=4 ad=1.672p as=2.332p pd=10.32u ps=15.32u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 1720 2 0 {name=l236 sig_type=std_logic lab=q_t3}
C {lab_pin.sym} 3480 1750 0 0 {name=l237 sig_type=std_logic lab=trq3}
C {lab_pin.sym} 3520 1780 2 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 1750 2 0 {name=l239 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3800 1600 0 0 {name=Cqt4a model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 1570 2 0 {name=l240 sig_type=std_logic lab=ck_q}
C {lab_pin.sym} 3800 1630 2 0 {name=l241 sig_type=std_logic lab=q_t4}
C {sg13g2_pr/cap_cmim.sym} 3870 1600 0 0 {name=Cqt4b model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3870 1570 2 0 {name=l240b sig_type=std_logic lab=ck_q}
C {lab_pin.sym} 3870 1630 2 0 {name=l241b sig_type=std_logic lab=q_t4}
C {lvnmos.sym} 3800 1750 0 0 {name=Mqs4 w=17.6u l=0.13u ng=8 ad=3.344p as=4.004p pd=20.64u ps=25.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 1720 2 0 {name=l242 sig_type=std_logic lab=q_t4}
C {lab_pin.sym} 3780 1750 0 0 {name=l243 sig_type=std_logic lab=trq4}
C {lab_pin.sym} 3820 1780 2 0 {name=l244 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 1750 2 0 {name=l245 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4100 1600 0 0 {name=Cqt5a model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4100 1570 2 0 {name=l246 sig_type=std_logic lab=ck_q}
C {lab_pin.sym} 4100 1630 2 0 {name=l247 sig_type=std_logic lab=q_t5}
C {sg13g2_pr/cap_cmim.sym} 4170 1600 0 0 {name=Cqt5b model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4170 1570 2 0 {name=l246b sig_type=std_logic lab=ck_q}
C {lab_pin.sym} 4170 1630 2 0 {name=l247b sig_type=std_logic lab=q_t5}
C {sg13g2_pr/cap_cmim.sym} 4240 1600 0 0 {name=Cqt5c model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4240 1570 2 0 {name=l246c sig_type=std_logic lab=ck_q}
C {lab_pin.sym} 4240 1630 2 0 {name=l247c sig_type=std_logic lab=q_t5}
C {sg13g2_pr/cap_cmim.sym} 4310 1600 0 0 {name=Cqt5d model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4310 1570 2 0 {name=l246d sig_type=std_logic lab=ck_q}
C {lab_pin.sym} 4310 1630 2 0 {name=l247d sig_type=std_logic lab=q_t5}
C {lvnmos.sym} 4100 1750 0 0 {name=Mqs5 w=35.2u l=0.13u ng=16 ad=6.688p as=7.348p pd=41.28u ps=46.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 1720 2 0 {name=l248 sig_type=std_logic lab=q_t5}
C {lab_pin.sym} 4080 1750 0 0 {name=l249 sig_type=std_logic lab=trq5}
C {lab_pin.sym} 4120 1780 2 0 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 1750 2 0 {name=l251 sig_type=std_logic lab=vss}
T {phase buffer ib} 0 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=Cibc model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 2 0 {name=l252 sig_type=std_logic lab=mb}
C {lab_pin.sym} 0 2230 2 0 {name=l253 sig_type=std_logic lab=ib_in}
T {couples the latch to the self-biased inverter} 30 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 2200 0 0 {name=Ribf w=0.5e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 2170 2 0 {name=l254 sig_type=std_logic lab=ib_in}
C {lab_pin.sym} 300 2230 2 0 {name=l255 sig_type=std_logic lab=ib_y1}
T {about 12 kOhm, 1.2 ns with the coupling cap} 330 2180 0 0 0.2 0.2 {}
C {lvpmos.sym} 600 2200 0 0 {name=Mibp1 w=6.6u l=0.13u ng=3 ad=1.584p as=1.584p pd=10.24u ps=10.24u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2170 2 0 {name=l256 sig_type=std_logic lab=ib_y1}
C {lab_pin.sym} 580 2200 0 0 {name=l257 sig_type=std_logic lab=ib_in}
C {lab_pin.sym} 620 2230 2 0 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 2200 2 0 {name=l259 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 600 2350 0 0 {name=Mibn1 w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2320 2 0 {name=l260 sig_type=std_logic lab=ib_y1}
C {lab_pin.sym} 580 2350 0 0 {name=l261 sig_type=std_logic lab=ib_in}
C {lab_pin.sym} 620 2380 2 0 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2350 2 0 {name=l263 sig_type=std_logic lab=vss}
C {lvpmos.sym} 1000 2200 0 0 {name=Mibp2 w=9.9u l=0.13u ng=5 ad=2.178p as=2.178p pd=14.08u ps=14.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 2170 2 0 {name=l264 sig_type=std_logic lab=ib_y2}
C {lab_pin.sym} 980 2200 0 0 {name=l265 sig_type=std_logic lab=ib_y1}
C {lab_pin.sym} 1020 2230 2 0 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 2200 2 0 {name=l267 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 1000 2350 0 0 {name=Mibn2 w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2320 2 0 {name=l268 sig_type=std_logic lab=ib_y2}
C {lab_pin.sym} 980 2350 0 0 {name=l269 sig_type=std_logic lab=ib_y1}
C {lab_pin.sym} 1020 2380 2 0 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2350 2 0 {name=l271 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 2050 0 0 {name=Cibc4 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2020 2 0 {name=l272 sig_type=std_logic lab=ib_y3}
C {lab_pin.sym} 1300 2080 2 0 {name=l273 sig_type=std_logic lab=ib_in4}
C {sg13g2_pr/rppd.sym} 1500 2050 0 0 {name=Ribf4 w=0.5e-6 l=5.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 2020 2 0 {name=l274 sig_type=std_logic lab=ib_in4}
C {lab_pin.sym} 1500 2080 2 0 {name=l275 sig_type=std_logic lab=ck_ib}
C {lvpmos.sym} 1400 2200 0 0 {name=Mibp3 w=19.8u l=0.13u ng=9 ad=4.092p as=4.092p pd=25.72u ps=25.72u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 2170 2 0 {name=l276 sig_type=std_logic lab=ib_y3}
C {lab_pin.sym} 1380 2200 0 0 {name=l277 sig_type=std_logic lab=ib_y2}
C {lab_pin.sym} 1420 2230 2 0 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 2200 2 0 {name=l279 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 1400 2350 0 0 {name=Mibn3 w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2320 2 0 {name=l280 sig_type=std_logic lab=ib_y3}
C {lab_pin.sym} 1380 2350 0 0 {name=l281 sig_type=std_logic lab=ib_y2}
C {lab_pin.sym} 1420 2380 2 0 {name=l282 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2350 2 0 {name=l283 sig_type=std_logic lab=vss}
C {lvpmos.sym} 1800 2200 0 0 {name=Mibp4 w=60.8u l=0.13u ng=24 ad=11.55p as=12.31p pd=69.92u ps=75.59u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 2170 2 0 {name=l284 sig_type=std_logic lab=ck_ib}
C {lab_pin.sym} 1780 2200 0 0 {name=l285 sig_type=std_logic lab=ib_in4}
C {lab_pin.sym} 1820 2230 2 0 {name=l286 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 2200 2 0 {name=l287 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 1800 2350 0 0 {name=Mibn4 w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2320 2 0 {name=l288 sig_type=std_logic lab=ck_ib}
C {lab_pin.sym} 1780 2350 0 0 {name=l289 sig_type=std_logic lab=ib_in4}
C {lab_pin.sym} 1820 2380 2 0 {name=l290 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 2350 2 0 {name=l291 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 2600 0 0 {name=Cibt0 model=cap_cmim w=1.14e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2570 2 0 {name=l292 sig_type=std_logic lab=ck_ib}
C {lab_pin.sym} 0 2630 2 0 {name=l293 sig_type=std_logic lab=ib_t0}
C {lvnmos.sym} 0 2750 0 0 {name=Mibs0 w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2720 2 0 {name=l294 sig_type=std_logic lab=ib_t0}
C {lab_pin.sym} -20 2750 0 0 {name=l295 sig_type=std_logic lab=trib0}
C {lab_pin.sym} 20 2780 2 0 {name=l296 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2750 2 0 {name=l297 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 2600 0 0 {name=Cibt1 model=cap_cmim w=1.14e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2570 2 0 {name=l298 sig_type=std_logic lab=ck_ib}
C {lab_pin.sym} 300 2630 2 0 {name=l299 sig_type=std_logic lab=ib_t1}
C {lvnmos.sym} 300 2750 0 0 {name=Mibs1 w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2720 2 0 {name=l300 sig_type=std_logic lab=ib_t1}
C {lab_pin.sym} 280 2750 0 0 {name=l301 sig_type=std_logic lab=trib1}
C {lab_pin.sym} 320 2780 2 0 {name=l302 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 2750 2 0 {name=l303 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2600 0 0 {name=Cibt2 model=cap_cmim w=1.14e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 2570 2 0 {name=l304 sig_type=std_logic lab=ck_ib}
C {lab_pin.sym} 600 2630 2 0 {name=l305 sig_type=std_logic lab=ib_t2}
C {lvnmos.sym} 600 2750 0 0 {name=Mibs2 w=4.4u l=0.13u ng=2 ad=0.836p as=1.496p pd=5.16u ps=10.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2720 2 0 {name=l306 sig_type=std_logic lab=ib_t2}
C {lab_pin.sym} 580 2750 0 0 {name=l307 sig_type=std_logic lab=trib2}
C {lab_pin.sym} 620 2780 2 0 {name=l308 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2750 2 0 {name=l309 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 2600 0 0 {name=Cibt3 model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 2570 2 0 {name=l310 sig_type=std_logic lab=ck_ib}
C {lab_pin.sym} 900 2630 2 0 {name=l311 sig_type=std_logic lab=ib_t3}
C {lvnmos.sym} 900 2750 0 0 {name=Mibs3 w=8.8u l=0.13u ng=4 ad=1.672p as=2.332p pd=10.32u ps=15.32u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2720 2 0 {name=l312 sig_type=std_logic lab=ib_t3}
C {lab_pin.sym} 880 2750 0 0 {name=l313 sig_type=std_logic lab=trib3}
C {lab_pin.sym} 920 2780 2 0 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 2750 2 0 {name=l315 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 2600 0 0 {name=Cibt4a model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 2570 2 0 {name=l316 sig_type=std_logic lab=ck_ib}
C {lab_pin.sym} 1200 2630 2 0 {name=l317 sig_type=std_logic lab=ib_t4}
C {sg13g2_pr/cap_cmim.sym} 1270 2600 0 0 {name=Cibt4b model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1270 2570 2 0 {name=l316b sig_type=std_logic lab=ck_ib}
C {lab_pin.sym} 1270 2630 2 0 {name=l317b sig_type=std_logic lab=ib_t4}
C {lvnmos.sym} 1200 2750 0 0 {name=Mibs4 w=17.6u l=0.13u ng=8 ad=3.344p as=4.004p pd=20.64u ps=25.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2720 2 0 {name=l318 sig_type=std_logic lab=ib_t4}
C {lab_pin.sym} 1180 2750 0 0 {name=l319 sig_type=std_logic lab=trib4}
C {lab_pin.sym} 1220 2780 2 0 {name=l320 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 2750 2 0 {name=l321 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 2600 0 0 {name=Cibt5a model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2570 2 0 {name=l322 sig_type=std_logic lab=ck_ib}
C {lab_pin.sym} 1500 2630 2 0 {name=l323 sig_type=std_logic lab=ib_t5}
C {sg13g2_pr/cap_cmim.sym} 1570 2600 0 0 {name=Cibt5b model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1570 2570 2 0 {name=l322b sig_type=std_logic lab=ck_ib}
C {lab_pin.sym} 1570 2630 2 0 {name=l323b sig_type=std_logic lab=ib_t5}
C {sg13g2_pr/cap_cmim.sym} 1640 2600 0 0 {name=Cibt5c model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 2570 2 0 {name=l322c sig_type=std_logic lab=ck_ib}
C {lab_pin.sym} 1640 2630 2 0 {name=l323c sig_type=std_logic lab=ib_t5}
C {sg13g2_pr/cap_cmim.sym} 1710 2600 0 0 {name=Cibt5d model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1710 2570 2 0 {name=l322d sig_type=std_logic lab=ck_ib}
C {lab_pin.sym} 1710 2630 2 0 {name=l323d sig_type=std_logic lab=ib_t5}
C {lvnmos.sym} 1500 2750 0 0 {name=Mibs5 w=35.2u l=0.13u ng=16 ad=6.688p as=7.348p pd=41.28u ps=46.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2720 2 0 {name=l324 sig_type=std_logic lab=ib_t5}
C {lab_pin.sym} 1480 2750 0 0 {name=l325 sig_type=std_logic lab=trib5}
C {lab_pin.sym} 1520 2780 2 0 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 2750 2 0 {name=l327 sig_type=std_logic lab=vss}
T {phase buffer qb} 2600 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2600 2200 0 0 {name=Cqbc model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2170 2 0 {name=l328 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2600 2230 2 0 {name=l329 sig_type=std_logic lab=qb_in}
T {couples the latch to the self-biased inverter} 2630 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 2200 0 0 {name=Rqbf w=0.5e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 2170 2 0 {name=l330 sig_type=std_logic lab=qb_in}
C {lab_pin.sym} 2900 2230 2 0 {name=l331 sig_type=std_logic lab=qb_y1}
T {about 12 kOhm, 1.2 ns with the coupling cap} 2930 2180 0 0 0.2 0.2 {}
C {lvpmos.sym} 3200 2200 0 0 {name=Mqbp1 w=6.6u l=0.13u ng=3 ad=1.584p as=1.584p pd=10.24u ps=10.24u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 2170 2 0 {name=l332 sig_type=std_logic lab=qb_y1}
C {lab_pin.sym} 3180 2200 0 0 {name=l333 sig_type=std_logic lab=qb_in}
C {lab_pin.sym} 3220 2230 2 0 {name=l334 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 2200 2 0 {name=l335 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 3200 2350 0 0 {name=Mqbn1 w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2320 2 0 {name=l336 sig_type=std_logic lab=qb_y1}
C {lab_pin.sym} 3180 2350 0 0 {name=l337 sig_type=std_logic lab=qb_in}
C {lab_pin.sym} 3220 2380 2 0 {name=l338 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 2350 2 0 {name=l339 sig_type=std_logic lab=vss}
C {lvpmos.sym} 3600 2200 0 0 {name=Mqbp2 w=9.9u l=0.13u ng=5 ad=2.178p as=2.178p pd=14.08u ps=14.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 2170 2 0 {name=l340 sig_type=std_logic lab=qb_y2}
C {lab_pin.sym} 3580 2200 0 0 {name=l341 sig_type=std_logic lab=qb_y1}
C {lab_pin.sym} 3620 2230 2 0 {name=l342 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 2200 2 0 {name=l343 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 3600 2350 0 0 {name=Mqbn2 w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 2320 2 0 {name=l344 sig_type=std_logic lab=qb_y2}
C {lab_pin.sym} 3580 2350 0 0 {name=l345 sig_type=std_logic lab=qb_y1}
C {lab_pin.sym} 3620 2380 2 0 {name=l346 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 2350 2 0 {name=l347 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3900 2050 0 0 {name=Cqbc4 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3900 2020 2 0 {name=l348 sig_type=std_logic lab=qb_y3}
C {lab_pin.sym} 3900 2080 2 0 {name=l349 sig_type=std_logic lab=qb_in4}
C {sg13g2_pr/rppd.sym} 4100 2050 0 0 {name=Rqbf4 w=0.5e-6 l=5.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4100 2020 2 0 {name=l350 sig_type=std_logic lab=qb_in4}
C {lab_pin.sym} 4100 2080 2 0 {name=l351 sig_type=std_logic lab=ck_qb}
C {lvpmos.sym} 4000 2200 0 0 {name=Mqbp3 w=19.8u l=0.13u ng=9 ad=4.092p as=4.092p pd=25.72u ps=25.72u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 2170 2 0 {name=l352 sig_type=std_logic lab=qb_y3}
C {lab_pin.sym} 3980 2200 0 0 {name=l353 sig_type=std_logic lab=qb_y2}
C {lab_pin.sym} 4020 2230 2 0 {name=l354 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4020 2200 2 0 {name=l355 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 4000 2350 0 0 {name=Mqbn3 w=12u l=0.13u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 2320 2 0 {name=l356 sig_type=std_logic lab=qb_y3}
C {lab_pin.sym} 3980 2350 0 0 {name=l357 sig_type=std_logic lab=qb_y2}
C {lab_pin.sym} 4020 2380 2 0 {name=l358 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 2350 2 0 {name=l359 sig_type=std_logic lab=vss}
C {lvpmos.sym} 4400 2200 0 0 {name=Mqbp4 w=60.8u l=0.13u ng=24 ad=11.55p as=12.31p pd=69.92u ps=75.59u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 2170 2 0 {name=l360 sig_type=std_logic lab=ck_qb}
C {lab_pin.sym} 4380 2200 0 0 {name=l361 sig_type=std_logic lab=qb_in4}
C {lab_pin.sym} 4420 2230 2 0 {name=l362 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4420 2200 2 0 {name=l363 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 4400 2350 0 0 {name=Mqbn4 w=32u l=0.13u ng=16 ad=6.08p as=6.68p pd=38.08u ps=42.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 2320 2 0 {name=l364 sig_type=std_logic lab=ck_qb}
C {lab_pin.sym} 4380 2350 0 0 {name=l365 sig_type=std_logic lab=qb_in4}
C {lab_pin.sym} 4420 2380 2 0 {name=l366 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 2350 2 0 {name=l367 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 2600 0 0 {name=Cqbt0 model=cap_cmim w=1.14e-6 l=2.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2570 2 0 {name=l368 sig_type=std_logic lab=ck_qb}
C {lab_pin.sym} 2600 2630 2 0 {name=l369 sig_type=std_logic lab=qb_t0}
C {lvnmos.sym} 2600 2750 0 0 {name=Mqbs0 w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 2720 2 0 {name=l370 sig_type=std_logic lab=qb_t0}
C {lab_pin.sym} 2580 2750 0 0 {name=l371 sig_type=std_logic lab=trqb0}
C {lab_pin.sym} 2620 2780 2 0 {name=l372 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 2750 2 0 {name=l373 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2900 2600 0 0 {name=Cqbt1 model=cap_cmim w=1.14e-6 l=5.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2900 2570 2 0 {name=l374 sig_type=std_logic lab=ck_qb}
C {lab_pin.sym} 2900 2630 2 0 {name=l375 sig_type=std_logic lab=qb_t1}
C {lvnmos.sym} 2900 2750 0 0 {name=Mqbs1 w=2.2u l=0.13u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 2720 2 0 {name=l376 sig_type=std_logic lab=qb_t1}
C {lab_pin.sym} 2880 2750 0 0 {name=l377 sig_type=std_logic lab=trqb1}
C {lab_pin.sym} 2920 2780 2 0 {name=l378 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 2750 2 0 {name=l379 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 2600 0 0 {name=Cqbt2 model=cap_cmim w=1.14e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3200 2570 2 0 {name=l380 sig_type=std_logic lab=ck_qb}
C {lab_pin.sym} 3200 2630 2 0 {name=l381 sig_type=std_logic lab=qb_t2}
C {lvnmos.sym} 3200 2750 0 0 {name=Mqbs2 w=4.4u l=0.13u ng=2 ad=0.836p as=1.496p pd=5.16u ps=10.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 2720 2 0 {name=l382 sig_type=std_logic lab=qb_t2}
C {lab_pin.sym} 3180 2750 0 0 {name=l383 sig_type=std_logic lab=trqb2}
C {lab_pin.sym} 3220 2780 2 0 {name=l384 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 2750 2 0 {name=l385 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3500 2600 0 0 {name=Cqbt3 model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3500 2570 2 0 {name=l386 sig_type=std_logic lab=ck_qb}
C {lab_pin.sym} 3500 2630 2 0 {name=l387 sig_type=std_logic lab=qb_t3}
C {lvnmos.sym} 3500 2750 0 0 {name=Mqbs3 w=8.8u l=0.13u ng=4 ad=1.672p as=2.332p pd=10.32u ps=15.32u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2720 2 0 {name=l388 sig_type=std_logic lab=qb_t3}
C {lab_pin.sym} 3480 2750 0 0 {name=l389 sig_type=std_logic lab=trqb3}
C {lab_pin.sym} 3520 2780 2 0 {name=l390 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 2750 2 0 {name=l391 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3800 2600 0 0 {name=Cqbt4a model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3800 2570 2 0 {name=l392 sig_type=std_logic lab=ck_qb}
C {lab_pin.sym} 3800 2630 2 0 {name=l393 sig_type=std_logic lab=qb_t4}
C {sg13g2_pr/cap_cmim.sym} 3870 2600 0 0 {name=Cqbt4b model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3870 2570 2 0 {name=l392b sig_type=std_logic lab=ck_qb}
C {lab_pin.sym} 3870 2630 2 0 {name=l393b sig_type=std_logic lab=qb_t4}
C {lvnmos.sym} 3800 2750 0 0 {name=Mqbs4 w=17.6u l=0.13u ng=8 ad=3.344p as=4.004p pd=20.64u ps=25.64u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3820 2720 2 0 {name=l394 sig_type=std_logic lab=qb_t4}
C {lab_pin.sym} 3780 2750 0 0 {name=l395 sig_type=std_logic lab=trqb4}
C {lab_pin.sym} 3820 2780 2 0 {name=l396 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 2750 2 0 {name=l397 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 4100 2600 0 0 {name=Cqbt5a model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4100 2570 2 0 {name=l398 sig_type=std_logic lab=ck_qb}
C {lab_pin.sym} 4100 2630 2 0 {name=l399 sig_type=std_logic lab=qb_t5}
C {sg13g2_pr/cap_cmim.sym} 4170 2600 0 0 {name=Cqbt5b model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4170 2570 2 0 {name=l398b sig_type=std_logic lab=ck_qb}
C {lab_pin.sym} 4170 2630 2 0 {name=l399b sig_type=std_logic lab=qb_t5}
C {sg13g2_pr/cap_cmim.sym} 4240 2600 0 0 {name=Cqbt5c model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4240 2570 2 0 {name=l398c sig_type=std_logic lab=ck_qb}
C {lab_pin.sym} 4240 2630 2 0 {name=l399c sig_type=std_logic lab=qb_t5}
C {sg13g2_pr/cap_cmim.sym} 4310 2600 0 0 {name=Cqbt5d model=cap_cmim w=1.14e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4310 2570 2 0 {name=l398d sig_type=std_logic lab=ck_qb}
C {lab_pin.sym} 4310 2630 2 0 {name=l399d sig_type=std_logic lab=qb_t5}
C {lvnmos.sym} 4100 2750 0 0 {name=Mqbs5 w=35.2u l=0.13u ng=16 ad=6.688p as=7.348p pd=41.28u ps=46.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4120 2720 2 0 {name=l400 sig_type=std_logic lab=qb_t5}
C {lab_pin.sym} 4080 2750 0 0 {name=l401 sig_type=std_logic lab=trqb5}
C {lab_pin.sym} 4120 2780 2 0 {name=l402 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4120 2750 2 0 {name=l403 sig_type=std_logic lab=vss}
