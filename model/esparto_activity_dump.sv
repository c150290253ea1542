`timescale 1ns / 1fs

// Compiled as a second top beside esparto_lock_run. With +vcd=FILE it writes the logic's switching
// in lock: from SETTLE_CYCLES reference cycles after the lock flag rises, for DUMP_CYCLES cycles,
// and then ends the run. The flow's power step reads it, so the logic's power is taken at its own
// activity in lock. OpenSTA reads no $dumpon or $dumpoff, so the dump starts at the window.
module esparto_activity_dump;

    localparam int SETTLE_CYCLES = 1024;
    localparam int DUMP_CYCLES = 1024;

    string file;

    initial begin
        if ($value$plusargs("vcd=%s", file)) begin
            wait (esparto_lock_run.lock === 1'b1);
            repeat (SETTLE_CYCLES) @(posedge esparto_lock_run.ref_clk);
            $dumpfile(file);
            $dumpvars(0, esparto_lock_run.loop.digital);
            repeat (DUMP_CYCLES) @(posedge esparto_lock_run.ref_clk);
            $dumpflush;
            $display("activity: %0d reference cycles dumped in lock", DUMP_CYCLES);
            $finish;
        end
    end

endmodule
