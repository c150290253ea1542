`timescale 1ns / 1fs

// d_cosim tops: inputs come first in port order, then outputs, and a bus
// enters the ngspice vector with its MSB first

module esparto_mash_cosim (
    input  logic        div_clk,
    input  logic [26:0] fcw,
    output logic [1:0]  p,
    output logic [1:0]  s
);

    logic rst_n;

    // power-on reset
    // reset falls 1 fs after start, so the flops see the edge whatever the
    // process order at time zero, and the first divided edge still runs in reset
    initial begin
        rst_n = 1'b1;
        #1e-6 rst_n = 1'b0;
    end

    always @(negedge div_clk) rst_n <= 1'b1;

    // a missing .vvp only warns in ngspice, so a run shows this line to prove it co-simulated
    always @(posedge rst_n) $display("esparto_mash_cosim running, word %0d", fcw);

    esparto_mash mash (.div_clk(div_clk), .rst_n(rst_n), .fcw(fcw), .p(p), .s(s));

endmodule

module esparto_divider_beh (
    input  logic        osc,
    input  logic [26:0] fcw,
    output logic        div_clk
);

    logic       rst_n;
    logic [1:0] p, s;
    int         period = 27;
    int         elapsed = 0;

    esparto_mash mash (.div_clk(div_clk), .rst_n(rst_n), .fcw(fcw), .p(p), .s(s));

    initial begin
        div_clk = 1'b0;
        rst_n = 1'b1;
        #1e-6 rst_n = 1'b0;
    end

    // program and swallow counters
    // the count is taken from p and s at the edge that raises div_clk, so it is
    // the ratio that the modulator registered one divided period earlier
    always @(posedge osc) begin
        if (elapsed + 1 >= period) begin
            elapsed <= 0;
            period <= 4 * (int'(p) + 4) + int'(s);
            div_clk <= 1'b1;
        end else begin
            elapsed <= elapsed + 1;
            if (elapsed + 1 == period / 2)
                div_clk <= 1'b0;
        end
    end

    always @(negedge div_clk) rst_n <= 1'b1;

    always @(posedge rst_n) $display("esparto_divider_beh running, word %0d", fcw);

endmodule
