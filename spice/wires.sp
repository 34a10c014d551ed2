* cooqclk estimated wire loads, one subcircuit a block
* Capacitance to vss only, from estimated route lengths (no floorplan yet) and about
* 0.2 fF/um for Metal3-Metal5 over substrate. A drawn block drops its entry.

* tank: short, wide Metal5 from the coil to the core and the divider
.subckt wires_vco vss outp outn vctrl vvar vbp band0 band1 band2 band3 band4
ctankp outp vss 8f
ctankn outn vss 8f
cvctrl vctrl vss 15f
cvvar vvar vss 20f
cvbp vbp vss 20f
cb0 band0 vss 10f
cb1 band1 vss 10f
cb2 band2 vss 10f
cb3 band3 vss 10f
cb4 band4 vss 10f
.ends

* feedback divider and its stage taps to the logic
.subckt wires_div vss div cnt_en s0 s1 s2 s3
cdiv div vss 15f
cen cnt_en vss 10f
cs0 s0 vss 10f
cs1 s1 vss 10f
cs2 s2 vss 10f
cs3 s3 vss 10f
.ends

* detector, pump and bias
.subckt wires_pump vss ref up upb dn dnb wide icp vmid en preset pd
cref ref vss 15f
cup up vss 5f
cupb upb vss 5f
cdn dn vss 5f
cdnb dnb vss 5f
cwide wide vss 10f
cicp icp vss 20f
cvmid vmid vss 20f
cen en vss 10f
cpre preset vss 10f
cpd pd vss 10f
.ends

* logic clock to the logic and the detector
.subckt wires_logic vss lclk
clclk lclk vss 30f
.ends

* detector lines to the logic, and the short pair from qdet to latch_cmp
.subckt wires_detector vss sel0 sel1 chop cmp detp detn
csel0 sel0 vss 10f
csel1 sel1 vss 10f
cchop chop vss 10f
ccmp cmp vss 10f
cdetp detp vss 3f
cdetn detn vss 3f
.ends
