v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cooqclk loop filter} -400 -900 0 0 0.3 0.3 {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=R1 w=1e-6 l=44.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 3 0 {name=l1 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 -470 1 0 {name=l2 sig_type=std_logic lab=zero}
T {R, 11.4 kOhm: 260 Ohm/sq over 43.8 squares of 1 um width} 60 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 300 -500 0 0 {name=C1a model=cap_cmim w=53.8e-6 l=53.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -530 3 0 {name=l3 sig_type=std_logic lab=zero}
C {lab_pin.sym} 300 -470 1 0 {name=l4 sig_type=std_logic lab=vss}
T {C1 quarter, 4.35 pF} 360 -460 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 550 -500 0 0 {name=C1b model=cap_cmim w=53.8e-6 l=53.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 550 -530 3 0 {name=l5 sig_type=std_logic lab=zero}
C {lab_pin.sym} 550 -470 1 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -500 0 0 {name=C1c model=cap_cmim w=53.8e-6 l=53.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 -530 3 0 {name=l7 sig_type=std_logic lab=zero}
C {lab_pin.sym} 800 -470 1 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1050 -500 0 0 {name=C1d model=cap_cmim w=53.8e-6 l=53.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 -530 3 0 {name=l9 sig_type=std_logic lab=zero}
C {lab_pin.sym} 1050 -470 1 0 {name=l10 sig_type=std_logic lab=vss}
T {C1 = 17.4 pF as four equal plates (kit: 1.5 fF/um2 plus 40 aF/um of edge)} 300 -380 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=C2 model=cap_cmim w=15.2e-6 l=15.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -230 3 0 {name=l11 sig_type=std_logic lab=vctrl}
C {lab_pin.sym} 0 -170 1 0 {name=l12 sig_type=std_logic lab=vss}
T {C2, 0.35 pF, for phase margin at ss_hot, last cut for the drawn divider's delay; the pump's 0.2 pF buffer filter, the varactors and the wire bring vctrl to about 1.06 pF} 60 -160 0 0 0.15 0.15 {}
