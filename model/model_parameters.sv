// Block parameters of the model

`timescale 1ps/1fs

package model_parameters;

    // Single figures
    real vdd, corner_temperature, fref, icp_step, sampler_offset, sampler_trim_step, divider_delay;
    real r1, c1, c2;

    // Tuning table, indexed by temperature, band and point
    real ring_temperatures[$];
    real ring_vc[int][int][$];
    real ring_frequency[int][int][$];

    // Charge table at code 18, indexed by temperature, Vc and point; every temperature holds every Vc
    real pump_temperatures[$];
    real pump_vc[$];
    real pump_skew[int][int][$];
    real pump_charge[int][int][$];

    // Pump current at code 18 against Vc, indexed by temperature and point: source into Vc, sink out of it
    real current_temperatures[$];
    real current_vc[int][$];
    real current_source[int][$];
    real current_sink[int][$];

    // Bias midpoint, indexed by temperature
    real vmid_temperatures[$];
    real vmid_value[$];

    // Delay table, indexed by temperature and point
    real dtc_temperatures[$];
    real dtc_code[int][$];
    real dtc_delay[int][$];

    localparam real WINDOW_LOW = 0.25;
    localparam real WINDOW_HIGH = 0.45;
    localparam int PUMP_TABLE_CODE = 18;
    localparam int LEAST_CURRENT_POINTS = 5;
    localparam real RAIL_TOLERANCE = 1e-3;

    // Scope of the file: a step-scope file holds one band at the corner temperature
    bit step_scope = 0;
    int step_band = -1;

    int seen[string];
    bit loaded = 0;

    // Read the time in seconds
    // Copy $realtime to a variable first: Verilator truncates it to whole time units when it
    // is scaled in the same expression.
    function automatic real now();
        real time_ps;
        time_ps = $realtime;
        return time_ps * 1e-12;
    endfunction

    function automatic void fail(string message);
        $display("MODEL ERROR: %s", message);
        $fatal(1, "%s", message);
    endfunction

    // Find or add a key
    function automatic int key_index(ref real keys[$], input real key);
        foreach (keys[i]) if (keys[i] == key) return i;
        keys.push_back(key);
        return keys.size() - 1;
    endfunction

    // Find where a point goes in x order
    function automatic int position(real xs[$], real x, string what);
        int place = xs.size();
        foreach (xs[i]) begin
            if (xs[i] == x) fail($sformatf("%s: point %g given twice", what, x));
            if (xs[i] > x && place == xs.size()) place = i;
        end
        return place;
    endfunction

    // Interpolate the tables, straight beyond their ends
    function automatic real ring_point(int t, int band, real vc);
        int last = ring_vc[t][band].size() - 1;
        int i = 0;
        while (i < last - 1 && vc > ring_vc[t][band][i+1]) i++;
        return ring_frequency[t][band][i] + (ring_frequency[t][band][i+1] - ring_frequency[t][band][i])
               * (vc - ring_vc[t][band][i]) / (ring_vc[t][band][i+1] - ring_vc[t][band][i]);
    endfunction

    function automatic real pump_point(int t, int v, real skew);
        int last = pump_skew[t][v].size() - 1;
        int i = 0;
        while (i < last - 1 && skew > pump_skew[t][v][i+1]) i++;
        return pump_charge[t][v][i] + (pump_charge[t][v][i+1] - pump_charge[t][v][i])
               * (skew - pump_skew[t][v][i]) / (pump_skew[t][v][i+1] - pump_skew[t][v][i]);
    endfunction

    // Interpolate a pump current table in Vc, held at its ends
    // Take a pump's current at its own rail as at most zero: a source cannot lift Vc past the
    // supply, nor a sink pull it below ground, and the measured residue there is a few nA.
    function automatic real current_point(int t, real vc, bit source);
        int last = current_vc[t].size() - 1;
        int i = 0;
        real low, high;
        if (vc < current_vc[t][0]) vc = current_vc[t][0];
        if (vc > current_vc[t][last]) vc = current_vc[t][last];
        while (i < last - 1 && vc > current_vc[t][i+1]) i++;
        low = source ? current_source[t][i] : current_sink[t][i];
        high = source ? current_source[t][i+1] : current_sink[t][i+1];
        if (source && i + 1 == last && high > 0.0) high = 0.0;
        if (!source && i == 0 && low > 0.0) low = 0.0;
        return low + (high - low) * (vc - current_vc[t][i]) / (current_vc[t][i+1] - current_vc[t][i]);
    endfunction

    // Halve the search, since a measured DTC table may hold all 256 codes
    function automatic real dtc_point(int t, real code);
        int i = 0, j = dtc_code[t].size() - 1;
        while (j - i > 1) begin
            int middle = (i + j) / 2;
            if (code > dtc_code[t][middle]) i = middle;
            else j = middle;
        end
        return dtc_delay[t][i] + (dtc_delay[t][i+1] - dtc_delay[t][i])
               * (code - dtc_code[t][i]) / (dtc_code[t][i+1] - dtc_code[t][i]);
    endfunction

    // Bracket a temperature
    function automatic void bracket(const ref real temperatures[$], input real temperature,
                                    output int low, output int high, output real weight,
                                    input string what);
        real coolest = temperatures[0], hottest = temperatures[0];
        low = 0;
        high = 0;
        foreach (temperatures[i]) begin
            if (temperatures[i] < coolest) begin coolest = temperatures[i]; end
            if (temperatures[i] > hottest) begin hottest = temperatures[i]; end
        end
        if (temperature < coolest - 1e-9 || temperature > hottest + 1e-9)
            fail($sformatf("%s table has no temperature near %g C", what, temperature));
        foreach (temperatures[i]) begin
            if (temperatures[i] <= temperature && (temperatures[low] > temperature || temperatures[i] > temperatures[low])) low = i;
            if (temperatures[i] >= temperature && (temperatures[high] < temperature || temperatures[i] < temperatures[high])) high = i;
        end
        weight = (low == high) ? 0.0
               : (temperature - temperatures[low]) / (temperatures[high] - temperatures[low]);
    endfunction

    // Interpolate vmid in temperature
    function automatic real vmid_at(real temperature);
        int low, high;
        real weight;
        need_temperature(temperature);
        bracket(vmid_temperatures, temperature, low, high, weight, "vmid");
        return (1.0 - weight) * vmid_value[low] + weight * vmid_value[high];
    endfunction

    // Clamp Vc to the charge table's span of Vc
    function automatic real table_vc(real vc);
        real lowest = pump_vc[0], highest = pump_vc[0];
        foreach (pump_vc[v]) begin
            if (pump_vc[v] < lowest) lowest = pump_vc[v];
            if (pump_vc[v] > highest) highest = pump_vc[v];
        end
        return vc < lowest ? lowest : (vc > highest ? highest : vc);
    endfunction

    // Interpolate the pump current in temperature
    function automatic real pump_current_at(real temperature, real vc, bit source);
        int low, high;
        real weight;
        need_temperature(temperature);
        bracket(current_temperatures, temperature, low, high, weight, "pump current");
        return (1.0 - weight) * current_point(low, vc, source) + weight * current_point(high, vc, source);
    endfunction

    // Find the steepest slope of the current tables in A/V
    function automatic real current_slope();
        real steepest = 0.0;
        foreach (current_vc[t]) for (int i = 0; i + 1 < current_vc[t].size(); i++)
            for (int side = 0; side < 2; side++) begin
                real slope = (current_point(t, current_vc[t][i+1], side == 1) - current_point(t, current_vc[t][i], side == 1))
                             / (current_vc[t][i+1] - current_vc[t][i]);
                if (slope < 0.0) slope = -slope;
                if (slope > steepest) steepest = slope;
            end
        return steepest;
    endfunction

    // Count the fields of a line
    function automatic int field_count(string line);
        int count = 0;
        bit in_field = 0;
        for (int i = 0; i < line.len(); i++) begin
            bit blank = line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r";
            if (!blank && !in_field) count++;
            in_field = !blank;
        end
        return count;
    endfunction

    // Read one single figure
    function automatic void single(string name, bit complete, real value, ref real target);
        if (!complete) fail($sformatf("record %s needs one value", name));
        if (seen.exists(name)) fail($sformatf("record %s given twice", name));
        seen[name] = 1;
        target = value;
    endfunction

    // Find a temperature
    function automatic bit has_temperature(const ref real temperatures[$], input real temperature);
        foreach (temperatures[i]) if (temperatures[i] == temperature) return 1;
        return 0;
    endfunction

    // Check a step-scope file's one band and one temperature
    function automatic void check_step_scope();
        if (ring_temperatures.size() != 1 || ring_temperatures[0] != corner_temperature)
            fail($sformatf("a step-scope file holds the ring table at the corner temperature %g C only",
                           corner_temperature));
        if (dtc_temperatures.size() != 1 || dtc_temperatures[0] != corner_temperature)
            fail($sformatf("a step-scope file holds the dtc table at the corner temperature %g C only",
                           corner_temperature));
        if (pump_temperatures.size() != 1 || pump_temperatures[0] != corner_temperature)
            fail($sformatf("a step-scope file holds the pump table at the corner temperature %g C only",
                           corner_temperature));
        if (current_temperatures.size() != 1 || current_temperatures[0] != corner_temperature)
            fail($sformatf("a step-scope file holds the pump current at the corner temperature %g C only",
                           corner_temperature));
        if (vmid_temperatures.size() != 1 || vmid_temperatures[0] != corner_temperature)
            fail($sformatf("a step-scope file holds vmid at the corner temperature %g C only",
                           corner_temperature));
        if (ring_vc[0].num() != 1) fail("a step-scope file holds the ring table of one band only");
        void'(ring_vc[0].first(step_band));
    endfunction

    // Refuse what a step-scope file does not hold
    function automatic void need_band(int band);
        if (step_scope && band != step_band)
            fail($sformatf("the step-scope parameter file holds band %0d only, not band %0d", step_band, band));
    endfunction

    function automatic void need_temperature(real temperature);
        if (step_scope && temperature != corner_temperature)
            fail($sformatf("the step-scope parameter file holds %g C only, not %g C", corner_temperature,
                           temperature));
    endfunction

    function automatic void check_tables();
        string required[] = '{"vdd", "temp", "fref", "icp_step", "filter", "vmid",
                              "sampler_offset", "sampler_trim_step", "divider_delay", "ring", "pump",
                              "pump_current", "dtc"};
        foreach (required[i]) if (!seen.exists(required[i])) fail($sformatf("record %s missing", required[i]));

        // Check the tuning table
        if (step_scope) check_step_scope();
        foreach (ring_temperatures[t]) begin
            for (int band = 0; band < 16; band++) begin
                if (step_scope && band != step_band) continue;
                if (!ring_vc[t].exists(band) || ring_vc[t][band].size() < 5)
                    fail($sformatf("ring table at %g C has fewer than 5 points on band %0d",
                                   ring_temperatures[t], band));
                if (ring_vc[t][band][0] > WINDOW_LOW + 1e-9 || ring_vc[t][band][$] < WINDOW_HIGH - 1e-9)
                    fail($sformatf("ring table at %g C, band %0d does not span the Vc window",
                                   ring_temperatures[t], band));
                foreach (ring_frequency[t][band][i])
                    if (!(ring_frequency[t][band][i] > 0.0))
                        fail($sformatf("ring table at %g C, band %0d has a frequency that is not positive",
                                       ring_temperatures[t], band));
            end
        end
        if (!step_scope && (!has_temperature(ring_temperatures, 40.0) || !has_temperature(ring_temperatures, 105.0)
                            || !has_temperature(ring_temperatures, corner_temperature)))
            fail("ring table needs 40 C, 105 C and the corner temperature");

        // Check the charge table
        foreach (pump_temperatures[t]) foreach (pump_vc[v]) begin
            int near_zero = 0;
            real gain;
            if (!pump_skew[t].exists(v))
                fail($sformatf("pump table at %g C has no Vc %g V", pump_temperatures[t], pump_vc[v]));
            foreach (pump_skew[t][v][i])
                if (pump_skew[t][v][i] >= -20.5e-12 && pump_skew[t][v][i] <= 20.5e-12) near_zero++;
            if (near_zero < 9)
                fail($sformatf("pump table at %g C, Vc %g V has %0d skews within +-20 ps, needs 9",
                               pump_temperatures[t], pump_vc[v], near_zero));
            if (pump_skew[t][v][0] > -99.9e-12 || pump_skew[t][v][$] < 99.9e-12)
                fail($sformatf("pump table at %g C, Vc %g V does not cover +-100 ps", pump_temperatures[t], pump_vc[v]));

            // Check the gain against the current step
            // A table whose charge does not fall by about 18 steps of current per second of skew
            // has the wrong sign or unit.
            gain = -(pump_point(t, v, 20e-12) - pump_point(t, v, -20e-12)) / 40e-12 / (PUMP_TABLE_CODE * icp_step);
            if (!(gain > 0.5 && gain < 2.0))
                fail($sformatf("pump table at %g C, Vc %g V has %g times the current of icp_step",
                               pump_temperatures[t], pump_vc[v], gain));
        end
        if (!step_scope && (!has_temperature(pump_temperatures, 40.0) || !has_temperature(pump_temperatures, 105.0)
                            || !has_temperature(pump_temperatures, corner_temperature)))
            fail("pump table needs 40 C, 105 C and the corner temperature");

        // Check the current tables
        // Compare each with the current step at the charge table's Vc, which catches a wrong unit or
        // a sink given with the source's sign.
        if (!step_scope && (!has_temperature(current_temperatures, 40.0) || !has_temperature(current_temperatures, 105.0)
                            || !has_temperature(current_temperatures, corner_temperature)))
            fail("pump current table needs 40 C, 105 C and the corner temperature");
        foreach (current_temperatures[t]) begin
            int last = current_vc[t].size() - 1;
            if (last + 1 < LEAST_CURRENT_POINTS)
                fail($sformatf("pump current table at %g C has fewer than %0d points", current_temperatures[t],
                               LEAST_CURRENT_POINTS));
            if (current_vc[t][0] < -RAIL_TOLERANCE || current_vc[t][0] > RAIL_TOLERANCE
                || current_vc[t][last] < vdd - RAIL_TOLERANCE || current_vc[t][last] > vdd + RAIL_TOLERANCE)
                fail($sformatf("pump current table at %g C does not run from 0 V to vdd", current_temperatures[t]));
            foreach (current_vc[t][i])
                if (!(current_source[t][i] == current_source[t][i] && current_sink[t][i] == current_sink[t][i]
                      && current_source[t][i] < 1e-3 && current_source[t][i] > -1e-3
                      && current_sink[t][i] < 1e-3 && current_sink[t][i] > -1e-3))
                    fail($sformatf("pump current table at %g C holds a current that is not a few uA",
                                   current_temperatures[t]));
            foreach (pump_vc[v]) for (int side = 0; side < 2; side++) begin
                real gain = current_point(t, pump_vc[v], side == 1) / (PUMP_TABLE_CODE * icp_step);
                string name;
                if (side == 1) name = "source";
                else name = "sink";
                if (!(gain > 0.5 && gain < 2.0))
                    fail($sformatf("pump current table at %g C has %g times the current of icp_step in its %s at Vc %g V",
                                   current_temperatures[t], gain, name, pump_vc[v]));
            end
        end
        if (!step_scope && (!has_temperature(vmid_temperatures, 40.0) || !has_temperature(vmid_temperatures, 105.0)
                            || !has_temperature(vmid_temperatures, corner_temperature)))
            fail("vmid needs 40 C, 105 C and the corner temperature");

        // Check the delay table
        if (!step_scope && (!has_temperature(dtc_temperatures, 40.0) || !has_temperature(dtc_temperatures, 105.0)
                            || !has_temperature(dtc_temperatures, corner_temperature)))
            fail("dtc table needs 40 C, 105 C and the corner temperature");
        foreach (dtc_temperatures[t])
            if (dtc_code[t][0] != 0.0 || dtc_code[t][$] != 255.0)
                fail($sformatf("dtc table at %g C does not reach codes 0 and 255", dtc_temperatures[t]));

        if (!(r1 > 0.0 && c1 > 0.0 && c2 > 0.0)) fail("filter values must be positive");
        if (!(fref > 0.0 && vdd > 0.0 && icp_step > 0.0)) fail("fref, vdd and icp_step must be positive");
        foreach (vmid_value[i])
            if (!(vmid_value[i] > 0.0 && vmid_value[i] < vdd))
                fail($sformatf("vmid at %g C must lie between the rails", vmid_temperatures[i]));
        if (!(sampler_trim_step > 0.0)) fail("sampler_trim_step must be positive");
    endfunction

    // Read the parameter file
    function automatic void load(string path);
        int file = $fopen(path, "r");
        string line, name, text;
        real a, b, c, d;
        int count, fields, place, number = 0;
        if (file == 0) fail($sformatf("cannot open parameter file %s", path));
        while ($fgets(line, file)) begin
            number++;
            count = $sscanf(line, "%s", name);
            if (count < 1 || name.substr(0, 0) == "#") continue;
            fields = field_count(line);
            case (name)
                "vdd":            begin count = $sscanf(line, "%s %f", name, a); single(name, count == 2 && fields == 2, a, vdd); end
                "temp":           begin count = $sscanf(line, "%s %f", name, a); single(name, count == 2 && fields == 2, a, corner_temperature); end
                "fref":           begin count = $sscanf(line, "%s %f", name, a); single(name, count == 2 && fields == 2, a, fref); end
                "icp_step":       begin count = $sscanf(line, "%s %f", name, a); single(name, count == 2 && fields == 2, a, icp_step); end
                "sampler_offset": begin count = $sscanf(line, "%s %f", name, a); single(name, count == 2 && fields == 2, a, sampler_offset); end
                "sampler_trim_step": begin count = $sscanf(line, "%s %f", name, a); single(name, count == 2 && fields == 2, a, sampler_trim_step); end
                "divider_delay":  begin count = $sscanf(line, "%s %f", name, a); single(name, count == 2 && fields == 2, a, divider_delay); end
                "scope": begin
                    count = $sscanf(line, "%s %s", name, text);
                    if (count != 2 || fields != 2 || text != "step") fail($sformatf("line %0d: scope must be step", number));
                    if (seen.exists(name)) fail("record scope given twice");
                    seen[name] = 1;
                    step_scope = 1;
                end
                "filter": begin
                    count = $sscanf(line, "%s %f %f %f", name, a, b, c);
                    if (count != 4 || fields != 4) fail($sformatf("line %0d: filter needs R1 C1 C2", number));
                    if (seen.exists(name)) fail("record filter given twice");
                    seen[name] = 1;
                    r1 = a;
                    c1 = b;
                    c2 = c;
                end
                "ring": begin
                    int t, band;
                    count = $sscanf(line, "%s %f %f %f %f", name, a, b, c, d);
                    if (count != 5 || fields != 5) fail($sformatf("line %0d: ring needs temperature band vc frequency", number));
                    band = int'(b);
                    if (band < 0 || band > 15 || real'(band) != b) fail($sformatf("line %0d: band %g", number, b));
                    seen[name] = 1;
                    t = key_index(ring_temperatures, a);
                    place = position(ring_vc[t][band], c, $sformatf("ring %g C band %0d", a, band));
                    ring_vc[t][band].insert(place, c);
                    ring_frequency[t][band].insert(place, d);
                end
                "vmid": begin
                    count = $sscanf(line, "%s %f %f", name, a, b);
                    if (count != 3 || fields != 3) fail($sformatf("line %0d: vmid needs temperature value", number));
                    if (has_temperature(vmid_temperatures, a)) fail($sformatf("line %0d: vmid at %g C given twice", number, a));
                    seen[name] = 1;
                    vmid_temperatures.push_back(a);
                    vmid_value.push_back(b);
                end
                "pump": begin
                    int t, v;
                    count = $sscanf(line, "%s %f %f %f %f", name, a, b, c, d);
                    if (count != 5 || fields != 5) fail($sformatf("line %0d: pump needs temperature vc skew charge", number));
                    seen[name] = 1;
                    t = key_index(pump_temperatures, a);
                    v = key_index(pump_vc, b);
                    place = position(pump_skew[t][v], c, $sformatf("pump at %g C, %g V", a, b));
                    pump_skew[t][v].insert(place, c);
                    pump_charge[t][v].insert(place, d);
                end
                "pump_current": begin
                    int t;
                    count = $sscanf(line, "%s %f %f %f %f", name, a, b, c, d);
                    if (count != 5 || fields != 5)
                        fail($sformatf("line %0d: pump_current needs temperature vc source sink", number));
                    seen[name] = 1;
                    t = key_index(current_temperatures, a);
                    place = position(current_vc[t], b, $sformatf("pump current at %g C", a));
                    current_vc[t].insert(place, b);
                    current_source[t].insert(place, c);
                    current_sink[t].insert(place, d);
                end
                "dtc": begin
                    int t;
                    count = $sscanf(line, "%s %f %f %f", name, a, b, c);
                    if (count != 4 || fields != 4) fail($sformatf("line %0d: dtc needs temperature code delay", number));
                    if (b < 0.0 || b > 255.0 || real'(int'(b)) != b) fail($sformatf("line %0d: code %g", number, b));
                    seen[name] = 1;
                    t = key_index(dtc_temperatures, a);
                    place = position(dtc_code[t], b, $sformatf("dtc %g C", a));
                    dtc_code[t].insert(place, b);
                    dtc_delay[t].insert(place, c);
                end
                default: fail($sformatf("line %0d: unknown record %s", number, name));
            endcase
        end
        $fclose(file);
        check_tables();
        $display("parameters: %0d lines from %s", number, path);
    endfunction

endpackage
