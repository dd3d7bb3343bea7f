// Hibex receiver logic: word assembly, bring-up, calibration, clock recovery and PRBS check.
module hibex_logic (
    input  logic        clk_div4,        // 200 MHz from the divider
    input  logic        rst_n,           // asynchronous, from power-on reset, after div_rst
    input  logic [7:0]  dword,
    input  logic [7:0]  eword,
    // register bus, on word_clk
    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,
    output logic        word_clk,        // clk_div4 / 2, 100 MHz
    // analog controls
    output logic [5:0]  pi_gray,
    output logic [5:0]  offset_dac,
    output logic [4:0]  trim_d0, trim_d1, trim_e0, trim_e1,
    output logic        hold,            // 1 freezes vctrl
    output logic        cal_en,          // 1 isolates the CTLE input and ties it to vcm
    // status
    output logic        ready,
    output logic        cal_fail,
    output logic [3:0]  error_code,
    output logic [2:0]  state
);

    // WORD CLOCK RESET
    // Asserted with rst_n, released on the second word_clk edge after word_clk starts.
    logic [1:0] word_rst_sync;
    logic       word_rst_n;

    always_ff @(posedge word_clk or negedge rst_n)
        if (!rst_n) word_rst_sync <= 2'b00;
        else        word_rst_sync <= {word_rst_sync[0], 1'b1};

    assign word_rst_n = word_rst_sync[1];

    // WORDS
    logic [15:0] data, edges, next_data, next_edges;

    deser_8to16 deser (
        .clk_div4   (clk_div4),
        .rst_n      (rst_n),
        .word_rst_n (word_rst_n),
        .dword      (dword),
        .eword      (eword),
        .word_clk   (word_clk),
        .data       (data),
        .edges      (edges),
        .next_data  (next_data),
        .next_edges (next_edges)
    );

    // REGISTERS
    logic        enable, restart, scan_start, prbs_clear;
    logic [15:0] agc_wait, cal_settle, cal_timeout, cdr_timeout, lock_window;
    logic [15:0] scan_relock, scan_dwell;
    logic [5:0]  scan_offset_setting;
    logic [6:0]  cdr_kp;
    logic [7:0]  cdr_ki;

    logic        lock, pass, prbs_sync, scan_busy, scan_done;
    logic [5:0]  pi_code;
    logic [15:0] cdr_frequency, prbs_errors, prbs_words, scan_errors;

    registers registers (
        .clk           (word_clk),
        .rst_n         (word_rst_n),
        .write         (reg_write),
        .address       (reg_address),
        .write_data    (reg_write_data),
        .read_data     (reg_read_data),
        .state         (state),
        .ready         (ready),
        .cal_fail      (cal_fail),
        .lock          (lock),
        .prbs_sync     (prbs_sync),
        .scan_busy     (scan_busy),
        .scan_done     (scan_done),
        .pass          (pass),
        .error_code    (error_code),
        .pi_code       (pi_code),
        .pi_gray       (pi_gray),
        .offset_dac    (offset_dac),
        .trim_d0       (trim_d0),
        .trim_d1       (trim_d1),
        .trim_e0       (trim_e0),
        .trim_e1       (trim_e1),
        .cdr_frequency (cdr_frequency),
        .prbs_errors   (prbs_errors),
        .prbs_words    (prbs_words),
        .scan_errors   (scan_errors),
        .enable        (enable),
        .restart       (restart),
        .scan_start    (scan_start),
        .prbs_clear    (prbs_clear),
        .agc_wait      (agc_wait),
        .cal_settle    (cal_settle),
        .cal_timeout   (cal_timeout),
        .cdr_timeout   (cdr_timeout),
        .lock_window   (lock_window),
        .scan_offset   (scan_offset_setting),
        .scan_relock   (scan_relock),
        .scan_dwell    (scan_dwell),
        .cdr_kp        (cdr_kp),
        .cdr_ki        (cdr_ki)
    );

    // SEQUENCER
    logic       cal_start, cdr_clear, cdr_track, lock_clear;
    logic       cal_done, cal_failed;
    logic [3:0] cal_fail_code;

    sequencer sequencer (
        .clk           (word_clk),
        .rst_n         (word_rst_n),
        .enable        (enable),
        .restart       (restart),
        .agc_wait      (agc_wait),
        .cal_timeout   (cal_timeout),
        .cdr_timeout   (cdr_timeout),
        .cal_done      (cal_done),
        .cal_failed    (cal_failed),
        .cal_fail_code (cal_fail_code),
        .lock          (lock),
        .state         (state),
        .pass          (pass),
        .hold          (hold),
        .cal_en        (cal_en),
        .ready         (ready),
        .cal_fail      (cal_fail),
        .error_code    (error_code),
        .cal_start     (cal_start),
        .cdr_clear     (cdr_clear),
        .cdr_track     (cdr_track),
        .lock_clear    (lock_clear)
    );

    // OFFSET CALIBRATION
    offset_cal offset_cal (
        .clk        (word_clk),
        .rst_n      (word_rst_n),
        .start      (cal_start),
        .data       (data),
        .edges      (edges),
        .settle     (cal_settle),
        .offset_dac (offset_dac),
        .trim_d0    (trim_d0),
        .trim_d1    (trim_d1),
        .trim_e0    (trim_e0),
        .trim_e1    (trim_e1),
        .done       (cal_done),
        .fail       (cal_failed),
        .fail_code  (cal_fail_code)
    );

    // CLOCK RECOVERY
    logic       scan_hold, at_target, word_clean;
    logic [5:0] scan_offset;

    cdr cdr (
        .clk         (word_clk),
        .rst_n       (word_rst_n),
        .next_data   (next_data),
        .next_edges  (next_edges),
        .clear       (cdr_clear),
        .track       (cdr_track),
        .scan_hold   (scan_hold),
        .scan_offset (scan_offset),
        .kp          (cdr_kp),
        .ki          (cdr_ki),
        .lock_window (lock_window),
        .lock_clear  (lock_clear),
        .word_clean  (word_clean),
        .pi_gray     (pi_gray),
        .code        (pi_code),
        .frequency   (cdr_frequency),
        .at_target   (at_target),
        .lock        (lock)
    );

    // PRBS CHECK AND MARGIN SCAN
    prbs_check prbs_check (
        .clk                 (word_clk),
        .rst_n               (word_rst_n),
        .data                (data),
        .count_enable        (ready),
        .count_clear         (prbs_clear),
        .scan_start          (scan_start),
        .scan_offset_setting (scan_offset_setting),
        .scan_relock         (scan_relock),
        .scan_dwell          (scan_dwell),
        .at_target           (at_target),
        .word_clean          (word_clean),
        .sync                (prbs_sync),
        .errors              (prbs_errors),
        .words               (prbs_words),
        .scan_errors         (scan_errors),
        .scan_busy           (scan_busy),
        .scan_done           (scan_done),
        .scan_hold           (scan_hold),
        .scan_offset         (scan_offset)
    );

endmodule
