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
    logic [4:0]               shift;
    logic [CODE_BITS-1:0]     spare;
    logic [CODE_BITS-1:0]     extra;
    logic [CODE_BITS-1:0]     centre;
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

    // Centre the codes on the chain
    // Offset each code so that the mean code of the residue's pattern sits mid-chain. LMS
    // learns the step of the codes in use, and the chain's step falls from code 0 to 255, so
    // codes from 0 up leave G under the steps per VCO period of the whole span. A word whose
    // lowest set bit is bit b repeats every 2^(16-b) edges, with a mean lateness of
    // 1/2 + 2^(b-17): three quarters at F = 0.5.
    always_comb begin
        shift = 5'(FRACTION_BITS + 1);
        for (int bit_index = FRACTION_BITS - 1; bit_index >= 0; bit_index--)
            if (fraction_word[bit_index]) shift = 5'(FRACTION_BITS + 1 - bit_index);
    end
    assign spare  = CODE_BITS'(({1'b0, {CODE_BITS{1'b1}}} - {1'b0, gain}) >> 1);
    assign extra  = gain >> shift;
    assign centre = spare > extra ? spare - extra : '0;

    // Scale the lateness by the gain
    // The lateness is one minus the residue, so a zero residue asks for a whole VCO period
    // and the code stays continuous across the wrap. Take G(1 - r) + centre as G + centre
    // less r G: the residue then passes one product and one subtraction, and the centre
    // joins off its path.
    assign product  = ((PRODUCT_BITS'(gain) + PRODUCT_BITS'(centre)) << FRACTION_BITS)
                      + (PRODUCT_BITS'(1) << (FRACTION_BITS - 1))
                      - PRODUCT_BITS'(residue) * PRODUCT_BITS'(gain);

    // Register the code after the edge leaves the DTC
    // The falling edge of ref_d comes after the DTC has passed the reference's falling
    // edge, so no load is switched while an edge is inside the chain.
    always_ff @(negedge ref_d or negedge rst_n) begin
        if (!rst_n) dtc_code <= '0;
        else        dtc_code <= product[FRACTION_BITS +: CODE_BITS];
    end

endmodule
