// Logic and model scenario bench

`timescale 1ps/1fs

module scenario_bench;

    import model_parameters::*;

    // Reference and bus
    logic        ref_clk = 1'b0, rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;

    // Logic outputs
    logic        en, preset, clk_gate, locked, sampler_zero;
    logic [3:0]  band, model_band;
    logic [5:0]  icp;
    logic [4:0]  div_ctrl, trim;
    logic [7:0]  dtc_code;

    // Model outputs and bench controls
    logic        ref_d, clk_div, early;
    logic        divider_stop = 1'b0;
    real         temperature = 40.0;
    real         shift = 0.0;
    int          band_override = -1;

    assign model_band = band_override >= 0 ? 4'(band_override) : band;

    duffel_clock_logic logic_top (
        .ref_clk(ref_clk), .rst_n(rst_n),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .clk_div(clk_div), .ref_d(ref_d), .early(early),
        .en(en), .preset(preset), .clk_gate(clk_gate), .band(band), .icp(icp),
        .div_ctrl(div_ctrl), .dtc_code(dtc_code), .trim(trim), .sampler_zero(sampler_zero),
        .locked(locked)
    );

    duffel_clock_model model (
        .ref_clk(ref_clk), .dtc_code(dtc_code), .div_ctrl(div_ctrl), .icp(icp), .band(model_band),
        .en(en), .preset(preset), .trim(trim), .sampler_zero(sampler_zero), .temperature(temperature),
        .divider_stop(divider_stop),
        .ref_d(ref_d), .clk_div(clk_div), .early(early)
    );

    // Drive the reference with its shift
    longint cycle = 0;
    real    rise_time = 0.0;

    initial begin
        wait (loaded);
        forever begin
            automatic real next = real'(cycle + 1) / fref + shift;
            #((next - now()) * 1e12);
            ref_clk = 1'b1;
            rise_time = now();
            cycle++;
            #(0.5e12 / fref);
            ref_clk = 1'b0;
        end
    end

    // Trace the logic outputs
    always @(locked)   $display("trace %.12e locked %0d", now(), locked);
    always @(clk_gate) $display("trace %.12e clk_gate %0d", now(), clk_gate);
    always @(preset)   $display("trace %.12e preset %0d", now(), preset);
    always @(en)       $display("trace %.12e en %0d", now(), en);
    always @(band)     $display("trace %.12e band %0d", now(), band);
    always @(icp)      $display("trace %.12e icp %0d", now(), icp);
    always @(sampler_zero) $display("trace %.12e zero %0d", now(), sampler_zero);

    // Print the sampler trim apart, since it follows by a code a window in lock
    always @(trim) $display("trim %.12e %0d", now(), trim);

    // Trace the sticky loss of lock and slip
    always @(logic_top.registers.loss_of_lock) $display("trace %.12e lol %0d", now(), logic_top.registers.loss_of_lock);
    always @(logic_top.registers.slipped)      $display("trace %.12e slip %0d", now(), logic_top.registers.slipped);

    // Count edges for slips, and print the rises asked for
    longint reference_edges = 0, divider_edges = 0, rises_wanted = 0;
    always @(posedge ref_d) reference_edges++;
    always @(posedge clk_div) begin
        divider_edges++;
        if (rises_wanted > 0) begin
            $display("rise %.12e", now());
            rises_wanted--;
        end
    end

    // Keep statistics and records once a cycle
    int     record_file = 0;
    bit     statistics = 0;
    real    largest_skew, vc_low, vc_high;
    longint slips, band_changes, statistic_cycles, edge_difference;
    int     beyond_start;
    logic [3:0] last_band;
    int     last_kicks = 0;
    real    last_phase = 0.0, last_rise = 0.0;

    always @(negedge ref_clk) begin
        automatic real vc = model.filter.vc_at(now());
        automatic real phase = model.vco.phase_at(rise_time);
        automatic real frequency = (rise_time > last_rise) ? (phase - last_phase) / (rise_time - last_rise) : 0.0;
        automatic bit paired = model.kicks != last_kicks;
        last_kicks = model.kicks;
        if (record_file != 0)
            $fwrite(record_file, "%0d %.12e %.6e %.9e %.9f %.6f %0d %0d %0d %0d\n", cycle, rise_time,
                    paired ? model.skew : 0.0 / 0.0, frequency, phase, vc, model_band, locked, early, dtc_code);
        if (statistics) begin
            automatic real magnitude = model.skew < 0.0 ? -model.skew : model.skew;
            if (paired && magnitude > largest_skew) largest_skew = magnitude;
            if (vc < vc_low) vc_low = vc;
            if (vc > vc_high) vc_high = vc;
            if (divider_edges - reference_edges != edge_difference) begin
                slips++;
                $display("slip %.12e %0d", now(), divider_edges - reference_edges - edge_difference);
            end
            edge_difference = divider_edges - reference_edges;
            if (model_band != last_band) band_changes++;
            last_band = model_band;
            statistic_cycles++;
        end
        last_phase = phase;
        last_rise = rise_time;
    end

    // Move on by reference cycles
    task automatic cycles(longint count);
        repeat (count) @(posedge ref_clk);
    endtask

    // Access a register
    task automatic bus_write(int address, longint value);
        @(posedge ref_clk);
        psel <= 1'b1;
        pwrite <= 1'b1;
        paddr <= 8'(address);
        pwdata <= 32'(value);
        @(posedge ref_clk);
        penable <= 1'b1;
        @(posedge ref_clk);
        while (!pready) @(posedge ref_clk);
        psel <= 1'b0;
        penable <= 1'b0;
        pwrite <= 1'b0;
        $display("write %0d %0d %.12e", address, value, now());
    endtask

    task automatic bus_read(int address);
        @(posedge ref_clk);
        psel <= 1'b1;
        pwrite <= 1'b0;
        paddr <= 8'(address);
        @(posedge ref_clk);
        penable <= 1'b1;
        @(negedge ref_clk);
        while (!pready) @(negedge ref_clk);
        $display("read %0d %0d %0d %.12e", address, prdata, pslverr, now());
        @(posedge ref_clk);
        psel <= 1'b0;
        penable <= 1'b0;
    endtask

    // Wait for an output level
    task automatic wait_level(string name, int level, longint limit);
        longint count = 0;
        while (count < limit) begin
            logic value;
            case (name)
                "locked":   value = locked;
                "clk_gate": value = clk_gate;
                "preset":   value = preset;
                "en":       value = en;
                "zero":     value = sampler_zero;
                default:    fail($sformatf("wait_level: unknown output %s", name));
            endcase
            if (value == 1'(level)) break;
            @(posedge ref_clk);
            count++;
        end
        if (count < limit) $display("until %s %0d %.12e", name, level, now());
        else               $display("timeout %s %0d %.12e", name, level, now());
    endtask

    // Wait for clk_div rises
    task automatic wait_rises(longint count, longint limit);
        longint waited = 0;
        rises_wanted = count;
        while (rises_wanted > 0 && waited < limit) begin
            @(posedge ref_clk);
            waited++;
        end
        if (rises_wanted == 0) $display("until clk_div %0d %.12e", count, now());
        else                   $display("timeout clk_div %0d %.12e", count, now());
        rises_wanted = 0;
    endtask

    // Ramp the temperature once a cycle
    task automatic ramp(real target, longint count);
        real start = temperature;
        for (longint i = 1; i <= count; i++) begin
            @(posedge ref_clk);
            temperature = start + (target - start) * real'(i) / real'(count);
        end
    endtask

    // Start and stop the statistics
    task automatic statistics_start();
        statistics = 1;
        largest_skew = 0.0;
        vc_low = vdd;
        vc_high = 0.0;
        slips = 0;
        band_changes = 0;
        statistic_cycles = 0;
        edge_difference = divider_edges - reference_edges;
        last_band = model_band;
        beyond_start = model.beyond_table;
    endtask

    task automatic statistics_stop();
        statistics = 0;
        $display("statistics %0d %.6e %0d %0d %.6f %.6f %0d %.12e", statistic_cycles, largest_skew, slips,
                 band_changes, vc_low, vc_high, model.beyond_table - beyond_start, now());
    endtask

    // Print the logic outputs
    task automatic pins();
        $display("pins %.12e %0d %0d %0d %0d %0d %0d %0d %0d %0d", now(), en, preset, clk_gate, locked, band,
                 icp, div_ctrl, dtc_code, trim);
    endtask

    // Run the script
    initial begin
        string parameter_path, script_path, line, command, text;
        int    script, count;
        real   a, b;
        if (!$value$plusargs("params=%s", parameter_path)) fail("no +params");
        if (!$value$plusargs("script=%s", script_path)) fail("no +script");
        load(parameter_path);
        loaded = 1;
        script = $fopen(script_path, "r");
        if (script == 0) fail($sformatf("cannot open script %s", script_path));
        while ($fgets(line, script)) begin
            count = $sscanf(line, "%s", command);
            if (count < 1 || command.substr(0, 0) == "#") continue;
            case (command)
                "reset": begin
                    count = $sscanf(line, "%s %f", command, a);
                    if (count != 2) fail($sformatf("garbled command: %s", line));
                    rst_n = 1'b0;
                    cycles(longint'(a));
                    pins();
                    @(negedge ref_clk);
                    rst_n = 1'b1;
                    $display("reset %.12e", now());
                end
                "write": begin
                    count = $sscanf(line, "%s %f %f", command, a, b);
                    if (count != 3) fail($sformatf("garbled command: %s", line));
                    bus_write(int'(a), longint'(b));
                end
                "read": begin
                    count = $sscanf(line, "%s %f", command, a);
                    if (count != 2) fail($sformatf("garbled command: %s", line));
                    bus_read(int'(a));
                end
                "run": begin
                    count = $sscanf(line, "%s %f", command, a);
                    if (count != 2) fail($sformatf("garbled command: %s", line));
                    cycles(longint'(a));
                end
                "until": begin
                    count = $sscanf(line, "%s %s %f %f", command, text, a, b);
                    if (count != 4) fail($sformatf("garbled command: %s", line));
                    wait_level(text, int'(a), longint'(b));
                end
                "rises": begin
                    count = $sscanf(line, "%s %f %f", command, a, b);
                    if (count != 3) fail($sformatf("garbled command: %s", line));
                    wait_rises(longint'(a), longint'(b));
                end
                "temperature": begin
                    count = $sscanf(line, "%s %s", command, text);
                    if (count != 2) fail($sformatf("garbled command: %s", line));
                    if (text == "corner") temperature = corner_temperature;
                    else if ($sscanf(text, "%f", a) == 1) begin
                        need_temperature(a);
                        temperature = a;
                    end
                    else fail($sformatf("garbled command: %s", line));
                end
                "ramp": begin
                    count = $sscanf(line, "%s %f %f", command, a, b);
                    if (count != 3) fail($sformatf("garbled command: %s", line));
                    need_temperature(a);
                    ramp(a, longint'(b));
                end
                "shift": begin
                    count = $sscanf(line, "%s %f", command, a);
                    if (count != 2) fail($sformatf("garbled command: %s", line));
                    shift += a;
                end
                "band": begin
                    count = $sscanf(line, "%s %f", command, a);
                    if (count != 2) fail($sformatf("garbled command: %s", line));
                    need_band(int'(a));
                    band_override = int'(a);
                end
                "stop": begin
                    count = $sscanf(line, "%s %f", command, a);
                    if (count != 2) fail($sformatf("garbled command: %s", line));
                    divider_stop = a != 0.0;
                end
                "edges": begin
                    count = $sscanf(line, "%s %f", command, a);
                    if (count != 2) fail($sformatf("garbled command: %s", line));
                    model.divider.jumps += int'(a);
                end
                "kick": begin
                    count = $sscanf(line, "%s %f", command, a);
                    if (count != 2) fail($sformatf("garbled command: %s", line));
                    model.filter.inject(a);
                end
                "hold": begin
                    count = $sscanf(line, "%s %f", command, a);
                    if (count != 2) fail($sformatf("garbled command: %s", line));
                    model.filter.hold(a);
                end
                "record": begin
                    count = $sscanf(line, "%s %s", command, text);
                    if (count != 2) fail($sformatf("garbled command: %s", line));
                    if (record_file != 0) $fclose(record_file);
                    record_file = 0;
                    if (text != "off") begin
                        record_file = $fopen(text, "w");
                        if (record_file == 0) fail($sformatf("cannot write %s", text));
                    end
                end
                "statistics": begin
                    count = $sscanf(line, "%s %s", command, text);
                    if (count != 2) fail($sformatf("garbled command: %s", line));
                    if (text == "on") statistics_start();
                    else statistics_stop();
                end
                "probe": begin
                    automatic real t = now();
                    $display("probe %.12e %.12e %.15e %.15e %.12e %.6f", t, model.filter.vc_at(t),
                             model.vco.phase_at(t), model.vco.frequency_at(t),
                             1.0 / model.vco.frequency_at(t) / model.dtc.step(), temperature);
                end
                "pins": pins();
                "finish": break;
                default: fail($sformatf("unknown command %s", command));
            endcase
        end
        if (record_file != 0) $fclose(record_file);
        $display("done %.12e", now());
        $finish;
    end

endmodule
