// One calibration loop (termination or swing): two trackers fed by straight and swapped decisions,
// and the live code taken from the mean of their trip codes. A search, started by bring-up,
// restarts both trackers at 32 on the next cmp_clk fall and ends when both have found a trip code,
// or fails on the time-out or on a railed tracker. In the background the trackers keep running
// and every 16 decision pairs the live code moves one step toward the mean. A fault freezes the
// loop with the last code that a tracker found until clear_fault.
module cal_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       step,
    input  logic       swap,
    input  logic       decision,
    input  logic       start,
    input  logic       halt,
    input  logic       background,
    input  logic       clear_fault,
    input  logic [7:0] timeout_pairs,
    output logic [5:0] trial,
    output logic [5:0] live,
    output logic       valid,
    output logic       fault,
    output logic       searching,
    output logic       done,
    output logic [5:0] trip_straight,
    output logic [5:0] trip_swapped,
    output logic       found_straight,
    output logic       found_swapped
);

    localparam logic [5:0] LIVE_RESET = 6'd32;

    logic       pending;
    logic       running;
    logic       restart;
    logic       advance;
    logic       up;
    logic       checking;
    logic       pair_seen;
    logic [7:0] pairs;
    logic [3:0] background_pairs;
    logic       background_due;
    logic [5:0] code_straight;
    logic [5:0] code_swapped;
    logic       railed_straight;
    logic       railed_swapped;
    logic [6:0] trip_sum;
    logic [5:0] mean;

    assign running = searching || (background && !fault);
    assign restart = step && pending;
    assign advance = step && running && !pending;
    assign up      = decision ^ swap;
    assign trial   = swap ? code_swapped : code_straight;

    assign trip_sum = {1'b0, trip_straight} + {1'b0, trip_swapped} + 7'd1;
    assign mean     = trip_sum[6:1];

    // trackers
    tracker u_straight (
        .clk, .rst_n, .restart,
        .clear_railed (clear_fault),
        .enable       (advance && !swap),
        .up,
        .code         (code_straight),
        .trip         (trip_straight),
        .found        (found_straight),
        .railed       (railed_straight)
    );

    tracker u_swapped (
        .clk, .rst_n, .restart,
        .clear_railed (clear_fault),
        .enable       (advance && swap),
        .up,
        .code         (code_swapped),
        .trip         (trip_swapped),
        .found        (found_swapped),
        .railed       (railed_swapped)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pending          <= 1'b0;
            searching        <= 1'b0;
            checking         <= 1'b0;
            pair_seen        <= 1'b0;
            pairs            <= '0;
            background_pairs <= '0;
            background_due   <= 1'b0;
            live             <= LIVE_RESET;
            valid            <= 1'b0;
            fault            <= 1'b0;
            done             <= 1'b0;
        end else begin
            done     <= 1'b0;
            checking <= advance;
            if (advance)
                pair_seen <= swap;

            // search requests
            if (halt) begin
                pending   <= 1'b0;
                searching <= 1'b0;
                valid     <= 1'b0;
                fault     <= 1'b0;
            end else if (start) begin
                pending   <= 1'b1;
                searching <= 1'b0;
                valid     <= 1'b0;
                fault     <= 1'b0;
            end else if (restart) begin
                pending          <= 1'b0;
                searching        <= 1'b1;
                pairs            <= '0;
                background_pairs <= '0;
            end

            // pair counts
            if (advance && swap) begin
                if (pairs != 8'hff)
                    pairs <= pairs + 8'd1;
                background_pairs <= background_pairs + 4'd1;
                background_due   <= (background_pairs == 4'd15);
            end

            if (clear_fault && !start && !halt)
                fault <= 1'b0;

            // the cycle after each tracker step
            if (checking && !start && !halt && !pending) begin
                if (searching) begin
                    if (railed_straight || railed_swapped || (!(found_straight && found_swapped) &&
                                                             pair_seen && pairs >= timeout_pairs)) begin
                        searching <= 1'b0;
                        fault     <= 1'b1;
                        done      <= 1'b1;
                        if (found_straight) begin
                            live  <= trip_straight;
                            valid <= 1'b1;
                        end else if (found_swapped) begin
                            live  <= trip_swapped;
                            valid <= 1'b1;
                        end
                    end else if (found_straight && found_swapped) begin
                        searching <= 1'b0;
                        done      <= 1'b1;
                        live      <= mean;
                        valid     <= 1'b1;
                    end
                end else if (background && !fault) begin
                    if (railed_straight || railed_swapped) begin
                        fault <= 1'b1;
                    end else if (pair_seen && background_due && found_straight && found_swapped) begin
                        if (!valid) begin
                            live  <= mean;
                            valid <= 1'b1;
                        end else if (live < mean) begin
                            live <= live + 6'd1;
                        end else if (live > mean) begin
                            live <= live - 6'd1;
                        end
                    end
                end
            end
        end
    end

endmodule
