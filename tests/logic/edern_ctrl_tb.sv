// =============================================================================
// edern_ctrl_tb.sv    self-checking testbench of the calibration search
// =============================================================================
`timescale 1ns / 1ps

module edern_ctrl_tb;

    localparam real CLK_NS       = 31.25;
    localparam real TARGET_NS    = 2000.0;
    localparam real FINAL_MIN_NS = 1840.0;
    localparam real FINAL_MAX_NS = 2160.0;
    localparam real FIRST_BIT_NS = 40000.0;
    localparam real SEARCH_NS    = 100000.0;

    // Seeds
    localparam int SEARCH_SEED  = 1000;
    localparam int PHASE_SEED   = 7919;
    localparam int EDGE_SEED    = 20011;
    localparam int RELEASE_SEED = 30103;
    localparam int STALL_SEED   = 40009;
    localparam int RUN_SEED     = 50021;
    localparam int LATENCY_SEED = 60013;

    localparam int SEARCH_RUNS  = 1000;
    localparam int CORNER_RUNS  = 40;

    // A count may differ from T(code) / CLK_NS by the edge quantisation and
    // four sigma of the calibration-mode jitter.
    localparam real COUNT_SLACK   = 1.7;
    localparam int  COUNT_FULL    = 127;
    localparam int  STALL_CYCLES  = 512;
    localparam int  BIAS_EN_EDGES = 3;
    localparam int  VALID_EDGES   = 6;

    // -------------------------------------------------------------------------
    // Clock, device and slow loop
    // -------------------------------------------------------------------------

    logic       clk_ref = 1'b0;
    logic       en;
    logic       slow, sample;
    logic       mode = 1'b0;
    logic       bias_en, pre, cal, ring_en, bit_out, valid, cal_done, cal_fail;
    logic       ready, health_fail;
    logic [4:0] code;

    always #(CLK_NS / 2.0) clk_ref = !clk_ref;

    edern_ctrl dut (
        .clk_ref     (clk_ref),
        .en          (en),
        .slow        (slow),
        .sample      (sample),
        .mode        (mode),
        .bias_en     (bias_en),
        .pre         (pre),
        .cal         (cal),
        .ring_en     (ring_en),
        .code        (code),
        .bit_out     (bit_out),
        .valid       (valid),
        .cal_done    (cal_done),
        .cal_fail    (cal_fail),
        .ready       (ready),
        .health_fail (health_fail)
    );

    edern_slow_model loop (
        .pre    (pre),
        .cal    (cal),
        .code   (code),
        .slow   (slow),
        .sample (sample)
    );

    // -------------------------------------------------------------------------
    // Run-mode monitor
    // -------------------------------------------------------------------------

    // Counts every cycle after CAL_DONE that breaks the run-mode levels, a
    // VALID longer than one cycle, a BIT unlike SAMPLE, and a VALID that does
    // not follow exactly one rising SLOW edge (two for the first after WARMUP).
    logic       run_watch   = 1'b0;
    logic       valid_last  = 1'b0;
    logic [4:0] run_code;
    int         level_errors, pulse_errors, bit_errors, edge_errors, valid_count;
    int         rises_since_valid;

    always @(posedge slow) if (run_watch) rises_since_valid++;

    always @(posedge clk_ref) begin
        if (run_watch) begin
            if (cal !== 1'b0 || pre !== 1'b0 || ring_en !== 1'b1 || bias_en !== 1'b1 ||
                cal_done !== 1'b1 || cal_fail !== 1'b0 || health_fail !== 1'b0 || code !== run_code)
                level_errors++;
            if (valid === 1'b1) begin
                valid_count++;
                if (valid_last) pulse_errors++;
                if (bit_out !== sample) bit_errors++;
                if (rises_since_valid != (valid_count == 1 ? 2 : 1)) edge_errors++;
                rises_since_valid = 0;
            end else if (valid !== 1'b0)
                pulse_errors++;
        end
        valid_last = valid === 1'b1;
    end

    // -------------------------------------------------------------------------
    // Failed-part monitor
    // -------------------------------------------------------------------------

    logic fail_watch = 1'b0;
    int   fail_errors;

    always @(posedge clk_ref)
        if (fail_watch && (cal_fail !== 1'b1 || valid !== 1'b0 || ring_en !== 1'b0 || cal_done !== 1'b0 ||
                           ready !== 1'b0))
            fail_errors++;

    // -------------------------------------------------------------------------
    // Count monitor
    // -------------------------------------------------------------------------

    // Every count that ends in COUNT is checked against the settled period
    // of the code that it ran at.
    int count_errors, counts_checked;

    always @(posedge clk_ref) begin
        real settled;
        if (en === 1'b1 && dut.state == dut.COUNT && dut.count_edge === 1'b1) begin
            settled = $isunknown(code) ? 0.0 : loop.period_ns[code] / CLK_NS;
            if (settled > COUNT_FULL) settled = COUNT_FULL;
            counts_checked++;
            if (dut.period_count > settled + COUNT_SLACK || dut.period_count < settled - COUNT_SLACK)
                count_errors++;
        end
    end

    // -------------------------------------------------------------------------
    // Output edge monitor
    // -------------------------------------------------------------------------

    // Every output is a flip-flop, so it may change only on a rising CLK_REF
    // edge or when EN falls and resets the logic.
    realtime last_clock   = -1.0;
    realtime last_en_fall = -1.0;
    int      output_changes, off_clock_changes;

    always @(posedge clk_ref) last_clock = $realtime;
    always @(negedge en)      last_en_fall = $realtime;

    always @(bias_en, pre, cal, ring_en, code, bit_out, valid, cal_done, cal_fail, ready, health_fail) begin
        output_changes++;
        if ($realtime != last_clock && $realtime != last_en_fall) off_clock_changes++;
    end

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------

    function automatic int reset_mismatches();
        int count;
        count = 0;
        if (bias_en     !== 1'b0)  count++;
        if (pre         !== 1'b1)  count++;
        if (cal         !== 1'b1)  count++;
        if (ring_en     !== 1'b0)  count++;
        if (code        !== 5'd16) count++;
        if (bit_out     !== 1'b0)  count++;
        if (valid       !== 1'b0)  count++;
        if (cal_done    !== 1'b0)  count++;
        if (cal_fail    !== 1'b0)  count++;
        if (ready       !== 1'b0)  count++;
        if (health_fail !== 1'b0)  count++;
        return count;
    endfunction

    function automatic string ratio(input real value);
        return $sformatf("%.4f", value);
    endfunction

    // EN low long enough for the model to return to rest, then released at
    // phase_ns after a CLK_REF rising edge.
    task automatic power_down();
        en = 1'b0;
        #500;
    endtask

    task automatic raise_en(input int seed, input real phase_ns, output realtime at);
        loop.seed = seed;
        @(posedge clk_ref);
        #(phase_ns);
        en = 1'b1;
        at = $realtime;
    endtask

    task automatic wait_until(input realtime limit_ns, output bit timed_out);
        fork
            wait (cal_done === 1'b1 || cal_fail === 1'b1);
            #(limit_ns);
        join_any
        disable fork;
        timed_out = !(cal_done === 1'b1 || cal_fail === 1'b1);
    endtask

    task automatic wait_valid(input int pulses, input realtime limit_ns, output bit timed_out);
        int seen;
        seen = 0;
        timed_out = 1'b0;
        fork
            while (seen < pulses) begin
                @(posedge clk_ref);
                if (valid === 1'b1) seen++;
            end
            #(limit_ns);
        join_any
        disable fork;
        timed_out = seen < pulses;
    endtask

    task automatic wait_rises(input int rises, input realtime limit_ns, output bit timed_out);
        fork
            wait (loop.rise_count >= rises);
            #(limit_ns);
        join_any
        disable fork;
        timed_out = loop.rise_count < rises;
    endtask

    // One search from release to CAL_DONE or CAL_FAIL.
    task automatic search(input int seed, input real phase_ns,
                          output logic [4:0] final_code, output logic failed, output bit timed_out);
        realtime at;
        power_down();
        raise_en(seed, phase_ns, at);
        wait_until(SEARCH_NS, timed_out);
        final_code = code;
        failed     = cal_fail;
    endtask

    int phase_seed;

    function automatic real draw_phase();
        return $dist_uniform(phase_seed, 0, 31249) / 1000.0;
    endfunction

    // -------------------------------------------------------------------------
    // Case 1: residual over seeds at three T(16)
    // -------------------------------------------------------------------------

    task automatic case_residual(input string name, input real t16_ns);
        logic [4:0] final_code;
        logic       failed;
        bit         timed_out;
        int         fails, outside, timeouts;
        real        residual, low, high, total;

        loop.set_law(t16_ns);
        phase_seed = PHASE_SEED;
        count_errors = 0; counts_checked = 0;
        fails = 0; outside = 0; timeouts = 0;
        low = 1.0; high = -1.0; total = 0.0;
        for (int run = 0; run < SEARCH_RUNS; run++) begin
            search(SEARCH_SEED + run, draw_phase(), final_code, failed, timed_out);
            if (timed_out) begin
                timeouts++;
                continue;
            end
            if (failed !== 1'b0) fails++;
            residual = loop.period_ns[final_code] / TARGET_NS - 1.0;
            if (loop.period_ns[final_code] < FINAL_MIN_NS || loop.period_ns[final_code] > FINAL_MAX_NS)
                outside++;
            if (residual < low)  low  = residual;
            if (residual > high) high = residual;
            total += residual;
        end
        if (counts_checked < 5 * SEARCH_RUNS) count_errors++;
        $display("case %s %s runs=%0d cal_fail=%0d outside=%0d timeouts=%0d counts=%0d count_errors=%0d residual_min=%s residual_max=%s residual_mean=%s",
                 name, fails + outside + timeouts + count_errors == 0 ? "PASS" : "FAIL", SEARCH_RUNS, fails, outside,
                 timeouts, counts_checked, count_errors, ratio(low), ratio(high), ratio(total / SEARCH_RUNS));
    endtask

    // -------------------------------------------------------------------------
    // Cases 2 to 5: searches that end at code 0 or 31
    // -------------------------------------------------------------------------

    // Runs CORNER_RUNS searches on the current table.  A run passes when it
    // ends at one of the codes allowed, with CAL_FAIL as expected.
    task automatic case_corner(input string name, input int allowed_a, input int allowed_b,
                               input bit expect_fail, input bit step_ramp);
        logic [4:0] final_code;
        logic       failed;
        bit         timed_out;
        int         wrong, fails;
        int         ends [0:31];
        string      tally;

        phase_seed = PHASE_SEED;
        count_errors = 0;
        wrong = 0; fails = 0;
        foreach (ends[value]) ends[value] = 0;
        for (int run = 0; run < CORNER_RUNS; run++) begin
            loop.ramp_offset_ns = step_ramp ? (run % 16) * CLK_NS / 16.0 : 0.0;
            search(SEARCH_SEED + run, step_ramp ? 0.0 : draw_phase(), final_code, failed, timed_out);
            if (failed === 1'b1) fails++;
            if (!timed_out) ends[final_code]++;
            if (timed_out || failed !== expect_fail || (final_code != allowed_a && final_code != allowed_b))
                wrong++;
        end
        loop.ramp_offset_ns = 0.0;
        tally = "";
        foreach (ends[value])
            if (ends[value] != 0) tally = {tally, $sformatf(" ended_at_%0d=%0d", value, ends[value])};
        $display("case %s %s runs=%0d wrong=%0d cal_fail=%0d count_errors=%0d%s",
                 name, wrong + count_errors == 0 ? "PASS" : "FAIL", CORNER_RUNS, wrong, fails, count_errors, tally);
    endtask

    // Sets T(31) by the law and leaves every other code above 2.0 us.
    task automatic law_from_code31(input real t31_ns);
        loop.set_law(t31_ns * loop.dac_current(31) / loop.dac_current(16));
    endtask

    // Sets T(0) by the law and leaves every other code below 2.0 us.
    task automatic law_from_code0(input real t0_ns);
        loop.set_law(t0_ns * loop.dac_current(0) / loop.dac_current(16));
    endtask

    // -------------------------------------------------------------------------
    // Case 6: SLOW stalled
    // -------------------------------------------------------------------------

    // CLK_REF cycles from a time to the rise of CAL_FAIL, or 40 us without it
    task automatic wait_cal_fail(input realtime from, output real delay_cycles);
        fork
            wait (cal_fail === 1'b1);
            #(40000.0);
        join_any
        disable fork;
        delay_cycles = ($realtime - from) / CLK_NS;
    endtask

    // A failed part stays failed once SLOW runs again.
    task automatic check_failure_holds(inout int wrong);
        fail_errors = 0;
        fail_watch  = 1'b1;
        #(5000.0);
        loop.hold = 1'b0;
        #(30000.0);
        fail_watch = 1'b0;
        if (fail_errors != 0) wrong++;
    endtask

    task automatic case_stall(input string name, input bit in_run, input bit level);
        realtime at, stalled_at;
        bit      timed_out;
        real     delay_cycles;
        int      wrong;

        loop.set_law(2000.0);
        wrong = 0;
        power_down();
        raise_en(STALL_SEED, 0.0, at);
        if (in_run) begin
            wait_until(SEARCH_NS, timed_out);
            if (timed_out || cal_done !== 1'b1) wrong++;
            wait_valid(2, 20000.0, timed_out);
            if (timed_out) wrong++;
        end else begin
            wait_rises(3, SEARCH_NS, timed_out);
            if (timed_out) wrong++;
        end

        fork
            if (level) @(posedge slow);
            else       @(negedge slow);
            #(SEARCH_NS);
        join_any
        disable fork;
        if (slow !== level) wrong++;
        loop.hold = 1'b1;
        if (pre !== 1'b0 || cal_done !== in_run) wrong++;
        stalled_at = $realtime;

        wait_cal_fail(stalled_at, delay_cycles);
        if (cal_fail !== 1'b1 || delay_cycles < 512.0 || delay_cycles > 518.0) wrong++;

        check_failure_holds(wrong);

        $display("case %s %s delay_cycles=%.1f failed_cycle_errors=%0d",
                 name, wrong == 0 ? "PASS" : "FAIL", delay_cycles, fail_errors);
    endtask

    // A loop held from EN release never leaves DISCARD, and one held when
    // CAL_DONE rises never leaves WARMUP. Either must fail STALL_CYCLES
    // cycles after its last output change, PRE falling or CAL_DONE rising.
    task automatic case_stall_early(input string name, input bit in_warmup);
        realtime at, started_at;
        bit      timed_out;
        real     delay_cycles;
        int      wrong;

        loop.set_law(2000.0);
        wrong = 0;
        power_down();
        loop.hold = !in_warmup;
        raise_en(STALL_SEED, 0.0, at);
        if (in_warmup) begin
            wait_until(SEARCH_NS, timed_out);
            loop.hold = 1'b1;
            if (timed_out || cal_done !== 1'b1) wrong++;
        end else begin
            fork
                wait (pre === 1'b0);
                #(SEARCH_NS);
            join_any
            disable fork;
            if (pre !== 1'b0 || loop.rise_count != 0) wrong++;
        end
        started_at = $realtime;

        wait_cal_fail(started_at, delay_cycles);
        if (cal_fail !== 1'b1 || delay_cycles < STALL_CYCLES - 0.01 || delay_cycles > STALL_CYCLES + 0.01) wrong++;

        check_failure_holds(wrong);

        $display("case %s %s delay_cycles=%.1f failed_cycle_errors=%0d",
                 name, wrong == 0 ? "PASS" : "FAIL", delay_cycles, fail_errors);
    endtask

    // -------------------------------------------------------------------------
    // Case 7: release phases and EN dropped
    // -------------------------------------------------------------------------

    // Every code that the search visits keeps its decision under 0.46 cycles
    // of jitter at any phase.
    localparam real STEADY_T16_NS = 2080.0;

    task automatic case_release_phases();
        logic [4:0] final_code, first_code;
        logic       failed;
        bit         timed_out;
        int         wrong;

        loop.set_law(STEADY_T16_NS);
        phase_seed = RELEASE_SEED;
        wrong = 0;
        for (int run = 0; run < 16; run++) begin
            search(RELEASE_SEED + run, draw_phase(), final_code, failed, timed_out);
            if (run == 0) first_code = final_code;
            if (timed_out || failed !== 1'b0 || final_code !== first_code) wrong++;
        end
        $display("case release_phases %s runs=16 wrong=%0d code=%0d",
                 wrong == 0 ? "PASS" : "FAIL", wrong, first_code);
    endtask

    // Drops EN part way through, checks the reset levels at once and over
    // 1 us, then searches again.
    task automatic case_drop(input string name, input bit in_run);
        logic [4:0] first_code, final_code;
        logic       failed;
        realtime    at;
        bit         timed_out;
        int         wrong, level_faults;

        loop.set_law(STEADY_T16_NS);
        phase_seed = EDGE_SEED;
        wrong = 0;
        level_faults = 0;
        search(RELEASE_SEED, 0.0, first_code, failed, timed_out);
        if (timed_out || failed !== 1'b0) wrong++;

        power_down();
        raise_en(RELEASE_SEED + 1, draw_phase(), at);
        if (in_run) begin
            wait_valid(3, SEARCH_NS, timed_out);
            if (timed_out) wrong++;
        end else begin
            wait_rises(4, SEARCH_NS, timed_out);
            if (timed_out) wrong++;
        end
        #(draw_phase() * 20.0);
        if (pre !== 1'b0 || cal_done !== in_run) wrong++;
        en = 1'b0;
        #0.01;
        level_faults += reset_mismatches();
        for (int step = 0; step < 32; step++) begin
            #(CLK_NS);
            level_faults += reset_mismatches() != 0;
        end

        raise_en(RELEASE_SEED + 2, draw_phase(), at);
        wait_until(SEARCH_NS, timed_out);
        final_code = code;
        if (timed_out || cal_fail !== 1'b0 || final_code !== first_code || level_faults != 0) wrong++;
        $display("case %s %s level_faults=%0d code_before=%0d code_after=%0d",
                 name, wrong == 0 ? "PASS" : "FAIL", level_faults, first_code, final_code);
    endtask

    // -------------------------------------------------------------------------
    // Case 8: run-mode levels, bit handshake and first bit
    // -------------------------------------------------------------------------

    task automatic case_run_levels();
        realtime at, first_valid, worst;
        bit      timed_out;
        int      wrong, bits;

        loop.set_law(2840.0);
        phase_seed = RUN_SEED;
        wrong = 0; bits = 0; worst = 0;
        level_errors = 0; pulse_errors = 0; bit_errors = 0; edge_errors = 0;
        for (int run = 0; run < 8; run++) begin
            power_down();
            raise_en(RUN_SEED + run, draw_phase(), at);
            wait_until(SEARCH_NS, timed_out);
            if (timed_out || cal_done !== 1'b1) begin
                wrong++;
                continue;
            end

            run_code          = code;
            valid_count       = 0;
            rises_since_valid = 0;
            run_watch         = 1'b1;
            wait_valid(1, 20000.0, timed_out);
            first_valid = $realtime - at;
            if (timed_out || first_valid > FIRST_BIT_NS) wrong++;
            if (first_valid > worst) worst = first_valid;
            wait_valid(11, 60000.0, timed_out);
            if (timed_out) wrong++;
            run_watch = 1'b0;
            bits += valid_count;
        end
        if (level_errors + pulse_errors + bit_errors + edge_errors != 0) wrong++;
        $display("case run_levels %s runs=8 bits=%0d level_errors=%0d pulse_errors=%0d bit_errors=%0d edge_errors=%0d first_valid_us=%.2f",
                 wrong == 0 ? "PASS" : "FAIL", bits, level_errors, pulse_errors, bit_errors, edge_errors,
                 worst / 1000.0);
    endtask

    // -------------------------------------------------------------------------
    // Case 9: exact latencies
    // -------------------------------------------------------------------------

    // BIAS_EN must rise on the BIAS_EN_EDGES-th CLK_REF edge after EN, for
    // EN released at 16 phases of the clock, and VALID on the VALID_EDGES-th
    // edge after each rising SLOW edge that gives a bit.
    int edges_since_rise;

    always @(posedge slow)    edges_since_rise = 0;
    always @(posedge clk_ref) edges_since_rise++;

    task automatic case_latency();
        realtime at;
        bit      timed_out;
        int      wrong, edges, bias_low, bias_high, valid_low, valid_high, pulses;

        loop.set_law(2000.0);
        wrong = 0; pulses = 0;
        bias_low = 1000; bias_high = 0; valid_low = 1000; valid_high = 0;
        for (int run = 0; run < 16; run++) begin
            power_down();
            raise_en(LATENCY_SEED + run, 0.5 + run * (CLK_NS - 1.0) / 15.0, at);
            edges = 0;
            while (bias_en !== 1'b1 && edges < 10) begin
                @(posedge clk_ref);
                #0.01;
                edges++;
            end
            if (edges < bias_low)  bias_low  = edges;
            if (edges > bias_high) bias_high = edges;

            wait_until(SEARCH_NS, timed_out);
            if (timed_out || cal_done !== 1'b1) begin
                wrong++;
                continue;
            end
            for (int bit_index = 0; bit_index < 3; bit_index++) begin
                fork
                    @(posedge valid);
                    #(20000.0);
                join_any
                disable fork;
                if (valid !== 1'b1) begin
                    wrong++;
                    break;
                end
                pulses++;
                if (edges_since_rise < valid_low)  valid_low  = edges_since_rise;
                if (edges_since_rise > valid_high) valid_high = edges_since_rise;
            end
        end
        if (bias_low != BIAS_EN_EDGES || bias_high != BIAS_EN_EDGES ||
            valid_low != VALID_EDGES || valid_high != VALID_EDGES || pulses != 48)
            wrong++;
        $display("case latency %s runs=16 bits=%0d bias_en_edges_min=%0d bias_en_edges_max=%0d valid_edges_min=%0d valid_edges_max=%0d",
                 wrong == 0 ? "PASS" : "FAIL", pulses, bias_low, bias_high, valid_low, valid_high);
    endtask

    // -------------------------------------------------------------------------
    // Case 10: outputs change on CLK_REF edges only, over the whole bench
    // -------------------------------------------------------------------------

    task automatic case_outputs_on_clock();
        $display("case outputs_on_clock %s changes=%0d off_clock=%0d",
                 off_clock_changes == 0 && output_changes > 1000 ? "PASS" : "FAIL",
                 output_changes, off_clock_changes);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        en = 1'b0;
        loop.set_law(2000.0);
        #1000;

        case_residual("search_t16_1p34", 1340.0);
        case_residual("search_t16_2p00", 2000.0);
        case_residual("search_t16_2p84", 2840.0);

        loop.set_law(1250.0);
        loop.period_ns[0] = 2050.0;
        loop.period_ns[1] = 1970.0;
        // T(1) is 63.04 CLK_REF cycles, so code 1 counts 64 in a few percent
        // of phases and is then kept, as the largest code counting 64.
        case_corner("code0_kept", 0, 1, 1'b0, 1'b0);

        loop.set_law(1700.0 * loop.dac_current(0) / loop.dac_current(16));
        case_corner("code0_short", 0, 0, 1'b1, 1'b0);

        law_from_code31(1990.0);
        case_corner("code31_1p99", 31, 30, 1'b0, 1'b0);
        law_from_code31(2050.0);
        case_corner("code31_2p05", 31, 30, 1'b0, 1'b0);
        law_from_code31(2500.0);
        case_corner("code31_long", 31, 31, 1'b1, 1'b0);

        loop.set_law(1990.0 * loop.dac_current(1) / loop.dac_current(16));
        loop.period_ns[0] = 2080.0;
        case_corner("code0_phases", 0, 1, 1'b0, 1'b1);

        case_stall("stall_search_high", 1'b0, 1'b1);
        case_stall("stall_search_low",  1'b0, 1'b0);
        case_stall("stall_run_high",    1'b1, 1'b1);
        case_stall("stall_run_low",     1'b1, 1'b0);
        case_stall_early("stall_at_start",  1'b0);
        case_stall_early("stall_in_warmup", 1'b1);

        case_release_phases();
        case_drop("drop_in_search", 1'b0);
        case_drop("drop_in_run",    1'b1);

        case_run_levels();
        case_latency();

        // Searches past the ends of the counter and of the DAC
        loop.set_law(4200.0);
        case_corner("count_saturated", 31, 31, 1'b1, 1'b0);
        law_from_code31(67.2 * CLK_NS);
        case_corner("code31_over", 31, 31, 1'b1, 1'b0);
        law_from_code31(65.9 * CLK_NS);
        case_corner("code31_under", 31, 31, 1'b0, 1'b0);
        // T(1) is 60.7 cycles here, so a search that judges code 0 on code
        // 1's count fails this part.
        law_from_code0(62.7 * CLK_NS);
        case_corner("code0_over", 0, 0, 1'b0, 1'b0);
        law_from_code0(60.8 * CLK_NS);
        case_corner("code0_under", 0, 0, 1'b1, 1'b0);

        case_outputs_on_clock();

        $display("end of bench");
        $finish;
    end

endmodule
