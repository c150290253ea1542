`timescale 1ps/1ps

module divider_pattern (
    input      div_clk,
    output reg early_p1,
    output reg early_p0,
    output reg early_s1,
    output reg early_s0,
    output reg late_p1,
    output reg late_p0,
    output reg late_s1,
    output reg late_s0,
    output reg late
);
    localparam integer SETTLE = 4;
    localparam integer STEPS = 81;

    reg [3:0] walk [0:STEPS - 1];
    reg [3:0] early_word, late_word, word;
    reg [4:0] ratio;
    reg [2:0] program_count;
    reg armed;
    integer index, a, b, n, round;

    // de bruijn order of the ratio pairs, a closed cycle of all 81 transitions
    initial begin
        n = 0;
        for (a = 0; a < 9; a = a + 1) begin
            walk[n] = a;
            n = n + 1;
            for (b = a + 1; b < 9; b = b + 1) begin
                walk[n] = a;
                walk[n + 1] = b;
                n = n + 2;
            end
        end
        if (!$value$plusargs("round=%d", round))
            round = 0;
        armed = 1'b0;
        index = 0;
        early_word = 4'b0111;
        late_word = 4'b0000;
        {early_p1, early_p0, early_s1, early_s0} = early_word;
        {late_p1, late_p0, late_s1, late_s0} = late_word;
        late = 1'b0;
    end

    // the bridge passes through x when a step lands inside its threshold band, and x to 1 is
    // a second posedge, so count only a 1 that follows a 0
    always @(div_clk) begin
        if (div_clk === 1'b0)
            armed = 1'b1;
        if (div_clk === 1'b1 && armed)
            advance;
    end

    // the arrival alternates word by word, and the cycle has an odd length, so a second round
    // that starts with the other arrival brings every transition once at each arrival
    task advance;
    begin
        armed = 1'b0;
        index = index + 1;
        if (index > SETTLE)
            ratio = 23 + walk[(index - SETTLE) % STEPS];
        else
            ratio = 23 + walk[0];
        program_count = ratio[4:2] - 3'd4;
        word = {program_count[1:0], ratio[1:0]};

        // the bench delays each half and joins them with an exclusive or, so only the half that
        // carries this word moves, and the other holds what it had delivered
        if ((index + round) % 2) begin
            late_word = word ^ early_word;
            {late_p1, late_p0, late_s1, late_s0} <= late_word;
        end else begin
            early_word = word ^ late_word;
            {early_p1, early_p0, early_s1, early_s0} <= early_word;
        end
        late <= (index + round) % 2;
    end
    endtask
endmodule
