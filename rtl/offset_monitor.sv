// Sampler offset monitor

module offset_monitor (
    input  logic              ref_clk,
    input  logic              rst_n,
    input  logic              zero_start,
    input  logic              restart,
    input  logic              resume,
    input  logic              enable,
    input  logic              early,
    output logic [4:0]        trim,
    output logic              nulled,
    output logic              zeroing,
    output logic              zeroed,
    output logic [5:0]        zero_code,
    output logic signed [5:0] offset,
    output logic              valid
);

    localparam int WINDOW = 64;
    localparam int AVERAGE_WINDOWS = 16;
    localparam int ZERO_WINDOWS = 8;
    localparam logic [4:0] MID_TRIM = 5'd16;
    localparam logic [8:0] CENTRE_ZERO = 9'(ZERO_WINDOWS * int'(MID_TRIM));
    localparam logic [6:0] HALF = 7'(WINDOW / 2);

    logic [6:0] cycle;
    logic [6:0] highs;
    logic [6:0] highs_next;
    logic       window_end;
    logic       above;
    logic       below;
    logic [4:0] trial_bit;
    logic [4:0] kept;
    logic [8:0] trim_sum;
    logic [8:0] trim_sum_next;
    logic [3:0] averaged;
    logic       railed;
    logic       railed_next;
    logic [8:0] zero_sum;
    logic       running;
    logic       zero_end;
    logic signed [10:0] centred;
    logic [9:0] magnitude;
    logic [4:0] rounded;
    logic signed [5:0] nearest;

    // Count early over a window
    // Skip the first sample after a trim change. The change meets the falling edge of ref_d
    // inside the trim delay, which may disturb that one decision.
    assign highs_next = highs + {6'd0, early};
    assign window_end = cycle == 7'(WINDOW);
    assign above      = highs_next > HALF;
    assign below      = highs_next < HALF;
    assign running    = zeroing || enable;

    // Drop the trial bit when early wins
    assign kept = above ? trim & ~trial_bit : trim;

    // Average the trim while following
    assign trim_sum_next = trim_sum + {4'd0, trim};
    assign railed_next   = railed || (trim == 5'd0 && above) || (trim == 5'd31 && below);
    assign zero_end      = zeroing && window_end && trial_bit == '0 && averaged == 4'(ZERO_WINDOWS - 1);

    // Take the zero code in half steps
    assign zero_code = 6'((zero_sum + 9'd2) >> 2);

    // Subtract the zero, then round to nearest
    // Subtract the sums before rounding, and round ties toward zero, alike on both sides. The
    // zero's mean sits between two codes while the loop's, spread by the residue, often sits on
    // one, so a loop with no offset of its own differs from the zero by half a step.
    assign centred   = $signed({2'b0, trim_sum_next}) - $signed({1'b0, zero_sum, 1'b0});
    assign magnitude = centred < 0 ? 10'(-centred) : 10'(centred);
    assign rounded   = 5'((magnitude + 10'(AVERAGE_WINDOWS / 2 - 1)) >> $clog2(AVERAGE_WINDOWS));
    assign nearest   = centred < 0 ? -$signed({1'b0, rounded}) : $signed({1'b0, rounded});

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            trim      <= MID_TRIM;
            trial_bit <= MID_TRIM;
            cycle     <= '0;
            highs     <= '0;
            nulled    <= 1'b0;
            zeroing   <= 1'b0;
            zeroed    <= 1'b0;
            zero_sum  <= CENTRE_ZERO;
            trim_sum  <= '0;
            averaged  <= '0;
            railed    <= 1'b0;
            offset    <= '0;
            valid     <= 1'b0;
        end else if (zero_start || (restart && !zeroing) || zero_end) begin
            // Search afresh from mid code
            // A restart during the zero waits for its end, which starts the loop's search.
            trim      <= MID_TRIM;
            trial_bit <= MID_TRIM;
            cycle     <= '0;
            highs     <= '0;
            nulled    <= 1'b0;
            trim_sum  <= '0;
            averaged  <= '0;
            railed    <= 1'b0;
            valid     <= 1'b0;
            zeroing   <= zero_start;
            if (zero_start) zeroed <= 1'b0;
            if (zero_end && !zero_start) begin
                zero_sum <= trim_sum_next;
                zeroed   <= !railed_next;
            end
        end else if (resume && !zeroing) begin
            // Keep the trim, and average afresh at the new word
            cycle     <= '0;
            highs     <= '0;
            trim_sum  <= '0;
            averaged  <= '0;
            railed    <= 1'b0;
            valid     <= 1'b0;
        end else if (running) begin
            cycle <= window_end ? '0 : cycle + 1'b1;
            highs <= (window_end || cycle == '0) ? '0 : highs_next;

            if (window_end && trial_bit != '0) begin
                // Search one bit a window, from mid code down
                trial_bit <= trial_bit >> 1;
                trim      <= kept | (trial_bit >> 1);
                if (trial_bit == 5'd1 && !zeroing) nulled <= 1'b1;
            end else if (window_end) begin
                // Step one code toward half
                if (above && trim != 5'd0) trim <= trim - 1'b1;
                else if (below && trim != 5'd31) trim <= trim + 1'b1;

                // Report the mean of 16 windows
                averaged <= averaged + 1'b1;
                trim_sum <= trim_sum_next;
                railed   <= railed_next;
                if (!zeroing && averaged == 4'(AVERAGE_WINDOWS - 1)) begin
                    offset   <= nearest;
                    valid    <= !railed_next && zeroed;
                    trim_sum <= '0;
                    railed   <= 1'b0;
                end
            end
        end else begin
            cycle <= '0;
            highs <= '0;
        end
    end

endmodule
