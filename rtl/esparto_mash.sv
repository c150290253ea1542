`timescale 1ns / 1ps

module esparto_mash (
    input  logic        div_clk,
    input  logic        rst_n,
    input  logic [26:0] fcw,
    output logic [1:0]  p,
    output logic [1:0]  s
);

    localparam logic [4:0] LOW_INTEGER = 5'd26;
    localparam logic [4:0] HIGH_INTEGER = 5'd27;
    localparam logic [4:0] RESET_RATIO = 5'd27;

    logic [4:0]  integer_part;
    logic [21:0] first_input;

    logic [21:0] first_sum, second_sum, third_sum;
    logic        first_carry, second_carry, third_carry;
    logic        first_carry_d1, first_carry_d2, second_carry_d1, third_carry_d1;
    logic signed [2:0] inner_sum, inner_sum_d1;
    logic signed [3:0] shaped;
    logic [4:0]  integer_d1, integer_d2, integer_d3;
    logic [4:0]  ratio;

    // integer part and dithered fraction
    // the LSB of the first input is held at one, so every word is odd and
    // gives the full 2^22 sequence; the mean moves by at most one step (15.26 Hz)
    assign integer_part = (fcw[26:22] < HIGH_INTEGER) ? LOW_INTEGER : HIGH_INTEGER;
    assign first_input = {fcw[21:1], 1'b1};

    // accumulators
    // each stage adds the registered residue of the stage before, which keeps
    // the carry chains one adder long at the cost of two cycles of latency
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            first_sum <= '0;
            second_sum <= '0;
            third_sum <= '0;
            first_carry <= 1'b0;
            second_carry <= 1'b0;
            third_carry <= 1'b0;
        end else begin
            {first_carry, first_sum} <= {1'b0, first_sum} + {1'b0, first_input};
            {second_carry, second_sum} <= {1'b0, second_sum} + {1'b0, first_sum};
            {third_carry, third_sum} <= {1'b0, third_sum} + {1'b0, second_sum};
        end
    end

    // error cancellation
    assign inner_sum = $signed({2'b00, second_carry_d1}) + $signed({2'b00, third_carry})
                     - $signed({2'b00, third_carry_d1});
    assign shaped = $signed({3'b000, first_carry_d2}) + inner_sum - inner_sum_d1;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) begin
            first_carry_d1 <= 1'b0;
            first_carry_d2 <= 1'b0;
            second_carry_d1 <= 1'b0;
            third_carry_d1 <= 1'b0;
            inner_sum_d1 <= '0;
            integer_d1 <= RESET_RATIO;
            integer_d2 <= RESET_RATIO;
            integer_d3 <= RESET_RATIO;
        end else begin
            first_carry_d1 <= first_carry;
            first_carry_d2 <= first_carry_d1;
            second_carry_d1 <= second_carry;
            third_carry_d1 <= third_carry;
            inner_sum_d1 <= inner_sum;
            integer_d1 <= integer_part;
            integer_d2 <= integer_d1;
            integer_d3 <= integer_d2;
        end
    end

    // ratio and phase-select split
    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            ratio <= RESET_RATIO;
        else
            ratio <= integer_d3 + 5'(shaped);
    end

    assign p = 2'(ratio[4:2] - 3'd4);
    assign s = ratio[1:0];

endmodule
