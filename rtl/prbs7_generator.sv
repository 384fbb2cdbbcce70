// PRBS7 (x^7 + x^6 + 1), 64 bits a clock in line order
module prbs7_generator (
    input  logic        clk,
    input  logic        rst_n,
    output logic [63:0] group
);

    logic [6:0]  state;
    logic [63:0] upcoming;

    function automatic logic [63:0] next_group(input logic [6:0] last);
        logic [70:0] run;
        run[6:0] = last;
        for (int i = 7; i < 71; i++)
            run[i] = run[i - 6] ^ run[i - 7];
        return run[70:7];
    endfunction

    assign upcoming = next_group(state);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 7'h7f;
            group <= '0;
        end else begin
            group <= upcoming;
            state <= upcoming[63:57];
        end
    end

endmodule
