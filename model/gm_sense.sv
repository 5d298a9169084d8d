// -----------------------------------------------------------------------------
// gm_sense.sv  -  replica pair and comparator of the gm.R search
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gm_sense (
    input  logic [3:0] code,
    input  logic       half,
    input  logic       rep_en,
    input  logic       swap,
    input  logic       cmp_clk,
    input  real        scale,     // multiplies the tabulated law
    input  real        offset,    // pair and comparator together, V at the replica gate
    output logic       dec,
    output real        gain       // gm.R at the present word, 0 when off
);

    real signal;
    real reference;
    real comparator_offset;

    gm_replica replica (
        .code      (code),
        .half      (half),
        .rep_en    (rep_en),
        .swap      (swap),
        .scale     (scale),
        .out       (signal),
        .reference (reference),
        .gain      (gain)
    );

    gm_comparator comparator (
        .signal    (signal),
        .reference (reference),
        .offset    (comparator_offset),
        .cmp_clk   (cmp_clk),
        .dec       (dec)
    );

    // the gate-referred offset reaches the comparator through the pair's gm.R
    assign comparator_offset = gain * offset;

endmodule
