`timescale 1ns / 1ps

module mica_seq #(
    parameter int unsigned RELEASE_COUNT   = 1024,
    parameter int unsigned BLEED_OFF_COUNT = 924
) (
    input  logic       clk,
    input  logic       en,
    input  logic [5:0] code,
    output logic       run,
    output logic       bypass,
    output logic       bleed,
    output logic       ready,
    output logic [5:0] code_q
);

    localparam int COUNT_WIDTH = $clog2(RELEASE_COUNT + 1);

    logic                   en_meta;
    logic                   en_sync;
    logic [COUNT_WIDTH-1:0] count;

    // en synchroniser, cleared at once by en low
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // start, bleed and release
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            run    <= 1'b0;
            bypass <= 1'b0;
            bleed  <= 1'b0;
            ready  <= 1'b0;
            code_q <= '0;
            count  <= '0;
        end else if (en_sync && !run) begin
            run    <= 1'b1;
            bypass <= 1'b1;
            bleed  <= 1'b1;
            code_q <= code;
            count  <= '0;
        end else if (run && !ready) begin
            count <= count + 1'b1;
            if (count + 1 == BLEED_OFF_COUNT) bleed <= 1'b0;
            if (count + 1 == RELEASE_COUNT) begin
                bypass <= 1'b0;
                ready  <= 1'b1;
            end
        end
    end

endmodule
