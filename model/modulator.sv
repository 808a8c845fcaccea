// Modulator model

module modulator;

    localparam real PERIOD = 488.28125;
    localparam int POINTS = 257;

    // Parameters of the corner
    real pole1, coefficient1, settling1;
    real pole2, coefficient2, settling2;
    real growth1 [POINTS];
    real growth2 [POINTS];
    real clip1_low, clip1_high, clip2_low, clip2_high;
    real reference;
    real weight1 [8];
    real weight2 [8];
    real threshold [8];
    logic thermometer;
    real offset1;
    int samples;
    string input_path, codes_path, words_path;

    // Decimator settings
    int ratio_value, chop_value, calibrate_cycle;
    logic [2:0] ratio;
    logic chop, calibrate = 1'b0;

    // Phases of one cycle
    logic p1, p2, enc_clk, latch, rst_n;

    // Loop
    real x, noise1, noise2, u, v1, v2, d1, d2;
    logic [7:0] t = 8'b0000_1111;
    logic [7:0] sel;
    logic signed [3:0] code;
    int count;

    source input_samples (
        .clk(p1), .path(input_path), .signal(x), .first(noise1), .second(noise2), .count(count)
    );

    // Input multiplexer
    // ZERO and SWAP are taken as P1 starts, so a change at ENC_CLK acts on
    // the next sample, as the latches in mux_logic do.
    logic zero, swap, zero_taken, swap_taken;

    always_ff @(posedge p1 or negedge rst_n) begin
        if (!rst_n) begin
            zero_taken <= 1'b0;
            swap_taken <= 1'b0;
        end else begin
            zero_taken <= zero;
            swap_taken <= swap;
        end
    end

    always_comb
        u = (zero_taken ? 0.0 : swap_taken ? -x : x) + offset1 + noise1;

    integrator #(.POINTS(POINTS)) first (
        .clk(p2), .rst_n(rst_n), .pole(pole1), .coefficient(coefficient1),
        .settling_error(settling1), .pole_growth(growth1), .clip_low(clip1_low),
        .clip_high(clip1_high), .sample(u), .feedback(d1), .out(v1)
    );
    dac dac1 (.select(sel), .weight(weight1), .reference(reference), .level(d1));

    integrator #(.POINTS(POINTS)) second (
        .clk(p1), .rst_n(rst_n), .pole(pole2), .coefficient(coefficient2),
        .settling_error(settling2), .pole_growth(growth2), .clip_low(clip2_low),
        .clip_high(clip2_high), .sample(v1 + noise2), .feedback(d2), .out(v2)
    );
    dac dac2 (.select(t), .weight(weight2), .reference(reference), .level(d2));

    flash quantizer (.latch(latch), .in(v2), .threshold(threshold), .t(t));

    model_encoder encoder (
        .clk(enc_clk), .rst_n(rst_n), .thermometer(thermometer), .t(t), .sel(sel), .code(code)
    );

    logic [23:0] data, offset_out;
    logic valid, busy, overrange;

    model_decimator decimator (
        .enc_clk(enc_clk), .rst_n(rst_n), .code(code), .ratio(ratio), .chop(chop),
        .calibrate(calibrate), .offset_load(1'b0), .offset_in(24'd0), .zero(zero), .swap(swap),
        .data(data), .valid(valid), .offset_out(offset_out), .busy(busy), .overrange(overrange)
    );

    // Read one real plusarg, which must be given
    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "modulator: +%s= is missing", name);
        return value;
    endfunction

    int codes_file, words_file;
    int thermometer_flag;
    real biggest1 = 0.0, biggest2 = 0.0;
    real low1 = 0.0, high1 = 0.0, low2 = 0.0, high2 = 0.0;

    initial begin
        pole1 = required("pole1");
        coefficient1 = required("coefficient1");
        settling1 = required("settling1");
        pole2 = required("pole2");
        coefficient2 = required("coefficient2");
        settling2 = required("settling2");
        clip1_low = required("clip1_low");
        clip1_high = required("clip1_high");
        clip2_low = required("clip2_low");
        clip2_high = required("clip2_high");
        reference = required("reference");
        offset1 = required("offset1");
        for (int k = 0; k < POINTS; k++) begin
            growth1[k] = required($sformatf("growth1_%0d", k));
            growth2[k] = required($sformatf("growth2_%0d", k));
        end
        for (int k = 0; k < 8; k++) begin
            weight1[k] = required($sformatf("weight1_%0d", k));
            weight2[k] = required($sformatf("weight2_%0d", k));
            threshold[k] = required($sformatf("threshold%0d", k));
        end
        if (!$value$plusargs("thermometer=%d", thermometer_flag))
            $fatal(1, "modulator: +thermometer= is missing");
        thermometer = thermometer_flag != 0;
        if (!$value$plusargs("samples=%d", samples) || samples < 1)
            $fatal(1, "modulator: +samples= is missing");
        if (!$value$plusargs("input=%s", input_path))
            $fatal(1, "modulator: +input= is missing");
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "modulator: +codes= is missing");
        codes_file = $fopen(codes_path, "w");
        if (codes_file == 0)
            $fatal(1, "modulator: cannot write %s", codes_path);

        // Set up the decimator
        if (!$value$plusargs("ratio=%d", ratio_value) || ratio_value < 0 || ratio_value > 7)
            $fatal(1, "modulator: +ratio= is missing or not 0 to 7");
        if (!$value$plusargs("chop=%d", chop_value))
            $fatal(1, "modulator: +chop= is missing");
        if (!$value$plusargs("calibrate=%d", calibrate_cycle))
            $fatal(1, "modulator: +calibrate= is missing");
        if (!$value$plusargs("words=%s", words_path))
            $fatal(1, "modulator: +words= is missing");
        ratio = 3'(ratio_value);
        chop = chop_value != 0;
        words_file = $fopen(words_path, "w");
        if (words_file == 0)
            $fatal(1, "modulator: cannot write %s", words_path);

        // Hold reset over the first two cycles, as the transistor bench does
        rst_n = 1'b0;
        #(2 * PERIOD) rst_n = 1'b1;
    end

    // Make the phases
    // P1 starts each cycle, ENC_CLK rises as P1 falls, P2 follows, and the
    // flash latches as P2 falls.
    initial begin
        {p1, p2, enc_clk, latch} = '0;
        forever begin
            #(0.01 * PERIOD) p1 = 1'b1;
            #(0.48 * PERIOD) p1 = 1'b0;
            enc_clk = 1'b1;
            #(0.01 * PERIOD) p2 = 1'b1;
            #(0.48 * PERIOD) p2 = 1'b0;
            latch = 1'b1;
            #(0.02 * PERIOD) enc_clk = 1'b0;
            latch = 1'b0;
        end
    end

    // Write the output code once a cycle, and each new word with its cycle
    // A calibration request rises away from ENC_CLK, after the code of the
    // chosen cycle is written, and falls once BUSY is seen, as a host's would.
    initial forever begin
        @(posedge latch);
        #(0.001 * PERIOD);
        $fdisplay(codes_file, "%0d", code);
        if (valid)
            $fdisplay(words_file, "%0d %0d %0d", count, $signed(data), overrange);
        if (count == calibrate_cycle)
            calibrate = 1'b1;
        if (busy)
            calibrate = 1'b0;
        biggest1 = (v1 > biggest1) ? v1 : (-v1 > biggest1) ? -v1 : biggest1;
        biggest2 = (v2 > biggest2) ? v2 : (-v2 > biggest2) ? -v2 : biggest2;
        low1 = (v1 < low1) ? v1 : low1;
        high1 = (v1 > high1) ? v1 : high1;
        low2 = (v2 < low2) ? v2 : low2;
        high2 = (v2 > high2) ? v2 : high2;
        if (count >= samples) begin
            $fclose(codes_file);
            $fdisplay(words_file, "offset %0d", $signed(offset_out));
            $fclose(words_file);
            $display("swing1_v = %.4f", biggest1);
            $display("swing2_v = %.4f", biggest2);
            $display("low1_v = %.4f", low1);
            $display("high1_v = %.4f", high1);
            $display("low2_v = %.4f", low2);
            $display("high2_v = %.4f", high2);
            $finish;
        end
    end

endmodule
