// Self-checking testbench of ctrl around a behavioural model of the analog part
`timescale 1ps/1ps

module logic_tb;

    // logic under test
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       warm = 1'b0;
    logic       div = 1'b0;
    logic [3:0] stage = 4'd15;
    logic       wide = 1'b0;
    logic       cmp = 1'b0;
    logic [4:0] band_in = 5'd16;
    logic [5:0] trq_in = 6'd32;
    logic [5:0] trib_in = 6'd32;
    logic [5:0] trqb_in = 6'd32;
    logic [2:0] addr = 3'd0;
    logic [7:0] wdata = 8'd0;
    logic       we = 1'b0;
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

    ctrl dut (
        .clk(clk), .rst_n(rst_n), .warm(warm), .div(div), .stage(stage), .wide(wide),
        .cmp(cmp), .band_in(band_in), .trq_in(trq_in), .trib_in(trib_in), .trqb_in(trqb_in),
        .addr(addr), .wdata(wdata), .we(we), .rdata(rdata), .pd(pd), .en(en),
        .preset(preset), .cnt_en(cnt_en), .band(band), .trq(trq), .trib(trib), .trqb(trqb),
        .sel(sel), .chop(chop), .ready(ready), .cal_fail(cal_fail), .trim_fail(trim_fail)
    );

    // sequencer states, as ctrl encodes them
    localparam int BIAS = 1;
    localparam int PRESET = 2;
    localparam int SEARCH = 3;
    localparam int QUIET = 4;
    localparam int TRACK = 5;
    localparam int READY = 6;
    localparam int HALT = 7;

    // plant settings, set by each case
    real    ref_mhz;
    real    bank_shift_hz;
    real    kvco_hz;
    bit     osc_dead;
    real    mismatch_q;
    real    mismatch_ib;
    real    mismatch_qb;
    real    offset_low_deg;
    real    offset_high_deg;
    int     stuck_cmp;
    real    start_count;
    real    start_vctrl;

    // fixed plant figures
    real    icp = 400e-6;
    real    r_filter = 11.4e3;
    real    c_vctrl = 18.3e-12;
    real    vmid = 0.6;
    real    v_low = 0.3;
    real    v_high = 0.9;
    real    deg_per_code = 0.24;

    // Background tracking holds each lateness between the two chop offsets, here +d and
    // -d. The tracking case drifts the latenesses of q, ib and qb at rates 2, -2 and 1,
    // which ends with q and qb held at +d and ib at -d (every spacing d off 90 deg) and on
    // the way puts the q to ib spacing 1.25d off. Each code can sit one step and its lag
    // (0.06 deg of drift over the two rounds a step takes) past that, and a spacing spans
    // two codes. A pass on one chop balances all three at +d or -d, 3d off at the ends.
    real    tracking_offset_deg = 0.4;
    real    tracking_bound_deg = 1.25 * 0.4 + 2.0 * (0.24 + 0.06);

    // reference and logic clock
    logic   ref_clk = 1'b0;
    int     half_ps = 2500;
    real    period_ps = 5000.0;

    initial forever begin
        #(half_ps) ref_clk = ~ref_clk;
    end

    always @(posedge ref_clk)
        clk <= ~clk;

    // oscillator bank at vmid, steps of 39 MHz at band 0 down to 32 MHz at band 31
    function automatic real band_hz(input int code);
        real f;
        f = 6.99e9;
        for (int j = 0; j < code; j++)
            f = f - (39.0e6 - 7.0e6 * j / 30.0);
        return f;
    endfunction

    function automatic real band_step_hz(input int code);
        int j;
        j = code > 30 ? 30 : code;
        return 39.0e6 - 7.0e6 * j / 30.0;
    endfunction

    function automatic real clamp(input real v, input real low, input real high);
        if (v < low)
            return low;
        if (v > high)
            return high;
        return v;
    endfunction

    // bank frequencies as a table, since the plant reads one on every reference edge
    real    bank_hz [0:31];

    initial
        for (int code = 0; code < 32; code++)
            bank_hz[code] = band_hz(code);

    function automatic real osc_hz(input int code, input real v);
        if (osc_dead)
            return 0.0;
        return bank_hz[code] + bank_shift_hz + kvco_hz * (v - vmid);
    endfunction

    function automatic int nearest_band(input real target);
        int best;
        best = 0;
        for (int code = 1; code < 32; code++)
            if ((band_hz(code) + bank_shift_hz - target) ** 2 < (band_hz(best) + bank_shift_hz - target) ** 2)
                best = code;
        return best;
    endfunction

    // loop state
    real    vc;
    real    vctrl;
    real    count;           // gated ck_i edges
    real    pfd_phase;       // reference minus divider phase, reference cycles
    real    osc_now;

    // Divider edges are placed inside the reference period from the count, so the
    // Gray counter and its synchroniser see them at their true times. They go through
    // a queue, which both Icarus and Verilator play back in order.
    real    edge_time [0:63];
    logic   edge_level [0:63];
    int     edge_head = 0;
    int     edge_tail = 0;

    task automatic place_div_edge(input logic level, input real delay_ps);
        edge_time[edge_tail] = $realtime + delay_ps;
        edge_level[edge_tail] = level;
        edge_tail = (edge_tail + 1) % 64;
    endtask

    initial forever begin
        wait (edge_head != edge_tail);
        if (edge_time[edge_head] > $realtime)
            #(edge_time[edge_head] - $realtime);
        div = edge_level[edge_head];
        edge_head = (edge_head + 1) % 64;
    end

    function automatic logic [3:0] stage_of(input real n);
        int whole;
        whole = $rtoi(n);
        return 4'(15 - (whole % 16));
    endfunction

    always @(posedge ref_clk) begin : plant
        real period_s;
        real on_time;
        real advance;
        real first;
        int  step;
        logic gate;

        period_s = period_ps * 1e-12;
        gate = cnt_en;

        // pump and filter
        if (preset)
            vc = vmid;
        vctrl = clamp(vc, v_low, v_high);
        on_time = en ? pfd_phase * period_s : 0.0;

        // The pump loses its current at the ends of the vctrl window, which also
        // takes away the resistor's kick there.
        if ((on_time > 0.0 && vc >= v_high) || (on_time < 0.0 && vc <= v_low))
            on_time = 0.0;
        wide = pfd_phase * period_s > 1e-9 || pfd_phase * period_s < -1e-9;
        if (on_time != 0.0)
            vc = clamp(vc + icp * on_time / c_vctrl, v_low, v_high);

        // oscillator and divider over the coming period
        osc_now = osc_hz(band, vctrl);
        advance = 0.0;
        if (gate && !osc_dead)
            advance = (osc_now * period_s + kvco_hz * icp * r_filter * on_time) / 2.0;
        if (advance < 0.0)
            advance = 0.0;
        stage = stage_of(count);
        if (advance > 0.0) begin
            first = $floor(count / 8.0) + 1.0;
            for (step = $rtoi(first); step * 8.0 <= count + advance; step++)
                place_div_edge(step % 2 == 0, clamp((step * 8.0 - count) / advance * period_ps,
                                                    1.0, period_ps - 1.0));
        end
        count = count + advance;

        // The pfd drops a cycle when an edge arrives while it is already pumping.
        pfd_phase = pfd_phase + 1.0 - advance / 16.0;
        while (pfd_phase >= 1.0)
            pfd_phase = pfd_phase - 1.0;
        while (pfd_phase <= -1.0)
            pfd_phase = pfd_phase + 1.0;
    end

    // quadrature plant and detector
    real error_q;
    real error_ib;
    real error_qb;

    task automatic phase_errors();
        error_q = mismatch_q + deg_per_code * (real'(trq) - 32.0);
        error_ib = mismatch_ib + deg_per_code * (real'(trib) - 32.0);
        error_qb = mismatch_qb + deg_per_code * (real'(trqb) - 32.0);
    endtask

    function automatic real quad_error_deg();
        real worst;
        worst = error_q < 0.0 ? -error_q : error_q;
        if (error_ib - error_q > worst)
            worst = error_ib - error_q;
        if (error_q - error_ib > worst)
            worst = error_q - error_ib;
        if (error_qb - error_ib > worst)
            worst = error_qb - error_ib;
        if (error_ib - error_qb > worst)
            worst = error_ib - error_qb;
        if (error_qb > worst)
            worst = error_qb;
        if (-error_qb > worst)
            worst = -error_qb;
        return worst;
    endfunction

    // B lateness in degrees: half of (A->B minus B->C)
    function automatic real lateness(input logic [1:0] select);
        case (select)
            2'd2: return (2.0 * error_ib - error_q - error_qb) / 2.0;
            2'd3: return (2.0 * error_qb - error_ib) / 2.0;
            default: return (2.0 * error_q - error_ib) / 2.0;
        endcase
    endfunction

    // Each logic period is one integration window. Its decision reaches cmp just
    // after the next edge, and a window that saw a change gives a random answer.
    logic [20:0] window_settings = 21'd0;
    logic        window_result = 1'b0;
    integer      seed = 12345;

    always @(posedge clk) begin : detector
        logic [20:0] settings;
        logic        late;
        logic        result;
        settings = {sel, chop, trq, trib, trqb};
        phase_errors();
        late = lateness(sel) > (chop ? offset_high_deg : offset_low_deg);
        result = late ^ chop;
        if (settings != window_settings)
            result = $random(seed);
        window_settings = settings;
        #1000;
        cmp = stuck_cmp >= 0 ? stuck_cmp[0] : window_result;
        window_result = result;
    end

    // case bookkeeping
    int    cases = 0;
    int    failures = 0;
    int    case_failures;
    string case_name;
    string case_notes;
    real   released_at;
    int    ready_rises = 0;

    always @(posedge ready)
        ready_rises = ready_rises + 1;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            case_failures = case_failures + 1;
            $display("  %s: %s", case_name, what);
        end
    endtask

    task automatic note(input string text);
        if (case_notes.len() == 0)
            case_notes = text;
        else
            case_notes = {case_notes, ", ", text};
    endtask

    task automatic set_reference(input real mhz);
        half_ps = $rtoi(1.0e6 / mhz / 2.0 + 0.5);
        period_ps = 2.0 * half_ps;
        ref_mhz = 1.0e6 / period_ps;
    endtask

    task automatic defaults();
        set_reference(200.0);
        bank_shift_hz = 0.0;
        kvco_hz = 150e6;
        osc_dead = 1'b0;
        mismatch_q = 2.5;
        mismatch_ib = -1.8;
        mismatch_qb = 3.6;
        offset_low_deg = 0.15;
        offset_high_deg = -0.05;
        stuck_cmp = -1;
        start_count = 5.3;
        start_vctrl = 0.6;
        warm = 1'b0;
        band_in = 5'd16;
        trq_in = 6'd32;
        trib_in = 6'd32;
        trqb_in = 6'd32;
        we = 1'b0;
        addr = 3'd0;
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_notes = "";
        case_failures = 0;
        defaults();
    endtask

    task automatic end_case();
        cases = cases + 1;
        failures = failures + case_failures;
        if (case_failures == 0)
            $display("PASS %s: %s", case_name, case_notes);
        else if (case_notes.len() == 0)
            $display("MISS %s: %0d checks failed", case_name, case_failures);
        else
            $display("MISS %s: %0d checks failed, %s", case_name, case_failures, case_notes);
    endtask

    // reset the loop state and the logic, and release at a point between clock edges
    task automatic power_up();
        rst_n = 1'b0;
        ready_rises = 0;

        // let divider edges still queued from the last run land first
        #(10000);
        vc = start_vctrl;
        vctrl = start_vctrl;
        count = start_count;
        pfd_phase = 0.37;
        stage = stage_of(count);
        div = stage[3];
        #(10000);
        @(negedge clk);
        rst_n = 1'b1;
        released_at = $realtime;
    endtask

    function automatic real since_release_us();
        return ($realtime - released_at) * 1e-6;
    endfunction

    task automatic wait_state(input int state, input real limit_us, output bit reached);
        reached = 1'b0;
        while (!reached && since_release_us() < limit_us) begin
            @(posedge clk);
            reached = dut.state == 3'(state);
        end
    endtask

    task automatic wait_ready(input real limit_us, output bit reached);
        reached = 1'b0;
        while (!reached && since_release_us() < limit_us) begin
            @(posedge clk);
            reached = ready;
        end
    endtask

    task automatic run_for(input real time_us);
        #(time_us * 1e6);
    endtask

    task automatic write_register(input logic [2:0] where, input logic [7:0] value);
        @(negedge clk);
        addr = where;
        wdata = value;
        we = 1'b1;
        @(negedge clk);
        we = 1'b0;
        addr = 3'd0;
    endtask

    task automatic read_register(input logic [2:0] where, output logic [7:0] value);
        @(negedge clk);
        addr = where;
        #1000;
        value = rdata;
        addr = 3'd0;
    endtask

    // band accepted by the search: within half its step and one count of the target
    function automatic bit band_good(input int code, input real target);
        real miss;
        miss = band_hz(code) + bank_shift_hz - target;
        if (miss < 0.0)
            miss = -miss;
        return miss <= 0.5 * band_step_hz(code) + 6.25e6;
    endfunction

    // checks common to a settled loop
    task automatic check_settled(input string where);
        real target;
        target = 32.0 * ref_mhz * 1e6;
        phase_errors();
        check(band_good(band, target), $sformatf("%s band %0d is %.1f MHz from the target", where,
              band, (band_hz(band) + bank_shift_hz - target) / 1e6));
        check(quad_error_deg() <= 0.6, $sformatf("%s quadrature error %.2f deg", where,
              quad_error_deg()));
        check(vctrl > v_low + 0.01 && vctrl < v_high - 0.01, $sformatf("%s vctrl %.3f V at a rail",
              where, vctrl));
        check(!cal_fail && !trim_fail, $sformatf("%s cal_fail %0b trim_fail %0b", where, cal_fail,
              trim_fail));
    endtask

    // cold start to ready, then holding lock
    task automatic case_cold_lock(input real mhz);
        bit   reached;
        int   rises;
        real  lock_us;
        begin_case($sformatf("lock_%0d", $rtoi(mhz)));
        set_reference(mhz);
        power_up();
        wait_ready(20.0, reached);
        lock_us = since_release_us();
        check(reached, "ready not asserted within 20 us");
        if (reached) begin
            note($sformatf("ready after %.2f us, band %0d", lock_us, band));
            check_settled("at ready:");
            rises = ready_rises;
            run_for(5.0);
            check(ready && ready_rises == rises, "lock lost within 5 us of ready");
            check_settled("5 us later:");
            note($sformatf("quadrature error %.2f deg, vctrl %.3f V", quad_error_deg(), vctrl));
        end
        end_case();
    endtask

    // band search with the target 2.4 to 3 bands from band 16, eight start phases
    task automatic case_band_search();
        bit   reached;
        real  offsets [0:3];
        real  target;
        int   runs;
        int   wrong;
        offsets[0] = -3.0;
        offsets[1] = -2.4;
        offsets[2] = 2.4;
        offsets[3] = 3.0;
        begin_case("band_search");
        runs = 0;
        wrong = 0;
        for (int k = 0; k < 4; k++) begin
            for (int phase = 0; phase < 8; phase++) begin
                defaults();
                set_reference((band_hz(16) - offsets[k] * band_step_hz(16)) / 32.0 / 1e6);
                start_count = 16.0 * phase / 8.0 + 0.21;
                power_up();
                wait_state(QUIET, 4.0, reached);
                target = 32.0 * ref_mhz * 1e6;
                runs = runs + 1;
                if (!reached || !band_good(band, target) || cal_fail) begin
                    wrong = wrong + 1;
                    check(1'b0, $sformatf("target %.3f GHz, phase %0d: band %0d, nearest %0d%s",
                          target / 1e9, phase, band, nearest_band(target),
                          reached ? "" : ", search not finished in 4 us"));
                end
            end
        end
        note($sformatf("%0d of %0d searches on a good band", runs - wrong, runs));
        end_case();
    endtask

    // warm start from stored codes, pump on after two quiet logic cycles
    task automatic case_warm_start();
        bit   reached;
        bit   stopped;
        bit   moved;
        real  target;
        int   code;
        begin_case("warm_start");
        target = 32.0 * ref_mhz * 1e6;
        code = nearest_band(target);
        warm = 1'b1;
        band_in = 5'(code);
        trq_in = 6'($rtoi(32.0 - mismatch_q / deg_per_code + 0.5));
        trib_in = 6'($rtoi(32.0 - mismatch_ib / deg_per_code + 0.5));
        trqb_in = 6'($rtoi(32.0 - mismatch_qb / deg_per_code + 0.5));
        start_vctrl = vmid + (target - band_hz(code)) / kvco_hz;
        power_up();
        check(!pd && !preset && !en && cnt_en && band == 5'(code) && trq == trq_in,
              "stored codes, bias, preset, pump or divider wrong in reset");
        @(posedge clk);
        #1000;
        check(!pd && !preset && !en && cnt_en, "first cycle: bias, preset, pump or divider wrong");
        check(band == 5'(code) && trq == trq_in && trib == trib_in && trqb == trqb_in,
              "codes not taken from the pins");
        @(posedge clk);
        #1000;
        check(!en, "pump on before the second quiet cycle ended");
        @(posedge clk);
        #1000;
        check(en, "pump not on after two quiet cycles");
        stopped = 1'b0;
        moved = 1'b0;
        reached = 1'b0;
        while (!reached && since_release_us() < 10.0) begin
            @(posedge clk);
            stopped = stopped | !cnt_en | preset;
            moved = moved | (band != 5'(code));
            reached = ready;
        end
        check(reached, "ready not asserted within 10 us");
        check(!stopped, "divider stopped or vctrl preset after a warm start");
        check(!moved, "band moved after a warm start");
        if (reached) begin
            note($sformatf("ready after %.2f us", since_release_us()));
            check_settled("at ready:");
        end
        end_case();
    endtask

    // calibration that cannot succeed: cal_fail, no lock, no hang, cleared by a restart
    task automatic case_cal_fail(input string name, input int how);
        bit   reached;
        real  target;
        begin_case(name);
        target = 32.0 * ref_mhz * 1e6;
        if (how == 0)
            osc_dead = 1'b1;
        else if (how > 0)
            bank_shift_hz = target - how * 1e6 - kvco_hz * (v_high - vmid) - band_hz(0);
        else
            bank_shift_hz = target - how * 1e6 + kvco_hz * (vmid - v_low) - band_hz(31);
        power_up();
        reached = 1'b0;
        while (!cal_fail && since_release_us() < 5.0)
            @(posedge clk);
        check(cal_fail, "cal_fail not set within 5 us");
        if (cal_fail)
            note($sformatf("cal_fail after %.2f us, band %0d", since_release_us(), band));
        while (!ready && since_release_us() < 20.0)
            @(posedge clk);
        check(!ready, "ready asserted");
        check(cal_fail && !en && !cnt_en && dut.state == 3'(HALT),
              "not halted with the pump off and the divider stopped");

        // fault removed, then a restart through the control register
        bank_shift_hz = 0.0;
        osc_dead = 1'b0;
        write_register(3'd0, 8'h04);
        released_at = $realtime;
        repeat (2) @(posedge clk);
        #1000;
        check(!cal_fail && dut.state == 3'(PRESET), "cal_fail still set or not in PRESET after the restart");
        wait_ready(20.0, reached);
        check(reached, "ready not asserted within 20 us of the restart");
        if (reached) begin
            note($sformatf("cleared by the restart, ready %.2f us later", since_release_us()));
            check_settled("after the restart:");
        end
        end_case();
    endtask

    // trim that cannot succeed: trim_fail, codes frozen, never ready
    task automatic case_trim_fail(input string name, input bit stuck);
        logic [17:0] frozen;
        begin_case(name);
        if (stuck)
            stuck_cmp = 0;
        else
            mismatch_q = -9.5;
        power_up();
        while (!trim_fail && since_release_us() < 20.0)
            @(posedge clk);
        check(trim_fail, "trim_fail not set within 20 us");
        if (trim_fail) begin
            note($sformatf("trim_fail after %.2f us, codes %0d %0d %0d", since_release_us(), trq,
                 trib, trqb));
            frozen = {trq, trib, trqb};
            run_for(3.0);
            check({trq, trib, trqb} == frozen, "codes moved after trim_fail");
            check(dut.locked, "loop not locked while the trim failed");
        end
        check(!ready && ready_rises == 0, "ready asserted with a failed trim");
        end_case();
    endtask

    // detector offsets for each chop
    task automatic case_detector_offset(input string name, input real low_deg,
                                        input real high_deg);
        bit reached;
        begin_case(name);
        offset_low_deg = low_deg;
        offset_high_deg = high_deg;
        power_up();
        wait_ready(20.0, reached);
        check(reached, "ready not asserted within 20 us");
        if (reached) begin
            check_settled("at ready:");
            note($sformatf("ready after %.2f us, quadrature error %.2f deg, codes %0d %0d %0d",
                 since_release_us(), quad_error_deg(), trq, trib, trqb));
        end
        end_case();
    endtask

    // band override while locked: loss of lock, then a restart relocks
    task automatic case_relock();
        bit   reached;
        int   locked_band;
        real  lost_at;
        begin_case("relock");
        power_up();
        wait_ready(20.0, reached);
        check(reached, "first lock not reached within 20 us");
        if (reached) begin
            locked_band = band;
            write_register(3'd1, 8'(locked_band + 3));
            write_register(3'd0, 8'h01);
            lost_at = $realtime;
            while (ready && ($realtime - lost_at) < 4.0e6)
                @(posedge clk);
            check(!ready, "loss of lock not seen within 4 us of the band override");
            note($sformatf("lock lost %.2f us after the override", ($realtime - lost_at) * 1e-6));
            run_for(10.0);
            check(!ready, "ready asserted on the overridden band");
            write_register(3'd0, 8'h04);
            released_at = $realtime;
            wait_ready(20.0, reached);
            check(reached, "no relock within 20 us of the restart");
            if (reached) begin
                note($sformatf("relocked %.2f us after the restart", since_release_us()));
                check_settled("after relock:");
            end
        end
        end_case();
    endtask

    // register overrides and read back while locked
    task automatic case_registers();
        bit          reached;
        logic [7:0]  value;
        logic [11:0] last;
        begin_case("registers");
        power_up();
        wait_ready(20.0, reached);
        check(reached, "ready not asserted within 20 us");
        if (reached) begin
            read_register(3'd6, value);
            last[7:0] = value;
            read_register(3'd7, value);
            last[11:8] = value[3:0];
            check(last >= 12'd1018 && last <= 12'd1030, $sformatf("last count %0d", last));
            read_register(3'd5, value);
            check(value == 8'b110_10011, $sformatf("status %b in ready", value));
            write_register(3'd2, 8'd10);
            write_register(3'd3, 8'd20);
            write_register(3'd4, 8'd50);
            write_register(3'd0, 8'h02);
            @(negedge clk);
            check(trq == 6'd10 && trib == 6'd20 && trqb == 6'd50, "trim override not on the outputs");
            read_register(3'd3, value);
            check(value == 8'd20, $sformatf("trib register reads %0d", value));
            read_register(3'd0, value);
            check(value == 8'h02, $sformatf("control register reads %h", value));
            run_for(2.0);
            check(ready, "ready dropped under a trim override");
            write_register(3'd0, 8'h00);
            released_at = $realtime;
            wait_ready(10.0, reached);
            check(reached, "ready not back within 10 us of the override's release");
            if (reached)
                check_settled("after the override:");
            note($sformatf("last count %0d", last));
        end
        end_case();
    endtask

    // Background tracking is watched on every logic cycle of ready. A decision shows as
    // a change of {sel, chop}, and a code that moves before its phase's fourth decision
    // of the ready period has been moved by votes from before it.
    real  watch_worst_deg;
    real  watch_worst_at_us;
    real  watch_last_move_us;
    int   watch_over;
    int   watch_jump;
    int   watch_moves;
    int   watch_early;
    int   watch_decisions [0:2];

    task automatic watch_ready(input real span_us, input real drift_q, input real drift_ib,
                               input real drift_qb);
        real        begun;
        real        share;
        real        error;
        real        start_q;
        real        start_ib;
        real        start_qb;
        int         step;
        int         phase;
        logic [5:0] last [0:2];
        logic [5:0] now [0:2];
        logic [2:0] last_detector;

        watch_worst_deg = 0.0;
        watch_worst_at_us = 0.0;
        watch_last_move_us = 0.0;
        watch_over = 0;
        watch_jump = 0;
        watch_moves = 0;
        watch_early = 0;
        for (int i = 0; i < 3; i++)
            watch_decisions[i] = 0;
        start_q = mismatch_q;
        start_ib = mismatch_ib;
        start_qb = mismatch_qb;
        begun = $realtime;

        @(negedge clk);
        last[0] = trq;
        last[1] = trib;
        last[2] = trqb;
        last_detector = {sel, chop};
        while (ready && ($realtime - begun) < span_us * 1e6) begin
            @(negedge clk);
            share = ($realtime - begun) / (span_us * 1e6);
            mismatch_q = start_q + drift_q * share;
            mismatch_ib = start_ib + drift_ib * share;
            mismatch_qb = start_qb + drift_qb * share;

            if ({sel, chop} != last_detector && last_detector[2:1] != 2'd0) begin
                phase = int'(last_detector[2:1]) - 1;
                watch_decisions[phase] = watch_decisions[phase] + 1;
            end
            last_detector = {sel, chop};

            now[0] = trq;
            now[1] = trib;
            now[2] = trqb;
            for (int i = 0; i < 3; i++) begin
                step = int'(now[i]) - int'(last[i]);
                if (step < 0)
                    step = -step;
                if (step > watch_jump)
                    watch_jump = step;
                if (step != 0) begin
                    watch_moves = watch_moves + 1;
                    watch_last_move_us = ($realtime - begun) * 1e-6;
                    if (watch_decisions[i] < 4)
                        watch_early = watch_early + 1;
                end
                last[i] = now[i];
            end

            phase_errors();
            error = quad_error_deg();
            if (error > watch_worst_deg) begin
                watch_worst_deg = error;
                watch_worst_at_us = ($realtime - begun) * 1e-6;
            end
            if (error > tracking_bound_deg)
                watch_over = watch_over + 1;
        end
    endtask

    // drift in ready, followed by the background trim at one decision every 1024 cycles
    task automatic case_drift();
        bit   reached;
        int   rises;
        real  drifted;
        begin_case("drift_in_ready");
        power_up();
        wait_ready(20.0, reached);
        check(reached, "ready not asserted within 20 us");
        if (reached) begin
            mismatch_q = mismatch_q + 0.6;
            mismatch_qb = mismatch_qb - 0.5;
            phase_errors();
            drifted = quad_error_deg();
            rises = ready_rises;
            watch_ready(700.0, 0.0, 0.0, 0.0);
            check(ready && ready_rises == rises, "ready dropped while the trim followed the drift");
            check_settled("after the drift:");
            note($sformatf("quadrature error %.2f deg after the drift, %.2f deg 700 us later",
                 drifted, quad_error_deg()));
            note($sformatf("last code step after %.0f us", watch_last_move_us));
        end
        end_case();
    endtask

    // power-up to ready with offsets that flip with chop
    task automatic ready_with_chop_offsets(output bit reached);
        offset_low_deg = tracking_offset_deg;
        offset_high_deg = -tracking_offset_deg;
        power_up();
        wait_ready(20.0, reached);
        check(reached, "ready not asserted within 20 us");
    endtask

    // C1: offsets that flip with chop and phases drifting through 3 ms of ready
    task automatic case_background_tracking();
        bit  reached;
        int  rises;
        int  codes_at_ready [0:2];
        begin_case("background_tracking");
        ready_with_chop_offsets(reached);
        if (reached) begin
            codes_at_ready[0] = trq;
            codes_at_ready[1] = trib;
            codes_at_ready[2] = trqb;
            rises = ready_rises;
            watch_ready(3000.0, 1.5, -1.0, 0.5);
            check(ready && ready_rises == rises && !trim_fail, $sformatf(
                  "ready held for %.0f us of 3000, trim_fail %0b", watch_worst_at_us, trim_fail));
            check(watch_over == 0, $sformatf("%0d cycles over %.2f deg, worst %.2f deg at %.0f us",
                  watch_over, tracking_bound_deg, watch_worst_deg, watch_worst_at_us));
            check(watch_jump <= 1, $sformatf("a code jumped by %0d", watch_jump));
            note($sformatf("worst %.2f deg at %.0f us against %.2f, %0d code steps",
                 watch_worst_deg, watch_worst_at_us, tracking_bound_deg, watch_moves));
            note($sformatf("codes %0d %0d %0d to %0d %0d %0d", codes_at_ready[0],
                 codes_at_ready[1], codes_at_ready[2], trq, trib, trqb));
        end
        end_case();
    endtask

    // The q phase is stepped 1 deg early right after one of its pairs, so its next pair
    // votes early twice and the following chop-low decision leaves it one vote short of
    // a step. We return when that decision is taken.
    task automatic split_pair(output bit reached);
        logic [2:0] last_detector;
        int         q_decisions;
        real        begun;
        reached = 1'b0;
        begun = $realtime;
        while (ready && !(sel == 2'd2 && !chop) && ($realtime - begun) < 200.0e6)
            @(negedge clk);
        if (!ready || !(sel == 2'd2 && !chop))
            return;
        mismatch_q = mismatch_q - 1.0;
        q_decisions = 0;
        last_detector = {sel, chop};
        while (ready && q_decisions < 3 && ($realtime - begun) < 400.0e6) begin
            @(negedge clk);
            if ({sel, chop} != last_detector && last_detector[2:1] == 2'd1)
                q_decisions = q_decisions + 1;
            last_detector = {sel, chop};
        end
        reached = ready && q_decisions == 3 && sel == 2'd1 && chop;
    endtask

    // after a relock or a restart, no code may move on votes from before it
    task automatic check_fresh_votes(input string where);
        watch_ready(260.0, 0.0, 0.0, 0.0);
        check(watch_early == 0, $sformatf("%s %0d code steps before their phase's fourth decision",
              where, watch_early));
        check(watch_jump <= 1, $sformatf("%s a code jumped by %0d", where, watch_jump));
        check(ready, $sformatf("%s ready dropped", where));
        note($sformatf("%0d %0d %0d decisions and %0d code steps in the next 260 us",
             watch_decisions[0], watch_decisions[1], watch_decisions[2], watch_moves));
    endtask

    // ready with chop offsets, stopped between q's chop-low and chop-high decisions
    task automatic ready_in_split_pair(output bit reached);
        ready_with_chop_offsets(reached);
        if (reached) begin
            split_pair(reached);
            check(reached, "q not between the decisions of a pair");
        end
    endtask

    // loss of lock between the chop-low and chop-high decisions of a pair
    task automatic case_background_lock_loss();
        bit  reached;
        real lost_at;
        begin_case("background_lock_loss");
        ready_in_split_pair(reached);
        if (reached) begin
            // the oscillator drops 100 MHz, past what vctrl can pull back
            bank_shift_hz = -100.0e6;
            lost_at = $realtime;
            while (ready && sel == 2'd1 && chop && ($realtime - lost_at) < 10.0e6)
                @(negedge clk);
            check(!ready && sel == 2'd1 && chop, "lock not lost before the chop-high decision");
            note($sformatf("lock lost %.2f us into the pair", ($realtime - lost_at) * 1e-6));
            released_at = lost_at;
            wait_ready(30.0, reached);
            check(reached, "no relock within 30 us of the loss");
        end
        if (reached) begin
            note($sformatf("relocked on band %0d %.2f us after the loss", band, since_release_us()));
            check_settled("after relock:");
            check_fresh_votes("after relock:");
        end
        end_case();
    endtask

    // reset between the chop-low and chop-high decisions of a pair
    task automatic case_background_reset();
        bit reached;
        begin_case("background_reset");
        ready_in_split_pair(reached);
        if (reached) begin
            #3300;
            rst_n = 1'b0;
            #1000;
            check(pd && !en && preset && !ready && !trim_fail && trq == 6'd32 && trib == 6'd32 &&
                  trqb == 6'd32 && sel == 2'd0 && !chop, "outputs not at their reset values");
            power_up();
            wait_ready(20.0, reached);
            check(reached, "ready not asserted within 20 us of the release");
        end
        if (reached) begin
            note($sformatf("ready %.2f us after release", since_release_us()));
            check_settled("after the reset:");
            check_fresh_votes("after the reset:");
        end
        end_case();
    endtask

    // a reset in the middle of each sequencer state
    task automatic case_reset_in_state(input int state, input string name);
        bit reached;
        begin_case({"reset_in_", name});
        if (state == HALT)
            osc_dead = 1'b1;
        power_up();
        wait_state(state, 20.0, reached);
        check(reached, "state not reached");
        if (state != QUIET)
            repeat (3) @(posedge clk);
        #3300;
        rst_n = 1'b0;
        #1000;
        check(pd && !en && preset && !cnt_en && !ready && !cal_fail && !trim_fail && band == 5'd16
              && trq == 6'd32 && trib == 6'd32 && trqb == 6'd32 && sel == 2'd0 && !chop,
              "outputs not at their reset values");
        osc_dead = 1'b0;
        power_up();
        wait_ready(20.0, reached);
        check(reached, "ready not asserted within 20 us of the second release");
        if (reached) begin
            note($sformatf("ready %.2f us after release", since_release_us()));
            check_settled("at ready:");
        end
        end_case();
    endtask

    initial begin
        defaults();
        case_cold_lock(195.0);
        case_cold_lock(200.0);
        case_cold_lock(205.0);
        case_band_search();
        case_warm_start();
        case_cal_fail("dead_oscillator", 0);
        case_cal_fail("bank_short_20mhz", 20);
        case_cal_fail("bank_short_60mhz", -60);
        case_trim_fail("trim_code_at_limit", 1'b0);
        case_trim_fail("stuck_comparator", 1'b1);
        case_detector_offset("detector_offset", 0.5, -0.5);

        // A residual common to both chops does not cancel in the mean of the two passes,
        // so this case misses the 0.6 deg check.
        case_detector_offset("detector_offset_residual", 0.6, -0.4);

        case_relock();
        case_registers();
        case_drift();
        case_background_tracking();
        case_background_lock_loss();
        case_background_reset();
        case_reset_in_state(BIAS, "bias");
        case_reset_in_state(PRESET, "preset");
        case_reset_in_state(SEARCH, "search");
        case_reset_in_state(QUIET, "quiet");
        case_reset_in_state(TRACK, "track");
        case_reset_in_state(READY, "ready");
        case_reset_in_state(HALT, "halt");
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
