// Range logic and reset synchronizer of the flash converter.
// range_q samples the range pin at the start of each track phase and holds the ladder's tap selectors and
// the averaging links until the next one, so the references only move after the comparators have decided.
// range_s copies range_q at the sampling edge, and code_range loads it beside the Gray register, so every
// code leaves with the range it was converted in. rst_n is asserted at once and released through two
// flip-flops on clk, and rst_sync_n also clears the encoder, so no register leaves reset on its own.

`timescale 1ns / 1ps

module flash_range (
    input  logic clk,
    input  logic track,
    input  logic rst_n,
    input  logic range_pin,
    output logic range_q,
    output logic code_range,
    output logic rst_sync_n
);

    logic rst_meta_n;
    logic range_s;

    // Reset synchronizer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) {rst_sync_n, rst_meta_n} <= 2'b00;
        else        {rst_sync_n, rst_meta_n} <= {rst_meta_n, 1'b1};
    end

    // Range for the next decision
    always_ff @(posedge track or negedge rst_sync_n) begin
        if (!rst_sync_n) range_q <= 1'b0;
        else             range_q <= range_pin;
    end

    // Range of the held sample, then of the registered code
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) {code_range, range_s} <= 2'b00;
        else             {code_range, range_s} <= {range_s, range_q};
    end

endmodule
