`timescale 1ns / 1ps

module esparto_digital (
    input  logic        ref_clk,
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [26:0] fcw,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    input  logic        window,
    output logic [1:0]  p,
    output logic [1:0]  s,
    output logic [3:0]  bank,
    output logic        hold,
    output logic [3:0]  icp,
    output logic        lock,
    output logic        fault
);

    logic [26:0] modulator_word;

    assign modulator_word = {5'd27, 22'd0};

    esparto_mash mash (.div_clk(div_clk), .rst_n(rst_n), .fcw(modulator_word), .p(p), .s(s));

    assign reg_rdata = '0;
    assign bank = 4'd8;
    assign hold = 1'b1;
    assign icp = 4'd5;
    assign lock = 1'b0;
    assign fault = 1'b0;

endmodule
