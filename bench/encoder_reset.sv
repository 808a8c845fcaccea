// Encoder outputs under reset

module encoder_reset;

    localparam real CHECK_NS = 10.0;

    logic enc_clk = 1'b0;
    logic rst_n;
    logic [7:0] t = 8'b0001_1111;
    logic [7:0] sel;
    logic [3:0] code;

    int unknown_outputs = 0;
    logic [11:0] outputs;

    encoder dut (.enc_clk(enc_clk), .rst_n(rst_n), .t(t), .sel(sel), .code(code));

    initial begin
        // Assert reset with the clock held low
        rst_n = 1'b0;
        $display("encoder_reset: reset asserted, T %b, no clock edge", t);
        #(CHECK_NS);

        // Count output bits that are x or z
        outputs = {sel, code};
        for (int index = 0; index < 12; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown_outputs++;
        $display("encoder_reset: SEL %b, CODE %b at %0.1f ns", sel, code, $realtime);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
