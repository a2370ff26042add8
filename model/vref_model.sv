// =============================================================================
// vref_model.sv  Real-number model of the bandgap reference
// =============================================================================
// VREF against temperature, supply and trim code, for the chip's own
// simulations. Every parameter is read from a file that the model bench
// writes from block runs at one corner (benches/model.py); a missing name,
// a garbled line or a missing file stops the simulation. The parameter file
// is named by the parameter PARAMETER_FILE, or by +vref_model_params=FILE.
//
// The bandgap form of VBE(T) is that of "Expression for the Temperature
// Dependence of the Bandgap Voltage of Silicon", sections 3 and 4, equation (8).

module vref_model #(
    parameter string PARAMETER_FILE = "vref_model.params"
) (
    input  real        temperature,  // C
    input  real        vdd,          // V
    input  logic [4:0] trim,
    output real        vref          // V
);

    // -------------------------------------------------------------------------
    // Constants and structure
    // -------------------------------------------------------------------------
    localparam real BOLTZMANN_OVER_Q = 8.617333262e-5;  // V/K
    localparam real KELVIN           = 273.15;
    localparam real T0               = 300.15;          // 27 C
    localparam real AREA_RATIO       = 8.0;             // Q2 emitter area over Q1's

    // Unit devices of each group
    localparam real Q1_UNITS = 64.0;
    localparam real Q2_UNITS = 128.0;
    localparam real QC_UNITS = 64.0;
    localparam real Q3_UNITS = 8.0;

    localparam int  LADDER_SEGMENTS = 31;
    localparam int  ITERATIONS      = 50;

    // Specified operating range
    localparam real TEMPERATURE_MIN = -40.0;
    localparam real TEMPERATURE_MAX = 125.0;
    localparam real VDD_MIN         = 3.0;
    localparam real VDD_MAX         = 3.6;

    // -------------------------------------------------------------------------
    // Parameters from the block runs
    // -------------------------------------------------------------------------
    string names[$];
    real   values[$];
    bit    loaded = 0;

    // Q1 unit at the bench's PTAT current ic_ref0 (T/T0)^n
    real vg0, vbe0, m_prime, n_exponent, ic_ref0;

    // Emission coefficient NF(T) and current gains
    real nf0, tnf;
    real beta1_0, beta1_xtb, beta1_eb;
    real beta2_0, beta2_xtb, beta2_eb;

    // Collector-substrate leakage of one Nx=1 and one Nx=4 unit
    real leak1_i0, leak1_xti, leak1_ea;
    real leak4_i0, leak4_xti, leak4_ea;

    // Resistors and the ec mirror's ratio, R0 (1 + tc1 dT + tc2 dT^2), and the ladder's segments
    real r1_0, r1_tc1, r1_tc2;
    real r2_0, r2_tc1, r2_tc2;
    real r3_0, r3_tc1, r3_tc2;
    real r4_0, r4_tc1, r4_tc2;
    real ra_0, ra_tc1, ra_tc2;
    real rb_0, rb_tc1, rb_tc2;
    real rl1_0, rl1_tc1, rl1_tc2;
    real rl2_0, rl2_tc1, rl2_tc2;
    real ladder_tc1, ladder_tc2;
    real segment[LADDER_SEGMENTS];
    real rt_share;
    real mirror_0, mirror_tc1, mirror_tc2;

    // Supply
    real line_sensitivity, vdd_reference;

    function automatic real lookup(string name);
        foreach (names[index])
            if (names[index] == name)
                return values[index];
        $fatal(1, "vref_model: parameter %s is missing from %s", name, PARAMETER_FILE);
        return 0.0;
    endfunction

    task automatic load(string path);
        integer file, fields, line_number;
        string  line, name, extra;
        real    value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "vref_model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line == "\n")
                continue;
            fields = $sscanf(line, "%s %f %s", name, value, extra);
            if (fields != 2)
                $fatal(1, "vref_model: %s line %0d is not 'name value': %s", path, line_number, line);
            names.push_back(name);
            values.push_back(value);
        end
        $fclose(file);
        if (names.size() == 0)
            $fatal(1, "vref_model: %s holds no parameter", path);
    endtask

    initial begin
        string path;
        path = PARAMETER_FILE;
        void'($value$plusargs("vref_model_params=%s", path));
        load(path);

        vg0        = lookup("vg0");
        vbe0       = lookup("vbe0");
        m_prime    = lookup("m_prime");
        n_exponent = lookup("n_exponent");
        ic_ref0    = lookup("ic_ref0");

        nf0 = lookup("nf0");
        tnf = lookup("tnf");
        beta1_0 = lookup("beta1_0");  beta1_xtb = lookup("beta1_xtb");  beta1_eb = lookup("beta1_eb");
        beta2_0 = lookup("beta2_0");  beta2_xtb = lookup("beta2_xtb");  beta2_eb = lookup("beta2_eb");

        leak1_i0 = lookup("leak1_i0");  leak1_xti = lookup("leak1_xti");  leak1_ea = lookup("leak1_ea");
        leak4_i0 = lookup("leak4_i0");  leak4_xti = lookup("leak4_xti");  leak4_ea = lookup("leak4_ea");

        r1_0  = lookup("r1_0");   r1_tc1  = lookup("r1_tc1");   r1_tc2  = lookup("r1_tc2");
        r2_0  = lookup("r2_0");   r2_tc1  = lookup("r2_tc1");   r2_tc2  = lookup("r2_tc2");
        r3_0  = lookup("r3_0");   r3_tc1  = lookup("r3_tc1");   r3_tc2  = lookup("r3_tc2");
        r4_0  = lookup("r4_0");   r4_tc1  = lookup("r4_tc1");   r4_tc2  = lookup("r4_tc2");
        ra_0  = lookup("ra_0");   ra_tc1  = lookup("ra_tc1");   ra_tc2  = lookup("ra_tc2");
        rb_0  = lookup("rb_0");   rb_tc1  = lookup("rb_tc1");   rb_tc2  = lookup("rb_tc2");
        rl1_0 = lookup("rl1_0");  rl1_tc1 = lookup("rl1_tc1");  rl1_tc2 = lookup("rl1_tc2");
        rl2_0 = lookup("rl2_0");  rl2_tc1 = lookup("rl2_tc1");  rl2_tc2 = lookup("rl2_tc2");
        ladder_tc1 = lookup("ladder_tc1");
        ladder_tc2 = lookup("ladder_tc2");
        for (int index = 0; index < LADDER_SEGMENTS; index++)
            segment[index] = lookup($sformatf("segment%0d", index));
        rt_share   = lookup("rt_share");
        mirror_0   = lookup("mirror_0");  mirror_tc1 = lookup("mirror_tc1");  mirror_tc2 = lookup("mirror_tc2");

        line_sensitivity = lookup("line_sensitivity");
        vdd_reference    = lookup("vdd_reference");

        loaded = 1;
        evaluate();
    end

    // -------------------------------------------------------------------------
    // Equations
    // -------------------------------------------------------------------------
    function automatic real resistor(real r0, real tc1, real tc2, real delta);
        return r0 * (1.0 + tc1 * delta + tc2 * delta * delta);
    endfunction

    // Saturation-current form: I0 x^XTI exp(EA/VT0 (1 - 1/x)), x = T/T0
    function automatic real thermal_law(real i0, real xti, real ea, real x);
        return i0 * x ** xti * $exp(ea / (BOLTZMANN_OVER_Q * T0) * (1.0 - 1.0 / x));
    endfunction

    // Current ratio I1/I2 that the load RL2 and the tap of RL1 impose
    function automatic real tap_ratio(int code, real delta);
        real above;
        above = 0.0;
        for (int index = 0; index < LADDER_SEGMENTS - code; index++)
            above += segment[index];
        above = resistor(above, ladder_tc1, ladder_tc2, delta);
        return resistor(rl2_0, rl2_tc1, rl2_tc2, delta)
             / (resistor(rl1_0, rl1_tc1, rl1_tc2, delta) + above);
    endfunction

    function automatic real reference_voltage(real celsius, real supply_volts, int code);
        real kelvin, x, delta, vt, nf;
        real r1, r2, r3, r4, ra, rb, p, mirror, beta1, beta2, leak1, leak2;
        real vbe_ref, ratio, dvbe, ie2, ic2, ic1, iconst, icc, dce, vbe1;
        real ptat, curvature, leakage, vb, base_current, result;

        kelvin = celsius + KELVIN;
        x      = kelvin / T0;
        delta  = kelvin - T0;
        vt     = BOLTZMANN_OVER_Q * kelvin;

        // Emission coefficient, gains, leakage
        nf    = nf0 * (1.0 + tnf * delta);
        beta1 = thermal_law(beta1_0, beta1_xtb, beta1_eb, x);
        beta2 = thermal_law(beta2_0, beta2_xtb, beta2_eb, x);
        leak1 = Q1_UNITS * thermal_law(leak1_i0, leak1_xti, leak1_ea, x);
        leak2 = Q2_UNITS * thermal_law(leak4_i0, leak4_xti, leak4_ea, x);

        // Resistors and ratios
        r1     = resistor(r1_0, r1_tc1, r1_tc2, delta);
        r2     = resistor(r2_0, r2_tc1, r2_tc2, delta);
        r3     = resistor(r3_0, r3_tc1, r3_tc2, delta);
        r4     = resistor(r4_0, r4_tc1, r4_tc2, delta);
        ra     = resistor(ra_0, ra_tc1, ra_tc2, delta);
        rb     = resistor(rb_0, rb_tc1, rb_tc2, delta);
        p      = tap_ratio(code, delta);
        mirror = resistor(mirror_0, mirror_tc1, mirror_tc2, delta);

        // Q1 unit at the bench's current, equation (8)
        vbe_ref = vg0 * (1.0 - x) + x * vbe0 - (m_prime - n_exponent) * vt * $ln(x);

        // Pair: dVBE = NF VT ln(8 IC1/IC2), with IC1 = p (IC2 + leak2) - leak1
        ratio = p;
        for (int step = 0; step < ITERATIONS; step++) begin
            dvbe  = nf * vt * $ln(AREA_RATIO * ratio);
            ie2   = dvbe / r1;
            ic2   = ie2 * beta2 / (beta2 + 1.0);
            ic1   = p * (ic2 + leak2) - leak1;
            ratio = ic1 / ic2;
        end
        vbe1 = vbe_ref + nf * vt * $ln(ic1 / (Q1_UNITS * ic_ref0 * x ** n_exponent));

        // VB = VBE1 + PTAT term + leakage term + curvature term
        ptat    = (r2 / r1) * dvbe * (1.0 + p * (beta2 / (beta2 + 1.0)) * (1.0 + 1.0 / beta1));
        leakage = r2 * (p * leak2 - leak1) * (1.0 + 1.0 / beta1);

        // Qc carries Iconst, mirrored from V(vt)/R4, plus the current of R3, so
        // the curvature term and VREF are solved together
        dce    = 0.0;
        result = (vbe1 + ptat + leakage) * (1.0 + ra / rb);
        for (int step = 0; step < ITERATIONS; step++) begin
            iconst    = mirror * result * rb / (ra + rb) * rt_share / r4;
            icc       = (iconst + dce / r3) * beta1 / (beta1 + 1.0);
            dce       = nf * vt * $ln(ic1 / icc);
            curvature = (r2 / r3) * dce;
            vb        = vbe1 + ptat + leakage + curvature;

            // Gain 1 + Ra/Rb, and the base currents of Q1, Q2, Qc and Q3 through Ra
            base_current = ic1 / beta1 + ic2 / beta2 + icc / beta1 + ic1 * (Q3_UNITS / Q1_UNITS) / beta1;
            result       = vb * (1.0 + ra / rb) + ra * base_current;
        end
        return result + line_sensitivity * (supply_volts - vdd_reference);
    endfunction

    // -------------------------------------------------------------------------
    // Output
    // -------------------------------------------------------------------------
    bit warned_temperature = 0;
    bit warned_supply      = 0;

    task automatic evaluate();
        // An unknown code reads as 0 V; it is reported once time runs, since
        // the pins are commonly unknown at time 0
        if ($isunknown(trim)) begin
            if ($time > 0)
                $warning("vref_model: trim code %b is unknown at %0t", trim, $time);
            vref = 0.0;
            return;
        end
        if (temperature < TEMPERATURE_MIN || temperature > TEMPERATURE_MAX) begin
            if (!warned_temperature)
                $warning("vref_model: %0.1f C lies outside %0.0f to %0.0f C", temperature,
                         TEMPERATURE_MIN, TEMPERATURE_MAX);
            warned_temperature = 1;
        end else
            warned_temperature = 0;
        if (vdd < VDD_MIN || vdd > VDD_MAX) begin
            if (!warned_supply)
                $warning("vref_model: VDD of %0.3f V lies outside %0.1f to %0.1f V", vdd, VDD_MIN, VDD_MAX);
            warned_supply = 1;
        end else
            warned_supply = 0;
        vref = reference_voltage(temperature, vdd, trim);
    endtask

    always @(temperature, vdd, trim)
        if (loaded)
            evaluate();

endmodule
