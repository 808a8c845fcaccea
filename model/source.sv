// Input samples

// Each line of the input file holds the signal for one cycle, the first
// integrator's input-referred noise and the noise at the second integrator's
// input. The signal passes the input multiplexer and the noise does not.
module source (
    input  logic  clk,
    input  string path,
    output real   signal,
    output real   first,
    output real   second,
    output int    count
);

    int file;

    initial begin
        count = 0;
        @(posedge clk);
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "source: cannot open %s", path);
        forever begin
            if ($fscanf(file, "%f %f %f", signal, first, second) != 3)
                $fatal(1, "source: %s ends or is garbled after %0d lines", path, count);
            count++;
            @(posedge clk);
        end
    end

endmodule
