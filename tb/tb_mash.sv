`timescale 1ns / 1ps

module tb_mash;

    import esparto_tb_pkg::check;
    import esparto_tb_pkg::passed;
    import esparto_tb_pkg::failed;

    localparam int RUN_CYCLES = 1 << 18;
    localparam int SETTLE_CYCLES = 8;
    localparam longint ONE = 64'd1 << 22;

    logic        div_clk = 1'b0;
    logic        rst_n;
    logic [26:0] fcw;
    logic [1:0]  p, s;

    esparto_mash dut (.div_clk(div_clk), .rst_n(rst_n), .fcw(fcw), .p(p), .s(s));

    always #7.8125 div_clk = ~div_clk;

    function automatic int ratio_of(logic [1:0] p_code, logic [1:0] s_code);
        return 4 * (int'(p_code) + 4) + int'(s_code);
    endfunction

    // icarus 13 returns one for $isunknown of a concatenation inside a task,
    // so the bits are reduced instead
    function automatic bit is_known(logic [3:0] value);
        return (^value) !== 1'bx;
    endfunction

    // channel in units of 100 kHz against the 64 MHz reference
    function automatic logic [26:0] word_of(int channel);
        return 27'((longint'(channel) * ONE * 2 + 640) / 1280);
    endfunction

    // reference modulator
    // textbook MASH 1-1-1 with each stage fed by the new residue of the one
    // before; the pipelined design must give the same ratios three edges later
    longint model_sum [3];
    int     model_carry [3];
    int     model_inner, model_inner_d1, model_third_d1;
    int     model_ratio [4];

    always @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            model_sum = '{0, 0, 0};
            model_inner_d1 = 0;
            model_third_d1 = 0;
            model_ratio = '{27, 27, 27, 27};
        end else begin
            model_sum[0] += longint'({fcw[21:1], 1'b1});
            model_carry[0] = int'(model_sum[0] >> 22);
            model_sum[0] &= ONE - 1;
            model_sum[1] += model_sum[0];
            model_carry[1] = int'(model_sum[1] >> 22);
            model_sum[1] &= ONE - 1;
            model_sum[2] += model_sum[1];
            model_carry[2] = int'(model_sum[2] >> 22);
            model_sum[2] &= ONE - 1;
            model_inner = model_carry[1] + model_carry[2] - model_third_d1;
            model_ratio[3] = model_ratio[2];
            model_ratio[2] = model_ratio[1];
            model_ratio[1] = model_ratio[0];
            model_ratio[0] = (fcw[26:22] < 27 ? 26 : 27)
                           + model_carry[0] + model_inner - model_inner_d1;
            model_inner_d1 = model_inner;
            model_third_d1 = model_carry[2];
        end
    end

    // reset
    task automatic reset_test();
        bit known_in_reset;
        bit known_after;

        rst_n = 1'b1;
        fcw = word_of(17474);
        #1 rst_n = 1'b0;
        #3;
        known_in_reset = is_known({p, s}) && ratio_of(p, s) == 27;
        repeat (3) @(posedge div_clk);
        known_in_reset &= is_known({p, s}) && ratio_of(p, s) == 27;
        check(known_in_reset, "outputs known and at 27 in reset");

        @(negedge div_clk) rst_n = 1'b1;
        known_after = 1'b1;
        repeat (64) begin
            @(posedge div_clk);
            #1 known_after &= is_known({p, s});
        end
        check(known_after, "no unknown output after reset");
    endtask

    // one channel
    task automatic run_channel(int channel);
        longint phase = 0;
        longint ratio_sum = 0;
        longint phase_limit;
        int integer_part;
        int ratio, previous;
        int low = 99, high = 0;
        int worst_step = 0;
        bit in_range = 1'b1;
        bit decode_ok = 1'b1;
        bit known = 1'b1;
        bit swing_ok = 1'b1;
        bit step_ok = 1'b1;
        bit phase_ok = 1'b1;
        bit model_ok = 1'b1;
        logic [26:0] word;
        string name;

        word = word_of(channel);
        integer_part = (word[26:22] < 27) ? 26 : 27;
        name = $sformatf("%0d.%0d MHz", channel / 10, channel % 10);

        @(negedge div_clk) fcw = word;
        repeat (SETTLE_CYCLES) @(posedge div_clk);
        #1 previous = ratio_of(p, s);

        // the shaped error bounds the phase to four cycles from any start, and
        // the held LSB adds at most one LSB a cycle
        phase_limit = 4 * ONE + RUN_CYCLES;

        for (int i = 0; i < RUN_CYCLES; i++) begin
            @(posedge div_clk);
            #1;
            if (!is_known({p, s})) begin
                known = 1'b0;
                continue;
            end
            ratio = ratio_of(p, s);
            decode_ok &= p != 2'b00;
            in_range &= ratio >= 23 && ratio <= 31;
            swing_ok &= ratio - integer_part >= -3 && ratio - integer_part <= 4;
            step_ok &= ratio - previous >= -7 && ratio - previous <= 7;
            if (ratio - previous > worst_step) worst_step = ratio - previous;
            if (previous - ratio > worst_step) worst_step = previous - ratio;
            if (ratio < low) low = ratio;
            if (ratio > high) high = ratio;
            ratio_sum += ratio;
            phase += longint'(ratio) * ONE - longint'(word);
            if (phase > phase_limit || phase < -phase_limit) phase_ok = 1'b0;
            model_ok &= ratio == model_ratio[3];
            previous = ratio;
        end

        $display("%s word %0d: N %0d..%0d, worst step %0d, mean error %.3e",
                 name, word, low, high, worst_step,
                 real'(ratio_sum) / RUN_CYCLES - real'(word) / real'(ONE));
        check(known, {name, " outputs known"});
        check(in_range, {name, " N within 23..31"});
        check(decode_ok, {name, " p selects P of 5..7"});
        check(swing_ok, {name, " swing within -3..+4 of the integer part"});
        check(step_ok, {name, " first difference within -7..+7"});
        check(phase_ok, {name, " accumulated phase within 4 cycles"});
        check(model_ok, {name, " ratios match the reference modulator"});
        check(ratio_sum * ONE - longint'(RUN_CYCLES) * longint'(word) <= phase_limit &&
              longint'(RUN_CYCLES) * longint'(word) - ratio_sum * ONE <= phase_limit,
              {name, " mean N equals the word"});
    endtask

    // channel change across the integer boundary
    // the integer part must reach the ratio on the same edge as the fraction's carries,
    // or the period after a hop across 27 is one count off
    task automatic hop_test(int from, int to, string name);
        bit in_range = 1'b1;
        bit model_ok = 1'b1;
        int ratio;

        @(negedge div_clk) fcw = word_of(from);
        repeat (20) @(posedge div_clk);
        @(negedge div_clk) fcw = word_of(to);
        repeat (20) begin
            @(posedge div_clk);
            #1 ratio = ratio_of(p, s);
            in_range &= is_known({p, s}) && ratio >= 23 && ratio <= 31;
            model_ok &= ratio == model_ratio[3];
        end
        @(negedge div_clk) fcw = word_of(from);
        repeat (20) begin
            @(posedge div_clk);
            #1 ratio = ratio_of(p, s);
            in_range &= is_known({p, s}) && ratio >= 23 && ratio <= 31;
            model_ok &= ratio == model_ratio[3];
        end
        check(in_range, {name, " hop and back stays within 23..31"});
        check(model_ok, {name, " hop and back matches the reference modulator"});
    endtask

    initial begin
        reset_test();

        run_channel(17102);
        run_channel(17474);
        run_channel(17848);
        run_channel(17250);
        run_channel(17278);
        run_channel(17282);

        hop_test(17102, 17848, "1710.2 to 1784.8 MHz");
        hop_test(17278, 17282, "1727.8 to 1728.2 MHz");

        // reset in the middle of a run
        #3 rst_n = 1'b0;
        #1 check(is_known({p, s}) && ratio_of(p, s) == 27, "asynchronous reset mid-run");
        reset_test();

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "modulator testbench failed");
        $finish;
    end

endmodule
