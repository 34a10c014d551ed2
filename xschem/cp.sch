v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cooqclk charge pump} -400 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -740 0 0 {name=p3 lab=up}
C {ipin.sym} -400 -710 0 0 {name=p4 lab=upb}
C {ipin.sym} -400 -680 0 0 {name=p5 lab=dn}
C {ipin.sym} -400 -650 0 0 {name=p6 lab=dnb}
C {ipin.sym} -400 -620 0 0 {name=p7 lab=icp}
C {ipin.sym} -400 -590 0 0 {name=p8 lab=en}
C {ipin.sym} -400 -560 0 0 {name=p9 lab=preset}
C {ipin.sym} -400 -530 0 0 {name=p10 lab=vmid}
C {iopin.sym} -400 -500 0 0 {name=p11 lab=vctrl}
T {NMOS reference, icp = 100 uA from bias} -40 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RN w=1e-6 l=5.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 3 0 {name=l1 sig_type=std_logic lab=icp}
C {lab_pin.sym} 0 -370 1 0 {name=l2 sig_type=std_logic lab=nbias}
T {1.4 kOhm: bottom devices run at Vds near 0.12 V, saturated with room for the switch} 60 -360 0 0 0.15 0.15 {}
C {lvnmos.sym} 0 -200 0 0 {name=MN2 w=32u l=0.5u ng=4 ad=5.44p as=8.16p pd=1.36u ps=34.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 2 0 {name=l3 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 -200 0 0 {name=l4 sig_type=std_logic lab=icp}
C {lab_pin.sym} 20 -170 2 0 {name=l5 sig_type=std_logic lab=nref}
C {lab_pin.sym} 20 -200 2 0 {name=l6 sig_type=std_logic lab=vss}
T {cascode, wide so it stays saturated down to vctrl = 0.3 V} 60 -190 0 0 0.15 0.15 {}
C {lvnmos.sym} 0 0 0 0 {name=MN1 w=32u l=1u ng=8 ad=5.44p as=6.8p pd=2.72u ps=19.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l7 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 2 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l10 sig_type=std_logic lab=vss}
T {1/4 of the 400 uA sink; L = 1 um with W/L kept, so the mirror's Vt and length mismatch halve against 0.5 um} 60 10 0 0 0.15 0.15 {}
C {lvnmos.sym} 250 -200 0 0 {name=MN4 w=32u l=0.5u ng=4 ad=5.44p as=8.16p pd=1.36u ps=34.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -230 2 0 {name=l11 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 230 -200 0 0 {name=l12 sig_type=std_logic lab=icp}
C {lab_pin.sym} 270 -170 2 0 {name=l13 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 270 -200 2 0 {name=l14 sig_type=std_logic lab=vss}
T {1:1 copy for the PMOS side, MN3 sized as MN1 for the match} 310 -190 0 0 0.15 0.15 {}
C {lvnmos.sym} 250 0 0 0 {name=MN3 w=32u l=1u ng=8 ad=5.44p as=6.8p pd=2.72u ps=19.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 2 0 {name=l15 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 230 0 0 0 {name=l16 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 270 30 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 270 0 2 0 {name=l18 sig_type=std_logic lab=vss}
C {lvpmos.sym} 500 -600 0 0 {name=MP1 w=80u l=1u ng=8 ad=13.6p as=17p pd=2.72u ps=43.4u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -630 2 0 {name=l19 sig_type=std_logic lab=pref}
C {lab_pin.sym} 480 -600 0 0 {name=l20 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 520 -570 2 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -600 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {1/4 of the 400 uA source, L = 1 um as its copy MP5} 560 -590 0 0 0.15 0.15 {}
C {lvpmos.sym} 500 -400 0 0 {name=MP2 w=80u l=0.5u ng=4 ad=13.6p as=20.4p pd=1.36u ps=82.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -430 2 0 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 480 -400 0 0 {name=l24 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 520 -370 2 0 {name=l25 sig_type=std_logic lab=pref}
C {lab_pin.sym} 520 -400 2 0 {name=l26 sig_type=std_logic lab=vdd}
T {cascode, wide for headroom at vdd - 0.3 V} 560 -390 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=RP w=1e-6 l=5.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -230 3 0 {name=l27 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 500 -170 1 0 {name=l28 sig_type=std_logic lab=pcas}
T {same drop as RN} 560 -160 0 0 0.15 0.15 {}
C {lvpmos.sym} 1000 -600 0 0 {name=MP5 w=320u l=1u ng=32 ad=54.4p as=57.8p pd=10.88u ps=51.56u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -630 2 0 {name=l29 sig_type=std_logic lab=pout_s}
C {lab_pin.sym} 980 -600 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1020 -570 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -600 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {up source, 400 uA; 320 um by 1 um: up/down sigma 0.68 % over 12 seeds against 1.37 % at 160 by 0.5 um} 1060 -590 0 0 0.15 0.15 {}
C {lvpmos.sym} 1000 -400 0 0 {name=MP6 w=320u l=0.5u ng=16 ad=54.4p as=61.2p pd=5.44u ps=86.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 2 0 {name=l33 sig_type=std_logic lab=pout}
C {lab_pin.sym} 980 -400 0 0 {name=l34 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1020 -370 2 0 {name=l35 sig_type=std_logic lab=pout_s}
C {lab_pin.sym} 1020 -400 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 1000 200 0 0 {name=MN6 w=128u l=0.5u ng=16 ad=21.76p as=24.48p pd=5.44u ps=38.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 2 0 {name=l37 sig_type=std_logic lab=nout}
C {lab_pin.sym} 980 200 0 0 {name=l38 sig_type=std_logic lab=icp}
C {lab_pin.sym} 1020 230 2 0 {name=l39 sig_type=std_logic lab=nout_s}
C {lab_pin.sym} 1020 200 2 0 {name=l40 sig_type=std_logic lab=vss}
C {lvnmos.sym} 1000 400 0 0 {name=MN5 w=128u l=1u ng=32 ad=21.76p as=23.12p pd=10.88u ps=27.56u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 2 0 {name=l41 sig_type=std_logic lab=nout_s}
C {lab_pin.sym} 980 400 0 0 {name=l42 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 430 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 2 0 {name=l44 sig_type=std_logic lab=vss}
T {down sink, 400 uA; 128 um by 1 um, the same length as MN1} 1060 410 0 0 0.15 0.15 {}
T {steering pairs, each side matched to its dummy; about 35 mV drop at 400 uA} 1210 -320 0 0 0.15 0.15 {}
C {lvpmos.sym} 1250 -200 0 0 {name=MP7 w=56u l=0.13u ng=4 ad=9.52p as=14.28p pd=1.36u ps=58.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1270 -230 2 0 {name=l45 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1230 -200 0 0 {name=l46 sig_type=std_logic lab=gup}
C {lab_pin.sym} 1270 -170 2 0 {name=l47 sig_type=std_logic lab=pout}
C {lab_pin.sym} 1270 -200 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {lvpmos.sym} 1500 -200 0 0 {name=MP8 w=56u l=0.13u ng=4 ad=9.52p as=14.28p pd=1.36u ps=58.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 2 0 {name=l49 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1480 -200 0 0 {name=l50 sig_type=std_logic lab=gupd}
C {lab_pin.sym} 1520 -170 2 0 {name=l51 sig_type=std_logic lab=pout}
C {lab_pin.sym} 1520 -200 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 1250 0 0 0 {name=MN7 w=20u l=0.13u ng=2 ad=3.4p as=6.8p pd=0.68u ps=41.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1270 -30 2 0 {name=l53 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1230 0 0 0 {name=l54 sig_type=std_logic lab=gdn}
C {lab_pin.sym} 1270 30 2 0 {name=l55 sig_type=std_logic lab=nout}
C {lab_pin.sym} 1270 0 2 0 {name=l56 sig_type=std_logic lab=vss}
C {lvnmos.sym} 1500 0 0 0 {name=MN8 w=20u l=0.13u ng=2 ad=3.4p as=6.8p pd=0.68u ps=41.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 2 0 {name=l57 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1480 0 0 0 {name=l58 sig_type=std_logic lab=gdnd}
C {lab_pin.sym} 1520 30 2 0 {name=l59 sig_type=std_logic lab=nout}
C {lab_pin.sym} 1520 0 2 0 {name=l60 sig_type=std_logic lab=vss}
T {unity-gain buffer holding dum at vctrl; NMOS and PMOS pairs in parallel} 1710 -760 0 0 0.15 0.15 {}
T {100 uA and L = 1 um per pair: each mV between dum and vctrl moves the static offset by about 1.4 ps} 1710 -730 0 0 0.15 0.15 {}
C {lvpmos.sym} 1750 -600 0 0 {name=MP11 w=32u l=1u ng=8 ad=5.44p as=6.8p pd=2.72u ps=11.4u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 -630 2 0 {name=l61 sig_type=std_logic lab=na}
C {lab_pin.sym} 1730 -600 0 0 {name=l62 sig_type=std_logic lab=na}
C {lab_pin.sym} 1770 -570 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1770 -600 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {lvpmos.sym} 2000 -600 0 0 {name=MP12 w=32u l=1u ng=8 ad=5.44p as=6.8p pd=2.72u ps=11.4u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -630 2 0 {name=l65 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1980 -600 0 0 {name=l66 sig_type=std_logic lab=na}
C {lab_pin.sym} 2020 -570 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -600 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 1750 -400 0 0 {name=MN12 w=32u l=1u ng=8 ad=5.44p as=6.8p pd=2.72u ps=11.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -430 2 0 {name=l69 sig_type=std_logic lab=na}
C {lab_pin.sym} 1730 -400 0 0 {name=l70 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1770 -370 2 0 {name=l71 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1770 -400 2 0 {name=l72 sig_type=std_logic lab=vss}
C {lvnmos.sym} 2000 -400 0 0 {name=MN13 w=32u l=1u ng=8 ad=5.44p as=6.8p pd=2.72u ps=11.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 2 0 {name=l73 sig_type=std_logic lab=dum}
C {lab_pin.sym} 1980 -400 0 0 {name=l74 sig_type=std_logic lab=dum}
C {lab_pin.sym} 2020 -370 2 0 {name=l75 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 2020 -400 2 0 {name=l76 sig_type=std_logic lab=vss}
C {lvnmos.sym} 1750 -200 0 0 {name=MN11 w=16u l=0.5u ng=4 ad=2.72p as=4.08p pd=1.36u ps=10.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 -230 2 0 {name=l77 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1730 -200 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1770 -170 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1770 -200 2 0 {name=l80 sig_type=std_logic lab=vss}
T {100 uA} 1810 -190 0 0 0.15 0.15 {}
C {lvpmos.sym} 2250 -200 0 0 {name=MP13 w=40u l=0.5u ng=4 ad=6.8p as=10.2p pd=1.36u ps=22.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -230 2 0 {name=l81 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2230 -200 0 0 {name=l82 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2270 -170 2 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 -200 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {100 uA} 2310 -190 0 0 0.15 0.15 {}
C {lvpmos.sym} 2250 0 0 0 {name=MP14 w=64u l=1u ng=16 ad=10.88p as=12.24p pd=5.44u ps=14.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 -30 2 0 {name=l85 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2230 0 0 0 {name=l86 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 2270 30 2 0 {name=l87 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2270 0 2 0 {name=l88 sig_type=std_logic lab=vdd}
C {lvpmos.sym} 2500 0 0 0 {name=MP15 w=64u l=1u ng=16 ad=10.88p as=12.24p pd=5.44u ps=14.12u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 2 0 {name=l89 sig_type=std_logic lab=dum}
C {lab_pin.sym} 2480 0 0 0 {name=l90 sig_type=std_logic lab=dum}
C {lab_pin.sym} 2520 30 2 0 {name=l91 sig_type=std_logic lab=ptail}
C {lab_pin.sym} 2520 0 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 2250 200 0 0 {name=MN14 w=16u l=1u ng=8 ad=2.72p as=3.4p pd=2.72u ps=7.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 170 2 0 {name=l93 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2230 200 0 0 {name=l94 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2270 230 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 200 2 0 {name=l96 sig_type=std_logic lab=vss}
C {lvnmos.sym} 2500 200 0 0 {name=MN15 w=16u l=1u ng=8 ad=2.72p as=3.4p pd=2.72u ps=7.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 170 2 0 {name=l97 sig_type=std_logic lab=dum}
C {lab_pin.sym} 2480 200 0 0 {name=l98 sig_type=std_logic lab=pa}
C {lab_pin.sym} 2520 230 2 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 200 2 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 200 0 0 {name=CD model=cap_cmim w=25.7e-6 l=25.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 170 3 0 {name=l101 sig_type=std_logic lab=dum}
C {lab_pin.sym} 2000 230 1 0 {name=l102 sig_type=std_logic lab=vss}
T {1 pF holds dum through a single-sided pulse, the buffer only trims it} 2060 240 0 0 0.15 0.15 {}
T {pump drives vctrl only with en high and preset low} -40 460 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 600 0 0 {name=XI1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 600 0 0 {name=l103 sig_type=std_logic lab=en}
C {lab_pin.sym} 40 600 2 0 {name=l104 sig_type=std_logic lab=enb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 250 600 0 0 {name=XI2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 190 580 0 0 {name=l105 sig_type=std_logic lab=enb}
C {lab_pin.sym} 190 620 0 0 {name=l106 sig_type=std_logic lab=preset}
C {lab_pin.sym} 310 600 2 0 {name=l107 sig_type=std_logic lab=on}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 600 0 0 {name=XI3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 600 0 0 {name=l108 sig_type=std_logic lab=on}
C {lab_pin.sym} 540 600 2 0 {name=l109 sig_type=std_logic lab=off}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 750 600 0 0 {name=XI4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 710 600 0 0 {name=l110 sig_type=std_logic lab=preset}
C {lab_pin.sym} 790 600 2 0 {name=l111 sig_type=std_logic lab=presetb}
T {off parks both switch pairs on the dummy side and leaves the mirrors biased, so the first pulse after en carries full current} -40 820 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 1000 0 0 {name=XU1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 980 0 0 {name=l112 sig_type=std_logic lab=up}
C {lab_pin.sym} -60 1020 0 0 {name=l113 sig_type=std_logic lab=on}
C {lab_pin.sym} 60 1000 2 0 {name=l114 sig_type=std_logic lab=upa}
T {x2 gates feed the inv_4 drivers} -60 1040 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 0 1200 0 0 {name=XU2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1180 0 0 {name=l115 sig_type=std_logic lab=upb}
C {lab_pin.sym} -60 1220 0 0 {name=l116 sig_type=std_logic lab=off}
C {lab_pin.sym} 60 1200 2 0 {name=l117 sig_type=std_logic lab=upn}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 250 1000 0 0 {name=XU3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 1000 0 0 {name=l118 sig_type=std_logic lab=upa}
C {lab_pin.sym} 290 1000 2 0 {name=l119 sig_type=std_logic lab=gupd}
T {56 um PMOS gate} 190 1040 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 250 1200 0 0 {name=XU4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 210 1200 0 0 {name=l120 sig_type=std_logic lab=upn}
C {lab_pin.sym} 290 1200 2 0 {name=l121 sig_type=std_logic lab=gup}
T {no cross pair on the switch gates: it held each crossing at vdd/2, where both switches of a pair are off} 440 1100 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 750 1000 0 0 {name=XD1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 690 980 0 0 {name=l126 sig_type=std_logic lab=dn}
C {lab_pin.sym} 690 1020 0 0 {name=l127 sig_type=std_logic lab=on}
C {lab_pin.sym} 810 1000 2 0 {name=l128 sig_type=std_logic lab=dna}
T {x2 to match the up side} 690 1040 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_nor2_2.sym} 750 1200 0 0 {name=XD2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 690 1180 0 0 {name=l129 sig_type=std_logic lab=dnb}
C {lab_pin.sym} 690 1220 0 0 {name=l130 sig_type=std_logic lab=off}
C {lab_pin.sym} 810 1200 2 0 {name=l131 sig_type=std_logic lab=dnn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 1000 0 0 {name=XD3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 1000 0 0 {name=l132 sig_type=std_logic lab=dna}
C {lab_pin.sym} 1040 1000 2 0 {name=l133 sig_type=std_logic lab=gdn}
T {20 um NMOS gate} 940 1040 0 0 0.15 0.15 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1000 1200 0 0 {name=XD4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 960 1200 0 0 {name=l134 sig_type=std_logic lab=dnn}
C {lab_pin.sym} 1040 1200 2 0 {name=l135 sig_type=std_logic lab=gdnd}
T {preset gate, about 300 Ohm} 1460 460 0 0 0.15 0.15 {}
C {lvnmos.sym} 1500 600 0 0 {name=MN10 w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=0.68u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 2 0 {name=l140 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1480 600 0 0 {name=l141 sig_type=std_logic lab=preset}
C {lab_pin.sym} 1520 630 2 0 {name=l142 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1520 600 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lvpmos.sym} 1750 600 0 0 {name=MP10 w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=0.68u ps=17.36u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 570 2 0 {name=l144 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1730 600 0 0 {name=l145 sig_type=std_logic lab=presetb}
C {lab_pin.sym} 1770 630 2 0 {name=l146 sig_type=std_logic lab=vmid}
C {lab_pin.sym} 1770 600 2 0 {name=l147 sig_type=std_logic lab=vdd}
T {buffer input through 5 kOhm and 0.2 pF, so the pairs follow vctrl without the tank's ripple: the tt static offset with the tank running fell from 11.4 to 1.5 ps} 1710 -1000 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 -900 0 0 {name=RS w=1e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -930 3 0 {name=l150 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 1600 -870 1 0 {name=l151 sig_type=std_logic lab=vsense}
C {sg13g2_pr/cap_cmim.sym} 1800 -900 0 0 {name=CS model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -930 3 0 {name=l152 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1800 -870 1 0 {name=l153 sig_type=std_logic lab=vss}
