// Sampler model

`timescale 1ps/1fs

module sampler_model
    import model_parameters::*;
#(
    parameter int  TRIM_CENTRE = 16,
    parameter real PATH_DELAY = 50e-12
) (
    input  logic       ref_d,
    input  logic       clk_div,
    input  logic       zero,
    input  logic [4:0] trim,
    output logic       early
);

    localparam real TIE = 1e-18;

    real divider_edge = -1.0;

    always @(posedge clk_div) divider_edge = now();

    // Decide which edge came first
    // Both inputs pass a matching path delay, so the trim and the offset may move the
    // decision either way without a negative wait. The trim delays the sampler's clock,
    // ref_d, outside the loop.
    always @(posedge ref_d) begin
        automatic real decision = PATH_DELAY + (real'(trim) - real'(TRIM_CENTRE)) * sampler_trim_step
                                  + sampler_offset;
        assert (decision > 0.0) else $fatal(1, "sampler decision time %g s", decision);
        #(decision * 1e12);
        // Compare the delays while zeroed, since both inputs are this ref_d edge
        // Two equal edge times may round apart in seconds, so compare the margin instead, and
        // resolve a tie by turns, as a balanced latch resolves at random: a fixed answer would
        // move the zero's mean by half a step.
        if (zero) early = decision > PATH_DELAY + TIE || (decision >= PATH_DELAY - TIE && !early);
        else      early = (divider_edge + PATH_DELAY <= now())
                          && (divider_edge + PATH_DELAY > now() - 0.5 / fref);
    end

    initial early = 1'b0;

endmodule
