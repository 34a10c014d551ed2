// Oscillator band search on the fine count of the stopped divider.
// Each window opens cnt_en for 64 reference cycles, stops the divider and reads the
// divider count and the four stage outputs while they are still, so one count is one
// ck_i cycle (6.25 MHz at the oscillator) and 1024 is the target. Five windows set
// the band bits from the top, a higher code being a lower frequency, and a sixth
// measures the neighbour that was not measured so that the nearer of the two is kept.
module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        load,
    input  logic [4:0]  band_in,
    input  logic [7:0]  div_count,
    input  logic [3:0]  stage,
    output logic        cnt_en,
    output logic [4:0]  band,
    output logic        done,
    output logic        fail,
    output logic [11:0] last_count
);

    localparam logic [11:0] TARGET = 12'd1024;
    localparam logic [5:0] OPEN_CYCLES = 6'd32;
    localparam logic [5:0] STILL_CYCLES = 6'd4;

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] OPEN = 3'd2;
    localparam logic [2:0] STILL = 3'd3;
    localparam logic [2:0] FINISHED = 3'd4;

    logic [2:0]  state;
    logic [5:0]  timer;
    logic [2:0]  bit_index;
    logic        neighbour;
    logic [4:0]  result;
    logic [11:0] result_count;
    logic        result_measured;
    logic [7:0]  count_before;
    logic [3:0]  stage_before;

    // fine count of the window just closed
    // The stage outputs count down, so the stage difference is added with its sign.
    // Taking it mod 16 would count a divider edge twice whenever the window ends on a
    // higher stage value than it began.
    logic [7:0]  div_edges;
    logic [11:0] count;
    assign div_edges = div_count - count_before;
    assign count = {div_edges, 4'd0} + {8'd0, stage_before} - {8'd0, stage};

    logic fast;
    assign fast = count > TARGET;

    // the nearer of band result (fast) and result + 1 (not fast)
    function automatic logic [4:0] nearer(input logic [4:0] low_code, input logic [11:0] low_count,
                                          input logic [11:0] high_count);
        if (low_count - TARGET <= TARGET - high_count)
            return low_code;
        return low_code + 5'd1;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= 6'd0;
            bit_index <= 3'd4;
            neighbour <= 1'b0;
            result <= 5'd0;
            result_count <= 12'd0;
            result_measured <= 1'b0;
            count_before <= 8'd0;
            stage_before <= 4'd0;
            cnt_en <= 1'b0;
            band <= 5'd16;
            done <= 1'b0;
            fail <= 1'b0;
            last_count <= 12'd0;
        end else if (load) begin
            band <= band_in;
        end else if (!run) begin
            state <= IDLE;
            cnt_en <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state <= SETTLE;
                    timer <= STILL_CYCLES - 6'd1;
                    cnt_en <= 1'b0;
                    fail <= 1'b0;
                    bit_index <= 3'd4;
                    neighbour <= 1'b0;
                    result <= 5'd0;
                    result_measured <= 1'b0;
                    band <= 5'd16;
                end

                SETTLE: begin
                    if (timer != 6'd0) begin
                        timer <= timer - 6'd1;
                    end else begin
                        count_before <= div_count;
                        stage_before <= stage;
                        cnt_en <= 1'b1;
                        timer <= OPEN_CYCLES - 6'd1;
                        state <= OPEN;
                    end
                end

                OPEN: begin
                    if (timer != 6'd0) begin
                        timer <= timer - 6'd1;
                    end else begin
                        cnt_en <= 1'b0;
                        timer <= STILL_CYCLES - 6'd1;
                        state <= STILL;
                    end
                end

                STILL: begin
                    if (timer != 6'd0) begin
                        timer <= timer - 6'd1;
                    end else begin
                        last_count <= count;
                        count_before <= div_count;
                        stage_before <= stage;
                        cnt_en <= 1'b1;
                        timer <= OPEN_CYCLES - 6'd1;
                        state <= OPEN;

                        if (count == 12'd0) begin
                            // dead oscillator or divider
                            fail <= 1'b1;
                            done <= 1'b1;
                            cnt_en <= 1'b0;
                            state <= FINISHED;
                        end else if (neighbour) begin
                            cnt_en <= 1'b0;
                            done <= 1'b1;
                            state <= FINISHED;
                            if (result_measured) begin
                                band <= nearer(result, result_count, count);
                            end else if (fast) begin
                                band <= nearer(5'd0, count, result_count);
                            end else begin
                                // even band 0 is too slow
                                band <= 5'd0;
                                fail <= count < TARGET;
                            end
                        end else begin
                            if (fast) begin
                                result <= band;
                                result_count <= count;
                                result_measured <= 1'b1;
                            end

                            if (bit_index != 3'd0) begin
                                bit_index <= bit_index - 3'd1;
                                band <= (fast ? band : result) | (5'd1 << (bit_index - 3'd1));
                            end else if (fast && band == 5'd31) begin
                                // even the lowest band is too fast
                                fail <= 1'b1;
                                done <= 1'b1;
                                cnt_en <= 1'b0;
                                state <= FINISHED;
                            end else if (fast) begin
                                neighbour <= 1'b1;
                                band <= band + 5'd1;
                            end else if (result_measured) begin
                                // the last trial was result + 1, so both counts are known
                                band <= nearer(result, result_count, count);
                                done <= 1'b1;
                                cnt_en <= 1'b0;
                                state <= FINISHED;
                            end else begin
                                // nothing was fast, band 0 is still to be measured
                                neighbour <= 1'b1;
                                result_count <= count;
                                band <= 5'd0;
                            end
                        end
                    end
                end

                default: begin
                    cnt_en <= 1'b0;
                end
            endcase
        end
    end

endmodule
