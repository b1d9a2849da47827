// Self-checking testbench of the flash encoder

`timescale 1ns / 1ps

module flash_encoder_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic [31:1] t;
    logic [31:1] tb;
    logic [4:0]  code;

    int failures = 0;
    int unknowns = 0;
    int checks = 0;
    bit reset_seen = 1'b0;

    flash_encoder dut (.clk, .rst_n, .t, .tb, .code);

    function automatic logic [31:1] thermometer(input int level);
        for (int j = 1; j <= 31; j++) thermometer[j] = (j <= level);
    endfunction

    task automatic expect_code(input string what, input int low, input int high);
        checks++;
        if ($isunknown(code)) begin
            failures++;
            $display("FAIL %s: code is %b", what, code);
        end else if (code < low || code > high) begin
            failures++;
            if (low == high) $display("FAIL %s: code %0d, expected %0d", what, code, low);
            else $display("FAIL %s: code %0d, expected %0d to %0d", what, code, low, high);
        end
    endtask

    // Inputs change in the low phase, as the SR latches do after regeneration
    task automatic capture(input logic [31:1] t_value, input logic [31:1] tb_value);
        t  = t_value;
        tb = tb_value;
        #4 clk = 1'b1;
        #1;
    endtask

    task automatic low_phase;
        #4 clk = 1'b0;
        #1;
    endtask

    task automatic present(input string what, input logic [31:1] t_value, input logic [31:1] tb_value,
                           input int low, input int high);
        capture(t_value, tb_value);
        expect_code(what, low, high);
        low_phase();
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // Asynchronous reset with unknown comparator outputs and no clock
        t  = 'x;
        tb = 'x;
        #1 rst_n = 1'b0;
        #1 expect_code("reset asserted", 0, 0);

        // Clock edges while reset is held
        present("clocked in reset", thermometer(31), ~thermometer(31), 0, 0);

        t  = thermometer(0);
        tb = ~thermometer(0);
        #1 rst_n = 1'b1;
        #1 expect_code("reset released", 0, 0);
        low_phase();

        // Every thermometer code
        for (int c = 0; c <= 31; c++)
            present($sformatf("thermometer %0d", c), thermometer(c), ~thermometer(c), c, c);

        // Comparator k caught mid-change, rising then falling
        for (int k = 1; k <= 31; k++) begin
            present($sformatf("boundary %0d old", k), thermometer(k - 1), ~thermometer(k - 1), k - 1, k - 1);
            present($sformatf("boundary %0d both high", k), thermometer(k), ~thermometer(k - 1), k - 1, k);
            present($sformatf("boundary %0d new", k), thermometer(k), ~thermometer(k), k, k);
            present($sformatf("boundary %0d both high back", k), thermometer(k), ~thermometer(k - 1), k - 1, k);
            present($sformatf("boundary %0d old back", k), thermometer(k - 1), ~thermometer(k - 1), k - 1, k - 1);
        end

        // A lone 1 above a 0 is a bubble and must not light its line
        for (int k = 1; k <= 29; k++) begin
            logic [31:1] bubble;
            bubble = thermometer(k);
            bubble[k + 2] = 1'b1;
            present($sformatf("bubble above %0d", k), bubble, ~bubble, k, k);
        end

        // Reset asserted between clock edges must clear the code at once
        present("before mid-cycle reset", thermometer(21), ~thermometer(21), 21, 21);
        #1 rst_n = 1'b0;
        #1 expect_code("mid-cycle reset", 0, 0);
        #1 rst_n = 1'b1;
        #1 expect_code("after mid-cycle reset", 0, 0);
        present("first code after reset", thermometer(9), ~thermometer(9), 9, 9);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "flash_encoder_tb: %0d failures", failures);
        $finish;
    end

    // Unknown output at any time after the first reset
    always @(negedge rst_n) reset_seen = 1'b1;

    // Look 10 ps after each change, so the delta-cycle ripple through the XORs is not counted
    always @(code) begin
        #0.01;
        if (reset_seen && $isunknown(code)) begin
            unknowns++;
            failures++;
            $display("FAIL code unknown at %0t", $realtime);
        end
    end

endmodule
