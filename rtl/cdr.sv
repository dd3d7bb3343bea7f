// Second-order bang-bang CDR filter that drives the interpolator's Gray code.
module cdr (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [15:0]        next_data,      // clk_div4 domain, stable half a word before word_clk rises
    input  logic [15:0]        next_edges,
    input  logic               clear,          // code and frequency to 0
    input  logic               track,          // 0 coasts on the stored frequency
    input  logic               scan_hold,      // proportional path and frequency update stopped
    input  logic signed [5:0]  scan_offset,
    input  logic [6:0]         kp,             // 1/256 code, at most 64
    input  logic [7:0]         ki,             // 2^-12 code an update
    input  logic [15:0]        lock_window,    // words
    input  logic               lock_clear,
    input  logic               word_clean,     // no PRBS7 flag in the last word
    output logic [5:0]         pi_gray,
    output logic [5:0]         code,
    output logic signed [15:0] frequency,
    output logic               at_target,
    output logic               lock
);

    localparam int FRACTION = 12;
    localparam logic signed [13:0] FREQUENCY_LIMIT = 14'sd3072;

    // PHASE DETECTOR
    // The votes are counted from the next word in the half word_clk period before
    // it reaches the word register, in groups of four pairs, so the loop keeps its
    // four-word latency and the decision at the update is a short add and compare.
    function automatic logic [2:0] votes(input logic [15:0] data, input logic [15:0] edges,
                                         input int first, input logic late);
        logic [2:0] total;
        total = '0;
        for (int k = first; k < first + 4 && k < 15; k++)
            if (data[k] != data[k + 1] && (edges[k] == data[k + 1]) == late)
                total = total + 3'd1;
        return total;
    endfunction

    logic [2:0] early_group [4];
    logic [2:0] late_group [4];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int g = 0; g < 4; g++) begin
                early_group[g] <= '0;
                late_group[g]  <= '0;
            end
        end else begin
            for (int g = 0; g < 4; g++) begin
                early_group[g] <= votes(next_data, next_edges, 4 * g, 1'b0);
                late_group[g]  <= votes(next_data, next_edges, 4 * g, 1'b1);
            end
        end

    logic [4:0] early_votes, late_votes;
    logic       vote_up, vote_down;

    assign early_votes = (5'(early_group[0]) + 5'(early_group[1])) + (5'(early_group[2]) + 5'(early_group[3]));
    assign late_votes  = (5'(late_group[0]) + 5'(late_group[1])) + (5'(late_group[2]) + 5'(late_group[3]));
    assign vote_up     = early_votes > late_votes;
    assign vote_down   = late_votes > early_votes;

    // UPDATE PHASE
    // The filter updates every fourth word, on the first word whose samples were
    // all taken at the last code. The three words in between compute the
    // candidate results for the three decisions, one stage a word, to keep every
    // path short.
    logic [1:0] stage;
    logic       update;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)     stage <= '0;
        else if (clear) stage <= '0;
        else            stage <= stage + 2'd1;

    assign update = stage == 2'd3;

    // LOOP STATE
    logic        [FRACTION + 5:0] phase;
    logic signed [13:0]           integral;
    logic                         votes_taken;
    logic signed [1:0]            decision;

    assign votes_taken = track && !scan_hold;

    always_comb begin
        if (!votes_taken)   decision = 2'sd0;
        else if (vote_up)   decision = 2'sd1;
        else if (vote_down) decision = -2'sd1;
        else                decision = 2'sd0;
    end

    // STAGE 1: PHASE STEPS AND RAW FREQUENCIES
    // kp is at most 64 (1/4 code) and the frequency at most 3/4 code an update,
    // so a phase step never exceeds one code and needs no limit of its own.
    logic signed [14:0] kp_scaled, ki_wide;
    logic signed [14:0] step_up, step_down, step_zero;
    logic signed [14:0] raw_up, raw_down;

    assign kp_scaled = 15'(signed'({4'b0000, kp, 4'b0000}));
    assign ki_wide   = 15'(signed'({7'b0000000, ki}));

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step_up   <= '0;
            step_down <= '0;
            step_zero <= '0;
            raw_up    <= '0;
            raw_down  <= '0;
        end else if (clear) begin
            step_up   <= '0;
            step_down <= '0;
            step_zero <= '0;
            raw_up    <= '0;
            raw_down  <= '0;
        end else if (stage == 2'd0) begin
            step_up   <= 15'(integral) + kp_scaled;
            step_down <= 15'(integral) - kp_scaled;
            step_zero <= 15'(integral);
            raw_up    <= 15'(integral) + ki_wide;
            raw_down  <= 15'(integral) - ki_wide;
        end

    // STAGE 2: PHASES AND LIMITED FREQUENCIES
    function automatic logic signed [13:0] limit(input logic signed [14:0] value);
        if (value > 15'(FREQUENCY_LIMIT))       return FREQUENCY_LIMIT;
        else if (value < -15'(FREQUENCY_LIMIT)) return -FREQUENCY_LIMIT;
        else                                    return value[13:0];
    endfunction

    // The code bits are added both ways and chosen by the fraction's carry, which
    // keeps this stage to a 12-bit add.
    function automatic logic [FRACTION + 5:0] advance(input logic [FRACTION + 5:0] from,
                                                      input logic signed [14:0] amount);
        logic [FRACTION + 5:0] extended;
        logic [FRACTION:0]     fraction;
        logic [5:0]            whole, whole_carried;
        extended      = (FRACTION + 6)'(amount);
        fraction      = {1'b0, from[FRACTION - 1:0]} + {1'b0, extended[FRACTION - 1:0]};
        whole         = from[FRACTION +: 6] + extended[FRACTION +: 6];
        whole_carried = from[FRACTION +: 6] + extended[FRACTION +: 6] + 6'd1;
        return {fraction[FRACTION] ? whole_carried : whole, fraction[FRACTION - 1:0]};
    endfunction

    logic [FRACTION + 5:0] phase_up, phase_down, phase_zero;
    logic signed [13:0]    integral_up, integral_down;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase_up      <= '0;
            phase_down    <= '0;
            phase_zero    <= '0;
            integral_up   <= '0;
            integral_down <= '0;
        end else if (clear) begin
            phase_up      <= '0;
            phase_down    <= '0;
            phase_zero    <= '0;
            integral_up   <= '0;
            integral_down <= '0;
        end else if (stage == 2'd1) begin
            phase_up      <= advance(phase, step_up);
            phase_down    <= advance(phase, step_down);
            phase_zero    <= advance(phase, step_zero);
            integral_up   <= limit(raw_up);
            integral_down <= limit(raw_down);
        end

    // STAGE 3: APPLIED CODES
    // The applied code moves one step toward the phase's code plus the scan
    // offset, the short way round.
    function automatic logic [5:0] toward(input logic [5:0] from, input logic [5:0] target);
        logic [5:0] distance;
        distance = target - from;
        if (distance == 6'd0)   return from;
        else if (!distance[5])  return from + 6'd1;
        else                    return from - 6'd1;
    endfunction

    logic [5:0] code_up, code_down, code_zero;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_up   <= '0;
            code_down <= '0;
            code_zero <= '0;
        end else if (clear) begin
            code_up   <= '0;
            code_down <= '0;
            code_zero <= '0;
        end else if (stage == 2'd2) begin
            code_up   <= toward(code, phase_up[FRACTION +: 6] + scan_offset);
            code_down <= toward(code, phase_down[FRACTION +: 6] + scan_offset);
            code_zero <= toward(code, phase_zero[FRACTION +: 6] + scan_offset);
        end

    // UPDATE
    logic [5:0] code_next;

    always_comb begin
        case (decision)
            2'sd1:   code_next = code_up;
            -2'sd1:  code_next = code_down;
            default: code_next = code_zero;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase    <= '0;
            integral <= '0;
            code     <= '0;
            pi_gray  <= '0;
        end else if (clear) begin
            phase    <= '0;
            integral <= '0;
            code     <= '0;
            pi_gray  <= '0;
        end else if (update) begin
            case (decision)
                2'sd1: begin
                    phase    <= phase_up;
                    integral <= integral_up;
                end
                -2'sd1: begin
                    phase    <= phase_down;
                    integral <= integral_down;
                end
                default: phase <= phase_zero;
            endcase
            code    <= code_next;
            pi_gray <= code_next ^ (code_next >> 1);
        end

    assign frequency = 16'(integral);
    assign at_target = code == phase[FRACTION +: 6] + scan_offset;

    // LOCK DETECTOR
    // Lock when each direction took at least a quarter of the updates of a window
    // of clean PRBS7 words. The votes alone balance on noise as well as at the
    // lock point, so they cannot tell that data is present. A flagged word drops
    // lock and starts a new window. The counts follow the update by one word.
    logic [15:0] window_words, updates, ups, downs;
    logic        counted, counted_up, counted_down;
    logic        window_end, balanced;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            counted      <= 1'b0;
            counted_up   <= 1'b0;
            counted_down <= 1'b0;
        end else begin
            counted      <= update && votes_taken;
            counted_up   <= update && decision == 2'sd1;
            counted_down <= update && decision == -2'sd1;
        end

    assign window_end = window_words >= lock_window - 16'd1 || lock_window == 16'd0;
    assign balanced   = updates != 0 && {ups, 2'b00} >= 18'(updates) && {downs, 2'b00} >= 18'(updates);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window_words <= '0;
            updates      <= '0;
            ups          <= '0;
            downs        <= '0;
            lock         <= 1'b0;
        end else if (clear || lock_clear || (votes_taken && !word_clean)) begin
            window_words <= '0;
            updates      <= '0;
            ups          <= '0;
            downs        <= '0;
            lock         <= 1'b0;
        end else if (votes_taken) begin
            if (window_end) begin
                window_words <= '0;
                updates      <= '0;
                ups          <= '0;
                downs        <= '0;
                lock         <= balanced;
            end else begin
                window_words <= window_words + 16'd1;
                updates      <= updates + 16'(counted);
                ups          <= ups + 16'(counted_up);
                downs        <= downs + 16'(counted_down);
            end
        end

endmodule
