// Real-number model of the flash converter around the same encoder and range logic as the transistor benches.
// The T/H and the averaging network are stepped in real time while the T/H tracks, since only then does the
// input reach the hold nodes. At the falling clk edge the network is stepped from the sampling edge up to that
// instant and the 31 comparators decide on it. Every parameter comes from the file named by +params=PATH.

`timescale 1ns / 1ps

module flash_adc_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_pin,
    input  real        vin,
    output logic [4:0] code,
    output logic       code_range
);

    localparam int SLOTS = 43;
    localparam int SHIFT = 5;       // slot k holds preamplifier j = k - SHIFT
    localparam int TAPS = 65;
    localparam int POINTS = 16;
    localparam int NAMES = 19;

    // Times equal to within 1 fs are the same instant
    localparam real TOLERANCE = 1.0e-6;

    // Parameters, times in ns once loaded
    real vcm, vrefn, vrefp, track_delay, hold_step, track_step, ladder_tau, noise_sigma;
    int  seed;
    real ratio[2];
    real tap_error[TAPS];
    real preamp_offset[SLOTS], preamp_gain[SLOTS], preamp_swing[SLOTS], capacitance[SLOTS];
    real comparator_offset[1:31];
    real th_level[POINTS], th_tau[POINTS], th_pedestal[POINTS];
    int  th_points;
    bit  ready = 1'b0;

    // State
    logic        track = 1'b0;
    logic        range_q;
    logic        rst_sync_n;
    logic [31:1] t;
    logic [31:1] tb;

    real hold_p, hold_n, input_p, input_n, th_time;
    bit  tracking = 1'b0;

    int  range_active = 0;
    real reference[SLOTS], reference_start[SLOTS], reference_target[SLOTS];
    real reference_time;
    bit  moving = 1'b0;

    real drive[SLOTS], averaged[SLOTS], forward[SLOTS];
    real cap_step[SLOTS], pivot[SLOTS], coupling[SLOTS];
    real factor_dt = -1.0;
    int  factor_range = -1;
    real net_time = 0.0;

    flash_range range_logic (.clk, .track, .rst_n, .range_pin, .range_q, .code_range, .rst_sync_n);
    flash_encoder encoder (.clk, .rst_n(rst_sync_n), .t, .tb, .code);

    // Parameter file
    string names[NAMES] = '{"vcm", "vrefn", "vrefp", "t_d", "hold_step", "track_step", "ladder_tau",
                            "noise_estimate", "seed", "r1_r0", "tap_error", "preamp_offset", "preamp_gain",
                            "preamp_bandwidth", "preamp_swing", "comparator_offset", "th_level", "th_tau",
                            "th_pedestal"};
    int  first_index[NAMES] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0};
    int  last_index[NAMES] = '{0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 64, 42, 42, 42, 42, 31, 15, 15, 15};
    bit  scalar[NAMES] = '{1, 1, 1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    bit  [TAPS-1:0] given[NAMES];
    real value[NAMES][TAPS];
    string path;

    function automatic int name_id(input string name);
        for (int id = 0; id < NAMES; id++) if (names[id] == name) return id;
        return -1;
    endfunction

    task automatic read_number(input string text, output real number, output bit valid);
        string rest;
        rest = "";
        valid = $sscanf(text, "%g%s", number, rest) == 1 && number == number;
    endtask

    task automatic read_parameters;
        int fd, line_number, count, id, index, level_id, last;
        string line, name, first, second, extra;
        real number, position;
        bit valid;

        if (!$value$plusargs("params=%s", path)) $fatal(1, "flash_adc_model: no +params=PATH given");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "flash_adc_model: cannot open %s", path);
        foreach (given[id]) given[id] = '0;
        line_number = 0;

        while ($fgets(line, fd)) begin
            line_number++;
            for (int i = 0; i < line.len(); i++) begin
                if (line[i] == "#") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            end
            name = "";
            first = "";
            second = "";
            extra = "";
            count = $sscanf(line, "%s %s %s %s", name, first, second, extra);
            if (count <= 0 || name == "") continue;
            id = name_id(name);
            if (id < 0) $fatal(1, "%s:%0d: unknown parameter %s", path, line_number, name);
            if (count == 2) begin
                if (name == "th_level") $fatal(1, "%s:%0d: th_level needs an index", path, line_number);
                read_number(first, number, valid);
                if (!valid) $fatal(1, "%s:%0d: %s is not a number", path, line_number, first);
                for (int i = first_index[id]; i <= last_index[id]; i++) begin
                    value[id][i] = number;
                    given[id][i] = 1'b1;
                end
            end else if (count == 3) begin
                if (scalar[id]) $fatal(1, "%s:%0d: %s takes no index", path, line_number, name);
                read_number(first, position, valid);
                if (!valid || position != $floor(position))
                    $fatal(1, "%s:%0d: index %s is not an integer", path, line_number, first);
                index = int'(position);
                if (index < first_index[id] || index > last_index[id])
                    $fatal(1, "%s:%0d: %s index %0d outside %0d to %0d", path, line_number, name, index,
                           first_index[id], last_index[id]);
                read_number(second, number, valid);
                if (!valid) $fatal(1, "%s:%0d: %s is not a number", path, line_number, second);
                value[id][index] = number;
                given[id][index] = 1'b1;
            end else begin
                $fatal(1, "%s:%0d: expected 'name value' or 'name index value'", path, line_number);
            end
        end
        $fclose(fd);

        // The T/H table, the last three names, is as long as its run of th_level points from index 0
        level_id = name_id("th_level");
        th_points = 0;
        while (th_points < POINTS && given[level_id][th_points]) th_points++;
        if (th_points == 0) $fatal(1, "%s: th_level 0 is missing", path);
        if ((given[level_id] >> th_points) != 0)
            $fatal(1, "%s: th_level points must run from index 0 without a gap", path);
        for (int id = 0; id < NAMES; id++) begin
            last = (id >= level_id) ? th_points - 1 : last_index[id];
            for (int i = first_index[id]; i <= last; i++)
                if (!given[id][i]) $fatal(1, "%s: %s %0d is missing", path, names[id], i);
        end
    endtask

    function automatic real setting(input string name, input int index = 0);
        return value[name_id(name)][index];
    endfunction

    task automatic check_range(input string name, input int index, input real low, input bit low_open,
                               input real high);
        real number;
        number = setting(name, index);
        if (number < low || (low_open && number == low) || number > high)
            $fatal(1, "%s: %s %0d = %g is out of range", path, name, index, number);
    endtask

    task automatic load_parameters;
        read_parameters();

        check_range("vrefp", 0, setting("vrefn"), 1'b1, 1.0e3);
        check_range("t_d", 0, 0.0, 1'b0, 5.0e-9);
        check_range("hold_step", 0, 0.0, 1'b1, 1.0e-9);
        check_range("track_step", 0, 0.0, 1'b1, 1.0e-9);
        check_range("ladder_tau", 0, 0.0, 1'b0, 1.0e-6);
        check_range("noise_estimate", 0, 0.0, 1'b0, 1.0);
        for (int r = 0; r < 2; r++) check_range("r1_r0", r, 0.0, 1'b1, 1.0e3);
        for (int k = 0; k < SLOTS; k++) begin
            check_range("preamp_gain", k, 0.0, 1'b1, 1.0e3);
            check_range("preamp_bandwidth", k, 0.0, 1'b1, 1.0e12);
            check_range("preamp_swing", k, 0.0, 1'b1, 1.0e3);
        end
        for (int i = 0; i < th_points; i++) begin
            check_range("th_tau", i, 0.0, 1'b0, 1.0e-6);
            if (i > 0 && setting("th_level", i) <= setting("th_level", i - 1))
                $fatal(1, "%s: th_level must rise with its index", path);
        end
        if (setting("seed") != $floor(setting("seed"))) $fatal(1, "%s: seed must be an integer", path);

        vcm = setting("vcm");
        vrefn = setting("vrefn");
        vrefp = setting("vrefp");
        track_delay = setting("t_d") * 1.0e9;
        hold_step = setting("hold_step") * 1.0e9;
        track_step = setting("track_step") * 1.0e9;
        ladder_tau = setting("ladder_tau") * 1.0e9;
        noise_sigma = setting("noise_estimate");
        seed = int'(setting("seed"));
        for (int r = 0; r < 2; r++) ratio[r] = setting("r1_r0", r);
        for (int i = 0; i < TAPS; i++) tap_error[i] = setting("tap_error", i);
        for (int k = 0; k < SLOTS; k++) begin
            preamp_offset[k] = setting("preamp_offset", k);
            preamp_gain[k] = setting("preamp_gain", k);
            preamp_swing[k] = setting("preamp_swing", k);
            // Output node capacitance against unit conductance (1/R0), in ns
            capacitance[k] = 1.0e9 / (2.0 * 3.14159265358979 * setting("preamp_bandwidth", k));
        end
        for (int j = 1; j <= 31; j++) comparator_offset[j] = setting("comparator_offset", j);
        for (int i = 0; i < th_points; i++) begin
            th_level[i] = setting("th_level", i);
            th_tau[i] = setting("th_tau", i) * 1.0e9;
            th_pedestal[i] = setting("th_pedestal", i);
        end
    endtask

    // T/H

    function automatic real th_table(input bit pedestal, input real level);
        real low, high, fraction;
        if (th_points == 1 || level <= th_level[0]) return pedestal ? th_pedestal[0] : th_tau[0];
        if (level >= th_level[th_points - 1])
            return pedestal ? th_pedestal[th_points - 1] : th_tau[th_points - 1];
        for (int i = 1; i < th_points; i++) begin
            if (level <= th_level[i]) begin
                fraction = (level - th_level[i - 1]) / (th_level[i] - th_level[i - 1]);
                low = pedestal ? th_pedestal[i - 1] : th_tau[i - 1];
                high = pedestal ? th_pedestal[i] : th_tau[i];
                return low + fraction * (high - low);
            end
        end
        return 0.0;
    endfunction

    // Exact response of one RC to an input that moves linearly from start to finish over dt
    function automatic real track_node(input real node, input real start, input real finish, input real dt);
        real tau, slope;
        tau = th_table(1'b0, finish);
        if (tau <= 0.0) return finish;
        slope = (finish - start) / dt;
        return finish - slope * tau + (node - start + slope * tau) * $exp(-dt / tau);
    endfunction

    // Ladder and tap selectors

    function automatic real tap(input int index);
        return vrefn + index * (vrefp - vrefn) / 64.0 + tap_error[index];
    endfunction

    function automatic int tap_of(input int range_value, input int slot);
        int j, a;
        j = slot - SHIFT;
        if (range_value == 0) return 16 + j;
        a = 2 * j;
        return a < 0 ? 0 : (a > 64 ? 64 : a);
    endfunction

    // Each preamplifier's reference moves from where it was to its new taps with the ladder's recovery
    task automatic switch_range(input int range_value, input bit at_once);
        for (int k = 0; k < SLOTS; k++) begin
            reference_start[k] = reference[k];
            reference_target[k] = tap(tap_of(range_value, k)) - tap(64 - tap_of(range_value, k));
            if (at_once || ladder_tau <= 0.0) reference[k] = reference_target[k];
        end
        reference_time = $realtime;
        moving = !at_once && ladder_tau > 0.0;
        range_active = range_value;
    endtask

    task automatic update_references(input real instant);
        real remaining;
        if (!moving) return;
        remaining = $exp(-(instant - reference_time) / ladder_tau);
        if (remaining < 1.0e-9) begin
            moving = 1'b0;
            remaining = 0.0;
        end
        for (int k = 0; k < SLOTS; k++)
            reference[k] = reference_target[k] + remaining * (reference_start[k] - reference_target[k]);
    endtask

    // Preamplifiers

    // Each output saturates as a tanh toward its swing, with the gain A at its crossing
    task automatic update_drive(input real held);
        for (int k = 0; k < SLOTS; k++)
            drive[k] = preamp_swing[k] * $tanh(preamp_gain[k] * (held - reference[k] - preamp_offset[k]) / preamp_swing[k]);
    endtask

    // Averaging network
    // Node k: C dv/dt = drive - v + (v[k-1] - 2 v + v[k+1]) / r, conductances in units of 1/R0. The link from
    // op to on at each end slot acts as a neighbour at -v, so the end nodes see 3/r.

    task automatic factor(input real dt);
        real g, diagonal;
        if (factor_range == range_active && (dt - factor_dt) < TOLERANCE && (factor_dt - dt) < TOLERANCE) return;
        g = 1.0 / ratio[range_active];
        for (int k = 0; k < SLOTS; k++) begin
            cap_step[k] = capacitance[k] / dt;
            diagonal = cap_step[k] + 1.0 + ((k == 0 || k == SLOTS - 1) ? 3.0 * g : 2.0 * g);
            if (k > 0) diagonal -= g * coupling[k - 1];
            pivot[k] = 1.0 / diagonal;
            coupling[k] = g * pivot[k];
        end
        factor_dt = dt;
        factor_range = range_active;
    endtask

    // Implicit Euler step by Thomas solve
    task automatic euler_step(input real dt);
        real g;
        factor(dt);
        g = 1.0 / ratio[range_active];
        forward[0] = (cap_step[0] * averaged[0] + drive[0]) * pivot[0];
        for (int k = 1; k < SLOTS; k++)
            forward[k] = (cap_step[k] * averaged[k] + drive[k] + g * forward[k - 1]) * pivot[k];
        averaged[SLOTS - 1] = forward[SLOTS - 1];
        for (int k = SLOTS - 2; k >= 0; k--) averaged[k] = forward[k] + coupling[k] * averaged[k + 1];
    endtask

    // Network on the held sample from net_time to instant, in steps of nominal
    task automatic advance_held(input real instant, input real nominal);
        real remaining, dt;
        remaining = instant - net_time;
        update_references(net_time);
        update_drive(hold_p - hold_n);
        while (remaining > TOLERANCE) begin
            dt = (remaining > nominal + TOLERANCE) ? nominal : remaining;
            net_time += dt;
            remaining -= dt;
            if (moving) begin
                update_references(net_time);
                update_drive(hold_p - hold_n);
            end
            euler_step(dt);
        end
        net_time = instant;
    endtask

    // T/H and network together up to instant, while tracking
    task automatic advance_tracking(input real instant);
        real dt, next_p, next_n;
        dt = instant - th_time;
        if (dt <= TOLERANCE) return;
        next_p = vcm + vin / 2.0;
        next_n = vcm - vin / 2.0;
        hold_p = track_node(hold_p, input_p, next_p, dt);
        hold_n = track_node(hold_n, input_n, next_n, dt);
        input_p = next_p;
        input_n = next_n;
        th_time = instant;

        update_references(instant);
        update_drive(hold_p - hold_n);
        euler_step(instant - net_time);
        net_time = instant;
    endtask

    initial begin
        load_parameters();
        hold_p = vcm;
        hold_n = vcm;
        foreach (averaged[k]) averaged[k] = 0.0;
        switch_range(0, 1'b1);
        ready = 1'b1;
    end

    // Clock phases
    always @(negedge clk) if (ready) track <= #(track_delay) 1'b1;
    always @(posedge clk) track <= 1'b0;

    always @(range_q) if (ready && !$isunknown(range_q)) switch_range(int'(range_q), 1'b0);

    // Sampling edge
    // Both this block and the tracking loop may step to the same instant; the second finds nothing left to do.
    always @(posedge clk) begin
        if (ready) begin
            if (tracking) advance_tracking($realtime);
            else advance_held($realtime, track_step);
            tracking = 1'b0;
            hold_p += th_table(1'b1, hold_p);
            hold_n += th_table(1'b1, hold_n);
        end
    end

    // Track phase
    // track_step is held under the shortest hold phase, so this loop has ended before track rises again.
    always @(posedge track) begin
        advance_held($realtime, track_step);
        input_p = vcm + vin / 2.0;
        input_n = vcm - vin / 2.0;
        th_time = $realtime;
        tracking = 1'b1;
        while (tracking) begin
            #(track_step);
            if (tracking) advance_tracking($realtime);
        end
    end

    // Comparators and SR latches
    // The noise is referred to the input through the slot's own gain, which the averaging keeps at the crossing.
    always @(negedge clk) begin : decision
        real level, draw;
        if (ready) begin
            advance_held($realtime, hold_step);
            for (int j = 1; j <= 31; j++) begin
                draw = $dist_normal(seed, 0, 1000000) / 1.0e6;
                level = averaged[j + SHIFT] - comparator_offset[j] + preamp_gain[j + SHIFT] * noise_sigma * draw;
                t[j] = level > 0.0;
            end
            tb = ~t;
        end
    end

endmodule
