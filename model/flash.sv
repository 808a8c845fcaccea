// Flash quantizer

// Comparator k decides in > threshold[k], where each threshold already holds
// that comparator's offset.
module flash (
    input  logic       latch,
    input  real        in,
    input  real        threshold [8],
    output logic [7:0] t
);

    always_ff @(posedge latch) begin
        for (int k = 0; k < 8; k++)
            t[k] <= in > threshold[k];
    end

endmodule
