// ---------------------------------------------------------------------------
// model_bench.sv  Packet, noise and step runs of the model
// ---------------------------------------------------------------------------

module model_bench (
    input logic tick
);

    import model_pkg::*;

    // -----------------------------------------------------------------------
    // Run settings
    // -----------------------------------------------------------------------

    typedef enum int {PACKETS, NOISE, STEP} mode_t;
    typedef enum int {MATCH, NEAR, RANDOM, MIXED} kind_t;

    string        mode_name;
    string        kind_name;
    mode_t        mode;
    kind_t        kind;
    string        parameter_file;
    string        wave_file;
    int           packets;
    int           points;
    int           gap_chips;
    int           stop_misses;
    int           rate_bit;
    int           len_bit;
    int           threshold;
    real          power;
    real          duration;
    real          carrier_on;
    real          carrier_off;
    real          window;
    longint       seed;
    logic [255:0] codeword;
    int           length;
    real          chip;
    real          reset_end;

    // -----------------------------------------------------------------------
    // Receiver
    // -----------------------------------------------------------------------

    logic   carrier;
    logic   noise_on;
    logic   rst_n;
    real    voamp;
    real    vthr;
    logic   din;
    logic   clk;
    logic   ddin;
    logic   en;
    logic   wu;

    ratwake_model receiver (
        .*,
        .power_dbm (power),
        .rate      (rate_bit[0]),
        .len       (len_bit[0]),
        .thr       (threshold[8:0]),
        .cw        (codeword)
    );

    // -----------------------------------------------------------------------
    // Settings from plusargs
    // -----------------------------------------------------------------------

    function automatic void required(bit found, string name);
        if (!found) $fatal(1, "model bench: +%s= is not given", name);
    endfunction

    initial begin
        required($value$plusargs("params=%s", parameter_file), "params");
        required($value$plusargs("mode=%s", mode_name), "mode");
        required($value$plusargs("points=%d", points), "points");
        required($value$plusargs("rate=%d", rate_bit), "rate");
        required($value$plusargs("power=%e", power), "power");
        required($value$plusargs("seed=%d", seed), "seed");
        if (!$value$plusargs("len=%d", len_bit))       len_bit     = 0;
        if (!$value$plusargs("thr=%d", threshold))     threshold   = 248;
        if (!$value$plusargs("cw=%h", codeword))       codeword    = '0;
        if (!$value$plusargs("gap=%d", gap_chips))     gap_chips   = 64;
        if (!$value$plusargs("kind=%s", kind_name))    kind_name   = "match";
        if (!$value$plusargs("stop_misses=%d", stop_misses)) stop_misses = -1;
        if (!$value$plusargs("wave=%s", wave_file))    wave_file   = "";
        case (mode_name)
            "packets": begin
                mode = PACKETS;
                required($value$plusargs("packets=%d", packets), "packets");
            end
            "noise": begin
                mode = NOISE;
                required($value$plusargs("duration=%e", duration), "duration");
            end
            "step": begin
                mode = STEP;
                required($value$plusargs("on=%e", carrier_on), "on");
                required($value$plusargs("off=%e", carrier_off), "off");
            required($value$plusargs("window=%e", window), "window");
            end
            default: $fatal(1, "model bench: mode %s is not packets, noise or step", mode_name);
        endcase
        case (kind_name)
            "match":  kind = MATCH;
            "near":   kind = NEAR;
            "random": kind = RANDOM;
            "mixed":  kind = MIXED;
            default:  $fatal(1, "model bench: kind %s is not match, near, random or mixed", kind_name);
        endcase
        if (points < 8) $fatal(1, "model bench: %0d points a chip is too few", points);

        load(parameter_file);
        length    = len_bit ? 16 : 256;
        chip      = rate_bit ? 1.0 / 16384.0 : 1.0 / 2000.0;
        step_s    = chip / points;
        reset_end = 4.0 * chip;
        $display("step_s = %e", step_s);
        $display("points_per_chip = %0d", points);
    end

    // -----------------------------------------------------------------------
    // Packet source
    // -----------------------------------------------------------------------

    noise_t       chooser;
    logic [513:0] chips;
    int           chip_count;
    int           chip_index;
    int           step_index;
    int           gap_steps;
    int           sent;
    bit           sending;
    bit           expect_wake;
    bit           detected;
    real          now;
    real          window_end;
    int           misses;
    int           wakes;
    int           false_wakes;
    int           starts;
    logic         last_wu;
    logic         last_en;
    bit           started = 1'b0;
    bit           finished = 1'b0;

    // The packet's words and chips are module variables, so that no wide
    // local is cleared at each step of the block that calls next_packet.
    logic [255:0] word;

    // A near miss has one error more than the threshold allows.
    function automatic void choose_word(bit near);
        int position;
        int errors;
        if (!near) begin
            for (int k = 0; k < 256; k += 32)
                word[k +: 32] = 32'(uniform(chooser) * 4294967296.0);
            return;
        end
        word   = codeword;
        errors = length - threshold + 1;
        if (errors > length) errors = length;
        for (int flips = 0; flips < errors; ) begin
            position = int'(uniform(chooser) * length) % length;
            if (word[position] == codeword[position]) begin
                word[position] = !word[position];
                flips++;
            end
        end
    endfunction

    // Start bit, then CW[L-1] down to CW[0], a 1 as high then low chips.
    function automatic void build_packet();
        chips      = '0;
        chips[0]   = 1'b1;
        chips[1]   = 1'b0;
        for (int k = 0; k < length; k++) begin
            chips[2 + 2 * k]     =  word[length - 1 - k];
            chips[2 + 2 * k + 1] = !word[length - 1 - k];
        end
        chip_count = 2 + 2 * length;
    endfunction

    function automatic void next_packet();
        case (kind)
            MATCH:   begin word = codeword; expect_wake = 1'b1; end
            NEAR:    begin choose_word(1'b1); expect_wake = 1'b0; end
            RANDOM:  begin choose_word(1'b0); expect_wake = 1'b0; end
            default: begin choose_word(sent % 2 == 0); expect_wake = 1'b0; end
        endcase
        build_packet();
        // the start moves by a random part of a chip against the step grid
        gap_steps  = gap_chips * points + int'(uniform(chooser) * points);
        chip_index = 0;
        step_index = 0;
        detected   = 1'b0;
    endfunction

    // -----------------------------------------------------------------------
    // Stepping and counting
    // -----------------------------------------------------------------------

    real before_sum;
    real after_sum;
    int  before_count;
    int  after_count;
    int  wave;
    bit  writing;

    // -----------------------------------------------------------------------
    // Start and report
    // -----------------------------------------------------------------------

    function automatic void start();
        seed_noise(chooser, seed + 64'd7919);
        noise_on    = mode != STEP;
        rst_n       = 1'b0;
        carrier     = 1'b0;
        now         = 0.0;
        sent        = 0;
        misses      = 0;
        wakes       = 0;
        false_wakes = 0;
        starts      = 0;
        last_wu     = 1'b0;
        last_en     = 1'b0;
        sending     = 1'b0;
        window_end  = -1.0;
        before_sum  = 0.0;
        after_sum   = 0.0;
        before_count = 0;
        after_count  = 0;
        writing = wave_file != "";
        if (writing) begin
            wave = $fopen(wave_file, "w");
            if (wave == 0) $fatal(1, "model bench: cannot write %s", wave_file);
        end
        if (mode == PACKETS) next_packet();
    endfunction

    function automatic void report();
        $display("simulated_s = %e", now);
        if (mode == PACKETS) begin
            $display("packets = %0d", sent);
            $display("misses = %0d", misses);
            $display("wakes = %0d", wakes);
        end
        if (mode == STEP) begin
            if (before_count == 0 || after_count == 0)
                $fatal(1, "model bench: step windows hold no samples");
            $display("voamp_before_v = %e", before_sum / before_count);
            $display("voamp_after_v = %e", after_sum / after_count);
            $display("voamp_step_v = %e", after_sum / after_count - before_sum / before_count);
        end
        $display("false_wakes = %0d", false_wakes);
        $display("starts = %0d", starts);
        if (writing) $fclose(wave);
    endfunction

    // -----------------------------------------------------------------------
    // Step
    // -----------------------------------------------------------------------

    always_ff @(posedge tick or negedge tick) begin
        if (!started) begin
            start();
            started = 1'b1;
        end else if (!finished) begin
            now += step_s;
            if (now > reset_end) rst_n = 1'b1;

            // outputs of the step before
            if (en && !last_en) starts++;
            if (wu && !last_wu) begin
                if (expect_wake && (sending || now <= window_end) && !detected) begin
                    detected = 1'b1;
                    wakes++;
                end else begin
                    false_wakes++;
                end
            end
            last_wu = wu;
            last_en = en;

            case (mode)
                PACKETS: begin
                    if (!sending) begin
                        carrier = 1'b0;
                        if (window_end >= 0.0 && now > window_end) begin
                            if (expect_wake && !detected) misses++;
                            window_end = -1.0;
                            if (sent == packets || (stop_misses >= 0 && misses > stop_misses))
                                finished = 1'b1;
                            else
                                next_packet();
                        end else if (window_end < 0.0) begin
                            if (gap_steps == 0) sending = 1'b1;
                            else gap_steps--;
                        end
                    end
                    if (sending && !finished) begin
                        carrier = chips[chip_index];
                        step_index++;
                        if (step_index == points) begin
                            step_index = 0;
                            chip_index++;
                            if (chip_index == chip_count) begin
                                sending    = 1'b0;
                                carrier    = 1'b0;
                                sent++;
                                window_end = now + 8.0 * chip;
                            end
                        end
                    end
                end

                NOISE: begin
                    carrier = 1'b0;
                    if (now >= duration) finished = 1'b1;
                end

                default: begin
                    carrier = now >= carrier_on && now < carrier_off;
                    if (now < carrier_on && now >= carrier_on - window) begin
                        before_sum += voamp;
                        before_count++;
                    end
                    if (now < carrier_off && now >= carrier_off - window) begin
                        after_sum += voamp;
                        after_count++;
                    end
                    if (now >= carrier_off + window) finished = 1'b1;
                end
            endcase

            if (writing)
                $fwrite(wave, "%e %0d %e %e %0d %0d %0d %0d %0d\n", now, carrier, voamp, vthr,
                        din, clk, ddin, en, wu);

            if (finished) begin
                report();
                $finish;
            end
        end
    end

endmodule
