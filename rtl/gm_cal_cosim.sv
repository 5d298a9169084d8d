// -----------------------------------------------------------------------------
// gm_cal_cosim.sv  -  gm_cal with one input and one output vector for d_cosim
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// ngspice's Icarus bridge reorders separate ports, so every signal travels in one
// vector each way. The bridge lists a vector's bits MSB first, so the deck names
// the inputs [clk rst_n start dec] and the outputs
// [code0 code1 code2 code3 half cmp_clk rep_en swap done sat].
module gm_cal_cosim (
    input  logic [3:0] din,
    output logic [9:0] dout
);

    logic [3:0] code;

    gm_cal core (
        .clk     (din[3]),
        .rst_n   (din[2]),
        .start   (din[1]),
        .dec     (din[0]),
        .code    (code),
        .half    (dout[5]),
        .cmp_clk (dout[4]),
        .rep_en  (dout[3]),
        .swap    (dout[2]),
        .done    (dout[1]),
        .sat     (dout[0])
    );

    assign dout[9:6] = {code[0], code[1], code[2], code[3]};

endmodule
