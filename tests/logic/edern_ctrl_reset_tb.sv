// =============================================================================
// edern_ctrl_reset_tb.sv    unknown outputs of edern_ctrl around reset
// =============================================================================
`timescale 1ns / 1ps

module edern_ctrl_reset_tb;

    localparam real CLK_NS     = 31.25;
    localparam real LIMIT_NS   = 100000.0;
    localparam int  BITS       = 2;
    localparam int  RESET_SEED = 70001;

    logic        clk_ref = 1'b0;
    logic        clock_on = 1'b0;
    logic        en;
    logic        slow, sample;
    logic        mode = 1'b0;
    logic [14:0] outputs;

    always #(CLK_NS / 2.0) if (clock_on) clk_ref = !clk_ref;

    edern_ctrl dut (
        .clk_ref     (clk_ref),
        .en          (en),
        .slow        (slow),
        .sample      (sample),
        .mode        (mode),
        .bias_en     (outputs[14]),
        .pre         (outputs[13]),
        .cal         (outputs[12]),
        .ring_en     (outputs[11]),
        .code        (outputs[10:6]),
        .bit_out     (outputs[5]),
        .valid       (outputs[4]),
        .cal_done    (outputs[3]),
        .cal_fail    (outputs[2]),
        .ready       (outputs[1]),
        .health_fail (outputs[0])
    );

    edern_slow_model loop (
        .pre    (outputs[13]),
        .cal    (outputs[12]),
        .code   (outputs[10:6]),
        .slow   (slow),
        .sample (sample)
    );

    function automatic logic [14:0] unknown_bits();
        logic [14:0] bits;
        for (int index = 0; index < 15; index++)
            bits[index] = outputs[index] !== 1'b0 && outputs[index] !== 1'b1;
        return bits;
    endfunction

    // Counted by a loop, because this Icarus returns wrong $countones of a
    // function result.
    function automatic int ones(input logic [14:0] bits);
        int count;
        count = 0;
        for (int index = 0; index < 15; index++)
            if (bits[index]) count++;
        return count;
    endfunction

    function automatic int unknowns();
        return ones(unknown_bits());
    endfunction

    // Registers power up unknown.  EN goes low with the clock stopped, then
    // the clock runs with EN low, then EN is released.  From the release
    // every output is read after every CLK_REF edge until CAL_DONE and BITS
    // bits, and every bit that is ever unknown counts.
    initial begin
        int          held, running, released, cycles, bits;
        logic [14:0] seen;

        loop.set_law(2000.0);
        loop.seed = RESET_SEED;
        #5;
        en = 1'b0;
        #5;
        held = unknowns();

        clock_on = 1'b1;
        repeat (10) @(posedge clk_ref);
        #1;
        running = unknowns();

        en = 1'b1;
        #1;
        seen   = unknown_bits();
        cycles = 0;
        bits   = 0;
        while (!(outputs[3] === 1'b1 && bits >= BITS) && cycles < LIMIT_NS / CLK_NS) begin
            @(posedge clk_ref);
            #1;
            seen |= unknown_bits();
            if (outputs[4] === 1'b1) bits++;
            cycles++;
        end
        released = ones(seen);

        $display("case reset_en_low %s unknowns=%0d", held + running == 0 ? "PASS" : "FAIL", held + running);
        $display("case reset_release %s unknowns=%0d cycles=%0d bits=%0d",
                 released == 0 && outputs[3] === 1'b1 && bits >= BITS ? "PASS" : "FAIL", released, cycles, bits);
        $display("end of bench");
        $finish;
    end

endmodule
