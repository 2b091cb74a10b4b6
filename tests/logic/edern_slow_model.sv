// =============================================================================
// edern_slow_model.sv    behavioural slow loop and sampler for the testbench
// =============================================================================
`timescale 1ns / 1ps

module edern_slow_model (
    input  logic       pre,
    input  logic       cal,
    input  logic [4:0] code,
    output logic       slow,
    output logic       sample
);

    // -------------------------------------------------------------------------
    // Settings, written by the testbench
    // -------------------------------------------------------------------------

    real    period_ns [0:31];
    real    cal_sigma_ns     = 5.0;
    real    run_sigma_ratio  = 0.075;
    real    ramp_offset_ns   = 0.0;
    real    settle_ratio     = 1.0 / 3.0;
    integer seed             = 1;
    logic   hold             = 1'b0;

    // -------------------------------------------------------------------------
    // Observed by the testbench
    // -------------------------------------------------------------------------

    integer  rise_count;

    // -------------------------------------------------------------------------
    // Period tables
    // -------------------------------------------------------------------------

    function automatic real dac_current(input int value);
        return 1.0 + (16.0 * value[4] + (1.0 + 0.5 * value[4]) * value[3:0]) / 30.0;
    endfunction

    // Sets every period from T(16) by I(code) = I0 + ILSB (16 b4 +
    // (1 + 0.5 b4) CODE[3:0]) with ILSB = I0/30.
    task automatic set_law(input real t16_ns);
        for (int value = 0; value < 32; value++)
            period_ns[value] = t16_ns * dac_current(16) / dac_current(value);
    endtask

    // -------------------------------------------------------------------------
    // Loop
    // -------------------------------------------------------------------------

    // A half period advances at 1 / (T(code) / 2) of its length per ns, so a
    // code change part way through takes effect for the rest of it.
    function automatic real half_ns(input logic [4:0] value, input real spread);
        return period_ns[value] / 2.0 * (1.0 + spread);
    endfunction

    function automatic real draw_spread(input logic [4:0] value);
        real sigma_ns;
        sigma_ns = cal ? cal_sigma_ns : run_sigma_ratio * period_ns[value];
        return $dist_normal(seed, 0, $rtoi(sigma_ns / $sqrt(2.0) * 1000.0)) / 1000.0
               / (period_ns[value] / 2.0);
    endfunction

    // The pump current lags a code change, modelled as a pause of
    // settle_ratio T(code) in the half ramp where the code changes, so the
    // period that holds the change is a third long. An unknown code stops
    // the ramp, as a pump with a floating switch would.
    task automatic ramp(input real fraction, input real lag_ns);
        real     progress;
        real     spread;
        real     length;
        real     pause;
        real     elapsed;
        realtime start;
        logic [4:0] value;

        wait (!$isunknown(code) || pre !== 1'b0);
        progress = 0.0;
        pause    = lag_ns;
        value    = code;
        spread   = draw_spread(value);
        length   = half_ns(value, spread);
        // Stop within half a picosecond, the time precision, to avoid a
        // zero-delay loop on the rounded remainder.
        while (((fraction - progress) * length + pause > 0.0005) && pre === 1'b0) begin
            start = $realtime;
            fork
                #(pause + (fraction - progress) * length);
                @(code);
                @(pre);
            join_any
            disable fork;
            elapsed = $realtime - start;
            if (elapsed <= pause)
                pause = pause - elapsed;
            else begin
                progress = progress + (elapsed - pause) / length;
                pause    = 0.0;
            end
            wait (!$isunknown(code) || pre !== 1'b0);
            if (code !== value && pre === 1'b0) begin
                value  = code;
                length = half_ns(value, spread);
                pause  = pause + settle_ratio * period_ns[value];
            end
        end
    endtask

    // The first ramp starts at VREF, half way to the upper threshold. The
    // bias settles after PRE is released, so the first whole period, from
    // the first rising edge, is a third long too.
    initial begin
        slow       = 1'b0;
        sample     = 1'b0;
        forever begin
            slow       = 1'b0;
            rise_count = 0;
            wait (pre === 1'b0);

            #(ramp_offset_ns);
            ramp(0.5, 0.0);
            while (pre === 1'b0) begin
                wait (!hold || pre !== 1'b0);
                if (pre !== 1'b0) break;
                slow = !slow;
                if (slow) begin
                    rise_count = rise_count + 1;
                    sample <= #2 $random(seed);
                end
                ramp(1.0, rise_count == 1 && slow ? settle_ratio * period_ns[code] : 0.0);
            end
        end
    end

endmodule
