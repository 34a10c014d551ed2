v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cooqclk bias} -400 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=pd}
C {opin.sym} -400 -710 0 0 {name=p4 lab=icp}
C {opin.sym} -400 -680 0 0 {name=p5 lab=vbp}
C {opin.sym} -400 -650 0 0 {name=p6 lab=vbn}
C {opin.sym} -400 -620 0 0 {name=p7 lab=vmid}
C {opin.sym} -400 -590 0 0 {name=p8 lab=vvar}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 -800 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -800 0 0 {name=l1 sig_type=std_logic lab=pd}
C {lab_pin.sym} 40 -800 2 0 {name=l2 sig_type=std_logic lab=pdb}
C {lvpmos.sym} 0 -600 0 0 {name=MPS w=20u l=0.13u ng=2 ad=3.4p as=6.8p pd=0.68u ps=41.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 2 0 {name=l3 sig_type=std_logic lab=dtop}
C {lab_pin.sym} -20 -600 0 0 {name=l4 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -570 2 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -600 2 0 {name=l6 sig_type=std_logic lab=vdd}
T {both divider ends switched, so vmid stays at half} 60 -590 0 0 0.15 0.15 {}
C {lvnmos.sym} 0 400 0 0 {name=MNS w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=0.68u ps=17.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 2 0 {name=l7 sig_type=std_logic lab=dbot}
C {lab_pin.sym} -20 400 0 0 {name=l8 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 20 430 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 2 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 250 -400 0 0 {name=RM1 w=1e-6 l=22.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -430 3 0 {name=l11 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 250 -370 1 0 {name=l12 sig_type=std_logic lab=vmid}
T {6 kOhm each: 3 kOhm source for the preset} 310 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 250 0 0 0 {name=RM2 w=1e-6 l=22.94e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 -30 3 0 {name=l13 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 250 30 1 0 {name=l14 sig_type=std_logic lab=dbot}
C {sg13g2_pr/rppd.sym} 500 -400 0 0 {name=RR1 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -430 3 0 {name=l15 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 500 -370 1 0 {name=l16 sig_type=std_logic lab=vref}
T {20 kOhm each, kept apart from vmid so a preset does not move icp} 560 -360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=RR2 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -30 3 0 {name=l17 sig_type=std_logic lab=vref}
C {lab_pin.sym} 500 30 1 0 {name=l18 sig_type=std_logic lab=dbot}
C {sg13g2_pr/rppd.sym} 750 -400 0 0 {name=RT w=0.5e-6 l=67.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -430 3 0 {name=l19 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 750 -370 1 0 {name=l20 sig_type=std_logic lab=tb}
T {about 20 uA; a resistor bias, so the amplifier starts without help} 810 -360 0 0 0.15 0.15 {}
C {lvnmos.sym} 750 0 0 0 {name=MNB w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 2 0 {name=l21 sig_type=std_logic lab=tb}
C {lab_pin.sym} 730 0 0 0 {name=l22 sig_type=std_logic lab=tb}
C {lab_pin.sym} 770 30 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 0 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lvnmos.sym} 1000 0 0 0 {name=MNT w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 2 0 {name=l25 sig_type=std_logic lab=otail}
C {lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1020 30 2 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 2 0 {name=l28 sig_type=std_logic lab=vss}
C {lvnmos.sym} 1000 -200 0 0 {name=MNA w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 2 0 {name=l29 sig_type=std_logic lab=oa}
C {lab_pin.sym} 980 -200 0 0 {name=l30 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1020 -170 2 0 {name=l31 sig_type=std_logic lab=otail}
C {lab_pin.sym} 1020 -200 2 0 {name=l32 sig_type=std_logic lab=vss}
T {long pair for a small offset on vref} 1060 -190 0 0 0.15 0.15 {}
C {lvnmos.sym} 1250 -200 0 0 {name=MNC w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -230 2 0 {name=l33 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 1230 -200 0 0 {name=l34 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1270 -170 2 0 {name=l35 sig_type=std_logic lab=otail}
C {lab_pin.sym} 1270 -200 2 0 {name=l36 sig_type=std_logic lab=vss}
C {lvpmos.sym} 1000 -400 0 0 {name=MPA w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 2 0 {name=l37 sig_type=std_logic lab=oa}
C {lab_pin.sym} 980 -400 0 0 {name=l38 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1020 -370 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -400 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {lvpmos.sym} 1250 -400 0 0 {name=MPB w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -430 2 0 {name=l41 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 1230 -400 0 0 {name=l42 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1270 -370 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 -400 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1500 -600 0 0 {name=CC model=cap_cmim w=25.7e-6 l=25.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -630 3 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1500 -570 1 0 {name=l46 sig_type=std_logic lab=vpg}
T {1 pF dominant pole on vpg} 1560 -560 0 0 0.15 0.15 {}
C {lvpmos.sym} 1750 -400 0 0 {name=MP0 w=24u l=1u ng=4 ad=4.08p as=6.12p pd=1.36u ps=26.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -430 2 0 {name=l47 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1730 -400 0 0 {name=l48 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 1770 -370 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 -400 2 0 {name=l50 sig_type=std_logic lab=vdd}
T {100 uA; L = 1 um for copy accuracy} 1810 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1750 0 0 0 {name=RB w=1e-6 l=22.51e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1750 -30 3 0 {name=l51 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1750 30 1 0 {name=l52 sig_type=std_logic lab=vss}
T {RB, same rppd width as the filter R, sets 4 x vref x R / RB = 4.6 V} 1810 40 0 0 0.15 0.15 {}
C {lvpmos.sym} 2000 -400 0 0 {name=MPI w=24u l=1u ng=4 ad=4.08p as=6.12p pd=1.36u ps=26.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 2 0 {name=l53 sig_type=std_logic lab=icp}
C {lab_pin.sym} 1980 -400 0 0 {name=l54 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 2020 -370 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -400 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {icp, 100 uA to the pump} 2060 -390 0 0 0.15 0.15 {}
C {lvpmos.sym} 2250 -400 0 0 {name=MPN w=24u l=1u ng=4 ad=4.08p as=6.12p pd=1.36u ps=26.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -430 2 0 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2230 -400 0 0 {name=l58 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 2270 -370 2 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 -400 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 2250 0 0 0 {name=MNV w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=0.68u ps=21.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -30 2 0 {name=l61 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2230 0 0 0 {name=l62 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2270 30 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 0 2 0 {name=l64 sig_type=std_logic lab=vss}
T {vbn: 100 uA in 10u/0.5u} 2310 10 0 0 0.15 0.15 {}
C {lvnmos.sym} 2500 0 0 0 {name=MNP w=28u l=0.5u ng=4 ad=4.76p as=7.14p pd=1.36u ps=16.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 2 0 {name=l65 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2480 0 0 0 {name=l66 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2520 30 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 0 2 0 {name=l68 sig_type=std_logic lab=vss}
C {lvpmos.sym} 2500 -400 0 0 {name=MPD w=36u l=0.3u ng=4 ad=6.12p as=9.18p pd=1.36u ps=20.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -430 2 0 {name=l69 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2480 -400 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2520 -370 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2520 -400 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {vbp: 280 uA in a 1:10 copy of the oscillator tail} 2560 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3000 -400 0 0 {name=CV model=cap_cmim w=25.7e-6 l=25.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -430 3 0 {name=l85 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 3000 -370 1 0 {name=l86 sig_type=std_logic lab=vss}
C {lvpmos.sym} 1500 -200 0 0 {name=MPPD1 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 2 0 {name=l87 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 1480 -200 0 0 {name=l88 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1520 -170 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -200 2 0 {name=l90 sig_type=std_logic lab=vdd}
T {pd: every output to its off level} 1560 -190 0 0 0.15 0.15 {}
C {lvpmos.sym} 2750 -600 0 0 {name=MPPD2 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2770 -630 2 0 {name=l91 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2730 -600 0 0 {name=l92 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 2770 -570 2 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2770 -600 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 2250 200 0 0 {name=MNPD1 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 170 2 0 {name=l95 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2230 200 0 0 {name=l96 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2270 230 2 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 200 2 0 {name=l98 sig_type=std_logic lab=vss}
C {lvnmos.sym} 2750 400 0 0 {name=MNPD2 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2770 370 2 0 {name=l99 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 2730 400 0 0 {name=l100 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2770 430 2 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2770 400 2 0 {name=l102 sig_type=std_logic lab=vss}
C {lvnmos.sym} 250 400 0 0 {name=MNPD3 w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 370 2 0 {name=l103 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 230 400 0 0 {name=l104 sig_type=std_logic lab=pd}
C {lab_pin.sym} 270 430 2 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 400 2 0 {name=l106 sig_type=std_logic lab=vss}
T {vvar: a weak-inversion replica of the varactor over a 0.73 vdd tap. Its Vgs falls with temperature like the varactor threshold, so vvar drops about 120 mV from -40 to 105 C at tt and the varactor gives back most of the tank drift} 2710 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2750 -400 0 0 {name=RP1 w=2e-6 l=27.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2750 -430 3 0 {name=lv0 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 2750 -370 1 0 {name=lv1 sig_type=std_logic lab=vtap}
C {sg13g2_pr/rhigh.sym} 2750 -250 0 0 {name=RP2 w=2e-6 l=13.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2750 -280 3 0 {name=lv2 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 2750 -220 1 0 {name=lv3 sig_type=std_logic lab=dbot}
T {tap of rppd over rhigh, 13 kOhm, stiff against the replica's 10 uA. rhigh falls with temperature (-2300 ppm/K), so the tap drops about 50 mV from -40 to 105 C and adds to the replica's own drop} 2780 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2900 -400 0 0 {name=RF w=0.5e-6 l=15.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -430 3 0 {name=lv4 sig_type=std_logic lab=dtop}
C {lab_pin.sym} 2900 -370 1 0 {name=lv5 sig_type=std_logic lab=vvar}
T {8 kOhm feed, 10 uA from the 80 mV left above vvar. The replica's 4 kOhm must hold vvar against the varactor gates' rectified current} 2930 -410 0 0 0.15 0.15 {}
C {lvnmos.sym} 2880 -150 0 0 {name=MR w=320u l=0.5u ng=40 ad=54.4p as=57.12p pd=13.6u ps=30.0u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 -180 2 0 {name=lv6 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 2860 -150 0 0 {name=lv7 sig_type=std_logic lab=vvar}
C {lab_pin.sym} 2900 -120 2 0 {name=lv8 sig_type=std_logic lab=vtap}
C {lab_pin.sym} 2900 -150 2 0 {name=lv9 sig_type=std_logic lab=vss}
T {replica, varactor L and body, wide for a low current density and a steep Vgs drop with temperature} 2930 -160 0 0 0.15 0.15 {}
