// -----------------------------------------------------------------------------
// model_tb.sv  -  the receive model's figures at one word, or at every word
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module model_tb #(
    parameter int WORD_CODE = 8,
    parameter int WORD_HALF = 0,
    parameter bit SWEEP     = 1'b0     // every word from 0 to 15.5, without P1dB
);

    localparam real PI      = 3.14159265358979;
    localparam real F_RF    = 4.0e9;
    localparam real F_LO    = 3.5e9;
    localparam real F_IF    = 0.5e9;
    localparam real STEP    = 1.0e-12;
    localparam real T_RUN   = 10.0e-9;
    localparam real T_START = 6.0e-9;    // the window holds whole periods of 0.5, 3.5, 4 and 7.5 GHz
    localparam int  POWERS  = 37;        // -40 to -4 dBm in 1 dB steps
    localparam int  WORDS   = 32;

    real        rf;
    logic       lo;
    logic [3:0] code = 4'(WORD_CODE);
    logic       half = 1'(WORD_HALF);
    real        if_out;
    real        if_noisy;

    // ngspice's devices are silent in transient, so the figures come from the
    // model without its noise; the copy with noise shows what the noise moves
    toluma_rx #(.F_RF(F_RF), .STEP(STEP), .NOISE(1'b0)) dut (.*);
    toluma_rx #(.F_RF(F_RF), .STEP(STEP), .NOISE(1'b1)) noisy (
        .rf     (rf),
        .lo     (lo),
        .code   (code),
        .half   (half),
        .if_out (if_noisy)
    );

    // ------------------------------------------------------------------ one run
    // rf sampled every STEP with the LO's phase from its own edges; the tones of
    // rf at F_RF and of both IF outputs at F_IF, from the same window
    task automatic run(input real amplitude, output real rf_tone, output real if_tone,
                       output real noisy_tone);
        real t;
        real rf_cos, rf_sin, if_cos, if_sin, noisy_cos, noisy_sin;
        int  samples;
        rf_cos    = 0.0;
        rf_sin    = 0.0;
        if_cos    = 0.0;
        if_sin    = 0.0;
        noisy_cos = 0.0;
        noisy_sin = 0.0;
        samples   = 0;
        for (int n = 0; n < int'(T_RUN / STEP); n++) begin
            t  = n * STEP;
            lo = ($sin(2.0 * PI * F_LO * t + 1e-9) >= 0.0);
            rf = amplitude * $sin(2.0 * PI * F_RF * t);
            #(STEP * 1e9);
            if (t >= T_START) begin
                rf_cos    += rf * $cos(2.0 * PI * F_RF * t);
                rf_sin    += rf * $sin(2.0 * PI * F_RF * t);
                if_cos    += if_out * $cos(2.0 * PI * F_IF * t);
                if_sin    += if_out * $sin(2.0 * PI * F_IF * t);
                noisy_cos += if_noisy * $cos(2.0 * PI * F_IF * t);
                noisy_sin += if_noisy * $sin(2.0 * PI * F_IF * t);
                samples++;
            end
        end
        rf_tone    = 2.0 / samples * $sqrt(rf_cos * rf_cos + rf_sin * rf_sin);
        if_tone    = 2.0 / samples * $sqrt(if_cos * if_cos + if_sin * if_sin);
        noisy_tone = 2.0 / samples * $sqrt(noisy_cos * noisy_cos + noisy_sin * noisy_sin);
    endtask

    // rf_in's share of the source EMF, through the match
    function automatic real share(input real word);
        complex_t one;
        one = new(1.0, 0.0);
        return c_abs(c_add(one, dut.s11(word, F_RF))) / 2.0;
    endfunction

    function automatic real available(input real dbm);
        return $sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    // ------------------------------------------------------------------ figures
    initial begin
        real word;
        real rf_tone;
        real if_tone;
        real noisy_tone;
        real pin [POWERS];
        real pout [POWERS];
        real deficit;
        real last_deficit;
        real p1db;
        string params;

        if (!$value$plusargs("params=%s", params))
            $fatal(1, "model_tb: no +params=FILE");
        dut.setup(params);
        noisy.setup(params);
        #1;

        // conversion gain at -40 dBm available, and the band figures, at every word
        if (SWEEP) begin
            for (int w = 0; w < WORDS; w++) begin
                code = 4'(w / 2);
                half = 1'(w % 2);
                word = code + 0.5 * half;
                #1;
                run(available(-40.0) * share(word), rf_tone, if_tone, noisy_tone);
                $display({"row word=%0.1f cg_db=%0.3f cg_noisy_db=%0.3f lna_gain_db=%0.3f",
                          " match_resistance_ohm=%0.2f s11_max_db=%0.3f nf_max_db=%0.3f",
                          " chain_nf_max_db=%0.3f"},
                         word, 20.0 * $log10(if_tone / rf_tone), 20.0 * $log10(noisy_tone / rf_tone),
                         20.0 * $log10(c_abs(dut.lna_gain(word, F_RF))),
                         dut.match_resistance(word, F_RF), dut.band_worst(dut.S11_BAND, word),
                         dut.band_worst(dut.NF_BAND, word), dut.band_worst(dut.CHAIN_NF_BAND, word));
            end
            $display("words = %0d", WORDS);
            $finish;
        end

        // input 1 dB compression at the word: the line through -40 dBm, crossed by
        // interpolation; the first power gives the conversion gain
        word = WORD_CODE + 0.5 * WORD_HALF;
        p1db = 1000.0;
        last_deficit = 0.0;
        for (int p = 0; p < POWERS; p++) begin
            pin[p] = -40.0 + p;
            run(available(pin[p]) * share(word), rf_tone, if_tone, noisy_tone);
            if (p == 0)
                $display("cg_db = %0.3f", 20.0 * $log10(if_tone / rf_tone));
            pout[p] = 10.0 * $log10(if_tone * if_tone / 2.0 / 1e3 / 1e-3);
            deficit = pin[p] - pin[0] + pout[0] - pout[p];
            if (p > 0 && deficit >= 1.0 && p1db > 999.0)
                p1db = pin[p - 1] + (1.0 - last_deficit) / (deficit - last_deficit);
            last_deficit = deficit;
        end
        if (p1db > 999.0)
            $fatal(1, "model_tb: no 1 dB compression up to %0.1f dBm", pin[POWERS - 1]);

        // output power against available input power, for the datasheet's curve
        for (int p = 0; p < POWERS; p++)
            $display("curve %0.1f %0.4f", pin[p], pout[p]);
        $display("word = %0.1f", word);
        $display("lna_gain_db = %0.3f", 20.0 * $log10(c_abs(dut.lna_gain(word, F_RF))));
        $display("match_resistance_ohm = %0.2f", dut.match_resistance(word, F_RF));
        $display("s11_max_db = %0.3f", dut.band_worst(dut.S11_BAND, word));
        $display("nf_max_db = %0.3f", dut.band_worst(dut.NF_BAND, word));
        $display("chain_nf_max_db = %0.3f", dut.band_worst(dut.CHAIN_NF_BAND, word));
        $display("p1db_dbm = %0.3f", p1db);
        $finish;
    end

endmodule
