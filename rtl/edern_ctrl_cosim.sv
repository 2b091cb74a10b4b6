// =============================================================================
// edern_ctrl_cosim.sv    edern_ctrl with one vector each way, for d_cosim
// =============================================================================
`timescale 1ns / 1ps

// ngspice's d_cosim maps its node lists onto the vectors most significant bit
// first, and its Verilog port generator reorders named ports, so the bits are
// packed here in the order that spice/edern_trng.spice lists them.
module edern_ctrl_cosim (
    input  logic [4:0]  in_vec,
    output logic [14:0] out_vec
);

    logic       bias_en, pre, cal, ring_en, bit_out, valid, cal_done, cal_fail, ready, health_fail;
    logic [4:0] code;

    edern_ctrl ctrl (
        .clk_ref     (in_vec[4]),
        .en          (in_vec[3]),
        .slow        (in_vec[2]),
        .sample      (in_vec[1]),
        .mode        (in_vec[0]),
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

    assign out_vec = {bias_en, pre, cal, ring_en, code, bit_out, valid, cal_done, cal_fail, ready, health_fail};

endmodule
