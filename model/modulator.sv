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
    int samples;
    string input_path, codes_path;

    // Phases of one cycle
    logic p1, p2, enc_clk, latch, rst_n;

    // Loop
    real u, noise2, v1, v2, d1, d2;
    logic [7:0] t = 8'b0000_1111;
    logic [7:0] sel;
    logic signed [3:0] code;
    int count;

    source input_samples (.clk(p1), .path(input_path), .first(u), .second(noise2), .count(count));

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

    // Read one real plusarg, which must be given
    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "modulator: +%s= is missing", name);
        return value;
    endfunction

    int codes_file;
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

    // Write the output code once a cycle and stop after the last
    initial forever begin
        @(posedge latch);
        #(0.001 * PERIOD);
        $fdisplay(codes_file, "%0d", code);
        biggest1 = (v1 > biggest1) ? v1 : (-v1 > biggest1) ? -v1 : biggest1;
        biggest2 = (v2 > biggest2) ? v2 : (-v2 > biggest2) ? -v2 : biggest2;
        low1 = (v1 < low1) ? v1 : low1;
        high1 = (v1 > high1) ? v1 : high1;
        low2 = (v2 < low2) ? v2 : low2;
        high2 = (v2 > high2) ? v2 : high2;
        if (count >= samples) begin
            $fclose(codes_file);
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
