// Detector and charge pump model

`timescale 1ps/1fs

module charge_pump_model
    import model_parameters::*;
(
    input  logic       ref_d,
    input  logic       clk_div,
    input  logic       en,
    input  logic [5:0] icp,
    input  real        temperature,
    input  real        filter_start_time,
    input  real        filter_start_vc,
    input  real        filter_mean_vc,
    input  real        filter_tau,
    output int         kicks,
    output int         beyond_table,
    output real        charge,
    output real        skew,
    output int         pulse_side,
    output real        pulse_start,
    output real        pulse_span,
    output real        pulse_scale
);

    typedef enum {IDLE, UP, DOWN} detector_state;

    detector_state state = IDLE;
    real first_edge;

    // Interpolate the charge table in skew and Vc at one temperature of the table
    function automatic real vc_charge(int t, real vc, real delay);
        int low = 0, high = 0;
        real weight;
        foreach (pump_vc[v]) begin
            if (pump_vc[v] <= vc && (pump_vc[low] > vc || pump_vc[v] > pump_vc[low])) low = v;
            if (pump_vc[v] >= vc && (pump_vc[high] < vc || pump_vc[v] < pump_vc[high])) high = v;
        end
        if (pump_vc[low] > vc) low = high;
        if (pump_vc[high] < vc) high = low;
        weight = (low == high) ? 0.0 : (vc - pump_vc[low]) / (pump_vc[high] - pump_vc[low]);
        return (1.0 - weight) * pump_point(t, low, delay) + weight * pump_point(t, high, delay);
    endfunction

    // Interpolate in temperature
    function automatic real table_charge(real vc, real delay);
        int low, high;
        real weight;
        need_temperature(temperature);
        bracket(pump_temperatures, temperature, low, high, weight, "pump");
        return (1.0 - weight) * vc_charge(low, vc, delay) + weight * vc_charge(high, vc, delay);
    endfunction

    // Count skews that only the outer segments reach
    function automatic bit covered(real delay);
        foreach (pump_temperatures[t])
            foreach (pump_vc[v]) if (delay < pump_skew[t][v][0] || delay > pump_skew[t][v][$]) return 0;
        return 1;
    endfunction

    // Find the nearest table end on the pulse's side
    function automatic real table_end(real delay);
        real nearest = delay;
        foreach (pump_temperatures[t]) foreach (pump_vc[v]) begin
            if (delay > 0.0 && pump_skew[t][v][$] < nearest) nearest = pump_skew[t][v][$];
            if (delay < 0.0 && pump_skew[t][v][0] > nearest) nearest = pump_skew[t][v][0];
        end
        return nearest;
    endfunction

    function automatic real vc_at(real time_s);
        return filter_mean_vc + (filter_start_vc - filter_mean_vc) * $exp(-(time_s - filter_start_time) / filter_tau);
    endfunction

    // Release the pulse's charge at reset
    // A pulse longer than the charge table takes the table's charge at its end from Vc at the
    // pulse's start, and the filter carries the rest of it through the pump's current.
    function automatic void reset_detector(real delay);
        real scale = real'(icp) / real'(PUMP_TABLE_CODE);
        state = IDLE;
        if (!en) return;
        skew = delay;
        if (covered(delay)) begin
            pulse_side = 0;
            charge = table_charge(vc_at(now()), delay) * scale;
        end
        else begin
            real start = first_edge > filter_start_time ? first_edge : filter_start_time;
            real span = table_end(delay);
            pulse_side = delay > 0.0 ? -1 : 1;
            pulse_start = start;
            pulse_span = span < 0.0 ? -span : span;
            pulse_scale = scale;
            charge = table_charge(vc_at(start), span) * scale;
            beyond_table++;
        end
        assert (charge == charge && charge < 1e-9 && charge > -1e-9)
            else $fatal(1, "pump charge %g C at skew %g s", charge, delay);
        kicks++;
    endfunction

    // Pair each reference edge with a divider edge
    always @(posedge ref_d) begin
        case (state)
            IDLE: begin state = UP; first_edge = now(); end
            DOWN: reset_detector(first_edge - now());
            UP:   ;
        endcase
    end

    always @(posedge clk_div) begin
        case (state)
            IDLE: begin state = DOWN; first_edge = now(); end
            UP:   reset_detector(now() - first_edge);
            DOWN: ;
        endcase
    end

    initial begin
        kicks = 0;
        beyond_table = 0;
        charge = 0.0;
        skew = 0.0;
        pulse_side = 0;
        pulse_start = 0.0;
        pulse_span = 0.0;
        pulse_scale = 0.0;
    end

endmodule
