`timescale 1ns/1fs

`include "hamsa_parameters.svh"

module trim_tb #(
    `HAMSA_PARAMETERS(10.0)
);

    hamsa_bench #(
        `HAMSA_PARAMETER_MAP
    ) bench ();

    function automatic bit blank(input string line);
        for (int k = 0; k < line.len(); k++)
            if (line[k] != " " && line[k] != "\t" && line[k] != "\r" && line[k] != "\n")
                return 1'b0;
        return 1'b1;
    endfunction

    real offsets[$];

    // offsets in mV, one a line
    task automatic read_offsets(input string path);
        int file;
        int line_number;
        int count;
        string line;
        string rest;
        real value;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open offset file %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if (blank(line))
                continue;
            count = $sscanf(line, "%f %s", value, rest);
            if (count != 1 || !bench.finite(value))
                $fatal(1, "%s line %0d is not one offset in mV: %s", path, line_number, line);
            offsets.push_back(value);
        end
        $fclose(file);
        if (offsets.size() == 0)
            $fatal(1, "%s holds no offset", path);
    endtask

    string path;
    real sampled;
    real held;
    real start;

    // one 50 ns period a code
    initial begin
        if (!$value$plusargs("offsets=%s", path))
            $fatal(1, "no +offsets=PATH given");
        read_offsets(path);

        for (int sample = 0; sample < offsets.size(); sample++) begin
            for (int trim_code = 0; trim_code < 32; trim_code++) begin
                start = 50.0*(32*sample + trim_code);

                // the loop is open here, so a new offset moves nothing until the next hold
                bench.wait_until(start + 0.05);
                if (trim_code == 0)
                    bench.dut.offset = offsets[sample]*1e-3;
                bench.run_period(start, 0.0, trim_code, sampled, held);
                if (!bench.finite(held))
                    $fatal(1, "held output %f at sample %0d, code %0d", held, sample + 1, trim_code);
                $display("%0d %0d %.9g", sample + 1, trim_code, (held - sampled)*1e3);
            end
        end

        #1.0;
        $display("done");
        $finish(0);
    end

endmodule
