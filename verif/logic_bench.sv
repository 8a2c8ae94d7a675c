// ---------------------------------------------------------------------------
// logic_bench.sv  Self-checking decoder and correlator bench on the model
// ---------------------------------------------------------------------------

module logic_bench (
    input logic tick
);

    import model_pkg::*;

    // -----------------------------------------------------------------------
    // Run settings
    // -----------------------------------------------------------------------

    localparam int  POINTS      = 64;
    localparam real POWER_DBM   = -45.0;
    localparam real GAP_SECONDS = 50e-3;
    localparam int  TAIL_CHIPS  = 3;

    // The amplifier's high-pass keeps part of a long packet's mean for a few
    // of its 5 ms time constants, and the threshold trails it, so packets
    // are 50 ms apart at either rate unless a case says otherwise.
    int gap_chips;

    string parameter_file;
    string wave_file;
    int    rate_bit;
    int    wave;

    // -----------------------------------------------------------------------
    // Receiver
    // -----------------------------------------------------------------------

    logic         carrier;
    logic         rst_n;
    logic         len;
    logic [8:0]   thr;
    logic [255:0] cw;
    real          voamp;
    real          vthr;
    logic         din;
    logic         clk;
    logic         ddin;
    logic         en;
    logic         wu;

    ratwake_model receiver (
        .*,
        .power_dbm (POWER_DBM),
        .noise_on  (1'b0),
        .seed      (64'd1),
        .rate      (rate_bit[0])
    );

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------

    typedef struct {
        string        name;
        bit           len;
        int           thr;
        logic [255:0] cw;
        logic [513:0] chips;
        int           chip_count;
        int           gap_chips;
        int           reset_from;
        int           reset_to;
        bit           expect_wake;
    } case_t;

    case_t  cases [$];
    noise_t chooser;

    function automatic int length_of(bit len_bit);
        return len_bit ? 16 : 256;
    endfunction

    function automatic logic [255:0] random_word();
        logic [255:0] word;
        for (int k = 0; k < 256; k += 32)
            word[k +: 32] = 32'(uniform(chooser) * 4294967296.0);
        return word;
    endfunction

    // Chips of a packet sending word, CW[L-1] first, after the start chips.
    function automatic void packet(ref case_t item, input logic [1:0] start_chips,
                                   input logic [255:0] word);
        int length;
        length          = length_of(item.len);
        item.chips      = '0;
        item.chips[0]   = start_chips[1];
        item.chips[1]   = start_chips[0];
        for (int k = 0; k < length; k++) begin
            item.chips[2 + 2 * k]     =  word[length - 1 - k];
            item.chips[2 + 2 * k + 1] = !word[length - 1 - k];
        end
        item.chip_count = 2 + 2 * length;
    endfunction

    // Bits counted from the first sent, so error 0 is CW[L-1].
    function automatic logic [255:0] with_errors(logic [255:0] word, bit len_bit,
                                                 int first, int count);
        int length;
        length = length_of(len_bit);
        for (int k = first; k < first + count; k++)
            word[length - 1 - k] = !word[length - 1 - k];
        return word;
    endfunction

    function automatic void add(string name, bit len_bit, int threshold, logic [1:0] start_chips,
                                int first_error, int errors, int violation_bit, bit expect_wake,
                                int gap = -1, int reset_from = -1, int reset_to = -1);
        case_t item;
        logic [255:0] word;
        item.name        = name;
        item.len         = len_bit;
        item.thr         = threshold;
        item.cw          = random_word();
        item.gap_chips   = gap < 0 ? gap_chips : gap;
        item.reset_from  = reset_from;
        item.reset_to    = reset_to;
        item.expect_wake = expect_wake;
        word = errors > 0 ? with_errors(item.cw, len_bit, first_error, errors) : item.cw;
        packet(item, start_chips, word);
        if (violation_bit >= 0) begin
            item.chips[2 + 2 * violation_bit + 1] = item.chips[2 + 2 * violation_bit];
        end
        cases.push_back(item);
    endfunction

    function automatic void build_cases();
        int length;
        for (int mode = 0; mode < 2; mode++) begin
            bit len_bit;
            len_bit = mode[0];
            length  = length_of(len_bit);

            add("match at THR = L", len_bit, length, 2'b10, 0, 0, -1, 1'b1);
            add("one error at THR = L", len_bit, length, 2'b10, 5, 1, -1, 1'b0);
            add("one error at THR = L-1", len_bit, length - 1, 2'b10, 3, 1, -1, 1'b1);
            add("two errors at THR = L-1", len_bit, length - 1, 2'b10, 2, 2, -1, 1'b0);
            add("match at THR = L+1", len_bit, length + 1, 2'b10, 0, 0, -1, 1'b0);
            add("every bit wrong at THR = 0", len_bit, 0, 2'b10, 0, length, -1, 1'b1);
            add("exactly THR matches", len_bit, length - 3, 2'b10, length - 3, 3, -1, 1'b1);
            add("one match short of THR", len_bit, length - 3, 2'b10, length - 4, 4, -1, 1'b0);
            add("start bit 0", len_bit, length, 2'b01, 0, 0, -1, 1'b0);
            add("violation in the start bit", len_bit, length, 2'b11, 0, 0, -1, 1'b0);
            add("violation in the codeword at THR = L-1", len_bit, length - 1, 2'b10, 0, 0, 7, 1'b1);
            add("violation in the codeword at THR = L", len_bit, length, 2'b10, 0, 0, 7, 1'b0);
            add("match before the next", len_bit, length, 2'b10, 0, 0, -1, 1'b1);
            // two bits of silence after the last chip of a wake
            add("match right after a wake", len_bit, length, 2'b10, 0, 0, -1, 1'b1, 4 - TAIL_CHIPS);
            add("RST_N asserted mid-packet", len_bit, length, 2'b10, 0, 0, -1, 1'b0,
                gap_chips, length / 2 + 2, length / 2 + 6);

            // the abort leaves the receiver waiting for the next packet
            add("match after the reset", len_bit, length, 2'b10, 0, 0, -1, 1'b1,
                2 * length + gap_chips);
        end
    endfunction

    // -----------------------------------------------------------------------
    // Reference decoder
    // -----------------------------------------------------------------------

    // The logic starts at the first rising chip edge of the packet, so a
    // packet whose start bit is 0 is decoded one chip late. The chips after
    // the packet are silence.
    function automatic bit chip_at(case_t item, int index);
        return index < item.chip_count ? item.chips[index] : 1'b0;
    endfunction

    // Whether the first reception wakes, and the chip whose sample ends it.
    function automatic void reference(case_t item, output bit wake, output int stop_chip);
        int length;
        int first;
        int match_count;
        int mismatch_count;
        bit value;
        length = length_of(item.len);
        wake   = 1'b0;
        first  = 0;
        while (!item.chips[first]) first++;
        stop_chip = first + 1;
        if (chip_at(item, first + 1)) return;
        match_count    = 0;
        mismatch_count = 0;
        for (int k = 0; k < length; k++) begin
            stop_chip = first + 2 + 2 * k + 1;
            value     = chip_at(item, first + 2 + 2 * k);
            if (chip_at(item, stop_chip) != value && value == item.cw[length - 1 - k])
                match_count++;
            else
                mismatch_count++;
            if (mismatch_count > length - item.thr) return;
        end
        wake = match_count >= item.thr;
    endfunction

    // -----------------------------------------------------------------------
    // Settings and checks
    // -----------------------------------------------------------------------

    int  failures;
    int  checks;
    real chip;

    function automatic void check(bit good, string what, string name);
        checks++;
        if (!good) begin
            failures++;
            $display("logic bench: %s failed in '%s', len %0d, rate %0d", what, name,
                     cases[current].len, rate_bit);
        end
    endfunction

    initial begin
        if (!$value$plusargs("params=%s", parameter_file))
            $fatal(1, "logic bench: +params= is not given");
        if (!$value$plusargs("rate=%d", rate_bit))
            $fatal(1, "logic bench: +rate= is not given");
        if (!$value$plusargs("wave=%s", wave_file)) wave_file = "";
        load(parameter_file);
        chip      = rate_bit ? 1.0 / 16384.0 : 1.0 / 2000.0;
        step_s    = chip / POINTS;
        gap_chips = int'($ceil(GAP_SECONDS / chip));
        seed_noise(chooser, 64'd2718 + rate_bit);
        build_cases();
    end

    // -----------------------------------------------------------------------
    // Player
    // -----------------------------------------------------------------------

    int   current;
    int   step_index;
    int   chip_index;
    int   gap_steps;
    int   wakes;
    bit   sending;
    bit   expect_wake;
    int   stop_chip;
    int   first_fall_chip;
    real  now;
    real  packet_start;
    logic last_wu;
    logic last_en;
    bit   started  = 1'b0;
    bit   finished = 1'b0;

    function automatic void begin_case();
        case_t item;
        item        = cases[current];
        len         = item.len;
        thr         = 9'(item.thr);
        cw          = item.cw;
        gap_steps   = item.gap_chips * POINTS;
        chip_index  = 0;
        step_index  = 0;
        wakes       = 0;
        sending     = 1'b0;
        first_fall_chip = -1;
        // the reference decoder knows no reset
        reference(item, expect_wake, stop_chip);
        if (item.reset_from < 0)
            check(expect_wake == item.expect_wake, "reference against the case list", item.name);
    endfunction

    // The clear follows the sample in the last chip's second half, so EN
    // falls inside that chip or the next.
    function automatic void end_case();
        case_t item;
        item = cases[current];
        check(wakes == (item.expect_wake ? 1 : 0),
              $sformatf("wake count (%0d)", wakes), item.name);
        if (!item.expect_wake && item.reset_from < 0)
            check(first_fall_chip == stop_chip || first_fall_chip == stop_chip + 1,
                  $sformatf("abort time (EN fell in chip %0d, expected %0d)", first_fall_chip,
                            stop_chip), item.name);
    endfunction

    always_ff @(posedge tick or negedge tick) begin
        if (!started) begin
            carrier  = 1'b0;
            rst_n    = 1'b0;
            now      = 0.0;
            current  = 0;
            failures = 0;
            checks   = 0;
            last_wu  = 1'b0;
            last_en  = 1'b0;
            begin_case();
            if (wave_file != "") begin
                wave = $fopen(wave_file, "w");
                if (wave == 0) $fatal(1, "logic bench: cannot write %s", wave_file);
            end
            started  = 1'b1;
        end else if (!finished) begin
            now += step_s;
            if (now > 4.0 * chip && !sending) rst_n = 1'b1;

            // outputs of the step before
            if (wu && !last_wu) wakes++;
            if (!en && last_en && sending && first_fall_chip < 0) first_fall_chip = chip_index;
            last_wu = wu;
            last_en = en;

            if (!sending) begin
                carrier = 1'b0;
                if (gap_steps == 0) begin
                    sending      = 1'b1;
                    packet_start = now;
                end else begin
                    gap_steps--;
                end
            end

            if (sending) begin
                case_t item;
                item    = cases[current];
                carrier = item.chips[chip_index];

                // reset held over whole chips
                if (chip_index >= item.reset_from && chip_index < item.reset_to) begin
                    rst_n = 1'b0;
                    if (step_index == POINTS - 1) begin
                        check(!en, "EN low under reset", item.name);
                        check(!wu, "WU low under reset", item.name);
                    end
                end else begin
                    rst_n = 1'b1;
                end

                step_index++;
                if (step_index == POINTS) begin
                    step_index = 0;
                    chip_index++;

                    // the wake pulse comes with the last chip
                    if (chip_index == item.chip_count + TAIL_CHIPS) begin
                        end_case();
                        current++;
                        if (current == cases.size()) finished = 1'b1;
                        else                         begin_case();
                    end else if (chip_index >= item.chip_count) begin
                        carrier = 1'b0;
                    end
                end
            end

            if (wave != 0)
                $fwrite(wave, "%e %0d %0d %e %e %0d %0d %0d %0d %0d\n", now, current, carrier,
                        voamp, vthr, din, clk, ddin, en, wu);

            if (finished) begin
                if (wave != 0) $fclose(wave);
                $display("cases = %0d", cases.size());
                $display("checks = %0d", checks);
                $display("failures = %0d", failures);
                $finish;
            end
        end
    end

endmodule
