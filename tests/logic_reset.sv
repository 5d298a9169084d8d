// -----------------------------------------------------------------------------
// logic_reset.sv  -  gm_cal outputs known through and after reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset;

    localparam int RESET_CYCLES = 10;
    localparam int IDLE_CYCLES  = 20;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       dec;
    logic [3:0] code;
    logic       half;
    logic       cmp_clk;
    logic       rep_en;
    logic       swap;
    logic       done;
    logic       sat;

    int seed     = 5209;
    int samples  = 0;
    int unknown  = 0;
    int in_reset = 0;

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

    always #10 clk = ~clk;

    // The comparator's latch powers up undecided, so dec stays unknown until the
    // first cmp_clk edge. gm_cal reads dec only in its decide state, and an
    // unknown dec must not reach an output before then.
    initial dec = 1'bx;
    always @(posedge cmp_clk)
        dec <= $dist_uniform(seed, 0, 1);

    // ------------------------------------------------------------------ sampling
    task automatic sample(input string phase);
        logic [9:0] outputs;
        int         count;
        outputs = {code, half, cmp_clk, rep_en, swap, done, sat};
        count   = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        if (count > 0)
            $display("UNKNOWN %s at %0d ns: code %b half %b cmp_clk %b rep_en %b swap %b done %b sat %b",
                     phase, $time, code, half, cmp_clk, rep_en, swap, done, sat);
        samples++;
        unknown += count;
    endtask

    // ------------------------------------------------------------------ sequence
    initial begin
        // rst_n falls from unknown after time 0, so the asynchronous reset sees an edge
        #1 rst_n = 1'b0;
        #4 sample("in reset before the first clock edge");
        in_reset++;
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            sample("in reset");
            in_reset++;
        end

        rst_n = 1'b1;
        repeat (IDLE_CYCLES) begin
            @(negedge clk);
            sample("idle after release");
        end

        // one calibration, sampled until a few cycles past done
        start = 1'b1;
        repeat (2) begin
            @(negedge clk);
            sample("calibrating");
        end
        start = 1'b0;
        while (done !== 1'b1 && samples < 400) begin
            @(negedge clk);
            sample("calibrating");
        end
        if (done !== 1'b1)
            $fatal(1, "logic_reset: done never rose after start");
        repeat (4) begin
            @(negedge clk);
            sample("after done");
        end

        $display("logic_reset: %0d samples of 10 output bits, %0d of them in reset", samples, in_reset);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end

endmodule
