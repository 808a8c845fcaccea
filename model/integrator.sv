// Switched-capacitor integrator

// One charge transfer a cycle, held inside the OTA's saturated output:
//   v[n+1] = v[n] + (1 - e)((p(v[n]) - 1) v[n] + c (u - d)),  clip_low <= v <= clip_high
//   p(v) = 1 - (1 - p) r(v)
// The pole p and coefficient c carry the OTA's finite gain at mid-range, and e
// is the part of the step left unsettled when the phase ends. r(v) is the pole
// error against its mid-range value as the OTA's gain falls with the output,
// given at POINTS outputs spread evenly from clip_low to clip_high.
module integrator #(
    parameter int POINTS = 257
) (
    input  logic clk,
    input  logic rst_n,
    input  real  pole,
    input  real  coefficient,
    input  real  settling_error,
    input  real  pole_growth [POINTS],
    input  real  clip_low,
    input  real  clip_high,
    input  real  sample,
    input  real  feedback,
    output real  out
);

    real pole_now, target, next;

    // Interpolate the pole error growth at one output
    function automatic real growth(input real v);
        real position;
        int index;
        position = (v - clip_low) / (clip_high - clip_low) * (POINTS - 1);
        if (position <= 0.0)
            return pole_growth[0];
        if (position >= POINTS - 1)
            return pole_growth[POINTS - 1];
        index = $rtoi(position);
        return pole_growth[index] + (position - index) * (pole_growth[index + 1] - pole_growth[index]);
    endfunction

    always_comb begin
        pole_now = 1.0 - (1.0 - pole) * growth(out);
        target = (pole_now - 1.0) * out + coefficient * (sample - feedback);
        next = out + (1.0 - settling_error) * target;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            out <= 0.0;
        else
            out <= (next > clip_high) ? clip_high : (next < clip_low) ? clip_low : next;
    end

endmodule
