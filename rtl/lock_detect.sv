// Lock detector

module lock_detect #(
    parameter int COUNT_BITS = 12
) (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic                  restart,
    input  logic [COUNT_BITS-1:0] count,
    output logic                  in_lock,
    output logic                  give_up
);

    // Expect one divided edge a reference cycle
    // At lock clk_div runs at the reference rate, since each divided period averages N.F VCO
    // periods. A window of 64 reference cycles therefore holds 64 clk_div edges, while it
    // holds 64 x N.F VCO periods.
    localparam int WINDOW_CYCLES = 64;
    localparam logic [COUNT_BITS-1:0] EXPECTED_EDGES = COUNT_BITS'(64);
    localparam int LOCK_WINDOWS = 4;
    localparam int GIVE_UP_WINDOWS = 16;

    logic [$clog2(WINDOW_CYCLES)-1:0] cycle;
    logic [COUNT_BITS-1:0]            window_start;
    logic [COUNT_BITS-1:0]            edges;
    logic [2:0]                       exact_run;
    logic                             last_missed;
    logic [4:0]                       windows_out;
    logic                             window_end;
    logic                             exact;
    logic                             lock_next;

    assign window_end = cycle == '1;
    assign edges      = count - window_start;
    assign exact      = edges == EXPECTED_EDGES;
    assign give_up    = windows_out == 5'(GIVE_UP_WINDOWS);

    // Lock after four exact windows, lose it after two missed
    assign lock_next = in_lock ? !(!exact && last_missed) : exact && exact_run == 3'(LOCK_WINDOWS - 1);

    // Judge each window
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= '0;
            window_start <= '0;
            exact_run    <= '0;
            last_missed  <= 1'b0;
            in_lock      <= 1'b0;
            windows_out  <= '0;
        end else if (restart) begin
            cycle        <= '0;
            window_start <= count;
            exact_run    <= '0;
            last_missed  <= 1'b0;
            in_lock      <= 1'b0;
            windows_out  <= '0;
        end else begin
            cycle <= cycle + 1'b1;
            if (window_end) begin
                window_start <= count;
                last_missed  <= !exact;
                in_lock      <= lock_next;
                if (exact && exact_run != 3'(LOCK_WINDOWS)) exact_run <= exact_run + 1'b1;
                else if (!exact) exact_run <= '0;

                // Count windows out of lock
                if (lock_next) windows_out <= '0;
                else if (!give_up) windows_out <= windows_out + 1'b1;
            end
        end
    end

endmodule
