// Model decimator

// The sinc³ filter written as its equation: at each word boundary B the sum
// y = Σ h[j]·c[B-1-j], j = 0 .. 3R-3, over the codes c registered at each
// edge, with h[j] = C(j+2,2) - 3·C(j-R+2,2) + 3·C(j-2R+2,2). Words are counted
// from the last restart, and word k is taken R·k edges after it.

// The module is named apart from the file because rtl/ already has a decimator.
/* verilator lint_off DECLFILENAME */
module model_decimator (
    input  logic               enc_clk,
    input  logic               rst_n,
    input  logic signed [3:0]  code,
    input  logic [2:0]         ratio,
    input  logic               chop,
    input  logic               calibrate,
    input  logic               offset_load,
    input  logic signed [23:0] offset_in,
    output logic               zero,
    output logic               swap,
    output logic signed [23:0] data,
    output logic               valid,
    output logic signed [23:0] offset_out,
    output logic               busy,
    output logic               overrange
);

    localparam int HISTORY = 3 * 4096 - 2;
    localparam longint FULL = (longint'(1) <<< 23) - 1;

    // Converting, or calibrating with ZERO high, or settling after ZERO falls
    typedef enum logic [1:0] {CONVERTING, MEASURING, SETTLING} phase_t;

    logic signed [3:0] history [HISTORY];
    int newest;
    phase_t phase;
    int ratio_used;
    logic chop_used;
    logic calibrate_last;
    logic offset_load_last;
    longint edges;
    longint offset_sum;
    longint a1, a2, b1;

    // Count the pairs among n, C(n,2)
    function automatic longint pairs(input longint n);
        return (n >= 2) ? n * (n - 1) / 2 : 0;
    endfunction

    // Give the sinc³ tap j of ratio length
    function automatic longint tap(input longint j, input longint length);
        return pairs(j + 2) - 3 * pairs(j - length + 2) + 3 * pairs(j - 2 * length + 2);
    endfunction

    // Sum the last 3R - 2 codes with the sinc³ taps
    function automatic longint sinc3_sum(input longint length);
        longint sum;
        int index;
        sum = 0;
        index = newest;
        for (longint j = 0; j < 3 * length - 2; j++) begin
            sum += tap(j, length) * longint'(history[index]);
            index = (index == 0) ? HISTORY - 1 : index - 1;
        end
        return sum;
    endfunction

    // Divide by 2^shift, rounding half up
    function automatic longint round_shift(input longint value, input int shift);
        if (shift == 0)
            return value;
        return (value + (longint'(1) <<< (shift - 1))) >>> shift;
    endfunction

    // Hold a value within ±(2^23 - 1)
    function automatic longint saturate(input longint value);
        if (value > FULL)
            return FULL;
        if (value < -FULL)
            return -FULL;
        return value;
    endfunction

    always_ff @(posedge enc_clk or negedge rst_n) begin : step
        int ratio_read;
        logic calibrate_rise;
        logic load_rise;
        logic restart;
        longint count;
        longint length;
        longint word_index;
        longint word;
        longint total;
        longint output_word;
        logic word_ready;

        if (!rst_n) begin
            for (int index = 0; index < HISTORY; index++)
                history[index] <= 4'sd0;
            newest <= 0;
            phase <= CONVERTING;
            ratio_used <= 0;
            chop_used <= 1'b0;
            calibrate_last <= 1'b0;
            offset_load_last <= 1'b0;
            edges <= 0;
            offset_sum <= 0;
            a1 <= 0;
            a2 <= 0;
            b1 <= 0;
            zero <= 1'b0;
            swap <= 1'b0;
            data <= 24'sd0;
            valid <= 1'b0;
            offset_out <= 24'sd0;
            busy <= 1'b0;
            overrange <= 1'b0;
        end else begin
            // Read the inputs
            ratio_read = (ratio > 3'd5) ? 5 : int'(ratio);
            calibrate_rise = calibrate && !calibrate_last;
            load_rise = offset_load && !offset_load_last;
            calibrate_last <= calibrate;
            offset_load_last <= offset_load;

            // Register the code
            newest <= (newest == HISTORY - 1) ? 0 : newest + 1;
            history[(newest == HISTORY - 1) ? 0 : newest + 1] <= code;

            // Store a loaded offset unless a calibration was running
            if (load_rise && !busy)
                offset_out <= offset_in;

            word_ready = 1'b0;
            output_word = 0;
            restart = ratio_read != ratio_used || chop != chop_used || (calibrate_rise && !busy);
            if (restart) begin
                // Restart the count, taking no word
                ratio_used <= ratio_read;
                chop_used <= chop;
                edges <= 0;
                swap <= 1'b0;
                if (calibrate_rise && !busy) begin
                    phase <= MEASURING;
                    zero <= 1'b1;
                    busy <= 1'b1;
                end
                offset_sum <= 0;
            end else begin
                count = edges + 1;
                edges <= count;
                length = longint'(1) <<< (7 + ratio_used);

                if (count % length == 0) begin
                    // Take word k of the count
                    word_index = count / length;
                    word = round_shift(sinc3_sum(length), 3 * ratio_used);

                    case (phase)
                        MEASURING: begin
                            // Sum words 4 to 19, then store the offset and lower ZERO
                            if (word_index >= 4) begin
                                total = offset_sum + word;
                                offset_sum <= total;
                                if (word_index == 19) begin
                                    offset_out <= 24'(saturate(round_shift(total, 4)));
                                    zero <= 1'b0;
                                    phase <= SETTLING;
                                    edges <= 0;
                                end
                            end
                        end
                        SETTLING: begin
                            // Drop three words, then leave the calibration
                            if (word_index == 3) begin
                                busy <= 1'b0;
                                phase <= CONVERTING;
                            end
                        end
                        default: begin
                            if (!chop_used && word_index >= 4) begin
                                word_ready = 1'b1;
                                output_word = word - longint'(offset_out);
                            end else if (chop_used) begin
                                // Keep a1, a2 and b1 from words 4, 5 and 8 of every
                                // eight, and take the chopped word with b2 at word 9
                                case (word_index % 8)
                                    4: a1 <= word;
                                    5: a2 <= word;
                                    0: b1 <= word;
                                    1: begin
                                        if (word_index >= 9) begin
                                            word_ready = 1'b1;
                                            output_word = round_shift(a1 + a2 - b1 - word, 2);
                                        end
                                    end
                                    default: ;
                                endcase
                            end
                        end
                    endcase
                end

                // Toggle SWAP 4 edges before words 5, 9, 13 and so on
                if (phase == CONVERTING && chop_used && (count + 4) % length == 0
                        && (count + 4) / length >= 5 && ((count + 4) / length) % 4 == 1)
                    swap <= !swap;
            end

            // Register the word
            valid <= word_ready;
            if (word_ready) begin
                data <= 24'(saturate(output_word));
                overrange <= saturate(output_word) != output_word;
            end
        end
    end

endmodule
