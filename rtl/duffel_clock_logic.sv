// Clock generator logic

module duffel_clock_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel, penable, pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready, pslverr,
    input  logic        clk_div,
    input  logic        ref_d,
    input  logic        early,
    output logic        en, preset, clk_gate,
    output logic [3:0]  band,
    output logic [5:0]  icp,
    output logic [4:0]  div_ctrl,
    output logic [7:0]  dtc_code,
    output logic [4:0]  trim,
    output logic        sampler_zero,
    output logic        locked
);

    localparam int COUNT_BITS = 12;

    // Start at 4.05 GHz
    localparam logic [4:0]  RESET_N = 5'd16;
    localparam logic [15:0] RESET_F = 16'd13107;
    localparam logic [7:0]  RESET_GAIN = 8'd124;

    logic                  rst_ref_n;
    logic                  rst_div_n;
    logic                  rst_accumulator_n;
    logic                  enable;
    logic                  hop;
    logic                  lms_enable;
    logic [4:0]            n_word;
    logic [15:0]           f_word;
    logic [7:0]            icp_k;
    logic [5:0]            icp_override;
    logic                  override;
    logic                  gain_load;
    logic [7:0]            gain_load_value;
    logic [3:0]            mu;
    logic [7:0]            kband;
    logic                  busy;
    logic                  hold;
    logic                  search_start;
    logic                  search_done;
    logic                  lock_restart;
    logic                  in_lock;
    logic                  slip;
    logic                  give_up;
    logic                  cal_clear;
    logic                  cal_fail;
    logic                  lol_set;
    logic                  slip_set;
    logic                  search_fail;
    logic [4:0]            n_active;
    logic [15:0]           f_active;
    logic [COUNT_BITS-1:0] count;
    logic [7:0]            gain;
    logic [15:0]           residue;
    logic                  null_start;
    logic                  null_resume;
    logic                  null_run;
    logic                  nulled;
    logic                  en_before;
    logic                  zero_start;
    logic                  zeroed;
    logic [5:0]            zero_code;
    logic signed [5:0]     offset;
    logic                  offset_valid;
    logic                  monitor_enable;
    logic                  monitor_restart;
    logic [3:0]            monitor_width;
    logic [7:0]            monitor_tolerance;
    logic [15:0]           monitor_edges;
    logic                  monitor_low;
    logic                  monitor_high;
    logic                  monitor_valid;

    // Synchronise the resets
    reset_sync reference_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));
    reset_sync divided_reset (.clk(clk_div), .rst_n(rst_n), .rst_sync_n(rst_div_n));
    reset_sync accumulator_reset (.clk(clk_div), .rst_n(rst_n && !hold), .rst_sync_n(rst_accumulator_n));

    regs #(.RESET_N(RESET_N), .RESET_F(RESET_F), .RESET_GAIN(RESET_GAIN)) registers (
        .ref_clk, .rst_n(rst_ref_n), .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .pslverr, .locked, .lol_set, .slip_set, .cal_fail, .search_fail, .busy, .band, .gain, .enable,
        .hop, .lms_enable, .n_word, .f_word, .icp_k, .icp_override, .override, .gain_load,
        .gain_value(gain_load_value), .mu, .kband, .trim, .offset, .offset_valid, .monitor_edges,
        .monitor_low, .monitor_high, .monitor_valid, .monitor_enable, .monitor_restart, .monitor_width,
        .monitor_tolerance, .zeroed, .zero_code
    );

    sequencer #(.RESET_N(RESET_N), .RESET_F(RESET_F)) control (
        .ref_clk, .rst_n(rst_ref_n), .enable, .hop, .n_word, .f_word, .search_done, .in_lock,
        .slip, .give_up, .nulled, .en, .preset, .clk_gate, .locked, .busy, .hold, .search_start,
        .lock_restart, .cal_clear, .null_start, .null_resume, .null_run, .lol_set,
        .slip_set, .search_fail, .n_active, .f_active
    );

    // Count divided edges for search, lock and the monitor
    edge_counter #(.WIDTH(COUNT_BITS)) counter (
        .clk_div, .rst_div_n, .ref_clk, .rst_n(rst_ref_n), .count
    );

    band_search #(.COUNT_BITS(COUNT_BITS)) search (
        .ref_clk, .rst_n(rst_ref_n), .start(search_start), .count, .band, .done(search_done)
    );

    lock_detect #(.COUNT_BITS(COUNT_BITS)) lock (
        .ref_clk, .rst_n(rst_ref_n), .clk_div, .rst_div_n, .restart(lock_restart), .count,
        .in_lock, .slip, .give_up
    );

    frequency_monitor #(.COUNT_BITS(COUNT_BITS)) monitor (
        .ref_clk, .rst_n(rst_ref_n), .enable(monitor_enable), .restart(monitor_restart), .width(monitor_width),
        .tolerance(monitor_tolerance), .count, .edges(monitor_edges), .low(monitor_low), .high(monitor_high),
        .valid(monitor_valid)
    );

    pump_law pump (
        .ref_clk, .rst_n(rst_ref_n), .icp_k, .n_word(n_active), .kband, .override, .icp_override,
        .icp
    );

    // Centre the sampler on the lock point
    // Keep the monitor following while LMS learns. A trim frozen at the null's code can sit up
    // to a step off the lock point, so once G is close a noiseless early stays constant, which
    // stalls LMS and trips its duty check. One code a 64-cycle window keeps early high about
    // half the time, and a dither that slow does not follow the residue pattern.
    offset_monitor offset_null (
        .ref_clk, .rst_n(rst_ref_n), .zero_start, .restart(null_start), .resume(null_resume),
        .enable(null_run), .early, .trim, .nulled, .zeroing(sampler_zero), .zeroed, .zero_code, .offset,
        .valid(offset_valid)
    );

    // Zero the sampler at each start
    // Start as en rises, in the bias wait; the zero's 13 windows (845 cycles) end before the
    // first lock, and no hop passes through OFF, so a hop pays nothing.
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) en_before <= 1'b0;
        else            en_before <= en;
    end
    assign zero_start = en && !en_before;

    // Learn the DTC gain while locked on a fraction
    // Hold the update while the sampler is zeroed: its early then says nothing of the loop.
    dtc_gain #(.RESET_GAIN(RESET_GAIN), .RESET_WORD({RESET_N, RESET_F})) calibration (
        .ref_clk, .rst_n(rst_ref_n), .load(gain_load), .load_value(gain_load_value),
        .word({n_active, f_active}), .clear(cal_clear),
        .enable(locked && lms_enable && f_active != '0 && !sampler_zero), .mu, .early, .residue, .gain,
        .cal_fail
    );

    // Accumulate and code the delay
    modulator modulation (
        .clk_div, .ref_d, .rst_n(rst_accumulator_n), .integer_word(n_active),
        .fraction_word(f_active), .gain, .div_ctrl, .dtc_code, .residue
    );

endmodule
