`timescale 1ns / 1ps

module esparto_registers (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_write,
    output logic [15:0] reg_rdata,

    output logic        enable,
    output logic        manual,
    output logic [3:0]  manual_code,
    output logic        restart,
    output logic [3:0]  icp,
    output logic        pump_fixed,
    output logic [11:0] window_length,
    output logic [15:0] threshold,
    output logic [15:0] reach,
    output logic [11:0] run_length,
    output logic [3:0]  loss_count,

    input  logic        lock,
    input  logic        fault,
    input  logic        hold,
    input  logic        reference_lost,
    input  logic        divider_lost,
    input  logic [2:0]  state,
    input  logic [2:0]  window_index,
    input  logic        counting_window,
    input  logic [3:0]  bank,
    input  logic [3:0]  chosen_code,
    input  logic [7:0]  chosen_miss,
    input  logic [3:0]  pump_code,
    input  logic [4:0]  fault_events
);

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] PUMP = 4'h1;
    localparam logic [3:0] SEARCH_WINDOW = 4'h2;
    localparam logic [3:0] THRESHOLD = 4'h3;
    localparam logic [3:0] REACH = 4'h4;
    localparam logic [3:0] LOCK_DETECT = 4'h5;
    localparam logic [3:0] STATUS = 4'h6;
    localparam logic [3:0] SEARCH_RESULT = 4'h7;
    localparam logic [3:0] FAULT_CAUSE = 4'h8;

    localparam logic [11:0] SHORTEST_WINDOW = 12'd16;

    // 7 MHz and 16 MHz in steps of 1024 word LSBs (15.625 kHz)
    localparam logic [15:0] THRESHOLD_RESET = 16'd448;
    localparam logic [15:0] REACH_RESET = 16'd1024;

    logic [4:0] fault_cause;

    // writes
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            manual <= 1'b0;
            manual_code <= 4'd8;
            restart <= 1'b0;
            icp <= 4'd4;
            pump_fixed <= 1'b0;
            window_length <= 12'd512;
            threshold <= THRESHOLD_RESET;
            reach <= REACH_RESET;
            run_length <= 12'd768;
            loss_count <= 4'd4;
            fault_cause <= '0;
        end else begin
            restart <= 1'b0;
            fault_cause <= fault_cause | fault_events;

            if (reg_write) begin
                case (reg_addr)
                    CONTROL: begin
                        enable <= reg_wdata[0];
                        manual <= reg_wdata[1];
                        restart <= reg_wdata[2];
                        manual_code <= reg_wdata[7:4];
                    end
                    PUMP: begin
                        icp <= reg_wdata[3:0];
                        pump_fixed <= reg_wdata[4];
                    end
                    SEARCH_WINDOW: window_length <= (reg_wdata[11:0] < SHORTEST_WINDOW)
                                                  ? SHORTEST_WINDOW : reg_wdata[11:0];
                    THRESHOLD: threshold <= reg_wdata;
                    REACH: reach <= reg_wdata;
                    LOCK_DETECT: begin
                        run_length <= reg_wdata[11:0];
                        loss_count <= reg_wdata[15:12];
                    end
                    FAULT_CAUSE: fault_cause <= (fault_cause & ~reg_wdata[4:0]) | fault_events;
                    default: ;
                endcase
            end
        end
    end

    // reads
    always_comb begin
        case (reg_addr)
            CONTROL: reg_rdata = {8'd0, manual_code, 1'b0, 1'b0, manual, enable};
            PUMP: reg_rdata = {11'd0, pump_fixed, icp};
            SEARCH_WINDOW: reg_rdata = {4'd0, window_length};
            THRESHOLD: reg_rdata = threshold;
            REACH: reg_rdata = reach;
            LOCK_DETECT: reg_rdata = {loss_count, run_length};
            STATUS: reg_rdata = {bank, counting_window, window_index, state, divider_lost,
                                 reference_lost, hold, fault, lock};
            SEARCH_RESULT: reg_rdata = {chosen_miss, pump_code, chosen_code};
            FAULT_CAUSE: reg_rdata = {11'd0, fault_cause};
            default: reg_rdata = '0;
        endcase
    end

endmodule
