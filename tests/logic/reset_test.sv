// Icarus reset test: every output of hibex_logic must be known after reset, with the clock started late.
`timescale 1ns/1ps
module reset_test;

    logic        clk_div4 = 1'b0;
    logic        clock_running = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  dword = 8'h00;
    logic [7:0]  eword = 8'h00;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_address = 5'd0;
    logic [15:0] reg_write_data = 16'd0;

    logic [15:0] reg_read_data;
    logic        word_clk;
    logic [5:0]  pi_gray, offset_dac;
    logic [4:0]  trim_d0, trim_d1, trim_e0, trim_e1;
    logic        hold, cal_en, ready, cal_fail;
    logic [3:0]  error_code;
    logic [2:0]  state;

    hibex_logic dut (.*);

    always #2.5 if (clock_running) clk_div4 = ~clk_div4;

    // PRBS7 data after reset, so the capture registers see changing bits
    logic [6:0] prbs = 7'h7f;
    always @(negedge clk_div4) begin
        for (int k = 0; k < 8; k++) begin
            prbs     = {prbs[5:0], prbs[6] ^ prbs[5]};
            dword[k] = prbs[0];
            eword[k] = prbs[0];
        end
    end

    // OUTPUT CHECK
    localparam int OUTPUTS = 14;
    logic [OUTPUTS - 1:0] unknown = '0;
    int                   checks = 0;

    task automatic check_outputs();
        unknown[0]  |= $isunknown(reg_read_data);
        unknown[1]  |= $isunknown(word_clk);
        unknown[2]  |= $isunknown(pi_gray);
        unknown[3]  |= $isunknown(offset_dac);
        unknown[4]  |= $isunknown(trim_d0);
        unknown[5]  |= $isunknown(trim_d1);
        unknown[6]  |= $isunknown(trim_e0);
        unknown[7]  |= $isunknown(trim_e1);
        unknown[8]  |= $isunknown(hold);
        unknown[9]  |= $isunknown(cal_en);
        unknown[10] |= $isunknown(ready);
        unknown[11] |= $isunknown(cal_fail);
        unknown[12] |= $isunknown(error_code);
        unknown[13] |= $isunknown(state);
        checks++;
    endtask

    int word_edges = 0;
    always @(posedge word_clk) word_edges++;

    initial begin
        // RESET BEFORE ANY CLOCK
        #3 rst_n = 1'b0;
        #20 check_outputs();

        // CLOCK STARTS IN RESET
        clock_running = 1'b1;
        #100 check_outputs();
        $display("word_clk_edges_in_reset = %0d", word_edges);

        // RELEASE AWAY FROM A CLOCK EDGE
        #1.2 rst_n = 1'b1;
        repeat (8) @(posedge clk_div4);
        #1 check_outputs();

        // RUN AND READ EVERY ADDRESS
        repeat (50) @(posedge word_clk);
        for (int address = 0; address < 32; address++) begin
            @(negedge word_clk) reg_address = 5'(address);
            @(negedge word_clk) check_outputs();
        end
        repeat (500) @(posedge word_clk);
        #1 check_outputs();

        if (word_edges < 500) begin
            $display("reset_test: word_clk ran %0d edges, expected at least 500", word_edges);
            $fatal(1);
        end

        for (int k = 0; k < OUTPUTS; k++)
            if (unknown[k]) $display("reset_test: output %0d unknown", k);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

    // never hang
    initial begin
        #100000;
        $display("reset_test: timed out");
        $fatal(1);
    end

endmodule
