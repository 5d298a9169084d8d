// -----------------------------------------------------------------------------
// logic_bench.sv  -  self-checking gm_cal bench around the replica model
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_bench;

    localparam real SIGMA_MV       = 3.8;    // offset budget at the replica gate
    localparam real GMR_WINDOW     = 0.10;
    localparam int  RANDOM_OFFSETS = 12;
    localparam int  CORNERS        = 5;
    localparam int  PLACEMENTS     = 6;

    string corners    [CORNERS]    = '{"tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"};
    real   placements [PLACEMENTS] = '{2.3, 4.6, 7.7, 9.4, 11.8, 13.6};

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

    real scale  = 1.0;
    real offset = 0.0;    // V at the replica gate
    real gain;

    string folder;
    string corner;
    int    seed     = 7411;
    int    failures = 0;
    int    pulses [2];
    int    cases;
    int    railed_cases;
    int    corner_failures;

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

    always @(posedge cmp_clk)
        if (swap === 1'b1)
            pulses[1]++;
        else
            pulses[0]++;

    // ------------------------------------------------------------------ expected results
    // word at which the scaled law reaches a level, by bisection
    function automatic real word_at(input real level);
        real low;
        real high;
        real middle;
        low  = -1000.0;
        high = 1000.0;
        if (level <= sense.replica.gmr(low))
            return low;
        if (level >= sense.replica.gmr(high))
            return high;
        repeat (80) begin
            middle = 0.5 * (low + high);
            if (sense.replica.gmr(middle) < level)
                low = middle;
            else
                high = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Word above which a search reads gm.R above target. The swap reverses dV and
    // kdV but not the offset. Once the offset outweighs dV the pair's output never
    // changes sign, so that search keeps every bit and ends at 15.
    function automatic real search_crossing(input bit swapped);
        real drive;
        drive = sense.replica.delta_v + (swapped ? -offset : offset);
        if (drive <= 0.0)
            return 1000.0;
        return word_at(sense.replica.target * sense.replica.delta_v / drive);
    endfunction

    function automatic real within_dac(input real word);
        return word < 0.0 ? 0.0 : word > 15.5 ? 15.5 : word;
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // $isunknown of a concatenation gives wrong answers in Icarus 13
    function automatic bit known(input logic [4:0] bits);
        foreach (bits[i])
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                return 1'b0;
        return 1'b1;
    endfunction

    // ------------------------------------------------------------------ one calibration
    task automatic calibrate(input real law_scale, input real offset_mv);
        int    search_cycles;
        int    done_cycle;
        int    done_seen;
        int    high_samples;
        bit    rep_en_wrong;
        bit    swap_wrong;
        bit    done_wrong;
        bit    railed;
        real   crossing;
        real   straight;
        real   swapped;
        real   middle;
        real   tolerance;
        real   word;
        real   gmr_error;
        int    failed;
        string checks;

        // Two cycles of start synchroniser, then each search takes START_WAIT + 1
        // cycles to its first decision and SETTLE + 1 to each of the other three.
        search_cycles = dut.START_WAIT + 1 + 3 * (dut.SETTLE + 1);
        done_cycle    = 2 + 2 * search_cycles;

        scale        = law_scale;
        offset       = offset_mv * 1e-3;
        pulses       = '{0, 0};
        high_samples = 0;
        done_seen    = -1;
        rep_en_wrong = 1'b0;
        swap_wrong   = 1'b0;
        done_wrong   = 1'b0;

        // cycle 0 is the first rising edge that samples start high, and a late
        // done is waited for so that its cycle can be reported
        @(negedge clk) start = 1'b1;
        for (int cycle = 0; cycle <= done_cycle + 3 || (done_seen < 0 && cycle < 4 * done_cycle);
             cycle++) begin
            @(negedge clk);
            if (cycle == 1)
                start = 1'b0;
            if (cmp_clk === 1'b1)
                high_samples++;
            if (rep_en !== (cycle >= 2 && cycle < done_cycle))
                rep_en_wrong = 1'b1;
            if (swap !== (cycle >= 2 + search_cycles && cycle < done_cycle))
                swap_wrong = 1'b1;
            if (cycle >= 2) begin
                if (done === 1'b1 && done_seen < 0)
                    done_seen = cycle;
                if (done !== (cycle >= done_cycle))
                    done_wrong = 1'b1;
            end
        end

        // Each search holds floor(x) + 0.5 for its own crossing x, limited to the
        // DAC's 0 to 15.5, so the held word lies within half an LSB of the mean of
        // the two. That mean misses the law's crossing by what the swap leaves of
        // the offset, (k/g')(e^2)/(1 - e^2) on a straight law with e = vos/dV.
        crossing  = word_at(sense.replica.target);
        straight  = search_crossing(1'b0);
        swapped   = search_crossing(1'b1);
        railed    = straight < 1.0 || straight >= 15.0 || swapped < 1.0 || swapped >= 15.0;
        middle    = 0.5 * (within_dac(straight) + within_dac(swapped));
        tolerance = 0.5 + magnitude(middle - crossing) + 1e-9;
        word      = code + 0.5 * half;

        failed = 0;
        checks = "";
        if (done_wrong) begin
            failed++;
            if (done_seen < 0)
                checks = {checks, "; done never rose"};
            else
                checks = {checks, $sformatf("; done at cycle %0d, not %0d", done_seen, done_cycle)};
        end
        if (rep_en_wrong) begin
            failed++;
            checks = {checks, "; rep_en outside the searches"};
        end
        if (swap_wrong) begin
            failed++;
            checks = {checks, "; swap outside the second search"};
        end
        if (pulses[0] != 4 || pulses[1] != 4 || high_samples != 8) begin
            failed++;
            checks = {checks, $sformatf("; cmp_clk %0d + %0d pulses over %0d cycles",
                                        pulses[0], pulses[1], high_samples)};
        end
        if (sat !== railed) begin
            failed++;
            checks = {checks, $sformatf("; sat %b, searches cross at %.2f and %.2f",
                                        sat, straight, swapped)};
        end
        if (!known({code, half}) || magnitude(word - crossing) > tolerance) begin
            failed++;
            checks = {checks, $sformatf("; word %.3f from the crossing, at most %.3f",
                                        word - crossing, tolerance)};
        end

        // on a railed search the word cannot reach the target, and sat says so
        if (!railed) begin
            gmr_error = sense.replica.gmr(word) / sense.replica.target - 1.0;
            if (!known({code, half}) || magnitude(gmr_error) > GMR_WINDOW) begin
                failed++;
                checks = {checks, $sformatf("; gm.R %.1f %% off target", 100.0 * gmr_error)};
            end
        end

        cases++;
        if (railed)
            railed_cases++;
        if (failed > 0) begin
            $display("FAIL %s case %0d: scale %.4f crossing %.3f offset %.2f mV word %.1f sat %b%s",
                     corner, cases, law_scale, crossing, offset_mv, word, sat, checks);
            failures        += failed;
            corner_failures += failed;
        end

        // a sequencer that never finished is reset before the next case
        if (done_seen < 0) begin
            @(negedge clk) rst_n = 1'b0;
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
        end
        repeat (2) @(negedge clk);
    endtask

    // uniform within 3 sigma, in whole uV
    function automatic real seeded_offset();
        int limit;
        limit = $rtoi(3000.0 * SIGMA_MV);
        return $dist_uniform(seed, -limit, limit) / 1000.0;
    endfunction

    // ------------------------------------------------------------------ corners
    initial begin
        real fixed [5];
        real fit;

        fixed = '{0.0, SIGMA_MV, -SIGMA_MV, 3.0 * SIGMA_MV, -3.0 * SIGMA_MV};
        if (!$value$plusargs("params=%s", folder))
            $fatal(1, "logic_bench: no +params=FOLDER");

        #1 rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);

        foreach (corners[i]) begin
            corner          = corners[i];
            cases           = 0;
            railed_cases    = 0;
            corner_failures = 0;
            sense.replica.load({folder, "/", corner, ".txt"});

            // law as read
            foreach (fixed[j])
                calibrate(1.0, fixed[j]);
            repeat (RANDOM_OFFSETS)
                calibrate(1.0, seeded_offset());

            // crossings moved across the codes by scaling the law
            foreach (placements[j]) begin
                fit = sense.replica.target / sense.replica.law(placements[j]);
                calibrate(fit, 0.0);
                calibrate(fit, seeded_offset());
            end

            // crossings beyond the rails
            fit = sense.replica.target / sense.replica.law(0.0);
            calibrate(1.2 * fit, 0.0);
            calibrate(1.2 * fit, seeded_offset());
            fit = sense.replica.target / sense.replica.law(15.5);
            calibrate(0.85 * fit, 0.0);
            calibrate(0.85 * fit, seeded_offset());

            $display("%s: %0d calibrations, %0d with a search on a rail, %0d failed checks",
                     corner, cases, railed_cases, corner_failures);
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
