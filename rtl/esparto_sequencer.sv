`timescale 1ns / 1ps

module esparto_sequencer #(
    parameter int BIAS_CYCLES = 64,
    parameter int OPEN_CYCLES = 64
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        manual,
    input  logic [3:0]  manual_code,
    input  logic        restart,
    input  logic [11:0] window_length,
    input  logic [15:0] threshold,
    input  logic [15:0] reach,
    input  logic [11:0] run_length,
    input  logic [3:0]  loss_count,
    input  logic [3:0]  pump_base,
    input  logic        pump_fixed,
    input  logic        window,
    input  logic [13:0] edge_count,
    input  logic [26:0] word_valid,
    input  logic [26:0] sent_word,
    input  logic        word_delivered,
    output logic [2:0]  state,
    output logic [2:0]  window_index,
    output logic        counting_window,
    output logic        searching,
    output logic        faulted,
    output logic        divider_watch,
    output logic [26:0] search_word,
    output logic [3:0]  code,
    output logic        hold,
    output logic        bypass,
    output logic        lock,
    output logic [3:0]  chosen_code,
    output logic [7:0]  chosen_miss,
    output logic [3:0]  pump_code,
    output logic        end_code_event,
    output logic        timeout_event
);

    localparam logic [2:0] IDLE = 3'd0;
    localparam logic [2:0] BIAS = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] CLOSE = 3'd3;
    localparam logic [2:0] WATCH = 3'd4;
    localparam logic [2:0] LOCKED = 3'd5;
    localparam logic [2:0] FAULT = 3'd6;

    // the bias wait holds the tail filter bypassed, and the search's first window opens
    // OPEN_CYCLES after the bypass opens, so that the oscillator's step has settled. Any
    // first window waits at least 1 us for vctrl to reach vmid in hold, and a later one
    // 0.5 us after the bank switches, several times the bank's own settling
    localparam logic [12:0] BIAS_END = 13'(BIAS_CYCLES - 1);
    localparam logic [12:0] MANUAL_END = 13'(BIAS_CYCLES + OPEN_CYCLES - 1);
    localparam logic [12:0] HOLD_SETTLE = 13'd64;
    localparam logic [12:0] BANK_SETTLE = 13'd32;
    localparam logic [12:0] OPEN_SETTLE = (OPEN_CYCLES > 64) ? 13'(OPEN_CYCLES) : HOLD_SETTLE;
    localparam logic [12:0] CLOSE_CYCLES = 13'd16;
    // a landing past the compliance at ss raised lock 31 us after closing, so the
    // timeout allows 64 us
    localparam logic [11:0] LOCK_TIMEOUT = 12'd4095;
    localparam logic [3:0]  FIRST_TRIAL = 4'b1000;
    localparam logic signed [14:0] END_CODE_LIMIT = 15'sd6;
    localparam logic signed [14:0] MISS_LIMIT = 15'sd31;
    localparam logic signed [14:0] STATUS_LIMIT = 15'sd127;

    // pump scale in eighths of the base code. Near vmid the oscillator's gain holds within 1.2
    // to 1 at every corner. Above vmid it falls at ss, below vmid it falls at ff, and a slow
    // tank is found at a low code and a fast one at a high code, so past the bounds the chosen
    // code picks the scale. The bounds sit at 2.5 counts of a 512-cycle window (8.5 MHz, in word
    // LSBs of 65536 to the MHz), because the pull comes from the search's miss in whole counts,
    // which can read a count either way. A miss of three counts can then come from 6.8 MHz,
    // where the gain has not yet fallen, and a miss of two from 10.2 MHz, where it has fallen by
    // a fifth, and 10/8 of the base keeps the loop gain inside the rows at both. Code 8 is
    // counted fast, because at ff it takes the top channel's landings down to 14.5 MHz below
    // vmid, while at tt its gain below vmid holds. Past 12 MHz below vmid (3.5 counts) codes 9
    // and up take 12/8, where a word moved outward from a low landing at ff meets the knee of
    // the curve; code 8 keeps 10/8 there, because its lowest landings at tt read that far and
    // 12/8 takes them to 284 kHz
    localparam logic signed [30:0] ABOVE_BOUND = 31'sd557056;
    localparam logic signed [30:0] BELOW_BOUND = -31'sd557056;
    localparam logic signed [30:0] FAR_BELOW_BOUND = -31'sd786432;
    localparam logic [3:0] SLOW_CODES = 4'd4;
    localparam logic [3:0] FAST_CODES = 4'd8;
    localparam logic [3:0] FAR_CODES = 4'd9;
    localparam logic [4:0] SLOW_ABOVE_SCALE = 5'd10;
    localparam logic [4:0] MID_ABOVE_SCALE = 5'd8;
    localparam logic [4:0] FAST_ABOVE_SCALE = 5'd8;
    localparam logic [4:0] FAST_BELOW_SCALE = 5'd10;
    localparam logic [4:0] FAR_BELOW_SCALE = 5'd12;

    logic [12:0] timer;
    logic [11:0] lock_timer;
    logic [11:0] run_count;
    logic [3:0]  high_count;
    logic        relock;
    logic        opened;
    logic [11:0] span;
    logic [12:0] settle_end;

    logic [3:0]  trial;
    logic [13:0] edge_start;
    logic [13:0] edges;
    logic signed [14:0] miss, miss_size;
    logic        trip;
    logic signed [14:0] previous_miss, previous_size;
    logic [3:0]  previous_code;
    logic [3:0]  bit_mask, kept;
    logic        too_fast;
    logic signed [14:0] lead;
    logic        early_end;
    logic        keep_fifth;
    logic [3:0]  final_code;
    logic signed [14:0] final_miss, final_size;
    logic signed [14:0] stored_miss;

    logic        bias_done, window_done, search_end, end_miss;
    logic        word_changed, active, closed, lock_timeout;
    logic        start_search, start_close, enter_fault;

    logic [26:0] dividend;
    logic [22:0] quotient;
    logic [11:0] remainder;
    logic [12:0] partial;
    logic [4:0]  divide_steps;

    logic [4:0]  miss_magnitude, multiplier;
    logic        miss_negative, convert, miss_ready;
    logic [2:0]  multiply_steps;
    logic [27:0] addend, product;
    logic signed [27:0] word_delta;
    logic signed [30:0] signed_product, distance;
    logic [30:0] delta_size, distance_size;
    logic        threshold_trip, reach_trip;
    logic [4:0]  pump_scale;
    logic        scale_ready;
    logic [8:0]  scaled_pump;
    logic        pulled;
    logic [3:0]  pulled_code;

    // window length
    // the three direction windows count half the deciding windows' M and usually end early
    assign span = (window_index < 3'd3) ? {1'b0, window_length[11:1]} : window_length;

    // window result
    // the count and its miss are registered in two steps, so a window is
    // judged two cycles after it ends and the span stays the window length
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            edges <= '0;
            miss <= '0;
            miss_size <= '0;
        end else begin
            edges <= edge_count - edge_start;
            miss <= $signed({1'b0, edges}) - $signed({3'b000, span});
            miss_size <= ($signed({1'b0, edges}) < $signed({3'b000, span}))
                       ? $signed({3'b000, span}) - $signed({1'b0, edges})
                       : $signed({1'b0, edges}) - $signed({3'b000, span});
        end
    end

    // early decision
    // the first three windows only choose a direction, so they end once the count runs
    // three edges ahead of or behind the cycles counted. The modulator moves a count by
    // at most 1.3 edges, so the whole window could not have decided the other way.
    // The edge difference is stale in the first counted cycle
    assign lead = $signed({1'b0, edges}) - $signed({2'b00, timer});
    assign early_end = window_index < 3'd3 && timer != '0 && (lead >= 15'sd3 || lead <= -15'sd3);

    assign too_fast = early_end ? lead > 0 : miss > 0;
    assign bit_mask = FIRST_TRIAL >> window_index;
    assign kept = too_fast ? trial : (trial & ~bit_mask);

    // nearer of the last two codes
    assign keep_fifth = (trial == previous_code) || (miss_size < previous_size);
    assign final_code = keep_fifth ? trial : previous_code;
    assign final_miss = keep_fifth ? miss : previous_miss;
    assign final_size = keep_fifth ? miss_size : previous_size;
    assign end_miss = (final_code == 4'd0 || final_code == 4'd15) && final_size > END_CODE_LIMIT;

    // sequencer conditions
    assign active = state == SEARCH || state == CLOSE || state == WATCH || state == LOCKED
                 || state == FAULT;
    assign closed = state == CLOSE || state == WATCH || state == LOCKED;
    // in manual band the loop closes once the opened filter has settled
    assign bias_done = state == BIAS && timer >= (manual ? MANUAL_END : BIAS_END);
    assign window_done = state == SEARCH && counting_window
                      && (early_end || timer == {1'b0, span} + 13'd1);
    assign settle_end = opened ? OPEN_SETTLE - 1'b1
                      : (window_index == 3'd0) ? HOLD_SETTLE - 1'b1 : BANK_SETTLE - 1'b1;
    assign search_end = window_done && window_index == 3'd4;
    assign lock_timeout = state == WATCH && lock_timer == LOCK_TIMEOUT;
    assign word_changed = word_valid != search_word;

    assign start_search = run && !manual && (bias_done
                       || (restart && active)
                       || (search_end && word_changed)
                       || (closed && trip)
                       || (lock_timeout && relock)
                       || (state == FAULT && word_changed));

    assign start_close = run && !start_search && ((search_end && !end_miss)
                      || (manual && (bias_done || (restart && active)
                                     || (state == FAULT && word_changed))));

    assign enter_fault = run && !start_search && ((search_end && end_miss) || lock_timeout);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            lock_timer <= '0;
            run_count <= '0;
            high_count <= '0;
            relock <= 1'b0;
            opened <= 1'b0;
            window_index <= '0;
            counting_window <= 1'b0;
            trial <= FIRST_TRIAL;
            edge_start <= '0;
            previous_code <= '0;
            previous_miss <= '0;
            previous_size <= '0;
            search_word <= {5'd27, 22'd0};
            chosen_code <= FIRST_TRIAL;
            stored_miss <= '0;
            hold <= 1'b1;
            lock <= 1'b0;
            end_code_event <= 1'b0;
            timeout_event <= 1'b0;
            convert <= 1'b0;
        end else begin
            end_code_event <= 1'b0;
            timeout_event <= 1'b0;
            convert <= 1'b0;

            if (!run) begin
                state <= IDLE;
                timer <= '0;
                hold <= 1'b1;
                lock <= 1'b0;
            end else if (start_search) begin
                state <= SEARCH;
                timer <= '0;
                opened <= state == BIAS;
                window_index <= '0;
                counting_window <= 1'b0;
                trial <= FIRST_TRIAL;
                search_word <= word_valid;
                hold <= 1'b1;
                lock <= 1'b0;
            end else if (start_close) begin
                state <= CLOSE;
                timer <= '0;
                lock_timer <= '0;
                run_count <= '0;
                relock <= 1'b0;
                hold <= 1'b0;
                lock <= 1'b0;
                convert <= 1'b1;
                if (search_end) begin
                    trial <= final_code;
                    chosen_code <= final_code;
                    stored_miss <= final_miss;
                end else begin
                    search_word <= word_valid;
                    chosen_code <= manual_code;
                    stored_miss <= '0;
                end
            end else if (enter_fault) begin
                state <= FAULT;
                hold <= 1'b1;
                lock <= 1'b0;
                convert <= 1'b1;
                if (search_end) begin
                    trial <= final_code;
                    chosen_code <= final_code;
                    stored_miss <= final_miss;
                    end_code_event <= 1'b1;
                end else begin
                    timeout_event <= 1'b1;
                end
            end else begin
                case (state)
                    IDLE: begin
                        state <= BIAS;
                        timer <= '0;
                    end

                    BIAS: timer <= timer + 1'b1;

                    SEARCH: begin
                        if (!counting_window) begin
                            if (timer < settle_end) begin
                                timer <= timer + 1'b1;
                            end else if (word_delivered) begin
                                opened <= 1'b0;
                                counting_window <= 1'b1;
                                timer <= '0;
                                edge_start <= edge_count;
                            end
                        end else if (!window_done) begin
                            timer <= timer + 1'b1;
                        end else begin
                            previous_code <= trial;
                            previous_miss <= miss;
                            previous_size <= miss_size;
                            if (window_index == 3'd3)
                                trial <= (too_fast && trial != 4'd15) ? trial + 1'b1 : kept;
                            else
                                trial <= kept | (bit_mask >> 1);
                            window_index <= window_index + 1'b1;
                            counting_window <= 1'b0;
                            timer <= '0;
                        end
                    end

                    CLOSE: begin
                        timer <= timer + 1'b1;
                        lock_timer <= lock_timer + 1'b1;
                        if (timer == CLOSE_CYCLES - 1)
                            state <= WATCH;
                    end

                    WATCH: begin
                        lock_timer <= lock_timer + 1'b1;
                        if (window) begin
                            run_count <= '0;
                        end else if ({1'b0, run_count} + 13'd1 >= {1'b0, run_length}) begin
                            state <= LOCKED;
                            lock <= 1'b1;
                            high_count <= '0;
                        end else begin
                            run_count <= run_count + 1'b1;
                        end
                    end

                    LOCKED: begin
                        if (!window) begin
                            high_count <= '0;
                        end else if ({1'b0, high_count} + 5'd1 >= {1'b0, loss_count}) begin
                            state <= WATCH;
                            lock <= 1'b0;
                            relock <= 1'b1;
                            lock_timer <= '0;
                            run_count <= '0;
                        end else begin
                            high_count <= high_count + 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

    // tail filter bypass
    // closed from enable through the bias wait. The sequencer's clear on a reference loss
    // opens it, and the restart closes it again for a new wait
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            bypass <= 1'b0;
        else
            bypass <= run && (state == IDLE || (state == BIAS && timer < BIAS_END));
    end

    // word over window length
    // the chosen code's miss in counts becomes a word difference by this ratio.
    // A restoring division of 27 steps ends long before the first window does,
    // and the quotient needs 23 bits because the window is at least 16 cycles
    assign partial = {remainder, dividend[26]};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            dividend <= '0;
            quotient <= '0;
            remainder <= '0;
            divide_steps <= '0;
        end else if (start_search) begin
            dividend <= word_valid;
            quotient <= '0;
            remainder <= '0;
            divide_steps <= 5'd27;
        end else if (divide_steps != 0) begin
            dividend <= dividend << 1;
            if (partial >= {1'b0, window_length}) begin
                remainder <= 12'(partial - {1'b0, window_length});
                quotient <= {quotient[21:0], 1'b1};
            end else begin
                remainder <= partial[11:0];
                quotient <= {quotient[21:0], 1'b0};
            end
            divide_steps <= divide_steps - 1'b1;
        end
    end

    // miss as a word difference
    // the product takes five cycles of shift and add, and the reach check waits
    assign miss_magnitude = (stored_miss > MISS_LIMIT || stored_miss < -MISS_LIMIT) ? 5'd31
                          : 5'((stored_miss < 0) ? -stored_miss : stored_miss);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            multiplier <= '0;
            addend <= '0;
            product <= '0;
            miss_negative <= 1'b0;
            multiply_steps <= '0;
        end else if (convert) begin
            multiplier <= miss_magnitude;
            addend <= {5'd0, quotient};
            product <= '0;
            miss_negative <= stored_miss < 0;
            multiply_steps <= 3'd5;
        end else if (multiply_steps != 0) begin
            if (multiplier[0])
                product <= product + addend;
            addend <= addend << 1;
            multiplier <= multiplier >> 1;
            multiply_steps <= multiply_steps - 1'b1;
        end
    end

    assign miss_ready = !convert && multiply_steps == 0;

    // re-search triggers
    // stored_miss is the code's count less the window length, so the pull the
    // loop must make from vmid is the word change less the miss
    assign word_delta = $signed({1'b0, sent_word}) - $signed({1'b0, search_word});
    assign signed_product = $signed({3'b000, product});
    assign distance = miss_negative ? 31'(word_delta) + signed_product
                                    : 31'(word_delta) - signed_product;
    assign delta_size = (word_delta < 0) ? 31'(-word_delta) : 31'(word_delta);
    assign distance_size = (distance < 0) ? 31'(-distance) : 31'(distance);
    assign threshold_trip = delta_size > {5'd0, threshold, 10'd0};
    assign reach_trip = miss_ready && distance_size > {5'd0, reach, 10'd0}
                     && distance_size > {3'd0, product};

    // the trip is registered to keep the word arithmetic off the state path
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            trip <= 1'b0;
        else
            trip <= !manual && (threshold_trip || reach_trip);
    end

    // pump code from the pull
    // distance is the pull that the loop makes from the chosen code's vmid frequency,
    // so the code follows every word the modulator takes in lock. The scale is registered,
    // because the word arithmetic behind distance takes most of a reference cycle, and the
    // code is taken a cycle after the miss is ready
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            pump_scale <= 5'd8;
            scale_ready <= 1'b0;
        end else begin
            scale_ready <= miss_ready;
            if (distance <= FAR_BELOW_BOUND && chosen_code >= FAR_CODES)
                pump_scale <= FAR_BELOW_SCALE;
            else if (distance <= BELOW_BOUND && chosen_code >= FAST_CODES)
                pump_scale <= FAST_BELOW_SCALE;
            else if (distance < ABOVE_BOUND)
                pump_scale <= 5'd8;
            else if (chosen_code <= SLOW_CODES)
                pump_scale <= SLOW_ABOVE_SCALE;
            else if (chosen_code >= FAST_CODES)
                pump_scale <= FAST_ABOVE_SCALE;
            else
                pump_scale <= MID_ABOVE_SCALE;
        end
    end

    assign scaled_pump = pump_base * pump_scale + 9'd4;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            pulled <= 1'b0;
            pulled_code <= '0;
        end else if (pump_fixed || !closed) begin
            pulled <= 1'b0;
        end else if (miss_ready && scale_ready) begin
            pulled <= 1'b1;
            pulled_code <= (scaled_pump[8:3] > 6'd15) ? 4'd15 : scaled_pump[6:3];
        end
    end

    assign pump_code = pulled ? pulled_code : pump_base;

    // status
    assign chosen_miss = (stored_miss > STATUS_LIMIT) ? 8'(STATUS_LIMIT)
                       : (stored_miss < -STATUS_LIMIT) ? 8'(-STATUS_LIMIT) : 8'(stored_miss);
    assign searching = state == SEARCH;
    assign faulted = state == FAULT;
    assign divider_watch = state == SEARCH || closed;
    assign code = manual ? manual_code : trial;

endmodule
