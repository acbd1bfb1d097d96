// Band search

module band_search #(
    parameter int COUNT_BITS = 12
) (
    input  logic                  ref_clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic [COUNT_BITS-1:0] count,
    output logic [3:0]            band,
    output logic                  done
);

    // Count the last trial as long as the neighbour
    // The nearer of two bands is chosen from both counts, so both are taken over 128 cycles
    // and the choice is good to one count in 128 (0.8%).
    localparam int PRESET_CYCLES = 64;
    localparam int SETTLE_CYCLES = 8;
    localparam int STEP_CYCLES = 32;
    localparam int FINAL_CYCLES = 128;

    typedef enum logic [1:0] {IDLE, PRESET, SETTLE, COUNT} state_t;

    state_t                state;
    logic [7:0]            timer;
    logic [2:0]            step;
    logic [COUNT_BITS-1:0] window_start;
    logic [COUNT_BITS-1:0] edges;
    logic [COUNT_BITS-1:0] target;
    logic [COUNT_BITS-1:0] error;
    logic                  fast;
    logic [3:0]            trial_band;
    logic [COUNT_BITS-1:0] trial_error;
    logic [7:0]            window_cycles;

    // Compare the window with its target
    assign window_cycles = (step >= 3'd3) ? 8'(FINAL_CYCLES) : 8'(STEP_CYCLES);
    assign target = COUNT_BITS'(window_cycles);
    assign edges  = count - window_start;
    assign fast   = edges >= target;
    assign error  = fast ? edges - target : target - edges;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            timer        <= '0;
            step         <= '0;
            window_start <= '0;
            band         <= 4'd8;
            trial_band   <= '0;
            trial_error  <= '0;
            done         <= 1'b0;
        end else begin
            done  <= 1'b0;
            timer <= timer + 1'b1;
            case (state)
                IDLE: ;

                // Preset Vc at the present band
                PRESET: if (timer == 8'(PRESET_CYCLES - 1)) begin
                    band  <= 4'b1000;
                    step  <= '0;
                    timer <= '0;
                    state <= SETTLE;
                end

                SETTLE: if (timer == 8'(SETTLE_CYCLES - 1)) begin
                    window_start <= count;
                    timer        <= '0;
                    state        <= COUNT;
                end

                COUNT: if (timer == window_cycles - 1'b1) begin
                    timer <= '0;
                    state <= SETTLE;
                    step  <= step + 1'b1;
                    if (step < 3'd3) begin
                        // Clear a bit that made the ring too slow
                        band <= (fast ? band : band & ~(4'b1000 >> step)) | (4'b0100 >> step);
                    end else if (step == 3'd3) begin
                        // Cross the target to the neighbour
                        trial_band  <= band;
                        trial_error <= error;
                        if (fast && band == 4'd15) begin
                            state <= IDLE;
                            done  <= 1'b1;
                        end else begin
                            band <= fast ? band + 1'b1 : band - 1'b1;
                        end
                    end else begin
                        // Keep the nearer band
                        if (error >= trial_error) band <= trial_band;
                        state <= IDLE;
                        done  <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase

            // Restart, dropping the done of a search that was cut
            if (start) begin
                timer <= '0;
                done  <= 1'b0;
                state <= PRESET;
            end
        end
    end

endmodule
