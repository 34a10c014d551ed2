// qtrim with one input and one output vector, for ngspice d_cosim
module qtrim_cosim (
    input  wire [3:0]  din,
    output wire [22:0] dout
);

    wire [1:0] sel;
    wire       chop;
    wire [5:0] trq;
    wire [5:0] trib;
    wire [5:0] trqb;
    wire       done;
    wire       fail;

    qtrim dut (
        .clk(din[3]),
        .rst_n(din[2]),
        .start(din[1]),
        .load(1'b0),
        .trq_in(6'd0),
        .trib_in(6'd0),
        .trqb_in(6'd0),
        .background(1'b0),
        .cmp(din[0]),
        .sel(sel),
        .chop(chop),
        .trq(trq),
        .trib(trib),
        .trqb(trqb),
        .done(done),
        .fail(fail)
    );

    assign dout = {sel, chop, trq, trib, trqb, done, fail};

endmodule
