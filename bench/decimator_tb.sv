// Decimator against the model decimator

module decimator_tb;

    localparam real PERIOD_NS = 488.28125;
    localparam real INPUT_NS = 250.0;
    localparam real CHECK_NS = 1.0;
    localparam real RESET_CHECK_NS = 5.0;
    localparam int CODE_SEED = 20270311;
    localparam int LOOP_SEED = 4099;
    localparam int SCHEDULE_SEED = 77041;
    localparam int INTENDED_CYCLES = 1200000;
    localparam int REPORTED_DIFFERENCES = 4;
    localparam int REPORTED_KNOWN_ANSWERS = 4;
    localparam int PROGRESS_CYCLES = 100000;
    localparam longint FULL = 8388607;
    localparam longint UNIT = 2097152;

    // First integrator's offset in the bench's loop, a fraction of full scale
    localparam real LOOP_OFFSET = 0.004;

    // Kinds of code stream: the bench's loop, random codes, a held code, and
    // a held code that follows ZERO and SWAP with the loop's lag
    typedef enum int {LOOP, RANDOM, HELD, FOLLOW} stream_t;

    logic enc_clk = 1'b0;
    logic rst_n;
    logic signed [3:0] code = 4'sd0;
    logic [2:0] ratio = 3'd0;
    logic chop = 1'b0;
    logic calibrate = 1'b0;
    logic offset_load = 1'b0;
    logic [23:0] offset_in = 24'd0;

    logic rtl_zero, rtl_swap, rtl_valid, rtl_busy, rtl_overrange;
    logic [23:0] rtl_data, rtl_offset_out;
    logic model_zero, model_swap, model_valid, model_busy, model_overrange;
    logic [23:0] model_data, model_offset_out;

    decimator rtl (
        .enc_clk(enc_clk), .rst_n(rst_n), .code(code), .ratio(ratio), .chop(chop),
        .calibrate(calibrate), .offset_load(offset_load), .offset_in(offset_in),
        .zero(rtl_zero), .swap(rtl_swap), .data(rtl_data), .valid(rtl_valid),
        .offset_out(rtl_offset_out), .busy(rtl_busy), .overrange(rtl_overrange)
    );

    model_decimator model (
        .enc_clk(enc_clk), .rst_n(rst_n), .code(code), .ratio(ratio), .chop(chop),
        .calibrate(calibrate), .offset_load(offset_load), .offset_in(offset_in),
        .zero(model_zero), .swap(model_swap), .data(model_data), .valid(model_valid),
        .offset_out(model_offset_out), .busy(model_busy), .overrange(model_overrange)
    );

    // Inputs for the next cycle, applied away from the edge
    logic [2:0] ratio_next = 3'd0;
    logic chop_next = 1'b0;
    logic calibrate_next = 1'b0;
    logic offset_load_next = 1'b0;
    logic [23:0] offset_in_next = 24'd0;

    // Code stream
    stream_t stream = LOOP;
    int stream_cycles = 0;
    int held_value = 0;
    real loop_level = 0.0;
    real loop_amplitude = 0.0;
    real loop_period = 2048.0;
    real loop_error1 = 0.0;
    real loop_error2 = 0.0;
    logic mux_zero [4] = '{1'b0, 1'b0, 1'b0, 1'b0};
    logic mux_swap [4] = '{1'b0, 1'b0, 1'b0, 1'b0};

    int code_seed = CODE_SEED;
    int loop_seed = LOOP_SEED;
    int schedule_seed = SCHEDULE_SEED;

    // Counters
    int cycle = 0;
    int checked_cycles = 0;
    int failures = 0;
    int differing_cycles = 0;
    int failed_cycle = -1;
    int known_answer_failures = 0;
    int coverage_holes = 0;
    int words_compared = 0;
    int differences_reported = 0;
    logic [6:0] reported_outputs = 7'd0;

    // State before the edge
    logic reset_before, busy_before, zero_before, swap_before;
    logic [23:0] offset_before;

    // Inputs as last read and the count's restart, kept by the datasheet's rules
    int ratio_in_use = 0;
    logic chop_in_use = 1'b0;
    logic calibrate_seen = 1'b0;
    logic load_seen = 1'b0;
    logic [2:0] ratio_input_seen = 3'd0;
    int restart_edge = 0;
    int calibration_start_edge = 0;
    int zero_fall_edge = 0;
    logic release_pending = 1'b0;
    logic last_word_overrange = 1'b0;

    // Coverage
    int words_seen [8][2];
    int known_answers [6][2];
    int known_answer_offsets = 0;
    int schedule_checks = 0;
    int calibrations_started [2];
    int calibrations_completed [2];
    int calibrations_restarted [2][2];
    int calibrations_restarted_at_word_19 = 0;
    int ignored_calibrate = 0;
    int ignored_calibrate_at_busy_fall = 0;
    int ignored_load = 0;
    int taken_load = 0;
    int loads_at_calibration_start = 0;
    int loads_on_word_edge = 0;
    int overrange_words [2];
    int overrange_cleared = 0;
    int ratio_restarts = 0;
    int chop_restarts = 0;
    int restarts_on_boundary = 0;
    int ratio_aliases = 0;
    int swap_toggles = 0;
    int resets_converting = 0;
    int resets_calibrating = 0;
    int releases_with_restart = 0;
    int releases_with_calibrate = 0;

    // Reset request
    int reset_assert_cycle = -1;
    real reset_assert_ns = 0.0;
    int reset_low_edges = 1;
    real reset_release_ns = 0.0;

    // Read RATIO as the filter does, 6 and 7 as 5
    function automatic int ratio_read(input logic [2:0] value);
        return (value > 3'd5) ? 5 : int'(value);
    endfunction

    // Give R for a RATIO value
    function automatic int length_of(input int ratio_value);
        return 1 << (7 + ratio_read(3'(ratio_value)));
    endfunction

    // Hold a value within ±(2^23 - 1)
    function automatic longint saturate(input longint value);
        if (value > FULL)
            return FULL;
        if (value < -FULL)
            return -FULL;
        return value;
    endfunction

    // Print one difference with both sides
    task automatic report_difference(input string moment);
        $display("decimator_tb: difference at cycle %0d %s (%0.3f us): CODE %0d RATIO %0d CHOP %b CALIBRATE %b OFFSET_LOAD %b OFFSET_IN %0d RST_N %b, model %0d edges after its restart at R = %0d",
                 cycle, moment, $realtime / 1000.0, code, ratio, chop, calibrate, offset_load,
                 $signed(offset_in), rst_n, model.edges, length_of(model.ratio_used));
        $display("decimator_tb:   rtl   ZERO %b SWAP %b DATA %0d VALID %b OFFSET_OUT %0d BUSY %b OVERRANGE %b",
                 rtl_zero, rtl_swap, $signed(rtl_data), rtl_valid, $signed(rtl_offset_out),
                 rtl_busy, rtl_overrange);
        $display("decimator_tb:   model ZERO %b SWAP %b DATA %0d VALID %b OFFSET_OUT %0d BUSY %b OVERRANGE %b",
                 model_zero, model_swap, $signed(model_data), model_valid, $signed(model_offset_out),
                 model_busy, model_overrange);
    endtask

    // Compare every output and count each differing cycle once
    // After the first, a difference is printed only where other outputs
    // differ or a word is strobed, so that one held difference is not
    // printed cycle after cycle.
    task automatic compare(input string moment);
        logic [6:0] differing;
        logic unknown;
        differing = {rtl_zero !== model_zero, rtl_swap !== model_swap, rtl_data !== model_data,
                     rtl_valid !== model_valid, rtl_offset_out !== model_offset_out,
                     rtl_busy !== model_busy, rtl_overrange !== model_overrange};

        // Count unknown bits as a difference, also where both sides agree
        unknown = (^{model_zero, model_swap, model_data, model_valid, model_offset_out, model_busy,
                     model_overrange}) === 1'bx;
        if ((differing != 7'd0 || unknown) && failed_cycle != cycle) begin
            if (differences_reported < REPORTED_DIFFERENCES && (differences_reported == 0
                    || differing != reported_outputs || rtl_valid === 1'b1 || model_valid === 1'b1)) begin
                report_difference(moment);
                differences_reported++;
                reported_outputs = differing;
            end
            differing_cycles++;
            failed_cycle = cycle;
        end
    endtask

    // Check one word of the model against its known answer
    task automatic check_known_answer(input string what, input longint expected);
        logic expected_overrange;
        expected_overrange = saturate(expected) != expected;
        if ($signed(model_data) !== saturate(expected) || model_overrange !== expected_overrange) begin
            if (known_answer_failures < REPORTED_KNOWN_ANSWERS)
                $display("decimator_tb: known answer failed at cycle %0d, %s: DATA %0d OVERRANGE %b, expected %0d OVERRANGE %b",
                         cycle, what, $signed(model_data), model_overrange, saturate(expected),
                         expected_overrange);
            known_answer_failures++;
        end
    endtask

    // Check the model's words where the codes give them exactly
    task automatic check_word(input int ratio_value, input logic load_rise);
        int length;
        length = length_of(ratio_value);
        if (stream != HELD && stream != FOLLOW)
            return;
        if (!chop && !load_rise && stream_cycles >= 3 * length) begin
            check_known_answer("held code, normal mode",
                               longint'(held_value) * UNIT - longint'($signed(offset_before)));
            known_answers[ratio_value][0]++;
        end else if (chop && stream == HELD && stream_cycles >= 8 * length) begin
            check_known_answer("held code, chopped mode", 0);
            known_answers[ratio_value][1]++;
        end else if (chop && stream == FOLLOW && stream_cycles >= 8 * length) begin
            check_known_answer("code following the multiplexer, chopped mode",
                               longint'(held_value) * UNIT);
            known_answers[ratio_value][1]++;
        end
    endtask

    // Check the offset that a calibration stores from a held code
    task automatic check_offset(input int ratio_value);
        longint expected;
        if (stream != HELD || stream_cycles < 18 * length_of(ratio_value))
            return;
        expected = saturate(longint'(held_value) * UNIT);
        if ($signed(model_offset_out) !== expected) begin
            if (known_answer_failures < REPORTED_KNOWN_ANSWERS)
                $display("decimator_tb: known answer failed at cycle %0d, calibrated offset %0d, expected %0d",
                         cycle, $signed(model_offset_out), expected);
            known_answer_failures++;
        end
        known_answer_offsets++;
    endtask

    // Check the model's VALID, ZERO, BUSY and SWAP against the word schedule
    // The count runs from the bench's own restart edge, and only a
    // calibration's end is taken from the model's ZERO, which is checked here.
    task automatic check_schedule(input logic restart, input logic start, input int length);
        int position;
        int word_index;
        int ahead;
        logic expected_valid;
        logic expected_zero;
        logic expected_busy;
        logic expected_swap;

        position = cycle - restart_edge;
        word_index = position / length;
        ahead = (position + 4) / length;
        if (restart) begin
            expected_valid = 1'b0;
            expected_zero = busy_before ? zero_before : start;
            expected_busy = busy_before || start;
            expected_swap = 1'b0;
        end else begin
            expected_valid = !busy_before && position % length == 0
                && (chop ? word_index >= 9 && word_index % 8 == 1 : word_index >= 4);
            expected_zero = zero_before && position != 19 * length;
            expected_busy = busy_before && !(!zero_before && position == 3 * length);
            expected_swap = swap_before;
            if (chop && !busy_before && (position + 4) % length == 0 && ahead >= 5 && ahead % 4 == 1)
                expected_swap = !swap_before;
        end
        if (model_valid !== expected_valid || model_zero !== expected_zero
                || model_busy !== expected_busy || model_swap !== expected_swap) begin
            if (known_answer_failures < REPORTED_KNOWN_ANSWERS)
                $display("decimator_tb: schedule failed at cycle %0d, %0d edges after the restart at R = %0d: VALID %b ZERO %b BUSY %b SWAP %b, expected %b %b %b %b",
                         cycle, position, length, model_valid, model_zero, model_busy, model_swap,
                         expected_valid, expected_zero, expected_busy, expected_swap);
            known_answer_failures++;
        end
        schedule_checks++;
    endtask

    // Count what the edge did, by the datasheet's rules
    task automatic account;
        int ratio_value;
        logic calibrate_rise;
        logic load_rise;
        logic mode_change;
        int length;

        ratio_value = ratio_read(ratio);
        calibrate_rise = calibrate && !calibrate_seen;
        load_rise = offset_load && !load_seen;
        mode_change = ratio_value != ratio_in_use || chop != chop_in_use;
        length = length_of(ratio_in_use);
        check_schedule(mode_change || (calibrate_rise && !busy_before), calibrate_rise && !busy_before,
                       length);

        // Restarts, and those that fall on a word boundary
        if (release_pending) begin
            if (mode_change)
                releases_with_restart++;
            if (calibrate_rise)
                releases_with_calibrate++;
            release_pending = 1'b0;
        end
        if (ratio != ratio_input_seen && !mode_change)
            ratio_aliases++;
        if (mode_change && busy_before) begin
            calibrations_restarted[zero_before][chop != chop_in_use]++;
            if (zero_before && cycle - restart_edge == 19 * length)
                calibrations_restarted_at_word_19++;
        end else if (mode_change && chop != chop_in_use) begin
            chop_restarts++;
        end else if (mode_change) begin
            ratio_restarts++;
        end
        if ((mode_change || (calibrate_rise && !busy_before)) && (cycle - restart_edge) % length == 0)
            restarts_on_boundary++;

        // Edges of CALIBRATE and OFFSET_LOAD
        if (calibrate_rise && busy_before) begin
            ignored_calibrate++;
            if (!model_busy)
                ignored_calibrate_at_busy_fall++;
        end
        if (load_rise && busy_before)
            ignored_load++;
        if (load_rise && !busy_before) begin
            taken_load++;
            if (model_busy)
                loads_at_calibration_start++;
            if (model_valid && !chop)
                loads_on_word_edge++;
        end

        // Calibrations
        if (!busy_before && model_busy) begin
            calibrations_started[chop]++;
            calibration_start_edge = cycle;
        end
        if (busy_before && !model_busy)
            calibrations_completed[chop]++;
        if (busy_before && zero_before && !model_zero) begin
            zero_fall_edge = cycle;
            restart_edge = cycle;
            check_offset(ratio_value);
        end
        if (mode_change || (calibrate_rise && !busy_before))
            restart_edge = cycle;
        if (swap_before != model_swap)
            swap_toggles++;

        // Words
        if (model_valid) begin
            words_compared++;
            words_seen[ratio][chop]++;
            if (model_overrange)
                overrange_words[chop]++;
            else if (last_word_overrange)
                overrange_cleared++;
            last_word_overrange = model_overrange;
            check_word(ratio_value, load_rise);
        end

        // Keep the inputs as last read
        ratio_in_use = ratio_value;
        chop_in_use = chop;
        calibrate_seen = calibrate;
        load_seen = offset_load;
        ratio_input_seen = ratio;
    endtask

    // Step the bench's second-order loop, NTF (1 - z^-1)^2, by one code
    task automatic loop_step(input real u, output int value);
        real wanted;
        real error;
        wanted = u - 2.0 * loop_error1 + loop_error2
            + $itor($random(loop_seed) % 1024) / 65536.0;
        value = $rtoi($floor(wanted + 0.5));
        if (value > 4)
            value = 4;
        if (value < -4)
            value = -4;
        error = $itor(value) - wanted;
        if (error > 1.0)
            error = 1.0;
        if (error < -1.0)
            error = -1.0;
        loop_error2 = loop_error1;
        loop_error1 = error;
    endtask

    // Make the next code, seeing ZERO and SWAP of 3 edges before
    task automatic next_code(output int value);
        logic zero_seen;
        logic swap_seen;
        real x;
        zero_seen = mux_zero[(cycle + 1) % 4];
        swap_seen = mux_swap[(cycle + 1) % 4];
        case (stream)
            LOOP: begin
                x = loop_level + loop_amplitude * $sin(6.283185307179586 * $itor(cycle) / loop_period);
                x = zero_seen ? 0.0 : swap_seen ? -x : x;
                loop_step(4.0 * (x + LOOP_OFFSET), value);
            end
            RANDOM: value = int'($unsigned($random(code_seed)) % 9) - 4;
            HELD: value = held_value;
            default: value = zero_seen ? 0 : swap_seen ? -held_value : held_value;
        endcase
    endtask

    // Run one clock period, with the inputs changed after the last edge
    task automatic clock_cycle;
        int value;
        #(PERIOD_NS / 2 - CHECK_NS);
        enc_clk = 1'b0;
        #(INPUT_NS - PERIOD_NS / 2);
        ratio = ratio_next;
        chop = chop_next;
        calibrate = calibrate_next;
        offset_load = offset_load_next;
        offset_in = offset_in_next;
        next_code(value);
        code = 4'(value);
        stream_cycles++;
        #(PERIOD_NS - INPUT_NS);
        reset_before = rst_n;
        busy_before = model_busy;
        zero_before = model_zero;
        swap_before = model_swap;
        offset_before = model_offset_out;
        enc_clk = 1'b1;
        cycle++;
        #(CHECK_NS);
        compare("after the edge");
        checked_cycles++;
        if (reset_before)
            account();
        mux_zero[cycle % 4] = model_zero;
        mux_swap[cycle % 4] = model_swap;
        if (checked_cycles % PROGRESS_CYCLES == 0)
            $display("decimator_tb: %0d cycles compared, %0d differing", checked_cycles,
                     differing_cycles);
    endtask

    // Run a number of clock cycles
    task automatic run(input int cycles);
        repeat (cycles)
            clock_cycle();
    endtask

    // Run a number of words at the ratio that is driven
    task automatic run_words(input real words);
        run($rtoi(words * $itor(length_of(int'(ratio_next)))));
    endtask

    // Run until the next inputs are taken at the given edge
    task automatic run_to_edge(input int target);
        while (cycle < target - 1)
            clock_cycle();
    endtask

    // Give the next word boundary of the count in use
    function automatic int next_boundary(input int words_ahead);
        int length;
        length = length_of(ratio_in_use);
        return restart_edge + length * ((cycle - restart_edge) / length + words_ahead);
    endfunction

    // Run until the calibration ends, within a bound
    task automatic run_until_idle;
        int bound;
        bound = 60 * length_of(5);
        while (model_busy && bound > 0) begin
            clock_cycle();
            bound--;
        end
    endtask

    // Run until a calibration lowers ZERO
    task automatic run_until_zero_low;
        while (model_zero)
            clock_cycle();
    endtask

    // Choose the stream of codes and the mode for the next cycles
    task automatic set_mode(input int ratio_value, input logic chop_value);
        ratio_next = 3'(ratio_value);
        chop_next = chop_value;
    endtask

    task automatic use_loop(input real level, input real amplitude, input real period);
        stream = LOOP;
        loop_level = level;
        loop_amplitude = amplitude;
        loop_period = period;
        stream_cycles = 0;
    endtask

    task automatic use_random;
        stream = RANDOM;
        stream_cycles = 0;
    endtask

    task automatic use_held(input int value);
        stream = HELD;
        held_value = value;
        stream_cycles = 0;
    endtask

    task automatic use_follow(input int value);
        stream = FOLLOW;
        held_value = value;
        stream_cycles = 0;
    endtask

    // Raise CALIBRATE at the next edge and hold it for a few cycles
    task automatic pulse_calibrate(input int high_cycles);
        calibrate_next = 1'b1;
        run(high_cycles);
        calibrate_next = 1'b0;
    endtask

    // Load an offset at the next edge, then drive OFFSET_IN elsewhere
    task automatic load_offset(input longint value);
        offset_in_next = 24'(value);
        offset_load_next = 1'b1;
        run(2);
        offset_load_next = 1'b0;
        offset_in_next = 24'($random(schedule_seed));
    endtask

    // Ask for a reset asserted and released away from the edges
    task automatic request_reset(input int delay_cycles, input real assert_ns, input int low_edges,
                                 input real release_ns);
        reset_assert_cycle = cycle + delay_cycles;
        reset_assert_ns = assert_ns;
        reset_low_edges = low_edges;
        reset_release_ns = release_ns;
    endtask

    // Assert and release reset asynchronously
    initial begin : reset_driver
        rst_n = 1'b0;
        #(150.0);
        rst_n = 1'b1;
        release_pending = 1'b1;
        forever begin
            wait (reset_assert_cycle >= 0 && cycle == reset_assert_cycle);
            #(reset_assert_ns);
            if (model_busy)
                resets_calibrating++;
            else
                resets_converting++;
            rst_n = 1'b0;
            ratio_in_use = 0;
            chop_in_use = 1'b0;
            calibrate_seen = 1'b0;
            load_seen = 1'b0;
            ratio_input_seen = 3'd0;
            last_word_overrange = 1'b0;
            #(RESET_CHECK_NS);
            compare("under reset");
            wait (cycle == reset_assert_cycle + reset_low_edges);
            #(reset_release_ns);
            rst_n = 1'b1;
            restart_edge = cycle;
            release_pending = 1'b1;
            $display("decimator_tb: reset from cycle %0d to %0d", reset_assert_cycle, cycle);
            reset_assert_cycle = -1;
        end
    end

    // Print one coverage bin and count it as a hole when empty
    task automatic report_bin(input string name, input int count);
        $display("decimator_tb: coverage, %s: %0d", name, count);
        if (count == 0) begin
            $display("decimator_tb: coverage hole, %s", name);
            coverage_holes++;
        end
    endtask

    // Print the start of a part of the run
    task automatic announce(input string name);
        $display("decimator_tb: cycle %0d, %s", cycle, name);
    endtask

    // Known answers with held codes at every ratio
    task automatic known_answer_phase;
        int held_codes [5] = '{3, -2, 1, -4, 4};
        longint offsets [5] = '{0, 12345, -2097152, 1, -1};
        announce("held codes at every ratio, normal and chopped");
        for (int ratio_value = 0; ratio_value < 5; ratio_value++) begin
            set_mode(ratio_value, 1'b0);
            use_held(held_codes[ratio_value]);
            load_offset(offsets[ratio_value]);
            run_words(6.0);
            set_mode(ratio_value, 1'b1);
            run_words(10.0);
        end
        set_mode(6, 1'b1);
        use_held(2);
        run_words(10.2);
    endtask

    // Full-scale codes with offsets that make words saturate and recover
    task automatic full_scale_phase;
        announce("full-scale codes at R = 4096");
        set_mode(5, 1'b0);
        use_held(4);
        load_offset(0);
        run_words(5.5);
        ratio_next = 3'd6;
        load_offset(1);
        run_words(2.0);
        ratio_next = 3'd7;
        load_offset(-5);
        run_words(1.5);
        use_held(-4);
        load_offset(0);
        run_words(4.0);
        ratio_next = 3'd5;
        load_offset(-1);
        run_words(2.0);

        announce("full-scale codes at R = 2048");
        set_mode(4, 1'b0);
        use_held(-3);
        load_offset(UNIT + 1);
        run_words(5.5);
        load_offset(UNIT - 1);
        run_words(2.0);
        use_held(4);
        load_offset(-(2 * UNIT));
        run_words(4.0);

        announce("full-scale codes at R = 128 to 1024");
        for (int ratio_value = 0; ratio_value < 4; ratio_value++) begin
            set_mode(ratio_value, 1'b0);
            use_held(ratio_value % 2 == 0 ? 4 : -4);
            load_offset(0);
            run_words(5.0);
            load_offset(ratio_value % 2 == 0 ? 1 : -1);
            run_words(2.0);
        end

        announce("full-scale codes through the multiplexer, chopped");
        set_mode(2, 1'b1);
        use_follow(4);
        run_words(17.5);
        use_follow(-4);
        run_words(16.0);
        set_mode(3, 1'b1);
        use_follow(3);
        run_words(17.5);
    endtask

    // Words of the bench's loop at every RATIO value
    task automatic loop_phase;
        int order [8] = '{0, 1, 6, 2, 3, 7, 4, 5};
        real levels [8] = '{0.31, -0.52, 0.87, -0.05, 0.66, -0.9, 0.12, -0.37};
        announce("loop words at every RATIO value, normal mode");
        for (int index = 0; index < 8; index++) begin
            set_mode(order[index], 1'b0);
            use_loop(levels[index], 0.05 * $itor(index), 40960.0 + 1000.0 * $itor(index));
            run_words(6.37);
        end

        announce("loop words at every RATIO value, chopped mode");
        for (int ratio_value = 0; ratio_value < 5; ratio_value++) begin
            set_mode(ratio_value, 1'b1);
            use_loop(levels[ratio_value], 0.1, 20480.0 * $itor(ratio_value + 1));
            run_words(17.4);
        end
        set_mode(5, 1'b1);
        use_loop(0.45, 0.3, 102400.0);
        run_words(9.5);
        ratio_next = 3'd7;
        run_words(8.0);
    endtask

    // Calibrations and the edges that they meet
    task automatic calibration_phase;
        announce("calibration in normal mode, with CALIBRATE and OFFSET_LOAD edges while busy");
        set_mode(0, 1'b0);
        use_loop(0.25, 0.0, 2048.0);
        run_words(5.0);
        pulse_calibrate(2);
        run_words(3.0);
        pulse_calibrate(1);
        run_words(2.0);
        load_offset(777);
        run_words(9.0);
        pulse_calibrate(3);
        run_until_idle();
        run_words(6.0);

        announce("calibration in chopped mode, with an offset load on its first edge");
        set_mode(1, 1'b1);
        use_loop(-0.3, 0.2, 8192.0);
        run_words(12.0);
        offset_in_next = 24'd4242;
        offset_load_next = 1'b1;
        calibrate_next = 1'b1;
        run(2);
        offset_load_next = 1'b0;
        calibrate_next = 1'b0;
        run_until_idle();
        run_words(18.0);

        announce("calibration of a held code");
        set_mode(2, 1'b0);
        use_held(-3);
        run_words(1.0);
        pulse_calibrate(1);
        run_until_idle();
        run_words(5.0);

        announce("calibration in chopped mode at R = 1024");
        set_mode(3, 1'b1);
        use_loop(-0.6, 0.0, 2048.0);
        run_words(2.5);
        pulse_calibrate(4);
        run_until_idle();
        run_words(9.5);

        announce("calibrations restarted by RATIO and CHOP");
        set_mode(0, 1'b0);
        use_loop(0.5, 0.1, 2048.0);
        run_words(4.0);
        pulse_calibrate(1);
        run_words(10.0);
        set_mode(1, 1'b0);
        run_until_idle();
        run_words(5.0);
        pulse_calibrate(2);
        run_words(7.3);
        set_mode(1, 1'b1);
        run_until_idle();
        run_words(10.0);
        set_mode(0, 1'b1);
        run_words(1.0);
        pulse_calibrate(1);
        run_until_zero_low();
        run_words(1.5);
        set_mode(2, 1'b1);
        run_until_idle();
        run_words(10.0);
        set_mode(0, 1'b0);
        run_words(1.0);
        pulse_calibrate(1);
        run_until_zero_low();
        run_words(2.2);
        set_mode(0, 1'b1);
        run_until_idle();
        run_words(10.0);

        announce("RATIO change on the edge of word 19 of a calibration");
        set_mode(0, 1'b0);
        run_words(1.0);
        pulse_calibrate(1);
        run_to_edge(calibration_start_edge + 19 * length_of(0));
        set_mode(1, 1'b0);
        run(1);
        run_until_idle();
        run_words(5.0);

        announce("CALIBRATE on the edge where BUSY falls");
        pulse_calibrate(1);
        run_until_zero_low();
        run_to_edge(zero_fall_edge + 3 * length_of(1));
        pulse_calibrate(3);
        run_words(5.0);

        announce("CALIBRATE, CHOP and OFFSET_LOAD on word boundaries");
        run_to_edge(next_boundary(1));
        load_offset(-31337);
        run_to_edge(next_boundary(1));
        pulse_calibrate(1);
        run_until_idle();
        run_words(5.0);
        set_mode(1, 1'b1);
        run_words(1.0);
        run_to_edge(restart_edge + 5 * length_of(1) - 4);
        pulse_calibrate(1);
        run_until_idle();
        run_words(6.0);
        run_to_edge(next_boundary(1));
        set_mode(1, 1'b0);
        run_words(5.0);
        run_to_edge(next_boundary(1));
        load_offset(99);
        run_words(2.0);

        announce("resets during calibrations and releases that restart");
        set_mode(0, 1'b0);
        use_loop(-0.15, 0.2, 4096.0);
        pulse_calibrate(1);
        run_words(8.3);
        request_reset(0, 180.0, 2, 60.0);
        run_words(6.0);
        pulse_calibrate(1);
        run_until_zero_low();
        run_words(1.6);
        ratio_next = 3'd2;
        request_reset(0, 301.25, 3, 410.0);
        run_words(6.0);
        chop_next = 1'b1;
        request_reset(5, 97.5, 1, 120.5);
        run_words(12.0);
        calibrate_next = 1'b1;
        request_reset(7, 410.0, 2, 20.0);
        run(20);
        calibrate_next = 1'b0;
        run_until_idle();
        run_words(10.0);
    endtask

    // Random codes in both modes
    task automatic random_code_phase;
        announce("random codes");
        use_random();
        for (int ratio_value = 0; ratio_value < 3; ratio_value++) begin
            set_mode(ratio_value, 1'b0);
            load_offset(longint'($random(schedule_seed)) % UNIT);
            run_words(8.7);
            set_mode(ratio_value, 1'b1);
            run_words(17.6);
        end
    endtask

    // Random segments with changes, calibrations, loads and resets among them
    task automatic random_phase;
        int choice;
        int ratio_value;
        real words;
        announce("random segments");
        while (cycle < INTENDED_CYCLES - 40000) begin
            // Change the mode in one segment of four, about a third of them chopped
            if ($unsigned($random(schedule_seed)) % 4 == 0) begin
                ratio_value = int'($unsigned($random(schedule_seed)) % 3);
                set_mode(ratio_value, $unsigned($random(schedule_seed)) % 3 == 0);
            end

            // Choose the code stream
            choice = int'($unsigned($random(schedule_seed)) % 10);
            if (choice < 4)
                use_loop($itor($random(schedule_seed) % 900) / 1000.0, 0.0, 2048.0);
            else if (choice < 6)
                use_loop($itor($random(schedule_seed) % 400) / 1000.0,
                         $itor($unsigned($random(schedule_seed)) % 450) / 1000.0,
                         $itor(1024 + $unsigned($random(schedule_seed)) % 30000));
            else if (choice < 8)
                use_random();
            else if (choice < 9)
                use_held(int'($unsigned($random(schedule_seed)) % 9) - 4);
            else
                use_follow(int'($unsigned($random(schedule_seed)) % 9) - 4);

            // Run part of the segment, then one event, some on a word boundary
            words = 6.0 + $itor($unsigned($random(schedule_seed)) % 2400) / 100.0;
            run_words(words / 2.0);
            choice = int'($unsigned($random(schedule_seed)) % 20);
            if (choice < 2 || choice == 5 || choice == 10)
                run_to_edge(next_boundary(1));
            if (choice < 3)
                pulse_calibrate(1 + int'($unsigned($random(schedule_seed)) % 3));
            else if (choice < 8)
                load_offset(longint'($random(schedule_seed)) % (4 * UNIT));
            else if (choice < 9)
                request_reset(int'($unsigned($random(schedule_seed)) % 50), 410.0,
                              1 + int'($unsigned($random(schedule_seed)) % 4), 333.3);
            else if (choice < 10)
                chop_next = !chop_next;
            else if (choice < 11)
                ratio_next = 3'($unsigned($random(schedule_seed)) % 3);
            run_words(words / 2.0);
        end

        // End on loop words in normal mode at R = 128
        set_mode(0, 1'b0);
        use_loop(0.2, 0.5, 2048.0);
        run_until_idle();
        run(INTENDED_CYCLES - cycle);
    endtask

    initial begin
        for (int ratio_value = 0; ratio_value < 8; ratio_value++) begin
            words_seen[ratio_value][0] = 0;
            words_seen[ratio_value][1] = 0;
        end
        for (int ratio_value = 0; ratio_value < 6; ratio_value++) begin
            known_answers[ratio_value][0] = 0;
            known_answers[ratio_value][1] = 0;
        end
        for (int mode = 0; mode < 2; mode++) begin
            calibrations_started[mode] = 0;
            calibrations_completed[mode] = 0;
            calibrations_restarted[mode][0] = 0;
            calibrations_restarted[mode][1] = 0;
            overrange_words[mode] = 0;
        end

        // Check both under reset before the first edge
        #(CHECK_NS);
        compare("under reset");
        $display("decimator_tb: seeds %0d, %0d and %0d, %0d cycles planned", CODE_SEED, LOOP_SEED,
                 SCHEDULE_SEED, INTENDED_CYCLES);

        known_answer_phase();
        full_scale_phase();
        loop_phase();
        calibration_phase();
        random_code_phase();
        random_phase();

        // Print coverage
        for (int ratio_value = 0; ratio_value < 8; ratio_value++) begin
            report_bin($sformatf("words at RATIO %0d, normal", ratio_value), words_seen[ratio_value][0]);
            report_bin($sformatf("words at RATIO %0d, chopped", ratio_value), words_seen[ratio_value][1]);
        end
        for (int ratio_value = 0; ratio_value < 6; ratio_value++) begin
            report_bin($sformatf("known answers at R = %0d, normal", length_of(ratio_value)),
                       known_answers[ratio_value][0]);
            report_bin($sformatf("known answers at R = %0d, chopped", length_of(ratio_value)),
                       known_answers[ratio_value][1]);
        end
        report_bin("known answers of a calibrated offset", known_answer_offsets);
        report_bin("edges checked against the word schedule", schedule_checks);
        report_bin("calibrations started in normal mode", calibrations_started[0]);
        report_bin("calibrations started in chopped mode", calibrations_started[1]);
        report_bin("calibrations completed in normal mode", calibrations_completed[0]);
        report_bin("calibrations completed in chopped mode", calibrations_completed[1]);
        report_bin("calibrations restarted by RATIO, ZERO low", calibrations_restarted[0][0]);
        report_bin("calibrations restarted by CHOP, ZERO low", calibrations_restarted[0][1]);
        report_bin("calibrations restarted by RATIO, ZERO high", calibrations_restarted[1][0]);
        report_bin("calibrations restarted by CHOP, ZERO high", calibrations_restarted[1][1]);
        report_bin("calibrations restarted on the edge of word 19", calibrations_restarted_at_word_19);
        report_bin("CALIBRATE edges ignored while busy", ignored_calibrate);
        report_bin("CALIBRATE edges ignored as BUSY falls", ignored_calibrate_at_busy_fall);
        report_bin("OFFSET_LOAD edges taken", taken_load);
        report_bin("OFFSET_LOAD edges ignored while busy", ignored_load);
        report_bin("OFFSET_LOAD edges as a calibration starts", loads_at_calibration_start);
        report_bin("OFFSET_LOAD edges on a word's edge", loads_on_word_edge);
        report_bin("overrange words, normal", overrange_words[0]);
        report_bin("overrange words, chopped", overrange_words[1]);
        report_bin("words that clear OVERRANGE", overrange_cleared);
        report_bin("restarts by RATIO", ratio_restarts);
        report_bin("restarts by CHOP", chop_restarts);
        report_bin("restarts on a word boundary", restarts_on_boundary);
        report_bin("RATIO changes among 5, 6 and 7", ratio_aliases);
        report_bin("SWAP toggles", swap_toggles);
        report_bin("resets while converting", resets_converting);
        report_bin("resets while calibrating", resets_calibrating);
        report_bin("releases that restart at the first edge", releases_with_restart);
        report_bin("releases with CALIBRATE high", releases_with_calibrate);
        $display("decimator_tb: %0d words compared", words_compared);
        $display("decimator_tb: %0d differing cycles, %0d known-answer and schedule checks failed, %0d coverage holes",
                 differing_cycles, known_answer_failures, coverage_holes);

        // Print figures
        failures = differing_cycles + known_answer_failures + coverage_holes;
        if (checked_cycles != INTENDED_CYCLES) begin
            $display("decimator_tb: compared %0d cycles of %0d", checked_cycles, INTENDED_CYCLES);
            failures++;
        end
        $display("checked_cycles = %0d", checked_cycles);
        $display("failures = %0d", failures);
        $display("decimator_tb: done");
        $finish;
    end

endmodule
