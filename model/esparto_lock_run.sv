`timescale 1ns / 1fs

module esparto_lock_run;

    import esparto_model_pkg::*;

    function real now_s();
        return $realtime * 1.0e-9;
    endfunction

    localparam real RUN_S = 100.0e-6;
    localparam real INSIDE_S = 10.0e-6;
    localparam real TOLERANCE_HZ = 1.0e3;
    localparam real START_S = 0.2e-6;
    localparam int  AVERAGE_CYCLES = 256;
    localparam int  MAX_CYCLES = 8192;

    real ref_hz;
    real channel_hz;
    int  landing;
    string side;

    logic        ref_clk;
    logic        rst_n;
    logic        enable;
    logic [26:0] fcw;
    logic [15:0] reg_rdata;
    logic        lock, fault;

    esparto_loop_model loop (
        .ref_clk(ref_clk), .rst_n(rst_n), .enable(enable), .fcw(fcw),
        .reg_addr(4'd0), .reg_wdata(16'd0), .reg_write(1'b0), .reg_rdata(reg_rdata),
        .lock(lock), .fault(fault)
    );

    // oscillator frequency over each reference cycle
    real cycle_time [MAX_CYCLES];
    real cycle_hz [MAX_CYCLES];
    real cycle_vctrl [MAX_CYCLES];
    int  cycles;
    real last_phase, last_time;

    function automatic real oscillator_phase();
        return loop.oscillator.phase
             + loop.oscillator.frequency * (now_s() - loop.oscillator.phase_time);
    endfunction

    always @(posedge ref_clk) begin
        if (enable && cycles < MAX_CYCLES) begin
            cycle_time[cycles] = now_s();
            cycle_hz[cycles] = (oscillator_phase() - last_phase) / (now_s() - last_time);
            cycle_vctrl[cycles] = loop.vctrl;
            cycles++;
        end
        last_phase = oscillator_phase();
        last_time = now_s();
    end

    // search outcome
    int  chosen_code = -1;
    real chosen_miss_hz;

    // the bank register takes the chosen code one reference cycle after hold falls
    always @(negedge loop.hold) begin
        @(posedge ref_clk);
        #1;
        chosen_code = int'(loop.bank);
        chosen_miss_hz = loop.oscillator.f_mid[chosen_code] + loop.oscillator.shift_hz[chosen_code]
                       - channel_hz;
        $display("search: code %0d at %.2f us, vmid frequency %.2f MHz from the target",
                 chosen_code, now_s() * 1.0e6 - START_S * 1.0e6, chosen_miss_hz / 1.0e6);
    end

    always @(posedge lock)
        $display("lock flag at %.2f us", now_s() * 1.0e6 - START_S * 1.0e6);

    // landing: the search keeps code K with the target half a band step and one count of the
    // deciding windows above or below its vmid frequency, the widest miss the fifth window
    // allows. Code K's curve is moved there, and the codes past it on the target's side are
    // moved a further two counts away, since on this tank's narrower steps the fifth window
    // would otherwise keep the nearer neighbour. side is +1 for a code above the target.
    task automatic place_landing(int code, real side);
        real step_hz, count_hz, reach_hz, gap_hz, neighbour_hz;
        int  neighbour;

        if (code == 0)
            step_hz = loop.oscillator.f_mid[0] - loop.oscillator.f_mid[1];
        else if (code == 15)
            step_hz = loop.oscillator.f_mid[14] - loop.oscillator.f_mid[15];
        else
            step_hz = (loop.oscillator.f_mid[code - 1] - loop.oscillator.f_mid[code + 1]) / 2.0;
        count_hz = channel_hz / loop.digital.window_length;
        reach_hz = step_hz / 2.0 + count_hz;
        loop.oscillator.shift_hz[code] = channel_hz + side * reach_hz - loop.oscillator.f_mid[code];

        // a code above the target has its neighbour toward the target one code up
        neighbour = side > 0.0 ? code + 1 : code - 1;
        gap_hz = 0.0;
        if (neighbour >= 0 && neighbour <= 15) begin
            neighbour_hz = channel_hz - side * (reach_hz + 2.0 * count_hz);
            gap_hz = neighbour_hz - loop.oscillator.f_mid[neighbour] - loop.oscillator.shift_hz[neighbour];
            if (gap_hz * side > 0.0)
                gap_hz = 0.0;
            for (int other = neighbour; other >= 0 && other <= 15; other += (side > 0.0 ? 1 : -1))
                loop.oscillator.shift_hz[other] += gap_hz;
        end
        $display("landing: code %0d at %.2f MHz from the target (step %.2f MHz, count %.2f MHz), codes past it moved by %.2f MHz",
                 code, side * reach_hz / 1.0e6, step_hz / 1.0e6, count_hz / 1.0e6, gap_hz / 1.0e6);
    endtask

    // the frequency of a single reference cycle carries the modulator's dither (11 to 18 kHz rms
    // at tt, printed as cycle_rms_khz) and never stays inside 1 kHz, so each cycle is judged by
    // the mean over the 256 cycles centred on it
    function automatic real centred_average(int centre);
        real sum = 0.0;

        for (int index = centre - AVERAGE_CYCLES / 2; index < centre + AVERAGE_CYCLES / 2; index++)
            sum += cycle_hz[index];
        return sum / AVERAGE_CYCLES;
    endfunction

    function automatic int last_outside();
        real error_hz;

        for (int centre = cycles - AVERAGE_CYCLES / 2; centre >= AVERAGE_CYCLES / 2; centre--) begin
            error_hz = centred_average(centre) - channel_hz;
            if (error_hz > TOLERANCE_HZ || error_hz < -TOLERANCE_HZ)
                return centre;
        end
        return -1;
    endfunction

    function automatic real cycle_rms_hz(real span_s);
        real sum = 0.0;
        int count = 0;

        for (int index = cycles - 1; index >= 0 && cycle_time[index] > now_s() - span_s; index--) begin
            sum += (cycle_hz[index] - channel_hz) ** 2;
            count++;
        end
        return count == 0 ? 0.0 : $sqrt(sum / count);
    endfunction

    // optional trace of each cycle's frequency and vctrl
    task automatic write_trace();
        string file;
        int fd;

        if (!$value$plusargs("trace=%s", file)) return;
        fd = $fopen(file, "w");
        if (fd == 0) $fatal(1, "cannot write %s", file);
        $fdisplay(fd, "time_us error_hz vctrl_v");
        for (int index = 0; index < cycles; index++)
            $fdisplay(fd, "%.5f %.1f %.5f", (cycle_time[index] - START_S) * 1.0e6,
                      cycle_hz[index] - channel_hz, cycle_vctrl[index]);
        $fclose(fd);
    endtask

    initial begin
        int outside;
        real lock_time_s;
        bit settled;

        ref_clk = 1'b0;
        rst_n = 1'b0;
        enable = 1'b0;
        cycles = 0;
        last_phase = 0.0;
        last_time = 0.0;

        ref_hz = real_parameter("ref_hz");
        if (!$value$plusargs("channel_hz=%g", channel_hz))
            $fatal(1, "no channel, give +channel_hz=F");
        fcw = 27'($rtoi(channel_hz / ref_hz * 4194304.0 + 0.5));
        $display("channel %.4f MHz, word %0d, parameters %s (corner %s)", channel_hz / 1.0e6, fcw,
                 parameter_file(), text_parameter("corner"));

        #1;
        $display("sequence: bias wait %0d reference cycles with the tail filter bypassed, first window %0d cycles after it opens, direction windows at most %0d cycles, deciding windows %0d cycles, bias start %.2f us",
                 loop.digital.BIAS_CYCLES, loop.digital.sequencer.OPEN_SETTLE,
                 loop.digital.window_length / 2, loop.digital.window_length, loop.bias.start_s * 1.0e6);
        if ($value$plusargs("landing=%d", landing)) begin
            if (landing < 0 || landing > 15)
                $fatal(1, "landing code %0d is not 0 to 15", landing);
            if (!$value$plusargs("side=%s", side))
                $fatal(1, "a landing needs +side=above or +side=below");
            if (side != "above" && side != "below")
                $fatal(1, "landing side %s is not above or below", side);
            place_landing(landing, side == "above" ? -1.0 : 1.0);
        end

        #(to_ns(START_S) - 1.0);
        rst_n = 1'b1;
        enable = 1'b1;
        #(to_ns(RUN_S));

        write_trace();
        outside = last_outside();
        lock_time_s = cycle_time[outside < 0 ? 0 : outside] - START_S;
        settled = outside >= 0 && cycle_time[cycles - 1 - AVERAGE_CYCLES / 2] - cycle_time[outside] >= INSIDE_S;
        $display("cycle_rms_khz = %.2f", cycle_rms_hz(INSIDE_S) / 1.0e3);
        $display("lock_time_us = %.2f", lock_time_s * 1.0e6);
        $display("lock = %0d", lock === 1'b1 && settled);
        if (assertion_failures != 0)
            $fatal(1, "%0d model assertions failed", assertion_failures);
        if (!(lock === 1'b1 && settled))
            $fatal(1, "no lock within %.0f us", RUN_S * 1.0e6);
        $finish;
    end

    initial begin
        wait (ref_hz > 0.0);
        forever #(to_ns(0.5 / ref_hz)) ref_clk = ~ref_clk;
    end

endmodule
