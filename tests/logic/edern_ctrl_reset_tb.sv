// =============================================================================
// edern_ctrl_reset_tb.sv    unknown outputs of edern_ctrl around reset
// =============================================================================
`timescale 1ns / 1ps

module edern_ctrl_reset_tb;

    localparam real CLK_NS = 31.25;

    logic        clk_ref = 1'b0;
    logic        clock_on = 1'b0;
    logic        en;
    logic        slow   = 1'b0;
    logic        sample = 1'b0;
    logic [12:0] outputs;

    always #(CLK_NS / 2.0) if (clock_on) clk_ref = !clk_ref;

    edern_ctrl dut (
        .clk_ref  (clk_ref),
        .en       (en),
        .slow     (slow),
        .sample   (sample),
        .bias_en  (outputs[12]),
        .pre      (outputs[11]),
        .cal      (outputs[10]),
        .ring_en  (outputs[9]),
        .code     (outputs[8:4]),
        .bit_out  (outputs[3]),
        .valid    (outputs[2]),
        .cal_done (outputs[1]),
        .cal_fail (outputs[0])
    );

    function automatic logic [12:0] unknown_bits();
        logic [12:0] bits;
        for (int index = 0; index < 13; index++)
            bits[index] = outputs[index] !== 1'b0 && outputs[index] !== 1'b1;
        return bits;
    endfunction

    // Counted by a loop, because this Icarus returns wrong $countones of a
    // function result.
    function automatic int ones(input logic [12:0] bits);
        int count;
        count = 0;
        for (int index = 0; index < 13; index++)
            if (bits[index]) count++;
        return count;
    endfunction

    function automatic int unknowns();
        return ones(unknown_bits());
    endfunction

    // Registers power up unknown.  EN goes low with the clock stopped, then
    // the clock runs with EN low, then EN is released.  After the release
    // every output bit that is unknown on any of the next 16 cycles counts,
    // because the decode hides some registers until the sequencer leaves IDLE.
    initial begin
        int          held, running, released;
        logic [12:0] seen;

        #5;
        en = 1'b0;
        #5;
        held = unknowns();

        clock_on = 1'b1;
        repeat (10) @(posedge clk_ref);
        #1;
        running = unknowns();

        en = 1'b1;
        repeat (2) @(posedge clk_ref);
        #1;
        seen = unknown_bits();
        repeat (14) begin
            @(posedge clk_ref);
            #1;
            seen |= unknown_bits();
        end
        released = ones(seen);

        $display("case reset_en_low %s unknowns=%0d", held + running == 0 ? "PASS" : "FAIL", held + running);
        $display("case reset_release %s unknowns=%0d", released == 0 ? "PASS" : "FAIL", released);
        $display("end of bench");
        $finish;
    end

endmodule
