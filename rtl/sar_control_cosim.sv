// SAR control for d_cosim
`timescale 1ns / 1ps

// Keep one input and one output vector because the co-simulation bridges
// map ports by position, most significant bit first.
module sar_control_cosim (
    input  logic [3:0]  ins,
    output logic [22:0] outs
);

    sar_control control (
        .clk       (ins[0]),
        .rst_n     (ins[1]),
        .test_mode (ins[2]),
        .dec       (ins[3]),
        .samp      (outs[0]),
        .dac       (outs[8:1]),
        .comp_clk  (outs[9]),
        .share_top (outs[10]),
        .share_c3  (outs[11]),
        .hold      (outs[12]),
        .code      (outs[20:13]),
        .valid     (outs[21]),
        .dec_out   (outs[22])
    );

endmodule
