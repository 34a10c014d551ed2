* tspc_div16 and its clock dummy

.subckt tspc_div16 vdd vss clk cnt_en div s0 s1 s2 s3

* retimed clock gate
* cnt_en is asynchronous to clk. The flop gives it a cycle to settle, and the
* gate latch only opens while clk is low, so gclk never carries a runt.
xsync en_sync en_sync_n clk cnt_en vdd vdd vss sg13g2_dfrbp_1
xgate gclk clk en_sync vdd vss sg13g2_lgcp_1

* ripple chain
x0 vdd vss gclk s0 s0b tspc_div2
x1 vdd vss s0 s1 s1b tspc_div2
x2 vdd vss s1 s2 s2b tspc_div2
x3 vdd vss s2 s3 s3b tspc_div2

* feedback clock to the pfd
xdiv div s3 vdd vss sg13g2_buf_2
.ends tspc_div16

* Same clock pin load as tspc_div16, one on each of ck_q, ck_ib and ck_qb.
* The gate stays open, so its output switches like the real one.
.subckt tspc_dummy vdd vss clk
xsync en_sync en_sync_n clk vdd vdd vdd vss sg13g2_dfrbp_1
xgate gclk clk en_sync vdd vss sg13g2_lgcp_1
.ends tspc_dummy
