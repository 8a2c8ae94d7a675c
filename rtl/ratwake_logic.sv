// ---------------------------------------------------------------------------
// ratwake_logic.sv  Manchester decoder and codeword correlator
// ---------------------------------------------------------------------------

module ratwake_logic (
    input  logic         din,
    input  logic         clk,
    input  logic         ddin,
    input  logic         rst_n,
    input  logic         len,
    input  logic [8:0]   thr,
    input  logic [255:0] cw,
    output logic         en,
    output logic         wu
);

    // -----------------------------------------------------------------------
    // Receive enable
    // -----------------------------------------------------------------------

    // The first rising edge of DIN sets EN. A finished or aborted packet
    // clears it, and EN low holds the recovered-clock domain in reset, which
    // in turn releases the clear. The loop is self-timed by design.
    logic finish;
    logic enable_clear;

    assign enable_clear = !rst_n || finish;

    always_ff @(posedge din or posedge enable_clear) begin
        if (enable_clear) en <= 1'b0;
        else              en <= 1'b1;
    end

    // -----------------------------------------------------------------------
    // Packet length
    // -----------------------------------------------------------------------

    logic [8:0] length;
    assign length = len ? 9'd16 : 9'd256;

    // -----------------------------------------------------------------------
    // Chip pairing and correlation
    // -----------------------------------------------------------------------

    typedef enum logic [1:0] {
        START,
        CODEWORD,
        WAKE
    } phase_t;

    phase_t     phase;
    logic       second_chip;
    logic       first_chip;
    logic [7:0] bit_index;
    logic [8:0] match_count;
    logic [8:0] mismatch_count;

    logic       violation;
    logic       bit_value;
    logic       bit_matches;
    logic [8:0] match_count_next;
    logic [8:0] mismatch_count_next;
    logic       too_many_errors;

    assign violation       = first_chip == ddin;
    assign bit_value       = first_chip;
    assign bit_matches     = !violation && (bit_value == cw[bit_index]);
    assign match_count_next    = match_count + {8'd0, bit_matches};
    assign mismatch_count_next = mismatch_count + {8'd0, !bit_matches};
    assign too_many_errors = ({1'b0, mismatch_count_next} + {1'b0, thr}) > {1'b0, length};

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            phase       <= START;
            second_chip <= 1'b0;
            first_chip  <= 1'b0;
            bit_index   <= 8'd0;
            match_count     <= 9'd0;
            mismatch_count  <= 9'd0;
            wu          <= 1'b0;
            finish      <= 1'b0;
        end else if (!finish) begin
            second_chip <= !second_chip;

            // first chip of a bit
            if (!second_chip) begin
                first_chip <= ddin;
            end

            // second chip completes the bit
            else begin
                case (phase)
                    START: begin
                        if (violation || !bit_value) begin
                            finish <= 1'b1;
                        end else begin
                            phase     <= CODEWORD;
                            bit_index <= length[7:0] - 8'd1;
                        end
                    end

                    CODEWORD: begin
                        match_count    <= match_count_next;
                        mismatch_count <= mismatch_count_next;
                        bit_index  <= bit_index - 8'd1;
                        if (too_many_errors) begin
                            finish <= 1'b1;
                        end else if (bit_index == 8'd0) begin
                            if (match_count_next >= thr) begin
                                phase <= WAKE;
                                wu    <= 1'b1;
                            end else begin
                                finish <= 1'b1;
                            end
                        end
                    end

                    // one bit of WU, then done
                    default: begin
                        wu     <= 1'b0;
                        finish <= 1'b1;
                    end
                endcase
            end
        end
    end

endmodule
