// Register block on the 250 MHz clock. Reads return the addressed register one cycle later.
module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_wr,
    output logic [15:0] reg_rdata,

    // status
    input  logic [1:0]  stage,
    input  logic        data_en,
    input  logic        term_valid,
    input  logic        swing_valid,
    input  logic        term_searching,
    input  logic        swing_searching,
    input  logic        term_fault,
    input  logic        swing_fault,
    input  logic [5:0]  term_code,
    input  logic [5:0]  mod_code,
    input  logic [2:0]  emph_code,
    input  logic [5:0]  term_trip_straight,
    input  logic [5:0]  term_trip_swapped,
    input  logic        term_found_straight,
    input  logic        term_found_swapped,
    input  logic [5:0]  swing_trip_straight,
    input  logic [5:0]  swing_trip_swapped,
    input  logic        swing_found_straight,
    input  logic        swing_found_swapped,
    input  logic [15:0] prbs_errors,

    // control
    output logic        start_request,
    output logic        background_enable,
    output logic        prbs_generate,
    output logic        prbs_check,
    output logic        clear_term_fault,
    output logic        clear_swing_fault,
    output logic        clear_prbs_errors,
    output logic [2:0]  emphasis,
    output logic [5:0]  threshold,
    output logic [7:0]  timeout_pairs
);

    localparam logic [3:0] CONTROL     = 4'h0;
    localparam logic [3:0] STATUS      = 4'h1;
    localparam logic [3:0] FAULT       = 4'h2;
    localparam logic [3:0] LIVE        = 4'h3;
    localparam logic [3:0] TERM_TRIPS  = 4'h4;
    localparam logic [3:0] SWING_TRIPS = 4'h5;
    localparam logic [3:0] EMPHASIS    = 4'h6;
    localparam logic [3:0] THRESHOLD   = 4'h7;
    localparam logic [3:0] TIMEOUT     = 4'h8;
    localparam logic [3:0] PRBS_ERRORS = 4'h9;

    logic write_control;
    logic write_fault;

    assign write_control = reg_wr && reg_addr == CONTROL;
    assign write_fault   = reg_wr && reg_addr == FAULT;

    // strobes
    assign start_request     = write_control && reg_wdata[0];
    assign clear_term_fault  = write_fault && reg_wdata[0];
    assign clear_swing_fault = write_fault && reg_wdata[1];
    assign clear_prbs_errors = reg_wr && reg_addr == PRBS_ERRORS;

    // writable registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            background_enable <= 1'b1;
            prbs_generate     <= 1'b0;
            prbs_check        <= 1'b0;
            emphasis          <= 3'd7;
            threshold         <= 6'd30;
            timeout_pairs     <= 8'd64;
        end else if (reg_wr) begin
            case (reg_addr)
                CONTROL: begin
                    background_enable <= reg_wdata[1];
                    prbs_generate     <= reg_wdata[2];
                    prbs_check        <= reg_wdata[3];
                end
                EMPHASIS:  emphasis      <= reg_wdata[2:0];
                THRESHOLD: threshold     <= reg_wdata[5:0];
                TIMEOUT:   timeout_pairs <= reg_wdata[7:0];
                default: ;
            endcase
        end
    end

    // read port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CONTROL:     reg_rdata <= {12'd0, prbs_check, prbs_generate, background_enable, 1'b0};
                STATUS:      reg_rdata <= {9'd0, swing_searching, term_searching, swing_valid, term_valid, data_en, stage};
                FAULT:       reg_rdata <= {14'd0, swing_fault, term_fault};
                LIVE:        reg_rdata <= {1'b0, emph_code, mod_code, term_code};
                TERM_TRIPS:  reg_rdata <= {1'b0, term_found_swapped, term_trip_swapped,
                                           1'b0, term_found_straight, term_trip_straight};
                SWING_TRIPS: reg_rdata <= {1'b0, swing_found_swapped, swing_trip_swapped,
                                           1'b0, swing_found_straight, swing_trip_straight};
                EMPHASIS:    reg_rdata <= {13'd0, emphasis};
                THRESHOLD:   reg_rdata <= {10'd0, threshold};
                TIMEOUT:     reg_rdata <= {8'd0, timeout_pairs};
                PRBS_ERRORS: reg_rdata <= prbs_errors;
                default:     reg_rdata <= '0;
            endcase
        end
    end

endmodule
