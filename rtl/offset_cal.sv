// Searches the offset DAC and then each slicer trim for the 50 % point of the decisions.
module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] data,
    input  logic [15:0] edges,
    input  logic [15:0] settle,         // words between a code and its count
    output logic [5:0]  offset_dac,
    output logic [4:0]  trim_d0,
    output logic [4:0]  trim_d1,
    output logic [4:0]  trim_e0,
    output logic [4:0]  trim_e1,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_code
);

    typedef enum logic [2:0] {DAC, D0, D1, E0, E1} target_t;
    typedef enum logic [1:0] {LOW_END, HIGH_END, BISECT} search_t;
    typedef enum logic [2:0] {IDLE, APPLY, SETTLE, COUNT, DECIDE, NEXT, FINISHED, FAILED} state_t;

    localparam logic [6:0] HALF = 7'd32;

    state_t            state;
    target_t           target;
    search_t           search;
    logic signed [6:0] trial, low, high;
    logic [6:0]        low_ones, high_ones, ones;
    logic [15:0]       wait_words;
    logic [2:0]        count_words;

    // DECISIONS OF THE TARGET
    // 64 decisions: two words of all 32 bits for the DAC, eight words of 8 bits for a trim.
    function automatic logic [5:0] ones_in(input logic [15:0] bits, input int first, input int stride);
        logic [5:0] total;
        total = '0;
        for (int k = first; k < 16; k += stride) total = total + 6'(bits[k]);
        return total;
    endfunction

    logic [6:0] word_ones, word_ones_held;

    always_comb begin
        case (target)
            DAC:     word_ones = 7'(ones_in(data, 0, 1)) + 7'(ones_in(edges, 0, 1));
            D0:      word_ones = 7'(ones_in(data, 0, 2));
            D1:      word_ones = 7'(ones_in(data, 1, 2));
            E0:      word_ones = 7'(ones_in(edges, 0, 2));
            default: word_ones = 7'(ones_in(edges, 1, 2));
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) word_ones_held <= '0;
        else        word_ones_held <= word_ones;

    // SEARCH ARITHMETIC
    logic              positive, adjacent, last_word;
    logic signed [6:0] full_scale, middle, chosen;

    assign last_word  = count_words == (target == DAC ? 3'd1 : 3'd7);
    assign positive   = ones > HALF;
    assign full_scale = target == DAC ? 7'sd31 : 7'sd15;
    assign middle     = (low + high) >>> 1;
    assign adjacent   = high - low == 7'sd1;
    assign chosen     = high_ones - HALF < HALF - low_ones ? high : low;

    // CODE REGISTERS
    function automatic logic [5:0] dac_code(input logic signed [6:0] value);
        return value < 0 ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
    endfunction

    function automatic logic [4:0] trim_code(input logic signed [6:0] value);
        return value < 0 ? {1'b1, 4'(-value)} : {1'b0, 4'(value)};
    endfunction

    logic              write_code;
    logic signed [6:0] code_value;

    assign write_code = state == APPLY || (state == NEXT && adjacent);
    assign code_value = state == APPLY ? trial : chosen;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            offset_dac <= '0;
            trim_d0    <= '0;
            trim_d1    <= '0;
            trim_e0    <= '0;
            trim_e1    <= '0;
        end else if (start) begin
            offset_dac <= '0;
            trim_d0    <= '0;
            trim_d1    <= '0;
            trim_e0    <= '0;
            trim_e1    <= '0;
        end else if (write_code) begin
            case (target)
                DAC:     offset_dac <= dac_code(code_value);
                D0:      trim_d0    <= trim_code(code_value);
                D1:      trim_d1    <= trim_code(code_value);
                E0:      trim_e0    <= trim_code(code_value);
                default: trim_e1    <= trim_code(code_value);
            endcase
        end

    // SEQUENCE
    // Each measurement runs APPLY, SETTLE, COUNT, DECIDE and NEXT, one step of
    // arithmetic a word, so no path holds more than one adder.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            target      <= DAC;
            search      <= LOW_END;
            trial       <= '0;
            low         <= '0;
            high        <= '0;
            low_ones    <= '0;
            high_ones   <= '0;
            ones        <= '0;
            wait_words  <= '0;
            count_words <= '0;
            fail_code   <= '0;
        end else if (start) begin
            state     <= APPLY;
            target    <= DAC;
            search    <= LOW_END;
            trial     <= -7'sd31;
            fail_code <= '0;
        end else begin
            case (state)
                APPLY: begin
                    state      <= SETTLE;
                    wait_words <= '0;
                end

                // one word more than settle, for the held count of ones
                SETTLE: begin
                    wait_words <= wait_words + 16'd1;
                    if (wait_words >= settle) begin
                        state       <= COUNT;
                        ones        <= '0;
                        count_words <= '0;
                    end
                end

                COUNT: begin
                    ones        <= ones + word_ones_held;
                    count_words <= count_words + 3'd1;
                    if (last_word) state <= DECIDE;
                end

                DECIDE:
                    case (search)
                        LOW_END:
                            if (positive) begin
                                state     <= FAILED;
                                fail_code <= 4'd2 + 4'(target);
                            end else begin
                                state    <= APPLY;
                                low      <= trial;
                                low_ones <= ones;
                                trial    <= full_scale;
                                search   <= HIGH_END;
                            end
                        HIGH_END:
                            if (!positive) begin
                                state     <= FAILED;
                                fail_code <= 4'd2 + 4'(target);
                            end else begin
                                state     <= NEXT;
                                high      <= trial;
                                high_ones <= ones;
                                search    <= BISECT;
                            end
                        default: begin
                            state <= NEXT;
                            if (positive) begin
                                high      <= trial;
                                high_ones <= ones;
                            end else begin
                                low       <= trial;
                                low_ones  <= ones;
                            end
                        end
                    endcase

                NEXT:
                    if (!adjacent) begin
                        state <= APPLY;
                        trial <= middle;
                    end else if (target == E1) begin
                        state <= FINISHED;
                    end else begin
                        state  <= APPLY;
                        target <= target_t'(target + 3'd1);
                        search <= LOW_END;
                        trial  <= -7'sd15;
                    end

                default: ;
            endcase
        end

    assign done = state == FINISHED;
    assign fail = state == FAILED;

endmodule
