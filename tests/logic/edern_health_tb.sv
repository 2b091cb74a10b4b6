// =============================================================================
// edern_health_tb.sv    health tests, READY, HEALTH_FAIL and MODE
// =============================================================================
`timescale 1ns / 1ps

module edern_health_tb;

    localparam real CLK_NS     = 31.25;
    localparam real SEARCH_NS  = 100000.0;
    localparam real SIGMA_NS   = 40.0;
    localparam real SILENT_NS  = 1.3;

    // Test definitions, kept apart from the RTL parameters
    localparam int RCT_CUTOFF   = 39;
    localparam int APT_WINDOW   = 1024;
    localparam int APT_CUTOFF   = 683;
    localparam int JITTER_BLOCK = 64;
    localparam int JITTER_STEP  = 2;
    localparam int JITTER_FLOOR = 3;
    localparam int COUNT_FULL   = 127;

    localparam int LONG_BITS    = 200000;
    localparam int LONG_BLOCKS  = 3000;
    localparam int SCRIPT_BITS  = 4096;
    localparam int NONE         = -1;

    // Seeds
    localparam int LOOP_SEED    = 80021;
    localparam int BIT_SEED     = 90011;
    localparam int PHASE_SEED   = 31337;

    // -------------------------------------------------------------------------
    // Clock, device and slow loop
    // -------------------------------------------------------------------------

    logic       clk_ref = 1'b0;
    logic       en = 1'b0;
    logic       mode = 1'b0;
    logic       slow, sample = 1'b0, model_sample;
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
        .sample (model_sample)
    );

    // -------------------------------------------------------------------------
    // Raw bit source
    // -------------------------------------------------------------------------

    // Bit n comes from the (n + 1)-th rising SLOW edge after CAL_DONE rises,
    // because the first edge only ends WARMUP. A scripted bit overrides the
    // drawn one.
    int   bit_seed;
    int   p1_permille;
    logic stuck;
    logic stuck_value;
    logic script_set  [1:SCRIPT_BITS];
    logic script_bits [1:SCRIPT_BITS];

    task automatic clear_script();
        for (int index = 1; index <= SCRIPT_BITS; index++) script_set[index] = 1'b0;
    endtask

    task automatic put_script(input int first, input int length, input logic value);
        for (int index = first; index < first + length; index++) begin
            script_set[index]  = 1'b1;
            script_bits[index] = value;
        end
    endtask

    function automatic logic draw_bit(input int number);
        if (number <= SCRIPT_BITS && script_set[number]) return script_bits[number];
        if (stuck) return stuck_value;
        return $dist_uniform(bit_seed, 0, 999) < p1_permille;
    endfunction

    // -------------------------------------------------------------------------
    // Reference tests on the raw bits and SLOW edges
    // -------------------------------------------------------------------------

    int      rises, bits;
    logic    raw [0:7];
    realtime edge_time [0:7];
    int      expected_fail_bit;
    string   expected_test;
    int      rct_value, rct_count, longest_run;
    int      apt_value, apt_count, apt_largest;
    int      edge_cycle, last_cycle, last_count, compared, block_hits, blocks, fewest_hits;
    int      hit_tally [0:JITTER_BLOCK];

    task automatic note_failure(input int number, input string test);
        if (expected_fail_bit == NONE) begin
            expected_fail_bit = number;
            expected_test     = test;
        end
    endtask

    task automatic clear_reference();
        rises = 0; bits = 0;
        expected_fail_bit = NONE; expected_test = "none";
        rct_count = 0; longest_run = 0; apt_count = 0; apt_largest = 0;
        compared = 0; block_hits = 0; blocks = 0; fewest_hits = JITTER_BLOCK;
        foreach (hit_tally[index]) hit_tally[index] = 0;
    endtask

    // Index of the first rising CLK_REF edge at or after a time
    function automatic int cycle_at(input realtime at);
        return $rtoi($ceil((at - CLK_NS / 2.0) / CLK_NS));
    endfunction

    task automatic reference_bit(input int number, input logic value, input realtime at);
        int count;

        if (number == 1 || value != rct_value) begin
            rct_value = value;
            rct_count = 1;
        end else begin
            rct_count++;
            if (rct_count == RCT_CUTOFF) note_failure(number, "rct");
        end
        if (rct_count > longest_run) longest_run = rct_count;

        if ((number - 1) % APT_WINDOW == 0) begin
            apt_value = value;
            apt_count = 1;
        end else if (value == apt_value) begin
            apt_count++;
            if (apt_count == APT_CUTOFF) note_failure(number, "apt");
        end
        if (apt_count > apt_largest) apt_largest = apt_count;

        edge_cycle = cycle_at(at);
        if (number >= 2) begin
            count = edge_cycle - last_cycle;
            if (count > COUNT_FULL) count = COUNT_FULL;
            if (number >= 3) begin
                if (count - last_count >= JITTER_STEP || last_count - count >= JITTER_STEP) block_hits++;
                compared++;
                if (compared % JITTER_BLOCK == 0) begin
                    blocks++;
                    hit_tally[block_hits]++;
                    if (block_hits < fewest_hits) fewest_hits = block_hits;
                    if (block_hits < JITTER_FLOOR) note_failure(number, "jitter");
                    block_hits = 0;
                end
            end
            last_count = count;
        end
        last_cycle = edge_cycle;
    endtask

    function automatic int median_hits();
        int seen;
        seen = 0;
        for (int hits = 0; hits <= JITTER_BLOCK; hits++) begin
            seen += hit_tally[hits];
            if (2 * seen >= blocks) return hits;
        end
        return NONE;
    endfunction

    always @(posedge cal_done) clear_reference();

    always @(posedge slow) begin
        logic value;
        value = 1'b0;
        if (cal_done === 1'b1) begin
            rises++;
            if (rises >= 2) begin
                bits  = rises - 1;
                value = draw_bit(bits);
                raw[bits % 8]       = value;
                edge_time[bits % 8] = $realtime;
                reference_bit(bits, value, $realtime);
            end
        end
        sample <= #2 value;
    end

    // -------------------------------------------------------------------------
    // Output monitor
    // -------------------------------------------------------------------------

    // Every VALID is checked against the raw bits of its own SLOW edge, and
    // every change of READY and HEALTH_FAIL is tied to the raw bit in force.
    logic pairs;
    int   valids, last_valid, valid_errors, fail_bit, ready_bit, ready_fall_bit;
    int   sticky_errors, cal_fail_seen;

    task automatic clear_monitor();
        valids = 0; last_valid = 0; valid_errors = 0;
        fail_bit = NONE; ready_bit = NONE; ready_fall_bit = NONE;
        sticky_errors = 0; cal_fail_seen = 0;
    endtask

    always @(posedge valid) begin
        int number;
        #1;
        number = rises - 1;
        valids++;
        if (health_fail !== 1'b0 || $realtime - edge_time[number % 8] > 7 * CLK_NS)
            valid_errors++;
        if (pairs) begin
            if (number % 2 != 0 || number != last_valid + 2 || bit_out !== (raw[(number - 1) % 8] ^ raw[number % 8]))
                valid_errors++;
        end else if (number != last_valid + 1 || bit_out !== raw[number % 8])
            valid_errors++;
        last_valid = number;
        #(CLK_NS);
        if (valid !== 1'b0) valid_errors++;
    end

    always @(posedge health_fail) if (fail_bit == NONE) fail_bit = rises - 1;
    always @(posedge ready)       if (ready_bit == NONE) ready_bit = rises - 1;
    always @(negedge ready)       if (en === 1'b1 && ready_fall_bit == NONE) ready_fall_bit = rises - 1;
    always @(negedge health_fail) if (en === 1'b1) sticky_errors++;
    always @(posedge cal_fail)    cal_fail_seen++;

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------

    int phase_seed = PHASE_SEED;

    function automatic real draw_phase();
        return $dist_uniform(phase_seed, 0, 31249) / 1000.0;
    endfunction

    // Sets the period jitter of the running loop for the code in force.
    task automatic set_jitter(input real sigma_ns);
        loop.run_sigma_ratio = sigma_ns / loop.period_ns[code];
    endtask

    // EN low until the loop rests, then a release at a random clock phase and
    // a wait for CAL_DONE with the run-mode jitter set.
    task automatic start(input logic mode_level, input real sigma_ns, output bit timed_out);
        en = 1'b0;
        #500;
        clear_reference();
        clear_monitor();
        mode  = mode_level;
        pairs = mode_level;
        loop.set_law(2000.0);
        @(posedge clk_ref);
        #(draw_phase());
        en = 1'b1;
        fork
            wait (cal_done === 1'b1 || cal_fail === 1'b1);
            #(SEARCH_NS);
        join_any
        disable fork;
        timed_out = cal_done !== 1'b1;
        if (!timed_out) set_jitter(sigma_ns);
    endtask

    task automatic use_random(input int seed, input int permille);
        bit_seed    = seed;
        p1_permille = permille;
        stuck       = 1'b0;
        clear_script();
    endtask

    task automatic use_stuck(input logic value);
        stuck       = 1'b1;
        stuck_value = value;
        clear_script();
    endtask

    // Waits until raw bit number has passed the bit handshake.
    task automatic wait_bit(input int number, inout bit timed_out);
        fork
            wait (bits >= number);
            #((number - bits + 20) * 3000.0);
        join_any
        disable fork;
        if (bits < number) timed_out = 1'b1;
        #(10 * CLK_NS);
    endtask

    function automatic string shown(input int value);
        if (value == NONE) return "none";
        return $sformatf("%0d", value);
    endfunction

    // Checks shared by every case: the device fails on the reference's bit,
    // READY rises on bit 1024 unless a failure came first, and the outputs
    // follow the handshake.
    function automatic int common_errors(input int last_bit);
        int wrong;
        int delivered;
        wrong = valid_errors + sticky_errors + cal_fail_seen;
        if (fail_bit != expected_fail_bit) wrong++;
        if (last_bit >= APT_WINDOW && (expected_fail_bit == NONE || expected_fail_bit > APT_WINDOW)) begin
            if (ready_bit != APT_WINDOW) wrong++;
        end else if (ready_bit != NONE)
            wrong++;
        if (ready_fall_bit != (ready_bit != NONE && fail_bit != NONE ? fail_bit : NONE)) wrong++;
        delivered = fail_bit == NONE ? last_bit : fail_bit - 1;
        if (valids != (pairs ? delivered / 2 : delivered)) wrong++;
        if (fail_bit != NONE && (health_fail !== 1'b1 || ready !== 1'b0)) wrong++;
        return wrong;
    endfunction

    function automatic string verdict(input int wrong);
        if (wrong == 0) return "PASS";
        return "FAIL";
    endfunction

    // -------------------------------------------------------------------------
    // Case 1: unbiased stream at 40 ns, and its jitter blocks
    // -------------------------------------------------------------------------

    task automatic case_unbiased();
        bit timed_out;
        int wrong;

        loop.seed = LOOP_SEED;
        use_random(BIT_SEED, 500);
        start(1'b0, SIGMA_NS, timed_out);
        wait_bit(LONG_BITS, timed_out);
        wrong = common_errors(LONG_BITS) + timed_out;
        if (expected_fail_bit != NONE || ready !== 1'b1) wrong++;
        $display("case unbiased_stream %s bits=%0d valids=%0d ready_bit=%s fail_bit=%s longest_run=%0d apt_largest=%0d valid_errors=%0d",
                 verdict(wrong), bits, valids, shown(ready_bit), shown(fail_bit), longest_run, apt_largest, valid_errors);

        wrong = fail_bit != NONE || blocks < LONG_BLOCKS || fewest_hits < JITTER_FLOOR || timed_out;
        $display("case jitter_40ns %s blocks=%0d hits_min=%0d hits_median=%0d fail_bit=%s",
                 verdict(wrong), blocks, fewest_hits, median_hits(), shown(fail_bit));
    endtask

    // -------------------------------------------------------------------------
    // Cases 2 and 3: repetition count
    // -------------------------------------------------------------------------

    // A run of length ones bracketed by zeros, from bit first, and a stream
    // that goes on past the first window
    task automatic case_run(input string name, input int first, input int length, input int expected);
        bit timed_out;
        int wrong, last;

        loop.seed = LOOP_SEED + 1;
        use_random(BIT_SEED + 1, 500);
        put_script(first - 1, 1, 1'b0);
        put_script(first, length, 1'b1);
        put_script(first + length, 1, 1'b0);
        last = first + length + 80 > APT_WINDOW + 80 ? first + length + 80 : APT_WINDOW + 80;
        start(1'b0, SIGMA_NS, timed_out);
        wait_bit(last, timed_out);
        wrong = common_errors(last) + timed_out;
        if (fail_bit != expected || expected != NONE && expected_test != "rct") wrong++;
        $display("case %s %s run_first=%0d run_length=%0d fail_bit=%s test=%s ready_bit=%s ready_fall_bit=%s valids=%0d",
                 name, verdict(wrong), first, length, shown(fail_bit), expected_test, shown(ready_bit),
                 shown(ready_fall_bit), valids);
    endtask

    // -------------------------------------------------------------------------
    // Cases 4 and 5: adaptive proportion
    // -------------------------------------------------------------------------

    // The second window holds ones as 110 repeated, which gives 682 ones and
    // no long run, and its last bit is a one when last_one is set.
    task automatic case_window(input string name, input bit last_one, input int expected);
        bit timed_out;
        int wrong, first, ones;

        loop.seed = LOOP_SEED + 2;
        use_random(BIT_SEED + 2, 500);
        first = APT_WINDOW + 1;
        ones  = 0;
        for (int index = 0; index < APT_WINDOW - 1; index++) begin
            put_script(first + index, 1, index % 3 != 2);
            ones += index % 3 != 2;
        end
        put_script(first + APT_WINDOW - 1, 1, last_one);
        ones += last_one;
        start(1'b0, SIGMA_NS, timed_out);
        wait_bit(3 * APT_WINDOW, timed_out);
        wrong = common_errors(3 * APT_WINDOW) + timed_out;
        if (fail_bit != expected || expected != NONE && expected_test != "apt") wrong++;
        $display("case %s %s window_first=%0d ones=%0d fail_bit=%s test=%s ready_bit=%s ready_fall_bit=%s valids=%0d",
                 name, verdict(wrong), first, ones, shown(fail_bit), expected_test, shown(ready_bit),
                 shown(ready_fall_bit), valids);
    endtask

    // -------------------------------------------------------------------------
    // Cases 6 and 7: stuck and biased streams
    // -------------------------------------------------------------------------

    task automatic case_stuck();
        bit timed_out;
        int wrong;

        loop.seed = LOOP_SEED + 3;
        use_stuck(1'b0);
        start(1'b0, SIGMA_NS, timed_out);
        wait_bit(200, timed_out);
        wrong = common_errors(200) + timed_out;
        if (fail_bit != RCT_CUTOFF) wrong++;
        $display("case stuck_stream %s fail_bit=%s test=%s ready_bit=%s valids=%0d",
                 verdict(wrong), shown(fail_bit), expected_test, shown(ready_bit), valids);
    endtask

    task automatic case_biased();
        bit timed_out;
        int wrong;

        loop.seed = LOOP_SEED + 4;
        use_random(BIT_SEED + 4, 750);
        start(1'b0, SIGMA_NS, timed_out);
        wait_bit(8 * APT_WINDOW, timed_out);
        wrong = common_errors(8 * APT_WINDOW) + timed_out;
        if (fail_bit == NONE) wrong++;
        $display("case biased_p75 %s fail_bit=%s test=%s ready_bit=%s valids=%0d",
                 verdict(wrong), shown(fail_bit), expected_test, shown(ready_bit), valids);
    endtask

    // -------------------------------------------------------------------------
    // Case 8: silent loop
    // -------------------------------------------------------------------------

    // The first count in RUN ends on bit 2 and seeds the comparison, so the
    // first block of comparisons ends on bit 66.
    localparam int FIRST_BLOCK_BIT = 2 + JITTER_BLOCK;

    task automatic case_silent();
        bit timed_out;
        int wrong;

        loop.seed = LOOP_SEED + 5;
        use_random(BIT_SEED + 5, 500);
        start(1'b0, SILENT_NS, timed_out);
        wait_bit(3 * JITTER_BLOCK, timed_out);
        wrong = common_errors(3 * JITTER_BLOCK) + timed_out;
        if (fail_bit != FIRST_BLOCK_BIT || expected_test != "jitter") wrong++;
        $display("case silent_loop %s fail_bit=%s test=%s first_block_hits=%0d ready_bit=%s valids=%0d",
                 verdict(wrong), shown(fail_bit), expected_test, fewest_hits, shown(ready_bit), valids);
    endtask

    // -------------------------------------------------------------------------
    // Case 9: EN dropped during the start-up test
    // -------------------------------------------------------------------------

    // Counts reset levels that EN low must give at once.
    function automatic int reset_mismatches();
        return (ready !== 1'b0) + (health_fail !== 1'b0) + (valid !== 1'b0) + (bit_out !== 1'b0) +
               (cal_done !== 1'b0) + (cal_fail !== 1'b0) + (ring_en !== 1'b0) + (code !== 5'd16);
    endfunction

    task automatic drop_en(inout int level_faults);
        @(posedge clk_ref);
        #(draw_phase());
        en = 1'b0;
        #0.01;
        level_faults += reset_mismatches();
    endtask

    task automatic case_drop();
        bit timed_out;
        int wrong, level_faults, ready_after_drop, ready_after_fail, fail_before;

        timed_out = 1'b0;
        level_faults = 0;
        wrong = 0;

        // Good stream dropped half way through its first window
        loop.seed = LOOP_SEED + 6;
        use_random(BIT_SEED + 6, 500);
        start(1'b0, SIGMA_NS, timed_out);
        wait_bit(600, timed_out);
        if (ready_bit != NONE || fail_bit != NONE) wrong++;
        drop_en(level_faults);
        start(1'b0, SIGMA_NS, timed_out);
        wait_bit(APT_WINDOW + 100, timed_out);
        wrong += common_errors(APT_WINDOW + 100);
        ready_after_drop = ready_bit;

        // Failed stream dropped, then a good one
        use_stuck(1'b1);
        start(1'b0, SIGMA_NS, timed_out);
        wait_bit(100, timed_out);
        fail_before = fail_bit;
        if (fail_bit != RCT_CUTOFF || health_fail !== 1'b1) wrong++;
        drop_en(level_faults);
        use_random(BIT_SEED + 7, 500);
        start(1'b0, SIGMA_NS, timed_out);
        wait_bit(APT_WINDOW + 100, timed_out);
        wrong += common_errors(APT_WINDOW + 100);
        ready_after_fail = ready_bit;

        wrong += level_faults + timed_out;
        $display("case drop_in_startup %s level_faults=%0d ready_bit_after_drop=%s fail_bit_before=%s ready_bit_after_fail=%s fail_bit_after=%s",
                 verdict(wrong), level_faults, shown(ready_after_drop), shown(fail_before),
                 shown(ready_after_fail), shown(fail_bit));
    endtask

    // -------------------------------------------------------------------------
    // Cases 10 to 12: output modes
    // -------------------------------------------------------------------------

    // MODE high at release and low from bit 300 on: BIT keeps the XOR of
    // each pair of raw bits, and the tests still see every raw bit.
    task automatic case_xor();
        bit timed_out;
        int wrong;

        loop.seed = LOOP_SEED + 8;
        use_random(BIT_SEED + 8, 500);
        start(1'b1, SIGMA_NS, timed_out);
        wait_bit(300, timed_out);
        mode = 1'b0;
        wait_bit(APT_WINDOW + 100, timed_out);
        wrong = common_errors(APT_WINDOW + 100) + timed_out;
        $display("case mode_xor %s bits=%0d valids=%0d valid_errors=%0d ready_bit=%s fail_bit=%s",
                 verdict(wrong), bits, valids, valid_errors, shown(ready_bit), shown(fail_bit));
    endtask

    task automatic case_xor_stuck();
        bit timed_out;
        int wrong;

        loop.seed = LOOP_SEED + 9;
        use_stuck(1'b1);
        start(1'b1, SIGMA_NS, timed_out);
        wait_bit(100, timed_out);
        wrong = common_errors(100) + timed_out;
        if (fail_bit != RCT_CUTOFF) wrong++;
        $display("case mode_xor_stuck %s fail_bit=%s test=%s valids=%0d valid_errors=%0d",
                 verdict(wrong), shown(fail_bit), expected_test, valids, valid_errors);
    endtask

    // MODE low at release and high from 1 us after it: every raw bit is
    // still delivered.
    task automatic case_mode_latched();
        bit timed_out;
        int wrong;

        loop.seed = LOOP_SEED + 10;
        use_random(BIT_SEED + 10, 500);
        fork
            start(1'b0, SIGMA_NS, timed_out);
            begin
                wait (en === 1'b0);
                wait (en === 1'b1);
                #1000;
                mode = 1'b1;
            end
        join
        wait_bit(200, timed_out);
        wrong = common_errors(200) + timed_out;
        if (mode !== 1'b1) wrong++;
        mode = 1'b0;
        $display("case mode_latched %s bits=%0d valids=%0d valid_errors=%0d",
                 verdict(wrong), bits, valids, valid_errors);
    endtask

    // -------------------------------------------------------------------------
    // Case 13: HEALTH_FAIL sticky
    // -------------------------------------------------------------------------

    // The loop falls silent after READY and recovers after the alarm.
    task automatic case_sticky();
        bit timed_out;
        int wrong, level_faults, silent_from, valids_at_fail, valids_after;

        timed_out = 1'b0;
        level_faults = 0;
        loop.seed = LOOP_SEED + 11;
        use_random(BIT_SEED + 11, 500);
        start(1'b0, SIGMA_NS, timed_out);
        wait_bit(APT_WINDOW + 40, timed_out);
        silent_from = bits;
        set_jitter(SILENT_NS);
        wait_bit(silent_from + 3 * JITTER_BLOCK, timed_out);
        set_jitter(SIGMA_NS);
        valids_at_fail = valids;
        wait_bit(silent_from + 3 * JITTER_BLOCK + 2 * APT_WINDOW, timed_out);
        valids_after = valids - valids_at_fail;
        wrong = common_errors(bits) + timed_out;
        if (expected_test != "jitter" || fail_bit <= silent_from || fail_bit > silent_from + 2 * JITTER_BLOCK + 4)
            wrong++;
        if (health_fail !== 1'b1 || ready !== 1'b0 || valids_after != 0) wrong++;
        drop_en(level_faults);
        wrong += level_faults;
        $display("case health_fail_sticky %s silent_from=%0d fail_bit=%s test=%s ready_fall_bit=%s bits_after=%0d valids_after=%0d sticky_errors=%0d level_faults=%0d",
                 verdict(wrong), silent_from, shown(fail_bit), expected_test, shown(ready_fall_bit),
                 bits - fail_bit, valids_after, sticky_errors, level_faults);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    initial begin
        clear_reference();
        clear_monitor();
        clear_script();
        pairs = 1'b0;
        stuck = 1'b0;
        #1000;

        case_run("rct_38", 200, RCT_CUTOFF - 1, NONE);
        case_run("rct_39", APT_WINDOW + 100, RCT_CUTOFF, APT_WINDOW + 100 + RCT_CUTOFF - 1);
        case_window("apt_682", 1'b0, NONE);
        case_window("apt_683", 1'b1, 2 * APT_WINDOW);
        case_stuck();
        case_biased();
        case_silent();
        case_drop();
        case_xor();
        case_xor_stuck();
        case_mode_latched();
        case_sticky();
        case_unbiased();

        $display("end of bench");
        $finish;
    end

endmodule
