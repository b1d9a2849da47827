// Reset test of the real-number model: rst_n released at every phase of the clock, no unknown output bit after

`timescale 1ns / 1ps

module flash_adc_reset_tb;

    localparam real PERIOD = 10.0;
    localparam int PHASES = 100;
    localparam real STEP = PERIOD / PHASES;
    localparam real UNIT = 3.125e-3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       range_pin = 1'b0;
    real        vin = 0.0;
    logic [4:0] code;
    logic       code_range;

    int unknown_bits = 0;
    int looks = 0;
    int releases = 0;
    bit reset_seen = 1'b0;

    flash_adc_model dut (.clk, .rst_n, .range_pin, .vin, .code, .code_range);

    initial forever #(PERIOD / 2) clk = ~clk;

    function automatic int unknown_count(input logic [5:0] bits);
        unknown_count = 0;
        foreach (bits[i]) if ($isunknown(bits[i])) unknown_count++;
    endfunction

    task automatic look;
        int count;
        looks++;
        count = unknown_count({code, code_range});
        if (reset_seen && count > 0) begin
            unknown_bits += count;
            $display("FAIL at %0t: code %b, code_range %b", $realtime, code, code_range);
        end
    endtask

    // Input and range keep moving through every trial: a new level each cycle 2 ns after the rising edge,
    // and the pin toggled every third cycle at 3.3 ns, so the registers leave reset on changing data
    initial begin
        int step;
        step = 0;
        forever begin
            @(posedge clk);
            step++;
            #2 vin = (4 * ((step * 13) % 46 - 15) + 2) * UNIT;
            if (step % 3 == 0) #1.3 range_pin = !range_pin;
        end
    end

    // Outputs looked at 10 ps after every change and 1 ns after every clock edge
    always @(code or code_range) #0.01 look();
    always @(clk) #1 look();

    // Assertion phases run over the same grid, half a step off and in another order
    initial begin
        $timeformat(-9, 2, " ns", 0);
        #1 rst_n = 1'b0;
        reset_seen = 1'b1;
        repeat (2) @(posedge clk);

        for (int i = 0; i < PHASES; i++) begin
            @(posedge clk);
            #(((i * 37) % PHASES + 0.5) * STEP) rst_n = 1'b0;
            @(posedge clk);
            #(i * STEP) rst_n = 1'b1;
            releases++;
            repeat (3) @(posedge clk);
            #1;
        end

        repeat (2) @(posedge clk);
        $display("releases = %0d", releases);
        $display("looks = %0d", looks);
        $display("unknown_outputs = %0d", unknown_bits);
        if (looks < PHASES * 10) $fatal(1, "flash_adc_reset_tb: only %0d looks", looks);
        $finish;
    end

endmodule
