`timescale 1ns / 1fs

module esparto_loop_model (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [26:0] fcw,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,
    output logic        lock,
    output logic        fault
);

    import esparto_model_pkg::*;

    logic       ready;
    logic       div_clk;
    logic       hold;
    logic       bypass;
    logic       up, dn;
    logic       window;
    logic [1:0] p, s;
    logic [3:0] bank;
    logic [3:0] icp;

    real vmid;
    real current;
    real vin, vctrl;
    real frequency, phase, phase_time;

    // another corner's parameters, taken while the bench holds the loop in reset
    task automatic switch_parameters(string file);
        switch_parameter_file(file);
        bias.load();
        pump.load();
        filter.load();
        oscillator.load();
        lockwin.load();
    endtask

    esparto_bias_model bias (.enable(enable), .bypass(bypass), .ready(ready), .vmid(vmid));

    esparto_pump_model pump (
        .ready(ready), .hold(hold), .ref_clk(ref_clk), .div_clk(div_clk), .icp(icp),
        .up(up), .dn(dn), .current(current)
    );

    esparto_lockwin_model lockwin (
        .up(up), .dn(dn), .ref_clk(ref_clk), .window(window)
    );

    esparto_filter_model filter (
        .current(current), .hold(hold), .vmid(vmid), .vin(vin), .vctrl(vctrl)
    );

    esparto_osc_model oscillator (
        .running(ready), .vctrl(vctrl), .bank(bank),
        .frequency(frequency), .phase(phase), .phase_time(phase_time)
    );

    esparto_divider_model divider (
        .running(ready), .frequency(frequency), .phase(phase), .phase_time(phase_time),
        .p(p), .s(s), .div_clk(div_clk)
    );

    esparto_digital digital (
        .ref_clk(ref_clk), .div_clk(div_clk), .rst_n(rst_n), .enable(enable), .fcw(fcw),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
        .window(window), .p(p), .s(s), .bank(bank), .hold(hold), .bypass(bypass), .icp(icp),
        .lock(lock), .fault(fault)
    );

endmodule
