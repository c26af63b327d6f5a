`timescale 1ns / 1ps

module mica_model_tb;

    localparam int  CODES           = 64;
    localparam int  TOP_CODE        = 63;
    localparam real RIPPLE_DELAY_S  = 1e-3;
    localparam int  RIPPLE_PERIODS  = 10;
    localparam int  RIPPLE_WRITTEN  = 5;
    localparam real TAIL_S          = 1.0;
    localparam real TAIL_SAMPLE_S   = 10e-3;
    localparam real POWER_DOWN_S    = 5e-6;

    logic       clk = 1'b0;
    logic       en;
    logic [5:0] code = '0;
    real        vbias;
    real        vpump;
    real        vreg;
    real        pad;
    logic       ready;
    logic       run;
    logic       bypass;
    logic       bleed;

    string out_dir;
    real   period_ns;
    real   settled_pad[CODES];
    real   step_min_db;
    real   step_max_db;
    real   vbias_code63;
    real   enable_ns;
    real   release_ns;
    real   startup_us = -1.0;
    real   ripple_vbias_v;
    real   ripple_vpump_v;
    real   tail_vbias_1s;
    real   reenable_vbias;
    real   reenable_vreg_peak;

    mica_lift_model model (
        .clk   (clk),
        .en    (en),
        .code  (code),
        .vbias (vbias),
        .vpump (vpump),
        .vreg  (vreg),
        .pad   (pad),
        .ready (ready),
        .run   (run),
        .bypass(bypass),
        .bleed (bleed)
    );

    initial begin
        wait (model.loaded);
        period_ns = 1e9 / model.clock_hz;
        forever #(period_ns / 2) clk = ~clk;
    end

    function automatic int open_csv(input string name, input string header);
        int fd = $fopen({out_dir, "/", name}, "w");
        if (fd == 0) $fatal(1, "cannot write %s/%s", out_dir, name);
        $fdisplay(fd, header);
        return fd;
    endfunction

    // Peak-to-peak after removing the tail's slope, taken from the means of the first and last
    // periods. A least-squares line would tilt with the sawtooth and overstate it.
    function automatic real detrended_span(input real samples[], input int per_period);
        int  count = samples.size();
        real first = 0.0;
        real last  = 0.0;
        real slope;
        real residual;
        real low;
        real high;
        for (int k = 0; k < per_period; k++) begin
            first += samples[k] / per_period;
            last  += samples[count - per_period + k] / per_period;
        end
        slope = (last - first) / (count - per_period);
        foreach (samples[k]) begin
            residual = samples[k] - slope * k;
            if (k == 0 || residual < low) low = residual;
            if (k == 0 || residual > high) high = residual;
        end
        return high - low;
    endfunction

    task automatic settled_steps();
        int  fd = open_csv("steps.csv", "code,vreg_v,vbias_v,pad_v,step_db");
        real step_db;
        for (int c = 0; c < CODES; c++) begin
            settled_pad[c] = model.settled_pad(c);
            if (c == 0) begin
                $fdisplay(fd, "%0d,%.6f,%.6f,%.6f,", c, model.vreg_code[c], model.settled_vbias(c),
                          settled_pad[c]);
            end else begin
                step_db = 20.0 * $log10(settled_pad[c] / settled_pad[c - 1]);
                if (c == 1 || step_db < step_min_db) step_min_db = step_db;
                if (c == 1 || step_db > step_max_db) step_max_db = step_db;
                $fdisplay(fd, "%0d,%.6f,%.6f,%.6f,%.6f", c, model.vreg_code[c], model.settled_vbias(c),
                          settled_pad[c], step_db);
            end
        end
        $fclose(fd);
    endtask

    task automatic startup();
        int  fd = open_csv("startup.csv", "time_us,vreg_v,vpump_v,vbias_v,pad_v,run,bypass,bleed,ready");
        real target = 0.9 * vbias_code63;

        code = TOP_CODE;
        @(negedge clk);
        #(period_ns / 5);
        en        = 1'b1;
        enable_ns = $realtime;

        fork
            begin
                while (vbias < target) @(vbias);
                startup_us = ($realtime - enable_ns) / 1000.0;
            end
            begin
                while (ready !== 1'b1) begin
                    $fdisplay(fd, "%.3f,%.6f,%.6f,%.6f,%.6f,%b,%b,%b,%b", ($realtime - enable_ns) / 1000.0,
                              vreg, vpump, vbias, pad, run, bypass, bleed, ready);
                    #(period_ns);
                end
            end
        join_any
        wait (ready === 1'b1);
        release_ns = $realtime;
        $fclose(fd);
    endtask

    // ns steps over a short window once VPUMP has settled after the release
    task automatic ripple_window();
        int  fd    = open_csv("ripple.csv", "time_ns,vpump_v,vbias_v");
        int  count = RIPPLE_PERIODS * $rtoi(period_ns);
        real bias_samples[];
        real pump_samples[];

        bias_samples = new[count];
        pump_samples = new[count];
        #(release_ns + RIPPLE_DELAY_S * 1e9 - $realtime);
        model.ripple_steps = 1'b1;
        #(period_ns + 0.5);
        for (int k = 0; k < count; k++) begin
            bias_samples[k] = vbias;
            pump_samples[k] = vpump;
            if (k < RIPPLE_WRITTEN * period_ns) $fdisplay(fd, "%0d,%.9f,%.12f", k, vpump, vbias);
            #1;
        end
        model.ripple_steps = 1'b0;
        ripple_vbias_v = detrended_span(bias_samples, $rtoi(period_ns));
        ripple_vpump_v = detrended_span(pump_samples, $rtoi(period_ns));
        $fclose(fd);
    endtask

    task automatic tail();
        int  fd    = open_csv("tail.csv", "time_s,vpump_v,vbias_v,pad_v");
        int  count = $rtoi(TAIL_S / TAIL_SAMPLE_S + 0.5);
        for (int k = 1; k <= count; k++) begin
            #(release_ns + k * TAIL_SAMPLE_S * 1e9 - $realtime);
            $fdisplay(fd, "%.3f,%.6f,%.6f,%.6f", k * TAIL_SAMPLE_S, vpump, vbias, pad);
        end
        tail_vbias_1s = vbias;
        $fclose(fd);
    endtask

    // code 0 after the code-63 tail, with VPUMP and VBIAS held through a short power-down
    task automatic reenable();
        int fd = open_csv("reenable.csv", "time_us,vreg_v,vpump_v,vbias_v,pad_v,bleed,ready");

        @(negedge clk);
        #(period_ns / 5);
        en = 1'b0;
        #(POWER_DOWN_S * 1e9);
        code = '0;
        @(negedge clk);
        #(period_ns / 5);
        en        = 1'b1;
        enable_ns = $realtime;

        reenable_vreg_peak = 0.0;
        fork
            while (ready !== 1'b1) begin
                if (vreg > reenable_vreg_peak) reenable_vreg_peak = vreg;
                @(vreg or ready);
            end
            while (ready !== 1'b1) begin
                $fdisplay(fd, "%.3f,%.6f,%.6f,%.6f,%.6f,%b,%b", ($realtime - enable_ns) / 1000.0, vreg, vpump,
                          vbias, pad, bleed, ready);
                #(period_ns);
            end
        join_any
        wait (ready === 1'b1);
        #1;
        reenable_vbias = vbias;
        $fdisplay(fd, "%.3f,%.6f,%.6f,%.6f,%.6f,%b,%b", ($realtime - enable_ns) / 1000.0, vreg, vpump, vbias, pad,
                  bleed, ready);
        $fclose(fd);
    endtask

    initial begin
        en = 1'b0;
        if (!$value$plusargs("out=%s", out_dir)) out_dir = "build/model";
        wait (model.loaded);

        settled_steps();
        vbias_code63 = model.settled_vbias(TOP_CODE);

        #(10 * period_ns);
        startup();
        ripple_window();
        tail();
        reenable();
        if (startup_us < 0.0) $fatal(1, "VBIAS never reached 90%% of its settled code-63 value");

        $display("step_min_db = %.6f", step_min_db);
        $display("step_max_db = %.6f", step_max_db);
        $display("vbias_code0_v = %.6f", model.settled_vbias(0));
        $display("vbias_code63_v = %.6f", vbias_code63);
        $display("startup_us = %.2f", startup_us);
        $display("ripple_vbias_uv = %.4g", ripple_vbias_v * 1e6);
        $display("ripple_vpump_mv = %.4f", ripple_vpump_v * 1e3);
        $display("tail_error_1s_pct = %.4f", 100.0 * $abs(tail_vbias_1s - vbias_code63) / vbias_code63);
        $display("reenable_error_pct = %.4f", 100.0 * (reenable_vbias - model.settled_vbias(0)) / model.settled_vbias(0));
        $display("reenable_vreg_peak_pct = %.3f",
                 100.0 * (reenable_vreg_peak - model.vreg_code[0]) / model.vreg_code[0]);
        $finish;
    end

endmodule
