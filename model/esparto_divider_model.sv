`timescale 1ns / 1fs

module esparto_divider_model (
    input  logic       running,
    input  real        frequency,
    input  real        phase,
    input  real        phase_time,
    input  logic [1:0] p,
    input  logic [1:0] s,
    output logic       div_clk
);

    import esparto_model_pkg::*;

    function real now_s();
        return $realtime * 1.0e-9;
    endfunction

    localparam int START_COUNT = 27;
    localparam int AVERAGE_PERIODS = 1024;
    localparam real LOWEST_AVERAGE = 26.64;
    localparam real HIGHEST_AVERAGE = 27.97;

    // phases of the next edges, exact multiples of the loaded counts
    real rise_phase;
    real fall_phase;
    real last_rise_phase;
    int  count;

    int  periods;
    int  count_sum;
    bit  timed_out;
    real wait_s;

    function real phase_now();
        return phase + frequency * (now_s() - phase_time);
    endfunction

    function int word_now();
        if (^{p, s} === 1'bx) return 0;
        return 4 * (int'(p) + 4) + int'(s);
    endfunction

    // counter load at the edge that raises div_clk
    // p and s are read before div_clk rises, so the counters take the word that the
    // modulator registered one period earlier
    task automatic rise();
        int word, nearest;
        real measured;

        word = word_now();
        measured = phase_now() - last_rise_phase;
        nearest = $rtoi(measured + 0.5);

        // invariants: count equals the word, no runt, missed or extra edge
        if (nearest != count || measured - nearest > 1.0e-3 || nearest - measured > 1.0e-3)
            assertion_failed($sformatf("divided period of %.4f cycles against a count of %0d",
                                       measured, count));
        if (measured < 22.5 || measured > 31.5)
            assertion_failed($sformatf("divided period of %.4f cycles outside 23 to 31", measured));
        if (word < 23 || word > 31)
            assertion_failed($sformatf("modulator word %0d (p %b, s %b) outside 23 to 31",
                                       word, p, s));

        // average ratio over blocks of periods
        count_sum += count;
        periods++;
        if (periods == AVERAGE_PERIODS) begin
            if (real'(count_sum) / periods < LOWEST_AVERAGE ||
                    real'(count_sum) / periods > HIGHEST_AVERAGE)
                assertion_failed($sformatf("average ratio %.4f over %0d periods",
                                           real'(count_sum) / periods, periods));
            periods = 0;
            count_sum = 0;
        end

        if (word < 23 || word > 31) word = START_COUNT;
        last_rise_phase = rise_phase;
        count = word;
        rise_phase += word;
        fall_phase = last_rise_phase + (word >> 1);
        div_clk = 1'b1;
    endtask

    initial begin
        div_clk = 1'b0;
        periods = 0;
        count_sum = 0;
    end

    always begin
        if (running !== 1'b1) begin
            div_clk = 1'b0;
            @(posedge running);
            #0;
            last_rise_phase = phase_now();
            count = START_COUNT;
            rise_phase = last_rise_phase + count;
            periods = 0;
            count_sum = 0;
        end

        // wait for the next edge's phase, or for the oscillator to change its frequency
        timed_out = 1'b0;
        if (frequency > 0.0) begin
            wait_s = ((div_clk ? fall_phase : rise_phase) - phase_now()) / frequency;
            if (wait_s < 0.0) wait_s = 0.0;
            fork
                #(to_ns(wait_s)) timed_out = 1'b1;
                @(phase_time, frequency, running);
            join_any
            disable fork;
        end else begin
            @(phase_time, frequency, running);
        end

        if (timed_out && running === 1'b1) begin
            if (div_clk)
                div_clk = 1'b0;
            else
                rise();
        end
    end

endmodule
