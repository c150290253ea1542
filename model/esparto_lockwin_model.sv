`timescale 1ns / 1fs

module esparto_lockwin_model #(
    parameter real WINDOW_S = 3.5e-9,
    parameter real CLEAR_S = 0.2e-9
) (
    input  logic up,
    input  logic dn,
    input  logic ref_clk,
    output logic window
);

    import esparto_model_pkg::*;

    wire pulse = up | dn;

    // benches may widen or narrow the window at run time
    real width_s;
    realtime pulse_start;

    initial begin
        width_s = WINDOW_S;
        window = 1'b0;
    end

    // set once a pulse outlasts the window
    always begin
        @(posedge pulse);
        pulse_start = $realtime;
        fork
            #(to_ns(width_s)) window = 1'b1;
            @(negedge pulse);
        join_any
        disable fork;
    end

    // the latch clears just after the reference edge that samples it, so the logic sees
    // the flag of the cycle before; a pulse still open past the window sets it again at once
    always @(posedge ref_clk) begin
        #(to_ns(CLEAR_S));
        window = pulse && $realtime - pulse_start >= to_ns(width_s);
    end

endmodule
