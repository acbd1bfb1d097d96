// Reset testbench

`timescale 1ps/1fs

module reset_tb;

    logic ref_clk = 0, rst_n = 0, psel = 0, penable = 0, pwrite = 0;
    logic [7:0] paddr = 8'h10;
    logic [31:0] pwdata = 32'h0;
    logic clk_div = 0, ref_d = 0, early = 0;
    logic [31:0] prdata;
    logic pready, pslverr, en, preset, clk_gate, locked;
    logic [3:0] band;
    logic [5:0] icp;
    logic [4:0] div_ctrl, trim;
    logic [7:0] dtc_code;
    logic [65:0] outputs;
    logic [65:0] unknown = '0;
    int samples = 0;

    duffel_clock_logic dut (.*);

    assign outputs = {prdata, pready, pslverr, en, preset, clk_gate, band, icp, div_ctrl, dtc_code,
                      trim, locked};

    // Drive every clock
    always #2000 ref_clk = !ref_clk;
    always @(ref_clk) ref_d <= #450 ref_clk;
    always #1900 clk_div = !clk_div;
    always @(posedge ref_d) early <= #40 !early;

    // Mark each output bit that is X or Z
    task automatic sample(input string when);
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
        samples++;
        $display("sampled %s at %0t ns: %0d unknown so far", when, $time / 1000, $countones(unknown));
    endtask

    initial begin
        // Hold reset for 16 reference cycles
        repeat (16) @(posedge ref_clk);
        #1000 sample("in reset");

        // Release and read STATUS
        rst_n = 1;
        repeat (4) @(posedge ref_clk);
        #1000 sample("after release");
        psel = 1;
        @(posedge ref_clk) #100 penable = 1;
        #1000 sample("in a STATUS read");
        @(posedge ref_clk) #100 begin psel = 0; penable = 0; end
        #1000 sample("after the read");

        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if (unknown[bit_index]) $display("unknown output bit %0d", bit_index);
        $display("reset_tb: output_bits %0d samples %0d unknown_outputs %0d", $bits(outputs), samples,
                 $countones(unknown));
        $finish;
    end

endmodule
