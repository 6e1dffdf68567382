// Runs the model through a plan of tones and prints each signal's harmonics.
// A plan line is: range (hi or lo), mean and peak of the pin current in A, the tone's
// frequency over the model's f0, and the number of periods measured.
module tb_dido_biquad;
    localparam int HARMONICS = 10;
    localparam int SETTLE_PERIODS = 30;
    localparam int SIGNALS = 6;
    localparam real PI = 3.14159265358979;
    localparam string NAMES[SIGNALS] = '{"iin", "lp", "bp", "hp", "br", "ap"};

    logic clk = 0;
    logic rng = 1;
    real iin = 0.0;
    real lp, bp, hp, br, ap, step_s, f0_hz;

    dido_biquad dut (.clk, .rng, .iin, .lp, .bp, .hp, .br, .ap, .step_s, .f0_hz);

    task automatic tick(real next);
        iin = next;
        #1 clk = 1;
        #1 clk = 0;
    endtask

    initial begin
        string path, line, range_name;
        int fd, count, period, settle, measured;
        real mean, peak, ratio, periods, phase;
        real re[SIGNALS][HARMONICS + 1], im[SIGNALS][HARMONICS + 1];
        real signal[SIGNALS];

        if (!$value$plusargs("plan=%s", path)) $fatal(1, "tb: no +plan=FILE");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "tb: cannot open %s", path);
        #1;
        rng = 1;
        #1 $display("model hi f0_hz %.9e step_s %.9e", f0_hz, step_s);
        rng = 0;
        #1 $display("model lo f0_hz %.9e step_s %.9e", f0_hz, step_s);

        while ($fgets(line, fd) != 0) begin
            if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#") continue;
            count = $sscanf(line, "%s %f %f %f %f", range_name, mean, peak, ratio, periods);
            if (count != 5 || !(range_name == "hi" || range_name == "lo") || ratio <= 0.0 || periods < 1.0)
                $fatal(1, "tb: %s: cannot read the line '%s'", path, line);
            rng = range_name == "hi";
            #1;

            // a whole number of steps in each period, so that the sums below see whole periods
            period = $rtoi(dut.STEPS_PER_PERIOD / ratio + 0.5);
            settle = (SETTLE_PERIODS * dut.STEPS_PER_PERIOD + period - 1) / period * period;
            measured = $rtoi(periods) * period;
            for (int n = 0; n < settle; n++) tick(mean + peak * $sin(2.0 * PI * (n + 1) / period));

            for (int s = 0; s < SIGNALS; s++)
                for (int m = 0; m <= HARMONICS; m++) begin
                    re[s][m] = 0.0;
                    im[s][m] = 0.0;
                end
            for (int n = 0; n < measured; n++) begin
                tick(mean + peak * $sin(2.0 * PI * (n + 1) / period));
                signal = '{iin, lp, bp, hp, br, ap};
                for (int m = 0; m <= HARMONICS; m++) begin
                    phase = 2.0 * PI * m * ((n + 1) % period) / period;
                    for (int s = 0; s < SIGNALS; s++) begin
                        re[s][m] += signal[s] * $cos(phase);
                        im[s][m] -= signal[s] * $sin(phase);
                    end
                end
            end

            // mean, then the fundamental's phasor, then each harmonic's amplitude
            for (int s = 0; s < SIGNALS; s++) begin
                line = $sformatf("tone %s %.9e %s %.9e %.9e %.9e", range_name, 1.0 / (period * step_s),
                                 NAMES[s], re[s][0] / measured, 2.0 * re[s][1] / measured,
                                 2.0 * im[s][1] / measured);
                for (int m = 2; m <= HARMONICS; m++)
                    line = {line, $sformatf(" %.9e", 2.0 * $sqrt(re[s][m] ** 2 + im[s][m] ** 2) / measured)};
                $display("%s", line);
            end
        end
        $fclose(fd);
        $finish;
    end
endmodule
