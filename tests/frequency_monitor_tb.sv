// Frequency monitor testbench

`timescale 1ps/1fs

module frequency_monitor_tb;

    localparam int REFERENCE_PS = 4000;

    logic        ref_clk = 0, rst_n = 0, clk_div = 0, enable = 0, restart = 0;
    logic [3:0]  width = 4'd4;
    logic [7:0]  tolerance = 8'd0;
    logic [11:0] count;
    logic [15:0] edges;
    logic        low, high, valid;
    real         divided_ps = REFERENCE_PS;
    bit          stopped = 0;
    int          failures = 0;

    edge_counter #(.WIDTH(12)) counter (
        .clk_div, .rst_div_n(rst_n), .ref_clk, .rst_n, .count
    );

    frequency_monitor #(.COUNT_BITS(12)) dut (
        .ref_clk, .rst_n, .enable, .restart, .width, .tolerance, .count, .edges, .low, .high, .valid
    );

    // Drive both clocks
    // Each window holds a whole number of clk_div periods where the count is exact, and no
    // clk_div edge meets a ref_clk edge, so each exact count has one answer.
    always #(REFERENCE_PS / 2) ref_clk = !ref_clk;

    initial begin
        #1300;
        forever begin
            if (stopped) #(REFERENCE_PS);
            else begin
                clk_div = 1;
                #(divided_ps / 2) clk_div = 0;
                #(divided_ps / 2);
            end
        end
    end

    task automatic check(input string what, input bit ok);
        if (!ok) begin
            $display("FAIL %s at %0t ns", what, $time / 1000);
            failures++;
        end else $display("ok   %s", what);
    endtask

    // Restart the window and take its first result
    task automatic measure(input real period_ps, input int window_width, input int window_tolerance,
                           input int least, input int most, input bit expect_low, input bit expect_high);
        divided_ps = period_ps;
        repeat (4) @(posedge ref_clk);
        #100 begin
            width = 4'(window_width);
            tolerance = 8'(window_tolerance);
            restart = 1;
        end
        @(posedge ref_clk) #100 restart = 0;
        check($sformatf("W %0d: VALID low after the restart", window_width), !valid);
        repeat ((1 << window_width) - 1) @(posedge ref_clk);
        #100 check($sformatf("W %0d: VALID still low one cycle before the window ends", window_width), !valid);
        @(posedge ref_clk) #100;
        check($sformatf("W %0d, clk_div %.1f ps, TOL %0d: COUNT %0d in %0d to %0d, LOW %0d, HIGH %0d, VALID %0d",
                        window_width, period_ps, window_tolerance, edges, least, most, low, high, valid),
              valid && int'(edges) >= least && int'(edges) <= most && low == expect_low && high == expect_high);
    endtask

    initial begin
        #10000 rst_n = 1;

        // Read nothing while disabled
        repeat (40) @(posedge ref_clk);
        #100 check("disabled: COUNT, LOW, HIGH and VALID zero", edges == 0 && !low && !high && !valid);
        enable = 1;

        // Count at the reference rate
        measure(4000, 4, 0, 16, 16, 0, 0);
        measure(4000, 0, 0, 1, 1, 0, 0);
        measure(4000, 10, 1, 1024, 1024, 0, 0);

        // Flag a fast and a slow clock past the tolerance
        measure(3000, 6, 2, 85, 86, 0, 1);
        measure(8000, 5, 7, 16, 16, 1, 0);
        measure(4000.0 * 64 / 65, 6, 1, 65, 65, 0, 0);
        measure(4000.0 * 64 / 66, 6, 1, 66, 66, 0, 1);
        measure(4000.0 * 64 / 63, 6, 1, 63, 63, 0, 0);
        measure(4000.0 * 64 / 62, 6, 1, 62, 62, 1, 0);

        // Count past the 12-bit wrap and saturate
        measure(4000, 15, 0, 32768, 32768, 0, 0);
        measure(1000, 15, 255, 65535, 65535, 0, 1);

        // Read a stopped clk_div as zero and low at any tolerance
        stopped = 1;
        measure(4000, 3, 255, 0, 0, 1, 0);

        // Clear the result when disabled
        #100 enable = 0;
        @(posedge ref_clk) #100 check("disabled again: COUNT, LOW, HIGH and VALID zero",
                                      edges == 0 && !low && !high && !valid);

        $display("frequency_monitor_tb: %0d failures", failures);
        $finish;
    end

endmodule
