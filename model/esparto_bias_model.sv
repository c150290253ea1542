`timescale 1ns / 1fs

module esparto_bias_model (
    input  logic enable,
    input  logic bypass,
    output logic ready,
    output real  vmid
);

    import esparto_model_pkg::*;

    real vmid_v;
    real start_s;
    real enabled_s;

    // the start with the tail filter bypassed, where the file gives it; bias_start_s holds
    // five time constants of the filter in circuit
    task load();
        vmid_v = real_parameter("vmid_v");
        if (has_parameter("bias_bypass_start_s"))
            start_s = real_parameter("bias_bypass_start_s");
        else
            start_s = real_parameter("bias_start_s");
    endtask

    initial begin
        load();
        ready = 1'b0;
        vmid = 0.0;
    end

    // start-up after enable
    always begin
        @(posedge enable);
        enabled_s = $realtime * 1.0e-9;
        fork
            #(to_ns(start_s));
            @(negedge enable);
        join_any
        disable fork;

        if (enable) begin
            ready = 1'b1;
            vmid = vmid_v;
            @(negedge enable);
        end
        ready = 1'b0;
        vmid = 0.0;
    end

    // the search counts on the tail that the bypass left, so the bypass must not open first
    always @(negedge bypass)
        if (enable === 1'b1 && ready !== 1'b1)
            assertion_failed($sformatf("the tail filter's bypass opened %.2f us after enable, before the bias start at %.2f us",
                                       ($realtime * 1.0e-9 - enabled_s) * 1.0e6, start_s * 1.0e6));

endmodule
