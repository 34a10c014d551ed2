// Lock and loss of lock from the pfd wide flag and the reference-minus-divider count.
// While tracking, the difference between the reference count (two a logic cycle) and
// the synchronised divider count must stay within one of where it started, and a move
// of two starts the qualification again. Lock needs that for HOLD_CYCLES with wide low
// for the last 32 cycles. Once locked, a move of two or wide high on four samples in a
// row (eight reference cycles) is a loss.
module lock_detect (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       wide,
    input  logic [7:0] div_count,
    output logic       locked,
    output logic       lost
);

    // A railed loop 20 MHz off slips one count every 1.6 us, so holding the count
    // for 3.84 us keeps it from qualifying between slips.
    localparam logic [8:0] HOLD_CYCLES = 9'd384;
    localparam logic [5:0] QUIET_CYCLES = 6'd32;
    localparam logic [2:0] WIDE_LIMIT = 3'd4;

    logic [7:0] ref_count;
    logic [7:0] base;
    logic [8:0] held;
    logic [5:0] quiet;
    logic [2:0] wide_run;

    logic [7:0] difference;
    logic [7:0] deviation;
    logic       near;
    assign difference = ref_count - div_count;
    assign deviation = difference - base;
    assign near = deviation == 8'd0 || deviation == 8'd1 || deviation == 8'hff;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_count <= 8'd0;
            base <= 8'd0;
            held <= 9'd0;
            quiet <= 6'd0;
            wide_run <= 3'd0;
            locked <= 1'b0;
            lost <= 1'b0;
        end else begin
            ref_count <= ref_count + 8'd2;
            lost <= 1'b0;

            if (!run) begin
                base <= difference;
                held <= 9'd0;
                quiet <= 6'd0;
                wide_run <= 3'd0;
                locked <= 1'b0;
            end else if (!locked) begin
                if (!near) begin
                    base <= difference;
                    held <= 9'd0;
                end else if (held != HOLD_CYCLES) begin
                    held <= held + 9'd1;
                end

                if (wide)
                    quiet <= 6'd0;
                else if (quiet != QUIET_CYCLES)
                    quiet <= quiet + 6'd1;

                if (near && held == HOLD_CYCLES && quiet == QUIET_CYCLES)
                    locked <= 1'b1;
            end else begin
                wide_run <= wide ? wide_run + 3'd1 : 3'd0;
                if (!near || (wide && wide_run == WIDE_LIMIT - 3'd1)) begin
                    locked <= 1'b0;
                    lost <= 1'b1;
                    base <= difference;
                    held <= 9'd0;
                    quiet <= 6'd0;
                    wide_run <= 3'd0;
                end
            end
        end
    end

endmodule
