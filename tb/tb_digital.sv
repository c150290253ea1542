`timescale 1ns / 1ps

module tb_digital;

    import esparto_tb_pkg::*;

    localparam real CODE_STEP_HZ = 26.8e6;
    localparam real REACH_HZ = 18.0e6;
    localparam real WINDOW_HZ = 0.2e6;
    localparam real PULL_RATE = 0.02;

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] WATCH = 3'd4;
    localparam logic [2:0] LOCKED = 3'd5;
    localparam logic [2:0] FAULT = 3'd6;

    `include "esparto_digital_harness.svh"

    bit  div_running = 1'b1;
    bit  window_forced = 1'b0;
    bit  loop_open = 1'b0;
    real top_hz = 1963.0e6;
    real target_hz;
    real pull_hz = 0.0;
    real oscillator_hz;

    function automatic real code_hz(int code);
        return top_hz - CODE_STEP_HZ * code;
    endfunction

    // loop
    // the pull toward the target is a first-order settle limited to the reach,
    // and the window flags any error over 200 kHz once the loop is closed
    // code_hz reads top_hz, which a continuous assignment would not follow
    always @(bank or pull_hz or top_hz)
        oscillator_hz = code_hz((^bank === 1'bx) ? 8 : int'(bank)) + pull_hz;

    initial oscillator_hz = code_hz(8);
    assign target_hz = real'(dut.modulator_word) / ONE * REF_HZ;

    always @(posedge ref_clk) begin
        if (hold || loop_open) begin
            pull_hz <= 0.0;
        end else begin
            pull_hz <= pull_hz + PULL_RATE * (target_hz - code_hz(int'(bank)) - pull_hz);
            if (pull_hz > REACH_HZ) pull_hz <= REACH_HZ;
            if (pull_hz < -REACH_HZ) pull_hz <= -REACH_HZ;
        end
    end

    always @(posedge ref_clk)
        window <= window_forced || (!hold && (oscillator_hz - target_hz > WINDOW_HZ
                                              || target_hz - oscillator_hz > WINDOW_HZ));

    // divider
    always begin
        int ratio;
        real period_ns;

        ratio = 4 * (int'(p) + 4) + int'(s);
        period_ns = ratio / oscillator_hz * 1e9;
        if (div_running) div_clk = 1'b1;
        #(period_ns / 2) div_clk = 1'b0;
        #(period_ns / 2);
    end

    // hold through every search window
    int searching_cycles = 0;
    int hold_missing = 0;

    always @(negedge ref_clk) begin
        if (dut.state == SEARCH) begin
            searching_cycles++;
            hold_missing += hold !== 1'b1;
        end
    end

    // handshake captures
    // a torn word cannot show in a zero-delay run, so each capture outside
    // lock is checked to find the word still for over a quarter reference period
    realtime word_changed_at = 0.0;
    realtime closest_capture = 1.0e9;
    int handshake_captures = 0;

    always @(dut.sent_word) word_changed_at = $realtime;

    always @(negedge div_clk) begin
        if (dut.div_rst_n && dut.request_sync_reg[1] != dut.acknowledge && !dut.direct_sync_reg[1]) begin
            handshake_captures++;
            if ($realtime - word_changed_at < closest_capture)
                closest_capture = $realtime - word_changed_at;
        end
    end

    // bypass opening against the loop's closing
    realtime bypass_opened_at = 0.0;
    realtime hold_opened_at = 0.0;

    always @(negedge bypass) bypass_opened_at = $realtime;
    always @(negedge hold) hold_opened_at = $realtime;

    // bank moves while parked, up to the search that follows a reference loss
    bit watch_parked = 1'b0;
    int parked_moves = 0;

    always @(bank)
        if (watch_parked && dut.state != SEARCH) parked_moves++;

    task automatic wait_state(logic [2:0] wanted, int cycles, output bit found);
        found = 1'b0;
        for (int i = 0; i < cycles && !found; i++) begin
            @(negedge ref_clk);
            found = dut.state == wanted;
        end
    endtask

    task automatic power_up(real top, real target);
        top_hz = top;
        rst_n = 1'b0;
        enable = 1'b0;
        window_forced = 1'b0;
        ref_running = 1'b1;
        div_running = 1'b1;
        fcw = word_of(target);
        #100 rst_n = 1'b1;
        repeat (4) @(negedge ref_clk);
        enable = 1'b1;
    endtask

    task automatic write_register(logic [3:0] address, logic [15:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_write = 1'b1;
        @(negedge ref_clk);
        reg_write = 1'b0;
        reg_addr = 4'h6;
    endtask

    function automatic int nearest_code(real hz);
        int best = 0;
        for (int code = 1; code < 16; code++)
            if ($abs(code_hz(code) - hz) < $abs(code_hz(best) - hz)) best = code;
        return best;
    endfunction

    // bank search
    // a count is the target over the deciding windows' 512 cycles, so the chosen
    // code may lose to the nearest by up to one count
    task automatic search_case(real top, real target);
        bit found;
        int best, chosen, miss;
        real count_hz, expected_miss;
        string name;

        name = $sformatf("top %.1f MHz, target %.1f MHz", top / 1e6, target / 1e6);
        power_up(top, target);
        wait_state(LOCKED, 4000, found);
        best = nearest_code(target);
        chosen = int'(dut.chosen_code);
        miss = int'($signed(dut.sequencer.chosen_miss));
        count_hz = target / 512.0;
        expected_miss = (code_hz(chosen) - target) / count_hz;
        $display("%s: code %0d (nearest %0d), miss %0d counts (%.2f), %s", name, chosen, best,
                 miss, expected_miss, found ? "locked" : "not locked");
        check(found, {name, " locks"});
        check($abs(code_hz(chosen) - target) <= $abs(code_hz(best) - target) + count_hz,
              {name, " code within a count of the nearest"});
        check($abs(real'(miss) - expected_miss) <= 1.0, {name, " miss within one count"});
        check(!fault, {name, " no fault"});
    endtask

    // window span
    // code 9 sits a whole number of counts off an integer word and is judged in the
    // fourth window, which counts the whole 512 cycles. It must read that number, which a
    // window one cycle long or short would not. Code 8, about eight counts higher, ends
    // the first window of 256 cycles early when it is more than three of its counts off
    task automatic span_case(int counts);
        real code_9_hz;
        int first_cycles;

        code_9_hz = 1728.0e6 * (1.0 + counts / 512.0);
        power_up(code_9_hz + 9 * CODE_STEP_HZ, 1728.0e6);
        fcw = 27'(32'd27 << 22);
        wait (dut.sequencer.counting_window == 1'b1);
        first_cycles = 0;
        while (dut.sequencer.window_index == 3'd0) begin
            @(negedge ref_clk);
            first_cycles++;
        end
        if (counts >= 0)
            check(first_cycles < 256 && dut.sequencer.trial == 4'd12,
                  "first window well off ends early and keeps code 8's bit");
        else
            check(first_cycles > 256 && dut.sequencer.trial == 4'd12,
                  "first window two counts off counts the whole length and keeps code 8's bit");
        wait (dut.sequencer.window_index == 3'd4);
        $display("first window ended after %0d cycles, fourth window at %0d counts off reads %0d",
                 first_cycles, counts, $signed(dut.sequencer.previous_miss));
        check(dut.sequencer.previous_code == 4'd9 && $signed(dut.sequencer.previous_miss) == counts,
              $sformatf("window reads %0d counts exactly", counts));
    endtask

    // end codes
    task automatic end_code_case(real top, real target, int parked);
        bit found;
        string name;

        name = $sformatf("end code %0d, target %.1f MHz", parked, target / 1e6);
        power_up(top, target);
        wait_state(FAULT, 4000, found);
        check(found && fault && hold && !lock, {name, " faults with hold"});
        check(bank == 4'(parked), {name, " code parked"});
        repeat (3000) @(negedge ref_clk);
        check(dut.state == FAULT && bank == 4'(parked), {name, " stays parked"});
    endtask

    // command word
    task automatic word_cases();
        bit found;
        logic [26:0] kept;
        bit searched;

        power_up(1963.0e6, 1747.4e6);
        wait_state(LOCKED, 4000, found);
        check(found, "locks at 1747.4 MHz");

        kept = dut.modulator_word;
        @(negedge ref_clk) fcw = 27'($rtoi(26.30 * ONE));
        repeat (64) @(negedge ref_clk);
        check(fault, "26.30 refused with fault");
        check(dut.modulator_word == kept, "26.30 leaves the last valid word");
        check(dut.state == LOCKED, "26.30 starts no search");
        @(negedge ref_clk) fcw = 27'(32'd27 << 22) + 27'($rtoi(0.97 * ONE));
        repeat (4) @(negedge ref_clk);
        check(fault, "27.97 refused, above 1790 MHz");
        @(negedge ref_clk) fcw = word_of(1747.4e6);
        repeat (8) @(negedge ref_clk);
        check(!fault, "fault clears with a valid word");

        // small move stays in the modulator
        searched = 1'b0;
        @(negedge ref_clk) fcw = word_of(1747.6e6);
        repeat (600) begin
            @(negedge ref_clk);
            searched |= dut.state != LOCKED;
        end
        check(!searched, "1747.4 to 1747.6 MHz starts no search");
        check(dut.modulator_word == word_of(1747.6e6), "small move reaches the modulator");

        // hop across the band
        @(negedge ref_clk) fcw = word_of(1784.8e6);
        wait_state(SEARCH, 8, found);
        check(found, "1747.6 to 1784.8 MHz starts a search");
        wait_state(LOCKED, 4000, found);
        check(found, "relocks at 1784.8 MHz");
        @(negedge ref_clk) fcw = word_of(1710.2e6);
        wait_state(SEARCH, 8, found);
        check(found, "1784.8 to 1710.2 MHz starts a search");
        wait_state(LOCKED, 4000, found);
        check(found, "relocks at 1710.2 MHz");

        // word changed after the first window
        @(negedge ref_clk) fcw = word_of(1747.4e6);
        wait_state(SEARCH, 8, found);
        wait (dut.sequencer.window_index == 3'd2);
        @(negedge ref_clk) fcw = word_of(1782.0e6);
        wait (dut.sequencer.window_index == 3'd4);
        check(dut.modulator_word == word_of(1747.4e6), "word latched during the search");
        wait_state(LOCKED, 6000, found);
        check(found && dut.modulator_word == word_of(1782.0e6),
              "search restarts after a word change and locks");
    endtask

    // reach from the stored miss
    // the reach is cut to 10 MHz and the code runs 7 MHz fast, so a 6.8 MHz
    // move down needs 14 to 20 MHz and starts a search, while a move up needs
    // at most 7 MHz whether the miss is read as one count or two
    task automatic reach_case();
        bit found;
        bit searched;
        real target;

        target = 1747.4e6;
        power_up(target + 8 * CODE_STEP_HZ + 7.0e6, target);
        write_register(4'h4, 16'd640);
        wait_state(LOCKED, 4000, found);
        $display("reach case: code %0d, miss %0d counts", dut.chosen_code,
                 $signed(dut.sequencer.chosen_miss));
        check(found, "reach case locks");

        searched = 1'b0;
        @(negedge ref_clk) fcw = word_of(target + 6.8e6);
        repeat (600) begin
            @(negedge ref_clk);
            searched |= dut.state == SEARCH;
        end
        check(!searched, "move toward the code inside the reach starts no search");

        @(negedge ref_clk) fcw = word_of(target - 6.8e6);
        wait_state(SEARCH, 16, found);
        check(found, "move away from the code past the reach starts a search");
    endtask

    // pump code from the pull
    // the chosen code sits 10 MHz off the target, and word moves under the threshold put the
    // pull that the logic estimates from the miss on both sides of the bounds at 8.5 MHz above
    // and below vmid and 12 MHz below, past which the chosen code picks the scale
    function automatic int pump_for(int base, real pull_hz, int code);
        int scale;

        if (pull_hz <= -12.0e6 && code >= 9) scale = 12;
        else if (pull_hz <= -8.5e6 && code >= 8) scale = 10;
        else if (pull_hz < 8.5e6) scale = 8;
        else if (code <= 4) scale = 10;
        else scale = 8;
        return (base * scale + 4) / 8 > 15 ? 15 : (base * scale + 4) / 8;
    endfunction

    task automatic pump_case(real offset_hz, int code);
        bit found, searched;
        int miss, chosen;
        real target, side, first_hz, pull_hz;
        real pulls_hz [3];
        string name;

        target = 1747.4e6;
        side = offset_hz < 0.0 ? 1.0 : -1.0;
        pulls_hz[0] = side * 4.0e6;
        pulls_hz[1] = side * 11.0e6;
        pulls_hz[2] = side * 15.0e6;
        power_up(target + offset_hz + code * CODE_STEP_HZ, target);
        wait_state(LOCKED, 4000, found);
        miss = int'($signed(dut.sequencer.chosen_miss));
        chosen = int'(dut.sequencer.chosen_code);
        first_hz = -miss * target / 512.0;
        check(chosen == code, $sformatf("the search keeps code %0d", code));
        check(found && icp == 4'(pump_for(4, first_hz, chosen)),
              $sformatf("code %+.0f MHz off locks with the pump code of a %+.2f MHz pull",
                        offset_hz / 1e6, first_hz / 1e6));

        searched = 1'b0;
        foreach (pulls_hz[index]) begin
            pull_hz = pulls_hz[index];
            @(negedge ref_clk) fcw = word_of(target + pull_hz - first_hz);
            repeat (16) @(negedge ref_clk);
            searched |= dut.state == SEARCH;
            name = $sformatf("miss %0d counts, word moved %+.2f MHz, pull %+.1f MHz", miss,
                             (pull_hz - first_hz) / 1e6, pull_hz / 1e6);
            $display("%s: pump code %0d", name, icp);
            check(icp == 4'(pump_for(4, pull_hz, chosen)),
                  $sformatf("%s at code %0d gives pump code %0d", name, chosen,
                            pump_for(4, pull_hz, chosen)));
        end
        check(!searched, "word moves under the threshold start no search");
        reg_addr = 4'h7;
        #1 check(reg_rdata[7:4] == icp, "search result reads the pump code in use");
        reg_addr = 4'h6;

        // another base, and the fixed code
        write_register(4'h1, 16'd9);
        repeat (4) @(negedge ref_clk);
        check(icp == 4'(pump_for(9, pull_hz, chosen)),
              $sformatf("pump code %0d from a base of 9 at the far pull",
                        pump_for(9, pull_hz, chosen)));
        write_register(4'h1, 16'h0017);
        repeat (4) @(negedge ref_clk);
        check(icp == 4'd7, "fixed pump code holds the register's value");
        reg_addr = 4'h1;
        #1 check(reg_rdata == 16'h0017, "pump register reads the fixed bit");
        reg_addr = 4'h6;
        write_register(4'h1, 16'd4);
    endtask

    // lock detection
    task automatic lock_cases();
        bit found;
        realtime started;

        power_up(1963.0e6, 1747.4e6);
        window_forced = 1'b1;
        wait_state(WATCH, 4000, found);
        started = $realtime;
        wait_state(FAULT, 4200, found);
        check(found && fault && !lock, "lock timeout sets fault");
        $display("lock timeout after %.0f reference cycles in watch",
                 (($realtime - started) / (2 * REF_HALF_NS)));
        window_forced = 1'b0;

        power_up(1963.0e6, 1747.4e6);
        wait_state(LOCKED, 4000, found);
        @(negedge ref_clk) window_forced = 1'b1;
        repeat (3) @(negedge ref_clk);
        window_forced = 1'b0;
        repeat (8) @(negedge ref_clk);
        check(lock, "three wide pulses keep lock");

        window_forced = 1'b1;
        repeat (8) @(negedge ref_clk);
        check(!lock && dut.state == WATCH, "four wide pulses clear lock");
        window_forced = 1'b0;
        wait_state(LOCKED, 1100, found);
        check(found, "relocks after a short loss");

        window_forced = 1'b1;
        wait_state(SEARCH, 4200, found);
        check(found, "persistent loss of lock starts a search");
        window_forced = 1'b0;
        wait_state(LOCKED, 4000, found);
        check(found, "locks after the search from a lost lock");
    endtask

    // watches
    task automatic watch_cases();
        bit found;
        bit tripped;
        logic [3:0] parked;

        power_up(1963.0e6, 1747.4e6);
        wait_state(LOCKED, 4000, found);

        // near-integer fraction, no false trip
        @(negedge ref_clk) fcw = 27'(32'd27 << 22) + 27'd3;
        wait_state(SEARCH, 16, found);
        wait_state(LOCKED, 4000, found);
        tripped = 1'b0;
        fork
            repeat (100000) @(negedge ref_clk);
            forever @(posedge dut.reference_lost or posedge dut.divider_lost or negedge lock) begin
                tripped = 1'b1;
                $display("trip at %0t: reference lost %b, divider lost %b, lock %b, state %0d",
                         $time, dut.reference_lost, dut.divider_lost, lock, dut.state);
            end
        join_any
        disable fork;
        check(!tripped && lock, "100000 locked cycles without a false trip");

        parked = bank;
        parked_moves = 0;
        watch_parked = 1'b1;
        ref_running = 1'b0;
        #200;
        check(!lock && hold && fault, "stopped reference clears lock, holds and faults");
        #9800;
        check(bank == parked, "code parked while the reference is lost");
        ref_running = 1'b1;
        repeat (64) @(negedge ref_clk);
        check(!fault && dut.state != IDLE, "released after good reference cycles");
        wait_state(SEARCH, 1000, found);
        watch_parked = 1'b0;
        check(found && parked_moves == 0, "code parked until the restarted search");
        wait_state(LOCKED, 4000, found);
        check(found, "relocks after the reference returns");

        div_running = 1'b0;
        repeat (16) @(negedge ref_clk);
        check(fault, "stopped divider sets fault");
        div_running = 1'b1;
        repeat (16) @(negedge ref_clk);
        check(!dut.divider_lost, "divider watch clears with divided edges");
    endtask

    // reference lost in a search window and while closing
    task automatic reference_loss_case(bit in_search);
        bit found;
        string name;

        name = in_search ? "in the second search window" : "while closing";
        power_up(1963.0e6, 1747.4e6);
        if (in_search)
            wait (dut.sequencer.window_index == 3'd1 && dut.sequencer.counting_window);
        else
            wait (dut.state == 3'd3);
        ref_running = 1'b0;
        #10000;
        check(fault && hold && !lock, {"reference stopped ", name, " faults and holds"});
        ref_running = 1'b1;
        wait_state(LOCKED, 6000, found);
        check(found && !fault && bank == 4'(nearest_code(1747.4e6)),
              {"locks after the reference stopped ", name});
    endtask

    // reference lost with a manual band
    // the manual code is the bank's code throughout, and the loop closes again without a search
    task automatic manual_reference_loss_case();
        bit found;
        bit searched = 1'b0;

        power_up(1747.4e6 + 5 * CODE_STEP_HZ, 1747.4e6);
        write_register(4'h0, 16'h0053);
        wait_state(LOCKED, 4000, found);
        check(found && bank == 4'd5, "manual band 5 locks");

        parked_moves = 0;
        watch_parked = 1'b1;
        ref_running = 1'b0;
        #10000;
        check(fault && hold && !lock && bank == 4'd5, "manual band parked while the reference is lost");
        ref_running = 1'b1;
        fork
            wait_state(LOCKED, 4000, found);
            forever @(negedge ref_clk) searched |= dut.state == SEARCH;
        join_any
        disable fork;
        watch_parked = 1'b0;
        check(found && !searched && parked_moves == 0 && bank == 4'd5,
              "manual band relocks on its code after the reference returns");
        write_register(4'h0, 16'h0081);
    endtask

    // word crossing
    // the word toggles across the integer boundary every few cycles while the
    // divided clock slides past the reference; the modulator may only ever see
    // one of the two whole words
    task automatic crossing_case();
        logic [26:0] below, above;
        bit whole = 1'b1;

        below = 27'($rtoi(26.9969 * ONE));
        above = 27'($rtoi(27.0031 * ONE));
        power_up(1963.0e6, 1727.9e6);
        fcw = below;
        window_forced = 1'b1;
        wait_state(WATCH, 4000, whole);
        loop_open = 1'b1;
        fork
            repeat (400) begin
                repeat (3) @(negedge ref_clk);
                fcw = (fcw == below) ? above : below;
            end
            forever @(posedge div_clk) begin
                whole &= dut.modulator_word == below || dut.modulator_word == above;
            end
        join_any
        disable fork;
        window_forced = 1'b0;
        loop_open = 1'b0;
        check(whole, "only whole words cross before lock");
    endtask

    // register port
    task automatic register_cases();
        bit found;

        power_up(1963.0e6, 1747.4e6);
        enable = 1'b0;
        @(negedge ref_clk);
        for (int address = 0; address < 6; address++) begin
            reg_addr = 4'(address);
            #1;
            case (address)
                0: check(reg_rdata == 16'h0081, "control resets to enable and code 8");
                1: check(reg_rdata == 16'd4, "pump current resets to 4");
                2: check(reg_rdata == 16'd512, "search window resets to 512");
                3: check(reg_rdata == 16'd448, "threshold resets to 7 MHz");
                4: check(reg_rdata == 16'd1024, "reach resets to 16 MHz");
                default: check(reg_rdata == 16'h4300, "lock detection resets to 768 and 4");
            endcase
        end
        reg_addr = 4'h6;

        write_register(4'h1, 16'd11);
        check(icp == 4'd11, "pump current written");
        write_register(4'h2, 16'd3);
        reg_addr = 4'h2;
        #1 check(reg_rdata == 16'd16, "search window held to at least 16");
        reg_addr = 4'h6;
        write_register(4'h2, 16'd512);

        // manual band
        write_register(4'h0, 16'h0083);
        enable = 1'b1;
        wait_state(LOCKED, 4000, found);
        check(found && bank == 4'd8 && dut.sequencer.window_index == 0,
              "manual band locks on its code without a search");
        check(hold_opened_at - bypass_opened_at >= dut.OPEN_CYCLES * 2 * REF_HALF_NS,
              $sformatf("manual band closes the loop %.0f reference cycles after the bypass opens",
                        (hold_opened_at - bypass_opened_at) / (2 * REF_HALF_NS)));

        // restart
        write_register(4'h0, 16'h0085);
        wait_state(SEARCH, 8, found);
        check(found, "restart starts a search");
        wait_state(LOCKED, 4000, found);
        check(found && bank == 4'(nearest_code(1747.4e6)), "restarted search locks");

        // fault causes
        // a lost lock searches once more before the timeout sets fault
        window_forced = 1'b1;
        wait_state(FAULT, 12000, found);
        check(found, "lock timeout after the second search");
        window_forced = 1'b0;
        @(negedge ref_clk) reg_addr = 4'h8;
        #1 check(reg_rdata[2] == 1'b1, "lock timeout recorded");
        reg_addr = 4'h6;
        write_register(4'h8, 16'h0004);
        reg_addr = 4'h8;
        #1 check(reg_rdata[2] == 1'b0, "fault cause cleared by writing one");
        reg_addr = 4'h6;
        #1 check(reg_rdata[7:5] == 3'd6 && reg_rdata[1], "status shows the fault state");
    endtask

    initial begin
        search_case(1963.0e6, 1747.4e6);
        search_case(1963.0e6, 1710.2e6);
        search_case(1963.0e6, 1784.8e6);
        search_case(1900.0e6, 1760.0e6);
        search_case(1800.0e6, 1748.4e6);
        search_case(1800.0e6, 1755.0e6);
        search_case(1790.0e6, 1789.0e6);
        search_case(1720.0e6 + 15 * CODE_STEP_HZ, 1706.0e6);
        search_case(2100.0e6, 1705.1e6);
        search_case(1850.0e6, 1741.0e6);

        span_case(4);
        span_case(-4);
        span_case(2);

        end_code_case(1745.0e6, 1775.0e6, 0);
        end_code_case(1745.0e6 + 15 * CODE_STEP_HZ + 30.0e6, 1745.0e6, 15);

        word_cases();
        pump_case(-10.0e6, 8);
        pump_case(10.0e6, 8);
        pump_case(-10.0e6, 6);
        pump_case(10.0e6, 6);
        pump_case(-10.0e6, 3);
        pump_case(-10.0e6, 11);
        pump_case(10.0e6, 11);
        reach_case();
        lock_cases();
        watch_cases();
        reference_loss_case(1'b1);
        reference_loss_case(1'b0);
        manual_reference_loss_case();
        crossing_case();
        register_cases();

        $display("%0d handshake captures, closest %.2f ns after a word change",
                 handshake_captures, closest_capture);
        check(handshake_captures > 100 && closest_capture > 4.0,
              "handshake captures only a still word");
        check(searching_cycles > 0 && hold_missing == 0, "hold high in every search cycle");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "logic unit testbench failed");
        $finish;
    end

endmodule
