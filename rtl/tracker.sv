// One tracker: a code that moves a step on each of its decisions, saturating at 0 and 63. Its
// trip code is where the decisions last turned, taken as the higher code of the pair (the first
// code that says down). railed is set when the tracker sits at 0 and is told down or at 63 and is
// told up, and stays set until restart or clear_railed.
module tracker (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       restart,
    input  logic       clear_railed,
    input  logic       enable,
    input  logic       up,
    output logic [5:0] code,
    output logic [5:0] trip,
    output logic       found,
    output logic       railed
);

    localparam logic [5:0] START = 6'd32;

    logic last_up;
    logic has_last;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= START;
            trip     <= START;
            found    <= 1'b0;
            railed   <= 1'b0;
            last_up  <= 1'b0;
            has_last <= 1'b0;
        end else if (restart) begin
            code     <= START;
            found    <= 1'b0;
            railed   <= 1'b0;
            has_last <= 1'b0;
        end else begin
            if (clear_railed)
                railed <= 1'b0;

            if (enable) begin
                last_up  <= up;
                has_last <= 1'b1;

                // move or saturate
                if (up && code == 6'd63)
                    railed <= 1'b1;
                else if (!up && code == 6'd0)
                    railed <= 1'b1;
                else
                    code <= up ? code + 6'd1 : code - 6'd1;

                // turn of direction
                if (has_last && last_up != up && !(up && code == 6'd63)) begin
                    trip  <= up ? code + 6'd1 : code;
                    found <= 1'b1;
                end
            end
        end
    end

endmodule
