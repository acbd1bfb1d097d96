// Pump current law

module pump_law (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [7:0] icp_k,
    input  logic [4:0] n_word,
    input  logic [7:0] kband,
    input  logic       override,
    input  logic [5:0] icp_override,
    output logic [5:0] icp
);

    localparam logic [5:0] RESET_CODE = 6'd18;

    logic [12:0] product;
    logic [14:0] numerator;
    logic [8:0]  denominator;
    logic [14:0] quotient;
    logic        busy;
    logic        done;
    logic [5:0]  law;

    // Round ICP_K x N / KBAND to the nearest code
    assign product     = 13'(icp_k) * 13'(n_word);
    assign numerator   = {1'b0, product, 1'b0} + {7'd0, kband};
    assign denominator = {kband, 1'b0};

    serial_divider #(.NUMERATOR_BITS(15), .DENOMINATOR_BITS(9)) divider (
        .clk(ref_clk), .rst_n(rst_n), .start(!busy), .numerator(numerator),
        .denominator(denominator), .quotient(quotient), .busy(busy), .done(done)
    );

    // Clamp to 1..63 and apply the override
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            law <= RESET_CODE;
            icp <= RESET_CODE;
        end else begin
            if (done) law <= (quotient == '0) ? 6'd1 : (quotient > 15'd63) ? 6'd63 : quotient[5:0];
            icp <= override ? icp_override : law;
        end
    end

endmodule
