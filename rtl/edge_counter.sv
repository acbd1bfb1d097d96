// Divided clock edge counter

module edge_counter #(
    parameter int WIDTH = 12
) (
    input  logic             clk_div,
    input  logic             rst_div_n,
    input  logic             ref_clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary_div;
    logic [WIDTH-1:0] next_div;
    logic [WIDTH-1:0] gray_div;
    logic [WIDTH-1:0] gray_meta;
    logic [WIDTH-1:0] gray_sync;

    // Count in Gray code on the divided clock
    assign next_div = binary_div + 1'b1;

    always_ff @(posedge clk_div or negedge rst_div_n) begin
        if (!rst_div_n) begin
            binary_div <= '0;
            gray_div   <= '0;
        end else begin
            binary_div <= next_div;
            gray_div   <= next_div ^ (next_div >> 1);
        end
    end

    // Synchronise to the reference
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray_div;
            gray_sync <= gray_meta;
        end
    end

    // Convert back to binary
    always_comb begin
        count = gray_sync;
        for (int shift = 1; shift < WIDTH; shift++) count = count ^ (gray_sync >> shift);
    end

endmodule
