`timescale 1ns / 1fs

module esparto_lockwin_model #(
    parameter real CAPTURE_S = 0.3e-9
) (
    input  logic up,
    input  logic dn,
    input  logic ref_clk,
    output logic window
);

    import esparto_model_pkg::*;

    wire pulse = up | dn;

    // threshold of the cell at the corner, and the one in use, which benches may change
    real threshold_s;
    real width_s;

    logic late;
    logic flag;

    // the cell bench's thresholds, for parameter files that do not name one
    function automatic real bench_threshold(string corner);
        if (corner == "tt") return 3.99e-9;
        if (corner == "ss") return 4.34e-9;
        if (corner == "ff") return 3.55e-9;
        $fatal(1, "no phase-window threshold for corner %s", corner);
        return 0.0;
    endfunction

    task load();
        if (has_parameter("lockwin_threshold_s"))
            threshold_s = real_parameter("lockwin_threshold_s");
        else
            threshold_s = bench_threshold(text_parameter("corner"));
        width_s = threshold_s;
    endtask

    initial begin
        load();
        late = 1'b0;
        flag = 1'b0;
        window = 1'b0;
    end

    // ramp
    always begin
        @(posedge pulse);
        fork
            #(to_ns(width_s)) late = 1'b1;
            @(negedge pulse);
        join_any
        disable fork;
        wait (pulse !== 1'b1);
        late = 1'b0;
    end

    always @(posedge late)
        flag = 1'b1;

    // capture and clear
    // the flag is taken on the falling reference edge, half a cycle from the rising edge on
    // which the logic samples it. A pulse still past the window keeps the flag, as set wins
    always @(negedge ref_clk) begin
        #(to_ns(CAPTURE_S));
        window = flag;
        flag = late;
    end

endmodule
