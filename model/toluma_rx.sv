// -----------------------------------------------------------------------------
// toluma_rx.sv  -  real-number model of the TOLUMA receive chain
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

// complex arithmetic for the two-port equations
class complex_t;
    real re;
    real im;

    function new(input real re_part = 0.0, input real im_part = 0.0);
        re = re_part;
        im = im_part;
    endfunction

endclass

function automatic real c_abs(input complex_t a);
    return $sqrt(a.re * a.re + a.im * a.im);
endfunction

function automatic complex_t c_add(input complex_t a, input complex_t b);
    c_add = new(a.re + b.re, a.im + b.im);
endfunction

function automatic complex_t c_sub(input complex_t a, input complex_t b);
    c_sub = new(a.re - b.re, a.im - b.im);
endfunction

function automatic complex_t c_mul(input complex_t a, input complex_t b);
    c_mul = new(a.re * b.re - a.im * b.im, a.re * b.im + a.im * b.re);
endfunction

function automatic complex_t c_div(input complex_t a, input complex_t b);
    real denominator;
    denominator = b.re * b.re + b.im * b.im;
    c_div = new((a.re * b.re + a.im * b.im) / denominator,
                (a.im * b.re - a.re * b.im) / denominator);
endfunction

function automatic complex_t c_inv(input complex_t a);
    complex_t one;
    one = new(1.0, 0.0);
    c_inv = c_div(one, a);
endfunction

