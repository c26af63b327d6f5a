`timescale 1ns / 1ps

module mica_seq_tb;

    localparam real PERIOD_NS       = 1000.0;
    localparam int  RELEASE_COUNT   = 1024;
    localparam int  BLEED_OFF_COUNT = 924;
    localparam int  SYNC_DELAY      = 2;

    logic       clk = 1'b0;
    logic       en;
    logic [5:0] code = 6'd0;
    logic       run;
    logic       bypass;
    logic       bleed;
    logic       ready;
    logic [5:0] code_q;

    int failures            = 0;
    int unknown_after_reset = 0;
    int edge_count          = 0;

    mica_seq #(
        .RELEASE_COUNT  (RELEASE_COUNT),
        .BLEED_OFF_COUNT(BLEED_OFF_COUNT)
    ) dut (
        .clk   (clk),
        .en    (en),
        .code  (code),
        .run   (run),
        .bypass(bypass),
        .bleed (bleed),
        .ready (ready),
        .code_q(code_q)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    always @(posedge clk) edge_count++;

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $time, message);
        end
    endtask

    function automatic int count_unknown();
        logic [9:0] outputs;
        int         unknown;
        outputs = {run, bypass, bleed, ready, code_q};
        unknown = 0;
        for (int i = 0; i < 10; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
        return unknown;
    endfunction

    function automatic bit all_low();
        return {run, bypass, bleed, ready, code_q} === 10'b0;
    endfunction

    task automatic wait_edges(input int edges);
        repeat (edges) @(posedge clk);
        #1;
    endtask

    // raise en 200 ns after a falling clock edge, so the next rising edge is index edge_count + 1
    task automatic raise_enable(output int enable_edge);
        @(negedge clk);
        #200;
        en = 1'b1;
        enable_edge = edge_count + 1;
    endtask

    // drop en between clock edges and check the asynchronous reset
    task automatic drop_enable(input string label);
        @(posedge clk);
        #300;
        en = 1'b0;
        #1;
        check(all_low(), {label, ": outputs not all low 1 ns after en fell"});
        wait_edges(3);
        check(all_low(), {label, ": outputs not held low while en is low"});
    endtask

    // one enable followed through bleed and release, with code changes after the latch
    task automatic enable_to_release(input logic [5:0] start_code, input string label);
        int enable_edge;
        int run_edge     = -1;
        int bleed_edge   = -1;
        int release_edge = -1;

        code = start_code;
        raise_enable(enable_edge);

        for (int step = 0; step < RELEASE_COUNT + 20; step++) begin
            wait_edges(1);

            if (run_edge < 0 && run) begin
                run_edge = edge_count;
                check(bypass === 1'b1, {label, ": bypass did not rise with run"});
                check(bleed === 1'b1, {label, ": bleed did not rise with run"});
                check(ready === 1'b0, {label, ": ready high at start"});
                check(code_q === start_code, {label, ": code_q did not take code at start"});
            end

            if (run_edge >= 0) begin
                check(run === 1'b1, {label, ": run fell while en is high"});
                check(code_q === start_code, {label, ": code_q moved after the latch"});
                if (bleed_edge < 0 && bleed === 1'b0) bleed_edge = edge_count;
                if (release_edge < 0 && bypass === 1'b0) begin
                    release_edge = edge_count;
                    check(ready === 1'b1, {label, ": ready did not rise with the release"});
                end
                if (release_edge < 0) check(ready === 1'b0, {label, ": ready before the release"});
                if (bleed_edge >= 0) check(bleed === 1'b0, {label, ": bleed rose again"});
                if (release_edge >= 0) check(bypass === 1'b0 && ready === 1'b1,
                                             {label, ": release not held"});

                // code changes after the latch, away from and just before an edge
                code = ~code;
                if (step % 7 == 3) begin
                    @(posedge clk or negedge clk);
                    #(PERIOD_NS / 2 - 2);
                    code = start_code ^ 6'b010101;
                end
            end else begin
                check(all_low(), {label, ": outputs moved before the synchronised enable"});
            end
        end

        $display("%s: en edge %0d, run edge %0d, bleed off %0d, release %0d",
                 label, enable_edge, run_edge, bleed_edge, release_edge);
        check(run_edge == enable_edge + SYNC_DELAY, {label, ": run not two clocks after en"});
        check(bleed_edge - run_edge == BLEED_OFF_COUNT, {label, ": bleed off timing"});
        check(release_edge - run_edge == RELEASE_COUNT, {label, ": release timing"});
        check(release_edge - bleed_edge == RELEASE_COUNT - BLEED_OFF_COUNT,
              {label, ": bleed to release interval"});
    endtask

    // enable, drop en part way through the count, and check the outputs
    task automatic enable_then_drop(input int hold_edges, input string label);
        int enable_edge;
        code = 6'b110011;
        raise_enable(enable_edge);
        wait_edges(hold_edges);
        drop_enable(label);
    endtask

    initial begin
        // reset from time zero
        en = 1'b0;
        #1;
        unknown_after_reset += count_unknown();
        wait_edges(3);
        unknown_after_reset += count_unknown();
        check(all_low(), "reset: outputs not low with en low");

        // start-up with two codes
        enable_to_release(6'b101101, "first enable");
        drop_enable("en low after ready");
        enable_to_release(6'b010010, "second enable");
        drop_enable("en low after second ready");

        // en low part way, inside the synchroniser, near bleed and near release
        enable_then_drop(500, "en low mid-count");
        enable_then_drop(0, "en low inside the synchroniser");
        enable_then_drop(SYNC_DELAY + BLEED_OFF_COUNT - 1, "en low before bleed off");
        enable_then_drop(SYNC_DELAY + RELEASE_COUNT - 1, "en low before release");

        // counter restarts from zero after a mid-count reset
        enable_to_release(6'b111111, "enable after mid-count reset");
        drop_enable("final power-down");

        $display("unknown_after_reset = %0d", unknown_after_reset);
        $display("failures = %0d", failures);
        if (failures > 0 || unknown_after_reset > 0) $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
