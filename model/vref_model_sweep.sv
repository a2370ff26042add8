// =============================================================================
// vref_model_sweep.sv  Temperature and code sweep of vref_model
// =============================================================================
// Plusargs: +vdd=V +code_first=N +code_last=N +celsius_first=C
// +celsius_last=C +celsius_step=C +out=FILE, and the model's own
// +vref_model_params=FILE. Every one is required.

module vref_model_sweep;

    real        temperature;
    real        vdd;
    logic [4:0] trim;
    real        vref;

    vref_model dut (.temperature(temperature), .vdd(vdd), .trim(trim), .vref(vref));

    function automatic real real_argument(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "vref_model_sweep: +%s is required", name);
        return value;
    endfunction

    initial begin
        int    code_first, code_last, file, points;
        real   first, last, step;
        string output_path;

        vdd   = real_argument("vdd");
        first = real_argument("celsius_first");
        last  = real_argument("celsius_last");
        step  = real_argument("celsius_step");
        if (!$value$plusargs("code_first=%d", code_first) || !$value$plusargs("code_last=%d", code_last))
            $fatal(1, "vref_model_sweep: +code_first and +code_last are required");
        if (!$value$plusargs("out=%s", output_path))
            $fatal(1, "vref_model_sweep: +out is required");
        if (step <= 0.0 || last < first || code_first < 0 || code_last > 31 || code_last < code_first)
            $fatal(1, "vref_model_sweep: empty or reversed sweep");

        file = $fopen(output_path, "w");
        if (file == 0)
            $fatal(1, "vref_model_sweep: cannot write %s", output_path);
        $fdisplay(file, "# vref_model sweep at %0.3f V, written by model/vref_model_sweep.sv", vdd);
        $fdisplay(file, "# celsius code vdd_v vref_v");

        trim        = code_first[4:0];
        temperature = first;
        #1;
        points = 0;
        for (int code = code_first; code <= code_last; code++) begin
            trim = code[4:0];
            for (int index = 0; first + index * step <= last + 1e-9; index++) begin
                temperature = first + index * step;
                #1;
                $fdisplay(file, "%8.3f %2d %6.3f %.9f", temperature, code, vdd, vref);
                points++;
            end
        end
        $fclose(file);
        $display("vref_model_sweep: %0d points written to %s", points, output_path);
        $finish;
    end

endmodule
