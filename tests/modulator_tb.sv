// Modulator testbench

`timescale 1ps/1fs

module modulator_tb;

    localparam int GAIN = 127;
    localparam int FRACTION = 12345;
    localparam int EDGES = 40;

    logic clk_div = 0;
    logic ref_d = 0;
    logic rst_n = 0;
    logic [4:0] integer_word;
    logic [15:0] fraction_word;
    logic [4:0] div_ctrl;
    logic [7:0] dtc_code;
    logic [15:0] residue;
    int failures = 0;
    int carries = 0;
    int highest = 0;
    int accumulator [EDGES + 1];

    modulator dut (
        .clk_div(clk_div), .ref_d(ref_d), .rst_n(rst_n),
        .integer_word(integer_word), .fraction_word(fraction_word), .gain(8'(GAIN)),
        .div_ctrl(div_ctrl), .dtc_code(dtc_code), .residue(residue)
    );

    // Expect round((1 - A) x G) in real arithmetic
    function automatic int code_for(input int residue_value);
        real lateness;
        lateness = 1.0 - residue_value / 65536.0;
        return int'($floor(lateness * GAIN + 0.5));
    endfunction

    task automatic fail(input string what, input int edge_index, input int seen, input int expected);
        $display("FAIL N %0d F %0d edge %0d: %s %0d, expected %0d", integer_word, fraction_word,
                 edge_index, what, seen, expected);
        failures++;
    endtask

    // Run one word over 40 divided edges
    task automatic run(input int n_int, input int fraction);
        integer_word = 5'(n_int);
        fraction_word = 16'(fraction);
        rst_n = 0;
        carries = 0;
        highest = 0;
        accumulator[0] = 0;
        #1000 rst_n = 1;
        #1000;
        for (int m = 1; m <= EDGES; m++) begin
            // Raise ref_d, then clk_div a few ps later
            ref_d = 1;
            #5 clk_div = 1;
            accumulator[m] = (accumulator[m-1] + fraction) % 65536;
            carries += (accumulator[m-1] + fraction) / 65536;
            #500;

            // Check the ratio and the old code
            if (div_ctrl != 5'(n_int + (accumulator[m-1] + fraction) / 65536))
                fail("div_ctrl", m, div_ctrl, n_int + (accumulator[m-1] + fraction) / 65536);
            if (int'(div_ctrl) > highest) highest = int'(div_ctrl);
            if (m == 1 && dtc_code != 8'd0) fail("code after reset", m, dtc_code, 0);
            if (m >= 2 && dtc_code != 8'(code_for(accumulator[m-2])))
                fail("code before the fall", m, dtc_code, code_for(accumulator[m-2]));

            // Lower ref_d and check the new code
            #1495 ref_d = 0;
            #100;
            if (dtc_code != 8'(code_for(accumulator[m-1])))
                fail("code after the fall", m, dtc_code, code_for(accumulator[m-1]));
            #400 clk_div = 0;
            #1500;
        end
        $display("N %0d F %0d: %0d carries in %0d edges", n_int, fraction, carries, EDGES);
    endtask

    initial begin
        run(10, FRACTION);
        if (carries != 7) begin
            $display("FAIL N = 10 gave %0d carries, expected 7", carries);
            failures++;
        end
        run(18, FRACTION);
        if (carries != 7 || highest != 19) begin
            $display("FAIL N = 18 gave %0d carries and ratio %0d, expected 7 and 19", carries, highest);
            failures++;
        end
        run(16, 0);
        if (carries != 0 || dtc_code != 8'(GAIN)) begin
            $display("FAIL integer word: %0d carries, code %0d", carries, dtc_code);
            failures++;
        end
        $display("modulator_tb: %0d failures", failures);
        $finish;
    end

endmodule
