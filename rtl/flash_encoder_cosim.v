// Encoder with its inputs packed into one vector for d_cosim

`timescale 1ns / 1ps

`include "flash_encoder.sv"

// d_cosim connects the first node of its input list to inputs[63] and the first output node to code[4].
module flash_encoder_cosim (
    input  wire [63:0] inputs,
    output wire [4:0]  code
);

    flash_encoder encoder (
        .clk   (inputs[63]),
        .rst_n (inputs[62]),
        .tb    (inputs[61:31]),
        .t     (inputs[30:0]),
        .code  (code)
    );

endmodule
