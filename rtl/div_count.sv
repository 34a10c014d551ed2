// Divider edge count, crossed into the logic clock as Gray code
module div_count (
    input  logic       div,
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] stage,
    output logic [7:0] count,
    output logic [3:0] stage_sync
);

    // divider domain
    logic [7:0] binary;
    logic [7:0] binary_next;
    logic [7:0] gray;
    assign binary_next = binary + 8'd1;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            binary <= 8'd0;
            gray <= 8'd0;
        end else begin
            binary <= binary_next;
            gray <= binary_next ^ (binary_next >> 1);
        end
    end

    // Only the registered Gray word crosses, so a sample taken while it moves is
    // either the old or the new count. The stage outputs are read only while the
    // divider is stopped and go through the same two flops.
    logic [7:0] gray_meta;
    logic [7:0] gray_sync;
    logic [3:0] stage_meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 8'd0;
            gray_sync <= 8'd0;
            stage_meta <= 4'd0;
            stage_sync <= 4'd0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            stage_meta <= stage;
            stage_sync <= stage_meta;
        end
    end

    // back to binary
    always_comb begin
        for (int i = 0; i < 8; i++)
            count[i] = ^(gray_sync >> i);
    end

endmodule
