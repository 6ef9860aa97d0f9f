module ganlux_model #(
    parameter real SAMPLE_S = 20e-12,
    parameter real TRANSIMPEDANCE_OHM = 900.0,
    parameter real INPUT_POLE_HZ = 1.5e9,
    parameter real INPUT_Q = 0.8,
    parameter real ISOLATOR_GAIN = 0.77,
    parameter real ISOLATOR_COUPLING_HZ = 2e6,
    parameter real ISOLATOR_POLE_HZ = 2.5e9,
    parameter real GAIN_STAGE_GAIN = 3.5,
    parameter real GAIN_STAGE_POLE_HZ = 1.6e9,
    parameter real OUTPUT_COUPLING_HZ = 2e6,
    parameter real OUTPUT_GAIN = 1.6,
    parameter real OUTPUT_POLE_HZ = 6.5e9,
    parameter real CUBIC_PER_V2 = 0.1,
    parameter real NOISE_A_RTHZ = 10e-12,
    parameter real SERVO_HZ = 300e3,
    parameter integer SEED = 1,
    parameter integer AGC_ENABLE = 0,
    parameter real AGC_DETECTOR_HZ = 1e6,
    parameter integer AGC_EVERY = 16
) (
    input logic clock,
    input logic reset,
    input logic noise_enable,
    input real servo_start_a,
    input real agc_start_v,
    input real photocurrent_a,
    output real output_v,
    output real servo_a,
    output real agc_v,
    output real square_v2
);
    import ganlux_agc_parameters::*;

    localparam real PI = 3.14159265358979323846;
    localparam real K = 2.0 / SAMPLE_S;

    // Every pole is prewarped, so the bilinear transform keeps it at its own
    // frequency whatever the sample period.
    function automatic real warped(input real frequency_hz);
        return K * $tan(PI * frequency_hz * SAMPLE_S);
    endfunction

    function automatic real low_pass(input real w, input real x, input real x_last, input real y_last);
        return (w * (x + x_last) + (K - w) * y_last) / (K + w);
    endfunction

    function automatic real high_pass(input real w, input real x, input real x_last, input real y_last);
        return (K * (x - x_last) + (K - w) * y_last) / (K + w);
    endfunction

    // input pole pair
    localparam real W0 = warped(INPUT_POLE_HZ);
    localparam real PAIR_DENOMINATOR = K * K + K * W0 / INPUT_Q + W0 * W0;
    localparam real PAIR_B0 = W0 * W0 / PAIR_DENOMINATOR;
    localparam real PAIR_A1 = 2.0 * (W0 * W0 - K * K) / PAIR_DENOMINATOR;
    localparam real PAIR_A2 = (K * K - K * W0 / INPUT_Q + W0 * W0) / PAIR_DENOMINATOR;

    // stage poles and the detector's low-pass
    localparam real W_ISOLATOR_COUPLING = warped(ISOLATOR_COUPLING_HZ);
    localparam real W_ISOLATOR = warped(ISOLATOR_POLE_HZ);
    localparam real W_GAIN_STAGE = warped(GAIN_STAGE_POLE_HZ);
    localparam real W_OUTPUT_COUPLING = warped(OUTPUT_COUPLING_HZ);
    localparam real W_OUTPUT = warped(OUTPUT_POLE_HZ);
    localparam real W_DETECTOR = warped(AGC_DETECTOR_HZ);

    // The one-sided density spread over half the sample rate gives the deviation of one sample.
    localparam real NOISE_SIGMA_A = NOISE_A_RTHZ * $sqrt(0.5 / SAMPLE_S);

    integer seed = SEED;

    // The law is read in dB between the grid's points and held past its ends,
    // where the grid has no figures.
    function automatic real steering_db(input real control_v);
        real position;
        integer point;
        position = (control_v - AGC_STEERING_LOW_V) / (AGC_STEERING_HIGH_V - AGC_STEERING_LOW_V)
                   * (AGC_STEERING_POINTS - 1);
        if (position <= 0.0)
            return agc_steering_db(0);
        if (position >= AGC_STEERING_POINTS - 1)
            return agc_steering_db(AGC_STEERING_POINTS - 1);
        point = $rtoi(position);
        return agc_steering_db(point) + (position - point) * (agc_steering_db(point + 1) - agc_steering_db(point));
    endfunction

    function automatic real steered_gain(input real control_v);
        return GAIN_STAGE_GAIN * 10.0 ** (steering_db(control_v) / 20.0);
    endfunction

    // The squarer's current grows with the output power over the set power, from
    // the idle current that it sinks at no signal. Both figures were taken at the
    // two ends of the steering, and are read in a straight line between them.
    function automatic real detector_a(input real square, input real control_v);
        real share, set_dbmv, idle_a, current;
        share = (control_v - AGC_DETECTOR_LOW_V) / (AGC_DETECTOR_HIGH_V - AGC_DETECTOR_LOW_V);
        share = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
        set_dbmv = AGC_SET_LOW_DBMV + share * (AGC_SET_HIGH_DBMV - AGC_SET_LOW_DBMV);
        idle_a = AGC_IDLE_LOW_A + share * (AGC_IDLE_HIGH_A - AGC_IDLE_LOW_A);
        // a sine's peak squared is twice its mean square
        current = idle_a * (2.0 * square / 1e-6 / 10.0 ** (set_dbmv / 10.0) - 1.0);
        if (current < -AGC_SINK_A)
            return -AGC_SINK_A;
        if (current > AGC_SOURCE_A)
            return AGC_SOURCE_A;
        return current;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
    endfunction

    real input_a, input_a1, input_a2;
    real rgc_v, rgc_v1, rgc_v2;
    real coupled_v, coupled_v1;
    real isolator_v, isolator_v1;
    real gain_v, gain_v1;
    real output_coupled_v;
    real drive_v;
    real compressed_v, compressed_v1;
    real output_v1;
    real gain;
    integer agc_count;

    always @(posedge clock) begin
        if (reset) begin
            servo_a = servo_start_a;
            input_a1 = 0.0;
            input_a2 = 0.0;
            rgc_v1 = 0.0;
            rgc_v2 = 0.0;
            coupled_v = 0.0;
            coupled_v1 = 0.0;
            isolator_v = 0.0;
            isolator_v1 = 0.0;
            gain_v = 0.0;
            gain_v1 = 0.0;
            output_coupled_v = 0.0;
            compressed_v1 = 0.0;
            output_v = 0.0;
            output_v1 = 0.0;
            agc_v = agc_start_v;
            square_v2 = 0.0;
            agc_count = 0;
            // Icarus crashes on a function call inside a conditional expression here.
            if (AGC_ENABLE)
                gain = steered_gain(agc_v);
            else
                gain = GAIN_STAGE_GAIN;
        end else begin
            // servo removes the average photocurrent
            input_a = photocurrent_a - servo_a;
            if (noise_enable)
                input_a = input_a + NOISE_SIGMA_A * gaussian();

            // RGC input pole pair
            rgc_v = TRANSIMPEDANCE_OHM * PAIR_B0 * (input_a + 2.0 * input_a1 + input_a2)
                    - PAIR_A1 * rgc_v1 - PAIR_A2 * rgc_v2;

            // isolators with their coupling
            coupled_v = high_pass(W_ISOLATOR_COUPLING, rgc_v, rgc_v1, coupled_v);
            isolator_v = low_pass(W_ISOLATOR, ISOLATOR_GAIN * coupled_v,
                                  ISOLATOR_GAIN * coupled_v1, isolator_v);

            // gain stage
            gain_v = low_pass(W_GAIN_STAGE, gain * isolator_v, gain * isolator_v1, gain_v);

            // output coupling
            output_coupled_v = high_pass(W_OUTPUT_COUPLING, gain_v, gain_v1, output_coupled_v);

            // output stage, compressive cubic into 37.5 Ohm
            drive_v = OUTPUT_GAIN * output_coupled_v;
            compressed_v = drive_v - CUBIC_PER_V2 * drive_v * drive_v * drive_v;
            output_v = low_pass(W_OUTPUT, compressed_v, compressed_v1, output_v);

            // The detector squares every sample, and the integrator and the steering
            // follow on every AGC_EVERY-th one, as the loop is slow.
            if (AGC_ENABLE) begin
                square_v2 = low_pass(W_DETECTOR, output_v * output_v, output_v1 * output_v1, square_v2);
                agc_count = agc_count + 1;
                if (agc_count == AGC_EVERY) begin
                    agc_count = 0;

                    // integrator in its clamp window
                    agc_v = agc_v + detector_a(square_v2, agc_v) * AGC_EVERY * SAMPLE_S / AGC_CAPACITANCE_F;
                    if (agc_v < AGC_LOW_V)
                        agc_v = AGC_LOW_V;
                    if (agc_v > AGC_HIGH_V)
                        agc_v = AGC_HIGH_V;

                    gain = steered_gain(agc_v);
                end
            end

            // servo integrates the RGC output
            servo_a = servo_a + 2.0 * PI * SERVO_HZ * SAMPLE_S * rgc_v / TRANSIMPEDANCE_OHM;

            input_a2 = input_a1;
            input_a1 = input_a;
            rgc_v2 = rgc_v1;
            rgc_v1 = rgc_v;
            coupled_v1 = coupled_v;
            isolator_v1 = isolator_v;
            gain_v1 = gain_v;
            compressed_v1 = compressed_v;
            output_v1 = output_v;
        end
    end

endmodule
