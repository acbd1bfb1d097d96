// Behavioural divider for the first loop
// It loads the ratio at the end of each period, so a ratio set after output edge k fixes the
// period from edge k+1 to k+2, as the transistor divider does.

`timescale 1ps/1fs

module divider_model (
    input  logic [5:0] in,
    output logic [0:0] out
);

    // Start halfway through the period, with the output low, so that the first edge is a rise
    logic [4:0] count = 5'd8;
    logic [4:0] ratio = 5'd16;

    always_ff @(posedge in[5]) begin
        if (count == ratio - 5'd1) begin
            count <= 5'd0;
            ratio <= in[4:0];
        end else begin
            count <= count + 5'd1;
        end
    end

    assign out[0] = (count < {1'b0, ratio[4:1]});

endmodule
