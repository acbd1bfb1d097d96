// Fractional modulator and DTC code

module modulator #(
    parameter int FRACTION_BITS = 16,
    parameter int CODE_BITS = 8,
    parameter int DIVIDER_LATENCY = 1
) (
    input  logic                     clk_div,
    input  logic                     ref_d,
    input  logic                     rst_n,
    input  logic [4:0]               integer_word,
    input  logic [FRACTION_BITS-1:0] fraction_word,
    input  logic [CODE_BITS-1:0]     gain,
    output logic [4:0]               div_ctrl,
    output logic [CODE_BITS-1:0]     dtc_code,
    output logic [FRACTION_BITS-1:0] residue
);

    localparam int PRODUCT_BITS = FRACTION_BITS + CODE_BITS + 1;

    logic [FRACTION_BITS-1:0] accumulator;
    logic [FRACTION_BITS-1:0] history [DIVIDER_LATENCY+1];
    logic [FRACTION_BITS:0]   sum;
    logic                     carry;
    logic [PRODUCT_BITS-1:0]  lateness;
    // The low bits of the product are the rounding remainder
    /* verilator lint_off UNUSEDSIGNAL */
    logic [PRODUCT_BITS-1:0]  product;
    /* verilator lint_on UNUSEDSIGNAL */

    // Accumulate on the divided clock
    assign sum = {1'b0, accumulator} + {1'b0, fraction_word};

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= '0;
            carry       <= 1'b0;
        end else begin
            accumulator <= sum[FRACTION_BITS-1:0];
            carry       <= sum[FRACTION_BITS];
        end
    end

    // Add the carry to the integer word
    // The word is static while the accumulator runs, so the ratio changes only with the
    // carry register, and a held accumulator divides by the integer word.
    assign div_ctrl = integer_word + {4'd0, carry};

    // Keep the residues of past edges
    // The ratio set after edge k fixes the period that ends DIVIDER_LATENCY edges later, so
    // the next divider edge comes early by the accumulator value of that many edges back.
    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            for (int stage = 1; stage <= DIVIDER_LATENCY; stage++) history[stage] <= '0;
        end else begin
            for (int stage = 1; stage <= DIVIDER_LATENCY; stage++)
                history[stage] <= (stage == 1) ? accumulator : history[stage-1];
        end
    end

    always_comb history[0] = accumulator;

    assign residue = history[DIVIDER_LATENCY];

    // Scale the lateness by the gain
    // The lateness is one minus the residue, so a zero residue asks for a whole VCO period
    // and the code stays continuous across the wrap.
    assign lateness = (PRODUCT_BITS'(1) << FRACTION_BITS) - PRODUCT_BITS'(residue);
    assign product  = lateness * PRODUCT_BITS'(gain) + (PRODUCT_BITS'(1) << (FRACTION_BITS - 1));

    // Register the code after the edge leaves the DTC
    // The falling edge of ref_d comes after the DTC has passed the reference's falling
    // edge, so no load is switched while an edge is inside the chain.
    always_ff @(negedge ref_d or negedge rst_n) begin
        if (!rst_n) dtc_code <= '0;
        else        dtc_code <= product[FRACTION_BITS +: CODE_BITS];
    end

endmodule
