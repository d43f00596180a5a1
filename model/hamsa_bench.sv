`timescale 1ns/1fs

`include "hamsa_parameters.svh"

// the macro as the step bench drives it, for the testbenches around the model
module hamsa_bench #(
    `HAMSA_PARAMETERS(1.0)
) ();

    real vdd = 1.2;
    real vddio = 3.3;
    real vss = 0.0;
    real vcm = 0.6;
    real ibias = 10e-6;
    real vinp = 0.6;
    real vinn = 0.6;
    logic phi1 = 1'b1;
    logic phi1a = 1'b1;
    logic phi2 = 1'b0;
    logic [4:0] code = 5'd16;

    real voutp;
    real voutn;

    hamsa #(
        `HAMSA_PARAMETER_MAP
    ) dut (
        .vdd(vdd), .vddio(vddio), .vss(vss), .vinp(vinp), .vinn(vinn),
        .voutp(voutp), .voutn(voutn), .vcm(vcm), .ibias(ibias),
        .phi1(phi1), .phi1a(phi1a), .phi2(phi2),
        .trim0(code[0]), .trim1(code[1]), .trim2(code[2]), .trim3(code[3]), .trim4(code[4])
    );

    task automatic wait_until(input real time_ns);
        #(time_ns - $realtime);
    endtask

    function automatic bit finite(input real value);
        return value - value == 0.0;
    endfunction

    // one period from start, edges at the 50% points of the step bench's sources; the input and
    // code change 0.05 ns into the period, and the held value is read 1.9 ns before phi2 falls
    task automatic run_period(input real start, input real differential, input int trim_code,
                              output real sampled, output real held, input real hold_ns = 22.0);
        wait_until(start + 0.05);
        vinp = vcm + differential/2.0;
        vinn = vcm - differential/2.0;
        code = trim_code;
        wait_until(start + 1.05);
        phi1 = 1'b1;
        phi1a = 1'b1;

        wait_until(start + 22.05);
        phi1a = 1'b0;
        sampled = vinp - vinn;
        wait_until(start + 23.05);
        phi1 = 1'b0;
        wait_until(start + 26.05);
        phi2 = 1'b1;

        // half a model step late, so the model's own step at this time has been taken
        wait_until(start + 24.15 + hold_ns + time_step_ps*0.5e-3);
        held = voutp - voutn;
        wait_until(start + 26.05 + hold_ns);
        phi2 = 1'b0;
    endtask

endmodule
