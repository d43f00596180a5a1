`timescale 1ns/1fs

`include "hamsa_parameters.svh"

module step_tb #(
    `HAMSA_PARAMETERS(1.0)
);

    hamsa_bench #(
        `HAMSA_PARAMETER_MAP
    ) bench ();

    real input_v;
    real output_v;
    real sampled;
    real held;

    assign input_v = bench.vinp - bench.vinn;
    assign output_v = bench.voutp - bench.voutn;

    // the step bench's sequence: +0.4 V in even periods, -0.4 V in odd ones; the seventh hold lasts 48 ns
    initial begin
        for (int k = 0; k < 7; k++)
            bench.run_period(50.0*k, k % 2 == 0 ? 0.4 : -0.4, 16, sampled, held, k == 6 ? 48.0 : 22.0);
    end

    // $strobe prints after the model's step at the same time
    initial begin
        for (int n = 0; n <= 37600; n++) begin
            bench.wait_until(n*0.01);
            $strobe("%.6f %.6f %.9g", $realtime, input_v, output_v);
        end
        #1e-3;
        $display("done");
        $finish(0);
    end

endmodule
