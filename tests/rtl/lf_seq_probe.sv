// ============================================================================
// lf_seq_probe.sv    lf_seq RTL for d_cosim, gated clock brought out
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps a SPICE vector bit by bit and hands its first bit to the most
// significant end, so both vectors are declared ascending.
module lf_seq_probe (
    input  logic [0:1] in,
    output logic [0:5] out
);

    lf_seq core (
        .clk     (in[0]),
        .rst_b   (in[1]),
        .bias_en (out[0]),
        .boost   (out[1]),
        .pre     (out[2]),
        .iso     (out[3]),
        .ready   (out[4])
    );

    assign out[5] = core.clk_seq;

endmodule
