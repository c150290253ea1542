`timescale 1ns / 1ps

module model_mash_sequence;

    logic        div_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [26:0] fcw;
    logic [1:0]  p, s;
    int          cycles;

    esparto_mash mash (.div_clk(div_clk), .rst_n(rst_n), .fcw(fcw), .p(p), .s(s));

    always #7.8125 div_clk = ~div_clk;

    initial begin
        if (!$value$plusargs("fcw=%d", fcw))
            $fatal(1, "no command word, give +fcw=N");
        if (!$value$plusargs("cycles=%d", cycles))
            $fatal(1, "no cycle count, give +cycles=N");
        #20 rst_n = 1'b1;

        // the ratio used in each divided period is 4P + S as the counters load it
        repeat (4) @(posedge div_clk);
        for (int index = 0; index < cycles; index++) begin
            @(posedge div_clk);
            #1 $display("ratio %0d", 4 * (4 + p) + s);
        end
        $finish;
    end

endmodule
