// ctrl with one input and one output vector, for ngspice d_cosim
module ctrl_cosim (
    input  wire [32:0] din,
    output wire [32:0] dout
);

    wire [4:0] band;
    wire [5:0] trq;
    wire [5:0] trib;
    wire [5:0] trqb;
    wire [1:0] sel;
    wire       pd;
    wire       en;
    wire       preset;
    wire       cnt_en;
    wire       ready;
    wire       cal_fail;
    wire       trim_fail;
    wire       chop;

    /* verilator lint_off PINCONNECTEMPTY */
    ctrl dut (
        .clk(din[32]),
        .div(din[31]),
        .rst_n(din[30]),
        .warm(din[29]),
        .wide(din[28]),
        .cmp(din[27]),
        .stage(din[26:23]),
        .band_in(din[22:18]),
        .trq_in(din[17:12]),
        .trib_in(din[11:6]),
        .trqb_in(din[5:0]),
        .addr(3'd0),
        .wdata(8'd0),
        .we(1'b0),
        .rdata(),
        .pd(pd),
        .en(en),
        .preset(preset),
        .cnt_en(cnt_en),
        .band(band),
        .trq(trq),
        .trib(trib),
        .trqb(trqb),
        .sel(sel),
        .chop(chop),
        .ready(ready),
        .cal_fail(cal_fail),
        .trim_fail(trim_fail)
    );
    /* verilator lint_on PINCONNECTEMPTY */

    assign dout = {pd, en, preset, cnt_en, ready, cal_fail, trim_fail, chop, sel,
                   band, trq, trib, trqb};

endmodule
