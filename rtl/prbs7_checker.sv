// The checker tests every bit of the core's stream against the PRBS7 recurrence
// b[n] = b[n-6] ^ b[n-7], carrying the last seven bits from one group to the next, so it locks
// to any phase of the sequence. A single flipped bit breaks the recurrence at n, n+6 and n+7 and
// counts three times. The broken bits and their sum are registered in turn to keep the 64-bit
// count out of one cycle, and the count saturates until a clear pulse zeroes it.
module prbs7_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic [63:0] group,
    output logic [15:0] errors
);

    logic [6:0]  last;
    logic [63:0] broken;
    logic [70:0] run;
    logic [6:0]  broken_sum;
    logic [6:0]  broken_count;
    logic [16:0] total;

    assign run = {group, last};

    always_comb begin
        broken_sum = '0;
        for (int i = 0; i < 64; i++)
            broken_sum = broken_sum + 7'(broken[i]);
    end

    assign total = {1'b0, errors} + 17'(broken_count);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last         <= '0;
            broken       <= '0;
            broken_count <= '0;
            errors       <= '0;
        end else begin
            last         <= group[63:57];
            broken_count <= broken_sum;

            // bits that break the recurrence
            for (int i = 0; i < 64; i++)
                broken[i] <= enable & (run[i + 7] ^ run[i + 1] ^ run[i]);

            if (clear)
                errors <= '0;
            else if (total[16])
                errors <= '1;
            else
                errors <= total[15:0];
        end
    end

endmodule
