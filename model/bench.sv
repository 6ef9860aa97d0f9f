module ganlux_bench #(
    parameter integer AGC_ENABLE = 0
);
    import ganlux_parameters::*;
    import ganlux_agc_parameters::*;

    localparam integer MOST_TONES = 512;
    localparam integer MOST_EVENTS = 64;
    localparam real PI = 3.14159265358979323846;

    logic clock = 1'b0;
    logic reset = 1'b1;
    logic noise_enable;
    real photocurrent_a, output_v, servo_a, average_a, servo_start_a;
    real agc_start_v, agc_v, square_v2;

    real tone_hz [MOST_TONES];
    real tone_a [MOST_TONES];
    real tone_rad [MOST_TONES];
    integer tones = 0;

    real event_s [MOST_EVENTS];
    real event_a [MOST_EVENTS];
    real event_scale [MOST_EVENTS];
    integer events = 0;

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
        .SEED(SEED),
        .AGC_ENABLE(AGC_ENABLE)
    ) model (
        .clock,
        .reset,
        .noise_enable,
        .servo_start_a,
        .agc_start_v,
        .photocurrent_a,
        .output_v,
        .servo_a,
        .agc_v,
        .square_v2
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

    // From each event's time on, the average photocurrent and a scale on every
    // tone, one event a line in rising time.
    task automatic read_events(input string path);
        integer file, count;
        real time_s, average, scale;
        file = $fopen(path, "r");
        if (file == 0)
            fail({"cannot open ", path});
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f %f\n", time_s, average, scale);
            if (count == 3) begin
                if (events == MOST_EVENTS)
                    fail("too many events");
                if (events > 0 && !(time_s > event_s[events - 1]))
                    fail({"event times do not rise in ", path});
                event_s[events] = time_s;
                event_a[events] = average;
                event_scale[events] = scale;
                events = events + 1;
            end else if (count > 0 || !$feof(file)) begin
                fail({"unreadable line in ", path});
            end
        end
        $fclose(file);
    endtask

    initial begin
        string tone_path, output_path, event_path, level_path;
        integer samples, record, noise, file, level_file, every, next_event;
        real time_s, sum_a, scale;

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
        // the integrator starts on its low clamp unless told otherwise
        if (!$value$plusargs("agc_start=%f", agc_start_v))
            agc_start_v = AGC_LOW_V;
        if ($value$plusargs("events=%s", event_path))
            read_events(event_path);
        level_file = 0;
        if ($value$plusargs("level=%s", level_path)) begin
            if (!AGC_ENABLE)
                fail("a level record needs the AGC on");
            if (!$value$plusargs("every=%d", every) || every < 1)
                fail("no +every count for the level record");
            level_file = $fopen(level_path, "w");
            if (level_file == 0)
                fail({"cannot write ", level_path});
            $fdisplay(level_file, "time detector_v2 v(agc) i(average)");
        end
        scale = 1.0;
        next_event = 0;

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
            while (next_event < events && time_s >= event_s[next_event]) begin
                average_a = event_a[next_event];
                scale = event_scale[next_event];
                next_event = next_event + 1;
            end
            sum_a = average_a;
            for (integer k = 0; k < tones; k = k + 1)
                sum_a = sum_a + scale * tone_a[k] * $sin(2.0 * PI * tone_hz[k] * time_s + tone_rad[k]);
            photocurrent_a = sum_a;
            #1 clock = 1'b1;
            #1 clock = 1'b0;
            if (n >= samples - record)
                $fdisplay(file, "%.12e %.9e %.9e %.9e %.9e %.9e", time_s, output_v, photocurrent_a,
                          0.5 * output_v, -0.5 * output_v, servo_a);
            if (level_file != 0 && (n + 1) % every == 0)
                $fdisplay(level_file, "%.12e %.9e %.9e %.9e", time_s, square_v2, agc_v, average_a);
        end
        $fclose(file);
        if (level_file != 0)
            $fclose(level_file);
        $finish;
    end

endmodule
