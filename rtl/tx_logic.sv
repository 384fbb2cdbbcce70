// Logic of the transmit slice: gearbox, PRBS7 generator and checker, registers, and the
// termination and swing calibration with its comparator clocking, bring-up and background loop.
module tx_logic (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         word_clk,
    input  logic [127:0] data,

    // register port
    input  logic [3:0]   reg_addr,
    input  logic [15:0]  reg_wdata,
    input  logic         reg_wr,
    output logic [15:0]  reg_rdata,

    // to the 4:1 stages
    output logic [63:0]  lines,

    // to and from the analog side
    output logic [5:0]   term_code,
    output logic [5:0]   mod_code,
    output logic [2:0]   emph_code,
    output logic [6:0]   emph_on,
    output logic         data_en,
    output logic [5:0]   term_trial,
    output logic [5:0]   mod_trial,
    output logic [5:0]   thr_code,
    output logic         cmp_clk,
    output logic         cmp_swap,
    input  logic         term_dec,
    input  logic         swing_dec
);

    logic        rst_sync_n;
    logic        word_rst_n;
    logic        capture;
    logic        step;
    logic        term_dec_q;
    logic        swing_dec_q;

    logic        start_request;
    logic        background_enable;
    logic        prbs_generate;
    logic        prbs_check;
    logic        clear_term_fault;
    logic        clear_swing_fault;
    logic        clear_prbs_errors;
    logic [2:0]  emphasis;
    logic [7:0]  timeout_pairs;
    logic [1:0]  stage;
    logic        background;

    logic        term_start;
    logic        term_valid;
    logic        term_fault;
    logic        term_searching;
    logic        term_done;
    logic [5:0]  term_trip_straight;
    logic [5:0]  term_trip_swapped;
    logic        term_found_straight;
    logic        term_found_swapped;

    logic        swing_start;
    logic        swing_halt;
    logic        swing_valid;
    logic        swing_fault;
    logic        swing_searching;
    logic        swing_done;
    logic [5:0]  swing_trip_straight;
    logic [5:0]  swing_trip_swapped;
    logic        swing_found_straight;
    logic        swing_found_swapped;

    logic [63:0] prbs_group;
    logic [63:0] core_group;
    logic [15:0] prbs_errors;

    // resets
    reset_sync u_reset (.clk, .rst_n, .rst_sync_n);
    reset_sync u_word_reset (.clk(word_clk), .rst_n, .rst_sync_n(word_rst_n));

    // data path
    prbs7_generator u_generator (.clk, .rst_n(rst_sync_n), .group(prbs_group));

    gearbox u_gearbox (
        .clk, .rst_n(rst_sync_n), .word_clk, .word_rst_n, .data, .data_en,
        .prbs_enable (prbs_generate),
        .prbs_group, .core_group, .lines
    );

    prbs7_checker u_checker (
        .clk, .rst_n(rst_sync_n),
        .enable (prbs_check),
        .clear  (clear_prbs_errors),
        .group  (core_group),
        .errors (prbs_errors)
    );

    // comparators
    comparator_clock u_comparator_clock (.clk, .rst_n(rst_sync_n), .cmp_clk, .cmp_swap, .capture, .step);

    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            term_dec_q  <= 1'b0;
            swing_dec_q <= 1'b0;
        end else if (capture) begin
            term_dec_q  <= term_dec;
            swing_dec_q <= swing_dec;
        end
    end

    // loops
    cal_loop u_term (
        .clk, .rst_n(rst_sync_n), .step,
        .swap          (cmp_swap),
        .decision      (term_dec_q),
        .start         (term_start),
        .halt          (1'b0),
        .background,
        .clear_fault   (clear_term_fault),
        .timeout_pairs,
        .trial         (term_trial),
        .live          (term_code),
        .valid         (term_valid),
        .fault         (term_fault),
        .searching     (term_searching),
        .done          (term_done),
        .trip_straight (term_trip_straight),
        .trip_swapped  (term_trip_swapped),
        .found_straight(term_found_straight),
        .found_swapped (term_found_swapped)
    );

    cal_loop u_swing (
        .clk, .rst_n(rst_sync_n), .step,
        .swap          (cmp_swap),
        .decision      (swing_dec_q),
        .start         (swing_start),
        .halt          (swing_halt),
        .background,
        .clear_fault   (clear_swing_fault),
        .timeout_pairs,
        .trial         (mod_trial),
        .live          (mod_code),
        .valid         (swing_valid),
        .fault         (swing_fault),
        .searching     (swing_searching),
        .done          (swing_done),
        .trip_straight (swing_trip_straight),
        .trip_swapped  (swing_trip_swapped),
        .found_straight(swing_found_straight),
        .found_swapped (swing_found_swapped)
    );

    bringup u_bringup (
        .clk, .rst_n(rst_sync_n), .start_request, .background_enable,
        .term_done, .term_valid, .swing_done, .swing_valid, .swing_fault,
        .emphasis, .term_start, .swing_start, .swing_halt, .background,
        .data_en, .emph_code, .stage
    );

    // emphasis slices, thermometer
    for (genvar slice = 0; slice < 7; slice++) begin : g_emphasis
        assign emph_on[slice] = emph_code > 3'(slice);
    end

    // registers
    registers u_registers (
        .clk, .rst_n(rst_sync_n), .reg_addr, .reg_wdata, .reg_wr, .reg_rdata,
        .stage, .data_en, .term_valid, .swing_valid, .term_searching, .swing_searching, .term_fault, .swing_fault,
        .term_code, .mod_code, .emph_code,
        .term_trip_straight, .term_trip_swapped, .term_found_straight, .term_found_swapped,
        .swing_trip_straight, .swing_trip_swapped, .swing_found_straight, .swing_found_swapped,
        .prbs_errors, .start_request, .background_enable, .prbs_generate, .prbs_check,
        .clear_term_fault, .clear_swing_fault, .clear_prbs_errors,
        .emphasis, .threshold(thr_code), .timeout_pairs
    );

endmodule
