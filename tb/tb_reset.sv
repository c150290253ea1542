`timescale 1ns / 1ps

module tb_reset;

    import esparto_tb_pkg::*;

    localparam real TARGET_HZ = 1747.4e6;
    localparam real TOP_CODE_HZ = 1963.0e6;
    localparam real CODE_STEP_HZ = 26.8e6;
    localparam int  STATES = 12;
    localparam int  OUTPUTS = 9;
    localparam int  WAIT_CYCLES = 8000;
    localparam logic [3:0] STATUS = 4'h6;
    localparam logic [3:0] SEARCH_RESULT = 4'h7;

    `include "esparto_digital_harness.svh"

    bit reached [STATES];
    bit unknown [STATES][OUTPUTS];

    function automatic string state_name(int index);
        case (index)
            0: return "idle";
            1: return "bias settling";
            2, 3, 4, 5, 6: return $sformatf("search window %0d", index - 1);
            7: return "closing";
            8: return "lock watch";
            9: return "locked";
            10: return "fault";
            default: return "reference lost";
        endcase
    endfunction

    function automatic string output_name(int index);
        case (index)
            0: return "reg_rdata";
            1: return "p";
            2: return "s";
            3: return "bank";
            4: return "hold";
            5: return "icp";
            6: return "lock";
            7: return "fault";
            default: return "bypass";
        endcase
    endfunction

    // icarus 13 misreads $isunknown of a concatenation inside a task, so the
    // bits are reduced instead
    function automatic bit is_known(logic [15:0] value);
        return (^value) !== 1'bx;
    endfunction

    // oscillator and divider
    // the oscillator sits at its code's frequency in hold and on the target
    // once the loop is closed; each period is the ratio loaded at its rising edge
    function automatic real oscillator_hz();
        if (hold !== 1'b0)
            return TOP_CODE_HZ - CODE_STEP_HZ * ((^bank === 1'bx) ? 8 : int'(bank));
        return TARGET_HZ;
    endfunction

    always begin
        int ratio;
        real period_ns;

        ratio = is_known({12'd0, p, s}) ? 4 * (int'(p) + 4) + int'(s) : 27;
        period_ns = ratio / oscillator_hz() * 1e9;
        div_clk = 1'b1;
        #(period_ns / 2) div_clk = 1'b0;
        #(period_ns / 2);
    end

    // status fields
    function automatic int state_field();
        return int'(reg_rdata[7:5]);
    endfunction

    function automatic int window_field();
        return int'(reg_rdata[10:8]);
    endfunction

    function automatic bit in_state(int index);
        if (!is_known(reg_rdata)) return 1'b0;
        case (index)
            0: return state_field() == 0;
            1: return state_field() == 1;
            2, 3, 4, 5, 6: return state_field() == 2 && window_field() == index - 2;
            7: return state_field() == 3;
            8: return state_field() == 4;
            9: return state_field() == 5;
            10: return state_field() == 6;
            default: return 1'b0;
        endcase
    endfunction

    task automatic wait_for(int index, output bit found);
        found = 1'b0;
        for (int i = 0; i < WAIT_CYCLES && !found; i++) begin
            @(negedge ref_clk);
            found = in_state(index);
        end
    endtask

    // output check
    task automatic check_outputs(int index);
        bit reg_known = 1'b1;
        logic [3:0] address;

        address = reg_addr;
        for (int a = 0; a < 16; a++) begin
            reg_addr = 4'(a);
            #1 reg_known &= is_known(reg_rdata);
        end
        reg_addr = address;

        unknown[index][0] |= !reg_known;
        unknown[index][1] |= !is_known({14'd0, p});
        unknown[index][2] |= !is_known({14'd0, s});
        unknown[index][3] |= !is_known({12'd0, bank});
        unknown[index][4] |= !is_known({15'd0, hold});
        unknown[index][5] |= !is_known({12'd0, icp});
        unknown[index][6] |= !is_known({15'd0, lock});
        unknown[index][7] |= !is_known({15'd0, fault});
        unknown[index][8] |= !is_known({15'd0, bypass});
    endtask

    task automatic reset_in_state(int index);
        #3 rst_n = 1'b0;
        #20 check_outputs(index);
        ref_running = 1'b1;
        #50 rst_n = 1'b1;
        repeat (64) @(posedge ref_clk);
        #1 check_outputs(index);
    endtask

    // one run from reset to a state
    task automatic visit(int index);
        bit found = 1'b0;
        real start_ns;

        rst_n = 1'b0;
        enable = 1'b0;
        window = index == 10;
        ref_running = 1'b1;
        #100 rst_n = 1'b1;
        start_ns = $realtime;
        repeat (16) @(negedge ref_clk);

        if (index == 0) begin
            wait_for(0, found);
        end else begin
            enable = 1'b1;
            if (index == 11) begin
                wait_for(9, found);
                if (found) begin
                    ref_running = 1'b0;
                    found = 1'b0;
                    for (int i = 0; i < 400 && !found; i++)
                        #5 found = fault === 1'b1 && hold === 1'b1 && lock === 1'b0
                                && dut.reference_lost === 1'b1;
                end
            end else begin
                wait_for(index, found);
            end
        end

        reached[index] = found;
        if (index == 9 && found) begin
            reg_addr = SEARCH_RESULT;
            #1 $display("locked %.2f us after reset, code %0d, miss %0d counts",
                        ($realtime - start_ns) / 1000.0, reg_rdata[3:0], $signed(reg_rdata[15:8]));
            reg_addr = STATUS;
        end
        $display("%-16s %s", state_name(index), found ? "reached" : "NOT REACHED");
        reset_in_state(index);
    endtask

    initial begin
        int unknown_outputs;
        int states_reached;

        fcw = word_of(TARGET_HZ);

        for (int index = 0; index < STATES; index++)
            visit(index);

        unknown_outputs = 0;
        states_reached = 0;
        for (int index = 0; index < STATES; index++) begin
            states_reached += reached[index];
            for (int output_index = 0; output_index < OUTPUTS; output_index++) begin
                if (unknown[index][output_index]) begin
                    unknown_outputs++;
                    $display("unknown %s after reset in %s", output_name(output_index),
                             state_name(index));
                end
            end
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("states_reached = %0d", states_reached);
        if (states_reached != STATES) $fatal(1, "a state was not reached");
        if (unknown_outputs != 0) $fatal(1, "an output is unknown after reset");
        $finish;
    end

endmodule
