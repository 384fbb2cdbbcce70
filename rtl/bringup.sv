// Bring-up sequencer: termination search, then swing search, then data. It starts after reset
// and again on a start request. Data is enabled only while both loops hold a code, and emphasis
// is forced to 0 while the termination has none or a failed swing search left none, because
// mid-scale termination at the fast cold corner overstresses the output cells on emphasised edges.
module bringup (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start_request,
    input  logic       background_enable,
    input  logic       term_done,
    input  logic       term_valid,
    input  logic       swing_done,
    input  logic       swing_valid,
    input  logic       swing_fault,
    input  logic [2:0] emphasis,
    output logic       term_start,
    output logic       swing_start,
    output logic       swing_halt,
    output logic       background,
    output logic       data_en,
    output logic [2:0] emph_code,
    output logic [1:0] stage
);

    typedef enum logic [1:0] {
        TERM_SEARCH  = 2'd0,
        SWING_SEARCH = 2'd1,
        RUNNING      = 2'd2
    } stage_t;

    stage_t state;
    logic   launched;

    assign stage      = state;
    assign background = (state == RUNNING) && background_enable;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= TERM_SEARCH;
            launched    <= 1'b0;
            term_start  <= 1'b0;
            swing_start <= 1'b0;
            swing_halt  <= 1'b0;
        end else begin
            term_start  <= 1'b0;
            swing_start <= 1'b0;
            swing_halt  <= 1'b0;

            if (start_request) begin
                state      <= TERM_SEARCH;
                launched   <= 1'b1;
                term_start <= 1'b1;
                swing_halt <= 1'b1;
            end else begin
                case (state)
                    TERM_SEARCH: begin
                        if (!launched) begin
                            launched   <= 1'b1;
                            term_start <= 1'b1;
                        end else if (term_done) begin
                            state       <= SWING_SEARCH;
                            swing_start <= 1'b1;
                        end
                    end
                    SWING_SEARCH: begin
                        if (swing_done)
                            state <= RUNNING;
                    end
                    default: ;
                endcase
            end
        end
    end

    // outputs to the driver
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data_en   <= 1'b0;
            emph_code <= '0;
        end else begin
            data_en   <= (state == RUNNING) && term_valid && swing_valid;
            emph_code <= (!term_valid || (swing_fault && !swing_valid)) ? 3'd0 : emphasis;
        end
    end

endmodule
