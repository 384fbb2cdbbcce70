// The gearbox registers the core's 128-bit word on word_clk and sends it on the 250 MHz clock as
// two 64-bit groups, data[63:0] first. Inside a group, bit 16 j + slot(s) goes to input dj of
// the 4:1 stage of stream s, which is lines[4 s + j], so the word leaves the final mux in the
// order data[0], data[1], and so on. word_clk is the divider's own 125 MHz, and a toggle flop
// in its domain tells the 250 MHz side which half of the word is due.
module gearbox
    import bit_order_pkg::*;
(
    input  logic         clk,
    input  logic         rst_n,
    input  logic         word_clk,
    input  logic         word_rst_n,
    input  logic [127:0] data,
    input  logic         data_en,
    input  logic         prbs_enable,
    input  logic [63:0]  prbs_group,
    output logic [63:0]  core_group,
    output logic [63:0]  lines
);

    logic [127:0] word;
    logic         word_toggle;
    logic         toggle_seen;
    logic [63:0]  group;
    logic [63:0]  mapped;

    // word_clk domain
    always_ff @(posedge word_clk or negedge word_rst_n) begin
        if (!word_rst_n) begin
            word        <= '0;
            word_toggle <= 1'b0;
        end else begin
            word        <= data;
            word_toggle <= ~word_toggle;
        end
    end

    // half due on this clk edge
    assign core_group = (word_toggle != toggle_seen) ? word[63:0] : word[127:64];
    assign group      = prbs_enable ? prbs_group : core_group;

    // bit-order table
    for (genvar stream = 0; stream < 16; stream++) begin : g_stream
        for (genvar input_index = 0; input_index < 4; input_index++) begin : g_input
            assign mapped[4 * stream + input_index] =
                group[16 * input_index + SLOT_OF_STREAM[4 * stream +: 4]];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle_seen <= 1'b0;
            lines       <= '0;
        end else begin
            toggle_seen <= word_toggle;
            lines       <= data_en ? mapped : '0;
        end
    end

endmodule
