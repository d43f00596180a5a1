`timescale 1ns/1fs

`include "hamsa_parameters.svh"

module spectrum_tb #(
    `HAMSA_PARAMETERS(10.0)
);

    localparam real pi = 3.14159265358979;
    localparam real peak = 0.4;

    hamsa_bench #(
        `HAMSA_PARAMETER_MAP
    ) bench ();

    int samples = 4096;
    int cycles = 191;
    real sampled;
    real phase;
    real held;

    initial begin
        void'($value$plusargs("samples=%d", samples));
        void'($value$plusargs("cycles=%d", cycles));
        if (samples < 8 || cycles < 1 || 2*cycles >= samples)
            $fatal(1, "%0d cycles in %0d samples is no coherent tone below Nyquist", cycles, samples);

        // the model reads its input only while tracking, so the source steps once a period to the
        // sine's value at the coming fall of phi1a; cycles*k is reduced first to keep the phase exact
        for (int k = 0; k < samples; k++) begin
            phase = 2.0*pi*((longint'(cycles)*k) % samples)/samples;
            bench.run_period(50.0*k, peak*$sin(phase), 16, sampled, held);
            if (!bench.finite(held))
                $fatal(1, "held output %f at sample %0d", held, k);
            $display("%0d %.12g", k, held);
        end

        #1.0;
        $display("done");
        $finish(0);
    end

endmodule
