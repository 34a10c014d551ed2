v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfd_ff.sym} 0 0 0 0 {name=xup}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=refd}
C {lab_pin.sym} -100 20 0 0 {name=l3 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} -100 40 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 60 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 0 2 0 {name=l4 sig_type=std_logic lab=qu}
C {lab_pin.sym} 100 20 2 0 {name=l5 sig_type=std_logic lab=qub}
C {pfd_ff.sym} 0 300 0 0 {name=xdn}
C {lab_pin.sym} -100 300 0 0 {name=l6 sig_type=std_logic lab=divd}
C {lab_pin.sym} -100 320 0 0 {name=l8 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} -100 340 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 360 0 0 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 300 2 0 {name=l9 sig_type=std_logic lab=qd}
C {lab_pin.sym} 100 320 2 0 {name=l10 sig_type=std_logic lab=qdb}
T {own flip-flops at four times the kit width for matching (pfd_ff)} -100 -60 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 150 0 0 {name=xboth VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 240 130 0 0 {name=l11 sig_type=std_logic lab=qu}
C {lab_pin.sym} 240 170 0 0 {name=l12 sig_type=std_logic lab=qd}
C {lab_pin.sym} 360 150 2 0 {name=l13 sig_type=std_logic lab=rst_0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 450 150 0 0 {name=xdly1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 410 150 0 0 {name=l14 sig_type=std_logic lab=rst_0}
C {lab_pin.sym} 490 150 2 0 {name=l15 sig_type=std_logic lab=rst_1}
T {reset delay against the dead zone} 480 185 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 600 150 0 0 {name=xdly2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 150 0 0 {name=l16 sig_type=std_logic lab=rst_1}
C {lab_pin.sym} 640 150 2 0 {name=l17 sig_type=std_logic lab=rst_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 -60 0 0 {name=xupa VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 -60 0 0 {name=l18 sig_type=std_logic lab=qub}
C {lab_pin.sym} 340 -60 2 0 {name=l19 sig_type=std_logic lab=up_a}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 60 0 0 {name=xupb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 60 0 0 {name=l20 sig_type=std_logic lab=qu}
C {lab_pin.sym} 340 60 2 0 {name=l21 sig_type=std_logic lab=up_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 -60 0 0 {name=xupx1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 -60 0 0 {name=l22 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 540 -60 2 0 {name=l23 sig_type=std_logic lab=up_b}
T {weak cross-coupled pair aligns the crossings} 530 -25 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 60 0 0 {name=xupx2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 60 0 0 {name=l24 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 540 60 2 0 {name=l25 sig_type=std_logic lab=up_a}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 700 -60 0 0 {name=xupo VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 -60 0 0 {name=l26 sig_type=std_logic lab=up_b}
C {lab_pin.sym} 740 -60 2 0 {name=l27 sig_type=std_logic lab=up}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 700 60 0 0 {name=xupbo VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 60 0 0 {name=l28 sig_type=std_logic lab=up_a}
C {lab_pin.sym} 740 60 2 0 {name=l29 sig_type=std_logic lab=upb}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 240 0 0 {name=xdna VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 240 0 0 {name=l30 sig_type=std_logic lab=qdb}
C {lab_pin.sym} 340 240 2 0 {name=l31 sig_type=std_logic lab=dn_a}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 360 0 0 {name=xdnb VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 260 360 0 0 {name=l32 sig_type=std_logic lab=qd}
C {lab_pin.sym} 340 360 2 0 {name=l33 sig_type=std_logic lab=dn_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 240 0 0 {name=xdnx1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 240 0 0 {name=l34 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 540 240 2 0 {name=l35 sig_type=std_logic lab=dn_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 360 0 0 {name=xdnx2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 460 360 0 0 {name=l36 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 540 360 2 0 {name=l37 sig_type=std_logic lab=dn_a}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 700 240 0 0 {name=xdno VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 240 0 0 {name=l38 sig_type=std_logic lab=dn_b}
C {lab_pin.sym} 740 240 2 0 {name=l39 sig_type=std_logic lab=dn}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 700 360 0 0 {name=xdnbo VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 360 0 0 {name=l40 sig_type=std_logic lab=dn_a}
C {lab_pin.sym} 740 360 2 0 {name=l41 sig_type=std_logic lab=dnb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 600 0 0 {name=xidle VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 580 0 0 {name=l42 sig_type=std_logic lab=qu}
C {lab_pin.sym} -60 620 0 0 {name=l43 sig_type=std_logic lab=qd}
C {lab_pin.sym} 60 600 2 0 {name=l44 sig_type=std_logic lab=idle}
C {sg13g2_pr/rppd.sym} 200 600 0 0 {name=R1 w=0.5e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 0 {name=l45 sig_type=std_logic lab=idle}
C {lab_pin.sym} 200 630 0 0 {name=l46 sig_type=std_logic lab=ramp}
T {1 ns RC, rppd and MIM track corners} 230 635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 660 0 0 {name=C1 model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 630 0 0 {name=l47 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 300 690 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 450 600 0 0 {name=xlate0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 410 600 0 0 {name=l49 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 490 600 2 0 {name=l50 sig_type=std_logic lab=late_0}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 600 600 0 0 {name=xlate VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 600 0 0 {name=l51 sig_type=std_logic lab=late_0}
C {lab_pin.sym} 640 600 2 0 {name=l52 sig_type=std_logic lab=late}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 850 600 0 0 {name=xwide VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 760 580 0 0 {name=l53 sig_type=std_logic lab=idle}
C {lab_pin.sym} 760 600 0 0 {name=l54 sig_type=std_logic lab=late}
C {lab_pin.sym} 760 620 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 580 2 0 {name=l56 sig_type=std_logic lab=wide}
C {lab_pin.sym} 940 600 2 0 {name=l57 sig_type=std_logic lab=wide_n}
T {samples late at the end of each pulse} 880 635 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=div}
C {opin.sym} -400 160 0 0 {name=p5 lab=up}
C {opin.sym} -400 200 0 0 {name=p6 lab=upb}
C {opin.sym} -400 240 0 0 {name=p7 lab=dn}
C {opin.sym} -400 280 0 0 {name=p8 lab=dnb}
C {opin.sym} -400 320 0 0 {name=p9 lab=wide}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -300 0 0 {name=xrin VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -300 0 0 {name=l58 sig_type=std_logic lab=ref}
C {lab_pin.sym} 40 -300 2 0 {name=l59 sig_type=std_logic lab=refd}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 200 -300 0 0 {name=xrld VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -300 0 0 {name=l60 sig_type=std_logic lab=refd}
C {lab_pin.sym} 240 -300 2 0 {name=l61 sig_type=std_logic lab=refload}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -300 0 0 {name=xrld2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 -300 0 0 {name=l66 sig_type=std_logic lab=refd}
C {lab_pin.sym} 440 -300 2 0 {name=l67 sig_type=std_logic lab=refload2}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 0 -200 0 0 {name=xdin VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 -200 0 0 {name=l62 sig_type=std_logic lab=div}
C {lab_pin.sym} 40 -200 2 0 {name=l63 sig_type=std_logic lab=divd}
T {matched input buffers; the dummy inv_2 and inv_1 on refd hold the up flop back, which cancels the slow div edge from tspc_div16 and the pump's own lead of up over down} -40 -360 0 0 0.2 0.2 {}
T {Tristate PFD with a wide-pulse flag} -400 -160 0 0 0.3 0.3 {}
