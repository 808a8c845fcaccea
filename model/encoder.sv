// Model encoder

// Dithered first-order mismatch-shaping tree after "A 3.3-V Single-Poly CMOS
// Audio ADC Delta-Sigma Modulator with 98-dB Peak SINAD and 105-dB Peak SFDR",
// section II.B, written as arithmetic on element counts. Each switching block
// keeps the running sum of its switching sequence (-1, 0 or +1) in state[].
// Blocks are numbered through the tree: 0 is layer 1, 1 + j is layer 2 block j
// and 3 + k is layer 3 block k. The upper half of a split always goes to the
// higher select bits.

// The module is named apart from the file because rtl/ already has an encoder.
/* verilator lint_off DECLFILENAME */
module model_encoder (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              thermometer,
    input  logic [7:0]        t,
    output logic [7:0]        sel,
    output logic signed [3:0] code
);

    localparam logic [30:0] LFSR_SEED = 31'h2A6D_1F35;
    localparam logic [7:0] SEL_RESET = 8'b0101_0101;

    int state [7];
    logic [30:0] lfsr;

    // Shift the x^31 + x^3 + 1 LFSR by one state
    function automatic logic [30:0] lfsr_step(input logic [30:0] value);
        return {value[0] ^ value[3], value[30:1]};
    endfunction

    // Choose the switching sequence value of one block
    function automatic int sequence_value(input int count, input int held, input logic dither);
        if (count % 2 == 0)
            return 0;
        if (held != 0)
            return -held;
        return dither ? 1 : -1;
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin : update
        int total;
        int half [2];
        int quarter [4];
        int step;
        logic [7:0] shaped;

        if (!rst_n) begin
            for (int block = 0; block < 7; block++)
                state[block] <= 0;
            lfsr <= LFSR_SEED;
            sel <= SEL_RESET;
            code <= 4'sd0;
        end else begin
            // Count the ones of T
            total = 0;
            for (int bit_index = 0; bit_index < 8; bit_index++)
                total += int'(t[bit_index]);

            // Split the count into halves
            step = sequence_value(total, state[0], lfsr[0]);
            half[1] = (total + step) / 2;
            half[0] = (total - step) / 2;
            state[0] <= state[0] + step;

            // Split each half into quarters
            for (int j = 0; j < 2; j++) begin
                step = sequence_value(half[j], state[1 + j], lfsr[1]);
                quarter[2 * j + 1] = (half[j] + step) / 2;
                quarter[2 * j] = (half[j] - step) / 2;
                state[1 + j] <= state[1 + j] + step;
            end

            // Split each quarter into two elements
            for (int k = 0; k < 4; k++) begin
                step = sequence_value(quarter[k], state[3 + k], lfsr[2]);
                shaped[2 * k + 1] = ((quarter[k] + step) / 2) != 0;
                shaped[2 * k] = ((quarter[k] - step) / 2) != 0;
                state[3 + k] <= state[3 + k] + step;
            end

            // Jump three LFSR states
            lfsr <= lfsr_step(lfsr_step(lfsr_step(lfsr)));

            // Register the outputs
            sel <= thermometer ? t : shaped;
            code <= 4'(total - 4);
        end
    end

endmodule
