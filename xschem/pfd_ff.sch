v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PFD flip-flop, kit dfrbp_1 at four times the width} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 40 0 0 {name=p2 lab=rst_n}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {opin.sym} -400 160 0 0 {name=p5 lab=q}
C {opin.sym} -400 200 0 0 {name=p6 lab=qb}
T {A delay mismatch between the two flip-flops is a static phase offset of the loop. With the kit cell's 0.42 um devices it set most of the offset's spread over mismatch samples.} -400 -220 0 0 0.2 0.2 {}
T {Every device is the kit's, transistor for transistor and in the kit's order, at four times its width and at its 0.13 um length. That halves the threshold sigma of each device. Eight times the width, or longer devices, load the buf_1 input buffers of the pfd enough that their own mismatch comes back.} -400 -180 0 0 0.2 0.2 {}
C {lvnmos.sym} 0 0 0 0 {name=MN2 w=2.96u l=0.13u ng=1 ad=1.006p as=1.006p pd=6.6u ps=6.6u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=clkneg}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vss}
T {clock inverters, 4 x the kit's 0.74/1.12 um} 60 -20 0 0 0.2 0.2 {}
C {lvpmos.sym} 400 0 0 0 {name=MP2 w=4.48u l=0.13u ng=1 ad=1.523p as=1.523p pd=9.64u ps=9.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l5 sig_type=std_logic lab=clkneg}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 30 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 800 0 0 0 {name=MN3 w=2.96u l=0.13u ng=1 ad=1.006p as=1.006p pd=6.6u ps=6.6u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 2 0 {name=l9 sig_type=std_logic lab=clkpos}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=clkneg}
C {lab_pin.sym} 820 30 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 2 0 {name=l12 sig_type=std_logic lab=vss}
C {lvpmos.sym} 1200 0 0 0 {name=MP3 w=4.48u l=0.13u ng=1 ad=1.523p as=1.523p pd=9.64u ps=9.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 2 0 {name=l13 sig_type=std_logic lab=clkpos}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=clkneg}
C {lab_pin.sym} 1220 30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 1600 0 0 0 {name=MN0 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 2 0 {name=l17 sig_type=std_logic lab=db}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 30 2 0 {name=l19 sig_type=std_logic lab=net10}
C {lab_pin.sym} 1620 0 2 0 {name=l20 sig_type=std_logic lab=vss}
T {master input with reset, D tied high, 4 x the kit's 0.42 um} 1660 -20 0 0 0.2 0.2 {}
C {lvnmos.sym} 2000 0 0 0 {name=MN1 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 2 0 {name=l21 sig_type=std_logic lab=net10}
C {lab_pin.sym} 1980 0 0 0 {name=l22 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 2020 30 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {master input PMOS, 4 x the kit's 0.42 um} 60 230 0 0 0.2 0.2 {}
C {lvpmos.sym} 0 250 0 0 {name=MP0 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 2 0 {name=l25 sig_type=std_logic lab=db}
C {lab_pin.sym} -20 250 0 0 {name=l26 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 20 280 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 250 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {lvpmos.sym} 400 250 0 0 {name=MP1 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 220 2 0 {name=l29 sig_type=std_logic lab=db}
C {lab_pin.sym} 380 250 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 280 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 250 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {master pass gate, 4 x the kit's 0.42 um} 860 230 0 0 0.2 0.2 {}
C {lvnmos.sym} 800 250 0 0 {name=MN4 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 220 2 0 {name=l33 sig_type=std_logic lab=db}
C {lab_pin.sym} 780 250 0 0 {name=l34 sig_type=std_logic lab=clkneg}
C {lab_pin.sym} 820 280 2 0 {name=l35 sig_type=std_logic lab=net6}
C {lab_pin.sym} 820 250 2 0 {name=l36 sig_type=std_logic lab=vss}
C {lvpmos.sym} 1200 250 0 0 {name=MP4 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 220 2 0 {name=l37 sig_type=std_logic lab=db}
C {lab_pin.sym} 1180 250 0 0 {name=l38 sig_type=std_logic lab=clkpos}
C {lab_pin.sym} 1220 280 2 0 {name=l39 sig_type=std_logic lab=net6}
C {lab_pin.sym} 1220 250 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {master feedback with reset, MN5 to MN7 and MP5 to MP7, 4 x the kit's 0.42 um} 1660 230 0 0 0.2 0.2 {}
C {lvnmos.sym} 1600 250 0 0 {name=MN5 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 2 0 {name=l41 sig_type=std_logic lab=net6}
C {lab_pin.sym} 1580 250 0 0 {name=l42 sig_type=std_logic lab=clkpos}
C {lab_pin.sym} 1620 280 2 0 {name=l43 sig_type=std_logic lab=net9}
C {lab_pin.sym} 1620 250 2 0 {name=l44 sig_type=std_logic lab=vss}
C {lvnmos.sym} 2000 250 0 0 {name=MN6 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 220 2 0 {name=l45 sig_type=std_logic lab=net9}
C {lab_pin.sym} 1980 250 0 0 {name=l46 sig_type=std_logic lab=net4}
C {lab_pin.sym} 2020 280 2 0 {name=l47 sig_type=std_logic lab=net8}
C {lab_pin.sym} 2020 250 2 0 {name=l48 sig_type=std_logic lab=vss}
C {lvnmos.sym} 0 500 0 0 {name=MN7 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 2 0 {name=l49 sig_type=std_logic lab=net8}
C {lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 20 530 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 500 2 0 {name=l52 sig_type=std_logic lab=vss}
C {lvpmos.sym} 400 500 0 0 {name=MP5 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 470 2 0 {name=l53 sig_type=std_logic lab=net7}
C {lab_pin.sym} 380 500 0 0 {name=l54 sig_type=std_logic lab=net4}
C {lab_pin.sym} 420 530 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 500 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {lvpmos.sym} 800 500 0 0 {name=MP6 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 470 2 0 {name=l57 sig_type=std_logic lab=net6}
C {lab_pin.sym} 780 500 0 0 {name=l58 sig_type=std_logic lab=clkneg}
C {lab_pin.sym} 820 530 2 0 {name=l59 sig_type=std_logic lab=net7}
C {lab_pin.sym} 820 500 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {lvpmos.sym} 1200 500 0 0 {name=MP7 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 2 0 {name=l61 sig_type=std_logic lab=net6}
C {lab_pin.sym} 1180 500 0 0 {name=l62 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1220 530 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 500 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 1600 500 0 0 {name=MN8 w=2.96u l=0.13u ng=1 ad=1.006p as=1.006p pd=6.6u ps=6.6u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 2 0 {name=l65 sig_type=std_logic lab=net4}
C {lab_pin.sym} 1580 500 0 0 {name=l66 sig_type=std_logic lab=net6}
C {lab_pin.sym} 1620 530 2 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 500 2 0 {name=l68 sig_type=std_logic lab=vss}
T {master inverter into the slave, 4 x the kit's 0.74/1.0 um} 1660 480 0 0 0.2 0.2 {}
C {lvpmos.sym} 2000 500 0 0 {name=MP8 w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 470 2 0 {name=l69 sig_type=std_logic lab=net4}
C {lab_pin.sym} 1980 500 0 0 {name=l70 sig_type=std_logic lab=net6}
C {lab_pin.sym} 2020 530 2 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 500 2 0 {name=l72 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 0 750 0 0 {name=MN9 w=2.96u l=0.13u ng=1 ad=1.006p as=1.006p pd=6.6u ps=6.6u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 2 0 {name=l73 sig_type=std_logic lab=net4}
C {lab_pin.sym} -20 750 0 0 {name=l74 sig_type=std_logic lab=clkpos}
C {lab_pin.sym} 20 780 2 0 {name=l75 sig_type=std_logic lab=net5}
C {lab_pin.sym} 20 750 2 0 {name=l76 sig_type=std_logic lab=vss}
T {slave pass gate, 4 x the kit's 0.74/1.0 um} 60 730 0 0 0.2 0.2 {}
C {lvpmos.sym} 400 750 0 0 {name=MP9 w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 720 2 0 {name=l77 sig_type=std_logic lab=net4}
C {lab_pin.sym} 380 750 0 0 {name=l78 sig_type=std_logic lab=clkneg}
C {lab_pin.sym} 420 780 2 0 {name=l79 sig_type=std_logic lab=net5}
C {lab_pin.sym} 420 750 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 800 750 0 0 {name=MN10 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 720 2 0 {name=l81 sig_type=std_logic lab=net5}
C {lab_pin.sym} 780 750 0 0 {name=l82 sig_type=std_logic lab=clkneg}
C {lab_pin.sym} 820 780 2 0 {name=l83 sig_type=std_logic lab=net12}
C {lab_pin.sym} 820 750 2 0 {name=l84 sig_type=std_logic lab=vss}
T {slave keeper with reset, MN10 to MN13 and MP10 to MP13, 4 x the kit's 0.42 um} 860 730 0 0 0.2 0.2 {}
C {lvnmos.sym} 1200 750 0 0 {name=MN11 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 720 2 0 {name=l85 sig_type=std_logic lab=net12}
C {lab_pin.sym} 1180 750 0 0 {name=l86 sig_type=std_logic lab=net2}
C {lab_pin.sym} 1220 780 2 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 750 2 0 {name=l88 sig_type=std_logic lab=vss}
C {lvpmos.sym} 1600 750 0 0 {name=MP11 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 720 2 0 {name=l89 sig_type=std_logic lab=net5}
C {lab_pin.sym} 1580 750 0 0 {name=l90 sig_type=std_logic lab=clkpos}
C {lab_pin.sym} 1620 780 2 0 {name=l91 sig_type=std_logic lab=net3}
C {lab_pin.sym} 1620 750 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {lvpmos.sym} 2000 750 0 0 {name=MP10 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 720 2 0 {name=l93 sig_type=std_logic lab=net3}
C {lab_pin.sym} 1980 750 0 0 {name=l94 sig_type=std_logic lab=net2}
C {lab_pin.sym} 2020 780 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 750 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 0 1000 0 0 {name=MN12 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 2 0 {name=l97 sig_type=std_logic lab=net2}
C {lab_pin.sym} -20 1000 0 0 {name=l98 sig_type=std_logic lab=net5}
C {lab_pin.sym} 20 1030 2 0 {name=l99 sig_type=std_logic lab=net11}
C {lab_pin.sym} 20 1000 2 0 {name=l100 sig_type=std_logic lab=vss}
C {lvnmos.sym} 400 1000 0 0 {name=MN13 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 2 0 {name=l101 sig_type=std_logic lab=net11}
C {lab_pin.sym} 380 1000 0 0 {name=l102 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 420 1030 2 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1000 2 0 {name=l104 sig_type=std_logic lab=vss}
C {lvpmos.sym} 800 1000 0 0 {name=MP12 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 2 0 {name=l105 sig_type=std_logic lab=net2}
C {lab_pin.sym} 780 1000 0 0 {name=l106 sig_type=std_logic lab=net5}
C {lab_pin.sym} 820 1030 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1000 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {lvpmos.sym} 1200 1000 0 0 {name=MP13 w=1.68u l=0.13u ng=1 ad=0.5712p as=0.5712p pd=4.04u ps=4.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 2 0 {name=l109 sig_type=std_logic lab=net2}
C {lab_pin.sym} 1180 1000 0 0 {name=l110 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 1220 1030 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1000 2 0 {name=l112 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 1600 1000 0 0 {name=MN14 w=2.96u l=0.13u ng=1 ad=1.006p as=1.006p pd=6.6u ps=6.6u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 2 0 {name=l113 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1580 1000 0 0 {name=l114 sig_type=std_logic lab=net5}
C {lab_pin.sym} 1620 1030 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1000 2 0 {name=l116 sig_type=std_logic lab=vss}
T {output stages to qb and q, 4 x the kit's 0.74/1.12 um} 1660 980 0 0 0.2 0.2 {}
C {lvpmos.sym} 2000 1000 0 0 {name=MP14 w=4.48u l=0.13u ng=1 ad=1.523p as=1.523p pd=9.64u ps=9.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 970 2 0 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1980 1000 0 0 {name=l118 sig_type=std_logic lab=net5}
C {lab_pin.sym} 2020 1030 2 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1000 2 0 {name=l120 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 0 1250 0 0 {name=MN15 w=2.96u l=0.13u ng=1 ad=1.006p as=1.006p pd=6.6u ps=6.6u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 2 0 {name=l121 sig_type=std_logic lab=net1}
C {lab_pin.sym} -20 1250 0 0 {name=l122 sig_type=std_logic lab=net5}
C {lab_pin.sym} 20 1280 2 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1250 2 0 {name=l124 sig_type=std_logic lab=vss}
C {lvpmos.sym} 400 1250 0 0 {name=MP15 w=4.48u l=0.13u ng=1 ad=1.523p as=1.523p pd=9.64u ps=9.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1220 2 0 {name=l125 sig_type=std_logic lab=net1}
C {lab_pin.sym} 380 1250 0 0 {name=l126 sig_type=std_logic lab=net5}
C {lab_pin.sym} 420 1280 2 0 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1250 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {lvnmos.sym} 800 1250 0 0 {name=MN16 w=2.96u l=0.13u ng=1 ad=1.006p as=1.006p pd=6.6u ps=6.6u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1220 2 0 {name=l129 sig_type=std_logic lab=q}
C {lab_pin.sym} 780 1250 0 0 {name=l130 sig_type=std_logic lab=net1}
C {lab_pin.sym} 820 1280 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1250 2 0 {name=l132 sig_type=std_logic lab=vss}
C {lvpmos.sym} 1200 1250 0 0 {name=MP16 w=4.48u l=0.13u ng=1 ad=1.523p as=1.523p pd=9.64u ps=9.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 2 0 {name=l133 sig_type=std_logic lab=q}
C {lab_pin.sym} 1180 1250 0 0 {name=l134 sig_type=std_logic lab=net1}
C {lab_pin.sym} 1220 1280 2 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1250 2 0 {name=l136 sig_type=std_logic lab=vdd}
