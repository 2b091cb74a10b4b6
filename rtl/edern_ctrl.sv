// =============================================================================
// edern_ctrl.sv    Edern sequencer, SAR search, health tests and bit handshake
// =============================================================================
`timescale 1ns / 1ps

module edern_ctrl (
    input  logic       clk_ref,
    input  logic       en,
    input  logic       slow,
    input  logic       sample,
    input  logic       mode,
    output logic       bias_en,
    output logic       pre,
    output logic       cal,
    output logic       ring_en,
    output logic [4:0] code,
    output logic       bit_out,
    output logic       valid,
    output logic       cal_done,
    output logic       cal_fail,
    output logic       ready,
    output logic       health_fail
);

    localparam int SETTLE_CYCLES = 352;
    localparam int BIT_DELAY     = 3;

    localparam logic [4:0] CODE_RESET    = 5'd16;
    localparam logic [4:0] CODE_MIN      = 5'd0;
    localparam logic [4:0] CODE_MAX      = 5'd31;
    localparam logic [6:0] COUNT_TARGET  = 7'd64;
    localparam logic [6:0] COUNT_LOW     = 7'd62;
    localparam logic [6:0] COUNT_HIGH    = 7'd66;
    localparam logic [6:0] COUNT_FULL    = 7'd127;
    localparam logic [9:0] STALL_CYCLES  = 10'd512;

    typedef enum logic [3:0] {
        IDLE    = 4'd0,
        SETTLE  = 4'd1,
        DISCARD = 4'd2,
        ARM     = 4'd3,
        COUNT   = 4'd4,
        GAP     = 4'd5,
        WARMUP  = 4'd6,
        RUN     = 4'd7,
        FAIL    = 4'd8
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
    logic       slow_fall;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) slow_sync <= 3'b000;
        else        slow_sync <= {slow_sync[1:0], slow};

    assign slow_rise = slow_sync[1] & ~slow_sync[2];
    assign slow_fall = ~slow_sync[1] & slow_sync[2];

    // -------------------------------------------------------------------------
    // Sequencer and SAR
    // -------------------------------------------------------------------------

    state_t     state,        state_next;
    logic [8:0] settle_count, settle_next;
    logic [6:0] period_count, period_next;
    logic [9:0] stall_count,  stall_next;
    logic [4:0] trial,        trial_next;
    logic [4:0] code_reg,     code_next;
    logic       rising,       rising_next;
    logic       checking,     checking_next;

    // A count runs between two edges of the polarity in rising, and the
    // next one starts at the following edge of the other polarity.
    logic       count_edge;
    logic       watched;
    logic       stalled;
    logic       kept;
    logic       out_of_range;
    logic [4:0] decided;
    logic [6:0] count_step;

    assign count_edge   = rising ? slow_rise : slow_fall;
    assign watched      = state == DISCARD || state == ARM || state == COUNT || state == GAP ||
                          state == WARMUP || state == RUN;
    assign stalled      = watched && !(slow_rise || slow_fall) && stall_count == STALL_CYCLES - 10'd1;
    assign kept         = period_count >= COUNT_TARGET;
    assign decided      = kept ? code_reg : code_reg & ~trial;
    assign count_step   = period_count == COUNT_FULL ? COUNT_FULL : period_count + 7'd1;
    assign out_of_range = (code_reg == CODE_MIN && period_count < COUNT_LOW) ||
                          (code_reg == CODE_MAX && period_count > COUNT_HIGH);

    always_comb begin
        state_next    = state;
        settle_next   = settle_count;
        period_next   = period_count;
        trial_next    = trial;
        code_next     = code_reg;
        rising_next   = rising;
        checking_next = checking;

        if (!watched || slow_rise || slow_fall) stall_next = '0;
        else                                    stall_next = stall_count + 10'd1;

        if (stalled) state_next = FAIL;
        else case (state)
            IDLE: state_next = SETTLE;

            SETTLE:
                if (settle_count == SETTLE_CYCLES - 1) state_next = DISCARD;
                else settle_next = settle_count + 9'd1;

            // The first rising edge ends the ramp from VREF and starts no
            // whole period.
            DISCARD:
                if (slow_rise) state_next = ARM;

            ARM:
                if (slow_rise) begin
                    state_next  = COUNT;
                    rising_next = 1'b1;
                    period_next = 7'd1;
                end

            COUNT:
                if (!count_edge) period_next = count_step;
                else if (checking) begin
                    if (out_of_range) state_next = FAIL;
                    else              state_next = WARMUP;
                end else if (trial == 5'd1) begin
                    code_next = decided;
                    if (decided == CODE_MIN || decided == CODE_MAX) begin
                        state_next    = GAP;
                        rising_next   = !rising;
                        checking_next = 1'b1;
                    end else
                        state_next = WARMUP;
                end else begin
                    code_next   = decided | trial >> 1;
                    trial_next  = trial >> 1;
                    state_next  = GAP;
                    rising_next = !rising;
                end

            // The pump current settles on the new code within the half
            // period that ends here, so the next count starts on a settled
            // ramp.
            GAP:
                if (count_edge) begin
                    state_next  = COUNT;
                    period_next = 7'd1;
                end

            // The ring starts here, and the first rising edge after it
            // gives no bit because the tff has not toggled long enough.
            WARMUP:
                if (slow_rise) state_next = RUN;

            RUN, FAIL: ;

            default: state_next = IDLE;
        endcase
    end

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            state        <= IDLE;
            settle_count <= '0;
            period_count <= '0;
            stall_count  <= '0;
            trial        <= 5'b10000;
            code_reg     <= CODE_RESET;
            rising       <= 1'b1;
            checking     <= 1'b0;
        end else begin
            state        <= state_next;
            settle_count <= settle_next;
            period_count <= period_next;
            stall_count  <= stall_next;
            trial        <= trial_next;
            code_reg     <= code_next;
            rising       <= rising_next;
            checking     <= checking_next;
        end

    // -------------------------------------------------------------------------
    // Registered controls
    // -------------------------------------------------------------------------

    // Every control is a flip-flop loaded with the decode of the next state.
    // It changes on the same edge as the state register, and a decode of the
    // state bits, which pass through other states' codes while they switch,
    // never reaches an analog pin.
    logic       bias_en_next, pre_next, cal_next, ring_en_next, cal_fail_next;
    logic [4:0] code_out_next;

    always_comb begin
        bias_en_next  = 1'b1;
        pre_next      = 1'b0;
        cal_next      = 1'b1;
        ring_en_next  = 1'b0;
        cal_fail_next = 1'b0;
        code_out_next = code_next;
        case (state_next)
            SETTLE:                     pre_next = 1'b1;
            DISCARD, ARM, COUNT, GAP:   ;
            WARMUP, RUN: begin
                cal_next     = 1'b0;
                ring_en_next = 1'b1;
            end
            FAIL:                       cal_fail_next = 1'b1;
            default: begin
                bias_en_next  = 1'b0;
                pre_next      = 1'b1;
                code_out_next = CODE_RESET;
            end
        endcase
    end

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            bias_en  <= 1'b0;
            pre      <= 1'b1;
            cal      <= 1'b1;
            ring_en  <= 1'b0;
            code     <= CODE_RESET;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            bias_en  <= bias_en_next;
            pre      <= pre_next;
            cal      <= cal_next;
            ring_en  <= ring_en_next;
            code     <= code_out_next;
            cal_done <= ring_en_next;
            cal_fail <= cal_fail_next;
        end

    // -------------------------------------------------------------------------
    // Output mode
    // -------------------------------------------------------------------------

    // MODE must hold still across EN release. It is read on the first
    // CLK_REF edge after reset leaves and ignored from then on.
    logic mode_xor;
    logic mode_taken;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            mode_xor   <= 1'b0;
            mode_taken <= 1'b0;
        end else if (!mode_taken) begin
            mode_xor   <= mode;
            mode_taken <= 1'b1;
        end

    // -------------------------------------------------------------------------
    // Health tests
    // -------------------------------------------------------------------------

    logic [BIT_DELAY-1:0] bit_delay;
    logic                 raw_strobe;
    logic                 alarm;

    assign raw_strobe = bit_delay[BIT_DELAY-1] && state == RUN;

    edern_health health (
        .clk_ref     (clk_ref),
        .rst_n       (rst_n),
        .running     (state == RUN),
        .slow_rise   (slow_rise),
        .raw_strobe  (raw_strobe),
        .raw_bit     (sample),
        .alarm       (alarm),
        .health_fail (health_fail),
        .ready       (ready)
    );

    // -------------------------------------------------------------------------
    // Bit handshake
    // -------------------------------------------------------------------------

    // SAMPLE settles within nanoseconds of the SLOW edge and then holds for a
    // whole slow period, so it is read BIT_DELAY cycles after the synchronised
    // edge without a synchroniser of its own. The bit that raises an alarm is
    // not delivered.
    logic pair_half;
    logic pair_bit;
    logic deliver;

    assign deliver = raw_strobe && !health_fail && !alarm && (!mode_xor || pair_half);

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) begin
            bit_delay <= '0;
            bit_out   <= 1'b0;
            valid     <= 1'b0;
            pair_half <= 1'b0;
            pair_bit  <= 1'b0;
        end else begin
            bit_delay <= {bit_delay[BIT_DELAY-2:0], slow_rise && state == RUN};
            valid     <= deliver;
            if (raw_strobe) begin
                pair_half <= mode_xor && !pair_half;
                pair_bit  <= sample;
            end
            if (deliver) bit_out <= mode_xor ? pair_bit ^ sample : sample;
        end

endmodule
