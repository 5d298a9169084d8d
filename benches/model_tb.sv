// -----------------------------------------------------------------------------
// model_tb.sv  -  the receive model's figures at one corner and word
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module model_tb #(
    parameter int    WORD_CODE = 8,
    parameter int    WORD_HALF = 0
);

    localparam real PI      = 3.14159265358979;
    localparam real F_RF    = 4.0e9;
    localparam real F_LO    = 3.5e9;
    localparam real F_IF    = 0.5e9;
    localparam real STEP    = 1.0e-12;
    localparam real T_RUN   = 10.0e-9;
    localparam real T_START = 6.0e-9;    // the window holds whole periods of 0.5, 3.5, 4 and 7.5 GHz
    localparam int  POWERS  = 37;        // -40 to -4 dBm in 1 dB steps

    real        rf;
    logic       lo;
    logic [3:0] code = 4'(WORD_CODE);
    logic       half = 1'(WORD_HALF);
    real        if_out;

    // ngspice's devices are silent in transient, so the model runs without its noise
    toluma_rx #(.F_RF(F_RF), .STEP(STEP), .NOISE(1'b0)) dut (.*);

    // ------------------------------------------------------------------ one run
    // rf sampled every STEP with the LO's phase from its own edges; the tones of
    // rf at F_RF and of the IF at F_IF, from the same window
    task automatic run(input real amplitude, output real rf_tone, output real if_tone);
        real t;
        real rf_cos, rf_sin, if_cos, if_sin;
        int  samples;
        rf_cos = 0.0;
        rf_sin = 0.0;
        if_cos = 0.0;
        if_sin = 0.0;
        samples = 0;
        for (int n = 0; n < int'(T_RUN / STEP); n++) begin
            t  = n * STEP;
            lo = ($sin(2.0 * PI * F_LO * t + 1e-9) >= 0.0);
            rf = amplitude * $sin(2.0 * PI * F_RF * t);
            #(STEP * 1e9);
            if (t >= T_START) begin
                rf_cos += rf * $cos(2.0 * PI * F_RF * t);
                rf_sin += rf * $sin(2.0 * PI * F_RF * t);
                if_cos += if_out * $cos(2.0 * PI * F_IF * t);
                if_sin += if_out * $sin(2.0 * PI * F_IF * t);
                samples++;
            end
        end
        rf_tone = 2.0 / samples * $sqrt(rf_cos * rf_cos + rf_sin * rf_sin);
        if_tone = 2.0 / samples * $sqrt(if_cos * if_cos + if_sin * if_sin);
    endtask

    // ------------------------------------------------------------------ figures
    initial begin
        real word;
        real rf_tone;
        real if_tone;
        real share;
        real cg_db;
        real s11_max_db;
        real nf_max_db;
        real chain_nf_max_db;
        real pin [POWERS];
        real pout [POWERS];
        real deficit;
        real last_deficit;
        real p1db;
        real frequency;
        complex_t one;
        string params;

        if (!$value$plusargs("params=%s", params))
            $fatal(1, "model_tb: no +params=FILE");
        dut.setup(params);
        #1;
        word = WORD_CODE + 0.5 * WORD_HALF;

        // conversion gain at -40 dBm available; rf_in sees the source through the match
        one   = new(1.0, 0.0);
        share = c_abs(c_add(one, dut.s11(word, F_RF))) / 2.0;
        run($sqrt(8.0 * 50.0 * 1e-7) * share, rf_tone, if_tone);
        cg_db = 20.0 * $log10(if_tone / rf_tone);

        // band figures on the 0.1 GHz grid
        s11_max_db      = -1000.0;
        nf_max_db       = -1000.0;
        chain_nf_max_db = -1000.0;
        for (int f = 0; f < 18; f++) begin
            frequency = 3.1e9 + f * 0.1e9;
            s11_max_db = (20.0 * $log10(c_abs(dut.s11(word, frequency))) > s11_max_db)
                         ? 20.0 * $log10(c_abs(dut.s11(word, frequency))) : s11_max_db;
            nf_max_db = (dut.noise_figure_db(word, frequency) > nf_max_db)
                        ? dut.noise_figure_db(word, frequency) : nf_max_db;
            chain_nf_max_db = (dut.chain_noise_figure_db(word, frequency) > chain_nf_max_db)
                              ? dut.chain_noise_figure_db(word, frequency) : chain_nf_max_db;
        end

        // input 1 dB compression: the line through -40 dBm, crossed by interpolation
        p1db = 1000.0;
        last_deficit = 0.0;
        for (int p = 0; p < POWERS; p++) begin
            pin[p] = -40.0 + p;
            run($sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (pin[p] / 10.0)) * share, rf_tone, if_tone);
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
        $display("cg_db = %0.3f", cg_db);
        $display("lna_gain_db = %0.3f", 20.0 * $log10(c_abs(dut.lna_gain(word, F_RF))));
        $display("match_resistance_ohm = %0.2f", dut.match_resistance(word, F_RF));
        $display("s11_max_db = %0.3f", s11_max_db);
        $display("nf_max_db = %0.3f", nf_max_db);
        $display("chain_nf_max_db = %0.3f", chain_nf_max_db);
        $display("p1db_dbm = %0.3f", p1db);
        $finish;
    end

endmodule
