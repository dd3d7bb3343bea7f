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
    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, FINISHED, FAILED} state_t;

    localparam logic [6:0] HALF = 7'd32;

    state_t             state;
    target_t            target;
    search_t            search;
    logic signed [6:0]  trial, low, high;
    logic [6:0]         low_ones, high_ones, ones;
    logic [15:0]        wait_words;
    logic [2:0]         count_words;

    // DECISIONS OF THE TARGET
    function automatic logic [5:0] ones_in(input logic [15:0] bits, input int first, input int stride);
        logic [5:0] total;
        total = '0;
        for (int k = first; k < 16; k += stride) total = total + 6'(bits[k]);
        return total;
    endfunction

    logic [6:0] word_ones;

    always_comb begin
        case (target)
            DAC:     word_ones = 7'(ones_in(data, 0, 1)) + 7'(ones_in(edges, 0, 1));
            D0:      word_ones = 7'(ones_in(data, 0, 2));
            D1:      word_ones = 7'(ones_in(data, 1, 2));
            E0:      word_ones = 7'(ones_in(edges, 0, 2));
            default: word_ones = 7'(ones_in(edges, 1, 2));
        endcase
    end

    // MEASUREMENT RESULT
    // 64 decisions: two words of all 32 bits for the DAC, eight words of 8 bits for a trim.
    logic              last_word;
    logic [6:0]        total_ones;
    logic              positive;
    logic signed [6:0] full_scale, next_low, next_high, middle, chosen;
    logic [6:0]        next_low_ones, next_high_ones;
    logic              adjacent;

    assign last_word  = count_words == (target == DAC ? 3'd1 : 3'd7);
    assign total_ones = ones + word_ones;
    assign positive   = total_ones > HALF;
    assign full_scale = target == DAC ? 7'sd31 : 7'sd15;

    always_comb begin
        next_low       = low;
        next_high      = high;
        next_low_ones  = low_ones;
        next_high_ones = high_ones;
        if (positive) begin
            next_high      = trial;
            next_high_ones = total_ones;
        end else begin
            next_low       = trial;
            next_low_ones  = total_ones;
        end
    end

    assign middle   = (next_low + next_high) >>> 1;
    assign adjacent = next_high - next_low == 7'sd1;
    assign chosen   = next_high_ones - HALF < HALF - next_low_ones ? next_high : next_low;

    // CODE REGISTERS
    function automatic logic [5:0] sign_magnitude(input logic signed [6:0] value);
        return value < 0 ? {1'b1, 5'(-value)} : {1'b0, 5'(value)};
    endfunction

    function automatic logic [4:0] trim_code(input logic signed [6:0] value);
        return value < 0 ? {1'b1, 4'(-value)} : {1'b0, 4'(value)};
    endfunction

    logic              apply, finish;
    logic signed [6:0] apply_value;
    target_t           apply_target;

    // A finished target and the first trial of the next one are written together.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            offset_dac <= '0;
            trim_d0    <= '0;
            trim_d1    <= '0;
            trim_e0    <= '0;
            trim_e1    <= '0;
        end else if (start) begin
            offset_dac <= sign_magnitude(-7'sd31);
            trim_d0    <= '0;
            trim_d1    <= '0;
            trim_e0    <= '0;
            trim_e1    <= '0;
        end else begin
            if (finish)
                case (target)
                    DAC:     offset_dac <= sign_magnitude(chosen);
                    D0:      trim_d0    <= trim_code(chosen);
                    D1:      trim_d1    <= trim_code(chosen);
                    E0:      trim_e0    <= trim_code(chosen);
                    default: trim_e1    <= trim_code(chosen);
                endcase
            if (apply)
                case (apply_target)
                    DAC:     offset_dac <= sign_magnitude(apply_value);
                    D0:      trim_d0    <= trim_code(apply_value);
                    D1:      trim_d1    <= trim_code(apply_value);
                    E0:      trim_e0    <= trim_code(apply_value);
                    default: trim_e1    <= trim_code(apply_value);
                endcase
        end

    // SEARCH
    always_comb begin
        apply        = 1'b0;
        finish       = 1'b0;
        apply_value  = trial;
        apply_target = target;
        if (state == COUNT && last_word) begin
            case (search)
                LOW_END: begin
                    apply       = !positive;
                    apply_value = full_scale;
                end
                HIGH_END: begin
                    apply       = positive;
                    apply_value = middle;
                end
                default:
                    if (adjacent) begin
                        finish       = 1'b1;
                        apply        = target != E1;
                        apply_target = target_t'(target + 3'd1);
                        apply_value  = -7'sd15;
                    end else begin
                        apply        = 1'b1;
                        apply_value  = middle;
                    end
            endcase
        end
    end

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
            state       <= SETTLE;
            target      <= DAC;
            search      <= LOW_END;
            trial       <= -7'sd31;
            wait_words  <= '0;
            fail_code   <= '0;
        end else begin
            case (state)
                SETTLE: begin
                    wait_words <= wait_words + 16'd1;
                    if (wait_words + 16'd1 >= settle) begin
                        state       <= COUNT;
                        ones        <= '0;
                        count_words <= '0;
                    end
                end

                COUNT: begin
                    ones        <= total_ones;
                    count_words <= count_words + 3'd1;
                    if (last_word) begin
                        wait_words <= '0;
                        state      <= SETTLE;
                        case (search)
                            LOW_END:
                                if (positive) begin
                                    state     <= FAILED;
                                    fail_code <= 4'd2 + 4'(target);
                                end else begin
                                    low      <= trial;
                                    low_ones <= total_ones;
                                    trial    <= full_scale;
                                    search   <= HIGH_END;
                                end
                            HIGH_END:
                                if (!positive) begin
                                    state     <= FAILED;
                                    fail_code <= 4'd2 + 4'(target);
                                end else begin
                                    high      <= trial;
                                    high_ones <= total_ones;
                                    trial     <= middle;
                                    search    <= BISECT;
                                end
                            default: begin
                                low       <= next_low;
                                high      <= next_high;
                                low_ones  <= next_low_ones;
                                high_ones <= next_high_ones;
                                trial     <= middle;
                                if (adjacent && target == E1) begin
                                    state  <= FINISHED;
                                end else if (adjacent) begin
                                    target <= target_t'(target + 3'd1);
                                    search <= LOW_END;
                                    trial  <= -7'sd15;
                                end
                            end
                        endcase
                    end
                end

                default: ;
            endcase
        end

    assign done = state == FINISHED;
    assign fail = state == FAILED;

endmodule
