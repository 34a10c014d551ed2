* cooqclk analog top
* decks include coil.sp, tspc_div16.sp and wires.sp beside it

.subckt cooqclk vdd vss ref pd en preset cnt_en band0 band1 band2 band3 band4
+ trq0 trq1 trq2 trq3 trq4 trq5 trib0 trib1 trib2 trib3 trib4 trib5
+ trqb0 trqb1 trqb2 trqb3 trqb4 trqb5
+ ck_i ck_q ck_ib ck_qb div s0 s1 s2 s3 wide vctrl lclk sel0 sel1 chop cmp
xcore vdd vss ref pd en preset cnt_en band0 band1 band2 band3 band4
+ trq0 trq1 trq2 trq3 trq4 trq5 trib0 trib1 trib2 trib3 trib4 trib5
+ trqb0 trqb1 trqb2 trqb3 trqb4 trqb5
+ ck_i ck_q ck_ib ck_qb div s0 s1 s2 s3 wide vctrl lclk cooqclk_core

* quadrature detector and its comparator, on the logic clock
xqdet vdd vss lclk ck_i ck_q ck_ib ck_qb sel0 sel1 chop detp detn qdet
xcmp vdd vss lclk detp detn cmp latch_cmp
xwdet vss sel0 sel1 chop cmp detp detn wires_detector
.ends

* Everything but the detector. The loop bench's CI runs take this alone, with the
* detector's input loads, because the detector doubles the top's simulation time.
.subckt cooqclk_core vdd vss ref pd en preset cnt_en band0 band1 band2 band3 band4
+ trq0 trq1 trq2 trq3 trq4 trq5 trib0 trib1 trib2 trib3 trib4 trib5
+ trqb0 trqb1 trqb2 trqb3 trqb4 trqb5
+ ck_i ck_q ck_ib ck_qb div s0 s1 s2 s3 wide vctrl lclk

* vctrl is brought out as an analog test pin, so a bench can hold it while fitting

* bias, phase detector, pump, filter
xbias vdd vss pd icp vbp vbn vmid vvar bias
xpfd vdd vss ref div up upb dn dnb wide pfd
xcp vdd vss up upb dn dnb icp en preset vmid vctrl cp
xlpf vctrl vss lpf

* oscillator and tank
xvco vdd vss outp outn vctrl vvar band0 band1 band2 band3 band4 vbp vco
xcoil outp outn coil

* quadrature divider and phase buffers
xqdiv vdd vss outp outn vbn trq0 trq1 trq2 trq3 trq4 trq5 trib0 trib1 trib2 trib3 trib4 trib5
+ trqb0 trqb1 trqb2 trqb3 trqb4 trqb5 ck_i ck_q ck_ib ck_qb qdiv

* feedback divider, with matching loads on the other phases
xdiv vdd vss ck_i cnt_en div s0 s1 s2 s3 tspc_div16
xdummyq vdd vss ck_q tspc_dummy
xdummyib vdd vss ck_ib tspc_dummy
xdummyqb vdd vss ck_qb tspc_dummy

* logic clock, reference divided by 2
xlclk vdd vss ref lclk lclkb tspc_div2

* wire loads
xwvco vss outp outn vctrl vvar vbp band0 band1 band2 band3 band4 wires_vco
xwdiv vss div cnt_en s0 s1 s2 s3 wires_div
xwpump vss ref up upb dn dnb wide icp vmid en preset pd wires_pump
xwlogic vss lclk wires_logic
.ends
