// =============================================================================
// edern_health.sv    Edern continuous health tests on the raw bits
// =============================================================================
`timescale 1ns / 1ps

module edern_health #(
    parameter int RCT_CUTOFF   = 39,
    parameter int APT_WINDOW   = 1024,
    parameter int APT_CUTOFF   = 683,
    parameter int JITTER_BLOCK = 64,
    parameter int JITTER_STEP  = 2,
    parameter int JITTER_FLOOR = 3
) (
    input  logic clk_ref,
    input  logic rst_n,
    input  logic running,
    input  logic slow_rise,
    input  logic raw_strobe,
    input  logic raw_bit,
    output logic alarm,
    output logic health_fail,
    output logic ready
);

    localparam int RCT_BITS    = $clog2(RCT_CUTOFF + 1);
    localparam int APT_BITS    = $clog2(APT_CUTOFF + 1);
    localparam int WINDOW_BITS = $clog2(APT_WINDOW);
    localparam int BLOCK_BITS  = $clog2(JITTER_BLOCK);
    localparam int HIT_BITS    = $clog2(JITTER_FLOOR + 1);

    localparam logic [6:0] PERIOD_FULL = 7'd127;

    // -------------------------------------------------------------------------
    // Repetition count
    // -------------------------------------------------------------------------

    // A count of zero marks that no raw bit has been seen yet.
    logic                rct_value;
    logic [RCT_BITS-1:0] rct_count, rct_count_next;
    logic                rct_fail;

    always_comb begin
        rct_count_next = rct_count;
        rct_fail       = 1'b0;
        if (raw_strobe) begin
            if (rct_count == '0 || raw_bit != rct_value)
                rct_count_next = RCT_BITS'(1);
            else if (rct_count != RCT_BITS'(RCT_CUTOFF)) begin
                rct_count_next = rct_count + RCT_BITS'(1);
                rct_fail       = rct_count_next == RCT_BITS'(RCT_CUTOFF);
            end
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            rct_value <= 1'b0;
            rct_count <= '0;
        end else begin
            if (raw_strobe) rct_value <= raw_bit;
            rct_count <= rct_count_next;
        end

    // -------------------------------------------------------------------------
    // Adaptive proportion
    // -------------------------------------------------------------------------

    logic                   apt_value;
    logic [WINDOW_BITS-1:0] apt_index;
    logic [APT_BITS-1:0]    apt_count, apt_count_next;
    logic                   apt_fail;
    logic                   window_end;

    assign window_end = raw_strobe && apt_index == WINDOW_BITS'(APT_WINDOW - 1);

    always_comb begin
        apt_count_next = apt_count;
        apt_fail       = 1'b0;
        if (raw_strobe) begin
            if (apt_index == '0)
                apt_count_next = APT_BITS'(1);
            else if (raw_bit == apt_value && apt_count != APT_BITS'(APT_CUTOFF)) begin
                apt_count_next = apt_count + APT_BITS'(1);
                apt_fail       = apt_count_next == APT_BITS'(APT_CUTOFF);
            end
        end
    end

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            apt_value <= 1'b0;
            apt_index <= '0;
            apt_count <= '0;
        end else begin
            if (raw_strobe && apt_index == '0) apt_value <= raw_bit;
            if (raw_strobe) apt_index <= window_end ? '0 : apt_index + WINDOW_BITS'(1);
            apt_count <= apt_count_next;
        end

    // -------------------------------------------------------------------------
    // Jitter
    // -------------------------------------------------------------------------

    // The period count restarts on every synchronised rising SLOW edge. A
    // count is complete only when the edge that started it came in RUN, and
    // the first complete count only seeds the previous one.
    logic [6:0]            period_count, previous_count;
    logic                  timing, seeded;
    logic [BLOCK_BITS-1:0] compared;
    logic [HIT_BITS-1:0]   hits, hits_next;
    logic                  hit, compare, block_end, jitter_fail;
    logic [6:0]            difference;

    assign compare     = running && slow_rise && timing && seeded;
    assign difference  = period_count >= previous_count ? period_count - previous_count
                                                         : previous_count - period_count;
    assign hit         = difference >= 7'(JITTER_STEP);
    assign hits_next   = hit && hits != HIT_BITS'(JITTER_FLOOR) ? hits + HIT_BITS'(1) : hits;
    assign block_end   = compare && compared == BLOCK_BITS'(JITTER_BLOCK - 1);
    assign jitter_fail = block_end && hits_next < HIT_BITS'(JITTER_FLOOR);

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            period_count   <= '0;
            previous_count <= '0;
            timing         <= 1'b0;
            seeded         <= 1'b0;
            compared       <= '0;
            hits           <= '0;
        end else begin
            if (slow_rise)                         period_count <= 7'd1;
            else if (period_count != PERIOD_FULL) period_count <= period_count + 7'd1;

            if (running && slow_rise) begin
                timing <= 1'b1;
                if (timing) begin
                    previous_count <= period_count;
                    seeded         <= 1'b1;
                end
            end

            if (compare) begin
                compared <= block_end ? '0 : compared + BLOCK_BITS'(1);
                hits     <= block_end ? '0 : hits_next;
            end
        end

    // -------------------------------------------------------------------------
    // Status
    // -------------------------------------------------------------------------

    // READY waits for the end of the first window, and falls with any alarm.
    assign alarm = rct_fail || apt_fail || jitter_fail;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            health_fail <= 1'b0;
            ready       <= 1'b0;
        end else begin
            health_fail <= health_fail || alarm;
            ready       <= !(health_fail || alarm) && (ready || window_end);
        end

endmodule
