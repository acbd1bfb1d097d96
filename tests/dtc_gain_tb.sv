// DTC gain rescale testbench

`timescale 1ps/1fs

module dtc_gain_tb;

    localparam int WAIT_CYCLES = 100;
    localparam logic [20:0] FROM_WORD = {5'd16, 16'd13107};
    localparam logic [20:0] TO_WORD = {5'd10, 16'd0};
    localparam logic [20:0] NEXT_WORD = {5'd18, 16'd0};
    // Hold the load cycles in one ascending vector: Icarus takes no array parameter.
    localparam int LOADS = 8;
    localparam logic [0:8*LOADS-1] LOAD_CYCLES = {8'd1, 8'd2, 8'd20, 8'd40, 8'd56, 8'd57, 8'd58, 8'd70};

    logic ref_clk = 0, rst_n = 0, load = 0, clear = 0, enable = 0, early = 0;
    logic [7:0] load_value = 8'd124;
    logic [20:0] word = {5'd16, 16'd13107};
    logic [3:0] mu = 4'd4;
    localparam logic [20:0] LEARN_WORD = {5'd16, 16'd64};
    localparam int LEARN_FRACTION = 64;
    localparam int LEARN_PERIODS = 16;
    logic [15:0] residue = '0;
    logic [7:0] gain;
    logic cal_fail;
    logic [27:0] planted_gain;
    int cases = 0;
    int loads = 0;

    dtc_gain dut (.*);

    always #2000 ref_clk = !ref_clk;

    // Load the old word, plant the gain, then hop to the new word
    task automatic rescale_start(input logic [27:0] planted, input logic [20:0] old_word,
                                 input logic [20:0] new_word);
        @(posedge ref_clk) #100 begin word = old_word; load = 1; end
        @(posedge ref_clk) #100 load = 0;
        repeat (2) @(posedge ref_clk);
        planted_gain = planted;
        #100 force dut.gain_value = planted_gain;
        #100 release dut.gain_value;
        @(posedge ref_clk) #100 word = new_word;
    endtask

    // Rescale one case and print the result
    task automatic rescale(input logic [27:0] planted, input logic [20:0] old_word, input logic [20:0] new_word);
        int cycles;
        rescale_start(planted, old_word, new_word);
        cycles = -1;
        for (int cycle = 1; cycle <= WAIT_CYCLES; cycle++) begin
            @(posedge ref_clk) #100;
            if (dut.scaled_done && cycles < 0) cycles = cycle;
        end
        $display("dtc_gain_tb: gain %07h old %06h new %06h scaled %07h cycles %0d", planted, old_word, new_word,
                 dut.gain_value, cycles);
        cases++;
    endtask

    // Load 150 a number of cycles into a rescale, then hop again
    task automatic load_in_rescale(input int offset);
        logic [27:0] loaded;
        rescale_start(28'hc380000, FROM_WORD, TO_WORD);
        repeat (offset - 1) @(posedge ref_clk);
        #100 begin load = 1; load_value = 8'd150; end
        @(posedge ref_clk) #100 load = 0;
        repeat (WAIT_CYCLES) @(posedge ref_clk);
        #100 begin loaded = dut.gain_value; word = NEXT_WORD; end
        repeat (WAIT_CYCLES) @(posedge ref_clk);
        $display("dtc_gain_tb: load at cycle %0d loaded %07h rescaled %07h", offset, loaded, dut.gain_value);
        loads++;
    endtask

    // Learn at F = 1/1024 with early high on every other edge and set or clear at each wrap
    // Drive the next edge's residue with this edge's early, as the modulator and the sampler do.
    task automatic learn(input logic wrap_early, input int periods);
        logic [27:0] start_gain;
        int unsigned step_index;
        @(posedge ref_clk) #100 begin word = LEARN_WORD; load = 1; load_value = 8'd124; end
        @(posedge ref_clk) #100 load = 0;
        start_gain = dut.gain_value;
        for (step_index = 0; step_index < 1024 * periods; step_index++) begin
            @(posedge ref_clk) #100 begin
                residue = 16'((step_index + 1) * LEARN_FRACTION);
                early = (16'(step_index * LEARN_FRACTION) == 16'd0) ? wrap_early : 1'(step_index % 2);
                enable = 1;
            end
        end
        @(posedge ref_clk) #100 enable = 0;
        @(posedge ref_clk) #100;
        $display("dtc_gain_tb: learn wrap %0d periods %0d from %07h to %07h fail %0d", wrap_early, periods, start_gain,
                 dut.gain_value, cal_fail);
    endtask

    initial begin
        string path;
        int file, found;
        logic [27:0] planted;
        logic [20:0] old_word, new_word;
        string line;

        if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases= file");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        // Release reset, then run each case
        #10000 rst_n = 1;
        while (!$feof(file)) begin
            if ($fgets(line, file) == 0) break;
            if (line.len() == 0 || line[0] == "#") continue;
            found = $sscanf(line, "%h %h %h", planted, old_word, new_word);
            if (found != 3) $fatal(1, "unreadable case: %s", line);
            rescale(planted, old_word, new_word);
        end
        $fclose(file);
        $display("dtc_gain_tb: cases %0d", cases);

        // Load during the product, the division and the result
        for (int index = 0; index < LOADS; index++) load_in_rescale(int'(LOAD_CYCLES[8*index +: 8]));
        $display("dtc_gain_tb: loads %0d", loads);

        // Step G down when early is set at the wraps, up when it is clear
        learn(1'b1, LEARN_PERIODS);
        learn(1'b0, LEARN_PERIODS);
        $finish;
    end

endmodule
