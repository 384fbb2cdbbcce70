// Reset test: unknown inputs and stopped clocks in reset, random inputs after the release
`timescale 1ns / 1ps

module reset_tb;

    logic         clk;
    logic         rst_n;
    logic         word_clk;
    logic [127:0] data;
    logic [3:0]   reg_addr;
    logic [15:0]  reg_wdata;
    logic         reg_wr;
    logic         term_dec;
    logic         swing_dec;

    logic [15:0]  reg_rdata;
    logic [63:0]  lines;
    logic [5:0]   term_code;
    logic [5:0]   mod_code;
    logic [2:0]   emph_code;
    logic [6:0]   emph_on;
    logic         data_en;
    logic [5:0]   term_trial;
    logic [5:0]   mod_trial;
    logic [5:0]   thr_code;
    logic         cmp_clk;
    logic         cmp_swap;

    localparam int WIDTH = 16 + 64 + 6 + 6 + 3 + 7 + 1 + 6 + 6 + 6 + 1 + 1;

    logic [WIDTH-1:0] outputs;
    logic [WIDTH-1:0] ever_unknown;
    logic             clocks_run;
    int               checks;
    int               unknown_bits;

    tx_logic dut (.*);

    assign outputs = {reg_rdata, lines, term_code, mod_code, emph_code, emph_on, data_en,
                      term_trial, mod_trial, thr_code, cmp_clk, cmp_swap};

    // divider clocks, stopped until clocks_run
    always #2 if (clocks_run) clk = ~clk;
    always @(posedge clk) if (clocks_run) word_clk <= ~word_clk;

    task automatic randomize_inputs();
        data      = {$urandom, $urandom, $urandom, $urandom};
        reg_addr  = 4'($urandom);
        reg_wdata = 16'($urandom);
        reg_wr    = 1'($urandom);
        term_dec  = 1'($urandom);
        swing_dec = 1'($urandom);
    endtask

    task automatic check_outputs();
        for (int i = 0; i < WIDTH; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                ever_unknown[i] = 1'b1;
        checks++;
    endtask

    initial begin
        int seed;
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        void'($urandom(seed));
        ever_unknown = '0;
        checks       = 0;

        // every input unknown and the clocks stopped
        clocks_run = 1'b0;
        clk        = 1'bx;
        word_clk   = 1'bx;
        data       = 'x;
        reg_addr   = 'x;
        reg_wdata  = 'x;
        reg_wr     = 1'bx;
        term_dec   = 1'bx;
        swing_dec  = 1'bx;
        rst_n      = 1'bx;
        #10 rst_n = 1'b0;
        #10 check_outputs();

        // clocks start while reset is held
        clk        = 1'b0;
        word_clk   = 1'b0;
        clocks_run = 1'b1;
        repeat (20) begin
            @(negedge clk) randomize_inputs();
            check_outputs();
        end

        // release between clock edges, then random inputs
        #1 rst_n = 1'b1;
        repeat (400) begin
            @(negedge clk) randomize_inputs();
            check_outputs();
        end

        unknown_bits = $countones(ever_unknown);
        $display("reset_checks = %0d", checks);
        $display("reset_output_bits = %0d", WIDTH);
        $display("reset_unknowns = %0d", unknown_bits);
        $finish;
    end

endmodule
