`timescale 1ns/1fs

`include "hamsa_parameters.svh"

module hamsa #(
    `HAMSA_PARAMETERS(1.0)
) (
    input real vdd,
    input real vddio,
    input real vss,
    input real vinp,
    input real vinn,
    output real voutp,
    output real voutn,
    input real vcm,
    input real ibias,
    input logic phi1,
    input logic phi1a,
    input logic phi2,
    input logic trim0,
    input logic trim1,
    input logic trim2,
    input logic trim3,
    input logic trim4
);

    localparam real pi = 3.14159265358979;
    localparam real margin = phase_margin_deg*pi/180.0;
    localparam real crossover = 2.0*pi*crossover_mhz*1e6;
    localparam real pole2 = crossover*$tan(margin);
    localparam real unity = crossover/$sin(margin);
    localparam real slew_rise = slew_rise_v_per_us*1e6;
    localparam real slew_fall = slew_fall_v_per_us*1e6;
    localparam real dt = time_step_ps*1e-12;
    localparam real lag = 1.0 - $exp(-pole2*dt);
    localparam real nan = 0.0/0.0;

    wire [4:0] code = {trim4, trim3, trim2, trim1, trim0};
    wire undefined = $isunknown({phi1, phi1a, phi2, code});
    // below these levels the macro is off, its state is cleared and the outputs sit at vcm
    wire unpowered = vdd - vss < 1.0 || vddio - vss < 2.5 || ibias <= 0.0;

    real offset = offset_mv*1e-3;
    real sample = 0.0;
    real y = 0.0;
    real z = 0.0;
    real target;
    real rate;
    logic closed = 1'b0;

    // the hold uses only the input at the end of tracking
    always @(negedge phi1a)
        sample = vinp - vinn;

    // hold loop through phase buffer and level shifter
    always @(posedge phi2) begin
        #(delay_ns);
        z = y;
        closed = 1'b1;
    end

    always @(negedge phi2) begin
        #(delay_ns);
        closed = 1'b0;
    end

    always #(time_step_ps*1e-3) begin
        if (unpowered) begin
            y = 0.0;
            z = 0.0;
        end else if (closed) begin
            target = gain*sample + offset + trim_step_mv*(code - 16.0)*1e-3;
            rate = unity*(target - y);
            if (rate > slew_rise)
                rate = slew_rise;
            if (rate < -slew_fall)
                rate = -slew_fall;
            z = z + rate*dt;
            y = y + (z - y)*lag;
        end
    end

    assign voutp = undefined ? nan : vcm + y/2.0;
    assign voutn = undefined ? nan : vcm - y/2.0;

endmodule
