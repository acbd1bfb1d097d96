// Reset synchroniser

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic stage;

    // Assert at once, release on the second edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {rst_sync_n, stage} <= 2'b00;
        else        {rst_sync_n, stage} <= {stage, 1'b1};
    end

endmodule
