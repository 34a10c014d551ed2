v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with an SR latch} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=inn}
C {opin.sym} -400 200 0 0 {name=p6 lab=out}
T {It decides about 1.1 ns after clk falls, once the detector window has closed, so out is settled long before the next rising edge of clk.} 0 0 0 0 0.25 0.25 {}
T {evaluation pulse, about 1.1 to 1.5 ns after clk falls} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 450 0 0 {name=Rdelay w=0.5e-6 l=37e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 420 2 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 0 480 2 0 {name=l2 sig_type=std_logic lab=clk_rc}
T {19 kOhm with 50 fF, later than the retimed window end at every corner} 60 430 0 0 0.2 0.2 {}
T {50 fF, 5.8 um square, the same in every delay stage} 460 500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 450 0 0 {name=Cdelay model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 420 2 0 {name=l3 sig_type=std_logic lab=clk_rc}
C {lab_pin.sym} 400 480 2 0 {name=l4 sig_type=std_logic lab=vss}
T {inv_1 pair squares the RC edge, light load on the capacitor} 860 500 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 450 0 0 {name=xdelay1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 450 0 0 {name=l5 sig_type=std_logic lab=clk_rc}
C {lab_pin.sym} 840 450 2 0 {name=l6 sig_type=std_logic lab=clk_late_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 450 0 0 {name=xdelay2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 450 0 0 {name=l7 sig_type=std_logic lab=clk_late_b}
C {lab_pin.sym} 1240 450 2 0 {name=l8 sig_type=std_logic lab=clk_late}
C {sg13g2_pr/rppd.sym} 1600 450 0 0 {name=Rhold w=0.5e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 420 2 0 {name=l9 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 1600 480 2 0 {name=l10 sig_type=std_logic lab=late_rc}
T {7 kOhm with 50 fF sets the pulse to about 0.4 ns} 1660 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 450 0 0 {name=Chold model=cap_cmim w=5.8e-6 l=5.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 420 2 0 {name=l11 sig_type=std_logic lab=late_rc}
C {lab_pin.sym} 2000 480 2 0 {name=l12 sig_type=std_logic lab=vss}
T {smallest cells, each drives one gate} 60 750 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 700 0 0 {name=xhold VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 700 0 0 {name=l13 sig_type=std_logic lab=late_rc}
C {lab_pin.sym} 40 700 2 0 {name=l14 sig_type=std_logic lab=clk_later_b}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 400 700 0 0 {name=xpulse VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 340 680 0 0 {name=l15 sig_type=std_logic lab=clk_late}
C {lab_pin.sym} 340 720 0 0 {name=l16 sig_type=std_logic lab=clk_later_b}
C {lab_pin.sym} 460 700 2 0 {name=l17 sig_type=std_logic lab=eval_x}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 700 0 0 {name=xeval_b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 700 0 0 {name=l18 sig_type=std_logic lab=eval_x}
C {lab_pin.sym} 840 700 2 0 {name=l19 sig_type=std_logic lab=eval_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 700 0 0 {name=xeval VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 700 0 0 {name=l20 sig_type=std_logic lab=eval_b}
C {lab_pin.sym} 1240 700 2 0 {name=l21 sig_type=std_logic lab=eval}
T {high while deciding, inv_2 for the tail and five precharge gates} 1260 680 0 0 0.2 0.2 {}
T {The comparator must be back in precharge before the detector resets. Precharge pulls the channel charge out of the input pair, and while the capacitors integrate that kick was more than 0.1 V and depended on the last decision.} 0 920 0 0 0.2 0.2 {}
T {StrongARM} 0 1000 0 0 0.3 0.3 {}
C {lvnmos.sym} 0 1150 0 0 {name=Mtail w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 2 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1150 0 0 {name=l23 sig_type=std_logic lab=eval}
C {lab_pin.sym} 20 1180 2 0 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1150 2 0 {name=l25 sig_type=std_logic lab=vss}
T {tail switch, 4 um at minimum length, so the pair gets its current at once} 60 1130 0 0 0.2 0.2 {}
C {lvnmos.sym} 400 1150 0 0 {name=Minp w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1120 2 0 {name=l26 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 1150 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 1180 2 0 {name=l28 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 1150 2 0 {name=l29 sig_type=std_logic lab=vss}
T {input pair, 8/0.5 um a side: 4 um2 per side, about 2.8 mV sigma of offset for the pair} 460 1130 0 0 0.2 0.2 {}
C {lvnmos.sym} 800 1150 0 0 {name=Minn w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1120 2 0 {name=l30 sig_type=std_logic lab=xb}
C {lab_pin.sym} 780 1150 0 0 {name=l31 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 1180 2 0 {name=l32 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 1150 2 0 {name=l33 sig_type=std_logic lab=vss}
C {lvnmos.sym} 1200 1150 0 0 {name=Mcross_na w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1120 2 0 {name=l34 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1180 1150 0 0 {name=l35 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1220 1180 2 0 {name=l36 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1220 1150 2 0 {name=l37 sig_type=std_logic lab=vss}
T {cross-coupled pair, 2 um at minimum length for fast regeneration} 1260 1130 0 0 0.2 0.2 {}
C {lvnmos.sym} 1600 1150 0 0 {name=Mcross_nb w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1120 2 0 {name=l38 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1580 1150 0 0 {name=l39 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1620 1180 2 0 {name=l40 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1620 1150 2 0 {name=l41 sig_type=std_logic lab=vss}
C {lvpmos.sym} 2000 1150 0 0 {name=Mcross_pa w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1120 2 0 {name=l42 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1980 1150 0 0 {name=l43 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2020 1180 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1150 2 0 {name=l45 sig_type=std_logic lab=vdd}
T {cross-coupled loads, 2 um as the NMOS pair} 2060 1130 0 0 0.2 0.2 {}
T {load of ob, as Mcross_pa} 60 1450 0 0 0.2 0.2 {}
C {lvpmos.sym} 0 1400 0 0 {name=Mcross_pb w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 2 0 {name=l46 sig_type=std_logic lab=ob}
C {lab_pin.sym} -20 1400 0 0 {name=l47 sig_type=std_logic lab=oa}
C {lab_pin.sym} 20 1430 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1400 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lvpmos.sym} 400 1400 0 0 {name=Mpre_oa w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 2 0 {name=l50 sig_type=std_logic lab=oa}
C {lab_pin.sym} 380 1400 0 0 {name=l51 sig_type=std_logic lab=eval}
C {lab_pin.sym} 420 1430 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1400 2 0 {name=l53 sig_type=std_logic lab=vdd}
T {precharge of oa, ob, xa and xb, 1 um to keep the regenerating nodes light} 460 1380 0 0 0.2 0.2 {}
C {lvpmos.sym} 800 1400 0 0 {name=Mpre_ob w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 2 0 {name=l54 sig_type=std_logic lab=ob}
C {lab_pin.sym} 780 1400 0 0 {name=l55 sig_type=std_logic lab=eval}
C {lab_pin.sym} 820 1430 2 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1400 2 0 {name=l57 sig_type=std_logic lab=vdd}
C {lvpmos.sym} 1200 1400 0 0 {name=Mpre_xa w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 2 0 {name=l58 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1180 1400 0 0 {name=l59 sig_type=std_logic lab=eval}
C {lab_pin.sym} 1220 1430 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1400 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {lvpmos.sym} 1600 1400 0 0 {name=Mpre_xb w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1370 2 0 {name=l62 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1580 1400 0 0 {name=l63 sig_type=std_logic lab=eval}
C {lab_pin.sym} 1620 1430 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1400 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {lvpmos.sym} 2000 1400 0 0 {name=Mpre_tail w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 2 0 {name=l66 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1980 1400 0 0 {name=l67 sig_type=std_logic lab=eval}
C {lab_pin.sym} 2020 1430 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1400 2 0 {name=l69 sig_type=std_logic lab=vdd}
T {tail to vdd as well, so the input pair is off while the capacitors integrate. 1 um as the other precharge switches} 2060 1380 0 0 0.2 0.2 {}
T {Without the tail precharge the input pair works as a source follower on the higher input, and its 50 fF of channel couples the two capacitors in the order of the pulses.} 0 1870 0 0 0.2 0.2 {}
T {SR latch, holds while the StrongARM precharges} 0 1950 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 2100 0 0 {name=xoa_b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 2100 0 0 {name=l70 sig_type=std_logic lab=oa}
C {lab_pin.sym} 40 2100 2 0 {name=l71 sig_type=std_logic lab=oa_b}
T {one inv_1 on each output, so each StrongARM output sees one inverter in every state. Straight into the latch, the gate of the last decision loaded its side more and held about 10 mV of memory} 60 2080 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 2100 0 0 {name=xob_b VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 2100 0 0 {name=l72 sig_type=std_logic lab=ob}
C {lab_pin.sym} 440 2100 2 0 {name=l73 sig_type=std_logic lab=ob_b}
T {second inv_1 of each side, into the latch} 860 2150 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 800 2100 0 0 {name=xset_n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 2100 0 0 {name=l74 sig_type=std_logic lab=oa_b}
C {lab_pin.sym} 840 2100 2 0 {name=l75 sig_type=std_logic lab=set_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 2100 0 0 {name=xclear_n VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 2100 0 0 {name=l76 sig_type=std_logic lab=ob_b}
C {lab_pin.sym} 1240 2100 2 0 {name=l77 sig_type=std_logic lab=clear_n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 2100 0 0 {name=xset VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1540 2080 0 0 {name=l78 sig_type=std_logic lab=set_n}
C {lab_pin.sym} 1540 2120 0 0 {name=l79 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 1660 2100 2 0 {name=l80 sig_type=std_logic lab=hold}
T {nand2_1 latch, set_n falls when inp > inn} 1660 2080 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2000 2100 0 0 {name=xclear VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1940 2080 0 0 {name=l81 sig_type=std_logic lab=clear_n}
C {lab_pin.sym} 1940 2120 0 0 {name=l82 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2060 2100 2 0 {name=l83 sig_type=std_logic lab=hold_b}
T {buf_2 drives out to the logic} 60 2400 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 2350 0 0 {name=xout VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 2350 0 0 {name=l84 sig_type=std_logic lab=hold}
C {lab_pin.sym} 40 2350 2 0 {name=l85 sig_type=std_logic lab=out}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 400 2350 0 0 {name=xdummy VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 2350 0 0 {name=l86 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 440 2350 2 0 {name=l87 sig_type=std_logic lab=dummy}
T {buf_2 as xout, same load on both latch nodes} 460 2330 0 0 0.2 0.2 {}
