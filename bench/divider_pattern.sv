`timescale 1ps/1ps

module divider_pattern (
    input      div_clk,
    input      fast_in,
    output reg p1,
    output reg p0,
    output reg s1,
    output reg s0,
    output reg fast,
    output reg late
);
    localparam integer SETTLE = 4;
    localparam integer WORDS = 82;
    localparam integer LAST = SETTLE + WORDS + 1;

    reg [3:0] walk [0:WORDS - 1];
    reg [4:0] ratio;
    reg [2:0] program_count;
    reg armed;
    integer run, index, a, b, n;

    // de bruijn order of the ratio pairs, closed back to its first word so that it holds every transition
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
        walk[WORDS - 1] = walk[0];
        armed = 1'b0;
        run = 0;
        index = 0;
        {p1, p0, s1, s0} = 4'b0111;
        fast = 1'b0;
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

    task advance;
    begin
        armed = 1'b0;
        index = index + 1;
        if (index >= LAST) begin
            if (run == 0 || run == 2) begin
                run = run + 1;
                index = 0;
            end else if (run == 1 && fast_in) begin
                run = 2;
                index = 0;
            end
        end

        if (index >= SETTLE && index < SETTLE + WORDS)
            ratio = 23 + walk[index - SETTLE];
        else
            ratio = 23 + walk[0];
        program_count = ratio[4:2] - 3'd4;

        // outputs move at the edge itself and the bench adds the arrival, because a delay inside Icarus
        // makes d_cosim cut back a spice step
        {p1, p0, s1, s0} <= {program_count[1:0], ratio[1:0]};
        fast <= run >= 2;
        late <= run == 1 || run == 3;
    end
    endtask
endmodule
