`timescale 1ns / 1ps

module esparto_digital #(
    // reference cycles with the tail filter bypassed, and from its opening to the first window
    parameter int BIAS_CYCLES = 64,
    parameter int OPEN_CYCLES = 64
) (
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
    output logic        bypass,
    output logic [3:0]  icp,
    output logic        lock,
    output logic        fault
);

    localparam logic [26:0] RESET_WORD = {5'd27, 22'd0};

    // 1705 and 1790 MHz, ratios of 26 + 41/64 and 27 + 62/64
    localparam logic [26:0] LOWEST_WORD = {5'd26, 6'd41, 16'd0};
    localparam logic [26:0] HIGHEST_WORD = {5'd27, 6'd62, 16'd0};

    localparam logic [2:0]  REFERENCE_LOST_STATE = 3'd7;
    localparam logic [3:0]  MISSING_EDGES = 4'd8;
    localparam logic [4:0]  GOOD_EDGES = 5'd16;

    logic        sequencer_clear_n, ref_rst_n, sequencer_rst_n, div_rst_n;
    logic        bank_clear_n, reference_steady, bank_parked;

    logic        enable_synced, window_synced;
    logic        acknowledge_synced, direct_ack_synced, reference_lost_synced;
    logic [13:0] edge_gray_synced;
    logic [1:0]  request_sync_reg, direct_sync_reg;
    logic [3:0]  ref_gray_synced;

    // register block
    logic        control_enable, manual, restart;
    logic [3:0]  manual_code;
    logic [11:0] window_length, run_length;
    logic [15:0] threshold, reach;
    logic [3:0]  loss_count;
    logic [3:0]  pump_base;
    logic        pump_fixed;
    logic [4:0]  fault_events;

    // sequencer
    logic        run;
    logic [2:0]  state, window_index, status_state;
    logic        counting_window, searching, faulted, divider_watch;
    logic [26:0] search_word;
    logic [3:0]  code, chosen_code;
    logic [7:0]  chosen_miss;
    logic        end_code_event, timeout_event;

    // command word
    logic [26:0] word_valid, sent_word, target_word, modulator_word;
    logic        word_refused, word_in_range;
    logic        request, acknowledge, transfer_pending;
    logic        direct_request, direct_mode, word_delivered;

    // divided edge count and watches
    logic [13:0] edge_binary, edge_binary_next, edge_gray, edge_gray_seen, edge_count;
    logic        divided_edge_seen;
    logic [3:0]  silent_cycles;
    logic        divider_lost;
    logic [3:0]  ref_binary, ref_binary_next, ref_gray, ref_gray_seen;
    logic        ref_edge_seen;
    logic [3:0]  missing_edges;
    logic [4:0]  good_edges;
    logic        reference_late, reference_lost;

    // resets
    // the sequencer also clears while the reference is lost, since its own
    // clock has stopped. The register block and the word path keep their state
    esparto_sync ref_reset_sync (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
    esparto_sync sequencer_reset_sync (.clk(ref_clk), .rst_n(sequencer_clear_n), .d(1'b1),
                                       .q(sequencer_rst_n));
    esparto_sync div_reset_sync (.clk(div_clk), .rst_n(rst_n), .d(1'b1), .q(div_rst_n));

    assign sequencer_clear_n = rst_n && !reference_lost;

    // late reference in the reference domain, set without the clock and cleared on it
    esparto_sync bank_release_sync (.clk(ref_clk), .rst_n(bank_clear_n), .d(1'b1),
                                    .q(reference_steady));

    assign bank_clear_n = rst_n && !reference_late;

    // reference-domain synchronisers
    esparto_sync enable_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(enable), .q(enable_synced));
    esparto_sync window_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(window), .q(window_synced));
    esparto_sync acknowledge_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(acknowledge),
                                   .q(acknowledge_synced));
    esparto_sync direct_ack_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(direct_sync_reg[1]),
                                  .q(direct_ack_synced));
    esparto_sync reference_lost_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(reference_lost),
                                      .q(reference_lost_synced));
    esparto_sync #(.WIDTH(14)) edge_gray_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(edge_gray),
                                               .q(edge_gray_synced));

    esparto_registers registers (
        .ref_clk(ref_clk),
        .rst_n(ref_rst_n),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_write(reg_write),
        .reg_rdata(reg_rdata),
        .enable(control_enable),
        .manual(manual),
        .manual_code(manual_code),
        .restart(restart),
        .icp(pump_base),
        .pump_fixed(pump_fixed),
        .window_length(window_length),
        .threshold(threshold),
        .reach(reach),
        .run_length(run_length),
        .loss_count(loss_count),
        .lock(lock),
        .fault(fault),
        .hold(hold),
        .reference_lost(reference_lost_synced),
        .divider_lost(divider_lost),
        .state(status_state),
        .window_index(window_index),
        .counting_window(counting_window),
        .bank(bank),
        .chosen_code(chosen_code),
        .chosen_miss(chosen_miss),
        .pump_code(icp),
        .fault_events(fault_events)
    );

    assign run = enable_synced && control_enable;

    esparto_sequencer #(
        .BIAS_CYCLES(BIAS_CYCLES),
        .OPEN_CYCLES(OPEN_CYCLES)
    ) sequencer (
        .ref_clk(ref_clk),
        .rst_n(sequencer_rst_n),
        .run(run),
        .manual(manual),
        .manual_code(manual_code),
        .restart(restart),
        .window_length(window_length),
        .threshold(threshold),
        .reach(reach),
        .run_length(run_length),
        .loss_count(loss_count),
        .pump_base(pump_base),
        .pump_fixed(pump_fixed),
        .window(window_synced),
        .edge_count(edge_count),
        .word_valid(word_valid),
        .sent_word(sent_word),
        .word_delivered(word_delivered),
        .state(state),
        .window_index(window_index),
        .counting_window(counting_window),
        .searching(searching),
        .faulted(faulted),
        .divider_watch(divider_watch),
        .search_word(search_word),
        .code(code),
        .hold(hold),
        .bypass(bypass),
        .lock(lock),
        .chosen_code(chosen_code),
        .chosen_miss(chosen_miss),
        .pump_code(icp),
        .end_code_event(end_code_event),
        .timeout_event(timeout_event)
    );

    assign status_state = reference_lost_synced ? REFERENCE_LOST_STATE : state;
    assign fault_events = {divider_lost, reference_lost_synced, timeout_event,
                           end_code_event, word_refused};
    assign fault = faulted || divider_lost || word_refused || reference_lost;

    // bank code
    // the sequencer's clear puts the code back to the search's start, so the bank
    // stays parked from a reference loss until the restarted sequencer searches
    always_ff @(posedge ref_clk or negedge reference_steady) begin
        if (!reference_steady)
            bank_parked <= 1'b1;
        else if (manual || divider_watch)
            bank_parked <= 1'b0;
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            bank <= 4'd8;
        else if (!bank_parked)
            bank <= code;
    end

    // range check
    // the whole word is judged, since 26.30 has a legal integer part
    assign word_in_range = fcw >= LOWEST_WORD && fcw <= HIGHEST_WORD;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            word_valid <= RESET_WORD;
            word_refused <= 1'b0;
        end else begin
            if (word_in_range)
                word_valid <= fcw;
            word_refused <= run && !word_in_range;
        end
    end

    // word crossing, reference side
    // until lock a word goes over by toggle handshake and stays still until it
    // is acknowledged. In lock the divided side takes every word directly
    assign target_word = searching ? search_word : word_valid;
    assign transfer_pending = request != acknowledge_synced;
    assign direct_mode = direct_request && direct_ack_synced;
    assign word_delivered = !transfer_pending && sent_word == search_word;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            sent_word <= RESET_WORD;
            request <= 1'b0;
            direct_request <= 1'b0;
        end else begin
            if (!lock)
                direct_request <= 1'b0;
            else if (!transfer_pending)
                direct_request <= 1'b1;

            if (direct_mode) begin
                sent_word <= word_valid;
            end else if (!direct_request && !direct_ack_synced && !transfer_pending
                         && target_word != sent_word) begin
                sent_word <= target_word;
                request <= !request;
            end
        end
    end

    // word crossing, divided side
    // the word is taken on the falling edge, half a period from the reference
    // edge that changed it when in lock, and half a period before the modulator
    always_ff @(negedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            request_sync_reg <= '0;
            direct_sync_reg <= '0;
            acknowledge <= 1'b0;
            modulator_word <= RESET_WORD;
        end else begin
            request_sync_reg <= {request_sync_reg[0], request};
            direct_sync_reg <= {direct_sync_reg[0], direct_request};
            acknowledge <= request_sync_reg[1];
            if (request_sync_reg[1] != acknowledge || direct_sync_reg[1])
                modulator_word <= sent_word;
        end
    end

    esparto_mash mash (
        .div_clk(div_clk),
        .rst_n(div_rst_n),
        .fcw(modulator_word),
        .p(p),
        .s(s)
    );

    // divided edge count
    assign edge_binary_next = edge_binary + 1'b1;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            edge_binary <= '0;
            edge_gray <= '0;
        end else begin
            edge_binary <= edge_binary_next;
            edge_gray <= edge_binary_next ^ (edge_binary_next >> 1);
        end
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            edge_gray_seen <= '0;
            edge_count <= '0;
        end else begin
            edge_gray_seen <= edge_gray_synced;
            for (int i = 0; i < 14; i++)
                edge_count[i] <= ^(edge_gray_synced >> i);
        end
    end

    // divider watch
    assign divided_edge_seen = edge_gray_synced != edge_gray_seen;
    assign divider_lost = silent_cycles == MISSING_EDGES;

    always_ff @(posedge ref_clk or negedge sequencer_rst_n) begin
        if (!sequencer_rst_n)
            silent_cycles <= '0;
        else if (!divider_watch || divided_edge_seen)
            silent_cycles <= '0;
        else if (!divider_lost)
            silent_cycles <= silent_cycles + 1'b1;
    end

    // reference watch
    // the modulator can put two divided edges between reference edges, so the
    // watch waits for eight. In lock a divided period can also hold two reference
    // edges, so the edges cross as a Gray count rather than a toggle
    assign ref_binary_next = ref_binary + 1'b1;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            ref_binary <= '0;
            ref_gray <= '0;
        end else begin
            ref_binary <= ref_binary_next;
            ref_gray <= ref_binary_next ^ (ref_binary_next >> 1);
        end
    end

    esparto_sync #(.WIDTH(4)) ref_gray_sync (.clk(div_clk), .rst_n(div_rst_n), .d(ref_gray),
                                             .q(ref_gray_synced));

    assign ref_edge_seen = ref_gray_synced != ref_gray_seen;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            ref_gray_seen <= '0;
            missing_edges <= '0;
            good_edges <= '0;
            reference_late <= 1'b0;
            reference_lost <= 1'b0;
        end else begin
            ref_gray_seen <= ref_gray_synced;

            if (ref_edge_seen)
                missing_edges <= '0;
            else if (missing_edges != MISSING_EDGES)
                missing_edges <= missing_edges + 1'b1;

            // the bank is parked one divided edge ahead of the trip, so that a reference
            // edge close to the trip cannot load a code that the sequencer's clear is moving
            if (!ref_edge_seen && missing_edges == MISSING_EDGES - 2)
                reference_late <= 1'b1;
            else if (ref_edge_seen && (!reference_lost || good_edges == GOOD_EDGES - 1))
                reference_late <= 1'b0;

            if (!ref_edge_seen && missing_edges == MISSING_EDGES - 1) begin
                reference_lost <= 1'b1;
                good_edges <= '0;
            end else if (reference_lost && ref_edge_seen) begin
                if (good_edges == GOOD_EDGES - 1)
                    reference_lost <= 1'b0;
                good_edges <= good_edges + 1'b1;
            end
        end
    end

endmodule
