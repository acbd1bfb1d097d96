// Divided clock frequency monitor

module frequency_monitor #(
    parameter int COUNT_BITS = 12
) (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic                  enable,
    input  logic                  restart,
    input  logic [3:0]            width,
    input  logic [7:0]            tolerance,
    input  logic [COUNT_BITS-1:0] count,
    output logic [15:0]           edges,
    output logic                  low,
    output logic                  high,
    output logic                  valid
);

    logic [COUNT_BITS-1:0] last_count;
    logic [COUNT_BITS-1:0] step;
    logic [14:0]           cycle;
    logic [14:0]           last_cycle;
    logic [15:0]           total;
    logic [16:0]           sum;
    logic [15:0]           total_next;
    logic [17:0]           expected;
    logic [17:0]           margin;
    logic                  window_end;
    logic                  slow;
    logic                  fast;

    // Sum the shared count's steps
    // Sum the window a cycle at a time, because the synchronised count wraps every
    // 2^COUNT_BITS edges, long before the longest window ends. The sum saturates at 65535.
    assign step       = count - last_count;
    assign sum        = {1'b0, total} + 17'(step);
    assign total_next = sum[16] ? '1 : sum[15:0];

    // End each window after 2^W cycles
    assign last_cycle = ~(15'h7fff << width);
    assign window_end = cycle == last_cycle;

    // Judge against 2^W edges
    // Flag a count of zero as low at any tolerance, so that a stopped clk_div always shows.
    assign expected = 18'd1 << width;
    assign margin   = 18'(tolerance);
    assign slow     = total_next == '0 || 18'(total_next) + margin < expected;
    assign fast     = 18'(total_next) > expected + margin;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            last_count <= '0;
            cycle      <= '0;
            total      <= '0;
            edges      <= '0;
            low        <= 1'b0;
            high       <= 1'b0;
            valid      <= 1'b0;
        end else if (!enable || restart) begin
            last_count <= count;
            cycle      <= '0;
            total      <= '0;
            edges      <= '0;
            low        <= 1'b0;
            high       <= 1'b0;
            valid      <= 1'b0;
        end else begin
            last_count <= count;
            if (window_end) begin
                cycle <= '0;
                total <= '0;
                edges <= total_next;
                low   <= slow;
                high  <= fast;
                valid <= 1'b1;
            end else begin
                cycle <= cycle + 1'b1;
                total <= total_next;
            end
        end
    end

endmodule
