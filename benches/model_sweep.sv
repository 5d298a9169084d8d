// -----------------------------------------------------------------------------
// model_sweep.sv  -  receive model's figures at every trim word
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module model_sweep;

    localparam real PI      = 3.14159265358979;
    localparam real F_RF    = 4.0e9;
    localparam real F_LO    = 3.5e9;
    localparam real F_IF    = 0.5e9;
    localparam real STEP    = 1.0e-12;
    localparam real T_RUN   = 10.0e-9;
    localparam real T_START = 6.0e-9;    // whole periods of 0.5, 3.5, 4 and 7.5 GHz
    localparam real P_IN    = -40.0;     // dBm available
    localparam int  WORDS   = 32;
    localparam int  FREQS   = 18;

    real        rf;
    logic       lo;
    logic [3:0] code = 4'd0;
    logic       half = 1'b0;
    real        if_out;
    real        if_quiet;

    toluma_rx #(.F_RF(F_RF), .STEP(STEP)) dut (.*);

    // the same chain without its input noise, beside it on the same rf
    toluma_rx #(.F_RF(F_RF), .STEP(STEP), .NOISE(1'b0)) quiet (
        .rf     (rf),
        .lo     (lo),
        .code   (code),
        .half   (half),
        .if_out (if_quiet)
    );

    // ------------------------------------------------------------------ one run
    task automatic run(input real amplitude, output real rf_tone, output real if_tone,
                       output real quiet_tone);
        real t;
        real rf_cos, rf_sin, if_cos, if_sin, quiet_cos, quiet_sin;
        int  samples;
        rf_cos    = 0.0;
        rf_sin    = 0.0;
        if_cos    = 0.0;
        if_sin    = 0.0;
        quiet_cos = 0.0;
        quiet_sin = 0.0;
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
                quiet_cos += if_quiet * $cos(2.0 * PI * F_IF * t);
                quiet_sin += if_quiet * $sin(2.0 * PI * F_IF * t);
                samples++;
            end
        end
        rf_tone    = 2.0 / samples * $sqrt(rf_cos * rf_cos + rf_sin * rf_sin);
        if_tone    = 2.0 / samples * $sqrt(if_cos * if_cos + if_sin * if_sin);
        quiet_tone = 2.0 / samples * $sqrt(quiet_cos * quiet_cos + quiet_sin * quiet_sin);
    endtask

    function automatic real greater(input real a, input real b);
        return a > b ? a : b;
    endfunction

    // ------------------------------------------------------------------ words
    initial begin
        real      word;
        real      rf_tone;
        real      if_tone;
        real      quiet_tone;
        real      share;
        real      amplitude;
        real      cg_db;
        real      cg_quiet_db;
        real      s11_max_db;
        real      nf_max_db;
        real      chain_nf_max_db;
        real      frequency;
        real      s11_db;
        complex_t one;
        string    params;

        if (!$value$plusargs("params=%s", params))
            $fatal(1, "model_sweep: no +params=FILE");
        dut.setup(params);
        quiet.setup(params);
        one = new(1.0, 0.0);

        for (int w = 0; w < WORDS; w++) begin
            code = 4'(w / 2);
            half = 1'(w % 2);
            word = code + 0.5 * half;
            #1;

            // conversion gain, rf_in seeing the source through the match
            share     = c_abs(c_add(one, dut.s11(word, F_RF))) / 2.0;
            amplitude = $sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** (P_IN / 10.0)) * share;
            run(amplitude, rf_tone, if_tone, quiet_tone);
            cg_db       = 20.0 * $log10(if_tone / rf_tone);
            cg_quiet_db = 20.0 * $log10(quiet_tone / rf_tone);

            // band figures on the 0.1 GHz grid
            s11_max_db      = -1000.0;
            nf_max_db       = -1000.0;
            chain_nf_max_db = -1000.0;
            for (int f = 0; f < FREQS; f++) begin
                frequency       = 3.1e9 + f * 0.1e9;
                s11_db          = 20.0 * $log10(c_abs(dut.s11(word, frequency)));
                s11_max_db      = greater(s11_max_db, s11_db);
                nf_max_db       = greater(nf_max_db, dut.noise_figure_db(word, frequency));
                chain_nf_max_db = greater(chain_nf_max_db,
                                          dut.chain_noise_figure_db(word, frequency));
            end

            $display({"row word=%0.1f cg_db=%0.3f cg_quiet_db=%0.3f lna_gain_db=%0.3f",
                      " match_resistance_ohm=%0.2f s11_max_db=%0.3f nf_max_db=%0.3f",
                      " chain_nf_max_db=%0.3f"},
                     word, cg_db, cg_quiet_db, 20.0 * $log10(c_abs(dut.lna_gain(word, F_RF))),
                     dut.match_resistance(word, F_RF), s11_max_db, nf_max_db, chain_nf_max_db);
        end

        $display("words = %0d", WORDS);
        $finish;
    end

endmodule
