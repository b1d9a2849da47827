// Self-checking testbench of the range logic with the encoder behind its reset synchronizer

`timescale 1ns / 1ps

module flash_range_tb;

    localparam real PERIOD = 10.0;
    localparam real FALL = 5.0;
    localparam real TRACK_DELAY = 0.7;
    localparam int LEVEL = 20;
    real near_edges[5] = '{0.05, 4.95, 5.6, 5.8, 9.9};

    logic        clk = 1'b0;
    logic        track = 1'b0;
    logic        rst_n = 1'b1;
    logic        range_pin = 1'b0;
    logic        range_q;
    logic        code_range;
    logic        rst_sync_n;
    logic [31:1] t;
    logic [31:1] tb;
    logic [4:0]  code;

    int failures = 0;
    int unknowns = 0;
    int checks = 0;
    bit reset_seen = 1'b0;

    flash_range range_logic (.clk, .track, .rst_n, .range_pin, .range_q, .code_range, .rst_sync_n);
    flash_encoder encoder (.clk, .rst_n(rst_sync_n), .t, .tb, .code);

    // clk rises at every multiple of PERIOD; track rises TRACK_DELAY after the falling edge and falls with
    // the next rising edge, as flash_clock makes it
    initial begin
        #PERIOD;
        forever begin
            clk = 1'b1;
            track = 1'b0;
            #FALL clk = 1'b0;
            #TRACK_DELAY track = 1'b1;
            #(PERIOD - FALL - TRACK_DELAY);
        end
    end

    function automatic logic [31:1] thermometer(input int level);
        for (int j = 1; j <= 31; j++) thermometer[j] = (j <= level);
    endfunction

    task automatic check(input string what, input logic got, input logic expected);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("FAIL %s at %0t: got %b, expected %b", what, $realtime, got, expected);
        end
    endtask

    function automatic real next_track_rise(input real after);
        real rise;
        rise = $floor(after / PERIOD) * PERIOD + FALL + TRACK_DELAY;
        if (rise <= after) rise += PERIOD;
        return rise;
    endfunction

    // The pin changes phase ns after a rising edge. The track edge that follows it loads range_q, the
    // sampling edge after that takes the first sample in the new range, and the edge after that shows its
    // code with the new code_range.
    task automatic toggle(input real phase, input logic value);
        real changed, track_edge, first_sample, shown;
        @(posedge clk);
        #phase;
        changed = $realtime;
        range_pin = value;
        track_edge = next_track_rise(changed);
        first_sample = ($floor(track_edge / PERIOD) + 1) * PERIOD;
        shown = first_sample + PERIOD;

        #(track_edge - 0.1 - $realtime);
        check($sformatf("range_q before the track edge, toggle at phase %0.2f", phase), range_q, !value);
        #0.2;
        check($sformatf("range_q after the track edge, toggle at phase %0.2f", phase), range_q, value);
        #(shown - 0.5 - $realtime);
        check($sformatf("code_range before the first new code, toggle at phase %0.2f", phase), code_range, !value);
        #1.0;
        check($sformatf("code_range with the first new code, toggle at phase %0.2f", phase), code_range, value);
        repeat (2) @(posedge clk);
    endtask

    // rst_n is released phase ns after a rising edge with range high and a steady level at the encoder.
    // Until the registers leave reset together, the code reads 0; after that it is LEVEL, and code_range
    // is 0 for the one sample converted while range_q was still in reset, then 1.
    task automatic release_reset(input real phase);
        @(posedge clk);
        #1 rst_n = 1'b0;
        #1;
        check("code cleared in reset", code == 5'd0, 1'b1);
        check("code_range cleared in reset", code_range, 1'b0);
        check("range_q cleared in reset", range_q, 1'b0);
        repeat (2) @(posedge clk);
        #phase rst_n = 1'b1;
        repeat (5) begin
            @(posedge clk);
            #1;
            checks++;
            if (code !== 5'd0 && code !== 5'(LEVEL)) begin
                failures++;
                $display("FAIL release at phase %0.2f: code %0d at %0t, expected 0 or %0d", phase, code, $realtime,
                         LEVEL);
            end
            if (code === 5'd0) check($sformatf("code_range while in reset, release at phase %0.2f", phase),
                                     code_range, 1'b0);
        end
        check($sformatf("code after release at phase %0.2f", phase), code == 5'(LEVEL), 1'b1);
        check($sformatf("code_range after release at phase %0.2f", phase), code_range, 1'b1);
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);
        t = thermometer(LEVEL);
        tb = ~thermometer(LEVEL);

        // Power-up reset
        #1 rst_n = 1'b0;
        #1;
        check("code_range in power-up reset", code_range, 1'b0);
        check("range_q in power-up reset", range_q, 1'b0);
        #30 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // Range changes at every phase of the cycle, both ways, and close to each edge
        for (int step = 0; step < 20; step++) begin
            toggle(0.25 + step * 0.5, 1'b1);
            toggle(0.25 + step * 0.5, 1'b0);
        end
        foreach (near_edges[i]) begin
            toggle(near_edges[i], 1'b1);
            toggle(near_edges[i], 1'b0);
        end

        // Reset released at every phase of the cycle
        range_pin = 1'b1;
        for (int step = 0; step < 100; step++) release_reset(step * 0.1);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "flash_range_tb: %0d failures", failures);
        $finish;
    end

    // Unknown output at any time after the first reset
    always @(negedge rst_n) reset_seen = 1'b1;

    always @(code or code_range or range_q) begin
        #0.01;
        if (reset_seen && ($isunknown(code) || $isunknown(code_range) || $isunknown(range_q))) begin
            unknowns++;
            failures++;
            $display("FAIL unknown output at %0t", $realtime);
        end
    end

endmodule
