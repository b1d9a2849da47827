// Range logic with its ports packed into one vector each way for d_cosim

`timescale 1ns / 1ps

`include "flash_range.sv"

// d_cosim connects the first node of each list to the top bit: [clk track rst_n range] and
// [range_q code_range rst_sync_n].
module flash_range_cosim (
    input  wire [3:0] inputs,
    output wire [2:0] outputs
);

    flash_range range_logic (
        .clk        (inputs[3]),
        .track      (inputs[2]),
        .rst_n      (inputs[1]),
        .range_pin  (inputs[0]),
        .range_q    (outputs[2]),
        .code_range (outputs[1]),
        .rst_sync_n (outputs[0])
    );

endmodule
