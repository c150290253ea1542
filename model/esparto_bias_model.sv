`timescale 1ns / 1fs

module esparto_bias_model (
    input  logic enable,
    output logic ready,
    output real  vmid
);

    import esparto_model_pkg::*;

    real vmid_v;
    real start_s;

    task load();
        vmid_v = real_parameter("vmid_v");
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

endmodule
