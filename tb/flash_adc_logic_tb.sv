// Logic bench: the real-number model's codes and code_range against its transfer, with range changes and resets

`timescale 1ns / 1ps

module flash_adc_logic_tb;

    localparam real PERIOD = 10.0;
    localparam real INPUT_PHASE = 2.0;
    localparam real CHECK_PHASE = 1.0;
    localparam real NARROW_LSB = 12.5e-3;
    localparam real WIDE_LSB = 25.0e-3;

    // t_d of tests/cases/model_ideal.params. The range pin never moves closer than 0.1 ns to the track edge.
    localparam real TRACK_DELAY = 0.7;

    // Every input is (4 m + 2) units: half a narrow LSB and a quarter of a wide LSB from the nearest ideal
    // transition. The model pulls its end transitions in by at most 0.1 LSB, so every code is exact.
    localparam real UNIT = 3.125e-3;
    localparam real MARGIN_LSB = 0.25;

    localparam int SEED = 7;

    // Phases of the range pin changes after the rising edge, on both sides of the track edge at 5.7 ns
    real phases[12] = '{0.1, 1.5, 3.0, 4.9, 5.5, 5.6, 5.8, 5.9, 7.0, 8.5, 9.5, 9.9};

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       range_pin = 1'b0;
    real        vin = 0.0;
    logic [4:0] code;
    logic       code_range;

    int failures = 0;
    int unknowns = 0;
    int checks = 0;
    int range_changes = 0;
    int resets = 0;
    bit checking = 1'b0;
    bit reset_seen = 1'b0;
    int seed = SEED;
    real last_level = 0.0;

    // Reference registers, driven from the bench's own stimulus
    bit   model_meta = 1'b0;
    bit   model_sync = 1'b0;
    logic model_range_q = 1'b0;
    real  held_level = 0.0;
    logic held_range = 1'b0;
    int   expected_code = 0;
    logic expected_range = 1'b0;
    int   previous_code = -1;
    int   repeats = 0;

    flash_adc_model dut (.clk, .rst_n, .range_pin, .vin, .code, .code_range);

    initial forever #(PERIOD / 2) clk = ~clk;

    // Transfer

    function automatic int ideal_code(input real level, input logic range_value);
        real lsb;
        lsb = range_value ? WIDE_LSB : NARROW_LSB;
        ideal_code = 0;
        for (int j = 1; j <= 31; j++) if (level > (j - 16) * lsb) ideal_code++;
    endfunction

    function automatic real level_of(input int m);
        return (4 * m + 2) * UNIT;
    endfunction

    // Distance of a level from the nearest transition of either range, in that range's LSB
    function automatic real margin(input real level);
        real lsb, distance;
        margin = 1.0e3;
        for (int r = 0; r < 2; r++) begin
            lsb = r ? WIDE_LSB : NARROW_LSB;
            for (int j = 1; j <= 31; j++) begin
                distance = (level - (j - 16) * lsb) / lsb;
                if (distance < 0) distance = -distance;
                if (distance < margin) margin = distance;
            end
        end
    endfunction

    // A level whose code is not zero and differs between the ranges and from the codes of both levels
    // given, in either range. A sample converted in the wrong range, a code shown a cycle early or late and
    // a register left in reset are then all wrong codes.
    function automatic real pick(input real earlier, input real later);
        real level;
        int  narrow, wide;
        for (int attempt = 0; attempt < 1000; attempt++) begin
            level = level_of($dist_uniform(seed, -15, 29));
            narrow = ideal_code(level, 1'b0);
            wide = ideal_code(level, 1'b1);
            if (narrow != wide && narrow != 0
                && narrow != ideal_code(earlier, 1'b0) && narrow != ideal_code(earlier, 1'b1)
                && wide != ideal_code(earlier, 1'b0) && wide != ideal_code(earlier, 1'b1)
                && narrow != ideal_code(later, 1'b0) && narrow != ideal_code(later, 1'b1)
                && wide != ideal_code(later, 1'b0) && wide != ideal_code(later, 1'b1))
                return level;
        end
        $fatal(1, "flash_adc_logic_tb: no level found");
    endfunction

    // Stimulus
    // Each task waits for a rising edge and sets the input of the next sample INPUT_PHASE after it, while
    // the T/H holds. A pin or reset event falls at its own phase in the same cycle.

    task automatic apply(input real level);
        if (margin(level) < MARGIN_LSB - 1.0e-6) $fatal(1, "flash_adc_logic_tb: level %.5f V too near a transition", level);
        vin = level;
        last_level = level;
    endtask

    task automatic sample(input real level);
        @(posedge clk);
        #(INPUT_PHASE) apply(level);
    endtask

    task automatic random_samples(input int count);
        repeat (count) sample(pick(last_level, last_level));
    endtask

    task automatic sample_with_pin(input real phase, input logic value);
        @(posedge clk);
        range_changes++;
        fork
            #(INPUT_PHASE) apply(pick(last_level, last_level));
            #(phase) range_pin = value;
        join
    endtask

    // The pin changes at first_phase and back at second_phase of the same cycle
    task automatic pin_pulse(input real first_phase, input real second_phase);
        @(posedge clk);
        range_changes += 2;
        fork
            #(INPUT_PHASE) apply(pick(last_level, last_level));
            #(first_phase) range_pin = !range_pin;
            #(second_phase) range_pin = !range_pin;
        join
    endtask

    task automatic sample_with_reset(input real phase, input logic value);
        @(posedge clk);
        fork
            #(INPUT_PHASE) apply(pick(last_level, last_level));
            #(phase) rst_n = value;
        join
    endtask

    // Reset asserted at one phase and released at another, cycles later, with the pin at a given value
    task automatic reset_cycle(input real assert_phase, input int cycles, input real release_phase, input logic pin);
        resets++;
        range_pin = pin;
        sample_with_reset(assert_phase, 1'b0);
        random_samples(cycles - 1);
        sample_with_reset(release_phase, 1'b1);
        random_samples(4);
    endtask

    // Codes in the order c = 13 k mod 32, so that every code differs from the one before it
    task automatic staircase(input logic range_value);
        for (int k = 0; k < 32; k++) begin
            int c;
            c = (13 * k) % 32;
            if (range_value) sample(level_of(2 * (c - 16) + k % 2));
            else sample(level_of(c - 16));
        end
    endtask

    // Reference
    // The register loads on an edge only once rst_sync_n, the second flip-flop after rst_n, was high before
    // it. range_q takes the pin at each track edge, and is held at 0 while rst_sync_n is low.

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        model_meta = 1'b0;
        model_sync = 1'b0;
        model_range_q = 1'b0;
        expected_code = 0;
        expected_range = 1'b0;
    end

    always @(posedge clk) begin
        if (model_sync) begin
            expected_code = ideal_code(held_level, held_range);
            expected_range = held_range;
            if (checking && expected_code == previous_code) repeats++;
            previous_code = expected_code;
        end else begin
            previous_code = -1;
        end
        held_level = vin;
        held_range = model_range_q;
        if (rst_n === 1'b1) begin
            model_sync = model_meta;
            model_meta = 1'b1;
        end
    end

    always @(negedge clk) begin
        #(TRACK_DELAY);
        model_range_q = model_sync ? range_pin : 1'b0;
    end

    // Checks
    always @(posedge clk) begin
        #(CHECK_PHASE);
        if (checking) begin
            checks++;
            if ($isunknown(code) || $isunknown(code_range)) begin
                failures++;
                $display("FAIL at %0t: code %b, code_range %b", $realtime, code, code_range);
            end else if (code != expected_code || code_range != expected_range) begin
                failures++;
                $display("FAIL at %0t: code %0d range %0d, expected %0d range %0d", $realtime, code, code_range,
                         expected_code, expected_range);
            end
        end
    end

    always @(code or code_range) begin
        #0.01;
        if (reset_seen && ($isunknown(code) || $isunknown(code_range))) begin
            unknowns++;
            failures++;
            $display("FAIL unknown output at %0t", $realtime);
        end
    end

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // Power-up reset, released after the first track edge
        apply(level_of(3));
        #1 rst_n = 1'b0;
        #0.5 checking = 1'b1;
        repeat (2) sample(pick(last_level, last_level));
        sample_with_reset(6.3, 1'b1);
        random_samples(4);

        // Both ranges across every code and beyond both ends
        sample(pick(last_level, level_of(-16)));
        staircase(1'b0);
        sample(level_of(20));
        sample(level_of(-20));
        sample_with_pin(3.0, 1'b1);
        random_samples(2);
        sample(pick(last_level, level_of(-32)));
        staircase(1'b1);
        sample(level_of(33));
        sample(level_of(-34));
        random_samples(2);

        // Range changes at every phase of the list, both ways
        foreach (phases[i]) begin
            sample_with_pin(phases[i], 1'b0);
            random_samples(2);
            sample_with_pin(phases[i], 1'b1);
            random_samples(2);
        end

        // Pulses on the pin: across one track edge a single sample is converted in the other range, and
        // within one side of it none is
        for (int pin = 0; pin < 2; pin++) begin
            range_pin = pin;
            random_samples(3);
            pin_pulse(4.0, 6.5);
            random_samples(3);
            pin_pulse(5.4, 6.0);
            random_samples(3);
            pin_pulse(1.0, 5.0);
            random_samples(3);
            pin_pulse(6.0, 9.0);
            random_samples(3);
        end

        // Resets in the middle of the run, asserted and released on both sides of each edge
        reset_cycle(0.5, 2, 7.2, 1'b1);
        reset_cycle(4.0, 1, 5.5, 1'b1);
        reset_cycle(6.2, 3, 9.8, 1'b0);
        reset_cycle(9.5, 2, 0.4, 1'b1);
        reset_cycle(5.8, 1, 5.9, 1'b0);
        reset_cycle(3.0, 1, 4.9, 1'b1);
        reset_cycle(8.0, 1, 2.5, 1'b1);

        // A reset pulse inside one cycle, and one that lands beside a range change
        resets++;
        @(posedge clk);
        fork
            #(INPUT_PHASE) apply(pick(last_level, last_level));
            #3.0 rst_n = 1'b0;
            #3.5 rst_n = 1'b1;
        join
        random_samples(4);
        resets++;
        @(posedge clk);
        range_changes++;
        fork
            #(INPUT_PHASE) apply(pick(last_level, last_level));
            #3.0 range_pin = !range_pin;
            #4.0 rst_n = 1'b0;
        join
        random_samples(1);
        sample_with_reset(8.0, 1'b1);
        random_samples(4);

        repeat (2) @(posedge clk);
        #2 checking = 1'b0;

        $display("checks = %0d", checks);
        $display("range_changes = %0d", range_changes);
        $display("resets = %0d", resets);
        $display("failures = %0d", failures);
        if (repeats > 0) $fatal(1, "flash_adc_logic_tb: %0d expected codes repeat the one before", repeats);
        if (checks < 250) $fatal(1, "flash_adc_logic_tb: only %0d checks ran", checks);
        $finish;
    end

endmodule
