// Start-up, calibration and lock control of the clock generator, clocked at ref / 2.
// After reset the sequencer waits for the bias, presets vctrl to vmid with the pump
// off, searches the oscillator band on the fine count and then tracks with the pump
// on while the quadrature trim runs. It reports ready once lock is qualified and the
// trim has settled, and falls back to preset on a loss of lock. With warm high at
// reset release it takes band and trims from the *_in pins and goes straight to
// tracking.
module ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       warm,
    input  logic       div,
    input  logic [3:0] stage,
    input  logic       wide,
    input  logic       cmp,
    input  logic [4:0] band_in,
    input  logic [5:0] trq_in,
    input  logic [5:0] trib_in,
    input  logic [5:0] trqb_in,
    input  logic [2:0] addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic       we,
    output logic [7:0] rdata,
    output logic       pd,
    output logic       en,
    output logic       preset,
    output logic       cnt_en,
    output logic [4:0] band,
    output logic [5:0] trq,
    output logic [5:0] trib,
    output logic [5:0] trqb,
    output logic [1:0] sel,
    output logic       chop,
    output logic       ready,
    output logic       cal_fail,
    output logic       trim_fail
);

    localparam logic [6:0] BIAS_CYCLES = 7'd48;
    localparam logic [6:0] PRESET_CYCLES = 7'd32;
    localparam logic [6:0] QUIET_CYCLES = 7'd2;

    localparam logic [2:0] START = 3'd0;
    localparam logic [2:0] BIAS = 3'd1;
    localparam logic [2:0] PRESET = 3'd2;
    localparam logic [2:0] SEARCH = 3'd3;
    localparam logic [2:0] QUIET = 3'd4;
    localparam logic [2:0] TRACK = 3'd5;
    localparam logic [2:0] READY = 3'd6;
    localparam logic [2:0] HALT = 3'd7;

    // register block
    localparam logic [2:0] REG_CONTROL = 3'd0;
    localparam logic [2:0] REG_BAND = 3'd1;
    localparam logic [2:0] REG_TRQ = 3'd2;
    localparam logic [2:0] REG_TRIB = 3'd3;
    localparam logic [2:0] REG_TRQB = 3'd4;
    localparam logic [2:0] REG_STATUS = 3'd5;
    localparam logic [2:0] REG_COUNT_LOW = 3'd6;
    localparam logic [2:0] REG_COUNT_HIGH = 3'd7;

    logic       band_override;
    logic       trim_override;
    logic       restart;
    logic [4:0] band_reg;
    logic [5:0] trq_reg;
    logic [5:0] trib_reg;
    logic [5:0] trqb_reg;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band_override <= 1'b0;
            trim_override <= 1'b0;
            restart <= 1'b0;
            band_reg <= 5'd16;
            trq_reg <= 6'd32;
            trib_reg <= 6'd32;
            trqb_reg <= 6'd32;
        end else begin
            restart <= 1'b0;
            if (we) begin
                case (addr)
                    REG_CONTROL: begin
                        band_override <= wdata[0];
                        trim_override <= wdata[1];
                        restart <= wdata[2];
                    end
                    REG_BAND: band_reg <= wdata[4:0];
                    REG_TRQ: trq_reg <= wdata[5:0];
                    REG_TRIB: trib_reg <= wdata[5:0];
                    REG_TRQB: trqb_reg <= wdata[5:0];
                    default: ;
                endcase
            end
        end
    end

    // divider count crossing
    logic [7:0] div_count;
    logic [3:0] stage_sync;

    div_count crossing (
        .div(div),
        .clk(clk),
        .rst_n(rst_n),
        .stage(stage),
        .count(div_count),
        .stage_sync(stage_sync)
    );

    // sequencer state
    logic [2:0] state;

    // In reset and START, warm high puts the stored codes on the pins with the bias
    // on, the pump off and the divider running, so the analog part holds its state
    // until the first clock after release takes the codes in.
    logic stored;
    assign stored = state == START && warm;

    // band search
    logic        search_cnt_en;
    logic [4:0]  search_band;
    logic        search_done;
    logic        search_fail;
    logic [11:0] last_count;

    band_search search (
        .clk(clk),
        .rst_n(rst_n),
        .run(state == SEARCH),
        .load(stored),
        .band_in(band_in),
        .div_count(div_count),
        .stage(stage_sync),
        .cnt_en(search_cnt_en),
        .band(search_band),
        .done(search_done),
        .fail(search_fail),
        .last_count(last_count)
    );

    // lock detection
    logic locked;
    logic lost;
    logic tracking;
    assign tracking = state == TRACK || state == READY;

    lock_detect lock (
        .clk(clk),
        .rst_n(rst_n),
        .run(tracking),
        .wide(wide),
        .div_count(div_count),
        .locked(locked),
        .lost(lost)
    );

    // quadrature trim
    logic [5:0] trim_q;
    logic [5:0] trim_ib;
    logic [5:0] trim_qb;
    logic       trim_done;
    logic       trim_failed;

    qtrim trim (
        .clk(clk),
        .rst_n(rst_n),
        .start(tracking && !trim_override),
        .load(stored),
        .trq_in(trq_in),
        .trib_in(trib_in),
        .trqb_in(trqb_in),
        .background(state == READY),
        .cmp(cmp),
        .sel(sel),
        .chop(chop),
        .trq(trim_q),
        .trib(trim_ib),
        .trqb(trim_qb),
        .done(trim_done),
        .fail(trim_failed)
    );

    // sequencer
    logic       pd_reg;
    logic       preset_reg;
    logic [2:0] next_state;
    logic [6:0] timer;
    logic       trim_ok;
    assign trim_ok = trim_override || (trim_done && !trim_failed);

    always_comb begin
        next_state = state;
        case (state)
            START: next_state = warm ? QUIET : BIAS;
            BIAS: if (timer == 7'd0) next_state = PRESET;
            PRESET: if (timer == 7'd0) next_state = band_override ? QUIET : SEARCH;
            SEARCH: if (search_done) next_state = search_fail ? HALT : QUIET;
            QUIET: if (timer == 7'd0) next_state = TRACK;
            TRACK: begin
                if (lost)
                    next_state = PRESET;
                else if (locked && trim_ok)
                    next_state = READY;
            end
            READY: begin
                if (lost)
                    next_state = PRESET;
                else if (!locked || !trim_ok)
                    next_state = TRACK;
            end
            default: ;
        endcase
        if (restart && state != START)
            next_state = PRESET;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= START;
            timer <= 7'd0;
            pd_reg <= 1'b1;
            en <= 1'b0;
            preset_reg <= 1'b1;
            ready <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            state <= next_state;

            if (next_state != state) begin
                case (next_state)
                    BIAS: timer <= BIAS_CYCLES - 7'd1;
                    PRESET: timer <= PRESET_CYCLES - 7'd1;
                    QUIET: timer <= QUIET_CYCLES - 7'd1;
                    default: timer <= 7'd0;
                endcase
            end else if (timer != 7'd0) begin
                timer <= timer - 7'd1;
            end

            pd_reg <= next_state == START;
            preset_reg <= next_state != QUIET && next_state != TRACK && next_state != READY;
            en <= next_state == TRACK || next_state == READY;
            ready <= next_state == READY;

            if (next_state == HALT)
                cal_fail <= 1'b1;
            else if (next_state == PRESET)
                cal_fail <= 1'b0;
        end
    end

    // The divider runs whenever the search is not holding it, so that the lock
    // detector and the pfd see it from the first quiet cycle.
    assign cnt_en = state == SEARCH ? search_cnt_en :
                    (stored || state == QUIET || state == TRACK || state == READY);

    // outputs with their overrides
    assign pd = pd_reg && !stored;
    assign preset = preset_reg && !stored;
    assign band = band_override ? band_reg : stored ? band_in : search_band;
    assign trq = trim_override ? trq_reg : stored ? trq_in : trim_q;
    assign trib = trim_override ? trib_reg : stored ? trib_in : trim_ib;
    assign trqb = trim_override ? trqb_reg : stored ? trqb_in : trim_qb;
    assign trim_fail = trim_failed;

    // read back
    always_comb begin
        case (addr)
            REG_CONTROL: rdata = {6'd0, trim_override, band_override};
            REG_BAND: rdata = {3'd0, band_reg};
            REG_TRQ: rdata = {2'd0, trq_reg};
            REG_TRIB: rdata = {2'd0, trib_reg};
            REG_TRQB: rdata = {2'd0, trqb_reg};
            REG_STATUS: rdata = {state, trim_done, trim_failed, cal_fail, locked, ready};
            REG_COUNT_LOW: rdata = last_count[7:0];
            REG_COUNT_HIGH: rdata = {4'd0, last_count[11:8]};
            default: rdata = 8'd0;
        endcase
    end

endmodule
