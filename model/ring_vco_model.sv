// Ring oscillator model

`timescale 1ps/1fs

module ring_vco_model
    import model_parameters::*;
(
    input  logic [3:0] band,
    input  logic       en,
    input  real        temperature,
    input  int         filter_revision,
    input  real        filter_start_time,
    input  real        filter_start_vc,
    input  real        filter_mean_vc,
    input  real        filter_tau,
    output int         revision,
    output real        start_time,
    output real        start_phase,
    output real        final_frequency,
    output real        frequency_swing,
    output real        tau
);

    // Tune by band and Vc, interpolated in temperature
    function automatic real frequency(real vc);
        int low, high;
        real weight, f;
        need_band(band);
        need_temperature(temperature);
        bracket(ring_temperatures, temperature, low, high, weight, "ring");
        f = (1.0 - weight) * ring_point(low, band, vc) + weight * ring_point(high, band, vc);
        assert (f > 0.0 && f < 1e12) else $fatal(1, "ring frequency %g Hz at band %0d, Vc %g V", f, band, vc);
        return f;
    endfunction

    // Integrate phase in closed form
    // Between events Vc relaxes as mean + (start − mean) e^(−t/τ), and the frequency is taken
    // on the secant of the table between those two voltages, so that
    // φ(t) = φ0 + f∞ t + Δf τ (1 − e^(−t/τ)).
    function automatic real phase_at(real time_s);
        real elapsed = time_s - start_time;
        return start_phase + final_frequency * elapsed + frequency_swing * tau * (1.0 - $exp(-elapsed / tau));
    endfunction

    function automatic real frequency_at(real time_s);
        return final_frequency + frequency_swing * $exp(-(time_s - start_time) / tau);
    endfunction

    // Start a new segment at the present time
    always @(filter_revision or band or en or temperature) if (filter_revision > 0) begin
        automatic real now_s = now();
        automatic real vc = filter_mean_vc + (filter_start_vc - filter_mean_vc) * $exp(-(now_s - filter_start_time) / filter_tau);
        start_phase = phase_at(now_s);
        start_time = now_s;
        tau = filter_tau;
        assert (vc > 0.0 && vc < vdd) else $fatal(1, "Vc %g V outside the rails at %g s", vc, now_s);
        if (en) begin
            final_frequency = frequency(filter_mean_vc);
            frequency_swing = frequency(vc) - final_frequency;
        end else begin
            final_frequency = 0.0;
            frequency_swing = 0.0;
        end
        revision++;
    end

    initial begin
        start_time = 0.0;
        start_phase = 0.0;
        final_frequency = 0.0;
        frequency_swing = 0.0;
        tau = 1e-9;
        revision = 0;
    end

endmodule
