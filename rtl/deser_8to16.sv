// Captures the slice's 8-bit words on clk_div4 and delivers 16-bit words on word_clk.
module deser_8to16 (
    input  logic        clk_div4,
    input  logic        rst_n,          // asynchronous, released in the clk_div4 synchroniser
    input  logic        word_rst_n,     // word_clk domain reset
    input  logic [7:0]  dword,
    input  logic [7:0]  eword,
    output logic        word_clk,
    output logic [15:0] data,
    output logic [15:0] edges,
    output logic [15:0] next_data,      // the next word, for the half period before word_clk rises
    output logic [15:0] next_edges
);

    // CLK_DIV4 RESET SYNCHRONISER
    logic [1:0] capture_rst_sync;
    logic       capture_rst_n;

    always_ff @(posedge clk_div4 or negedge rst_n)
        if (!rst_n) capture_rst_sync <= 2'b00;
        else        capture_rst_sync <= {capture_rst_sync[0], 1'b1};

    assign capture_rst_n = capture_rst_sync[1];

    // WORD CLOCK
    always_ff @(posedge clk_div4 or negedge capture_rst_n)
        if (!capture_rst_n) word_clk <= 1'b0;
        else                word_clk <= ~word_clk;

    // CAPTURE
    // The first half is taken on the edge where word_clk rises and the pair is
    // moved on the edge where it falls, so the holding register is stable for
    // 5 ns either side of the next word_clk rising edge.
    logic [7:0]  first_data, first_edges;
    logic [15:0] held_data, held_edges;

    always_ff @(posedge clk_div4 or negedge capture_rst_n)
        if (!capture_rst_n) begin
            first_data  <= '0;
            first_edges <= '0;
            held_data   <= '0;
            held_edges  <= '0;
        end else if (!word_clk) begin
            first_data  <= dword;
            first_edges <= eword;
        end else begin
            held_data   <= {dword, first_data};
            held_edges  <= {eword, first_edges};
        end

    assign next_data  = held_data;
    assign next_edges = held_edges;

    // WORD REGISTER
    always_ff @(posedge word_clk or negedge word_rst_n)
        if (!word_rst_n) begin
            data  <= '0;
            edges <= '0;
        end else begin
            data  <= held_data;
            edges <= held_edges;
        end

endmodule
