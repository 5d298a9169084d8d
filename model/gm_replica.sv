// -----------------------------------------------------------------------------
// gm_replica.sv  -  real-number replica pair with its dV and kdV strings
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gm_replica #(
    parameter string PARAMS = ""
) (
    input  logic [3:0] code,
    input  logic       half,
    input  logic       rep_en,
    input  logic       swap,
    input  real        scale,       // multiplies the tabulated law
    output real        out,         // differential output, V
    output real        reference,   // kdV from the k string, V
    output real        gain         // gm.R at the present word, 0 when off
);

    localparam int POINTS = 5;

    int  law_code [POINTS];
    real law_gmr  [POINTS];
    real delta_v;
    real target;
    int  revision = 0;

    // ------------------------------------------------------------------ law
    // Linear between the tabulated codes, and along the end segments beyond
    // them, because word 15.5 (code 15, half 1) lies past the last point.
    function automatic real law(input real word);
        int segment;
        segment = 0;
        while (segment < POINTS - 2 && word > law_code[segment + 1])
            segment++;
        return law_gmr[segment] + (word - law_code[segment])
               * (law_gmr[segment + 1] - law_gmr[segment])
               / (law_code[segment + 1] - law_code[segment]);
    endfunction

    function automatic real gmr(input real word);
        return scale * law(word);
    endfunction

    // ------------------------------------------------------------------ parameter file
    task automatic load(input string path);
        int    file;
        int    line_number;
        int    fields;
        int    seen [POINTS + 2];
        int    index;
        string line;
        string name;
        string text;
        string extra;
        real   value;

        law_code = '{0, 4, 8, 12, 15};
        foreach (seen[i])
            seen[i] = 0;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "gm_replica: cannot open %s", path);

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
                $fatal(1, "gm_replica: %s line %0d is not a name and a value: %s",
                       path, line_number, line);

            // a case statement on a string fails at run time in Icarus 13
            index = -1;
            for (int i = 0; i < POINTS; i++)
                if (name == $sformatf("gmr_code_%0d", law_code[i]))
                    index = i;
            if (name == "delta_v_mv")
                index = POINTS;
            if (name == "gmr_target")
                index = POINTS + 1;
            if (index < 0)
                continue;
            if ($sscanf(text, "%f%s", value, extra) != 1 || value != value)
                $fatal(1, "gm_replica: %s line %0d has no number for %s: %s",
                       path, line_number, name, text);
            if (seen[index] != 0)
                $fatal(1, "gm_replica: %s line %0d repeats %s", path, line_number, name);
            seen[index] = line_number;

            if (index < POINTS)
                law_gmr[index] = value;
            else if (index == POINTS)
                delta_v = value * 1e-3;
            else
                target = value;
        end
        $fclose(file);

        for (int i = 0; i < POINTS; i++)
            if (seen[i] == 0)
                $fatal(1, "gm_replica: %s lacks gmr_code_%0d", path, law_code[i]);
        if (seen[POINTS] == 0)
            $fatal(1, "gm_replica: %s lacks delta_v_mv", path);
        if (seen[POINTS + 1] == 0)
            $fatal(1, "gm_replica: %s lacks gmr_target", path);

        // the searches and the bench's inverse need a rising law
        for (int i = 1; i < POINTS; i++)
            if (!(law_gmr[i] > law_gmr[i - 1]))
                $fatal(1, "gm_replica: %s gm.R does not rise from code %0d to %0d",
                       path, law_code[i - 1], law_code[i]);
        if (!(delta_v > 0.0) || !(target > 0.0))
            $fatal(1, "gm_replica: %s needs delta_v_mv and gmr_target above 0", path);

        revision++;
    endtask

    initial
        if (PARAMS != "")
            load(PARAMS);

    // ------------------------------------------------------------------ outputs
    // revision is in the list so that a new file reaches the outputs at once
    always @(code, half, rep_en, swap, scale, revision) begin
        real sign;
        sign = swap ? -1.0 : 1.0;
        if (rep_en === 1'b1 && revision > 0) begin
            gain      = gmr(code + 0.5 * half);
            out       = gain * sign * delta_v;
            reference = sign * target * delta_v;
        end else begin
            gain      = 0.0;
            out       = 0.0;
            reference = 0.0;
        end
    end

endmodule
