`timescale 1ns / 1fs

// Compiled as a second top beside esparto_lock_run. Its rows are taken on the same reference edges
// as the lock run's +trace rows, so the two files line up row by row.
module esparto_lock_trace;

    localparam int MAX_CYCLES = 8192;

    string file;
    int    fd;
    int    cycles;
    real   enable_time;

    initial begin
        fd = 0;
        cycles = 0;
        if ($value$plusargs("sequence=%s", file)) begin
            fd = $fopen(file, "w");
            if (fd == 0)
                $fatal(1, "cannot write %s", file);
            $fdisplay(fd, "time_us state window counting bank hold lock");
        end
    end

    always @(posedge esparto_lock_run.enable)
        enable_time = $realtime;

    always @(posedge esparto_lock_run.ref_clk) begin
        if (fd != 0 && esparto_lock_run.enable && cycles < MAX_CYCLES) begin
            $fdisplay(fd, "%.5f %0d %0d %0d %0d %0d %0d", ($realtime - enable_time) * 1.0e-3,
                      esparto_lock_run.loop.digital.state,
                      esparto_lock_run.loop.digital.window_index,
                      esparto_lock_run.loop.digital.counting_window,
                      esparto_lock_run.loop.bank, esparto_lock_run.loop.hold,
                      esparto_lock_run.lock);
            cycles++;
        end
    end

    final
        if (fd != 0)
            $fclose(fd);

endmodule
