module ganlux_bench;
    import ganlux_parameters::*;

    localparam integer MOST_TONES = 512;
    localparam real PI = 3.14159265358979323846;

    logic clock = 1'b0;
    logic reset = 1'b1;
    logic noise_enable;
    real photocurrent_a, output_v, servo_a, average_a, servo_start_a;

    real tone_hz [MOST_TONES];
    real tone_a [MOST_TONES];
    real tone_rad [MOST_TONES];
    integer tones = 0;

    ganlux_model #(
        .SAMPLE_S(SAMPLE_S),
        .TRANSIMPEDANCE_OHM(TRANSIMPEDANCE_OHM),
        .INPUT_POLE_HZ(INPUT_POLE_HZ),
        .INPUT_Q(INPUT_Q),
        .ISOLATOR_GAIN(ISOLATOR_GAIN),
        .ISOLATOR_COUPLING_HZ(ISOLATOR_COUPLING_HZ),
        .ISOLATOR_POLE_HZ(ISOLATOR_POLE_HZ),
        .GAIN_STAGE_GAIN(GAIN_STAGE_GAIN),
        .GAIN_STAGE_POLE_HZ(GAIN_STAGE_POLE_HZ),
        .OUTPUT_COUPLING_HZ(OUTPUT_COUPLING_HZ),
        .OUTPUT_GAIN(OUTPUT_GAIN),
        .OUTPUT_POLE_HZ(OUTPUT_POLE_HZ),
        .CUBIC_PER_V2(CUBIC_PER_V2),
        .NOISE_A_RTHZ(NOISE_A_RTHZ),
        .SERVO_HZ(SERVO_HZ),
        .SEED(SEED)
    ) model (
        .clock,
        .reset,
        .noise_enable,
        .servo_start_a,
        .photocurrent_a,
        .output_v,
        .servo_a
    );

    task automatic fail(input string message);
        $display("model bench: %s", message);
        $fatal(1);
    endtask

    // tones as frequency, amplitude and phase in degrees, one a line
    task automatic read_tones(input string path);
        integer file, count;
        real frequency, amplitude, phase;
        file = $fopen(path, "r");
        if (file == 0)
            fail({"cannot open ", path});
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f %f\n", frequency, amplitude, phase);
            if (count == 3) begin
                if (tones == MOST_TONES)
                    fail("too many tones");
                tone_hz[tones] = frequency;
                tone_a[tones] = amplitude;
                tone_rad[tones] = phase * PI / 180.0;
                tones = tones + 1;
            end else if (count > 0 || !$feof(file)) begin
                fail({"unreadable line in ", path});
            end
        end
        $fclose(file);
    endtask

    initial begin
        string tone_path, output_path;
        integer samples, record, noise, file;
        real time_s, sum_a;

        if (!$value$plusargs("tones=%s", tone_path))
            fail("no +tones file");
        if (!$value$plusargs("out=%s", output_path))
            fail("no +out file");
        if (!$value$plusargs("average=%f", average_a))
            fail("no +average photocurrent");
        if (!$value$plusargs("samples=%d", samples) || samples < 1)
            fail("no +samples count");
        if (!$value$plusargs("record=%d", record) || record < 1 || record > samples)
            fail("no +record count within the samples");
        // the servo starts settled unless told otherwise
        if (!$value$plusargs("servo_start=%f", servo_start_a))
            servo_start_a = average_a;
        if (!$value$plusargs("noise=%d", noise))
            noise = 1;
        noise_enable = noise != 0;
        read_tones(tone_path);

        file = $fopen(output_path, "w");
        if (file == 0)
            fail({"cannot write ", output_path});
        $fdisplay(file, "time v(out) i(photo) v(outp) v(outn) i(servo)");

        // one reset sample, then the run
        photocurrent_a = average_a;
        #1 clock = 1'b1;
        #1 clock = 1'b0;
        reset = 1'b0;

        for (integer n = 0; n < samples; n = n + 1) begin
            time_s = n * SAMPLE_S;
            sum_a = average_a;
            for (integer k = 0; k < tones; k = k + 1)
                sum_a = sum_a + tone_a[k] * $sin(2.0 * PI * tone_hz[k] * time_s + tone_rad[k]);
            photocurrent_a = sum_a;
            #1 clock = 1'b1;
            #1 clock = 1'b0;
            if (n >= samples - record)
                $fdisplay(file, "%.12e %.9e %.9e %.9e %.9e %.9e", time_s, output_v, photocurrent_a,
                          0.5 * output_v, -0.5 * output_v, servo_a);
        end
        $fclose(file);
        $finish;
    end

endmodule
