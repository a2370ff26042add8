// =============================================================================
// vref_model_test.sv  Self-checking testbench of vref_model
// =============================================================================
// +check=known +expected=V   VREF at 27 C, 3.3 V and mid code within 1 uV
// +check=codes               the 16 to 17 step near 0.135 %, VREF rising with code

module vref_model_test;

    real        temperature;
    real        vdd;
    logic [4:0] trim;
    real        vref;

    vref_model dut (.temperature(temperature), .vdd(vdd), .trim(trim), .vref(vref));

    int failures = 0;

    task automatic require(bit condition, string message);
        if (!condition) begin
            failures++;
            $display("vref_model_test: FAIL %s", message);
        end
    endtask

    initial begin
        string check;
        real   expected, mid, step, previous;

        if (!$value$plusargs("check=%s", check))
            $fatal(1, "vref_model_test: +check=known or +check=codes is required");

        temperature = 27.0;
        vdd         = 3.3;
        trim        = 5'd16;
        #1;
        mid = vref;

        // Known answer at T0 and mid code
        if (check == "known") begin
            if (!$value$plusargs("expected=%f", expected))
                $fatal(1, "vref_model_test: +expected is required");
            require(mid > expected - 1e-6 && mid < expected + 1e-6,
                   $sformatf("VREF %.9f V, expected %.9f V", mid, expected));

        // Trim steps
        end else if (check == "codes") begin
            trim = 5'd17;
            #1;
            step = (vref / mid - 1.0) * 100.0;
            require(step > 0.12 && step < 0.15, $sformatf("code 16 to 17 moves VREF by %.4f %%", step));
            trim = 5'd0;
            #1;
            previous = vref;
            for (int code = 1; code < 32; code++) begin
                trim = code[4:0];
                #1;
                require(vref > previous, $sformatf("VREF falls from code %0d to %0d", code - 1, code));
                previous = vref;
            end

        end else
            $fatal(1, "vref_model_test: unknown check %s", check);

        if (failures)
            $fatal(1, "vref_model_test: %s, %0d failures", check, failures);
        $display("vref_model_test: %s passed, VREF %.9f V at mid code", check, mid);
        $finish;
    end

endmodule
