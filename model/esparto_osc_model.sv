`timescale 1ns / 1fs

module esparto_osc_model (
    input  logic       running,
    input  real        vctrl,
    input  logic [3:0] bank,
    output real        frequency,
    output real        phase,
    output real        phase_time
);

    import esparto_model_pkg::*;

    function real now_s();
        return $realtime * 1.0e-9;
    endfunction

    localparam real COMPLIANCE_V = 0.45;
    localparam int  MAX_KNOTS = 16;

    real vdd, vmid;
    real f_low [16];
    real f_mid [16];
    real f_high [16];

    // each code's curve through its knots, with the fit's slopes there
    int  knots;
    real knot_v [MAX_KNOTS];
    real knot_hz [16][MAX_KNOTS];
    real knot_slope [16][MAX_KNOTS];

    // benches shift a code's curve, or hold the oscillator at a fixed frequency (0 is off)
    real shift_hz [16];
    real forced_hz;
    event retune;

    task load();
        vdd = real_parameter("vdd_v");
        vmid = real_parameter("vmid_v");
        knots = $rtoi(real_parameter("tune_knots"));
        if (knots < 2 || knots > MAX_KNOTS)
            $fatal(1, "%0d tuning knots, not 2 to %0d", knots, MAX_KNOTS);
        for (int k = 0; k < knots; k++)
            knot_v[k] = real_parameter($sformatf("tune_v%0d", k));
        for (int code = 0; code < 16; code++) begin
            f_low[code] = real_parameter($sformatf("f_low_hz_c%0d", code));
            f_mid[code] = real_parameter($sformatf("f_mid_hz_c%0d", code));
            f_high[code] = real_parameter($sformatf("f_high_hz_c%0d", code));
            for (int k = 0; k < knots; k++) begin
                knot_hz[code][k] = real_parameter($sformatf("f_v%0d_hz_c%0d", k, code));
                knot_slope[code][k] = real_parameter($sformatf("g_v%0d_hz_per_v_c%0d", k, code));
            end
            shift_hz[code] = 0.0;
        end
        forced_hz = 0.0;
    endtask

    initial begin
        load();
        frequency = 0.0;
        phase = 0.0;
        phase_time = 0.0;
    end

    // cubic between the knots, straight past both ends
    function real curve(int code, real v);
        int k;
        real h, t;

        if (v <= knot_v[0])
            return knot_hz[code][0] + knot_slope[code][0] * (v - knot_v[0]);
        if (v >= knot_v[knots - 1])
            return knot_hz[code][knots - 1] + knot_slope[code][knots - 1] * (v - knot_v[knots - 1]);
        k = 0;
        while (v >= knot_v[k + 1])
            k++;
        h = knot_v[k + 1] - knot_v[k];
        t = (v - knot_v[k]) / h;
        return (2.0 * t ** 3 - 3.0 * t ** 2 + 1.0) * knot_hz[code][k]
             + (t ** 3 - 2.0 * t ** 2 + t) * h * knot_slope[code][k]
             + (-2.0 * t ** 3 + 3.0 * t ** 2) * knot_hz[code][k + 1]
             + (t ** 3 - t ** 2) * h * knot_slope[code][k + 1];
    endfunction

    // The curve's rise from vmid is scaled on each side to f_low and f_high, which it meets as
    // fitted, so a bench that sets f_low and f_high to f_mid makes the code flat.
    function real tuning(int code, real v);
        real end_v, end_hz, span;

        end_v = v < vmid ? COMPLIANCE_V : vdd - COMPLIANCE_V;
        end_hz = v < vmid ? f_low[code] : f_high[code];
        span = curve(code, end_v) - curve(code, vmid);
        if (span == 0.0)
            return f_mid[code] + shift_hz[code];
        return f_mid[code] + shift_hz[code]
             + (end_hz - f_mid[code]) * (curve(code, v) - curve(code, vmid)) / span;
    endfunction

    // phase in cycles, at a constant frequency between updates
    always @(vctrl, bank, running, retune) begin
        phase += frequency * (now_s() - phase_time);
        phase_time = now_s();

        if (running !== 1'b1 || ^bank === 1'bx)
            frequency = 0.0;
        else if (forced_hz > 0.0)
            frequency = forced_hz;
        else
            frequency = tuning(int'(bank), vctrl);
    end

endmodule
