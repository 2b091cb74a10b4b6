// =============================================================================
// edern_ctrl.sv    Edern start-up sequencer and bit handshake
// =============================================================================
`timescale 1ns / 1ps

module edern_ctrl (
    input  logic       clk_ref,
    input  logic       en,
    input  logic       slow,
    input  logic       sample,
    output logic       bias_en,
    output logic       pre,
    output logic       cal,
    output logic       ring_en,
    output logic [4:0] code,
    output logic       bit_out,
    output logic       valid,
    output logic       cal_done,
    output logic       cal_fail
);

    localparam int SETTLE_CYCLES = 320;
    localparam int CAL_PERIODS   = 7;
    localparam int BIT_DELAY     = 3;
    localparam logic [4:0] CODE_RESET = 5'd16;

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        SETTLE  = 3'd1,
        DISCARD = 3'd2,
        COUNT   = 3'd3,
        WARMUP  = 3'd4,
        RUN     = 3'd5
    } state_t;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    // EN asserts reset at once and releases it two CLK_REF edges later, so
    // every register leaves reset on the same edge.
    logic [1:0] en_sync;
    logic       rst_n;

    always_ff @(posedge clk_ref or negedge en)
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};

    assign rst_n = en_sync[1];

    // -------------------------------------------------------------------------
    // SLOW synchroniser and edge detect
    // -------------------------------------------------------------------------

    logic [2:0] slow_sync;
    logic       slow_rise;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) slow_sync <= 3'b000;
        else        slow_sync <= {slow_sync[1:0], slow};

    assign slow_rise = slow_sync[1] & ~slow_sync[2];

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    state_t     state;
    logic [8:0] settle_count;
    logic [2:0] period_count;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            settle_count <= '0;
            period_count <= '0;
        end else begin
            case (state)
                IDLE: state <= SETTLE;

                SETTLE:
                    if (settle_count == SETTLE_CYCLES - 1) state <= DISCARD;
                    else settle_count <= settle_count + 9'd1;

                // The first rising edge ends the ramp from VREF and starts no
                // whole period.
                DISCARD:
                    if (slow_rise) state <= COUNT;

                COUNT:
                    if (slow_rise) begin
                        if (period_count == CAL_PERIODS - 1) state <= WARMUP;
                        else period_count <= period_count + 3'd1;
                    end

                // The ring starts here; the first rising edge after it gives
                // no bit, because the tff has not toggled long enough.
                WARMUP:
                    if (slow_rise) state <= RUN;

                RUN: state <= RUN;

                default: state <= IDLE;
            endcase
        end

    always_comb begin
        bias_en  = state != IDLE;
        pre      = state == IDLE || state == SETTLE;
        cal      = state != WARMUP && state != RUN;
        ring_en  = state == WARMUP || state == RUN;
        cal_done = ring_en;
        cal_fail = 1'b0;
        code     = CODE_RESET;
    end

    // -------------------------------------------------------------------------
    // Bit handshake
    // -------------------------------------------------------------------------

    // SAMPLE settles within nanoseconds of the SLOW edge and then holds for a
    // whole slow period, so it is read BIT_DELAY cycles after the synchronised
    // edge without a synchroniser of its own.
    logic [BIT_DELAY-1:0] bit_delay;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            bit_delay <= '0;
            bit_out   <= 1'b0;
            valid     <= 1'b0;
        end else begin
            bit_delay <= {bit_delay[BIT_DELAY-2:0], slow_rise && state == RUN};
            valid     <= bit_delay[BIT_DELAY-1];
            if (bit_delay[BIT_DELAY-1]) bit_out <= sample;
        end

endmodule
