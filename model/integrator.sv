// Switched-capacitor integrator

// One charge transfer a cycle: v[n+1] = v[n] + (1 - e)((p - 1) v[n] + c (u - d)).
// The pole p and coefficient c carry the OTA's finite gain, and e is the part
// of the step left unsettled when the phase ends.
module integrator (
    input  logic clk,
    input  logic rst_n,
    input  real  pole,
    input  real  coefficient,
    input  real  settling_error,
    input  real  sample,
    input  real  feedback,
    output real  out
);

    real target;

    always_comb target = (pole - 1.0) * out + coefficient * (sample - feedback);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            out <= 0.0;
        else
            out <= out + (1.0 - settling_error) * target;
    end

endmodule
