`timescale 1ns/1fs

module hamsa_tb;

    localparam real gain = 0.99955;
    localparam real offset_mv = 0.25;
    localparam real trim_step_mv = 0.5;
    localparam real slew_v_per_us = 180.0;
    localparam real crossover_mhz = 150.0;
    localparam real phase_margin_deg = 72.0;
    localparam real delay_ns = 1.5;
    localparam real tolerance_v = 20e-6;

    real slow_voutp;
    real slow_voutn;

    int checks = 0;
    int samples = 0;
    bit watch = 1'b1;

    hamsa_bench #(
        .gain(gain), .offset_mv(offset_mv), .trim_step_mv(trim_step_mv),
        .slew_rise_v_per_us(slew_v_per_us), .slew_fall_v_per_us(slew_v_per_us),
        .crossover_mhz(crossover_mhz), .phase_margin_deg(phase_margin_deg), .delay_ns(delay_ns)
    ) bench ();

    // rising slew at half the falling
    hamsa #(
        .gain(gain), .offset_mv(offset_mv), .trim_step_mv(trim_step_mv),
        .slew_rise_v_per_us(slew_v_per_us/2.0), .slew_fall_v_per_us(slew_v_per_us),
        .crossover_mhz(crossover_mhz), .phase_margin_deg(phase_margin_deg), .delay_ns(delay_ns)
    ) slow_rise (
        .vdd(bench.vdd), .vddio(bench.vddio), .vss(bench.vss), .vinp(bench.vinp), .vinn(bench.vinn),
        .voutp(slow_voutp), .voutn(slow_voutn), .vcm(bench.vcm), .ibias(bench.ibias),
        .phi1(bench.phi1), .phi1a(bench.phi1a), .phi2(bench.phi2),
        .trim0(bench.code[0]), .trim1(bench.code[1]), .trim2(bench.code[2]),
        .trim3(bench.code[3]), .trim4(bench.code[4])
    );

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic bit finite(input real value);
        return value - value == 0.0;
    endfunction

    function automatic real trim_v(input int trim_code);
        return (offset_mv + trim_step_mv*(trim_code - 16))*1e-3;
    endfunction

    // fraction of a small step still to settle, second-order closed loop
    function automatic real remaining(input real time_ns);
        real margin;
        real crossover;
        real pole2;
        real unity;
        real natural;
        real damping;
        real damped;
        real t;
        margin = phase_margin_deg*3.14159265358979/180.0;
        crossover = 2.0*3.14159265358979*crossover_mhz*1e6;
        pole2 = crossover*$tan(margin);
        unity = crossover/$sin(margin);
        natural = $sqrt(unity*pole2);
        damping = pole2/(2.0*natural);
        damped = natural*$sqrt(1.0 - damping*damping);
        t = time_ns*1e-9;
        return $exp(-damping*natural*t)*($cos(damped*t) + damping/$sqrt(1.0 - damping*damping)*$sin(damped*t));
    endfunction

    task automatic fail(input string message);
        $display("FAIL %s", message);
        $fatal(1);
    endtask

    task automatic check_hold(input string name, input real sampled, input real held, input int trim_code);
        real expected;
        expected = gain*sampled + trim_v(trim_code);
        if (!(magnitude(held - expected) < tolerance_v))
            fail($sformatf("%s held %.6f V for %.6f V sampled at bench.code %0d, expected %.6f V",
                name, held, sampled, trim_code, expected));
        if (!(magnitude(held - sampled)
                <= (1.0 - gain)*magnitude(sampled) + magnitude(trim_v(trim_code)) + tolerance_v))
            fail($sformatf("%s held %.6f V for %.6f V sampled at bench.code %0d, beyond the gain error",
                name, held, sampled, trim_code));
        checks += 2;
    endtask

    task automatic check_near(input string name, input real value, input real expected, input real tolerance);
        if (!(magnitude(value - expected) <= tolerance))
            fail($sformatf("%s is %.6g, expected %.6g", name, value, expected));
        checks++;
    endtask

    // outputs defined half a step after every model step
    initial begin
        #0.5e-3;
        forever begin
            if (watch && !(finite(bench.voutp) && finite(bench.voutn) && finite(slow_voutp) && finite(slow_voutn)))
                fail($sformatf("undefined output at %.4f ns", $realtime));
            samples++;
            #1e-3;
        end
    end

    real sampled[9];
    real held[9];
    real slow_held[9];
    real middle_ns[9];
    real hold_start[9];
    real after_1ns[9];
    real after_3ns[9];

    // one 50 ns period with the phase edges of the step bench; the slow instance's output is
    // timed from 25% to 75% of its step, so the delay and the second pole's lag drop out
    task automatic run_period(input int index, input real differential, input int trim_code);
        real start;
        real final_v;
        real quarter;
        real three_quarters;
        real quarter_ns;
        real three_quarters_ns;
        real output_v;

        #0.05;
        bench.vinp = bench.vcm + differential/2.0;
        bench.vinn = bench.vcm - differential/2.0;
        bench.code = trim_code;

        #1.0;
        bench.phi1 = 1'b1;
        bench.phi1a = 1'b1;

        #21.0;
        bench.phi1a = 1'b0;
        sampled[index] = bench.vinp - bench.vinn;

        #1.0;
        bench.phi1 = 1'b0;

        #3.0;
        bench.phi2 = 1'b1;
        hold_start[index] = bench.voutp - bench.voutn;
        start = slow_voutp - slow_voutn;
        final_v = gain*sampled[index] + trim_v(trim_code);
        quarter = start + 0.25*(final_v - start);
        three_quarters = start + 0.75*(final_v - start);
        quarter_ns = -1.0;
        three_quarters_ns = -1.0;
        for (int n = 1; n <= 20100; n++) begin
            #1e-3;
            if (n == int'((delay_ns + 1.0)*1e3))
                after_1ns[index] = bench.voutp - bench.voutn;
            if (n == int'((delay_ns + 3.0)*1e3))
                after_3ns[index] = bench.voutp - bench.voutn;
            output_v = slow_voutp - slow_voutn;
            if (quarter_ns < 0.0 && (output_v - quarter)*(final_v - start) >= 0.0)
                quarter_ns = $realtime;
            if (three_quarters_ns < 0.0 && (output_v - three_quarters)*(final_v - start) >= 0.0)
                three_quarters_ns = $realtime;
        end
        middle_ns[index] = (quarter_ns < 0.0 || three_quarters_ns < 0.0) ? -1.0 : three_quarters_ns - quarter_ns;

        held[index] = bench.voutp - bench.voutn;
        slow_held[index] = slow_voutp - slow_voutn;
        #1.9;
        bench.phi2 = 1'b0;

        #1.95;
    endtask

    int codes[9] = '{16, 16, 16, 16, 16, 17, 15, 0, 31};
    real inputs[9] = '{0.4, -0.4, 0.4, 0.1, -0.25, 0.1, 0.1, -0.25, -0.25};
    real rise_ns;
    real fall_ns;
    real step;

    initial begin
        for (int k = 0; k < 9; k++)
            run_period(k, inputs[k], codes[k]);

        // held value against the sampled input
        for (int k = 0; k < 9; k++) begin
            check_hold("dut", sampled[k], held[k], codes[k]);
            check_hold("slow_rise", sampled[k], slow_held[k], codes[k]);
        end

        // one trim step each way
        check_near("bench.code 17 against 16", held[5] - held[3], trim_step_mv*1e-3, 0.02*trim_step_mv*1e-3);
        check_near("bench.code 15 against 16", held[6] - held[3], -trim_step_mv*1e-3, 0.02*trim_step_mv*1e-3);

        // small step in hold 8, timed from the closing of the loop
        step = held[8] - hold_start[8];
        check_near("hold 8 at 1 ns", after_1ns[8], held[8] - step*remaining(1.0), 0.01*magnitude(step));
        check_near("hold 8 at 3 ns", after_3ns[8], held[8] - step*remaining(3.0), 0.01*magnitude(step));

        // falling step in hold 1, rising in hold 2
        fall_ns = middle_ns[1];
        rise_ns = middle_ns[2];
        check_near("falling 0.4 V time", fall_ns, 0.4/slew_v_per_us*1e3, 0.05*0.4/slew_v_per_us*1e3);
        check_near("rising 0.4 V time", rise_ns, 0.4/(slew_v_per_us/2.0)*1e3, 0.05*0.4/(slew_v_per_us/2.0)*1e3);
        if (!(rise_ns > 1.5*fall_ns))
            fail($sformatf("rising step %.4f ns is not slower than falling step %.4f ns", rise_ns, fall_ns));
        checks++;

        // unknown trim bit
        watch = 1'b0;
        bench.code[2] = 1'bx;
        #0.01;
        if (finite(bench.voutp) || finite(bench.voutn))
            fail("outputs defined with an unknown trim bit");
        checks++;
        bench.code[2] = 1'b0;
        #0.01;

        // unpowered
        bench.ibias = 0.0;
        #0.01;
        if (bench.voutp != bench.vcm || bench.voutn != bench.vcm)
            fail($sformatf("outputs %.6f and %.6f V without bias current", bench.voutp, bench.voutn));
        checks++;

        $display("PASS %0d checks, outputs defined at %0d steps", checks, samples);
        $finish(0);
    end

endmodule
