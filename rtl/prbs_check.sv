// Self-synchronising PRBS7 checker with error counters and a margin scan of the interpolator code.
module prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] data,
    input  logic        count_enable,     // READY
    input  logic        count_clear,
    input  logic        scan_start,
    input  logic [5:0]  scan_offset_setting,
    input  logic [15:0] scan_relock,      // words
    input  logic [15:0] scan_dwell,       // words
    input  logic        at_target,        // CDR code equals phase plus scan offset
    output logic        word_clean,
    output logic        sync,
    output logic [15:0] errors,
    output logic [15:0] words,
    output logic [15:0] scan_errors,
    output logic        scan_busy,
    output logic        scan_done,
    output logic        scan_hold,
    output logic [5:0]  scan_offset
);

    // CHECKER
    // b[n] = b[n-6] xor b[n-7], predicted from the received bits, earliest bit in data[0].
    // The prediction is met by a stream stuck at zero, so a bit that ends a run of
    // seven zeros, which PRBS7 never holds, is flagged as well.
    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] mismatch;
    logic [4:0]  word_flags, flags;

    assign stream = {data, history};

    always_comb begin
        word_flags = '0;
        for (int k = 0; k < 16; k++) begin
            mismatch[k] = (data[k] ^ stream[k] ^ stream[k + 1]) || stream[k + 7 -: 7] == 7'd0;
            word_flags  = word_flags + 5'(mismatch[k]);
        end
    end

    // The flags are held for a word, so the counters add a registered value.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history <= '0;
            flags   <= '0;
        end else begin
            history <= data[15:9];
            flags   <= word_flags;
        end

    assign word_clean = flags == 0;

    // SYNC
    logic [1:0] clean_words, flagged_words;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sync          <= 1'b0;
            clean_words   <= '0;
            flagged_words <= '0;
        end else if (flags == 0) begin
            flagged_words <= '0;
            if (clean_words == 2'd3) sync <= 1'b1;
            else                     clean_words <= clean_words + 2'd1;
        end else begin
            clean_words <= '0;
            if (flagged_words == 2'd3) sync <= 1'b0;
            else                       flagged_words <= flagged_words + 2'd1;
        end

    // SATURATING COUNTS
    function automatic logic [15:0] saturating_add(input logic [15:0] total, input logic [4:0] add);
        logic [16:0] sum;
        sum = 17'(total) + 17'(add);
        return sum[16] ? 16'hffff : sum[15:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            errors <= '0;
            words  <= '0;
        end else if (count_clear) begin
            errors <= '0;
            words  <= '0;
        end else if (count_enable && !scan_busy) begin
            errors <= saturating_add(errors, flags);
            words  <= saturating_add(words, 5'd1);
        end

    // MARGIN SCAN
    // The code moves to the offset and back one step an update, with the CDR's
    // proportional path and frequency update stopped and its stored frequency
    // still applied. Counting starts five words after the code arrives, once the
    // words sampled at the new code reach the held flags.
    typedef enum logic [2:0] {IDLE, RELOCK, OUTWARD, GUARD, DWELL, BACK} scan_t;

    scan_t       scan;
    logic [15:0] scan_words;
    logic [15:0] scan_words_next;

    assign scan_words_next = scan_words + 16'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            scan        <= IDLE;
            scan_words  <= '0;
            scan_errors <= '0;
            scan_done   <= 1'b0;
            scan_offset <= '0;
        end else if (!count_enable) begin
            scan        <= IDLE;
            scan_offset <= '0;
        end else begin
            case (scan)
                IDLE:
                    if (scan_start) begin
                        scan        <= RELOCK;
                        scan_words  <= '0;
                        scan_errors <= '0;
                        scan_done   <= 1'b0;
                    end

                RELOCK: begin
                    scan_words <= scan_words_next;
                    if (scan_words_next >= scan_relock) begin
                        scan        <= OUTWARD;
                        scan_offset <= scan_offset_setting;
                    end
                end

                OUTWARD:
                    if (at_target) begin
                        scan       <= GUARD;
                        scan_words <= '0;
                    end

                GUARD: begin
                    scan_words <= scan_words_next;
                    if (scan_words_next == 16'd5) begin
                        scan       <= DWELL;
                        scan_words <= '0;
                    end
                end

                DWELL: begin
                    scan_words  <= scan_words_next;
                    scan_errors <= saturating_add(scan_errors, flags);
                    if (scan_words_next >= scan_dwell) begin
                        scan        <= BACK;
                        scan_offset <= '0;
                    end
                end

                default:
                    if (at_target) begin
                        scan      <= IDLE;
                        scan_done <= 1'b1;
                    end
            endcase
        end

    assign scan_busy = scan != IDLE;
    assign scan_hold = scan == OUTWARD || scan == GUARD || scan == DWELL || scan == BACK;

endmodule
