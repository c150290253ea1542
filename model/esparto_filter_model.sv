`timescale 1ns / 1fs

module esparto_filter_model #(
    parameter real STEP_S = 4.0e-9,
    parameter real HOLD_OHM = 1.0e3
) (
    input  real  current,
    input  logic hold,
    input  real  vmid,
    output real  vin,
    output real  vctrl
);

    import esparto_model_pkg::*;

    function real now_s();
        return $realtime * 1.0e-9;
    endfunction

    real vdd, r1, c1, c2, r3, c3;

    // ladder state: C1 behind R1, C2 at the pump, C3 at vctrl
    real v1, v2, v3;

    // inputs over the interval being integrated
    real  applied_current;
    real  applied_vmid;
    logic shorted;

    real last_s;

    task load();
        vdd = real_parameter("vdd_v");
        r1 = real_parameter("r1_ohm");
        c1 = real_parameter("c1_f");
        c2 = real_parameter("c2_f");
        r3 = real_parameter("r3_ohm");
        c3 = real_parameter("c3_f");
    endtask

    initial begin
        load();
        v1 = 0.0;
        v2 = 0.0;
        v3 = 0.0;
        applied_current = 0.0;
        applied_vmid = 0.0;
        shorted = 1'b0;
        last_s = 0.0;
        vin = 0.0;
        vctrl = 0.0;
    end

    // the pump runs out of headroom at the rails
    function real pump_current(real node);
        if (node >= vdd && applied_current > 0.0) return 0.0;
        if (node <= 0.0 && applied_current < 0.0) return 0.0;
        return applied_current;
    endfunction

    // node equations; in hold R1 is shorted and the input is tied to vmid
    task slopes(input real top, node, out, output real d_top, d_node, d_out);
        real i_r1, i_r3;

        i_r3 = (node - out) / r3;
        if (shorted) begin
            d_node = ((applied_vmid - node) / HOLD_OHM + pump_current(node) - i_r3) / (c1 + c2);
            d_top = d_node;
        end else begin
            i_r1 = (node - top) / r1;
            d_top = i_r1 / c1;
            d_node = (pump_current(node) - i_r1 - i_r3) / c2;
        end
        d_out = i_r3 / c3;
    endtask

    task runge_kutta(real h);
        real k1t, k1n, k1o, k2t, k2n, k2o, k3t, k3n, k3o, k4t, k4n, k4o;

        slopes(v1, v2, v3, k1t, k1n, k1o);
        slopes(v1 + 0.5 * h * k1t, v2 + 0.5 * h * k1n, v3 + 0.5 * h * k1o, k2t, k2n, k2o);
        slopes(v1 + 0.5 * h * k2t, v2 + 0.5 * h * k2n, v3 + 0.5 * h * k2o, k3t, k3n, k3o);
        slopes(v1 + h * k3t, v2 + h * k3n, v3 + h * k3o, k4t, k4n, k4o);
        v1 += h / 6.0 * (k1t + 2.0 * k2t + 2.0 * k3t + k4t);
        v2 += h / 6.0 * (k1n + 2.0 * k2n + 2.0 * k3n + k4n);
        v3 += h / 6.0 * (k1o + 2.0 * k2o + 2.0 * k3o + k4o);
    endtask

    task automatic advance();
        real span, h;
        int steps;

        span = now_s() - last_s;
        if (span > 0.0) begin
            steps = int'($ceil(span / STEP_S - 1.0e-6));
            if (steps < 1) steps = 1;
            h = span / steps;
            repeat (steps) runge_kutta(h);
        end
        last_s = now_s();

        // closing the hold switch shares the charge of C1 and C2
        if (hold === 1'b1 && !shorted) begin
            v2 = (c1 * v1 + c2 * v2) / (c1 + c2);
            v1 = v2;
        end
        shorted = (hold === 1'b1);
        applied_current = current;
        applied_vmid = vmid;

        vin = v2;
        vctrl = v3;
    endtask

    // fixed steps, and a step at every change of the inputs
    always begin
        fork
            #(to_ns(STEP_S));
            @(current, hold, vmid);
        join_any
        disable fork;
        advance();
    end

endmodule
