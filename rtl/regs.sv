// Register block

module regs #(
    parameter logic [4:0]  RESET_N = 5'd16,
    parameter logic [15:0] RESET_F = 16'd13107,
    parameter logic [7:0]  RESET_GAIN = 8'd124
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    // No field uses write bits 23:21
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        locked,
    input  logic        lol_set,
    input  logic        slip_set,
    input  logic        cal_fail,
    input  logic        search_fail,
    input  logic        busy,
    input  logic [3:0]  band,
    input  logic [7:0]  gain,
    input  logic [4:0]  trim,
    input  logic signed [5:0] offset,
    input  logic        offset_valid,
    input  logic        zeroed,
    input  logic [5:0]  zero_code,
    input  logic [15:0] monitor_edges,
    input  logic        monitor_low,
    input  logic        monitor_high,
    input  logic        monitor_valid,
    output logic        enable,
    output logic        hop,
    output logic        lms_enable,
    output logic [4:0]  n_word,
    output logic [15:0] f_word,
    output logic [7:0]  icp_k,
    output logic [5:0]  icp_override,
    output logic        override,
    output logic        gain_load,
    output logic [7:0]  gain_value,
    output logic [3:0]  mu,
    output logic [7:0]  kband,
    output logic        monitor_enable,
    output logic        monitor_restart,
    output logic [3:0]  monitor_width,
    output logic [7:0]  monitor_tolerance
);

    // Give code 18 at N = 16 on a 7 GHz/V band
    localparam logic [7:0]  RESET_ICP_K = 8'd32;
    // Take each band's mean tuning gain at the typical corner, in 0.25 GHz/V, band 0 first
    // Hold the table in one ascending vector: Icarus takes no array parameter.
    /* verilator lint_off ASCRANGE */
    localparam logic [0:127] RESET_KBAND = {8'd35, 8'd33, 8'd31, 8'd30, 8'd28, 8'd27, 8'd26, 8'd25,
                                            8'd23, 8'd22, 8'd22, 8'd21, 8'd20, 8'd20, 8'd19, 8'd19};
    /* verilator lint_on ASCRANGE */
    localparam logic [5:0]  RESET_ICP_OVERRIDE = 6'd18;
    localparam logic [3:0]  RESET_MU = 4'd4;
    // Count 1024 cycles (4.1 us) and allow one edge, 0.1%
    localparam logic [3:0]  RESET_WIDTH = 4'd10;
    localparam logic [7:0]  RESET_TOLERANCE = 8'd1;

    localparam logic [5:0] CTRL = 6'h00;
    localparam logic [5:0] FCW = 6'h01;
    localparam logic [5:0] ICP = 6'h02;
    localparam logic [5:0] DTC = 6'h03;
    localparam logic [5:0] STATUS = 6'h04;
    localparam logic [5:0] FMON = 6'h05;
    localparam logic [5:0] OFFSET = 6'h06;
    localparam logic [5:0] KBAND_FIRST = 6'h08;
    localparam logic [5:0] KBAND_LAST = 6'h17;

    logic [5:0] word;
    logic       mapped;
    logic       kband_word;
    logic       write;
    logic       loss_of_lock;
    logic       slipped;
    logic [7:0] kband_table [16];
    logic [3:0] kband_index;
    logic [7:0] offset_field;

    // Decode the word address
    assign word         = paddr[7:2];
    assign kband_word   = word >= KBAND_FIRST && word <= KBAND_LAST;
    assign kband_index  = 4'(word - KBAND_FIRST);
    assign mapped       = paddr[1:0] == 2'b00 && (word <= OFFSET || kband_word);
    assign write        = psel && penable && pwrite && mapped;
    assign pready       = 1'b1;
    assign pslverr      = psel && penable && !mapped;
    assign kband        = kband_table[band];
    assign offset_field = {{2{offset[5]}}, offset};

    // Write the fields
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable         <= 1'b1;
            hop            <= 1'b0;
            lms_enable     <= 1'b1;
            monitor_enable <= 1'b0;
            n_word         <= RESET_N;
            f_word         <= RESET_F;
            icp_k          <= RESET_ICP_K;
            icp_override   <= RESET_ICP_OVERRIDE;
            override       <= 1'b0;
            gain_load      <= 1'b0;
            gain_value     <= RESET_GAIN;
            mu             <= RESET_MU;
            loss_of_lock   <= 1'b0;
            slipped        <= 1'b0;
            monitor_restart   <= 1'b0;
            monitor_width     <= RESET_WIDTH;
            monitor_tolerance <= RESET_TOLERANCE;
            for (int index = 0; index < 16; index++) kband_table[index] <= RESET_KBAND[8*index +: 8];
        end else begin
            hop       <= 1'b0;
            gain_load <= 1'b0;
            monitor_restart <= 1'b0;
            if (lol_set) loss_of_lock <= 1'b1;
            if (slip_set) slipped <= 1'b1;
            if (write) begin
                case (word)
                    CTRL: begin
                        enable         <= pwdata[0];
                        hop            <= pwdata[1];
                        lms_enable     <= pwdata[2];
                        monitor_enable <= pwdata[3];
                    end
                    FCW: begin
                        f_word <= pwdata[15:0];
                        n_word <= pwdata[20:16];
                    end
                    ICP: begin
                        icp_k        <= pwdata[7:0];
                        icp_override <= pwdata[13:8];
                        override     <= pwdata[16];
                    end
                    DTC: begin
                        gain_value <= pwdata[7:0];
                        gain_load  <= 1'b1;
                        mu         <= pwdata[11:8];
                    end
                    // Clear the sticky loss of lock and slip by writing one
                    STATUS: begin
                        if (pwdata[1] && !lol_set) loss_of_lock <= 1'b0;
                        if (pwdata[5] && !slip_set) slipped <= 1'b0;
                    end
                    FMON: begin
                        monitor_width     <= pwdata[19:16];
                        monitor_tolerance <= pwdata[31:24];
                        monitor_restart   <= 1'b1;
                    end
                    default: if (kband_word) kband_table[kband_index] <= pwdata[7:0];
                endcase
            end
        end
    end

    // Read the fields
    always_comb begin
        prdata = '0;
        if (psel && mapped) begin
            case (word)
                CTRL:    prdata = {28'd0, monitor_enable, lms_enable, 1'b0, enable};
                FCW:     prdata = {11'd0, n_word, f_word};
                ICP:     prdata = {15'd0, override, 2'd0, icp_override, icp_k};
                DTC:     prdata = {20'd0, mu, gain};
                STATUS:  prdata = {20'd0, band, 2'd0, slipped, busy, search_fail, cal_fail, loss_of_lock,
                                   locked};
                FMON:    prdata = {monitor_tolerance, 1'b0, monitor_valid, monitor_high, monitor_low,
                                   monitor_width, monitor_edges};
                OFFSET:  prdata = {8'd0, zero_code, zeroed, offset_valid, offset_field, 3'd0, trim};
                default: prdata = kband_word ? {24'd0, kband_table[kband_index]} : '0;
            endcase
        end
    end

endmodule
