// Second-order bang-bang CDR filter that drives the interpolator's Gray code.
module cdr (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [15:0]        data,
    input  logic [15:0]        edges,
    input  logic               clear,          // code and frequency to 0
    input  logic               track,          // 0 coasts on the stored frequency
    input  logic               scan_hold,      // proportional path and frequency update stopped
    input  logic signed [5:0]  scan_offset,
    input  logic [8:0]         kp,             // 1/256 code
    input  logic [7:0]         ki,             // 2^-12 code an update
    input  logic [15:0]        lock_window,    // words
    input  logic               lock_clear,
    output logic [5:0]         pi_gray,
    output logic [5:0]         code,
    output logic signed [15:0] frequency,
    output logic               at_target,
    output logic               lock
);

    localparam int FRACTION = 12;
    localparam logic signed [13:0] ONE_CODE = 14'sd4096;
    localparam logic signed [13:0] FREQUENCY_LIMIT = 14'sd3072;

    // PHASE DETECTOR
    logic [4:0] early_votes, late_votes;
    logic       vote_up, vote_down;

    always_comb begin
        early_votes = '0;
        late_votes  = '0;
        for (int k = 0; k < 15; k++) begin
            if (data[k] != data[k + 1]) begin
                if (edges[k] == data[k]) early_votes = early_votes + 5'd1;
                else                     late_votes  = late_votes + 5'd1;
            end
        end
    end

    assign vote_up   = early_votes > late_votes;
    assign vote_down = late_votes > early_votes;

    // UPDATE PHASE
    // The filter updates every fourth word, on the first word whose samples were
    // all taken at the last code. The three words in between compute the
    // candidate results for the three decisions, one stage a word, to keep every
    // path short.
    logic [1:0] step;
    logic       update;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)     step <= '0;
        else if (clear) step <= '0;
        else            step <= step + 2'd1;

    assign update = step == 2'd3;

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

    // STAGE 1: PHASE STEPS AND FREQUENCIES
    logic signed [13:0] step_up, step_down, step_zero;
    logic signed [13:0] integral_up, integral_down;
    logic signed [14:0] kp_scaled, ki_wide, sum_up, sum_down, freq_up, freq_down;

    assign kp_scaled = 15'(signed'({2'b00, kp, 4'b0000}));
    assign ki_wide   = 15'(signed'({7'b0000000, ki}));
    assign sum_up    = 15'(integral) + kp_scaled;
    assign sum_down  = 15'(integral) - kp_scaled;
    assign freq_up   = 15'(integral) + ki_wide;
    assign freq_down = 15'(integral) - ki_wide;

    function automatic logic signed [13:0] limit(input logic signed [14:0] value,
                                                 input logic signed [13:0] bound);
        if (value > 15'(bound))       return bound;
        else if (value < -15'(bound)) return -bound;
        else                          return value[13:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step_up       <= '0;
            step_down     <= '0;
            step_zero     <= '0;
            integral_up   <= '0;
            integral_down <= '0;
        end else if (clear) begin
            step_up       <= '0;
            step_down     <= '0;
            step_zero     <= '0;
            integral_up   <= '0;
            integral_down <= '0;
        end else if (step == 2'd0) begin
            step_up       <= limit(sum_up, ONE_CODE);
            step_down     <= limit(sum_down, ONE_CODE);
            step_zero     <= integral;
            integral_up   <= limit(freq_up, FREQUENCY_LIMIT);
            integral_down <= limit(freq_down, FREQUENCY_LIMIT);
        end

    // STAGE 2: PHASES AND TARGET CODES
    logic [FRACTION + 5:0] phase_up, phase_down, phase_zero;
    logic [5:0]            target_up, target_down, target_zero;
    logic [FRACTION + 5:0] next_up, next_down, next_zero;

    assign next_up   = phase + (FRACTION + 6)'(step_up);
    assign next_down = phase + (FRACTION + 6)'(step_down);
    assign next_zero = phase + (FRACTION + 6)'(step_zero);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase_up    <= '0;
            phase_down  <= '0;
            phase_zero  <= '0;
            target_up   <= '0;
            target_down <= '0;
            target_zero <= '0;
        end else if (clear) begin
            phase_up    <= '0;
            phase_down  <= '0;
            phase_zero  <= '0;
            target_up   <= '0;
            target_down <= '0;
            target_zero <= '0;
        end else if (step == 2'd1) begin
            phase_up    <= next_up;
            phase_down  <= next_down;
            phase_zero  <= next_zero;
            target_up   <= next_up[FRACTION +: 6] + scan_offset;
            target_down <= next_down[FRACTION +: 6] + scan_offset;
            target_zero <= next_zero[FRACTION +: 6] + scan_offset;
        end

    // STAGE 3: APPLIED CODES
    // The applied code moves one step toward its target, the short way round.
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
        end else if (step == 2'd2) begin
            code_up   <= toward(code, target_up);
            code_down <= toward(code, target_down);
            code_zero <= toward(code, target_zero);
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
    // Lock when each direction took at least a quarter of the window's updates.
    logic [15:0] window_words, updates, ups, downs;
    logic [15:0] updates_next, ups_next, downs_next;
    logic        window_end;

    assign updates_next = updates + 16'(update);
    assign ups_next     = ups + 16'(update && decision == 2'sd1);
    assign downs_next   = downs + 16'(update && decision == -2'sd1);
    assign window_end   = window_words + 16'd1 >= lock_window;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            window_words <= '0;
            updates      <= '0;
            ups          <= '0;
            downs        <= '0;
            lock         <= 1'b0;
        end else if (clear || lock_clear) begin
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
                lock         <= updates_next != 0
                                && {ups_next, 2'b00} >= 18'(updates_next)
                                && {downs_next, 2'b00} >= 18'(updates_next);
            end else begin
                window_words <= window_words + 16'd1;
                updates      <= updates_next;
                ups          <= ups_next;
                downs        <= downs_next;
            end
        end

endmodule
