// Loop filter model

`timescale 1ps/1fs

module loop_filter_model
    import model_parameters::*;
(
    input  logic preset,
    input  int   kicks,
    input  real  charge,
    input  int   pulse_side,
    input  real  pulse_start,
    input  real  pulse_span,
    input  real  pulse_scale,
    input  real  temperature,
    output int   revision,
    output real  start_time,
    output real  start_vc,
    output real  mean_vc,
    output real  tau
);

    // Vc = mean + C1 / (C1 + C2) × difference, and the C1 node = mean − C2 / (C1 + C2) × difference
    real mean, difference;

    // Take at least 20 steps a time constant of the filter with the pump's steepest slope
    localparam real STEPS_PER_TIME_CONSTANT = 20.0;
    real steepest;

    // Relax the difference toward zero
    function automatic real vc_at(real time_s);
        return mean + c1 / (c1 + c2) * difference * $exp(-(time_s - start_time) / tau);
    endfunction

    function automatic real c1_node_at(real time_s);
        return mean - c2 / (c1 + c2) * difference * $exp(-(time_s - start_time) / tau);
    endfunction

    // Relax to a time
    function automatic void relax(real time_s);
        difference = difference * $exp(-(time_s - start_time) / tau);
        start_time = time_s;
    endfunction

    function automatic void check_rails(real vc, real time_s);
        assert (vc > 0.0 && vc < vdd) else $fatal(1, "Vc %g V left the rails at %g s", vc, time_s);
    endfunction

    // Start a new segment at the present time
    function automatic void restart();
        relax(now());
        start_vc = mean + c1 / (c1 + c2) * difference;
        mean_vc = mean;
        check_rails(start_vc, start_time);
        revision++;
    endfunction

    // Add a charge on the Vc node
    function automatic void inject(real q);
        if (preset) return;
        relax(now());
        mean += q / (c1 + c2);
        difference += q / c2;
        restart();
    endfunction

    // Slopes of Vc and the C1 node with the pump's current on
    function automatic void slopes(real vc, real node, bit source, real scale, output real vc_slope,
                                   output real node_slope);
        real current = scale * pump_current_at(temperature, vc, source);
        vc_slope = ((source ? current : -current) - (vc - node) / r1) / c2;
        node_slope = (vc - node) / (r1 * c1);
    endfunction

    // Carry a long pulse through the pump's current
    // The charge table's charge at its end lands at the pulse's start, scaled by the current at Vc
    // over the current at the table's nearest Vc, so that it too fades at a rail; then the current
    // table carries Vc and the C1 node, by fourth-order Runge-Kutta steps, to the present time.
    function automatic void carry(real start, real span, bit source, real scale, real q);
        real vc, node, step, fade, finish = now();
        int steps;
        if (preset) return;

        // Kick at the start
        relax(start);
        vc = vc_at(start);
        fade = pump_current_at(temperature, vc, source) / pump_current_at(temperature, table_vc(vc), source);
        mean += q * fade / (c1 + c2);
        difference += q * fade / c2;
        check_rails(vc_at(start), start);

        // Integrate the rest
        if (start + span < finish) relax(start + span);
        vc = vc_at(start_time);
        node = c1_node_at(start_time);
        steps = int'($ceil((finish - start_time) * STEPS_PER_TIME_CONSTANT
                           * ((scale * steepest + 1.0 / r1) / c2 + 1.0 / (r1 * c1))));
        if (steps < 1) steps = 1;
        step = (finish - start_time) / real'(steps);
        for (int i = 0; i < steps; i++) begin
            real k1v, k1n, k2v, k2n, k3v, k3n, k4v, k4n;
            slopes(vc, node, source, scale, k1v, k1n);
            slopes(vc + step / 2.0 * k1v, node + step / 2.0 * k1n, source, scale, k2v, k2n);
            slopes(vc + step / 2.0 * k2v, node + step / 2.0 * k2n, source, scale, k3v, k3n);
            slopes(vc + step * k3v, node + step * k3n, source, scale, k4v, k4n);
            vc += step / 6.0 * (k1v + 2.0 * k2v + 2.0 * k3v + k4v);
            node += step / 6.0 * (k1n + 2.0 * k2n + 2.0 * k3n + k4n);
        end
        mean = (c2 * vc + c1 * node) / (c1 + c2);
        difference = vc - node;
        start_time = finish;
        restart();
    endfunction

    // Tie both nodes to a voltage
    function automatic void hold(real voltage);
        mean = voltage;
        difference = 0.0;
        restart();
    endfunction

    initial begin
        wait (loaded);
        tau = r1 * c1 * c2 / (c1 + c2);
        steepest = current_slope();
        start_time = 0.0;
        revision = 0;
        hold(vmid_at(corner_temperature));
    end

    always @(kicks)
        if (revision > 0) begin
            if (pulse_side == 0) inject(charge);
            else carry(pulse_start, pulse_span, pulse_side > 0, pulse_scale, charge);
        end

    // Hold vmid at the present temperature while preset is high
    always @(preset or temperature) if (preset && revision > 0) hold(vmid_at(temperature));

endmodule
