// Reset testbench

`timescale 1ps/1fs

module reset_tb;

    // Sample through the first lock at 16.2, a hop to 12.5 and the second lock, LMS on at both
    localparam int WATCH_CYCLES = 3000;
    localparam int READ_SPACING = 8;
    localparam int LMS_CYCLES = 100;
    // CTRL to OFFSET, then KBAND 0 to 15
    localparam int WORDS = 23;
    localparam logic [31:0] HOP_WORD = {11'd0, 5'd12, 16'd32768};
    // EN, HOP and LMS_EN
    localparam logic [31:0] HOP_CTRL = 32'h7;

    logic ref_clk = 0, rst_n = 0, psel = 0, penable = 0, pwrite = 0;
    logic [7:0] paddr = 8'h10;
    logic [31:0] pwdata = 32'h0;
    logic clk_div = 0, ref_d = 0, early = 0;
    logic [31:0] prdata;
    logic pready, pslverr, en, preset, clk_gate, locked, sampler_zero;
    logic [3:0] band;
    logic [5:0] icp;
    logic [4:0] div_ctrl, trim;
    logic [7:0] dtc_code;
    logic [66:0] outputs;
    logic [66:0] unknown = '0;
    int samples = 0;
    int mapped_reads = 0;
    int locks = 0;
    int cycle = 0;

    duffel_clock_logic dut (.*);

    assign outputs = {prdata, pready, pslverr, en, preset, clk_gate, band, icp, div_ctrl, dtc_code,
                      trim, sampler_zero, locked};

    // Drive every clock
    // Let clk_div follow ref_d, as a locked loop's divider does, so that the logic locks.
    always #2000 ref_clk = !ref_clk;
    always @(ref_clk) ref_d <= #450 ref_clk;
    always @(ref_d) clk_div <= #20 ref_d;
    always @(posedge ref_d) early <= #40 !early;

    // Count each rise of locked
    always @(posedge locked) begin
        locks++;
        $display("locked rose %0d cycles after release", cycle);
    end

    // Mark each output bit that is X or Z
    task automatic sample();
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
                unknown[bit_index] = 1'b1;
                $display("unknown output bit %0d first at %0d ns", bit_index, $time / 1000);
            end
        samples++;
    endtask

    // Address of each mapped word
    function automatic logic [7:0] word_address(input int index);
        return index < 7 ? 8'(4 * index) : 8'(8'h20 + 4 * (index - 7));
    endfunction

    // Read one word, counting it if it answers without an error
    task automatic read(input logic [7:0] address);
        @(posedge ref_clk) #100 begin psel = 1; pwrite = 0; paddr = address; end
        @(posedge ref_clk) #100 penable = 1;
        #1000 if (!pslverr) mapped_reads++;
        else $display("read of %h answered with an error", address);
        @(posedge ref_clk) #100 begin psel = 0; penable = 0; end
    endtask

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        @(posedge ref_clk) #100 begin psel = 1; pwrite = 1; paddr = address; pwdata = data; end
        @(posedge ref_clk) #100 penable = 1;
        @(posedge ref_clk) #100 begin psel = 0; penable = 0; pwrite = 0; end
    endtask

    // Read every mapped word
    task automatic read_all();
        for (int index = 0; index < WORDS; index++) begin
            repeat (READ_SPACING - 3) @(posedge ref_clk);
            read(word_address(index));
        end
    endtask

    initial begin
        // Hold reset for 16 reference cycles
        repeat (16) @(posedge ref_clk);
        #1000 sample();
        $display("sampled in reset: %0d unknown", $countones(unknown));

        // Release, sample after every reference edge, and read, lock, hop and lock again
        rst_n = 1;
        fork
            begin
                read_all();
                wait (locked);
                repeat (LMS_CYCLES) @(posedge ref_clk);
                write(8'h04, HOP_WORD);
                write(8'h00, HOP_CTRL);
                $display("hop written %0d cycles after release", cycle);
                wait (!locked);
                wait (locked);
                repeat (LMS_CYCLES) @(posedge ref_clk);
                read_all();
                $display("registers read again %0d cycles after release", cycle);
            end
        join_none
        for (cycle = 1; cycle <= WATCH_CYCLES; cycle++) begin
            repeat (2) begin
                @(ref_clk);
                #1000 sample();
            end
            if (cycle % 500 == 0)
                $display("sampled %0d cycles after release: %0d unknown so far", cycle, $countones(unknown));
        end
        disable fork;

        $display("reset_tb: output_bits %0d samples %0d mapped_reads %0d locks %0d unknown_outputs %0d",
                 $bits(outputs), samples, mapped_reads, locks, $countones(unknown));
        $finish;
    end

endmodule
