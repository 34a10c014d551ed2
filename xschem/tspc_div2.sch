v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lvpmos.sym} 0 0 0 0 {name=M1 w=0.5u l=0.13u ng=1 ad=0.1p as=0.17p pd=0.4u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=s1_top}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=state}
C {lab_pin.sym} 20 30 2 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {stage 1 pull-up stack} 30 35 0 0 0.2 0.2 {}
C {lvpmos.sym} 0 120 0 0 {name=M2 w=0.5u l=0.13u ng=1 ad=0.17p as=0.1p pd=1.68u ps=0.4u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 2 0 {name=l5 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 150 2 0 {name=l7 sig_type=std_logic lab=s1_top}
C {lab_pin.sym} 20 120 2 0 {name=l8 sig_type=std_logic lab=vdd}
T {same as M1} 30 155 0 0 0.2 0.2 {}
C {lvnmos.sym} 0 240 0 0 {name=M3 w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 2 0 {name=l9 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 240 0 0 {name=l10 sig_type=std_logic lab=state}
C {lab_pin.sym} 20 270 2 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 240 2 0 {name=l12 sig_type=std_logic lab=vss}
T {small, only sets s1 low} 30 275 0 0 0.2 0.2 {}
C {lvpmos.sym} 240 0 0 0 {name=M4 w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 260 -30 2 0 {name=l13 sig_type=std_logic lab=pre}
C {lab_pin.sym} 220 0 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 260 30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {precharge} 270 35 0 0 0.2 0.2 {}
C {lvnmos.sym} 240 120 0 0 {name=M5 w=1u l=0.13u ng=1 ad=0.34p as=0.2p pd=2.68u ps=0.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 90 2 0 {name=l17 sig_type=std_logic lab=pre}
C {lab_pin.sym} 220 120 0 0 {name=l18 sig_type=std_logic lab=s1}
C {lab_pin.sym} 260 150 2 0 {name=l19 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 260 120 2 0 {name=l20 sig_type=std_logic lab=vss}
T {evaluate stack, must pull pre low early in the high phase} 270 155 0 0 0.2 0.2 {}
C {lvnmos.sym} 240 240 0 0 {name=M6 w=1u l=0.13u ng=1 ad=0.2p as=0.34p pd=0.4u ps=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 210 2 0 {name=l21 sig_type=std_logic lab=pre_mid}
C {lab_pin.sym} 220 240 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 260 270 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 240 2 0 {name=l24 sig_type=std_logic lab=vss}
T {same as M5} 270 275 0 0 0.2 0.2 {}
C {lvpmos.sym} 480 0 0 0 {name=M7 w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -30 2 0 {name=l25 sig_type=std_logic lab=state}
C {lab_pin.sym} 460 0 0 0 {name=l26 sig_type=std_logic lab=pre}
C {lab_pin.sym} 500 30 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 0 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {pulls state up after pre falls} 510 35 0 0 0.2 0.2 {}
C {lvnmos.sym} 480 120 0 0 {name=M8 w=0.6u l=0.13u ng=1 ad=0.204p as=0.12p pd=1.88u ps=0.4u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 90 2 0 {name=l29 sig_type=std_logic lab=state}
C {lab_pin.sym} 460 120 0 0 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 500 150 2 0 {name=l31 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 500 120 2 0 {name=l32 sig_type=std_logic lab=vss}
T {pull-down stack} 510 155 0 0 0.2 0.2 {}
C {lvnmos.sym} 480 240 0 0 {name=M9 w=0.6u l=0.13u ng=1 ad=0.12p as=0.204p pd=0.4u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 210 2 0 {name=l33 sig_type=std_logic lab=out_mid}
C {lab_pin.sym} 460 240 0 0 {name=l34 sig_type=std_logic lab=pre}
C {lab_pin.sym} 500 270 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 240 2 0 {name=l36 sig_type=std_logic lab=vss}
T {same as M8} 510 275 0 0 0.2 0.2 {}
C {lvpmos.sym} 720 0 0 0 {name=M10 w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 2 0 {name=l37 sig_type=std_logic lab=qb}
C {lab_pin.sym} 700 0 0 0 {name=l38 sig_type=std_logic lab=state}
C {lab_pin.sym} 740 30 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 0 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {small, keeps the toggle loop fast} 750 35 0 0 0.2 0.2 {}
C {lvnmos.sym} 720 120 0 0 {name=M11 w=0.25u l=0.13u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 90 2 0 {name=l41 sig_type=std_logic lab=qb}
C {lab_pin.sym} 700 120 0 0 {name=l42 sig_type=std_logic lab=state}
C {lab_pin.sym} 740 150 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 120 2 0 {name=l44 sig_type=std_logic lab=vss}
T {half of M10} 750 155 0 0 0.2 0.2 {}
C {lvpmos.sym} 960 0 0 0 {name=M12 w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -30 2 0 {name=l45 sig_type=std_logic lab=q}
C {lab_pin.sym} 940 0 0 0 {name=l46 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 30 2 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 0 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {q drives the next clk} 990 35 0 0 0.2 0.2 {}
C {lvnmos.sym} 960 120 0 0 {name=M13 w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 90 2 0 {name=l49 sig_type=std_logic lab=q}
C {lab_pin.sym} 940 120 0 0 {name=l50 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 150 2 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 120 2 0 {name=l52 sig_type=std_logic lab=vss}
T {half of M12} 990 155 0 0 0.2 0.2 {}
C {lvpmos.sym} 720 280 0 0 {name=M14 w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 250 2 0 {name=l53 sig_type=std_logic lab=state}
C {lab_pin.sym} 700 280 0 0 {name=l54 sig_type=std_logic lab=qb}
C {lab_pin.sym} 740 310 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 280 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {weak keeper} 750 315 0 0 0.2 0.2 {}
C {lvnmos.sym} 720 400 0 0 {name=M15 w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 370 2 0 {name=l57 sig_type=std_logic lab=state}
C {lab_pin.sym} 700 400 0 0 {name=l58 sig_type=std_logic lab=qb}
C {lab_pin.sym} 740 430 2 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 400 2 0 {name=l60 sig_type=std_logic lab=vss}
T {stage 3 overrides it} 750 435 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {opin.sym} -400 120 0 0 {name=p4 lab=q}
C {opin.sym} -400 160 0 0 {name=p5 lab=qb}
T {TSPC toggle flip-flop, rising edge} -400 -160 0 0 0.3 0.3 {}
T {The keeper holds state while the gated clock is parked low,} -400 260 0 0 0.3 0.3 {}
T {so the count survives a stop of any length.} -400 290 0 0 0.3 0.3 {}
