* tspc_div16 and its clock dummy

* TSPC D flip-flop that samples the enable
* Its clock-to-output delay stays well under half a clk period at every corner,
* so en_sync only moves while the gate latch is closed or just opened.
.subckt tspc_en_sampler vdd vss clk d q
* stage 1, follows d while clk is low
XM1 top d vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.08p as=0.136p pd=0.4u ps=1.48u
XM2 first clk top vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.08p pd=1.48u ps=0.4u
XM3 first d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* stage 2, precharged while clk is low
XM4 pre clk vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XM5 pre first pre_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.12p pd=1.88u ps=0.4u
XM6 pre_mid clk vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.12p as=0.204p pd=0.4u ps=1.88u
* stage 3, output is the inverse of d
XM7 held pre vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XM8 held clk held_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.12p pd=1.88u ps=0.4u
XM9 held_mid pre vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.12p as=0.204p pd=0.4u ps=1.88u
* output inverter
XM10 q held vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM11 q held vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends tspc_en_sampler

* Clock input squarer, ahead of the enable sampler and the gate
* ck_i is a slow, almost sinusoidal wave at ss and -40 C whose middle sits well above
* vdd/2. We couple it in through a capacitor and bias the first inverter at its own
* switching point through a large resistor, so the squared clock stays near half duty
* whatever the swing and the common mode of ck_i.
.subckt tspc_clock_squarer vdd vss clk ck
* about 51 fF, some six times the first inverter's gate, with its bottom plate on the
* inverter side so that the plate's parasitic stays off ck_i
XC clk ck_in cap_cmim w=5.8e-6 l=5.8e-6
* about 100 kOhm of rhigh, so the bias costs little of the clock's current
XR ck_in ck_n vss rhigh w=0.5e-6 l=34e-6 b=0
* first inverter, 5 um of gate, its threshold set by the bias and not by its ratio
XS1 ck_n ck_in vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=2 ad=0.578p as=0.986p pd=3.74u ps=6.98u
XS2 ck_n ck_in vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
* small, drives only the sampler and the gate cell
XS3 ck ck_n vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 ad=0.408p as=0.696p pd=2.74u ps=5.18u
XS4 ck ck_n vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends tspc_clock_squarer

.subckt tspc_div16 vdd vss clk cnt_en div s0 s1 s2 s3

* retimed clock gate
* cnt_en is asynchronous to clk. The sampler hands the gate latch a level that
* has had most of a cycle to settle, and the latch is only open while clk is
* low, so gclk never carries a runt.
xsquare vdd vss clk ck tspc_clock_squarer
xsync vdd vss ck cnt_en en_sync tspc_en_sampler
xgate gclk_0 ck en_sync vdd vss sg13g2_lgcp_1

* skewed clock buffer
* The gate cell rises slowly into the first stage and leaves a short high
* phase, in which the stage cannot finish evaluating at ss_hot. Both inverters
* favour the rising edge of gclk, which brings the high phase to just over
* half a cycle. More skew starves the low phase instead.
XB1 gclk_n gclk_0 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XB2 gclk_n gclk_0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XB3 gclk gclk_n vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u
XB4 gclk gclk_n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* ripple chain
x0 vdd vss gclk s0 s0b tspc_div2
x1 vdd vss s0 q1 q1b tspc_div2
x2 vdd vss q1 q2 q2b tspc_div2
x3 vdd vss q2 q3 q3b tspc_div2

* stage outputs to the logic
* Stages 1 to 3 drive their wire to the logic through an inverter on qb, which keeps
* that load off the q that clocks the next stage. The word is only read while the chain
* is stopped. s0 stays on q: its clock runs at the full 3.4 GHz, and the inverter's lag
* would put s0 more than one gclk period behind its edge at ss_hot, where the benches
* that take the divider delay stage by stage would pair it with the wrong gclk edge.
xs1 s1 q1b vdd vss sg13g2_inv_1
xs2 s2 q2b vdd vss sg13g2_inv_1
xs3 s3 q3b vdd vss sg13g2_inv_1

* feedback clock to the pfd
xdiv div q3 vdd vss sg13g2_buf_2
.ends tspc_div16

* Same clock pin load as tspc_div16, one on each of ck_q, ck_ib and ck_qb.
* The gate stays open, so its output switches like the real one.
.subckt tspc_dummy vdd vss clk
xsquare vdd vss clk ck tspc_clock_squarer
xsync vdd vss ck vdd en_sync tspc_en_sampler
xgate gclk ck en_sync vdd vss sg13g2_lgcp_1
.ends tspc_dummy
