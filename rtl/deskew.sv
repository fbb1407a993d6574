// ----------------------------------------------------------------------------
// deskew.sv   scan edge search and data code of one bit
// ----------------------------------------------------------------------------

module deskew #(
    parameter int SETTLE = 16,      // clk cycles after every code step
    parameter int WINDOW = 128      // scan decisions counted at each code
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic [7:0] scan_word,
    input  logic       scan_valid,
    output logic [5:0] scan_code,
    output logic       recentre,
    output logic       done,
    output logic       failed,
    output logic [5:0] data_code
);

    localparam int WORDS        = (WINDOW + 7) / 8;
    localparam int COUNT_WIDTH  = $clog2(8 * WORDS + 1);
    localparam int SETTLE_WIDTH = $clog2(SETTLE + 1);
    localparam int WORD_WIDTH   = $clog2(WORDS + 1);
    localparam int REACH        = 31;

    localparam logic [4:0] IDLE         = 5'd0;
    localparam logic [4:0] WALK         = 5'd1;
    localparam logic [4:0] WALK_SETTLE  = 5'd2;
    localparam logic [4:0] RECENTRE     = 5'd3;
    localparam logic [4:0] RESTART      = 5'd4;
    localparam logic [4:0] SEED         = 5'd5;
    localparam logic [4:0] SETTLING     = 5'd6;
    localparam logic [4:0] COUNTING     = 5'd7;
    localparam logic [4:0] READING      = 5'd8;
    localparam logic [4:0] LOCK_CHECK   = 5'd9;
    localparam logic [4:0] STEP_CHECK   = 5'd10;
    localparam logic [4:0] BEYOND_CHECK = 5'd11;
    localparam logic [4:0] SIDE_DONE    = 5'd12;
    localparam logic [4:0] RIGHT_START  = 5'd13;
    localparam logic [4:0] EYE_DONE     = 5'd14;
    localparam logic [4:0] FINISH       = 5'd15;
    localparam logic [4:0] COMPLETE     = 5'd16;
    localparam logic [4:0] FAIL         = 5'd17;

    logic [4:0]              state;
    logic [4:0]              after_walk;
    logic [4:0]              after_count;
    logic [5:0]              target;
    logic [5:0]              lock;
    logic [5:0]              opposite;
    logic                    second_eye;
    logic                    right_side;
    logic [4:0]              distance;
    logic [2:0]              candidate;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [WORD_WIDTH-1:0]   word_count;
    logic                    zero_word;
    logic [COUNT_WIDTH-1:0]  measured;
    logic [COUNT_WIDTH-1:0]  first_errors;
    logic signed [7:0]       edge_offset;
    logic                    edge_open;
    logic signed [7:0]       left_offset;
    logic                    left_open;
    logic [8:0]              first_centre;

    logic                    restart;
    logic                    clear;
    logic                    seeded;
    logic                    locked;
    logic [15:0]             errors;
    logic [5:0]              towards;
    logic [5:0]              next_candidate;
    logic [5:0]              stepped;
    logic [5:0]              outward;
    logic signed [7:0]       half_offset;
    logic signed [7:0]       fitted_offset;
    logic [8:0]              centre;
    logic [5:0]              centre_opposite;
    logic [5:0]              mean_code;
    logic [COUNT_WIDTH+3:0]  eight_first;
    logic [COUNT_WIDTH+3:0]  rise;
    logic [2:0]              quarters;
    logic [8:0]              centre_difference;
    logic [9:0]              mean_sixteenths;

    // ========================================================================
    // Checker
    // ========================================================================

    prbs_checker #(.WIDTH(8)) scan_checker (
        .clk     (clk),
        .reset_n (reset_n),
        .order31 (1'b0),
        .restart (restart),
        .word    (scan_word),
        .valid   (scan_valid),
        .clear   (clear),
        .seeded  (seeded),
        .locked  (locked),
        .errors  (errors)
    );

    assign recentre = state == RECENTRE && settle_count == '0;
    assign restart  = state == RESTART;
    assign clear    = state == COUNTING && word_count == '0;

    // ========================================================================
    // Code steps
    // ========================================================================

    // Up for 1 to 32 codes ahead, down otherwise
    assign towards = target - scan_code;
    assign stepped = (towards <= 6'd32) ? scan_code + 6'd1 : scan_code - 6'd1;

    // Next code out from the lock on this side
    assign outward = right_side ? scan_code + 6'd1 : scan_code - 6'd1;

    // Lock attempts of the first eye, then about 32 codes from its centre
    always_comb begin
        if (!second_eye)
            next_candidate = {candidate + 3'd1, 3'd0};
        else
            case (candidate + 3'd1)
                3'd1:    next_candidate = opposite - 6'd4;
                3'd2:    next_candidate = opposite + 6'd4;
                3'd3:    next_candidate = opposite - 6'd8;
                3'd4:    next_candidate = opposite + 6'd8;
                3'd5:    next_candidate = opposite - 6'd12;
                3'd6:    next_candidate = opposite + 6'd12;
                default: next_candidate = opposite;
            endcase
    end

    // ========================================================================
    // Edge in quarter codes from the lock
    // ========================================================================

    // The line through E1 and E2 meets zero errors E1 / (E2 - E1) codes back
    // towards the lock. Rounding that to a quarter compares 8 E1 against 1, 3,
    // 5 and 7 times E2 - E1. A tie goes to the higher code on either side, as
    // the model's floor(4 x + 1/2) does on unwrapped codes.
    assign eight_first = {4'd0, first_errors} << 3;
    assign rise        = (COUNT_WIDTH + 4)'(measured - first_errors);

    always_comb begin
        quarters = '0;
        for (int j = 1; j <= 4; j++)
            if (right_side ? eight_first > (COUNT_WIDTH + 4)'(2 * j - 1) * rise
                           : eight_first >= (COUNT_WIDTH + 4)'(2 * j - 1) * rise)
                quarters = quarters + 3'd1;
    end

    assign half_offset   = right_side ? 8'sd4 * $signed({3'd0, distance}) - 8'sd2
                                      : 8'sd2 - 8'sd4 * $signed({3'd0, distance});
    assign fitted_offset = right_side ? 8'sd4 * $signed({3'd0, distance}) - $signed({5'd0, quarters})
                                      : $signed({5'd0, quarters}) - 8'sd4 * $signed({3'd0, distance});

    // ========================================================================
    // Centres in eighth codes
    // ========================================================================

    assign centre          = {lock, 3'd0} + 9'($signed(left_offset)) + 9'($signed(edge_offset));
    assign centre_opposite = 6'((centre + 9'd4) >> 3) + 6'd32;

    // Circular mean of the first centre and the second less 32 codes, in
    // sixteenth codes, then rounded once to a code.
    assign centre_difference = centre - first_centre;
    assign mean_sixteenths   = {first_centre, 1'b0} + {1'b0, centre_difference} - 10'd256;
    assign mean_code         = 6'((mean_sixteenths + 10'd8) >> 4);

    // ========================================================================
    // Search
    // ========================================================================

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            after_walk   <= IDLE;
            after_count  <= IDLE;
            scan_code    <= '0;
            target       <= '0;
            lock         <= '0;
            opposite     <= '0;
            second_eye   <= 1'b0;
            right_side   <= 1'b0;
            distance     <= '0;
            candidate    <= '0;
            settle_count <= '0;
            word_count   <= '0;
            zero_word    <= 1'b0;
            measured     <= '0;
            first_errors <= '0;
            edge_offset  <= '0;
            edge_open    <= 1'b0;
            left_offset  <= '0;
            left_open    <= 1'b0;
            first_centre <= '0;
            data_code    <= '0;
            done         <= 1'b0;
            failed       <= 1'b0;
        end else if (start) begin
            state        <= WALK;
            after_walk   <= RECENTRE;
            target       <= '0;
            second_eye   <= 1'b0;
            candidate    <= '0;
            settle_count <= '0;
            done         <= 1'b0;
            failed       <= 1'b0;
        end else begin
            case (state)
                IDLE: ;

                // One code a step, settling after each
                WALK:
                    if (scan_code == target) begin
                        state        <= after_walk;
                        settle_count <= '0;
                    end else begin
                        state        <= WALK_SETTLE;
                        scan_code    <= stepped;
                        settle_count <= '0;
                    end
                WALK_SETTLE:
                    if (settle_count >= SETTLE_WIDTH'(SETTLE))
                        state <= WALK;
                    else
                        settle_count <= settle_count + 1'b1;

                // Lock attempt
                RECENTRE:
                    if (settle_count >= SETTLE_WIDTH'(SETTLE))
                        state <= RESTART;
                    else
                        settle_count <= settle_count + 1'b1;
                RESTART:
                    state <= SEED;
                SEED:
                    if (seeded) begin
                        state        <= SETTLING;
                        after_count  <= LOCK_CHECK;
                        settle_count <= '0;
                    end

                // Error count over the window
                SETTLING:
                    if (settle_count >= SETTLE_WIDTH'(SETTLE)) begin
                        state      <= COUNTING;
                        word_count <= '0;
                        zero_word  <= 1'b0;
                    end else
                        settle_count <= settle_count + 1'b1;
                COUNTING:
                    if (scan_valid) begin
                        word_count <= word_count + 1'b1;
                        if (scan_word == '0)
                            zero_word <= 1'b1;
                        if (word_count == WORD_WIDTH'(WORDS - 1))
                            state <= READING;
                    end
                READING: begin
                    state    <= after_count;
                    measured <= (errors > 16'(8 * WORDS)) ? COUNT_WIDTH'(8 * WORDS)
                                                          : COUNT_WIDTH'(errors);
                end

                // A stream of zeros seeds the checker with zeros, so it fails
                LOCK_CHECK:
                    if (measured == '0 && !zero_word) begin
                        state       <= WALK;
                        lock        <= scan_code;
                        right_side  <= 1'b0;
                        distance    <= 5'd1;
                        target      <= scan_code - 6'd1;
                        after_walk  <= SETTLING;
                        after_count <= STEP_CHECK;
                    end else if (candidate == (second_eye ? 3'd6 : 3'd7))
                        state <= FAIL;
                    else begin
                        state      <= WALK;
                        candidate  <= candidate + 3'd1;
                        target     <= next_candidate;
                        after_walk <= RECENTRE;
                    end

                // Edge search, one code at a time out from the lock
                STEP_CHECK:
                    if (measured != '0) begin
                        first_errors <= measured;
                        if (distance < 5'(REACH)) begin
                            state       <= WALK;
                            target      <= outward;
                            after_walk  <= SETTLING;
                            after_count <= BEYOND_CHECK;
                        end else begin
                            state       <= SIDE_DONE;
                            edge_offset <= half_offset;
                            edge_open   <= 1'b0;
                        end
                    end else if (distance == 5'(REACH)) begin
                        // The code 32 on samples the neighbouring bit
                        state       <= SIDE_DONE;
                        edge_offset <= right_side ? 8'sd126 : -8'sd126;
                        edge_open   <= 1'b1;
                    end else begin
                        state       <= WALK;
                        distance    <= distance + 5'd1;
                        target      <= outward;
                        after_walk  <= SETTLING;
                        after_count <= STEP_CHECK;
                    end
                // A clean code beyond continues the search, because a lone noise
                // error next to a lock at the eye's edge would end the side early.
                BEYOND_CHECK:
                    if (measured == '0 && distance + 5'd1 == 5'(REACH)) begin
                        state       <= SIDE_DONE;
                        edge_offset <= right_side ? 8'sd126 : -8'sd126;
                        edge_open   <= 1'b1;
                    end else if (measured == '0) begin
                        state       <= WALK;
                        distance    <= distance + 5'd2;
                        target      <= outward;
                        after_walk  <= SETTLING;
                        after_count <= STEP_CHECK;
                    end else begin
                        state       <= SIDE_DONE;
                        edge_offset <= (measured > first_errors) ? fitted_offset : half_offset;
                        edge_open   <= 1'b0;
                    end

                // Back to the lock before the right side
                SIDE_DONE:
                    if (!right_side) begin
                        state       <= WALK;
                        left_offset <= edge_offset;
                        left_open   <= edge_open;
                        right_side  <= 1'b1;
                        distance    <= 5'd1;
                        target      <= lock;
                        after_walk  <= RIGHT_START;
                    end else
                        state <= EYE_DONE;
                RIGHT_START: begin
                    state       <= WALK;
                    target      <= lock + 6'd1;
                    after_walk  <= SETTLING;
                    after_count <= STEP_CHECK;
                end

                // Both eyes
                EYE_DONE:
                    if (left_open && edge_open)
                        state <= FAIL;
                    else if (!second_eye) begin
                        state        <= WALK;
                        first_centre <= centre;
                        opposite     <= centre_opposite;
                        second_eye   <= 1'b1;
                        candidate    <= '0;
                        target       <= centre_opposite;
                        after_walk   <= RECENTRE;
                    end else
                        state <= FINISH;
                FINISH: begin
                    state      <= WALK;
                    data_code  <= mean_code;
                    target     <= mean_code;
                    after_walk <= COMPLETE;
                end
                COMPLETE: begin
                    state <= IDLE;
                    done  <= 1'b1;
                end
                FAIL: begin
                    state  <= IDLE;
                    done   <= 1'b1;
                    failed <= 1'b1;
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
