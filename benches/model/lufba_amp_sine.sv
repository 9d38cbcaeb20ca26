`timescale 1s / 1fs

module lufba_amp_sine #(
    parameter real STEP = 1e-6
);

    real vin;
    real vref;
    real vout;
    logic [3:0] code = 0;
    logic pd = 0;
    logic fs = 1;

    lufba_amp #(.STEP(STEP)) amplifier (.vin, .vref, .vout, .code, .pd, .fs);

    // each line of the job file is: code, frequency, amplitude, cycles, recorded cycles, record file
    initial begin
        string jobs;
        string record;
        string line;
        int job_file;
        int record_file;
        int job_code;
        int cycles;
        int recorded;
        int steps;
        int first;
        real frequency;
        real amplitude;
        real offset;
        real pi;

        pi = 3.141592653589793;
        if (!$value$plusargs("jobs=%s", jobs)) $fatal(1, "no +jobs= file");
        if (!$value$plusargs("vref=%f", vref)) $fatal(1, "no +vref= level");
        if (!$value$plusargs("offset=%f", offset)) $fatal(1, "no +offset= level");
        job_file = $fopen(jobs, "r");
        if (job_file == 0) $fatal(1, "cannot open %s", jobs);
        vin = vref + offset;

        // inputs change half a step before the model samples them
        #(STEP / 2);
        while ($fgets(line, job_file) != 0) begin
            if ($sscanf(line, "%d %f %f %d %d %s", job_code, frequency, amplitude, cycles, recorded, record) != 6) begin
                continue;
            end
            steps = $rtoi(cycles / (frequency * STEP) + 0.5);
            first = steps - $rtoi(recorded / (frequency * STEP) + 0.5) - 1;
            record_file = $fopen(record, "w");
            if (record_file == 0) $fatal(1, "cannot write %s", record);

            // fast settle stores the offset, the tone starts as fs falls
            code = job_code;
            fs = 1;
            vin = vref + offset;
            repeat (4) #(STEP);
            fs = 0;
            for (int n = 1; n <= steps; n++) begin
                vin = vref + offset + amplitude * $sin(2 * pi * frequency * n * STEP);
                #(STEP);
                if (n >= first) begin
                    $fdisplay(record_file, "%.12e %.12e", n * STEP, vout - vref);
                end
            end
            $fclose(record_file);
        end
        $fclose(job_file);
        $finish;
    end

endmodule
