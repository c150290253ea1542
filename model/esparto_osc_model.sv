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

    real vdd, vmid;
    real f_low [16];
    real f_mid [16];
    real f_high [16];

    // benches shift a code's curve, or hold the oscillator at a fixed frequency (0 is off)
    real shift_hz [16];
    real forced_hz;
    event retune;

    task load();
        vdd = real_parameter("vdd_v");
        vmid = real_parameter("vmid_v");
        for (int code = 0; code < 16; code++) begin
            f_low[code] = real_parameter($sformatf("f_low_hz_c%0d", code));
            f_mid[code] = real_parameter($sformatf("f_mid_hz_c%0d", code));
            f_high[code] = real_parameter($sformatf("f_high_hz_c%0d", code));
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

    // tuning curve through 0.45 V, vmid and vdd - 0.45 V, extended linearly past both ends
    function real tuning(int code, real v);
        real slope;

        if (v < vmid)
            slope = (f_mid[code] - f_low[code]) / (vmid - COMPLIANCE_V);
        else
            slope = (f_high[code] - f_mid[code]) / (vdd - COMPLIANCE_V - vmid);
        return f_mid[code] + shift_hz[code] + slope * (v - vmid);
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
