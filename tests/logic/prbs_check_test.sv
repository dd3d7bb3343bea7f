// Checks prbs_check on PRBS7, on its inverse and on streams stuck at zero and at one.
`timescale 1ns/1ps
module prbs_check_test;

    logic        clk = 1'b0, rst_n = 1'b1;
    logic [15:0] data = '0;
    logic        word_clean, sync, scan_busy, scan_done, scan_hold;
    logic [15:0] errors, words, scan_errors;
    logic [5:0]  scan_offset;

    prbs_check dut (
        .clk (clk), .rst_n (rst_n), .data (data),
        .count_enable (1'b1), .count_clear (1'b0),
        .scan_start (1'b0), .scan_offset_setting (6'd0), .scan_relock (16'd1), .scan_dwell (16'd1),
        .at_target (1'b1), .word_clean (word_clean), .sync (sync),
        .errors (errors), .words (words), .scan_errors (scan_errors),
        .scan_busy (scan_busy), .scan_done (scan_done), .scan_hold (scan_hold), .scan_offset (scan_offset)
    );

    always #5 clk = ~clk;

    // STIMULUS
    logic [6:0] lfsr = 7'h7f;

    task automatic send(input int count, input int kind);   // 0 PRBS7, 1 inverted, 2 zeros, 3 ones
        repeat (count) begin
            @(negedge clk);
            for (int k = 0; k < 16; k++) begin
                lfsr    = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
                data[k] = kind == 0 ? lfsr[0] : kind == 1 ? !lfsr[0] : kind == 3;
            end
        end
    endtask

    int failures = 0, cases = 0;
    logic [15:0] counted_before, flagged;
    logic        wrong;

    task automatic expect_flags(input string name, input int kind, input logic clean);
        send(8, kind);
        counted_before = errors;
        send(32, kind);
        @(negedge clk);
        cases++;
        flagged = errors - counted_before;
        if (clean) wrong = flagged != 0 || !sync;
        else       wrong = flagged < 32 || sync;
        if (wrong) begin
            failures++;
            $display("prbs_check_test: %s: %0d flags in 32 words, sync %0d", name, flagged, sync);
        end
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        expect_flags("zeros", 2, 1'b0);
        expect_flags("prbs7", 0, 1'b1);
        expect_flags("inverted", 1, 1'b0);
        expect_flags("ones", 3, 1'b0);
        expect_flags("prbs7 again", 0, 1'b1);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
