`timescale 1ns / 1ps

module mica_lift_model #(
    parameter string PARAMS        = "",
    parameter real   STEP_S        = 0.25e-6,
    parameter real   TAIL_STEP_S   = 1.0e-3,
    parameter real   TAIL_GROWTH   = 0.01,
    parameter real   RIPPLE_STEP_S = 1.0e-9
) (
    input  logic       clk,
    input  logic       en,
    input  logic [5:0] code,
    output real        vbias,
    output real        vpump,
    output real        vreg,
    output real        pad,
    output logic       ready,
    output logic       run,
    output logic       bypass,
    output logic       bleed
);

    localparam int CODES      = 64;
    localparam int MAX_POINTS = 256;

    // Within about 0.25 V of zero drop the cold corner's sweep reads leakage and its own
    // tolerance, a few femtoamperes that may fall from one point to the next, so a fall below a
    // hundredth of the load's 1 pA is taken as noise.
    localparam real LAW_RESOLUTION_A = 1e-14;

    logic [5:0] code_q;

    mica_seq sequencer (
        .clk   (clk),
        .en    (en),
        .code  (code),
        .run   (run),
        .bypass(bypass),
        .bleed (bleed),
        .ready (ready),
        .code_q(code_q)
    );

    // block parameters, index 0 for code 0 and 1 for code 63
    real vdd;
    real temp;
    real clock_hz;
    int  stages;
    real vreg_code[CODES];
    real vreg_rise_s;
    real bleed_sink[2];
    real vreg_cap[2];
    real alpha[2];
    real req[2];
    real cout[2];
    real rin[2];
    real edge_charge[2];
    real ripple[2];
    real vin[2];
    real filter_cap_f;
    real filter_hold_f;
    int  filter_points[2];
    real filter_dv[2][MAX_POINTS];
    real filter_i[2][MAX_POINTS];
    real load_route_ohm;
    real load_route_f;
    real load_mems_f;
    real load_mems_ohm;

    // derived
    real reg_tau;
    real filter_scale[2];
    real filter_y[2][MAX_POINTS];
    real filter_vpump[2];
    bit  loaded = 1'b0;

    // node states and the switch states held over a step
    real vp;
    real vb;
    real vpad;
    real last_s;
    real last_edge_s;
    real last_event_s;
    bit  held_run;
    bit  held_bypass;
    bit  held_bleed;
    int  held_code;
    bit  ripple_steps = 1'b0;

    // parameter file
    string params_path;
    string file_names[$];
    real   file_values[$];
    bit    file_taken[$];

    task automatic read_params(input string path);
        int    fd;
        int    line_number;
        string line;
        string name;
        string text;
        string rest;
        real   value;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open block parameter file %s", path);
        line_number = 0;
        while ($fgets(line, fd) > 0) begin
            line_number++;
            if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
            if ($sscanf(line, "%s %s %s", name, text, rest) != 2 || line != {name, " ", text})
                $fatal(1, "%s:%0d: not a 'name value' line: '%s'", path, line_number, line);
            if ($sscanf(text, "%f%s", value, rest) != 1)
                $fatal(1, "%s:%0d: value of %s is not a number: '%s'", path, line_number, name, text);
            foreach (file_names[k])
                if (file_names[k] == name) $fatal(1, "%s:%0d: %s given twice", path, line_number, name);
            file_names.push_back(name);
            file_values.push_back(value);
            file_taken.push_back(1'b0);
        end
        $fclose(fd);
    endtask

    function automatic real take(input string name);
        foreach (file_names[k])
            if (file_names[k] == name) begin
                file_taken[k] = 1'b1;
                return file_values[k];
            end
        $fatal(1, "%s: block parameter %s is missing", params_path, name);
        return 0.0;
    endfunction

    function automatic real take_positive(input string name);
        real value = take(name);
        if (!(value > 0.0)) $fatal(1, "%s: %s must be positive, not %g", params_path, name, value);
        return value;
    endfunction

    function automatic int take_count(input string name, input int most);
        real value = take(name);
        if (value != $floor(value) || value < 1.0 || value > most)
            $fatal(1, "%s: %s must be a whole number from 1 to %0d, not %g", params_path, name, most, value);
        return $rtoi(value);
    endfunction

    task automatic load_params();
        int    c;
        string prefix;

        if (!$value$plusargs("params=%s", params_path)) params_path = PARAMS;
        if (params_path == "") $fatal(1, "no block parameter file: set PARAMS or +params=FILE");
        read_params(params_path);

        // supply, clock, pump size
        vdd      = take("vdd");
        temp     = take("temp");
        clock_hz = take_positive("clock_hz");
        stages   = take_count("stages", 1000);

        // regulator
        for (int code_index = 0; code_index < CODES; code_index++) begin
            vreg_code[code_index] = take($sformatf("vreg_%0d", code_index));
            if (vreg_code[code_index] < 0.0)
                $fatal(1, "%s: vreg_%0d is negative", params_path, code_index);
        end
        vreg_rise_s = take_positive("vreg_rise_s");
        for (int t = 0; t < 2; t++) begin
            c             = t * (CODES - 1);
            bleed_sink[t] = take($sformatf("bleed_%0d", c));
            vreg_cap[t]   = take_positive($sformatf("vreg_cap_%0d", c));
            if (bleed_sink[t] < 0.0) $fatal(1, "%s: bleed_%0d is negative", params_path, c);
        end

        // pump at codes 0 and 63
        for (int t = 0; t < 2; t++) begin
            c              = t * (CODES - 1);
            alpha[t]       = take($sformatf("alpha_%0d", c));
            req[t]         = take_positive($sformatf("req_%0d", c));
            cout[t]        = take_positive($sformatf("cout_%0d", c));
            rin[t]         = take_positive($sformatf("rin_%0d", c));
            edge_charge[t] = take($sformatf("edge_charge_%0d", c));
            ripple[t]      = take($sformatf("ripple_%0d", c));
            vin[t]         = take_positive($sformatf("vin_%0d", c));
            if (alpha[t] < 0.0 || ripple[t] < 0.0)
                $fatal(1, "%s: alpha_%0d and ripple_%0d must not be negative", params_path, c, c);
        end

        // filter
        filter_cap_f  = take_positive("filter_cap_f");
        filter_hold_f = take("filter_hold_f");
        if (filter_hold_f < 0.0) $fatal(1, "%s: filter_hold_f is negative", params_path);
        for (int t = 0; t < 2; t++) begin
            c      = t * (CODES - 1);
            prefix = $sformatf("filter_%0d", c);
            filter_points[t] = take_count({prefix, "_points"}, MAX_POINTS);
            if (filter_points[t] < 2) $fatal(1, "%s: %s_points must be at least 2", params_path, prefix);
            for (int k = 0; k < filter_points[t]; k++) begin
                filter_dv[t][k] = take($sformatf("%s_dv_%0d", prefix, k));
                filter_i[t][k]  = take($sformatf("%s_i_%0d", prefix, k));
            end
            check_law(t, prefix);
        end

        // routing and load
        load_route_ohm = take_positive("load_route_ohm");
        load_route_f   = take_positive("load_route_f");
        load_mems_f    = take_positive("load_mems_f");
        load_mems_ohm  = take_positive("load_mems_ohm");

        foreach (file_names[k])
            if (!file_taken[k]) $fatal(1, "%s: unknown block parameter %s", params_path, file_names[k]);

        // derived values
        reg_tau = vreg_rise_s / $ln(10.0);
        for (int t = 0; t < 2; t++) filter_vpump[t] = (1.0 + stages / (1.0 + alpha[t])) * vin[t];
    endtask

    task automatic check_law(input int t, input string prefix);
        real smallest = 0.0;
        for (int k = 0; k < filter_points[t]; k++) begin
            if (k > 0 && filter_dv[t][k] <= filter_dv[t][k - 1])
                $fatal(1, "%s: %s_dv is not strictly ascending at point %0d", params_path, prefix, k);
            if (k > 0 && filter_i[t][k] < filter_i[t][k - 1] - LAW_RESOLUTION_A)
                $fatal(1, "%s: %s_i falls at point %0d", params_path, prefix, k);
            if (filter_i[t][k] != 0.0 && (smallest == 0.0 || $abs(filter_i[t][k]) < smallest))
                smallest = $abs(filter_i[t][k]);
        end
        // leakage into VBIAS moves the zero crossing by a few millivolts, so only the ends of the
        // sweep must take the sign of dv
        if (!(filter_i[t][0] < 0.0 && filter_i[t][filter_points[t] - 1] > 0.0))
            $fatal(1, "%s: %s_i does not take the sign of dv at the ends of the sweep", params_path, prefix);
        if (filter_dv[t][0] > -0.3 + 1e-9 || filter_dv[t][filter_points[t] - 1] < 0.6 - 1e-9)
            $fatal(1, "%s: %s_dv does not span -0.3 V to 0.6 V", params_path, prefix);
        if (smallest == 0.0) $fatal(1, "%s: %s_i is zero throughout", params_path, prefix);

        // The law is interpolated as asinh(i / scale), which is linear for the exponential
        // branches. Linear interpolation of i itself would overstate the current by up to 2x
        // between points 50 mV apart.
        filter_scale[t] = smallest;
        for (int k = 0; k < filter_points[t]; k++)
            filter_y[t][k] = $asinh(filter_i[t][k] / filter_scale[t]);
    endtask

    // figures against VREG, held at the end values outside codes 0 and 63
    function automatic real weight(input real v, input real at_code0, input real at_code63);
        real w;
        if (at_code63 == at_code0) return 0.0;
        w = (v - at_code0) / (at_code63 - at_code0);
        return w < 0.0 ? 0.0 : (w > 1.0 ? 1.0 : w);
    endfunction

    function automatic real pump_weight(input real v);
        return weight(v, vin[0], vin[1]);
    endfunction

    function automatic real blend(input real at_code0, input real at_code63, input real w);
        return at_code0 + w * (at_code63 - at_code0);
    endfunction

    function automatic real pump_gain(input real v);
        return 1.0 + stages / (1.0 + blend(alpha[0], alpha[1], pump_weight(v)));
    endfunction

    function automatic real pump_source(input real v);
        return pump_gain(v) * v;
    endfunction

    function automatic real pump_resistance(input real v);
        return blend(req[0], req[1], pump_weight(v));
    endfunction

    function automatic real input_resistance(input real v);
        return blend(rin[0], rin[1], pump_weight(v));
    endfunction

    function automatic real regulator_capacitance(input real v);
        return blend(vreg_cap[0], vreg_cap[1], weight(v, vreg_code[0], vreg_code[CODES - 1]));
    endfunction

    function automatic real bleed_current(input real v);
        return blend(bleed_sink[0], bleed_sink[1], weight(v, vreg_code[0], vreg_code[CODES - 1]));
    endfunction

    function automatic real pump_capacitance(input real v);
        return blend(cout[0], cout[1], pump_weight(v)) + filter_hold_f;
    endfunction

    // pseudo-resistor law, current and slope from one segment search a table
    real law_current;
    real law_slope;

    function automatic void eval_law(input int t, input real dv, input real share);
        int  k = 0;
        real dy;
        real y;
        while (k < filter_points[t] - 2 && dv > filter_dv[t][k + 1]) k++;
        dy = (filter_y[t][k + 1] - filter_y[t][k]) / (filter_dv[t][k + 1] - filter_dv[t][k]);
        y  = filter_y[t][k] + dy * (dv - filter_dv[t][k]);
        y  = y > 700.0 ? 700.0 : (y < -700.0 ? -700.0 : y);
        law_current += share * filter_scale[t] * $sinh(y);
        law_slope   += share * filter_scale[t] * $cosh(y) * dy;
    endfunction

    function automatic void eval_filter(input real v_pump, input real dv);
        real w = 0.0;
        if (filter_vpump[1] != filter_vpump[0])
            w = (v_pump - filter_vpump[0]) / (filter_vpump[1] - filter_vpump[0]);
        law_current = 0.0;
        law_slope   = 0.0;
        if (w < 1.0) eval_law(0, dv, w > 0.0 ? 1.0 - w : 1.0);
        if (w > 0.0) eval_law(1, dv, w < 1.0 ? w : 1.0);
    endfunction

    // clock and ripple
    function automatic bit clock_running(input real at_s);
        return at_s - last_edge_s < 1.5 / clock_hz;
    endfunction

    // The ripple is left out at steps coarser than a fiftieth of a period, because steps locked
    // to the clock would sample the sawtooth at one phase and turn it into an offset.
    function automatic real pump_ripple(input real at_s, input real v, input real dt);
        real phase;
        if (dt > 0.02 / clock_hz) return 0.0;
        phase = (at_s - last_edge_s) * clock_hz;
        phase = phase - $floor(phase);
        return blend(ripple[0], ripple[1], pump_weight(v)) * (0.5 - phase);
    endfunction

    // settled output from the DC equations, bypass released and clock running
    real settled_cache[CODES];
    bit  settled_known[CODES];

    function automatic real settled_vbias(input int code_index);
        real v_reg  = vreg_code[code_index];
        real source = pump_source(v_reg);
        real r_pump = pump_resistance(v_reg);
        real low    = 0.0;
        real high   = source;
        real v_try;
        real i_load;
        real v_pump;
        if (settled_known[code_index]) return settled_cache[code_index];
        while (high - low > 1e-12 * source) begin
            v_try  = 0.5 * (low + high);
            i_load = v_try / (load_route_ohm + load_mems_ohm);
            v_pump = source - r_pump * i_load;
            eval_filter(v_pump, v_pump - v_try);
            if (law_current > i_load) low = v_try;
            else high = v_try;
        end
        settled_cache[code_index] = 0.5 * (low + high);
        settled_known[code_index] = 1'b1;
        return settled_cache[code_index];
    endfunction

    function automatic real settled_pad(input int code_index);
        return settled_vbias(code_index) * load_mems_ohm / (load_route_ohm + load_mems_ohm);
    endfunction

    // node chain VREG, VPUMP, VBIAS, pad, with VBIAS merged into VPUMP while the bypass is closed
    real row_lower[4];
    real row_diag[4];
    real row_upper[4];
    real row_rhs[4];
    real node_v[4];

    function automatic void solve_rows(input int count);
        real m;
        for (int k = 1; k < count; k++) begin
            m             = row_lower[k] / row_diag[k - 1];
            row_diag[k]  -= m * row_upper[k - 1];
            row_rhs[k]   -= m * row_rhs[k - 1];
        end
        node_v[count - 1] = row_rhs[count - 1] / row_diag[count - 1];
        for (int k = count - 2; k >= 0; k--)
            node_v[k] = (row_rhs[k] - row_upper[k] * node_v[k + 1]) / row_diag[k];
    endfunction

    // one backward Euler step over the held switch states
    task automatic integrate(input real now_s, input real dt);
        bit  pumping;
        int  count;
        real rise;
        real at_v;
        real gain;
        real g_pump;
        real g_in;
        real back;
        real i_bleed;
        real c_reg;
        real saw;
        real c_pump;
        real c_bias;
        real c_pad;
        real g_route;
        real g_mems;
        real i_filter;
        real g_filter;
        real drop;
        real kept[4];

        pumping = held_run && clock_running(now_s - dt);

        // Figures are held over the step at the higher of VREG and its rise, so a rising VREG
        // takes them at the end of the step and one pushed above its target at the start.
        rise    = held_run ? vreg_code[held_code] + (vreg - vreg_code[held_code]) * $exp(-dt / reg_tau) : 0.0;
        at_v    = rise > vreg ? rise : vreg;
        gain    = pump_gain(at_v);
        g_pump  = pumping ? 1.0 / pump_resistance(at_v) : 0.0;
        g_in    = pumping ? 1.0 / input_resistance(at_v) : 0.0;
        back    = (stages + 1) * g_pump;
        i_bleed = held_bleed ? bleed_current(at_v) : 0.0;
        c_reg   = regulator_capacitance(at_v) / dt;
        saw     = pumping ? pump_ripple(now_s, at_v, dt) : 0.0;
        c_pump  = pump_capacitance(at_v) / dt;

        // filter and load
        c_bias  = filter_cap_f / dt;
        c_pad   = (load_route_f + load_mems_f) / dt;
        g_route = 1.0 / load_route_ohm;
        g_mems  = 1.0 / load_mems_ohm;
        if (!held_bypass) begin
            drop = vp + saw - vb;
            eval_filter(vp, drop);
            i_filter = law_current;
            g_filter = law_slope;
        end

        // The pass device only sources. The step is solved once with VREG on its first-order rise
        // and once with the pass device off, and the higher VREG is the backward Euler solution.
        for (int pass = 1; pass >= (held_run ? 0 : 1); pass--) begin
            // VREG
            if (pass) begin
                row_diag[0]  = 1.0;
                row_upper[0] = 0.0;
                row_rhs[0]   = rise;
            end else begin
                row_diag[0]  = c_reg + g_in + back * gain;
                row_upper[0] = -back;
                row_rhs[0]   = c_reg * vreg - i_bleed;
            end

            // VPUMP
            row_lower[1] = -g_pump * gain;
            if (held_bypass) begin
                row_diag[1]  = c_pump + c_bias + g_pump + g_route;
                row_upper[1] = -g_route;
                row_rhs[1]   = (c_pump + c_bias) * vp - g_route * saw;
                count        = 3;
            end else begin
                // pseudo-resistor linearised about the present drop
                row_diag[1]  = c_pump + g_pump + g_filter;
                row_upper[1] = -g_filter;
                row_rhs[1]   = c_pump * vp - i_filter - g_filter * (saw - drop);
                row_lower[2] = -g_filter;
                row_diag[2]  = c_bias + g_filter + g_route;
                row_upper[2] = -g_route;
                row_rhs[2]   = c_bias * vb + i_filter + g_filter * (saw - drop);
                count        = 4;
            end

            // pad
            row_lower[count - 1] = -g_route;
            row_diag[count - 1]  = c_pad + g_route + g_mems;
            row_upper[count - 1] = 0.0;
            row_rhs[count - 1]   = c_pad * vpad + (held_bypass ? g_route * saw : 0.0);

            solve_rows(count);
            if (pass || node_v[0] > kept[0]) foreach (kept[k]) kept[k] = node_v[k];
        end

        vreg  = kept[0];
        vp    = kept[1];
        vb    = held_bypass ? vp + saw : kept[2];
        vpad  = kept[count - 1];
        vpump = vp + saw;
    endtask

    task automatic advance();
        real now_s = $realtime * 1e-9;
        bit  run_now;
        bit  bypass_now;
        real c_pump;

        if (now_s > last_s) integrate(now_s, now_s - last_s);
        last_s = now_s;

        // take the new switch states
        run_now    = run === 1'b1;
        bypass_now = bypass === 1'b1;
        held_bleed = bleed === 1'b1;
        if (run_now != held_run || bypass_now != held_bypass) last_event_s = now_s;
        if (bypass_now && !held_bypass) begin
            c_pump = pump_capacitance(vreg);
            vp     = (c_pump * vp + filter_cap_f * vb) / (c_pump + filter_cap_f);
            vb     = vp;
        end
        held_run    = run_now;
        held_bypass = bypass_now;
        held_code   = $isunknown(code_q) ? 0 : int'(code_q);
        if (!held_run) vreg = 0.0;

        vbias = vb;
        pad   = vpad;
    endtask

    function automatic real next_step();
        real since;
        if (ripple_steps) return RIPPLE_STEP_S;
        if (held_bypass) return STEP_S;
        since = TAIL_GROWTH * ($realtime * 1e-9 - last_event_s);
        return since < STEP_S ? STEP_S : (since > TAIL_STEP_S ? TAIL_STEP_S : since);
    endfunction

    always @(posedge clk) last_edge_s = $realtime * 1e-9;

    initial begin
        vbias        = 0.0;
        vpump        = 0.0;
        vreg         = 0.0;
        pad          = 0.0;
        vp           = 0.0;
        vb           = 0.0;
        vpad         = 0.0;
        last_s       = 0.0;
        last_edge_s  = -1.0;
        last_event_s = 0.0;
        held_run     = 1'b0;
        held_bypass  = 1'b0;
        held_bleed   = 1'b0;
        held_code    = 0;

        load_params();
        loaded = 1'b1;

        // a switch event ends the step early, so a long tail step never spans a start
        forever begin
            fork
                #(next_step() * 1e9);
                @(run or bypass or bleed or code_q or en or ripple_steps);
            join_any
            disable fork;
            advance();
        end
    end

endmodule
