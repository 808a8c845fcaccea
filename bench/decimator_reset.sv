// Decimator outputs under reset

module decimator_reset;

    localparam real HALF_PERIOD_NS = 244.140625;
    localparam real CHECK_NS = 10.0;
    localparam int OUTPUT_BITS = 53;

    logic enc_clk = 1'b0;
    logic rst_n;
    logic [3:0] code = 4'sd3;
    logic [2:0] ratio = 3'd2;
    logic chop = 1'b1;
    logic calibrate = 1'b1;
    logic offset_load = 1'b1;
    logic [23:0] offset_in = 24'hA5_5A3C;
    logic zero;
    logic swap;
    logic [23:0] data;
    logic valid;
    logic [23:0] offset_out;
    logic busy;
    logic overrange;

    int unknown_outputs = 0;
    logic [OUTPUT_BITS-1:0] outputs;

    decimator dut (
        .enc_clk(enc_clk), .rst_n(rst_n), .code(code), .ratio(ratio), .chop(chop),
        .calibrate(calibrate), .offset_load(offset_load), .offset_in(offset_in),
        .zero(zero), .swap(swap), .data(data), .valid(valid), .offset_out(offset_out),
        .busy(busy), .overrange(overrange)
    );

    // Count output bits that are x or z
    task automatic check(input string when);
        int unknown = 0;
        outputs = {zero, swap, data, valid, offset_out, busy, overrange};
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        unknown_outputs += unknown;
        $display("decimator_reset: %s at %0.1f ns: ZERO %b SWAP %b DATA %h VALID %b OFFSET_OUT %h BUSY %b OVERRANGE %b, %0d unknown",
                 when, $realtime, zero, swap, data, valid, offset_out, busy, overrange, unknown);
    endtask

    // Run whole clock periods
    task automatic clock(input int edges);
        repeat (edges) begin
            #(HALF_PERIOD_NS) enc_clk = 1'b1;
            #(HALF_PERIOD_NS) enc_clk = 1'b0;
        end
    endtask

    initial begin
        // Assert reset with the clock held low
        rst_n = 1'b0;
        $display("decimator_reset: reset asserted, CODE %b RATIO %0d CHOP %b CALIBRATE %b OFFSET_LOAD %b OFFSET_IN %h, no clock edge",
                 code, ratio, chop, calibrate, offset_load, offset_in);
        #(CHECK_NS);
        check("under reset");

        // Release reset and run a few clocks
        #(CHECK_NS) rst_n = 1'b1;
        clock(8);
        check("after 8 clocks");

        // Assert reset again while the clock runs
        #(HALF_PERIOD_NS) enc_clk = 1'b1;
        #(CHECK_NS) rst_n = 1'b0;
        #(CHECK_NS);
        check("reset mid-run");
        #(HALF_PERIOD_NS) enc_clk = 1'b0;
        clock(2);
        check("2 clocks in reset");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
