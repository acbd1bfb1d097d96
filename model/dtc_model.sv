// Digital-to-time converter model

`timescale 1ps/1fs

module dtc_model
    import model_parameters::*;
(
    input  logic       ref_clk,
    input  logic [7:0] dtc_code,
    input  real        temperature,
    output logic       ref_d
);

    // Look up the delay, interpolated in temperature
    function automatic real delay(int code);
        int low, high;
        real weight, d;
        need_temperature(temperature);
        bracket(dtc_temperatures, temperature, low, high, weight, "dtc");
        d = (1.0 - weight) * dtc_point(low, real'(code)) + weight * dtc_point(high, real'(code));
        assert (d > 0.0 && d < 0.5 / fref) else $fatal(1, "DTC delay %g s at code %0d", d, code);
        return d;
    endfunction

    // Mean step over the whole span
    function automatic real step();
        return (delay(255) - delay(0)) / 255.0;
    endfunction

    // Delay both edges
    always @(posedge ref_clk) begin
        #(delay(int'(dtc_code)) * 1e12);
        ref_d = 1'b1;
    end

    always @(negedge ref_clk) begin
        #(delay(int'(dtc_code)) * 1e12);
        ref_d = 1'b0;
    end

    initial ref_d = 1'b0;

endmodule
