// -----------------------------------------------------------------------------
// gm_comparator.sv  -  real-number clocked comparator of the gm.R search
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gm_comparator (
    input  real  signal,      // replica output difference, V
    input  real  reference,   // kdV, V
    input  real  offset,      // input-referred, V, added to signal
    input  logic cmp_clk,
    output logic dec
);

    // The latch powers up undecided, so dec stays unknown until the first edge.
    initial dec = 1'bx;

    always @(posedge cmp_clk)
        dec <= (signal + offset > reference);

endmodule
