* qdiv testbench: divide-by-2 and phase buffers driven from the tank

* supplies and bias
vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}

* Stand-in for the bias cell's vbn: 100 uA into the same 10u/0.5u diode
ibias vdd vbn 100u
xmbias vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=0.68u ps=21.36u

* tank drive
* A 50 ohm differential sine stands in for the oscillator so that the frequency can be set.
* It copies the vco cell's own tank at band 16 and vctrl = vdd/2, 0.52 V common mode and
* 0.42 V peak per side, the smallest of the three corners (ss_hot 0.42, tt 0.46 and
* ff_cold 0.47 V, from short hand runs of build/vco.sp with the coil). The coil's end
* capacitance is on each node. To run from the vco cell, delete the six lines below and
* add the oscillator with its coil and control sources:
*   .include spice/coil.sp
*   xvco vdd 0 clkp clkn vctrl vvar band0 band1 band2 band3 band4 vbp vco
*   xcoil clkp clkn coil
.param fosc=6.4g vcm=0.52 vswing=0.42
vtankp srcp 0 sin({vcm} {vswing} {fosc})
vtankn srcn 0 sin({vcm} {-vswing} {fosc})
rtankp srcp clkp 50
rtankn srcn clkn 50
ccoilp clkp 0 30f
ccoiln clkn 0 30f

* trim codes, 32 is mid scale
.param codeq=32 codeib=32 codeqb=32
.func bit(code, k) {floor(code / 2^k) - 2 * floor(code / 2^(k + 1))}
vtrq0 trq0 0 {vdd * bit(codeq, 0)}
vtrq1 trq1 0 {vdd * bit(codeq, 1)}
vtrq2 trq2 0 {vdd * bit(codeq, 2)}
vtrq3 trq3 0 {vdd * bit(codeq, 3)}
vtrq4 trq4 0 {vdd * bit(codeq, 4)}
vtrq5 trq5 0 {vdd * bit(codeq, 5)}
vtrib0 trib0 0 {vdd * bit(codeib, 0)}
vtrib1 trib1 0 {vdd * bit(codeib, 1)}
vtrib2 trib2 0 {vdd * bit(codeib, 2)}
vtrib3 trib3 0 {vdd * bit(codeib, 3)}
vtrib4 trib4 0 {vdd * bit(codeib, 4)}
vtrib5 trib5 0 {vdd * bit(codeib, 5)}
vtrqb0 trqb0 0 {vdd * bit(codeqb, 0)}
vtrqb1 trqb1 0 {vdd * bit(codeqb, 1)}
vtrqb2 trqb2 0 {vdd * bit(codeqb, 2)}
vtrqb3 trqb3 0 {vdd * bit(codeqb, 3)}
vtrqb4 trqb4 0 {vdd * bit(codeqb, 4)}
vtrqb5 trqb5 0 {vdd * bit(codeqb, 5)}

* device under test
xdut vdd 0 clkp clkn vbn trq0 trq1 trq2 trq3 trq4 trq5 trib0 trib1 trib2 trib3 trib4 trib5
+ trqb0 trqb1 trqb2 trqb3 trqb4 trqb5 ck_i ck_q ck_ib ck_qb qdiv

* spine and divider loads
* ck_i feeds the first tspc_div2 of the feedback divider. The other three phases carry
* the same flip-flop in place of its dummy gates, so all four see one load. They run
* from their own supply to keep their power out of the qdiv figure.
cspine_i ck_i 0 200f
cspine_q ck_q 0 200f
cspine_ib ck_ib 0 200f
cspine_qb ck_qb 0 200f
xload_i vdd_load 0 ck_i div_i div_ib tspc_div2
xload_q vdd_load 0 ck_q dummy_q dummy_qn tspc_div2
xload_ib vdd_load 0 ck_ib dummy_ib dummy_ibn tspc_div2
xload_qb vdd_load 0 ck_qb dummy_qb dummy_qbn tspc_div2

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* lowest lock frequency, nominal, and above the highest (6.56 GHz); 3 ps is 50 steps at 6.6 GHz
* rusage time reports the CPU time of each transient, which benches/qdiv_post.py adds up.
* Each run starts from power-up (uic). With mismatch, the operating point of the two latches
* at the clock crossing can fail to converge, and the divider starts on its own from zero.
foreach freq 6.24e9 6.4e9 6.6e9
  alterparam fosc=$freq
  reset
  tran 3p 15n 0 3p uic
  rusage time
  let supply_current = -i(vdd)
  wrdata qdiv_$freq v(clkp) v(ck_i) v(ck_q) v(ck_ib) v(ck_qb) supply_current
  destroy all
end

.endc
.end
