// Development testbench: hibex_logic around a behavioural slice with PRBS7 data, offsets and drift.
`timescale 1ps/1ps
module link_tb;

    // SETTINGS
    real   ppm           = 0.0;
    real   chain_offset  = 0.030;                  // V at the slicer, DAC code 0
    real   dac_step      = 0.004;                  // V at the slicer a DAC code
    real   trim_step     = 0.004;
    real   noise_rms     = 0.002;
    real   jitter_rms    = 8.0;                    // ps
    real   amplitude     = 0.2;
    real   data_start_us = 0.0;
    real   run_us        = 60.0;
    int    scan_points   = 0;
    int    seed          = 1;
    real   offset_d1;
    real   slicer_offset [4] = '{0.012, -0.020, 0.006, -0.009};   // d0 d1 e0 e1

    localparam real UI = 625.0;
    localparam real PERIOD = 5000.0;               // clk_div4

    // DUT
    logic        clk_div4 = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  dword = '0, eword = '0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_address = '0;
    logic [15:0] reg_write_data = '0;
    logic [15:0] reg_read_data;
    logic        word_clk;
    logic [5:0]  pi_gray, offset_dac;
    logic [4:0]  trim_d0, trim_d1, trim_e0, trim_e1;
    logic        hold, cal_en, ready, cal_fail;
    logic [3:0]  error_code;
    logic [2:0]  state;

    hibex_logic dut (.*);

    // CLOCK STARTS AFTER RESET
    initial begin
        #20000;
        forever #(PERIOD / 2) clk_div4 = ~clk_div4;
    end

    // INTERPOLATOR
    // The code takes effect 2 ns after pi_gray changes; one earlier code is kept for samples taken before.
    // The phase is unwrapped, because the real divider and deserialiser run on the interpolated
    // clock, so a wrap of the code slips the word clock by one period instead of repeating bits.
    function automatic int binary(input logic [5:0] gray);
        logic [5:0] value;
        value[5] = gray[5];
        for (int k = 4; k >= 0; k--) value[k] = value[k + 1] ^ gray[k];
        return int'(value);
    endfunction

    int  code_now = 0, code_before = 0;
    real code_time = 0.0;

    always @(pi_gray) begin
        #2000;
        code_before = code_now;
        code_now    = code_now + (((binary(pi_gray) - code_now) % 64 + 96) % 64) - 32;
        code_time   = $realtime;
    end

    function automatic int code_at(input real t);
        return t >= code_time ? code_now : code_before;
    endfunction

    // PRBS7 TRANSMITTER
    function automatic logic prbs_bit(input longint n);
        logic [6:0] lfsr;
        lfsr = 7'h7f;
        for (longint k = 0; k <= n % 127; k++) lfsr = {lfsr[5:0], lfsr[6] ^ lfsr[5]};
        return lfsr[0];
    endfunction

    logic prbs_table [127];
    initial for (int n = 0; n < 127; n++) prbs_table[n] = prbs_bit(n);

    // SLICER INPUT
    function automatic real level(input real t);
        real    position, fraction, start;
        longint n;
        logic   now, next;
        start = data_start_us * 1.0e6;
        if (t < start) return 0.0;
        position = (t - start) / (UI * (1.0 + ppm * 1.0e-6));
        n        = longint'($floor(position));
        fraction = position - $floor(position);
        now      = prbs_table[n % 127];
        next     = prbs_table[(n + 1) % 127];
        // 100 ps linear edges at the end of each bit
        if (fraction > 1.0 - 100.0 / UI && now != next)
            return amplitude * (now ? 1.0 : -1.0)
                 + 2.0 * amplitude * (next ? 1.0 : -1.0) * (fraction - 1.0 + 100.0 / UI) / (200.0 / UI);
        return amplitude * (now ? 1.0 : -1.0);
    endfunction

    function automatic real signed_code(input logic [5:0] code, input int width);
        int magnitude;
        magnitude = int'(code[4:0]) & ((1 << (width - 1)) - 1);
        return code[width - 1] ? -real'(magnitude) : real'(magnitude);
    endfunction

    int noise_seed, jitter_seed;

    function automatic logic decide(input real t, input int slicer);
        real input_level, trim;
        case (slicer)
            0: trim = signed_code({1'b0, trim_d0}, 5);
            1: trim = signed_code({1'b0, trim_d1}, 5);
            2: trim = signed_code({1'b0, trim_e0}, 5);
            default: trim = signed_code({1'b0, trim_e1}, 5);
        endcase
        input_level = (cal_en ? 0.0 : level(t + jitter_rms * $dist_normal(jitter_seed, 0, 1000) / 1000.0))
                    + chain_offset + dac_step * signed_code(offset_dac, 6)
                    + slicer_offset[slicer] + trim_step * trim
                    + noise_rms * $dist_normal(noise_seed, 0, 1000) / 1000.0;
        return input_level > 0.0;
    endfunction

    // DESERIALISER
    // The word presented at a clk_div4 rising edge holds the samples taken 10.28 ns to 5.6 ns before it.
    always @(negedge clk_div4) begin
        real base, t;
        base = $realtime + PERIOD / 2 - 10280.0;
        for (int k = 0; k < 8; k++) begin
            t = base + k * UI + code_at(base + k * UI) * UI / 32.0 + 300.0;
            dword[k] = decide(t, k % 2);
            eword[k] = decide(t + UI / 2.0, 2 + k % 2);
        end
    end

    // REGISTER BUS
    task automatic write_register(input logic [4:0] address, input logic [15:0] value);
        @(negedge word_clk);
        reg_write = 1'b1; reg_address = address; reg_write_data = value;
        @(negedge word_clk);
        reg_write = 1'b0;
    endtask

    task automatic read_register(input logic [4:0] address, output logic [15:0] value);
        @(negedge word_clk);
        reg_address = address;
        @(negedge word_clk);
        value = reg_read_data;
    endtask

    // CODE EXCURSION AFTER READY
    int lowest = 64, highest = -1, ready_words = 0;
    real ready_time = -1.0;
    always @(posedge word_clk) if (ready) begin
        if (ready_time < 0.0) ready_time = $realtime;
        ready_words++;
        if (ready_words > 200 && scan_points == 0) begin
            if (binary(pi_gray) < lowest) lowest = binary(pi_gray);
            if (binary(pi_gray) > highest) highest = binary(pi_gray);
        end
    end

    // STATE TRACE
    always @(state) $display("state %0d at %0.2f us", state, $realtime / 1.0e6);

    // RUN
    logic [15:0] value;
    initial begin
        void'($value$plusargs("ppm=%f", ppm));
        void'($value$plusargs("chain_offset=%f", chain_offset));
        void'($value$plusargs("jitter=%f", jitter_rms));
        void'($value$plusargs("data_start_us=%f", data_start_us));
        void'($value$plusargs("run_us=%f", run_us));
        void'($value$plusargs("scan=%d", scan_points));
        void'($value$plusargs("seed=%d", seed));
        if ($value$plusargs("offset_d1=%f", offset_d1)) slicer_offset[1] = offset_d1;
        noise_seed  = seed;
        jitter_seed = seed + 1000;

        // rst_n falls with an event, so the asynchronous clears act in simulation
        #1000 rst_n = 1'b0;
        #9000 rst_n = 1'b1;
        #(run_us * 1.0e6);

        read_register(5'h01, value);
        $display("state = %0d", value[2:0]);
        $display("ready = %0d", value[3]);
        $display("cal_fail = %0d", value[4]);
        $display("lock = %0d", value[5]);
        $display("prbs_sync = %0d", value[6]);
        $display("error_code = %0d", value[15:12]);
        $display("ready_us = %0.2f", ready_time / 1.0e6);
        $display("dac = %0d", int'(signed_code(offset_dac, 6)));
        $display("trims = %0d %0d %0d %0d", int'(signed_code({1'b0, trim_d0}, 5)), int'(signed_code({1'b0, trim_d1}, 5)),
                 int'(signed_code({1'b0, trim_e0}, 5)), int'(signed_code({1'b0, trim_e1}, 5)));
        for (int slicer = 0; slicer < 4; slicer++) begin
            real trim;
            case (slicer)
                0: trim = signed_code({1'b0, trim_d0}, 5);
                1: trim = signed_code({1'b0, trim_d1}, 5);
                2: trim = signed_code({1'b0, trim_e0}, 5);
                default: trim = signed_code({1'b0, trim_e1}, 5);
            endcase
            $display("residual_mv_%0d = %0.1f", slicer, 1000.0 * (chain_offset + dac_step * signed_code(offset_dac, 6)
                     + slicer_offset[slicer] + trim_step * trim));
        end
        read_register(5'h06, value);
        $display("frequency = %0d", $signed(value));
        read_register(5'h07, value);
        $display("prbs_errors = %0d", value);
        read_register(5'h08, value);
        $display("prbs_words = %0d", value);
        $display("code_range = %0d %0d", lowest, highest);

        // MARGIN SCAN
        for (int point = 0; point < scan_points; point++) begin
            int offset;
            offset = point - scan_points / 2;
            write_register(5'h0f, 16'(offset) & 16'h3f);
            write_register(5'h00, 16'h0005);
            do read_register(5'h01, value); while (!value[8]);
            read_register(5'h09, value);
            $display("scan %0d %0d", offset, value);
        end
        $finish;
    end

endmodule
