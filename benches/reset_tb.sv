// Unknown output bits of ctrl after reset, with the divider clock stopped
`timescale 1ps/1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       warm;
    logic [2:0] addr = 3'd0;
    wire  [7:0] rdata;
    wire        pd;
    wire        en;
    wire        preset;
    wire        cnt_en;
    wire  [4:0] band;
    wire  [5:0] trq;
    wire  [5:0] trib;
    wire  [5:0] trqb;
    wire  [1:0] sel;
    wire        chop;
    wire        ready;
    wire        cal_fail;
    wire        trim_fail;

    // div and the stage outputs stay low: the divider clock is stopped
    ctrl dut (
        .clk(clk), .rst_n(rst_n), .warm(warm), .div(1'b0), .stage(4'd0), .wide(1'b0),
        .cmp(1'b0), .band_in(5'd21), .trq_in(6'd40), .trib_in(6'd24), .trqb_in(6'd33),
        .addr(addr), .wdata(8'd0), .we(1'b0), .rdata(rdata), .pd(pd), .en(en),
        .preset(preset), .cnt_en(cnt_en), .band(band), .trq(trq), .trib(trib), .trqb(trqb),
        .sel(sel), .chop(chop), .ready(ready), .cal_fail(cal_fail), .trim_fail(trim_fail)
    );

    always #5000 clk = ~clk;

    function automatic int unknown_bits(input logic [63:0] word, input int width);
        int count;
        count = 0;
        for (int i = 0; i < width; i++)
            if (word[i] !== 1'b0 && word[i] !== 1'b1)
                count = count + 1;
        return count;
    endfunction

    // every output, and rdata at each address
    task automatic count_unknown(output int count);
        count = unknown_bits({pd, en, preset, cnt_en, band, trq, trib, trqb, sel, chop, ready,
                              cal_fail, trim_fail}, 33);
        for (int a = 0; a < 8; a++) begin
            addr = 3'(a);
            #1;
            count = count + unknown_bits({56'd0, rdata}, 8);
        end
        addr = 3'd0;
    endtask

    task automatic one_start(input logic warm_level, input string name);
        int in_reset;
        int released;
        rst_n = 1'bx;
        warm = warm_level;
        #2000;
        rst_n = 1'b0;
        #2000;
        count_unknown(in_reset);
        #30000;
        rst_n = 1'b1;
        repeat (20) @(posedge clk);
        #1000;
        count_unknown(released);
        $display("unknown %s in_reset %0d released %0d", name, in_reset, released);
    endtask

    initial begin
        one_start(1'b0, "warm_low");
        one_start(1'b1, "warm_high");
        $finish;
    end

endmodule
