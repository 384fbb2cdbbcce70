// Comparator clock and swap. cmp_clk is the 250 MHz clock divided by 16, high for phases 0 to 7.
// The decisions are registered at the edge that starts the last high cycle (capture), because a
// comparator's outputs may reset as soon as cmp_clk falls. The trackers step, and the trial codes
// and cmp_swap change, on the edge that takes cmp_clk low (step), which leaves the replicas the
// whole low half (32 ns) to settle.
module comparator_clock (
    input  logic clk,
    input  logic rst_n,
    output logic cmp_clk,
    output logic cmp_swap,
    output logic capture,
    output logic step
);

    logic [3:0] phase;
    logic [3:0] next_phase;

    assign next_phase = phase + 4'd1;
    assign capture    = (phase == 4'd6);
    assign step       = (phase == 4'd7);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase    <= '0;
            cmp_clk  <= 1'b0;
            cmp_swap <= 1'b0;
        end else begin
            phase   <= next_phase;
            cmp_clk <= ~next_phase[3];
            if (step)
                cmp_swap <= ~cmp_swap;
        end
    end

endmodule
