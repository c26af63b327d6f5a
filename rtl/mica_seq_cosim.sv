`timescale 1ns / 1ps

// single vectors keep the port order fixed under d_cosim
module mica_seq_cosim (
    input  logic [7:0] pins_in,
    output logic [9:0] pins_out
);

    mica_seq sequencer (
        .clk   (pins_in[6]),
        .en    (pins_in[7]),
        .code  (pins_in[5:0]),
        .run   (pins_out[9]),
        .bypass(pins_out[8]),
        .bleed (pins_out[7]),
        .ready (pins_out[6]),
        .code_q(pins_out[5:0])
    );

endmodule
