// Loop filter model

`timescale 1ps/1fs

module loop_filter_model
    import model_parameters::*;
(
    input  logic preset,
    input  int   kicks,
    input  real  charge,
    input  real  temperature,
    output int   revision,
    output real  start_time,
    output real  start_vc,
    output real  mean_vc,
    output real  tau
);

    // Vc = mean + C1 / (C1 + C2) × difference, and the C1 node = mean − C2 / (C1 + C2) × difference
    real mean, difference;

    // Relax the difference toward zero
    function automatic real vc_at(real time_s);
        return mean + c1 / (c1 + c2) * difference * $exp(-(time_s - start_time) / tau);
    endfunction

    function automatic real c1_node_at(real time_s);
        return mean - c2 / (c1 + c2) * difference * $exp(-(time_s - start_time) / tau);
    endfunction

    // Start a new segment at the present time
    function automatic void restart();
        difference = difference * $exp(-(now() - start_time) / tau);
        start_time = now();
        start_vc = mean + c1 / (c1 + c2) * difference;
        mean_vc = mean;
        assert (start_vc > 0.0 && start_vc < vdd)
            else $fatal(1, "Vc %g V left the rails at %g s", start_vc, start_time);
        revision++;
    endfunction

    // Add a charge on the Vc node
    function automatic void inject(real q);
        if (preset) return;
        difference = difference * $exp(-(now() - start_time) / tau);
        start_time = now();
        mean += q / (c1 + c2);
        difference += q / c2;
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
        start_time = 0.0;
        revision = 0;
        hold(vmid_at(corner_temperature));
    end

    always @(kicks) if (revision > 0) inject(charge);

    // Hold vmid at the present temperature while preset is high
    always @(preset or temperature) if (preset && revision > 0) hold(vmid_at(temperature));

endmodule
