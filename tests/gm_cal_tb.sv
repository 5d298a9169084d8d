// -----------------------------------------------------------------------------
// gm_cal_tb.sv  -  gm_cal against a behavioural replica and comparator
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gm_cal_tb;

    localparam real HALF_LSB_LIMIT = 0.5;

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

    real crossing;      // code at which gm.R equals k
    real offset;        // input-referred offset of pair and comparator, in codes
    int  passed = 0;
    int  failed = 0;

    gm_cal dut (.*);

    always #10 clk = ~clk;

    // Latched comparator: decides on the rising edge of cmp_clk and holds.
    // The offset keeps its sign through the swap, which is what the swap cancels.
    always @(posedge cmp_clk) begin
        real trial;
        trial = code + 0.5 * half;
        dec <= ((swap ? -1.0 : 1.0) * (trial - crossing) + offset) > 0.0;
    end

    task automatic calibrate(input real x, input real o, output real error);
        int cycles;

        crossing = x;
        offset   = o;
        @(negedge clk) start = 1'b1;
        @(negedge clk);
        @(negedge clk) start = 1'b0;

        // the previous result stays up until the new start is seen
        cycles = 0;
        while (done && cycles < 10) begin
            @(posedge clk);
            cycles++;
        end
        cycles = 0;
        while (!done && cycles < 100) begin
            @(posedge clk);
            cycles++;
        end
        @(negedge clk);
        error = code + 0.5 * half - x;
    endtask

    task automatic judge(input bit ok, input string what, input real x, input real o, input real error);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("MISS %s: crossing %6.2f offset %5.2f code %0d half %0d error %5.2f sat %0d done %0d",
                     what, x, o, code, half, error, sat, done);
        end
    endtask

    initial begin
        real error;
        real far [4];

        far = '{-2.0, -0.6, 15.6, 18.0};
        dec = 1'b0;
        crossing = 8.0;
        offset = 0.0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        // sweep up and down, with and without offset
        for (int pass = 0; pass < 6; pass++) begin
            real o;
            o = (pass % 3 == 0) ? 0.0 : (pass % 3 == 1) ? 0.35 : -0.35;
            for (int step = 0; step < 150; step++) begin
                real x;
                bit  clear_of_rails;
                x = (pass < 3) ? 0.05 + 0.1 * step : 14.95 - 0.1 * step;
                calibrate(x, o, error);
                clear_of_rails = (x - 0.35 >= 1.0) && (x + 0.35 <= 14.0);
                judge(done && !rep_en && error <= HALF_LSB_LIMIT && error >= -HALF_LSB_LIMIT
                      && !(sat && clear_of_rails), "sweep", x, o, error);
            end
        end

        // beyond the reach of the DAC the rail is held and sat is raised
        foreach (far[i]) begin
            calibrate(far[i], 0.0, error);
            judge(done && sat, "rail", far[i], 0.0, error);
        end

        $display("gm_cal: %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
