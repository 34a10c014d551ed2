// Quadrature trim engine for the q, ib and qb trim loads.
// Each code is found by a 6-bit successive approximation and then tracked by single
// steps, both once with chop low and once with chop high, and the codes settle at the
// mean of the two. In background we stay at the live codes and take one decision every
// 1024 cycles, chop low then chop high for each phase in turn, and a code moves by one
// only when its phase's votes reach +4 or -4, so a split pair never moves it.
module qtrim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic [5:0] trq_in,
    input  logic [5:0] trib_in,
    input  logic [5:0] trqb_in,
    input  logic       background,
    input  logic       cmp,
    output logic [1:0] sel,
    output logic       chop,
    output logic [5:0] trq,
    output logic [5:0] trib,
    output logic [5:0] trqb,
    output logic       done,
    output logic       fail
);

    // A change of sel, chop or a code spoils the detector window it falls in, and
    // cmp shows a window two edges after it closes, so we decide four edges after
    // every change.
    localparam logic [9:0] SETTLE_WAIT = 10'd3;
    localparam logic [9:0] BACKGROUND_WAIT = 10'd1023;
    localparam logic [4:0] MAX_ROUNDS = 5'd24;
    localparam logic [5:0] MID_CODE = 6'd32;

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] TRACK = 3'd2;
    localparam logic [2:0] SETTLED = 3'd3;
    localparam logic [2:0] FROZEN = 3'd4;
    localparam logic [2:0] BACKGROUND = 3'd5;

    logic [2:0] state;
    logic       loaded;
    logic [1:0] index;
    logic [2:0] bit_index;
    logic [4:0] round;
    logic [9:0] wait_count;

    logic [5:0] code [0:2];
    logic [5:0] pass_start [0:2];
    logic [5:0] previous [0:2];
    logic [6:0] low_sum [0:2];
    logic [1:0] reversals [0:2];
    logic       last_down [0:2];
    logic       stepped [0:2];
    logic [2:0] votes [0:2];

    assign trq = code[0];
    assign trib = code[1];
    assign trqb = code[2];

    // decision
    logic late;
    assign late = cmp ^ chop;

    // search step
    logic [5:0] trial_bit;
    logic [5:0] kept;
    assign trial_bit = 6'd1 << bit_index;
    assign kept = late ? (code[index] & ~trial_bit) : code[index];

    // tracking step
    logic [5:0] stepped_code;
    logic       reverses;
    logic [1:0] reversals_next;
    always_comb begin
        stepped_code = code[index];
        if (late && code[index] != 6'd0)
            stepped_code = code[index] - 6'd1;
        else if (!late && code[index] != 6'd63)
            stepped_code = code[index] + 6'd1;
        reverses = stepped[index] && (last_down[index] != late);
        reversals_next = reversals[index];
        if (reverses && reversals[index] != 2'd3)
            reversals_next = reversals[index] + 2'd1;
    end

    // background vote, two's complement from -3 to +3
    logic [2:0] votes_next;
    logic       vote_up;
    logic       vote_down;
    logic [5:0] voted_code;
    assign votes_next = late ? votes[index] - 3'd1 : votes[index] + 3'd1;
    assign vote_up = !late && votes[index] == 3'd3;
    assign vote_down = late && votes[index] == 3'b101;
    assign voted_code = vote_up ? code[index] + 6'd1 : vote_down ? code[index] - 6'd1 : code[index];

    // end of a tracking pass, seen at the qb decision
    logic [5:0] final_code [0:2];
    logic [6:0] final_sum [0:2];
    logic [1:0] final_reversals [0:2];
    logic       all_reversed;
    logic       any_short;
    logic       any_at_limit;
    always_comb begin
        for (int i = 0; i < 3; i++) begin
            final_code[i] = code[i];
            final_sum[i] = {1'b0, code[i]} + {1'b0, previous[i]};
            final_reversals[i] = reversals[i];
        end
        final_code[2] = stepped_code;
        final_sum[2] = {1'b0, stepped_code} + {1'b0, code[2]};
        final_reversals[2] = reversals_next;

        all_reversed = 1'b1;
        any_at_limit = 1'b0;
        for (int i = 0; i < 3; i++) begin
            if (!final_reversals[i][1])
                all_reversed = 1'b0;
            if (final_code[i] == 6'd0 || final_code[i] == 6'd63)
                any_at_limit = 1'b1;
        end
        any_short = !all_reversed;
    end

    // mean of the chop-low and chop-high results, both held as twice the code
    function automatic logic [5:0] mean_code(input logic [6:0] low, input logic [6:0] high);
        return 6'(({1'b0, low} + {1'b0, high} + 8'd2) >> 2);
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            loaded <= 1'b0;
            index <= 2'd0;
            bit_index <= 3'd5;
            round <= 5'd0;
            wait_count <= 10'd0;
            sel <= 2'd0;
            chop <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            for (int i = 0; i < 3; i++) begin
                code[i] <= MID_CODE;
                pass_start[i] <= MID_CODE;
                previous[i] <= MID_CODE;
                low_sum[i] <= 7'd0;
                reversals[i] <= 2'd0;
                last_down[i] <= 1'b0;
                stepped[i] <= 1'b0;
                votes[i] <= 3'd0;
            end
        end else if (!start && state != IDLE) begin
            state <= IDLE;
            sel <= 2'd0;
            chop <= 1'b0;
            done <= 1'b0;
            for (int i = 0; i < 3; i++)
                votes[i] <= 3'd0;
        end else begin
            case (state)
                IDLE: begin
                    if (load) begin
                        code[0] <= trq_in;
                        code[1] <= trib_in;
                        code[2] <= trqb_in;
                        loaded <= 1'b1;
                    end else if (start) begin
                        fail <= 1'b0;
                        done <= 1'b0;
                        index <= 2'd0;
                        sel <= 2'd1;
                        chop <= 1'b0;
                        wait_count <= SETTLE_WAIT;
                        loaded <= 1'b0;
                        round <= 5'd0;
                        for (int i = 0; i < 3; i++) begin
                            reversals[i] <= 2'd0;
                            stepped[i] <= 1'b0;
                        end
                        if (loaded) begin
                            state <= TRACK;
                            for (int i = 0; i < 3; i++)
                                pass_start[i] <= code[i];
                        end else begin
                            state <= SEARCH;
                            bit_index <= 3'd5;
                            for (int i = 0; i < 3; i++)
                                code[i] <= MID_CODE;
                        end
                    end
                end

                SEARCH: begin
                    if (wait_count != 10'd0) begin
                        wait_count <= wait_count - 10'd1;
                    end else begin
                        wait_count <= SETTLE_WAIT;
                        if (bit_index != 3'd0) begin
                            code[index] <= kept | (trial_bit >> 1);
                            bit_index <= bit_index - 3'd1;
                        end else if (index != 2'd2) begin
                            code[index] <= kept;
                            index <= index + 2'd1;
                            sel <= index + 2'd2;
                            bit_index <= 3'd5;
                        end else if (!chop) begin
                            // chop-low search over, same search with chop high
                            low_sum[0] <= {code[0], 1'b0};
                            low_sum[1] <= {code[1], 1'b0};
                            low_sum[2] <= {kept, 1'b0};
                            for (int i = 0; i < 3; i++)
                                code[i] <= MID_CODE;
                            chop <= 1'b1;
                            index <= 2'd0;
                            sel <= 2'd1;
                            bit_index <= 3'd5;
                        end else begin
                            // both searches over, track from their mean
                            code[0] <= mean_code(low_sum[0], {code[0], 1'b0});
                            code[1] <= mean_code(low_sum[1], {code[1], 1'b0});
                            code[2] <= mean_code(low_sum[2], {kept, 1'b0});
                            pass_start[0] <= mean_code(low_sum[0], {code[0], 1'b0});
                            pass_start[1] <= mean_code(low_sum[1], {code[1], 1'b0});
                            pass_start[2] <= mean_code(low_sum[2], {kept, 1'b0});
                            state <= TRACK;
                            chop <= 1'b0;
                            index <= 2'd0;
                            sel <= 2'd1;
                            round <= 5'd0;
                        end
                    end
                end

                TRACK: begin
                    if (wait_count != 10'd0) begin
                        wait_count <= wait_count - 10'd1;
                    end else begin
                        wait_count <= SETTLE_WAIT;
                        code[index] <= stepped_code;
                        previous[index] <= code[index];
                        reversals[index] <= reversals_next;
                        last_down[index] <= late;
                        stepped[index] <= 1'b1;

                        if (index != 2'd2) begin
                            index <= index + 2'd1;
                            sel <= index + 2'd2;
                        end else if (!all_reversed && round != MAX_ROUNDS - 5'd1) begin
                            index <= 2'd0;
                            sel <= 2'd1;
                            round <= round + 5'd1;
                        end else if (any_short || any_at_limit) begin
                            // freeze where the pass stopped
                            state <= FROZEN;
                            fail <= 1'b1;
                            done <= 1'b0;
                            sel <= 2'd0;
                        end else if (!chop) begin
                            // chop-low pass over, repeat from the same start with chop high
                            for (int i = 0; i < 3; i++) begin
                                low_sum[i] <= final_sum[i];
                                code[i] <= pass_start[i];
                                reversals[i] <= 2'd0;
                                stepped[i] <= 1'b0;
                            end
                            chop <= 1'b1;
                            index <= 2'd0;
                            sel <= 2'd1;
                            round <= 5'd0;
                        end else begin
                            for (int i = 0; i < 3; i++)
                                code[i] <= mean_code(low_sum[i], final_sum[i]);
                            state <= SETTLED;
                            done <= 1'b1;
                            chop <= 1'b0;
                            sel <= 2'd0;
                        end
                    end
                end

                SETTLED: begin
                    if (background) begin
                        state <= BACKGROUND;
                        wait_count <= BACKGROUND_WAIT;
                        index <= 2'd0;
                        sel <= 2'd1;
                        chop <= 1'b0;
                        for (int i = 0; i < 3; i++)
                            votes[i] <= 3'd0;
                    end
                end

                BACKGROUND: begin
                    if (!background) begin
                        state <= SETTLED;
                        sel <= 2'd0;
                        chop <= 1'b0;
                    end else if (wait_count != 10'd0) begin
                        wait_count <= wait_count - 10'd1;
                    end else begin
                        wait_count <= BACKGROUND_WAIT;
                        code[index] <= voted_code;
                        votes[index] <= vote_up || vote_down ? 3'd0 : votes_next;

                        if (!chop) begin
                            chop <= 1'b1;
                        end else begin
                            chop <= 1'b0;
                            index <= index == 2'd2 ? 2'd0 : index + 2'd1;
                            sel <= index == 2'd2 ? 2'd1 : index + 2'd2;
                        end

                        // In ready the limits are the only failure, since a code
                        // that holds still in its dead band is a good result.
                        if (voted_code == 6'd0 || voted_code == 6'd63) begin
                            state <= FROZEN;
                            fail <= 1'b1;
                            done <= 1'b0;
                            sel <= 2'd0;
                            chop <= 1'b0;
                        end
                    end
                end

                default: begin
                    sel <= 2'd0;
                end
            endcase
        end
    end

endmodule
