// Encoder and range logic of the flash converter as one block for the OpenROAD flow

`timescale 1ns / 1ps

module flash_logic (
    input  logic        clk_logic,
    input  logic        track,
    input  logic        rst_n,
    input  logic        range_pin,
    input  logic [31:1] t,
    input  logic [31:1] tb,
    output logic [4:0]  code,
    output logic        code_range,
    output logic        range_q
);

    logic rst_sync_n;

    flash_range range_logic (.clk(clk_logic), .track, .rst_n, .range_pin, .range_q, .code_range, .rst_sync_n);
    flash_encoder encoder (.clk(clk_logic), .rst_n(rst_sync_n), .t, .tb, .code);

endmodule
