// Self-checking testbench of the real-number model against the ideal transfer, run with +params=PATH

`timescale 1ns / 1ps

module flash_adc_model_tb;

    localparam real PERIOD = 10.0;
    localparam real NARROW_LSB = 12.5e-3;
    localparam real WIDE_LSB = 25.0e-3;
    localparam int PER_LSB = 8;
    localparam int RAMP_SAMPLES = 34 * PER_LSB + 1;
    localparam int MAX_SAMPLES = 1024;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       range_pin = 1'b0;
    real        vin = 0.0;
    logic [4:0] code;
    logic       code_range;

    int  failures = 0;
    int  unknowns = 0;
    int  checks = 0;
    bit  reset_seen = 1'b0;
    bit  checking = 1'b0;

    real ramp_start = 0.0, ramp_stop = 0.0, ramp_begin = 0.0, ramp_end = 1.0;
    logic range_at_fall = 1'b0;
    int  samples = 0;
    real sample_vin[MAX_SAMPLES];
    logic sample_range[MAX_SAMPLES];

    // Highest input read below each transition and lowest read at or above it, by range
    real below[2][1:31], above[2][1:31];
    real worst[2] = '{0.0, 0.0};

    flash_adc_model dut (.clk, .rst_n, .range_pin, .vin, .code, .code_range);

    initial forever #(PERIOD / 2) clk = ~clk;

    // Ramp, moved every 0.1 ns between clock edges
    initial begin
        #0.05;
        forever begin
            if ($realtime <= ramp_begin) vin = ramp_start;
            else if ($realtime >= ramp_end) vin = ramp_stop;
            else vin = ramp_start + (ramp_stop - ramp_start) * ($realtime - ramp_begin) / (ramp_end - ramp_begin);
            #0.1;
        end
    end

    // One sample point every clock period from the next rising edge
    task automatic ramp(input real start, input real stop, input int points);
        real next_edge;
        next_edge = ($floor(($realtime - PERIOD / 2) / PERIOD) + 1) * PERIOD + PERIOD / 2;
        ramp_start = start;
        ramp_stop = stop;
        ramp_begin = next_edge;
        ramp_end = next_edge + (points - 1) * PERIOD;
        repeat (points) @(posedge clk);
    endtask

    task automatic code_centres(input real lsb);
        for (int k = 0; k < 32; k++) ramp(((k * 13) % 32 - 15.5) * lsb, ((k * 13) % 32 - 15.5) * lsb, 1);
    endtask

    function automatic int ideal_code(input real level, input real lsb);
        ideal_code = 0;
        for (int j = 1; j <= 31; j++) if (level > (j - 16) * lsb) ideal_code++;
    endfunction

    // The range pin changes only 1 ns after a rising edge, so its value at the falling edge is the one the
    // next track phase takes
    always @(negedge clk) range_at_fall = range_pin;

    always @(posedge clk) begin
        if (samples < MAX_SAMPLES) begin
            sample_vin[samples] = vin;
            sample_range[samples] = range_at_fall;
        end
        samples++;
    end

    // Code of the sample from the edge before, 1 ns after the edge
    always @(posedge clk) begin : check_code
        int index, low, high, r;
        real lsb, level;
        #1;
        index = samples - 2;
        if (checking && index >= 0 && index < MAX_SAMPLES) begin
            checks++;
            r = sample_range[index];
            lsb = r ? WIDE_LSB : NARROW_LSB;
            level = sample_vin[index];
            low = ideal_code(level - lsb / 2, lsb);
            high = ideal_code(level + lsb / 2, lsb);
            if ($isunknown(code) || $isunknown(code_range)) begin
                failures++;
                $display("FAIL sample %0d: code %b, code_range %b", index, code, code_range);
            end else begin
                if (code < low || code > high) begin
                    failures++;
                    $display("FAIL sample %0d at %.5f V, range %0d: code %0d, expected %0d to %0d", index, level, r,
                             code, low, high);
                end
                if (code_range !== sample_range[index]) begin
                    failures++;
                    $display("FAIL sample %0d: code_range %b, expected %b", index, code_range, sample_range[index]);
                end
                for (int j = 1; j <= 31; j++) begin
                    if (code >= j && level < above[r][j]) above[r][j] = level;
                    if (code < j && level > below[r][j]) below[r][j] = level;
                end
            end
        end
    end

    initial begin
        $timeformat(-9, 2, " ns", 0);
        for (int r = 0; r < 2; r++) begin
            for (int j = 1; j <= 31; j++) begin
                below[r][j] = -1.0e3;
                above[r][j] = 1.0e3;
            end
        end

        // Reset
        #1 rst_n = 1'b0;
        #1;
        if (code !== 5'd0 || code_range !== 1'b0) begin
            failures++;
            $display("FAIL reset: code %b, code_range %b", code, code_range);
        end
        #30 rst_n = 1'b1;
        ramp_start = -(17.0 + 0.5 / PER_LSB) * NARROW_LSB;
        ramp_stop = ramp_start;
        repeat (4) @(posedge clk);
        #2 checking = 1'b1;

        // 0.4 Vpp range upward, then the 0.8 Vpp range downward, in steps of 1/PER_LSB that fall halfway
        // between the ideal transitions
        ramp(-(17.0 + 0.5 / PER_LSB) * NARROW_LSB, (17.0 - 0.5 / PER_LSB) * NARROW_LSB, RAMP_SAMPLES);
        #1 range_pin = 1'b1;
        ramp((17.0 + 0.5 / PER_LSB) * WIDE_LSB, -(17.0 - 0.5 / PER_LSB) * WIDE_LSB, RAMP_SAMPLES);

        // Code centres in scrambled order in both ranges, so that a code shown a cycle early or late is wrong
        code_centres(WIDE_LSB);
        #1 range_pin = 1'b0;
        code_centres(NARROW_LSB);
        repeat (2) @(posedge clk);
        #2 checking = 1'b0;

        // Every transition must be bracketed, within half an LSB of its ideal level
        for (int r = 0; r < 2; r++) begin
            for (int j = 1; j <= 31; j++) begin
                real lsb, error;
                lsb = r ? WIDE_LSB : NARROW_LSB;
                if (below[r][j] < -1.0 || above[r][j] > 1.0 || below[r][j] > above[r][j]) begin
                    failures++;
                    $display("FAIL range %0d transition %0d: not bracketed (%.5f to %.5f V)", r, j, below[r][j],
                             above[r][j]);
                end else begin
                    error = ((below[r][j] + above[r][j]) / 2 - (j - 16) * lsb) / lsb;
                    if (error < 0) error = -error;
                    if (error > worst[r]) worst[r] = error;
                    if (error > 0.5) begin
                        failures++;
                        $display("FAIL range %0d transition %0d: %.3f LSB from its ideal level", r, j, error);
                    end
                end
            end
        end

        $display("checks = %0d", checks);
        $display("transition_error_narrow_lsb = %.4f", worst[0]);
        $display("transition_error_wide_lsb = %.4f", worst[1]);
        $display("unknown_outputs = %0d", unknowns);
        $display("failures = %0d", failures);
        if (checks < 2 * RAMP_SAMPLES) $fatal(1, "flash_adc_model_tb: only %0d checks ran", checks);
        if (failures > 0) $fatal(1, "flash_adc_model_tb: %0d failures", failures);
        $finish;
    end

    // Unknown output at any time after the first reset
    always @(negedge rst_n) reset_seen = 1'b1;

    always @(code or code_range) begin
        #0.01;
        if (reset_seen && ($isunknown(code) || $isunknown(code_range))) begin
            unknowns++;
            failures++;
            $display("FAIL unknown output at %0t", $realtime);
        end
    end

endmodule
