`timescale 1ns / 1ps

module mica_lift_tb;

    localparam int  RELEASE_COUNT   = 1024;
    localparam int  BLEED_OFF_COUNT = 924;
    localparam int  SYNC_DELAY      = 2;
    localparam real READY_TOLERANCE = 0.05;
    localparam real VREG_TOLERANCE  = 1e-3;
    localparam real STOP_PERIODS    = 50;

    logic       clk      = 1'b0;
    bit         clock_on = 1'b0;
    logic       en;
    logic [5:0] code     = '0;
    real        vbias;
    real        vpump;
    real        vreg;
    real        pad;
    logic       ready;
    logic       run;
    logic       bypass;
    logic       bleed;

    real period_ns;
    int  failures            = 0;
    int  unknown_after_reset = 0;
    int  edges               = 0;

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

    // clock that can be held high
    initial begin
        wait (model.loaded);
        period_ns = 1e9 / model.clock_hz;
        clock_on  = 1'b1;
        forever begin
            #(period_ns / 2);
            if (clock_on) clk = ~clk;
        end
    end

    always @(posedge clk) edges++;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s (at %.3f us)", message, $realtime / 1000.0);
        end
    endtask

    function automatic logic [9:0] sequencer_outputs();
        return {run, bypass, bleed, ready, model.code_q};
    endfunction

    function automatic bit outputs_low();
        return sequencer_outputs() === 10'b0;
    endfunction

    // unknown sequencer bits and model voltages that are NaN
    function automatic int count_unknown();
        logic [9:0] outputs     = sequencer_outputs();
        real        voltages[4] = '{vbias, vpump, vreg, pad};
        int         unknown     = 0;
        foreach (outputs[k]) if ($isunknown(outputs[k])) unknown++;
        foreach (voltages[k]) if (voltages[k] != voltages[k]) unknown++;
        return unknown;
    endfunction

    // EN unknown for a few clocks, then driven low between edges
    task automatic reset_from_unknown(input string label);
        en = 1'bx;
        repeat (3) @(posedge clk);
        #(period_ns * 0.3);
        en = 1'b0;
        #1;
        unknown_after_reset += count_unknown();
        tick(3);
        unknown_after_reset += count_unknown();
        check(outputs_low(), {label, ": outputs not low with EN low"});
        check(vreg == 0.0, {label, ": regulator still on with EN low"});
    endtask

    task automatic tick(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // EN rises between edges, so the next rising edge is counted as the enable edge
    task automatic enable(output int enable_edge);
        @(negedge clk);
        #(period_ns / 5);
        en          = 1'b1;
        enable_edge = edges + 1;
    endtask

    task automatic power_down(input string label);
        @(posedge clk);
        #(period_ns * 0.3);
        en = 1'b0;
        #1;
        check(outputs_low(), {label, ": outputs not cleared at once by EN low"});
        check(vreg == 0.0, {label, ": regulator still on with EN low"});
        tick(3);
        check(outputs_low(), {label, ": outputs not held low with EN low"});
    endtask

    // EN low for 0.3 of a period, away from both clock edges
    task automatic short_drop(input string label, output int enable_edge);
        @(posedge clk);
        #(period_ns * 0.1);
        en = 1'b0;
        #1;
        check(outputs_low(), {label, ": outputs not cleared by a short EN low"});
        #(period_ns * 0.3 - 1);
        en          = 1'b1;
        enable_edge = edges + 1;
    endtask

    task automatic stop_clock(input string label);
        logic [9:0] held_outputs = sequencer_outputs();
        int         held_edges   = edges;
        clock_on = 1'b0;
        #(STOP_PERIODS * period_ns);
        check(sequencer_outputs() === held_outputs, {label, ": outputs moved while CLK was stopped"});
        check(edges == held_edges && clk === 1'b1, {label, ": CLK did not stop"});
        clock_on = 1'b1;
    endtask

    // largest VREG while BLEED is high
    task automatic bleed_peak(output real peak);
        peak = 0.0;
        wait (bleed === 1'b1);
        while (bleed === 1'b1) begin
            if (vreg > peak) peak = vreg;
            @(vreg or bleed);
        end
    endtask

    // one start from the enable edge to the release: timing, latch and the output at READY
    task automatic follow(input int enable_edge, input logic [5:0] latched, input logic [5:0] later,
                          input int stop_after, input string label);
        int  run_edge      = -1;
        int  bleed_edge    = -1;
        int  release_edge  = -1;
        int  early_moves   = 0;
        int  run_drops     = 0;
        int  code_moves    = 0;
        int  ready_wrong   = 0;
        int  bleed_returns = 0;
        real expected;

        for (int step = 0; step < SYNC_DELAY + RELEASE_COUNT + 16 && release_edge < 0; step++) begin
            tick(1);

            // start
            if (run_edge < 0) begin
                if (run !== 1'b1) begin
                    if (!outputs_low()) early_moves++;
                    continue;
                end
                run_edge = edges;
                check(run_edge == enable_edge + SYNC_DELAY,
                      $sformatf("%s: RUN rose %0d clocks after EN, not %0d", label, run_edge - enable_edge,
                                SYNC_DELAY));
                check(bypass === 1'b1 && bleed === 1'b1 && ready === 1'b0,
                      {label, ": BYPASS and BLEED did not rise with RUN"});
                check(model.code_q === latched,
                      $sformatf("%s: CODE %0d latched at the start, not %0d", label, model.code_q, latched));
                code = later;
                continue;
            end

            // count
            if (run !== 1'b1) run_drops++;
            if (model.code_q !== latched) code_moves++;
            if (bleed_edge < 0 && bleed === 1'b0) bleed_edge = edges;
            if (bleed_edge >= 0 && bleed !== 1'b0) bleed_returns++;
            if (bypass === 1'b0) release_edge = edges;
            if (ready !== (bypass === 1'b0)) ready_wrong++;
            if (step % 97 == 50) code = ~later;
            if (step % 97 == 51) code = later;
            if (stop_after >= 0 && edges - run_edge == stop_after) stop_clock(label);
        end

        check(early_moves == 0, $sformatf("%s: outputs moved at %0d edges before RUN", label, early_moves));
        check(run_drops == 0, $sformatf("%s: RUN fell at %0d edges with EN high", label, run_drops));
        check(code_moves == 0, $sformatf("%s: latched CODE followed CODE at %0d edges", label, code_moves));
        check(ready_wrong == 0, $sformatf("%s: READY differed from the release at %0d edges", label, ready_wrong));
        check(bleed_returns == 0, $sformatf("%s: BLEED rose again at %0d edges", label, bleed_returns));
        check(bleed_edge - run_edge == BLEED_OFF_COUNT,
              $sformatf("%s: BLEED fell %0d clocks after RUN, not %0d", label, bleed_edge - run_edge,
                        BLEED_OFF_COUNT));
        check(release_edge - run_edge == RELEASE_COUNT,
              $sformatf("%s: release %0d clocks after RUN, not %0d", label, release_edge - run_edge,
                        RELEASE_COUNT));

        // output at READY
        expected = model.vreg_code[latched];
        check($abs(vreg - expected) <= VREG_TOLERANCE * expected,
              $sformatf("%s: VREG %.4f V at READY, %.4f V for code %0d", label, vreg, expected, latched));
        expected = model.settled_pad(latched);
        check($abs(pad - expected) <= READY_TOLERANCE * expected,
              $sformatf("%s: output %.4f V at READY, settled %.4f V for code %0d", label, pad, expected, latched));
        $display("%s: RUN at edge %0d, BLEED off %0d, release %0d, output %.4f V, settled %.4f V", label,
                 run_edge - enable_edge, bleed_edge - run_edge, release_edge - run_edge, pad, expected);
    endtask

    initial begin
        int  enable_edge;
        real vreg_peak;

        // reset from power-up
        wait (model.loaded);
        reset_from_unknown("reset from power-up");
        // the pseudo-resistor's measured law passes femtoamperes of leakage at zero drop
        check($abs(vpump) < 1e-6 && $abs(vbias) < 1e-6, "reset from power-up: model not at rest");

        // enable, latch, bleed and release, CODE changed while enabled
        code = 6'd45;
        enable(enable_edge);
        follow(enable_edge, 6'd45, 6'd10, -1, "first enable");
        power_down("EN low after READY");

        // CODE changed while enabled is taken at the next enable
        enable(enable_edge);
        follow(enable_edge, 6'd10, 6'd33, -1, "CODE at the next enable");
        power_down("EN low after the second READY");

        // EN low in mid-count, then a full count from zero
        code = 6'd0;
        enable(enable_edge);
        tick(SYNC_DELAY + 500);
        power_down("EN low mid-count");
        enable(enable_edge);
        follow(enable_edge, 6'd0, 6'd63, -1, "enable after mid-count EN low");
        power_down("EN low after the third READY");

        // EN low for less than a clock
        code = 6'd20;
        enable(enable_edge);
        tick(SYNC_DELAY + 300);
        short_drop("EN low for less than a clock", enable_edge);
        follow(enable_edge, 6'd20, 6'd20, -1, "enable after a short EN low");
        power_down("EN low after the fourth READY");

        // CLK stopped and restarted in mid-count
        code = 6'd63;
        enable(enable_edge);
        follow(enable_edge, 6'd63, 6'd5, 400, "CLK stopped and restarted");
        power_down("EN low after the fifth READY");

        // code 0 after code 63, with VPUMP and VBIAS still high from the short power-down
        code = 6'd63;
        enable(enable_edge);
        follow(enable_edge, 6'd63, 6'd63, -1, "code 63 before a re-enable");
        power_down("short power-down at code 63");
        code = 6'd0;
        enable(enable_edge);
        fork
            bleed_peak(vreg_peak);
            follow(enable_edge, 6'd0, 6'd0, -1, "code 0 after code 63");
        join
        $display("code 0 after code 63: VREG peak %.4f V while BLEED high, %.2f%% above code 0", vreg_peak,
                 100.0 * (vreg_peak - model.vreg_code[0]) / model.vreg_code[0]);
        power_down("EN low after the re-enable");

        // EN unknown in mid-count, then low
        enable(enable_edge);
        tick(SYNC_DELAY + 200);
        reset_from_unknown("reset from mid-count");

        $display("unknown_after_reset = %0d", unknown_after_reset);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
