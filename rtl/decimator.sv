// Sinc3 decimation filter

// The integrators add the registered code at every edge and are cleared only
// by reset. Their two's complement wrap-around is exact, because every sinc3
// sum of 4-bit codes fits in 40 bits (4 + 3 x 12 at R = 4096).
module decimator (
    input  logic        enc_clk,
    input  logic        rst_n,
    input  logic [3:0]  code,
    input  logic [2:0]  ratio,
    input  logic        chop,
    input  logic        calibrate,
    input  logic        offset_load,
    input  logic [23:0] offset_in,
    output logic        zero,
    output logic        swap,
    output logic [23:0] data,
    output logic        valid,
    output logic [23:0] offset_out,
    output logic        busy,
    output logic        overrange
);

    localparam int WIDTH = 40;
    localparam int SUM_WIDTH = 29;
    localparam logic signed [SUM_WIDTH-1:0] WORD_LIMIT = SUM_WIDTH'(24'sh7F_FFFF);
    localparam logic [23:0] WORD_HIGH = 24'h7F_FFFF;
    localparam logic [23:0] WORD_LOW = 24'h80_0001;

    // Filter state
    logic signed [3:0] code_sample;
    logic signed [WIDTH-1:0] integrator1;
    logic signed [WIDTH-1:0] integrator2;
    logic signed [WIDTH-1:0] integrator3;
    logic signed [WIDTH-1:0] comb1_delay;
    logic signed [WIDTH-1:0] comb2_delay;
    logic signed [WIDTH-1:0] comb3_delay;

    // Sequencing state
    logic [2:0] ratio_used;
    logic chop_used;
    logic calibrate_last;
    logic offset_load_last;
    logic [11:0] edge_count;
    logic [4:0] word_count;
    logic signed [SUM_WIDTH-1:0] chop_sum;
    logic signed [SUM_WIDTH-1:0] calibration_sum;

    logic signed [WIDTH-1:0] next1;
    logic signed [WIDTH-1:0] next2;
    logic signed [WIDTH-1:0] next3;
    logic signed [WIDTH-1:0] comb1;
    logic signed [WIDTH-1:0] comb2;
    logic signed [WIDTH-1:0] comb3;
    logic signed [24:0] rounded;
    logic signed [SUM_WIDTH-1:0] word;
    logic signed [SUM_WIDTH-1:0] chopped;
    logic signed [SUM_WIDTH-1:0] result;
    logic signed [SUM_WIDTH-1:0] calibration_total;
    logic signed [SUM_WIDTH-1:0] calibration_mean;
    logic [2:0] ratio_read;
    logic [11:0] last_edge;
    logic [4:0] word_next;
    logic start_calibration;
    logic restart;
    logic boundary;
    logic toggle;
    logic take_normal;
    logic take_chopped;
    logic result_saturated;

    // Clip a word to the 24-bit range, symmetric about zero
    function automatic logic [23:0] limit(input logic signed [SUM_WIDTH-1:0] value);
        if (value > WORD_LIMIT)
            return WORD_HIGH;
        else if (value < -WORD_LIMIT)
            return WORD_LOW;
        else
            return value[23:0];
    endfunction

    // Integrate without pipelining, so the sum includes the last registered code
    assign next1 = integrator1 + WIDTH'(code_sample);
    assign next2 = integrator2 + next1;
    assign next3 = integrator3 + next2;

    // Difference across one word
    assign comb1 = next3 - comb1_delay;
    assign comb2 = comb1 - comb2_delay;
    assign comb3 = comb2 - comb3_delay;

    // Read the ratio, 6 and 7 as 5
    assign ratio_read = (ratio > 3'd5) ? 3'd5 : ratio;

    // Scale by 2^(21 - 3m), rounding half up
    always_comb begin
        case (ratio_used)
            3'd1: rounded = 25'((comb3 + WIDTH'(4)) >>> 3);
            3'd2: rounded = 25'((comb3 + WIDTH'(32)) >>> 6);
            3'd3: rounded = 25'((comb3 + WIDTH'(256)) >>> 9);
            3'd4: rounded = 25'((comb3 + WIDTH'(2048)) >>> 12);
            3'd5: rounded = 25'((comb3 + WIDTH'(16384)) >>> 15);
            default: rounded = 25'(comb3);
        endcase
        last_edge = 12'((13'd1 << (7 + ratio_used)) - 13'd1);
    end
    assign word = SUM_WIDTH'(rounded);

    // Combine the chopped halves and subtract the offset
    assign chopped = (chop_sum - word + SUM_WIDTH'(2)) >>> 2;
    assign result = chop_used ? chopped : word - SUM_WIDTH'($signed(offset_out));
    assign result_saturated = result > WORD_LIMIT || result < -WORD_LIMIT;

    // Average the calibration words, rounding half up
    assign calibration_total = calibration_sum + word;
    assign calibration_mean = (calibration_total + SUM_WIDTH'(8)) >>> 4;

    // Decide what this edge does
    // The word count wraps from 31 to 24, which keeps its phase modulo 8.
    assign start_calibration = calibrate && !calibrate_last && !busy;
    assign restart = ratio_read != ratio_used || chop != chop_used || start_calibration;
    assign boundary = !restart && edge_count == last_edge;
    assign word_next = (word_count == 5'd31) ? 5'd24 : word_count + 5'd1;
    assign toggle = !restart && chop_used && !busy && edge_count == last_edge - 12'd4
        && word_count >= 5'd4 && word_count[1:0] == 2'd0;
    assign take_normal = boundary && !busy && !chop_used && word_next >= 5'd4;
    assign take_chopped = boundary && !busy && chop_used && word_next >= 5'd9
        && word_next[2:0] == 3'd1;

    // Register the code and integrate
    always_ff @(posedge enc_clk or negedge rst_n) begin
        if (!rst_n) begin
            code_sample <= '0;
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            code_sample <= code;
            integrator1 <= next1;
            integrator2 <= next2;
            integrator3 <= next3;
        end
    end

    // Load the combs at each word boundary
    // The combs are not cleared at a restart. Each stage holds its input from
    // the previous boundary, so word k is exact once the stages have been
    // loaded at boundaries k - 3, k - 2 and k - 1 of the same ratio. That holds
    // from word 4 after a restart, and words 1 to 3 are never used.
    always_ff @(posedge enc_clk or negedge rst_n) begin
        if (!rst_n) begin
            comb1_delay <= '0;
            comb2_delay <= '0;
            comb3_delay <= '0;
        end else if (boundary) begin
            comb1_delay <= next3;
            comb2_delay <= comb1;
            comb3_delay <= comb2;
        end
    end

    // Count edges and words from each restart
    always_ff @(posedge enc_clk or negedge rst_n) begin
        if (!rst_n) begin
            ratio_used <= '0;
            chop_used <= 1'b0;
            calibrate_last <= 1'b0;
            offset_load_last <= 1'b0;
            edge_count <= '0;
            word_count <= '0;
        end else begin
            ratio_used <= ratio_read;
            chop_used <= chop;
            calibrate_last <= calibrate;
            offset_load_last <= offset_load;
            if (restart || (boundary && zero && word_next == 5'd19)) begin
                edge_count <= '0;
                word_count <= '0;
            end else if (boundary) begin
                edge_count <= '0;
                word_count <= word_next;
            end else begin
                edge_count <= edge_count + 12'd1;
            end
        end
    end

    // Drive the input multiplexer and run the calibration
    always_ff @(posedge enc_clk or negedge rst_n) begin
        if (!rst_n) begin
            zero <= 1'b0;
            swap <= 1'b0;
            busy <= 1'b0;
            calibration_sum <= '0;
            offset_out <= '0;
        end else begin
            if (restart)
                swap <= 1'b0;
            else if (toggle)
                swap <= !swap;

            if (start_calibration) begin
                zero <= 1'b1;
                busy <= 1'b1;
            end else if (boundary && zero && word_next >= 5'd4) begin
                calibration_sum <= (word_next == 5'd4) ? word : calibration_total;
                if (word_next == 5'd19) begin
                    zero <= 1'b0;
                    offset_out <= limit(calibration_mean);
                end
            end else if (boundary && busy && !zero && word_next == 5'd3) begin
                busy <= 1'b0;
            end

            // Store the host's offset, even at the edge that starts a calibration
            if (offset_load && !offset_load_last && !busy)
                offset_out <= offset_in;
        end
    end

    // Form the output words
    always_ff @(posedge enc_clk or negedge rst_n) begin
        if (!rst_n) begin
            chop_sum <= '0;
            data <= '0;
            valid <= 1'b0;
            overrange <= 1'b0;
        end else begin
            valid <= take_normal || take_chopped;
            if (take_normal || take_chopped) begin
                data <= limit(result);
                overrange <= result_saturated;
            end

            // Collect a1 + a2 - b1 of the chopped word
            if (boundary && chop_used && word_next >= 5'd4) begin
                case (word_next[2:0])
                    3'd4: chop_sum <= word;
                    3'd5: chop_sum <= chop_sum + word;
                    3'd0: chop_sum <= chop_sum - word;
                    default: chop_sum <= chop_sum;
                endcase
            end
        end
    end

endmodule
