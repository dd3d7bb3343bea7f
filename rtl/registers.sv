// Register bus on word_clk with control, status, codes, counts and loop timing.
module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        write,
    input  logic [4:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    // status and codes
    input  logic [2:0]  state,
    input  logic        ready,
    input  logic        cal_fail,
    input  logic        lock,
    input  logic        prbs_sync,
    input  logic        scan_busy,
    input  logic        scan_done,
    input  logic        pass,
    input  logic [3:0]  error_code,
    input  logic [5:0]  pi_code,
    input  logic [5:0]  pi_gray,
    input  logic [5:0]  offset_dac,
    input  logic [4:0]  trim_d0,
    input  logic [4:0]  trim_d1,
    input  logic [4:0]  trim_e0,
    input  logic [4:0]  trim_e1,
    input  logic [15:0] cdr_frequency,
    input  logic [15:0] prbs_errors,
    input  logic [15:0] prbs_words,
    input  logic [15:0] scan_errors,

    // control
    output logic        enable,
    output logic        restart,
    output logic        scan_start,
    output logic        prbs_clear,
    output logic [15:0] agc_wait,
    output logic [15:0] cal_settle,
    output logic [15:0] cal_timeout,
    output logic [15:0] cdr_timeout,
    output logic [15:0] lock_window,
    output logic [5:0]  scan_offset,
    output logic [15:0] scan_relock,
    output logic [15:0] scan_dwell,
    output logic [6:0]  cdr_kp,
    output logic [7:0]  cdr_ki
);

    // ADDRESSES
    localparam logic [4:0] CONTROL       = 5'h00;
    localparam logic [4:0] STATUS        = 5'h01;
    localparam logic [4:0] PI_CODE       = 5'h02;
    localparam logic [4:0] DAC_CODE      = 5'h03;
    localparam logic [4:0] TRIM_D        = 5'h04;
    localparam logic [4:0] TRIM_E        = 5'h05;
    localparam logic [4:0] CDR_FREQUENCY = 5'h06;
    localparam logic [4:0] PRBS_ERRORS   = 5'h07;
    localparam logic [4:0] PRBS_WORDS    = 5'h08;
    localparam logic [4:0] SCAN_ERRORS   = 5'h09;
    localparam logic [4:0] AGC_WAIT      = 5'h0a;
    localparam logic [4:0] CAL_SETTLE    = 5'h0b;
    localparam logic [4:0] CAL_TIMEOUT   = 5'h0c;
    localparam logic [4:0] CDR_TIMEOUT   = 5'h0d;
    localparam logic [4:0] LOCK_WINDOW   = 5'h0e;
    localparam logic [4:0] SCAN_OFFSET   = 5'h0f;
    localparam logic [4:0] SCAN_RELOCK   = 5'h10;
    localparam logic [4:0] SCAN_DWELL    = 5'h11;
    localparam logic [4:0] CDR_KP        = 5'h12;
    localparam logic [4:0] CDR_KI        = 5'h13;

    // WRITES
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            enable      <= 1'b1;
            restart     <= 1'b0;
            scan_start  <= 1'b0;
            prbs_clear  <= 1'b0;
            agc_wait    <= 16'd400;
            cal_settle  <= 16'd8;
            cal_timeout <= 16'd2000;
            cdr_timeout <= 16'd4000;
            lock_window <= 16'd256;
            scan_offset <= '0;
            scan_relock <= 16'd1024;
            scan_dwell  <= 16'd256;
            cdr_kp      <= 7'd64;
            cdr_ki      <= 8'd16;
        end else begin
            restart    <= write && address == CONTROL && write_data[1];
            scan_start <= write && address == CONTROL && write_data[2];
            prbs_clear <= write && address == PRBS_ERRORS;
            if (write)
                case (address)
                    CONTROL:     enable      <= write_data[0];
                    AGC_WAIT:    agc_wait    <= write_data;
                    CAL_SETTLE:  cal_settle  <= write_data;
                    CAL_TIMEOUT: cal_timeout <= write_data;
                    CDR_TIMEOUT: cdr_timeout <= write_data;
                    LOCK_WINDOW: lock_window <= write_data;
                    SCAN_OFFSET: scan_offset <= write_data[5:0];
                    SCAN_RELOCK: scan_relock <= write_data;
                    SCAN_DWELL:  scan_dwell  <= write_data;
                    CDR_KP:      cdr_kp      <= write_data > 16'd64 ? 7'd64 : write_data[6:0];
                    CDR_KI:      cdr_ki      <= write_data[7:0];
                    default: ;
                endcase
        end

    // READS
    logic [15:0] selected;

    always_comb begin
        case (address)
            CONTROL:       selected = {15'd0, enable};
            STATUS:        selected = {error_code, 2'b00, pass, scan_done, scan_busy, prbs_sync,
                                       lock, cal_fail, ready, state};
            PI_CODE:       selected = {2'b00, pi_gray, 2'b00, pi_code};
            DAC_CODE:      selected = {10'd0, offset_dac};
            TRIM_D:        selected = {3'd0, trim_d1, 3'd0, trim_d0};
            TRIM_E:        selected = {3'd0, trim_e1, 3'd0, trim_e0};
            CDR_FREQUENCY: selected = cdr_frequency;
            PRBS_ERRORS:   selected = prbs_errors;
            PRBS_WORDS:    selected = prbs_words;
            SCAN_ERRORS:   selected = scan_errors;
            AGC_WAIT:      selected = agc_wait;
            CAL_SETTLE:    selected = cal_settle;
            CAL_TIMEOUT:   selected = cal_timeout;
            CDR_TIMEOUT:   selected = cdr_timeout;
            LOCK_WINDOW:   selected = lock_window;
            SCAN_OFFSET:   selected = {10'd0, scan_offset};
            SCAN_RELOCK:   selected = scan_relock;
            SCAN_DWELL:    selected = scan_dwell;
            CDR_KP:        selected = {9'd0, cdr_kp};
            CDR_KI:        selected = {8'd0, cdr_ki};
            default:       selected = '0;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) read_data <= '0;
        else        read_data <= selected;

endmodule
