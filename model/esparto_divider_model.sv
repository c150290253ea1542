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
    localparam longint ONE = 64'd1 << 22;

    // 1705 and 1790 MHz
    localparam logic [26:0] LOWEST_WORD = {5'd26, 6'd41, 16'd0};
    localparam logic [26:0] HIGHEST_WORD = {5'd27, 6'd62, 16'd0};

    // the MASH 1-1-1 counts N = F - (1 - z^-1)^3 r, with r in [0, 1) the third
    // accumulator's residue, so the counts of a run of periods sum to the run times F
    // less the change of (1 - z^-1)^2 r from the period before the run to its last.
    // Each value of (1 - z^-1)^2 r lies within +-2, so a sum is off by under four counts
    localparam longint ERROR_BOUND = 4 * ONE;

    // a new word reaches the counts through the four registers of the fraction's path
    // and the counter load, so the five periods that end after it are left out of a run
    localparam int SETTLE_PERIODS = 5;

    // phases of the next edges, exact multiples of the loaded counts
    real rise_phase;
    real fall_phase;
    real last_rise_phase;
    int  count;

    // the divider never sees the word, so the model reads it at the modulator beside it
    logic [26:0] fcw;
    assign fcw = digital.mash.fcw;

    // errors of the count sums in word LSBs, over the run since the word settled and a block
    int     settle;
    int     run_periods, block_periods;
    longint run_error, block_error;

    bit  timed_out;
    real wait_s;

    function real phase_now();
        return phase + frequency * (now_s() - phase_time);
    endfunction

    // the modulator holds the word's LSB at one
    function longint mean_word();
        return longint'({fcw[26:1], 1'b1});
    endfunction

    function real average(longint error, int periods);
        return (real'(error) / periods + real'(mean_word())) / ONE;
    endfunction

    function void restart_run();
        settle = SETTLE_PERIODS;
        run_periods = 0;
        run_error = 0;
        block_periods = 0;
        block_error = 0;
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

        // average ratio against the word, over the run and over blocks
        if (settle > 0) begin
            settle--;
        end else if (^fcw !== 1'bx) begin
            run_error += longint'(count) * ONE - mean_word();
            block_error += longint'(count) * ONE - mean_word();
            run_periods++;
            block_periods++;
            if (run_error >= ERROR_BOUND || run_error <= -ERROR_BOUND) begin
                assertion_failed($sformatf("average ratio %.6f over %0d periods against a word of %.6f",
                                           average(run_error, run_periods), run_periods,
                                           real'(fcw) / ONE));
                run_periods = 0;
                run_error = 0;
            end
            if (block_periods == AVERAGE_PERIODS) begin
                if (block_error >= ERROR_BOUND || block_error <= -ERROR_BOUND)
                    assertion_failed($sformatf("average ratio %.6f over a block of %0d periods against a word of %.6f",
                                               average(block_error, block_periods), block_periods,
                                               real'(fcw) / ONE));
                block_periods = 0;
                block_error = 0;
            end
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
        restart_run();
    end

    // word range and a new run
    always @(fcw) begin
        if (^fcw !== 1'bx && (fcw < LOWEST_WORD || fcw > HIGHEST_WORD))
            assertion_failed($sformatf("command word %.8f outside %.6f to %.6f", real'(fcw) / ONE,
                                       real'(LOWEST_WORD) / ONE, real'(HIGHEST_WORD) / ONE));
        restart_run();
    end

    always begin
        if (running !== 1'b1) begin
            div_clk = 1'b0;
            @(posedge running);
            #0;
            last_rise_phase = phase_now();
            count = START_COUNT;
            rise_phase = last_rise_phase + count;
            restart_run();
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
