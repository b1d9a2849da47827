// Records of the real-number model for the model bench: a coherent sine or a slow staircase
// +params=PATH +out=PATH +mode=sine|ramp +points=N, then +cycles=C +amplitude=V (sine) or +start=V +stop=V (ramp)

`timescale 1ns / 1ps

module flash_adc_model_record_tb;

    localparam real PERIOD = 10.0;
    localparam real PI = 3.14159265358979;
    localparam int SETTLE = 6;

    // The sine is recomputed this often, so the model reads it within 10 ps of its own instants
    localparam real INPUT_STEP = 0.02;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range_pin = 1'b0;
    real        vin = 0.0;
    logic [4:0] code;
    logic       code_range;

    string mode, out;
    int    points, cycles, fd;
    real   amplitude, start, stop, phase;

    flash_adc_model dut (.clk, .rst_n, .range_pin, .vin, .code, .code_range);

    initial forever #(PERIOD / 2) clk = ~clk;

    function automatic real level(input int sample);
        return start + (stop - start) * sample / (points - 1);
    endfunction

    initial begin
        if (!$value$plusargs("out=%s", out)) $fatal(1, "record: no +out=PATH");
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "record: no +mode=sine|ramp");
        if (!$value$plusargs("points=%d", points) || points < 2) $fatal(1, "record: +points=N of 2 or more");
        if (mode == "sine") begin
            if (!$value$plusargs("cycles=%d", cycles) || cycles < 1) $fatal(1, "record: +cycles=C of 1 or more");
            if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "record: no +amplitude=V");
        end else if (mode == "ramp") begin
            if (!$value$plusargs("start=%f", start) || !$value$plusargs("stop=%f", stop))
                $fatal(1, "record: +start=V and +stop=V");
        end else begin
            $fatal(1, "record: unknown mode %s", mode);
        end
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "record: cannot open %s", out);
        // an arbitrary phase, so that no sample falls on a symmetry of the sine
        phase = 0.3;
    end

    // Sine input, the record's first sample at the first rising edge after SETTLE cycles
    initial begin
        #0.001;
        if (mode == "sine") begin
            forever begin
                vin = amplitude * $sin(2.0 * PI * cycles * ($realtime / PERIOD - SETTLE) / points + phase);
                #(INPUT_STEP);
            end
        end
    end

    // Staircase: each level is set 2 ns into the track phase that precedes its sampling edge
    initial begin
        #0.001;
        if (mode == "ramp") begin
            vin = level(0);
            @(posedge clk);
            for (int sample = 0; sample < points + SETTLE; sample++) begin
                @(negedge clk);
                #2.5 vin = level(sample < SETTLE ? 0 : sample - SETTLE);
            end
        end
    end

    // Ramp: at each decision, the held differential and the 31 comparator inputs without noise, then the
    // code that the decision gives, 1 ns after the rising edge that loads it.
    // Sine: the code, read 1 ns after each rising edge, which is the sample of the edge before.
    initial begin : recorder
        rst_n = 1'b0;
        #(2 * PERIOD + 1) rst_n = 1'b1;
        if (mode == "ramp") begin
            repeat (SETTLE + 1) @(negedge clk);
            for (int sample = 0; sample < points; sample++) begin
                #0.001;
                $fwrite(fd, "%.9e", dut.hold_p - dut.hold_n);
                for (int j = 1; j <= 31; j++)
                    $fwrite(fd, " %.9e", dut.averaged[j + dut.SHIFT] - dut.comparator_offset[j]);
                #6;
                if ($isunknown(code)) $fatal(1, "record: unknown code at %0t", $realtime);
                $fwrite(fd, " %0d\n", code);
                @(negedge clk);
            end
        end else begin
            // the first sample is taken at edge SETTLE and read at edge SETTLE + 1
            while ($realtime < (SETTLE + 1) * PERIOD) @(posedge clk);
            for (int sample = 0; sample < points; sample++) begin
                #1;
                if ($isunknown(code)) $fatal(1, "record: unknown code at %0t", $realtime);
                $fwrite(fd, "%0d\n", code);
                @(posedge clk);
            end
        end
        $fclose(fd);
        $finish;
    end

endmodule
