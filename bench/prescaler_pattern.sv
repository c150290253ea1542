`timescale 1ps/1ps

module prescaler_pattern (
    input      mux,
    output reg idle,
    output reg stretch
);
    localparam integer SETTLE = 8;
    localparam integer PROGRAM = 5;
    localparam integer RUNS = 12;
    localparam integer TAIL = 8;
    localparam integer LENGTH = SETTLE + RUNS * PROGRAM + TAIL;

    // swallow counts of an Euler circuit over (select phase, run length), so that every run of
    // 1, 2 and 3 steps starts once at each phase and the walk ends at the phase it began with
    reg [1:0] swallow [0:RUNS - 1];
    reg plan [0:LENGTH - 1];
    reg armed;
    integer index, run, step, period;

    initial begin
        {swallow[0], swallow[1], swallow[2], swallow[3]} = {2'd1, 2'd1, 2'd1, 2'd1};
        {swallow[4], swallow[5], swallow[6], swallow[7]} = {2'd2, 2'd2, 2'd3, 2'd2};
        {swallow[8], swallow[9], swallow[10], swallow[11]} = {2'd2, 2'd3, 2'd3, 2'd3};

        // each divided period of PROGRAM prescaler periods opens with its swallowed ones, so a
        // run of S is followed by PROGRAM - S plain periods, the fewest the counters allow
        for (period = 0; period < LENGTH; period = period + 1)
            plan[period] = 1'b0;
        for (run = 0; run < RUNS; run = run + 1)
            for (step = 0; step < swallow[run]; step = step + 1)
                plan[SETTLE + run * PROGRAM + step] = 1'b1;

        armed = 1'b0;
        index = 0;
        idle = 1'b1;
        stretch = 1'b0;
        $display("prescaler_pattern: %0d runs over %0d periods", RUNS, LENGTH);
    end

    // the bridge passes through x when mux lands inside its threshold band, so count only a 1
    // that follows a 0
    always @(mux) begin
        if (mux === 1'b0)
            armed = 1'b1;
        if (mux === 1'b1 && armed)
            advance;
    end

    // idle set at edge k is latched while the counters' clock is low, so step rises at edge
    // k + 1, and the select moves at the selected phase's next rising edge, edge k + 2, which
    // makes the period from edge k + 2 to edge k + 3 one input cycle longer
    task advance;
    begin
        armed = 1'b0;
        idle <= index + 2 < LENGTH ? !plan[index + 2] : 1'b1;
        stretch <= index < LENGTH ? plan[index] : 1'b0;
        index = index + 1;
    end
    endtask
endmodule
