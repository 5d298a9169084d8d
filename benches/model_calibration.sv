// -----------------------------------------------------------------------------
// model_calibration.sv  -  gm_cal around the replica model, random offsets
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module model_calibration #(
    parameter int DRAWS    = 200,
    parameter int SIGMA_UV = 1960,    // comparator and replica pair, at the replica gate
    parameter int SEED     = 4217
);

    localparam real MID_WORD = 8.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       dec;
    logic [3:0] code;
    logic       half;
    logic       cmp_clk;
    logic       rep_en;
    logic       swap;
    logic       done;
    logic       sat;

    real scale  = 1.0;
    real offset = 0.0;    // V at the replica gate
    real gain;

    gm_cal dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .dec     (dec),
        .code    (code),
        .half    (half),
        .cmp_clk (cmp_clk),
        .rep_en  (rep_en),
        .swap    (swap),
        .done    (done),
        .sat     (sat)
    );

    gm_sense sense (
        .code    (code),
        .half    (half),
        .rep_en  (rep_en),
        .swap    (swap),
        .cmp_clk (cmp_clk),
        .scale   (scale),
        .offset  (offset),
        .dec     (dec),
        .gain    (gain)
    );

    always #10 clk = ~clk;

    // ------------------------------------------------------------------ one calibration
    // done of the previous draw stays high until the synchroniser passes start,
    // so it must be seen low before its rise is awaited
    task automatic calibrate(output real word, output logic held_sat);
        int limit;
        int cycles;
        limit = 4 * (2 + 2 * (dut.START_WAIT + 1 + 3 * (dut.SETTLE + 1)));

        @(negedge clk) start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;

        cycles = 0;
        while (done !== 1'b0) begin
            @(negedge clk);
            if (++cycles > 4)
                $fatal(1, "model_calibration: done did not fall after start");
        end
        cycles = 0;
        while (done !== 1'b1) begin
            @(negedge clk);
            if (++cycles > limit)
                $fatal(1, "model_calibration: done did not rise within %0d cycles", limit);
        end
        if ($isunknown(code) || $isunknown(half) || $isunknown(sat))
            $fatal(1, "model_calibration: unknown word or sat after done");

        word     = code + 0.5 * half;
        held_sat = sat;
    endtask

    // ------------------------------------------------------------------ draws
    initial begin
        string params;
        int    seed;
        real   word;
        logic  held_sat;
        real   offset_mv;

        if (!$value$plusargs("params=%s", params))
            $fatal(1, "model_calibration: no +params=FILE");
        sense.replica.load(params);
        seed = SEED;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        $display("untrimmed word=%0.1f gmr=%0.5f target=%0.5f gmr_error_pct=%0.3f",
                 MID_WORD, sense.replica.gmr(MID_WORD), sense.replica.target,
                 100.0 * (sense.replica.gmr(MID_WORD) / sense.replica.target - 1.0));

        // whole microvolts, the same sequence at every corner
        for (int d = 1; d <= DRAWS; d++) begin
            offset_mv = $dist_normal(seed, 0, SIGMA_UV) / 1000.0;
            offset    = offset_mv * 1e-3;
            calibrate(word, held_sat);
            $display("draw %0d offset_mv=%0.3f word=%0.1f sat=%0d gmr=%0.5f gmr_error_pct=%0.3f",
                     d, offset_mv, word, held_sat, sense.replica.gmr(word),
                     100.0 * (sense.replica.gmr(word) / sense.replica.target - 1.0));
        end

        $display("draws = %0d", DRAWS);
        $finish;
    end

endmodule
