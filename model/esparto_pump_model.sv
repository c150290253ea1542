`timescale 1ns / 1fs

module esparto_pump_model (
    input  logic       ready,
    input  logic       hold,
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic [3:0] icp,
    output logic       up,
    output logic       dn,
    output real        current
);

    import esparto_model_pkg::*;

    real lsb_a;
    real sink_a;
    real fitted_code;
    real mismatch;
    real reset_s;

    logic clearing;

    task load();
        lsb_a = real_parameter("icp_lsb_a");
        sink_a = real_parameter("sink_a");
        fitted_code = real_parameter("icp_code");
        mismatch = real_parameter("mismatch");
        reset_s = real_parameter("reset_s");
    endtask

    initial begin
        load();
        up = 1'b0;
        dn = 1'b0;
        clearing = 1'b0;
        current = 0.0;
    end

    // tri-state pfd
    always @(posedge ref_clk)
        if (ready && !hold && !clearing) up = 1'b1;

    always @(posedge div_clk)
        if (ready && !hold && !clearing) dn = 1'b1;

    always @(up, dn)
        if (up && dn && !clearing) begin
            clearing = 1'b1;
            #(to_ns(reset_s));
            up = 1'b0;
            dn = 1'b0;
            clearing = 1'b0;
        end

    always @(posedge hold, negedge ready) begin
        up = 1'b0;
        dn = 1'b0;
    end

    // pump current into the filter
    // the fit gives the sink at its own code, so the sink is scaled with the code in use
    always @(up, dn, icp, ready) begin
        real source;

        source = (^icp === 1'bx) ? 0.0 : real'(icp) * lsb_a;
        if (!ready)
            current = 0.0;
        else
            current = (up ? source * (1.0 + mismatch) : 0.0) - (dn ? source : 0.0)
                    - sink_a * real'(icp) / fitted_code;
    end

endmodule
