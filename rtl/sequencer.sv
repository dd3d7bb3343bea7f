// Brings the slice from reset to READY through gain-loop wait, calibration and lock, twice.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [15:0] agc_wait,
    input  logic [15:0] cal_timeout,
    input  logic [15:0] cdr_timeout,
    input  logic        cal_done,
    input  logic        cal_failed,
    input  logic [3:0]  cal_fail_code,
    input  logic        lock,
    output logic [2:0]  state,
    output logic        pass,           // 1 in the second pass
    output logic        hold,
    output logic        cal_en,
    output logic        ready,
    output logic        cal_fail,
    output logic [3:0]  error_code,
    output logic        cal_start,
    output logic        cdr_clear,
    output logic        cdr_track,
    output logic        lock_clear
);

    localparam logic [2:0] RESET = 3'd0;
    localparam logic [2:0] AGC   = 3'd1;
    localparam logic [2:0] CAL   = 3'd2;
    localparam logic [2:0] CDR   = 3'd3;
    localparam logic [2:0] READY = 3'd4;
    localparam logic [2:0] FAIL  = 3'd5;

    localparam logic [3:0] CAL_TIMEOUT = 4'd1;
    localparam logic [3:0] NO_DATA     = 4'd7;
    localparam logic [3:0] LOCK_LOST   = 4'd8;

    logic [15:0] timer;
    logic [15:0] timer_next;
    logic [2:0]  state_next;

    assign timer_next = timer + 16'd1;

    // offset_cal still shows the last result in the first word of CAL, while it takes cal_start.
    logic cal_seen;
    assign cal_seen = timer != 0;

    // NEXT STATE
    always_comb begin
        state_next = state;
        case (state)
            RESET: if (enable)                                    state_next = AGC;
            AGC:   if (timer_next >= agc_wait)                    state_next = CAL;
            CAL:   if (cal_seen && cal_failed)                    state_next = FAIL;
                   else if (cal_seen && cal_done)                 state_next = CDR;
                   else if (timer_next >= cal_timeout)            state_next = FAIL;
            CDR:   if (lock)                                      state_next = pass ? READY : AGC;
                   else if (timer_next >= cdr_timeout)            state_next = FAIL;
            READY: ;
            default:                                              state_next = FAIL;
        endcase
        if (restart) state_next = RESET;
    end

    // STATE REGISTERS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state      <= RESET;
            pass       <= 1'b0;
            timer      <= '0;
            error_code <= '0;
            cal_fail   <= 1'b0;
            hold       <= 1'b0;
            cal_en     <= 1'b0;
            ready      <= 1'b0;
            cal_start  <= 1'b0;
            cdr_clear  <= 1'b1;
            cdr_track  <= 1'b0;
            lock_clear <= 1'b1;
        end else begin
            state      <= state_next;
            timer      <= state_next == state ? timer_next : '0;
            hold       <= state_next == CAL;
            cal_en     <= state_next == CAL;
            ready      <= state_next == READY;
            cal_start  <= state_next == CAL && state != CAL;
            cdr_clear  <= state_next == RESET;
            cdr_track  <= state_next == CDR || state_next == READY;
            lock_clear <= state_next != state;

            if (state_next == RESET) pass <= 1'b0;
            else if (state == CDR && state_next == AGC) pass <= 1'b1;

            if (state_next == RESET) begin
                error_code <= '0;
                cal_fail   <= 1'b0;
            end else if (state != FAIL && state_next == FAIL) begin
                case (state)
                    CAL:     error_code <= cal_seen && cal_failed ? cal_fail_code : CAL_TIMEOUT;
                    CDR:     error_code <= pass ? LOCK_LOST : NO_DATA;
                    default: error_code <= CAL_TIMEOUT;
                endcase
                cal_fail <= state == CAL && cal_seen && cal_failed;
            end
        end

endmodule
