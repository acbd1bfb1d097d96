// DTC gain calibration

module dtc_gain #(
    parameter logic [7:0]  RESET_GAIN = 8'd124,
    parameter logic [20:0] RESET_WORD = {5'd16, 16'd13107}
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [7:0]  load_value,
    input  logic [20:0] word,
    input  logic        clear,
    input  logic        enable,
    input  logic [3:0]  mu,
    input  logic        early,
    input  logic [15:0] residue,
    output logic [7:0]  gain,
    output logic        cal_fail
);

    localparam int FRACTION = 20;
    localparam int GAIN_BITS = 8 + FRACTION;
    localparam int WORD_BITS = 21;
    localparam int SCALE_BITS = GAIN_BITS + WORD_BITS;
    localparam int UPDATES = 1024;
    localparam logic [10:0] FEWEST_HIGH = 11'(UPDATES / 4);
    localparam logic [10:0] MOST_HIGH = 11'(3 * UPDATES / 4);
    localparam logic [5:0]  LAST_STEP = 6'(2 * GAIN_BITS - 1);
    localparam logic [5:0]  FIRST_DIVIDE = 6'(GAIN_BITS - 1);

    logic [GAIN_BITS-1:0]        gain_value;
    logic [GAIN_BITS-1:0]        gain_good;
    logic [WORD_BITS-1:0]        gain_word;
    logic [WORD_BITS-1:0]        scaling_word;
    logic                        rescale;
    logic                        scaling;
    logic                        scaled_done;
    logic [5:0]                  steps;
    logic                        multiplying;
    logic [SCALE_BITS-1:0]       work;
    logic [WORD_BITS:0]          sum;
    logic [WORD_BITS:0]          trial;
    logic                        fits;
    logic                        overflow;
    logic [GAIN_BITS-1:0]        scaled_gain;
    logic                        early_captured;
    logic [15:0]                 residue_captured;
    logic [15:0]                 residue_paired;
    logic [15:0]                 residue_previous;
    logic signed [16:0]          regressor;
    logic signed [20:0]          step;
    logic signed [GAIN_BITS+1:0] next;
    logic                        pinned;
    logic [9:0]                  updates;
    logic [10:0]                 highs;
    logic [10:0]                 highs_next;
    logic                        duty_bad;
    logic [8:0]                  rounded;

    // Rescale by the old word over the new
    // A new word starts the scaling once it is idle, and the gain takes the word with the
    // result, so a second hop during a rescale is followed by a second rescale. A load
    // cancels a pending result and takes the word of its own time, so a later hop rescales
    // the loaded gain.
    assign rescale = !scaling && !scaled_done && !load && word != gain_word;

    // Multiply, then divide, in one register
    // The register first holds the gain as multiplier, shifted out low while the product
    // of gain and old word shifts in high (28 steps of a 21-bit adder). Its high word is
    // then the remainder and its low word the quotient of a restoring division by the new
    // word (28 steps). A high word of the product at or above the new word gives a quotient
    // past 28 bits, which saturates, as the whole 49-bit quotient would.
    assign multiplying = steps > FIRST_DIVIDE;
    assign sum   = {1'b0, work[SCALE_BITS-1:GAIN_BITS]} + (work[0] ? {1'b0, gain_word} : '0);
    assign trial = {work[SCALE_BITS-1:GAIN_BITS], work[GAIN_BITS-1]};
    assign fits  = trial >= {1'b0, scaling_word};

    // Step the scaling and flag its end
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            scaling     <= 1'b0;
            scaled_done <= 1'b0;
        end else begin
            scaled_done <= 1'b0;
            if (load) scaling <= 1'b0;
            else if (rescale) scaling <= 1'b1;
            else if (scaling && steps == '0) begin
                scaling     <= 1'b0;
                scaled_done <= 1'b1;
            end
        end
    end

    // Shift the datapath without reset
    // Each start loads the words, the count and the gain before they are read.
    always_ff @(posedge ref_clk) begin
        if (rescale) begin
            scaling_word <= word;
            work         <= {WORD_BITS'(0), gain_value};
            steps        <= LAST_STEP;
        end else if (scaling) begin
            steps <= steps - 1'b1;
            if (multiplying) begin
                work <= {sum, work[GAIN_BITS-1:1]};
            end else begin
                work <= {fits ? WORD_BITS'(trial - {1'b0, scaling_word}) : trial[WORD_BITS-1:0],
                         work[GAIN_BITS-2:0], fits};
            end
            if (steps == FIRST_DIVIDE) overflow <= work[SCALE_BITS-1:GAIN_BITS] >= scaling_word;
        end
    end

    // Take the new word with the result or a load
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)           gain_word <= RESET_WORD;
        else if (load)        gain_word <= word;
        else if (scaled_done) gain_word <= scaling_word;
    end

    assign scaled_gain = overflow ? '1 : work[GAIN_BITS-1:0];

    // Difference the residue across the edge
    // Take the step from the last residue rather than the residue about its mean. Below the
    // loop bandwidth the detector sees the delay error through 1 - H, turned by about 180
    // degrees, so near-integer fractions, whose residue lies there, would learn the wrong sign;
    // the difference weights each tone by 1 - cos, and its sum against 1 - H stays positive.
    // The difference is F, or F - 1 at a wrap, and its mean over a period is zero.
    assign regressor = $signed({1'b0, residue_paired}) - $signed({1'b0, residue_previous});

    // Step by the sign of early
    assign step   = $signed({regressor, 4'd0}) >>> mu;
    assign next   = early_captured ? $signed({2'b00, gain_value}) + (GAIN_BITS + 2)'(step)
                                   : $signed({2'b00, gain_value}) - (GAIN_BITS + 2)'(step);

    // Stop at either end of the code range
    assign pinned = next[GAIN_BITS+1:GAIN_BITS] != 2'b00 || next[GAIN_BITS-1:FRACTION] == 8'd0
                    || next[GAIN_BITS-1:FRACTION] == 8'd255;

    // Judge early over 1024 updates
    assign highs_next = highs + {10'd0, early_captured};
    assign duty_bad   = highs_next < FEWEST_HIGH || highs_next > MOST_HIGH;

    // Capture early and update on the falling edge
    // At lock every edge arrives within 1 ns of the rising reference edge, so the falling edge
    // sees a settled early and the residue of the next edge. The residue is held one more
    // register so that each early meets the residue of its own edge.
    // Leave early without reset: it is loaded every edge and read only at lock. Keep the
    // residues' reset, since the difference takes them from the first edge after release.
    always_ff @(negedge ref_clk) early_captured <= early;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            residue_captured <= '0;
            residue_paired   <= '0;
            residue_previous <= '0;
            gain_value       <= {RESET_GAIN, FRACTION'(0)};
            gain_good        <= {RESET_GAIN, FRACTION'(0)};
            updates          <= '0;
            highs            <= '0;
            cal_fail         <= 1'b0;
        end else begin
            residue_captured <= residue;
            residue_paired   <= residue_captured;
            residue_previous <= residue_paired;

            if (load) begin
                gain_value <= {load_value, FRACTION'(0)};
                gain_good  <= {load_value, FRACTION'(0)};
            end else if (scaled_done) begin
                gain_value <= scaled_gain;
                gain_good  <= scaled_gain;
            end else if (enable && !cal_fail) begin
                updates <= updates + 1'b1;
                highs   <= highs_next;
                if (pinned || (updates == '1 && duty_bad)) begin
                    // Keep the last good gain
                    gain_value <= gain_good;
                    cal_fail   <= 1'b1;
                end else begin
                    gain_value <= next[GAIN_BITS-1:0];
                    if (updates == '1) begin
                        gain_good <= next[GAIN_BITS-1:0];
                        highs     <= '0;
                    end
                end
            end

            // Restart the window while held
            if (!enable || cal_fail || load || scaled_done) begin
                updates <= '0;
                highs   <= '0;
            end
            if (clear) cal_fail <= 1'b0;
        end
    end

    // Round the gain for the code
    assign rounded = {1'b0, gain_value[GAIN_BITS-1:FRACTION]} + {8'd0, gain_value[FRACTION-1]};

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) gain <= RESET_GAIN;
        else        gain <= rounded[8] ? 8'd255 : rounded[7:0];
    end

endmodule
