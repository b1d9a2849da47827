// Thermometer-to-binary encoder of the flash converter, one cycle of latency.
// A three-input AND finds the 1-to-0 edge of the thermometer code from the comparators' SR latch outputs,
// and that line selects its Gray code from an OR-plane ROM. We register the Gray code and decode it to offset
// binary after the register, so a comparator still changing at the clock edge (t = tb = 1 for a moment)
// lights two adjacent lines and costs at most one LSB instead of a jump through the binary code.
// That holds only while the routed skew from two adjacent lines into a Gray bit they share stays under
// the one NAND delay by which t and tb overlap; a larger skew lets a late comparator drop the bit at the
// register edge (for example 10000 for 11000, binary 31 for 16), so the flow must report it.

`timescale 1ns / 1ps

module flash_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:1] t,
    input  logic [31:1] tb,
    output logic [4:0]  code
);

    logic [31:0] t_padded;
    logic [32:2] tb_padded;
    logic [31:1] line;
    logic [4:0]  gray_next;
    logic [4:0]  gray;

    function automatic logic [31:1] plane(input int b);
        for (int j = 1; j <= 31; j++) plane[j] = 1'((j ^ (j >> 1)) >> b);
    endfunction

    // Bubble correction
    // tb[1] is never needed because code 0 lights no line.
    assign t_padded  = {t, 1'b1};
    assign tb_padded = {1'b1, tb[31:2]};

    for (genvar j = 1; j <= 31; j++) begin : g_line
        assign line[j] = t_padded[j - 1] & t_padded[j] & tb_padded[j + 1];
    end

    // Gray ROM
    for (genvar b = 0; b < 5; b++) begin : g_plane
        localparam logic [31:1] ROWS = plane(b);
        assign gray_next[b] = |(line & ROWS);
    end

    // Gray register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) gray <= '0;
        else        gray <= gray_next;
    end

    // Gray to binary
    for (genvar b = 0; b < 5; b++) begin : g_binary
        assign code[b] = ^gray[4:b];
    end

endmodule
