// Capacitive feedback DAC

// Element k puts +-reference/2 on its two units. Referred to the input through
// the sampling capacitor of one side, Cs, it adds +-reference * weight[k] / 2
// with weight[k] = (Cp[k] + Cn[k]) / Cs, which is 1/4 for equal units.
module dac (
    input  logic [7:0] select,
    input  real        weight [8],
    input  real        reference,
    output real        level
);

    always_comb begin
        level = 0.0;
        for (int k = 0; k < 8; k++)
            level += (select[k] ? 0.5 : -0.5) * reference * weight[k];
    end

endmodule
