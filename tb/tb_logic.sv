`timescale 1ns / 1fs

module tb_logic;

    import esparto_model_pkg::*;
    import esparto_tb_pkg::*;

    localparam int  M = 512;
    localparam real POLL_NS = 10.0;
    localparam int  LONG_CYCLES = 100000;

    // the cell's widest threshold, at ss and -40 C
    localparam real WIDEST_WINDOW_S = 4.39e-9;

    localparam logic [3:0] STATUS = 4'h6;

    localparam int SEARCH = 2;
    localparam int CLOSE = 3;

    logic        ref_clk = 1'b0;
    logic        ref_running = 1'b1;
    logic        rst_n = 1'b0;
    logic        enable = 1'b0;
    logic [26:0] fcw;
    logic [15:0] reg_rdata;
    logic        lock, fault;

    // the register port stays on the status register
    wire [2:0] state = reg_rdata[7:5];
    wire [2:0] window_index = reg_rdata[10:8];
    wire       counting_window = reg_rdata[11];
    wire       reference_lost = reg_rdata[3];

    int failed_cases = 0;
    int passed_cases = 0;

    esparto_loop_model loop (
        .ref_clk(ref_clk), .rst_n(rst_n), .enable(enable), .fcw(fcw),
        .reg_addr(STATUS), .reg_wdata(16'd0), .reg_write(1'b0), .reg_rdata(reg_rdata),
        .lock(lock), .fault(fault)
    );

    // reference, stopped low when a case takes it away
    initial forever begin
        #(0.5e9 / REF_HZ);
        ref_clk = ref_running ? ~ref_clk : 1'b0;
    end

    function automatic real now_us();
        return $realtime * 1.0e-3;
    endfunction

    // +case=NAME runs one group of cases
    function automatic bit selected(string name);
        string only;

        if (!$value$plusargs("case=%s", only)) return 1'b1;
        return only == name;
    endfunction

    task automatic report(string name, bit pass, string detail);
        if (pass) passed_cases++;
        else failed_cases++;
        $display("case %s: %s (%s)", name, pass ? "pass" : "FAIL", detail);
    endtask

    // oscillator overrides
    task automatic clear_oscillator();
        for (int code = 0; code < 16; code++) loop.oscillator.shift_hz[code] = 0.0;
        loop.oscillator.forced_hz = 0.0;
        -> loop.oscillator.retune;
    endtask

    function automatic real vmid_hz(int code);
        return loop.oscillator.f_mid[code] + loop.oscillator.shift_hz[code];
    endfunction

    // fresh start from reset
    task automatic start(real channel_hz);
        ref_running = 1'b1;
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        enable = 1'b0;
        fcw = word_of(channel_hz);
        loop.lockwin.width_s = loop.lockwin.threshold_s;
        #200;
        rst_n = 1'b1;
        #100;
        enable = 1'b1;
    endtask

    // words change 1 ns after a reference edge, as from a register clocked by the reference
    task automatic set_word(logic [26:0] word);
        @(posedge ref_clk);
        #1 fcw = word;
    endtask

    task automatic wait_lock(real limit_us, output real waited_us);
        real begin_us;

        begin_us = now_us();
        while (lock !== 1'b1 && now_us() - begin_us < limit_us) #(POLL_NS);
        waited_us = lock === 1'b1 ? now_us() - begin_us : -1.0;
    endtask

    task automatic wait_state(int wanted, real limit_us, output bit seen);
        real begin_us;

        begin_us = now_us();
        while (int'(state) != wanted && now_us() - begin_us < limit_us) #(POLL_NS);
        seen = int'(state) == wanted;
    endtask

    task automatic wait_window(int index, real limit_us);
        real begin_us;

        begin_us = now_us();
        while (!(window_index == index && counting_window) && now_us() - begin_us < limit_us)
            #(POLL_NS);
    endtask

    task automatic wait_search_end(real limit_us, output int code);
        bit seen;

        wait_state(SEARCH, limit_us, seen);
        while (int'(state) == SEARCH && seen) #(POLL_NS);
        @(posedge ref_clk);
        @(posedge ref_clk);
        #1 code = seen ? int'(loop.bank) : -1;
    endtask

    // oscillator frequency averaged over a number of reference cycles
    task automatic mean_frequency(int cycles, output real hz);
        real first_phase, first_s;

        @(posedge ref_clk);
        first_phase = loop.oscillator.phase + loop.oscillator.frequency
                    * ($realtime * 1.0e-9 - loop.oscillator.phase_time);
        first_s = $realtime * 1.0e-9;
        repeat (cycles) @(posedge ref_clk);
        hz = (loop.oscillator.phase + loop.oscillator.frequency
              * ($realtime * 1.0e-9 - loop.oscillator.phase_time) - first_phase)
           / ($realtime * 1.0e-9 - first_s);
    endtask

    // pfd in hold, watched over the whole bench
    int  hold_pulses = 0;
    int  hold_windows = 0;
    real first_worst_v = 0.0;
    real later_worst_v = 0.0;

    always @(posedge loop.up or posedge loop.dn)
        if (loop.hold === 1'b1) hold_pulses++;

    always @(posedge loop.hold) begin
        #0.01;
        if (loop.up || loop.dn) hold_pulses++;
    end

    always @(posedge counting_window) begin
        real error_v;

        hold_windows++;
        error_v = loop.vctrl > loop.vmid ? loop.vctrl - loop.vmid : loop.vmid - loop.vctrl;
        if (window_index == 0 && error_v > first_worst_v) first_worst_v = error_v;
        if (window_index != 0 && error_v > later_worst_v) later_worst_v = error_v;
    end

    // searches started, counted at their first window
    int searches = 0;

    always @(posedge counting_window)
        if (window_index == 0) searches++;

    // B: the tail filter's bypass, closed through the bias wait from every start
    int  ref_cycles = 0;
    int  bypass_rises = 0;
    int  bypass_falls = 0;
    int  bypass_rise_cycle = 0;
    int  bypass_fall_cycle = 0;
    int  first_count_cycle = -1;
    bit  hold_opened = 1'b0;

    always @(posedge ref_clk) ref_cycles++;

    always @(posedge loop.bypass) begin
        bypass_rises++;
        bypass_rise_cycle = ref_cycles;
        first_count_cycle = -1;
    end

    always @(negedge loop.bypass) begin
        bypass_falls++;
        bypass_fall_cycle = ref_cycles;
    end

    always @(posedge counting_window)
        if (first_count_cycle < 0) first_count_cycle = ref_cycles;

    always @(negedge loop.hold)
        if (loop.bypass === 1'b1) hold_opened = 1'b1;

    // one start's bypass: closes within a number of cycles of the start, stays closed for the
    // wait, and the first window counts no earlier than the settle interval after it opens
    task automatic bypass_start(string name, int enable_cycle, int delay_cycles, output bit pass);
        int closed_cycles, open_cycles, begin_rises;
        real begin_us;
        string detail;

        begin_rises = bypass_rises;
        begin_us = now_us();
        while (bypass_rises == begin_rises && now_us() - begin_us < 2.0) #(POLL_NS);
        while (loop.bypass === 1'b1 && now_us() - begin_us < 10.0) #(POLL_NS);
        while (first_count_cycle < 0 && now_us() - begin_us < 10.0) #(POLL_NS);
        closed_cycles = bypass_fall_cycle - bypass_rise_cycle;
        open_cycles = first_count_cycle - bypass_fall_cycle;
        pass = bypass_rises == begin_rises + 1 && bypass_rise_cycle - enable_cycle <= delay_cycles
            && closed_cycles == loop.digital.BIAS_CYCLES && first_count_cycle >= 0
            && open_cycles >= loop.digital.OPEN_CYCLES && open_cycles <= loop.digital.OPEN_CYCLES + 8;
        detail = $sformatf("closed %0d cycles after the start, for %0d cycles; first window %0d cycles after the opening",
                           bypass_rise_cycle - enable_cycle, closed_cycles, open_cycles);
        report(name, pass, detail);
    endtask

    task automatic case_b();
        real waited_us;
        int enable_cycle, falls, rises;
        bit pass, open_in_lock, open_disabled;

        hold_opened = 1'b0;
        start(1747.4e6);
        enable_cycle = ref_cycles;
        bypass_start("B1_enable", enable_cycle, 4, pass);
        wait_lock(80.0, waited_us);
        falls = bypass_falls;
        rises = bypass_rises;
        repeat (640) @(posedge ref_clk);
        open_in_lock = loop.bypass === 1'b0 && bypass_rises == rises && bypass_falls == falls;
        report("B2_open_in_lock", waited_us >= 0.0 && open_in_lock && !hold_opened,
               $sformatf("locked %.1f us after the first window, bypass open through closing and 10 us of lock %b, loop closed with the bypass closed %b",
                         waited_us, open_in_lock, hold_opened));

        // reference loss: the sequencer's clear opens the bypass, and the restart closes it
        // once the watch has seen 16 good divided edges
        ref_running = 1'b0;
        #(10.0e3);
        open_disabled = loop.bypass === 1'b0;
        ref_running = 1'b1;
        enable_cycle = ref_cycles;
        bypass_start("B3_reference_loss", enable_cycle, 32, pass);
        wait_lock(80.0, waited_us);
        report("B3_reference_loss_relock", open_disabled && waited_us >= 0.0,
               $sformatf("bypass open while the reference was lost %b, locked again %.1f us after the first window",
                         open_disabled, waited_us));

        // disable and enable
        enable = 1'b0;
        #(2.0e3);
        open_disabled = loop.bypass === 1'b0;
        enable = 1'b1;
        enable_cycle = ref_cycles;
        bypass_start("B4_enable_again", enable_cycle, 4, pass);
        wait_lock(80.0, waited_us);
        report("B4_enable_again_relock", open_disabled && waited_us >= 0.0 && !hold_opened,
               $sformatf("bypass open while disabled %b, locked again %.1f us after the first window, loop closed with the bypass closed %b",
                         open_disabled, waited_us, hold_opened));
    endtask

    // R3: every code forced to a count of M + 2 (target - code) against an integer word, so
    // that the direction windows' half-length count still tells each code's side, with the
    // codes either side of the target two counts fast and two slow
    // the curves are made flat so that the count does not hang on where vctrl sits
    real saved_low [16];
    real saved_high [16];

    task automatic flatten_curves(bit flat);
        for (int k = 0; k < 16; k++) begin
            if (flat) begin
                saved_low[k] = loop.oscillator.f_low[k];
                saved_high[k] = loop.oscillator.f_high[k];
                loop.oscillator.f_low[k] = loop.oscillator.f_mid[k];
                loop.oscillator.f_high[k] = loop.oscillator.f_mid[k];
            end else begin
                loop.oscillator.f_low[k] = saved_low[k];
                loop.oscillator.f_high[k] = saved_high[k];
            end
        end
    endtask

    task automatic forced_counts(int target, int target_offset, int fast_offset, int slow_offset,
                                 output int code);
        real ratio_hz;
        int offset;

        ratio_hz = 27.0 * REF_HZ;
        for (int k = 0; k < 16; k++) begin
            if (k == target) offset = target_offset;
            else if (k == target - 1) offset = fast_offset;
            else if (k == target + 1) offset = slow_offset;
            else offset = 2 * (target - k) + (k < target ? fast_offset - 2 : slow_offset + 2);
            loop.oscillator.shift_hz[k] = ratio_hz * (M + offset) / M - loop.oscillator.f_mid[k];
        end
        -> loop.oscillator.retune;
        wait_search_end(40.0, code);
    endtask

    task automatic case_r3();
        int targets [6] = '{0, 3, 7, 8, 12, 15};
        int code;
        int wrong = 0;
        string detail = "";

        flatten_curves(1'b1);
        foreach (targets[index]) begin
            start(27.0 * REF_HZ);
            forced_counts(targets[index], 0, 2, -2, code);
            detail = {detail, $sformatf(" M at %0d:%0d", targets[index], code)};
            if (code != targets[index]) wrong++;
        end

        start(27.0 * REF_HZ);
        forced_counts(5, 1, 2, -2, code);
        detail = {detail, $sformatf(" M+1 at 5:%0d", code)};
        if (code != 5) wrong++;

        start(27.0 * REF_HZ);
        forced_counts(10, -1, 2, -2, code);
        detail = {detail, $sformatf(" M-1 at 10:%0d", code)};
        if (code != 10) wrong++;

        flatten_curves(1'b0);
        clear_oscillator();
        report("R3", wrong == 0, $sformatf("%0d wrong; target:chosen%s", wrong, detail));
    endtask

    // bank code unchanged over a number of reference cycles
    task automatic code_held(int cycles, output bit held);
        logic [3:0] parked;

        parked = loop.bank;
        held = 1'b1;
        repeat (cycles) begin
            @(posedge ref_clk);
            if (loop.bank !== parked) held = 1'b0;
        end
    endtask

    // R5
    task automatic case_r5_end_code();
        int code;
        bit parked_held;

        start(1784.8e6);
        for (int k = 0; k < 16; k++)
            loop.oscillator.shift_hz[k] = 1784.8e6 - 30.0e6 - loop.oscillator.f_mid[0];
        -> loop.oscillator.retune;
        wait_search_end(40.0, code);
        code_held(640, parked_held);
        report("R5_end_code", code == 0 && fault === 1'b1 && lock === 1'b0 && parked_held,
               $sformatf("code %0d, fault %b, lock %b, code held for 10 us %b",
                         code, fault, lock, parked_held));
        clear_oscillator();
    endtask

    task automatic case_r5_word_refused();
        real waited_us, mean_hz;
        logic [26:0] valid;

        start(1747.4e6);
        wait_lock(80.0, waited_us);
        valid = fcw;
        set_word(27'($rtoi(26.30 * ONE)));
        repeat (8) @(posedge ref_clk);
        mean_frequency(1024, mean_hz);
        report("R5_word_refused",
               waited_us >= 0.0 && fault === 1'b1 && loop.digital.mash.fcw === valid
               && mean_hz > 1747.4e6 - 0.2e6 && mean_hz < 1747.4e6 + 0.2e6,
               $sformatf("locked after %.1f us, fault %b, modulator word %0d against %0d, oscillator %.3f MHz",
                         waited_us, fault, loop.digital.mash.fcw, valid, mean_hz / 1.0e6));
        set_word(valid);
    endtask

    task automatic case_r5_word_in_search();
        bit seen;
        int earlier;
        real waited_us, mean_hz;

        start(1747.4e6);
        earlier = searches;
        wait_state(SEARCH, 10.0, seen);
        wait_window(1, 40.0);
        set_word(word_of(1765.0e6));
        wait_lock(120.0, waited_us);
        mean_frequency(2048, mean_hz);
        report("R5_word_in_search",
               searches - earlier >= 2 && waited_us >= 0.0
               && mean_hz > 1765.0e6 - 0.02e6 && mean_hz < 1765.0e6 + 0.02e6,
               $sformatf("%0d searches, locked %.1f us after the change, oscillator %.4f MHz",
                         searches - earlier, waited_us, mean_hz / 1.0e6));
    endtask

    task automatic case_r5_calibration();
        int code;
        bit parked_held;

        start(1747.4e6);
        loop.oscillator.forced_hz = 2.1e9;
        -> loop.oscillator.retune;
        wait_search_end(40.0, code);
        code_held(640, parked_held);
        report("R5_calibration", code == 15 && fault === 1'b1 && lock === 1'b0 && parked_held,
               $sformatf("oscillator held at 2.1 GHz: code %0d, fault %b, lock %b, code held %b",
                         code, fault, lock, parked_held));
        clear_oscillator();
    endtask

    // R6: reference taken away for 10 us
    task automatic stop_reference(string name, bit relock);
        logic [3:0] code;
        real stop_us, release_us, waited_us;
        int trip_edges = 0;
        bit tripped, released, parked_held = 1'b1, cleared;
        string detail;

        @(posedge ref_clk);
        #1 code = loop.bank;
        ref_running = 1'b0;
        stop_us = now_us();

        // divided edges from the last reference edge to the trip
        fork
            forever @(posedge loop.div_clk) trip_edges++;
            wait (fault === 1'b1 && lock === 1'b0 && loop.hold === 1'b1);
            #1000;
        join_any
        disable fork;
        tripped = fault === 1'b1 && lock === 1'b0 && loop.hold === 1'b1;

        while (now_us() - stop_us < 10.0) begin
            if (loop.bank !== code) parked_held = 1'b0;
            #(POLL_NS);
        end

        ref_running = 1'b1;
        release_us = now_us();
        repeat (15) @(posedge ref_clk);
        cleared = reference_lost === 1'b1;
        while (reference_lost === 1'b1 && now_us() - release_us < 2.0) #1;
        released = reference_lost === 1'b0;
        release_us = now_us() - release_us;

        waited_us = 0.0;
        if (relock) wait_lock(80.0, waited_us);

        detail = $sformatf("trip %b after %0d divided edges, code held %b, still lost after 15 reference edges %b, released after %.3f us",
                           tripped, trip_edges, parked_held, cleared, release_us);
        if (relock) detail = {detail, $sformatf(", locked again %.1f us later", waited_us)};
        report(name, tripped && trip_edges >= 8 && trip_edges <= 12 && parked_held && cleared
                     && released && (!relock || waited_us >= 0.0), detail);
    endtask

    task automatic case_r6();
        real waited_us;
        bit seen;

        start(1747.4e6);
        wait_lock(80.0, waited_us);
        stop_reference("R6_in_lock", 1'b1);

        start(1747.4e6);
        wait_state(SEARCH, 10.0, seen);
        wait_window(1, 40.0);
        repeat (100) @(posedge ref_clk);
        stop_reference("R6_second_window", 1'b0);

        start(1747.4e6);
        wait_state(CLOSE, 40.0, seen);
        stop_reference("R6_loop_closing", 1'b0);
    endtask

    task automatic case_r6_long();
        real waited_us;
        int drops = 0, faults = 0, earlier;

        start(1728.0064e6);
        loop.lockwin.width_s = 3.0e-9;
        wait_lock(80.0, waited_us);
        earlier = searches;
        repeat (LONG_CYCLES) begin
            @(posedge ref_clk);
            if (lock !== 1'b1) drops++;
            if (fault !== 1'b0) faults++;
        end
        report("R6_long_lock", waited_us >= 0.0 && drops == 0 && faults == 0 && searches == earlier,
               $sformatf("word %0d (27.0001) at a 3 ns window: %0d cycles, %0d without lock, %0d with fault, %0d searches",
                         fcw, LONG_CYCLES, drops, faults, searches - earlier));
    endtask

    // W1: reference stopped in lock for a number of divided edges, or for 10 us at a count of
    // zero. The code must stay as it was until the restarted sequencer begins its search
    int  bank_changes = 0;
    int  reference_trips = 0;
    int  bank_parks = 0;
    bit  watch_bank = 1'b0;
    bit  search_restarted = 1'b0;
    logic [3:0] first_change;

    always @(posedge loop.digital.reference_lost) reference_trips++;
    always @(posedge loop.digital.bank_parked) bank_parks++;

    always @(loop.digital.state)
        if (watch_bank && int'(loop.digital.state) == SEARCH) search_restarted = 1'b1;

    always @(loop.bank) begin
        if (watch_bank && !search_restarted) begin
            if (bank_changes == 0) first_change = loop.bank;
            bank_changes++;
        end
    end

    task automatic stop_in_lock(string name, int stopped_edges);
        logic [3:0] code;
        real waited_us, relock_us;
        int edges = 0, trips, parks;
        bit tripped, searched = 1'b0;
        string detail;

        start(1747.4e6);
        wait_lock(80.0, waited_us);

        @(posedge ref_clk);
        code = loop.bank;
        trips = reference_trips;
        parks = bank_parks;
        bank_changes = 0;
        search_restarted = 1'b0;
        watch_bank = 1'b1;
        ref_running = 1'b0;

        // the reference comes back half a period after the last divided edge of the stop
        fork
            forever @(posedge loop.div_clk) edges++;
            begin
                if (stopped_edges > 0) wait (edges == stopped_edges);
                else #(10.0e3);
                ref_running = 1'b1;
                @(posedge ref_clk);
            end
        join_any
        disable fork;

        // up to the restarted search, or 20 us when the watch did not trip
        #(1.0e3);
        tripped = reference_trips != trips;
        if (tripped) wait_state(SEARCH, 40.0, searched);
        else #(19.0e3);
        watch_bank = 1'b0;

        wait_lock(80.0, relock_us);
        detail = $sformatf("%0d divided edges without the reference, trip %b, bank parked %b, code %0d: %0d changes before the search",
                           edges, tripped, bank_parks != parks, code, bank_changes);
        if (bank_changes != 0) detail = {detail, $sformatf(" (first to %0d)", first_change)};
        detail = {detail, $sformatf(", search restarted %b, locked %.1f us after the watch ended", searched, relock_us)};
        report(name, waited_us >= 0.0 && bank_changes == 0 && searched == tripped
                     && (stopped_edges != 0 || tripped) && relock_us >= 0.0, detail);
    endtask

    task automatic case_w1();
        stop_in_lock("W1_stop_8_edges", 8);
        stop_in_lock("W1_stop_9_edges", 9);
        stop_in_lock("W1_stop_10_us", 0);
    endtask

    // W2: locked on the band-edge words for 64 blocks of 1024 divided periods, then
    // given the word one LSB outside the band
    localparam logic [26:0] LOWEST_WORD = {5'd26, 6'd41, 16'd0};
    localparam logic [26:0] HIGHEST_WORD = {5'd27, 6'd62, 16'd0};
    localparam int BLOCKS = 64;
    localparam int BLOCK_PERIODS = 1024;

    task automatic band_edge(string name, logic [26:0] word, logic [26:0] outside);
        real waited_us, average, lowest, highest;
        int earlier, sum;
        logic [26:0] taken;

        start(real'(word) / ONE * REF_HZ);
        wait_lock(80.0, waited_us);
        earlier = assertion_failures;

        lowest = 99.0;
        highest = 0.0;
        repeat (BLOCKS) begin
            sum = 0;
            repeat (BLOCK_PERIODS) begin
                @(posedge loop.div_clk);
                sum += loop.divider.count;
            end
            average = real'(sum) / BLOCK_PERIODS;
            if (average < lowest) lowest = average;
            if (average > highest) highest = average;
        end
        report(name, fcw == word && waited_us >= 0.0 && lock === 1'b1
                     && assertion_failures == earlier,
               $sformatf("word %.6f, locked after %.1f us, block averages %.4f to %.4f over %0d blocks of %0d periods, %0d assertion failures, lock %b",
                         real'(word) / ONE, waited_us, lowest, highest, BLOCKS, BLOCK_PERIODS,
                         assertion_failures - earlier, lock));

        earlier = assertion_failures;
        set_word(outside);
        repeat (BLOCKS / 4 * BLOCK_PERIODS) @(posedge loop.div_clk);
        taken = loop.digital.mash.fcw;
        report({name, "_outside"}, fault === 1'b1 && taken === word && assertion_failures == earlier,
               $sformatf("word %.8f refused: fault %b, modulator word %.8f, %0d assertion failures over %0d blocks",
                         real'(outside) / ONE, fault, real'(taken) / ONE,
                         assertion_failures - earlier, BLOCKS / 4));
        set_word(word);
    endtask

    task automatic case_w2();
        band_edge("W2_lowest_word", LOWEST_WORD, LOWEST_WORD - 1'b1);
        band_edge("W2_highest_word", HIGHEST_WORD, HIGHEST_WORD + 1'b1);
    endtask

    // R7: channel hops across the band and a small one
    task automatic hop(real to_hz, output real waited_us, output int searched);
        real begin_us;
        int earlier;

        earlier = searches;
        set_word(word_of(to_hz));
        begin_us = now_us();
        while (lock === 1'b1 && now_us() - begin_us < 5.0) #(POLL_NS);
        wait_lock(80.0, waited_us);
        if (waited_us >= 0.0) waited_us = now_us() - begin_us;
        searched = searches - earlier;
    endtask

    task automatic band_hops(string name);
        real first_us, up_us, down_us;
        int up_searches, down_searches;

        start(1710.2e6);
        wait_lock(80.0, first_us);
        hop(1784.8e6, up_us, up_searches);
        hop(1710.2e6, down_us, down_searches);
        report(name, first_us >= 0.0 && up_us >= 0.0 && up_us < 70.0 && up_searches > 0
                     && down_us >= 0.0 && down_us < 70.0 && down_searches > 0,
               $sformatf("first lock %.1f us, up %.1f us with %0d searches, down %.1f us with %0d searches",
                         first_us, up_us, up_searches, down_us, down_searches));
    endtask

    task automatic case_r7();
        real first_us, begin_us;
        int small_searches, drops = 0;

        band_hops("R7_band_hops");

        start(1747.4e6);
        wait_lock(80.0, first_us);
        small_searches = searches;
        set_word(word_of(1747.6e6));
        begin_us = now_us();
        while (now_us() - begin_us < 20.0) begin
            @(posedge ref_clk);
            if (lock !== 1'b1) drops++;
        end
        small_searches = searches - small_searches;
        report("R7_small_hop", first_us >= 0.0 && small_searches == 0,
               $sformatf("1747.4 to 1747.6 MHz: %0d searches, %0d cycles without lock in 20 us",
                         small_searches, drops));
    endtask

    // S1: a search left 14.5 MHz off, then hops under the threshold
    // the first code below 1747.4 MHz is moved to 14.5 MHz under it and the code above to
    // 23.4 MHz over it, which keeps the curves in order at every corner
    task automatic case_s1(string name);
        int below, code, toward, away;
        real waited_us, begin_us, miss_hz;

        start(1747.4e6);
        below = 15;
        for (int k = 14; k >= 1; k--)
            if (vmid_hz(k) < 1747.4e6) below = k;
        loop.oscillator.shift_hz[below] = 1747.4e6 - 14.5e6 - loop.oscillator.f_mid[below];
        loop.oscillator.shift_hz[below - 1] = 1747.4e6 + 23.4e6 - loop.oscillator.f_mid[below - 1];
        -> loop.oscillator.retune;
        wait_search_end(40.0, code);
        miss_hz = code >= 0 ? vmid_hz(code) - 1747.4e6 : 0.0;
        wait_lock(80.0, waited_us);

        toward = searches;
        set_word(word_of(1740.6e6));
        begin_us = now_us();
        while (now_us() - begin_us < 10.0) #(POLL_NS);
        toward = searches - toward;

        set_word(word_of(1747.4e6));
        #(5.0e3);
        away = searches;
        set_word(word_of(1754.2e6));
        begin_us = now_us();
        while (now_us() - begin_us < 10.0) #(POLL_NS);
        away = searches - away;

        report(name, code == below && waited_us >= 0.0 && toward == 0 && away >= 1,
               $sformatf("code %0d (code %0d moved) at %.1f MHz from 1747.4, hop of -6.8 MHz gave %0d searches, +6.8 MHz gave %0d",
                         code, below, miss_hz / 1.0e6, toward, away));
        clear_oscillator();
    endtask

    // R7's band hops and S1 on another corner's parameters
    task automatic other_corner(string corner);
        string file;
        bit given;

        if (corner == "ss") given = $value$plusargs("ss_params=%s", file);
        else given = $value$plusargs("ff_params=%s", file);
        if (!given) begin
            report({"R7_band_hops_", corner}, 1'b0, {"no parameter file, give +", corner, "_params=FILE"});
            report({"S1_", corner}, 1'b0, {"no parameter file, give +", corner, "_params=FILE"});
            return;
        end

        enable = 1'b0;
        rst_n = 1'b0;
        #100;
        loop.switch_parameters(file);
        if (text_parameter("corner") != corner)
            $fatal(1, "%s holds corner %s, not %s", file, text_parameter("corner"), corner);
        band_hops({"R7_band_hops_", corner});
        case_s1({"S1_", corner});
    endtask

    // S3: oscillator held 5 MHz off at the widest window
    task automatic case_s3();
        bit seen;
        int locked_cycles = 0;
        real begin_us;

        start(1747.4e6);
        loop.lockwin.width_s = WIDEST_WINDOW_S;
        loop.oscillator.forced_hz = 1747.4e6 + 5.0e6;
        -> loop.oscillator.retune;
        wait_state(CLOSE, 40.0, seen);
        begin_us = now_us();
        while (now_us() - begin_us < 40.0) begin
            @(posedge ref_clk);
            if (lock === 1'b1) locked_cycles++;
        end
        report("S3", seen && locked_cycles == 0,
               $sformatf("%.2f ns window, 40 us after closing: %0d cycles with lock",
                         to_ns(WIDEST_WINDOW_S), locked_cycles));
        clear_oscillator();
    endtask

    // S4: words that flip many bits, changed at every phase against div_clk
    logic [26:0] word_low, word_high;
    int  torn_words = 0;
    bit  watch_words = 1'b0;

    always @(loop.digital.mash.fcw)
        if (watch_words && loop.digital.mash.fcw !== word_low && loop.digital.mash.fcw !== word_high)
            torn_words++;

    task automatic case_s4();
        bit seen;
        int changes = 0;
        real begin_us, waited_us;
        logic [26:0] target;

        word_low = 27'($rtoi(26.9969 * ONE));
        word_high = 27'($rtoi(27.0031 * ONE));
        start(real'(word_low) / ONE * REF_HZ);
        wait_state(CLOSE, 40.0, seen);
        watch_words = 1'b1;

        // acquisition: changes on reference edges
        begin_us = now_us();
        while (now_us() - begin_us < 15.0) begin
            repeat (4 + changes % 3) @(posedge ref_clk);
            set_word(fcw == word_low ? word_high : word_low);
            changes++;
        end
        wait_lock(80.0, waited_us);

        // lock: changes placed at a sliding delay after div_clk
        begin_us = now_us();
        while (now_us() - begin_us < 10.0) begin
            @(posedge loop.div_clk);
            #(0.37 * (changes % 40));
            fcw = (fcw == word_low) ? word_high : word_low;
            changes++;
            repeat (3) @(posedge ref_clk);
        end
        // pins skewed: integer and fraction bits change on successive reference edges, and
        // either half-changed word (27.9969 or 26.0031) is out of band
        repeat (40) begin
            target = fcw == word_low ? word_high : word_low;
            if (changes % 2)
                set_word({target[26:22], fcw[21:0]});
            else
                set_word({fcw[26:22], target[21:0]});
            set_word(target);
            changes++;
            repeat (6) @(posedge ref_clk);
        end
        watch_words = 1'b0;
        report("S4", torn_words == 0 && waited_us >= 0.0 && lock === 1'b1,
               $sformatf("%0d changes between %0d and %0d, locked %.1f us after the changes in acquisition, lock %b at the end, %0d other words reached the modulator",
                         changes, word_low, word_high, waited_us, lock, torn_words));
    endtask

    initial begin
        fcw = word_of(1747.4e6);
        $display("parameters %s (corner %s), phase window %.2f ns", parameter_file(),
                 text_parameter("corner"), to_ns(loop.lockwin.threshold_s));

        if (selected("B")) case_b();
        if (selected("R3")) case_r3();
        if (selected("R5")) begin
            case_r5_end_code();
            case_r5_word_refused();
            case_r5_word_in_search();
            case_r5_calibration();
        end
        if (selected("R6")) case_r6();
        if (selected("R7")) case_r7();
        if (selected("S1")) case_s1("S1");
        if (selected("S3")) case_s3();
        if (selected("S4")) case_s4();
        if (selected("W1")) case_w1();
        if (selected("W2")) case_w2();
        if (selected("R6_long")) case_r6_long();
        if (selected("corners")) begin
            other_corner("ss");
            other_corner("ff");
        end

        report("R4", hold_pulses == 0 && hold_windows > 0 && first_worst_v < 0.046
                     && later_worst_v < 0.046,
               $sformatf("%0d pfd pulses in hold, %0d search windows, vctrl from vmid at most %.1f mV at a first window and %.1f mV at the others",
                         hold_pulses, hold_windows, first_worst_v * 1.0e3, later_worst_v * 1.0e3));

        $display("assertion failures = %0d", assertion_failures);
        $display("cases passed = %0d, failed = %0d", passed_cases, failed_cases);
        $display("failures = %0d", failed_cases + assertion_failures);
        $finish;
    end

endmodule
