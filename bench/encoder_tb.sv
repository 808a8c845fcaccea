// Encoder against the model encoder

module encoder_tb;

    localparam real PERIOD_NS = 488.28125;
    localparam real T_DELAY_NS = 250.0;
    localparam real CHECK_NS = 1.0;
    localparam int RANDOM_SEED = 20261220;
    localparam int SWEEP_ROUNDS = 1000;
    localparam int RUN_CYCLES = 2000;
    localparam int THERMOMETER_CYCLES = 40000;
    localparam int PATTERN_CYCLES = 36000;
    localparam int RESETS = 7;

    // The first cycle is the worked example of a count of 5 straight after reset
    localparam logic [7:0] FIRST_SEL = 8'b1011_1010;
    localparam int INTENDED_CYCLES = 1 + 9 * SWEEP_ROUNDS + 9 * RUN_CYCLES
        + THERMOMETER_CYCLES + PATTERN_CYCLES;

    // Resets are asserted and released mid-cycle, away from the edge and the change of T
    int reset_cycle [RESETS] = '{4500, 15001, 30002, 52000, 70003, 88000, 101500};
    int reset_edges [RESETS] = '{1, 2, 1, 3, 2, 1, 2};
    real reset_assert_ns [RESETS] = '{97.5, 180.0, 301.25, 55.0, 410.0, 233.0, 120.5};
    real reset_release_ns [RESETS] = '{150.0, 60.0, 400.0, 333.3, 200.0, 470.0, 20.0};

    logic enc_clk = 1'b0;
    logic rst_n;
    logic [7:0] t = 8'h0F;
    logic [7:0] rtl_sel;
    logic [3:0] rtl_code;
    logic [7:0] model_sel;
    logic signed [3:0] model_code;

    int cycle = 0;
    int checked_cycles = 0;
    int failures = 0;
    int failed_cycle = -1;
    int resets_done = 0;
    int seed = RANDOM_SEED;

    logic [7:0] edge_t;
    logic [6:0] rtl_pending;
    logic [6:0] rtl_sign;
    logic [30:0] rtl_lfsr;
    int model_state [7];
    logic [30:0] model_lfsr;

    encoder rtl (
        .enc_clk(enc_clk), .rst_n(rst_n), .t(t), .sel(rtl_sel), .code(rtl_code)
    );

    model_encoder model (
        .clk(enc_clk), .rst_n(rst_n), .thermometer(1'b0), .t(t),
        .sel(model_sel), .code(model_code)
    );

    function automatic logic [7:0] thermometer_code(input int count);
        return 8'((1 << count) - 1);
    endfunction

    // Keep both states as they stand before an edge
    task automatic take_snapshot;
        edge_t = t;
        rtl_pending = {rtl.layer3[3].block.pending, rtl.layer3[2].block.pending,
                       rtl.layer3[1].block.pending, rtl.layer3[0].block.pending,
                       rtl.layer2[1].block.pending, rtl.layer2[0].block.pending,
                       rtl.layer1.pending};
        rtl_sign = {rtl.layer3[3].block.sign, rtl.layer3[2].block.sign,
                    rtl.layer3[1].block.sign, rtl.layer3[0].block.sign,
                    rtl.layer2[1].block.sign, rtl.layer2[0].block.sign,
                    rtl.layer1.sign};
        rtl_lfsr = rtl.lfsr;
        for (int block = 0; block < 7; block++)
            model_state[block] = model.state[block];
        model_lfsr = model.lfsr;
    endtask

    // Print the first disagreement with both states
    task automatic report_failure(input string moment);
        string rtl_blocks;
        string model_blocks;
        string held;
        rtl_blocks = "";
        model_blocks = "";
        held = "under reset";
        if (moment == "after the edge")
            held = "before the edge";
        for (int block = 0; block < 7; block++) begin
            rtl_blocks = {rtl_blocks, $sformatf(" %0d/%0d", rtl_pending[block], rtl_sign[block])};
            if (model_state[block] > 0)
                model_blocks = {model_blocks, $sformatf(" +%0d", model_state[block])};
            else
                model_blocks = {model_blocks, $sformatf(" %0d", model_state[block])};
        end
        $display("first failure: cycle %0d %s, T %b, SEL rtl %b model %b, CODE rtl %0d model %0d, rtl pending/sign of blocks 0 to 6%s LFSR %h, model states%s LFSR %h (states %s)",
                 cycle, moment, edge_t, rtl_sel, model_sel, $signed(rtl_code), model_code,
                 rtl_blocks, rtl_lfsr, model_blocks, model_lfsr, held);
    endtask

    // Compare the outputs and count each failing cycle once
    task automatic compare(input string moment);
        logic wrong;
        wrong = (rtl_sel !== model_sel) || (rtl_code !== model_code);
        if (cycle == 1 && moment == "after the edge" && (rtl_sel !== FIRST_SEL || model_sel !== FIRST_SEL)) begin
            $display("encoder_tb: cycle 1 gives SEL rtl %b model %b against %b", rtl_sel, model_sel, FIRST_SEL);
            wrong = 1'b1;
        end
        if (wrong && failed_cycle != cycle) begin
            if (failures == 0)
                report_failure(moment);
            failures++;
            failed_cycle = cycle;
        end
    endtask

    // Run one clock period, with T changed after the last edge
    task automatic clock_cycle(input logic [7:0] value);
        #(PERIOD_NS / 2 - CHECK_NS);
        enc_clk = 1'b0;
        #(T_DELAY_NS - PERIOD_NS / 2);
        t = value;
        #(PERIOD_NS - T_DELAY_NS);
        take_snapshot();
        enc_clk = 1'b1;
        cycle++;
        #(CHECK_NS);
        compare("after the edge");
        checked_cycles++;
        if (checked_cycles % 10000 == 0)
            $display("encoder_tb: %0d cycles compared, %0d failing", checked_cycles, failures);
    endtask

    // Assert and release reset asynchronously
    initial begin : reset_driver
        int assert_cycle;
        int release_cycle;
        rst_n = 1'b0;
        #(150.0);
        rst_n = 1'b1;
        for (int index = 0; index < RESETS; index++) begin
            assert_cycle = reset_cycle[index];
            release_cycle = assert_cycle + reset_edges[index];
            wait (cycle == assert_cycle);
            #(reset_assert_ns[index]);
            rst_n = 1'b0;
            #(5.0);
            take_snapshot();
            compare("under reset");
            wait (cycle == release_cycle);
            #(reset_release_ns[index]);
            rst_n = 1'b1;
            resets_done++;
            $display("encoder_tb: reset from cycle %0d to %0d", assert_cycle, release_cycle);
        end
    end

    initial begin
        int count;

        // Check both under reset before the first edge
        #(CHECK_NS);
        take_snapshot();
        compare("under reset");
        $display("encoder_tb: seed %0d, %0d cycles planned", RANDOM_SEED, INTENDED_CYCLES);

        // Start from the worked example
        clock_cycle(thermometer_code(5));

        // Step through every count in turn
        $display("encoder_tb: every count in turn");
        for (int round = 0; round < SWEEP_ROUNDS; round++)
            for (int value = 0; value <= 8; value++)
                clock_cycle(thermometer_code(value));

        // Hold each count for a long run
        $display("encoder_tb: long runs of each count");
        for (int value = 0; value <= 8; value++)
            for (int index = 0; index < RUN_CYCLES; index++)
                clock_cycle(thermometer_code(value));

        // Drive random thermometer codes
        $display("encoder_tb: random thermometer codes");
        for (int index = 0; index < THERMOMETER_CYCLES; index++) begin
            count = int'($unsigned($random(seed)) % 9);
            clock_cycle(thermometer_code(count));
        end

        // Drive random patterns that are not thermometer codes
        $display("encoder_tb: random patterns of T");
        for (int index = 0; index < PATTERN_CYCLES; index++)
            clock_cycle(8'($random(seed)));

        // Print figures
        $display("encoder_tb: %0d resets asserted and released", resets_done);
        $display("failures = %0d", failures);
        $display("checked_cycles = %0d", checked_cycles);
        if (checked_cycles != INTENDED_CYCLES)
            $fatal(1, "encoder_tb: compared %0d cycles of %0d", checked_cycles, INTENDED_CYCLES);
        if (resets_done != RESETS)
            $fatal(1, "encoder_tb: %0d of %0d resets done", resets_done, RESETS);
        $display("encoder_tb: done");
        $finish;
    end

endmodule