module toluma_rx #(
    parameter string PARAMS = "",        // parameter file, or load() before use
    parameter real   F_RF   = 4.0e9,     // carrier at which the LNA gain is taken
    parameter real   STEP   = 1.0e-12,   // interval of the rf samples, s
    parameter int    SEED   = 1,
    parameter bit    NOISE  = 1'b1
) (
    input  real        rf,        // v(rf_in), V
    input  logic       lo,        // 1 on the LO's positive half
    input  logic [3:0] code,
    input  logic       half,
    output real        if_out     // v(if_p) - v(if_n), V
);

    localparam real PI        = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real T0        = 290.0;
    localparam real R_SOURCE  = 50.0;

    // ------------------------------------------------------------------ tables
    localparam int CODES      = 5;
    localparam int FREQS      = 18;
    localparam real F_START   = 3.1e9;
    localparam real F_STEP    = 0.1e9;
    localparam int  TABLE     = CODES * FREQS;

    int  table_code [CODES] = '{0, 4, 8, 12, 15};
    real y11_re [TABLE];
    real y11_im [TABLE];
    real y12_re [TABLE];
    real y12_im [TABLE];
    real y21_re [TABLE];
    real y21_im [TABLE];
    real y22_re [TABLE];
    real y22_im [TABLE];
    real en     [TABLE];
    real cin    [CODES];

    real lg;
    real rlg;
    real mixer_gain;
    real mixer_noise;
    real compression_v;
    real f_if;
    real if_pole;

    // ------------------------------------------------------------------ parameter file
    // Every line is a name and a value. The model stops on an unknown layout,
    // a missing value or a repeated one, so a stale or cut file can't run.
    localparam int SCALARS = 7;
    localparam int NAMES   = SCALARS + CODES + 9 * TABLE;

    string names [NAMES];
    real   values [NAMES];
    int    seen [NAMES];

    function automatic string table_name(input string base, input int c, input int f);
        return $sformatf("%s_%0d_%0d", base, table_code[c], f);
    endfunction

    task automatic name_list();
        string bases [9];
        int    index;
        bases = '{"y11_re", "y11_im", "y12_re", "y12_im", "y21_re", "y21_im",
                  "y22_re", "y22_im", "en"};
        names[0] = "lg";
        names[1] = "rlg";
        names[2] = "mixer_gain";
        names[3] = "mixer_noise";
        names[4] = "compression_v";
        names[5] = "f_if";
        names[6] = "if_pole";
        index = SCALARS;
        for (int c = 0; c < CODES; c++)
            names[index++] = $sformatf("cin_%0d", table_code[c]);
        for (int b = 0; b < 9; b++)
            for (int c = 0; c < CODES; c++)
                for (int f = 0; f < FREQS; f++)
                    names[index++] = table_name(bases[b], c, f);
    endtask

    task automatic load(input string path);
        int    file;
        int    line_number;
        int    fields;
        int    index;
        string line;
        string name;
        string text;
        string extra;
        real   value;

        name_list();
        foreach (seen[i])
            seen[i] = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "toluma_rx: cannot open %s", path);

        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#" || line[i] == 8'd10 || line[i] == 8'd13) begin
                    line = line.substr(0, i - 1);
                    break;
                end
            fields = $sscanf(line, "%s %s %s", name, text, extra);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "toluma_rx: %s line %0d is not a name and a value", path, line_number);
            index = -1;
            for (int i = 0; i < NAMES; i++)
                if (name == names[i])
                    index = i;
            if (index < 0)
                continue;
            if ($sscanf(text, "%f%s", value, extra) != 1 || value != value)
                $fatal(1, "toluma_rx: %s line %0d has no number for %s", path, line_number, name);
            if (seen[index] != 0)
                $fatal(1, "toluma_rx: %s line %0d repeats %s", path, line_number, name);
            seen[index] = line_number;
            values[index] = value;
        end
        $fclose(file);

        for (int i = 0; i < NAMES; i++)
            if (seen[i] == 0)
                $fatal(1, "toluma_rx: %s lacks %s", path, names[i]);

        lg            = values[0];
        rlg           = values[1];
        mixer_gain    = values[2];
        mixer_noise   = values[3];
        compression_v = values[4];
        f_if          = values[5];
        if_pole       = values[6];
        for (int c = 0; c < CODES; c++)
            cin[c] = values[SCALARS + c];
        for (int t = 0; t < TABLE; t++) begin
            y11_re[t] = values[SCALARS + CODES + 0 * TABLE + t];
            y11_im[t] = values[SCALARS + CODES + 1 * TABLE + t];
            y12_re[t] = values[SCALARS + CODES + 2 * TABLE + t];
            y12_im[t] = values[SCALARS + CODES + 3 * TABLE + t];
            y21_re[t] = values[SCALARS + CODES + 4 * TABLE + t];
            y21_im[t] = values[SCALARS + CODES + 5 * TABLE + t];
            y22_re[t] = values[SCALARS + CODES + 6 * TABLE + t];
            y22_im[t] = values[SCALARS + CODES + 7 * TABLE + t];
            en[t]     = values[SCALARS + CODES + 8 * TABLE + t];
        end
        if (!(mixer_gain > 0.0) || !(compression_v > 0.0) || !(f_if > 0.0) || !(if_pole > 0.0))
            $fatal(1, "toluma_rx: %s has a mixer gain, compression or IF figure not above 0", path);
    endtask

    // ------------------------------------------------------------------ interpolation
    // Linear in the word between the sampled codes, along the end segment past
    // code 15, and linear in frequency on the 0.1 GHz grid.
    localparam int Y11_RE = 0, Y11_IM = 1, Y12_RE = 2, Y12_IM = 3, Y21_RE = 4, Y21_IM = 5,
                   Y22_RE = 6, Y22_IM = 7, EN = 8;

    function automatic real entry(input int kind, input int index);
        case (kind)
            Y11_RE:  return y11_re[index];
            Y11_IM:  return y11_im[index];
            Y12_RE:  return y12_re[index];
            Y12_IM:  return y12_im[index];
            Y21_RE:  return y21_re[index];
            Y21_IM:  return y21_im[index];
            Y22_RE:  return y22_re[index];
            Y22_IM:  return y22_im[index];
            default: return en[index];
        endcase
    endfunction

    // sampled code below the word, and the word's share of the way to the next
    function automatic int segment(input real word);
        segment = 0;
        while (segment < CODES - 2 && word > table_code[segment + 1])
            segment++;
    endfunction

    function automatic real share(input real word, input int c);
        return (word - table_code[c]) / (table_code[c + 1] - table_code[c]);
    endfunction

    function automatic real across(input int kind, input real word, input real freq);
        int  c;
        int  f;
        real u;
        real v;
        real low;
        real high;
        c = segment(word);
        u = share(word, c);
        v = (freq - F_START) / F_STEP;
        if (v < 0.0 || v > FREQS - 1 + 1e-9)
            $fatal(1, "toluma_rx: %g Hz lies outside the tabulated band", freq);
        f = (v >= FREQS - 1) ? FREQS - 2 : int'($floor(v));
        v = v - f;
        low  = (1.0 - v) * entry(kind, c * FREQS + f)       + v * entry(kind, c * FREQS + f + 1);
        high = (1.0 - v) * entry(kind, (c + 1) * FREQS + f) + v * entry(kind, (c + 1) * FREQS + f + 1);
        return (1.0 - u) * low + u * high;
    endfunction

    function automatic real input_capacitance(input real word);
        int c;
        c = segment(word);
        return (1.0 - share(word, c)) * cin[c] + share(word, c) * cin[c + 1];
    endfunction

    // ------------------------------------------------------------------ LNA equations
    // The core is the two-port between gate and drain, Y at the word. Its input
    // admittance with the drain on its own load is Y11 - Y12 Y21 / Y22, which for
    // resistive elements (Y11 = -Y12 = 1/Rf, Y21 = gm - 1/Rf, Y22 = 1/Rf + 1/RL)
    // is 1/R', R' = (Rf + RL) / (1 + gm RL). Lg, its loss and Cin lie in series
    // ahead of the gate.
    function automatic complex_t y(input int row, input int column, input real word, input real freq);
        case (10 * row + column)
            11: y = new(across(Y11_RE, word, freq), across(Y11_IM, word, freq));
            12: y = new(across(Y12_RE, word, freq), across(Y12_IM, word, freq));
            21: y = new(across(Y21_RE, word, freq), across(Y21_IM, word, freq));
            default: y = new(across(Y22_RE, word, freq), across(Y22_IM, word, freq));
        endcase
    endfunction

    function automatic complex_t gate_admittance(input real word, input real freq);
        gate_admittance = c_sub(y(1, 1, word, freq),
                                c_div(c_mul(y(1, 2, word, freq), y(2, 1, word, freq)),
                                      y(2, 2, word, freq)));
    endfunction

    function automatic complex_t input_impedance(input real word, input real freq);
        complex_t series;
        real      omega;
        omega  = 2.0 * PI * freq;
        series = new(rlg, omega * lg - 1.0 / (omega * input_capacitance(word)));
        input_impedance = c_add(series, c_inv(gate_admittance(word, freq)));
    endfunction

    function automatic complex_t s11(input real word, input real freq);
        complex_t z;
        complex_t source;
        z      = input_impedance(word, freq);
        source = new(R_SOURCE, 0.0);
        s11    = c_div(c_sub(z, source), c_add(z, source));
    endfunction

    // v(lna_out) / v(rf_in): the core's gain -Y21/Y22 times the gate's share of rf_in
    function automatic complex_t lna_gain(input real word, input real freq);
        complex_t core;
        complex_t share;
        complex_t minus;
        minus = new(-1.0, 0.0);
        core  = c_mul(minus, c_div(y(2, 1, word, freq), y(2, 2, word, freq)));
        share = c_div(c_inv(gate_admittance(word, freq)), input_impedance(word, freq));
        lna_gain = c_mul(core, share);
    endfunction

    // the resistive match law, with gm, Rf and RL read from the real parts of Y
    function automatic real match_resistance(input real word, input real freq);
        real gm;
        real rf_value;
        real rl_value;
        gm       = across(Y21_RE, word, freq) - across(Y12_RE, word, freq);
        rf_value = -1.0 / across(Y12_RE, word, freq);
        rl_value = 1.0 / (across(Y22_RE, word, freq) + across(Y12_RE, word, freq));
        return (rf_value + rl_value) / (1.0 + gm * rl_value);
    endfunction

    // noise factor from the input-referred density of .noise, source at T0
    function automatic real noise_figure_db(input real word, input real freq);
        real density;
        density = across(EN, word, freq);
        return 10.0 * $log10(1.0 + density * density / (4.0 * BOLTZMANN * T0 * R_SOURCE));
    endfunction

    // The mixer's own noise, an estimate: its IF output density with one switch
    // held on, referred back through the conversion gain and the LNA.
    function automatic real chain_noise_figure_db(input real word, input real freq);
        real density;
        real mixer_referred;
        density        = across(EN, word, freq);
        mixer_referred = mixer_noise / mixer_gain / c_abs(lna_gain(word, freq));
        return 10.0 * $log10(1.0 + (density * density + mixer_referred * mixer_referred)
                                   / (4.0 * BOLTZMANN * T0 * R_SOURCE));
    endfunction

    // ------------------------------------------------------------------ band figures
    // worst over 3.1 to 4.8 GHz on the tabulated grid
    localparam int S11_BAND = 0, NF_BAND = 1, CHAIN_NF_BAND = 2;

    function automatic real band_worst(input int figure, input real word);
        real value;
        real freq;
        band_worst = -1000.0;
        for (int f = 0; f < FREQS; f++) begin
            freq = F_START + f * F_STEP;
            case (figure)
                S11_BAND: value = 20.0 * $log10(c_abs(s11(word, freq)));
                NF_BAND:  value = noise_figure_db(word, freq);
                default:  value = chain_noise_figure_db(word, freq);
            endcase
            if (value > band_worst)
                band_worst = value;
        end
    endfunction

    // ------------------------------------------------------------------ signal path
    real word;
    real gain;
    real density;
    real noise_sigma;
    real filter_state;
    real filter_alpha;
    real filter_norm;
    int  seed;

    int  revision = 0;

    task automatic setup(input string path);
        load(path);
        seed         = SEED;
        filter_state = 0.0;
        // one pole at if_pole, normalised so that the IF keeps the mixer's gain
        filter_alpha = 1.0 - $exp(-2.0 * PI * if_pole * STEP);
        filter_norm  = $sqrt(1.0 + (f_if / if_pole) * (f_if / if_pole));
        revision++;
    endtask

    initial begin
        if_out = 0.0;
        if (PARAMS != "")
            setup(PARAMS);
    end

    // revision is in the list so that a new file reaches the gain at once
    always @(code, half, revision)
        if (revision > 0) begin
            word        = code + 0.5 * half;
            gain        = c_abs(lna_gain(word, F_RF));
            density     = across(EN, word, F_RF);
            noise_sigma = NOISE ? density * $sqrt(0.5 / STEP) : 0.0;
        end

    // Each rf sample: input noise, LNA gain, the compression law at the LNA
    // output, commutation by the LO, then the IF pole. A square LO passes 2/pi
    // of the input to the IF, so the commutated signal is scaled by pi/2 to give
    // the mixer's measured conversion gain.
    always @(rf) begin
        real noisy;
        real amplified;
        real commuted;
        if (revision == 0)
            $fatal(1, "toluma_rx: rf arrived before a parameter file");
        noisy     = rf + noise_sigma * $dist_normal(seed, 0, 1000000) * 1.0e-6;
        amplified = compression_v * $tanh(gain * noisy / compression_v);
        commuted  = (lo === 1'b1 ? 1.0 : -1.0) * (PI / 2.0) * mixer_gain * amplified;
        filter_state = filter_state + filter_alpha * (commuted - filter_state);
        if_out = filter_norm * filter_state;
    end

endmodule
