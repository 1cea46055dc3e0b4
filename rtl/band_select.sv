// ==============================================================================
// band_select.sv  --  start-up trim code search and lock check
// ==============================================================================

`timescale 1ns / 1ps

module band_select (
    input  logic       clock,
    input  logic       reset_n,
    input  logic       divided,
    input  logic [9:0] centre_count,
    input  logic [9:0] input_count,
    output logic [2:0] code,
    output logic       mute,
    output logic       locked,
    output logic       done
);

    localparam logic [2:0]  FIRST_CODE  = 3'd4;
    localparam logic [2:0]  LAST_CODE   = 3'd7;
    localparam logic [11:0] WINDOW_LAST = 12'hfff;
    localparam logic [15:0] SUM_LAST    = 16'hffff;
    localparam logic [15:0] FILL_LAST   = 16'd2;

    typedef enum logic [3:0] {
        FILL,
        COUNT,
        RECORD,
        PICK,
        DECIDE,
        SETTLE,
        ACCUMULATE,
        CHECK,
        FINISHED
    } state_type;

    // --------------------------------------------------------------------------
    // Reset release
    // --------------------------------------------------------------------------
    // reset_n is asserted asynchronously and released on a clock edge, so
    // that every register leaves reset in the same cycle.

    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clock or negedge reset_n)
        if (!reset_n) reset_sync <= 2'b00;
        else          reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // --------------------------------------------------------------------------
    // Divided input
    // --------------------------------------------------------------------------

    logic divided_meta;
    logic divided_sync;
    logic divided_last;
    logic rising;

    always_ff @(posedge clock or negedge run_n)
        if (!run_n) begin
            divided_meta <= 1'b0;
            divided_sync <= 1'b0;
            divided_last <= 1'b0;
        end else begin
            divided_meta <= divided;
            divided_sync <= divided_meta;
            divided_last <= divided_sync;
        end

    assign rising = divided_sync & ~divided_last;

    // --------------------------------------------------------------------------
    // Registers
    // --------------------------------------------------------------------------

    state_type   state;
    logic [15:0] timer;
    logic [15:0] edges;
    logic        searching;
    logic [1:0]  bit_index;
    logic [2:0]  result;
    logic [7:0]  measured;
    logic        best_valid;
    logic [2:0]  best_code;
    logic [11:0] best_distance;
    logic [11:0] count_first;
    logic [11:0] count_second;
    logic [11:0] count_before_last;
    logic [11:0] count_last;

    // --------------------------------------------------------------------------
    // Window count against the target
    // --------------------------------------------------------------------------

    logic [11:0] centre;
    logic [11:0] window;
    logic [11:0] distance;
    logic        keep;
    logic [2:0]  partial;

    assign centre   = {2'b00, centre_count};
    assign window   = edges[11:0];
    assign keep     = window > centre;
    assign distance = keep ? window - centre : centre - window;
    assign partial  = keep ? code : result;

    // --------------------------------------------------------------------------
    // Next neighbour to count
    // --------------------------------------------------------------------------

    logic       neighbour_found;
    logic [2:0] neighbour;

    always_comb begin
        neighbour_found = 1'b1;
        if (result != 3'd0 && !measured[result - 3'd1])
            neighbour = result - 3'd1;
        else if (!measured[result])
            neighbour = result;
        else if (result != LAST_CODE && !measured[result + 3'd1])
            neighbour = result + 3'd1;
        else begin
            neighbour       = result;
            neighbour_found = 1'b0;
        end
    end

    // --------------------------------------------------------------------------
    // Band edges
    // --------------------------------------------------------------------------
    // Out of range when the nearest code is an end code and the target lies
    // beyond it by more than the step to its inner neighbour.

    logic signed [12:0] beyond;
    logic signed [12:0] step;
    logic               out_of_range;

    always_comb begin
        beyond = '0;
        step   = '0;
        if (best_code == 3'd0) begin
            beyond = $signed({1'b0, centre}) - $signed({1'b0, count_first});
            step   = $signed({1'b0, count_first}) - $signed({1'b0, count_second});
        end else if (best_code == LAST_CODE) begin
            beyond = $signed({1'b0, count_last}) - $signed({1'b0, centre});
            step   = $signed({1'b0, count_before_last}) - $signed({1'b0, count_last});
        end
        out_of_range = beyond > 13'sd0 && beyond > step;
    end

    // --------------------------------------------------------------------------
    // Lock check
    // --------------------------------------------------------------------------

    logic signed [16:0] lock_error;
    logic               lock_match;

    assign lock_error = $signed({1'b0, edges}) - $signed({3'b000, input_count, 4'b0000});
    assign lock_match = lock_error >= -17'sd1 && lock_error <= 17'sd1;

    // --------------------------------------------------------------------------
    // Search sequence
    // --------------------------------------------------------------------------

    always_ff @(posedge clock or negedge run_n)
        if (!run_n) begin
            state             <= FILL;
            timer             <= '0;
            edges             <= '0;
            searching         <= 1'b1;
            bit_index         <= 2'd2;
            result            <= 3'd0;
            measured          <= '0;
            best_valid        <= 1'b0;
            best_code         <= FIRST_CODE;
            best_distance     <= '0;
            count_first       <= '0;
            count_second      <= '0;
            count_before_last <= '0;
            count_last        <= '0;
            code              <= FIRST_CODE;
            mute              <= 1'b1;
            locked            <= 1'b0;
            done              <= 1'b0;
        end else
            case (state)

                // The first window waits three cycles until every synchroniser
                // stage holds a sample of divided, so that it is neither short
                // nor given an edge that its reset value made.
                FILL: begin
                    timer <= timer + 16'd1;
                    if (timer == FILL_LAST) begin
                        timer <= '0;
                        state <= COUNT;
                    end
                end

                // one window of 4096 cycles
                COUNT: begin
                    timer <= timer + 16'd1;
                    edges <= edges + {15'd0, rising};
                    if (timer[11:0] == WINDOW_LAST) state <= RECORD;
                end

                // nearest code so far, then the next trial
                RECORD: begin
                    measured[code] <= 1'b1;
                    case (code)
                        3'd0:             count_first       <= window;
                        3'd1:             count_second      <= window;
                        LAST_CODE - 3'd1: count_before_last <= window;
                        LAST_CODE:        count_last        <= window;
                        default: ;
                    endcase
                    // A tie keeps the code counted first.
                    if (!best_valid || distance < best_distance) begin
                        best_valid    <= 1'b1;
                        best_code     <= code;
                        best_distance <= distance;
                    end
                    timer <= '0;
                    edges <= '0;
                    if (searching) begin
                        result <= partial;
                        if (bit_index == 2'd0) begin
                            searching <= 1'b0;
                            state     <= PICK;
                        end else begin
                            code      <= partial | (3'd1 << (bit_index - 2'd1));
                            bit_index <= bit_index - 2'd1;
                            state     <= COUNT;
                        end
                    end else
                        state <= PICK;
                end

                // result and neighbours not yet counted
                PICK:
                    if (neighbour_found) begin
                        code  <= neighbour;
                        state <= COUNT;
                    end else
                        state <= DECIDE;

                // hold the nearest code and unmute
                DECIDE: begin
                    code <= best_code;
                    mute <= 1'b0;
                    if (out_of_range) begin
                        done  <= 1'b1;
                        state <= FINISHED;
                    end else
                        state <= SETTLE;
                end

                // One window is let pass after unmuting, because the synthesizer's
                // injection switch and the pull into lock are not timed here, and
                // edges counted while still free-running would bias the sum.
                SETTLE: begin
                    timer <= timer + 16'd1;
                    if (timer[11:0] == WINDOW_LAST) begin
                        timer <= '0;
                        edges <= '0;
                        state <= ACCUMULATE;
                    end
                end

                // sixteen windows without restarting the count
                ACCUMULATE: begin
                    timer <= timer + 16'd1;
                    edges <= edges + {15'd0, rising};
                    if (timer == SUM_LAST) state <= CHECK;
                end

                CHECK: begin
                    locked <= lock_match;
                    done   <= 1'b1;
                    state  <= FINISHED;
                end

                default: ;

            endcase

endmodule
