`timescale 1ns / 1fs

// d_cosim top: inputs come first in port order, then outputs, and a bus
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
