`timescale 1ns / 1fs

package esparto_tb_pkg;

    localparam real REF_HZ = 64.0e6;
    localparam real REF_HALF_NS = 7.8125;
    localparam real ONE = 4194304.0;

    int passed = 0;
    int failed = 0;

    function automatic void check(bit condition, string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endfunction

    function automatic logic [26:0] word_of(real hz);
        return 27'($rtoi(hz / REF_HZ * ONE + 0.5));
    endfunction

endpackage
