// ---------------------------------------------------------------------------
// bba_model.sv  Baseband amplifier with its noise and swing
// ---------------------------------------------------------------------------

module bba_model (
    input  logic   tick,
    input  logic   noise_on,
    input  longint seed,
    input  real    ladder,
    output real    voamp
);

    import model_pkg::*;

    localparam real TWO_PI = 6.283185307179586;
    localparam int  POLES  = 8;
    localparam int  STEPS  = 8;

    real    gain;
    real    highpass_share;
    real    lowpass_share;
    real    idle;
    real    step_inputs  [$];
    real    fall_levels  [$];
    int     floor_points;
    real    floor_input  [STEPS];
    real    floor_level  [STEPS];
    real    floor_rise   [STEPS];
    real    floor_span   [STEPS];
    real    lowest;
    real    highest;
    real    white_sigma;
    real    pole_hz      [$];
    real    pole_density [$];
    int     poles;
    real    pole_keep    [POLES];
    real    pole_sigma   [POLES];
    real    pole_state   [POLES];
    int     pole_every   [POLES];
    int     pole_count   [POLES];
    real    highpass_state;
    real    linear;
    noise_t source;
    bit     ready = 1'b0;

    // -----------------------------------------------------------------------
    // Input noise
    // -----------------------------------------------------------------------

    // The .noise density at VOAMP is carried as an input-referred white part
    // and first-order coloured parts, each an exact AR(1) sequence, so the
    // amplifier's own band edges shape it as they shape the signal. A pole
    // far below the step rate is updated only every few steps, at most
    // 1/20 of its time constant apart, and held between updates. The white
    // part is held over each step, and its variance is set so that behind
    // the output pole it has the continuous process's variance at any step.
    // Each draw is a statement of its own: Verilator makes a call inside an
    // expression a lambda, which stops the compiler from keeping the step's
    // locals in registers.
    function automatic real input_noise();
        real total;
        real draw;
        draw  = normal(source);
        total = white_sigma * draw;
        for (int j = 0; j < poles; j++) begin
            pole_count[j]++;
            if (pole_count[j] == pole_every[j]) begin
                pole_count[j] = 0;
                draw          = normal(source);
                pole_state[j] = pole_keep[j] * pole_state[j] + pole_sigma[j] * draw;
            end
            total += pole_state[j];
        end
        return total;
    endfunction

    // The floor table as interpolate in model_pkg reads it, with each
    // segment's rise and span taken once from the same numbers, so that
    // the step gives the same result without the queue look-ups.
    function automatic real floor_at(real input_level);
        int k;
        k = 1;
        while (k < floor_points - 1 && input_level > floor_input[k]) k++;
        return floor_level[k - 1] + floor_rise[k] * (input_level - floor_input[k - 1]) / floor_span[k];
    endfunction

    // -----------------------------------------------------------------------
    // Setup
    // -----------------------------------------------------------------------

    function automatic void setup();
        gain           = value("bba_gain");
        highpass_share = 1.0 - $exp(-TWO_PI * value("bba_highpass_hz") * step_s);
        lowpass_share  = 1.0 - $exp(-TWO_PI * value("bba_lowpass_hz") * step_s);
        idle           = value("voamp_idle_v");
        highest        = value("voamp_max_v");
        check_table("bba_step_input_v", "bba_fall_level_v");
        read_table("bba_step_input_v", step_inputs);
        read_table("bba_fall_level_v", fall_levels);
        floor_points = step_inputs.size();
        if (floor_points > STEPS) $fatal(1, "model: more than %0d amplifier steps", STEPS);
        foreach (step_inputs[k]) begin
            floor_input[k] = step_inputs[k];
            floor_level[k] = fall_levels[k];
            floor_rise[k]  = k == 0 ? 0.0 : fall_levels[k] - fall_levels[k - 1];
            floor_span[k]  = k == 0 ? 0.0 : step_inputs[k] - step_inputs[k - 1];
        end
        white_sigma    = $sqrt(value("noise_white_v2_per_hz") * TWO_PI * value("bba_lowpass_hz") / 4.0
                               * (2.0 - lowpass_share) / lowpass_share);
        check_table("noise_pole_hz", "noise_pole_v2_per_hz");
        read_table("noise_pole_hz", pole_hz);
        read_table("noise_pole_v2_per_hz", pole_density);
        poles = pole_hz.size();
        if (poles > POLES) $fatal(1, "model: more than %0d noise poles", POLES);
        foreach (pole_hz[j]) begin
            real keep;
            real variance;
            pole_every[j] = int'($floor(1.0 / (20.0 * TWO_PI * pole_hz[j] * step_s)));
            if (pole_every[j] < 1) pole_every[j] = 1;
            pole_count[j] = 0;
            keep     = $exp(-TWO_PI * pole_hz[j] * step_s * pole_every[j]);
            variance = pole_density[j] * pole_hz[j] * TWO_PI / 4.0;
            pole_keep[j]  = keep;
            pole_sigma[j] = $sqrt(variance * (1.0 - keep * keep));
            pole_state[j] = 0.0;
        end
        seed_noise(source, seed);
        highpass_state = 0.0;
        linear         = 0.0;
    endfunction

    // -----------------------------------------------------------------------
    // Band-pass and swing
    // -----------------------------------------------------------------------

    always_ff @(posedge tick or negedge tick) begin
        real noise;
        real driven;
        real passed;
        real output_level;

        if (!ready) begin
            setup();
            voamp <= idle;
            ready  = 1'b1;
        end else begin
            // An if-else of one variable is folded by Verilator into a
            // conditional expression, whose call would become a lambda.
            noise           = 0.0;
            if (noise_on) noise = input_noise();
            driven          = ladder + noise;
            passed          = driven - highpass_state;
            highpass_state += passed * highpass_share;

            // The input pair's tail follows the input common mode, so the
            // floor of VOAMP rises as the ladder difference falls. It is
            // read from the held steps at the present ladder difference,
            // the first segment extended below the smallest step.
            lowest = floor_at(ladder < 0.0 ? -ladder : ladder);
            if (lowest > idle) lowest = idle;

            // the output pole sits at VOAMP, so its state stops at the swing
            linear         += (gain * passed - linear) * lowpass_share;
            if (linear < lowest - idle)  linear = lowest - idle;
            if (linear > highest - idle) linear = highest - idle;
            output_level    = idle + linear;
            voamp          <= output_level;
        end
    end

endmodule
