// ----------------------------------------------------------------------------
// deskew.sv   lock-step edge search and data codes of all bits
// ----------------------------------------------------------------------------

module deskew #(
    parameter int BITS       = 16,
    parameter int SETTLE     = 16,      // clk cycles after every code step
    parameter int FIFO_DELAY = 4        // clk cycles more before a count, the scan FIFO's latency
) (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              start,
    input  logic [8*BITS-1:0] scan_word,
    input  logic [BITS-1:0]   scan_valid,
    output logic [6*BITS-1:0] scan_code,
    output logic [BITS-1:0]   recentre,
    output logic [BITS-1:0]   done,
    output logic [BITS-1:0]   failed,
    output logic [6*BITS-1:0] data_code
);

    // 16 scan words of 8 decisions a code, at most 128 errors in the 8-bit counts
    localparam int WORDS        = 16;
    localparam int REACH        = 31;
    localparam int SETTLE_WIDTH = $clog2(SETTLE + 1);
    localparam int INDEX_WIDTH  = $clog2(BITS + 1);

    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] WALK        = 4'd1;
    localparam logic [3:0] WALK_SETTLE = 4'd2;
    localparam logic [3:0] RECENTRE    = 4'd3;
    localparam logic [3:0] RESTART     = 4'd4;
    localparam logic [3:0] SEED        = 4'd5;
    localparam logic [3:0] SETTLING    = 4'd6;
    localparam logic [3:0] FIFO_WAIT   = 4'd7;
    localparam logic [3:0] COUNTING    = 4'd8;
    localparam logic [3:0] JUDGE       = 4'd9;
    localparam logic [3:0] LOCK_NEXT   = 4'd10;
    localparam logic [3:0] SIDE_START  = 4'd11;
    localparam logic [3:0] EDGE_NEXT   = 4'd12;
    localparam logic [3:0] SERVE       = 4'd13;
    localparam logic [3:0] COMPLETE    = 4'd14;

    logic [3:0]              state;
    logic [3:0]              after_walk;
    logic                    locking;
    logic                    second_eye;
    logic                    right_side;
    logic [2:0]              candidate;
    logic [4:0]              distance;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [3:0]              word_count;
    logic [INDEX_WIDTH-1:0]  serve_index;

    logic [5:0]              offset;
    logic                    step;
    logic                    recentre_attempt;
    logic                    restart_attempt;
    logic                    count;
    logic                    judge_lock;
    logic                    judge_edge;
    logic                    last_candidate;
    logic                    reach;
    logic                    side_start;
    logic                    finish;
    logic [BITS-1:0]         serve;

    // Each bit
    logic [BITS-1:0]         attending;
    logic [BITS-1:0]         arrived;
    logic [BITS-1:0]         seeded;
    logic [BITS-1:0]         locked;
    logic [BITS-1:0]         found;
    logic [BITS-1:0]         edge_open;
    logic [7:0]              errors           [BITS];
    logic [7:0]              first_errors     [BITS];
    logic [4:0]              failing_distance [BITS];
    logic [7:0]              left_offset      [BITS];
    logic [5:0]              base             [BITS];
    logic [8:0]              first_centre     [BITS];

    // Bit now served by the arithmetic
    logic [7:0]              edge_offset;
    logic [8:0]              centre;
    logic [5:0]              centre_opposite;
    logic [5:0]              mean_code;

    // ========================================================================
    // Shared step
    // ========================================================================

    // Lock attempts of the first eye at 0, 8, ..., 56, of the second about
    // its base 32 codes from the first centre, then each side's distance.
    always_comb begin
        if (locking && !second_eye)
            offset = {candidate, 3'd0};
        else if (locking)
            case (candidate)
                3'd1:    offset = -6'd4;
                3'd2:    offset = 6'd4;
                3'd3:    offset = -6'd8;
                3'd4:    offset = 6'd8;
                3'd5:    offset = -6'd12;
                3'd6:    offset = 6'd12;
                default: offset = 6'd0;
            endcase
        else
            offset = right_side ? {1'b0, distance} : -{1'b0, distance};
    end

    assign step             = state == WALK && !(&arrived);
    assign recentre_attempt = state == RECENTRE && settle_count == '0;
    assign restart_attempt  = state == RESTART;
    assign count            = state == COUNTING && &(scan_valid | ~attending);
    assign judge_lock       = state == JUDGE && locking;
    assign judge_edge       = state == JUDGE && !locking;
    assign last_candidate   = candidate == (second_eye ? 3'd6 : 3'd7);
    assign reach            = distance == 5'(REACH);
    assign side_start       = state == SIDE_START;
    assign finish           = state == COMPLETE;
    assign serve            = (state == SERVE) ? BITS'(1) << serve_index : '0;

    // ========================================================================
    // Bits
    // ========================================================================

    for (genvar b = 0; b < BITS; b++) begin : bits
        deskew_bit part (
            .clk              (clk),
            .reset_n          (reset_n),
            .start            (start),
            .scan_word        (scan_word[8*b +: 8]),
            .scan_valid       (scan_valid[b]),
            .locking          (locking),
            .offset           (offset),
            .step             (step),
            .recentre_attempt (recentre_attempt),
            .restart_attempt  (restart_attempt),
            .count            (count),
            .count_first      (word_count == '0),
            .judge_lock       (judge_lock),
            .judge_edge       (judge_edge),
            .last_candidate   (last_candidate),
            .distance         (distance),
            .reach            (reach),
            .side_start       (side_start),
            .finish           (finish),
            .serve            (serve[b]),
            .right_side       (right_side),
            .second_eye       (second_eye),
            .edge_offset      (edge_offset),
            .centre           (centre),
            .centre_opposite  (centre_opposite),
            .mean_code        (mean_code),
            .attending        (attending[b]),
            .arrived          (arrived[b]),
            .seeded           (seeded[b]),
            .locked           (locked[b]),
            .found            (found[b]),
            .errors           (errors[b]),
            .first_errors     (first_errors[b]),
            .failing_distance (failing_distance[b]),
            .edge_open        (edge_open[b]),
            .left_offset      (left_offset[b]),
            .base             (base[b]),
            .first_centre     (first_centre[b]),
            .scan_code        (scan_code[6*b +: 6]),
            .recentre         (recentre[b]),
            .done             (done[b]),
            .failed           (failed[b]),
            .data_code        (data_code[6*b +: 6])
        );
    end

    // ========================================================================
    // Edge and centre arithmetic, one bit a cycle
    // ========================================================================

    deskew_centre arithmetic (
        .right_side       (right_side),
        .first_errors     (first_errors[serve_index]),
        .errors           (errors[serve_index]),
        .failing_distance (failing_distance[serve_index]),
        .edge_open        (edge_open[serve_index]),
        .lock             (base[serve_index]),
        .left_offset      (left_offset[serve_index]),
        .first_centre     (first_centre[serve_index]),
        .edge_offset      (edge_offset),
        .centre           (centre),
        .centre_opposite  (centre_opposite),
        .mean_code        (mean_code)
    );

    // ========================================================================
    // Controller
    // ========================================================================

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            after_walk   <= IDLE;
            locking      <= 1'b0;
            second_eye   <= 1'b0;
            right_side   <= 1'b0;
            candidate    <= '0;
            distance     <= '0;
            settle_count <= '0;
            word_count   <= '0;
            serve_index  <= '0;
        end else if (start) begin
            state        <= WALK;
            after_walk   <= RECENTRE;
            locking      <= 1'b1;
            second_eye   <= 1'b0;
            right_side   <= 1'b0;
            candidate    <= '0;
            distance     <= '0;
            settle_count <= '0;
        end else begin
            case (state)
                IDLE: ;

                // One code a step for every bit not yet at its target
                WALK: begin
                    state        <= (&arrived) ? after_walk : WALK_SETTLE;
                    settle_count <= '0;
                end
                WALK_SETTLE:
                    if (settle_count == SETTLE_WIDTH'(SETTLE - 1))
                        state <= WALK;
                    else
                        settle_count <= settle_count + 1'b1;

                // Lock attempt of the bits not yet locked
                RECENTRE:
                    if (settle_count == SETTLE_WIDTH'(SETTLE - 1))
                        state <= RESTART;
                    else
                        settle_count <= settle_count + 1'b1;
                RESTART:
                    state <= SEED;
                SEED:
                    if (&(seeded | ~attending)) begin
                        state        <= SETTLING;
                        settle_count <= '0;
                    end

                // Error count over the window
                SETTLING:
                    if (settle_count == SETTLE_WIDTH'(SETTLE - 1)) begin
                        state      <= COUNTING;
                        word_count <= '0;
                    end else
                        settle_count <= settle_count + 1'b1;
                FIFO_WAIT:
                    if (settle_count == SETTLE_WIDTH'(FIFO_DELAY - 1)) begin
                        state      <= COUNTING;
                        word_count <= '0;
                    end else
                        settle_count <= settle_count + 1'b1;
                COUNTING:
                    if (count) begin
                        word_count <= word_count + 1'b1;
                        if (word_count == 4'(WORDS - 1))
                            state <= JUDGE;
                    end
                JUDGE:
                    state <= locking ? LOCK_NEXT : EDGE_NEXT;

                // Next lock attempt, or both sides once every bit is locked.
                // Bits still unlocked at the last attempt failed in JUDGE.
                LOCK_NEXT:
                    if (!(|(~failed)))
                        state <= IDLE;
                    else if (&(locked | failed)) begin
                        state      <= SIDE_START;
                        locking    <= 1'b0;
                        right_side <= 1'b0;
                        distance   <= '0;
                    end else begin
                        state      <= WALK;
                        candidate  <= candidate + 3'd1;
                        after_walk <= RECENTRE;
                    end

                // Out one code a step until every bit has found its edge
                SIDE_START:
                    state <= EDGE_NEXT;
                EDGE_NEXT:
                    if (&(found | failed)) begin
                        state       <= SERVE;
                        serve_index <= '0;
                    end else begin
                        state      <= WALK;
                        distance   <= distance + 5'd1;
                        after_walk <= FIFO_WAIT;
                    end

                // Back to the lock before the right side, then both eyes
                SERVE:
                    if (32'(serve_index) != BITS - 1)
                        serve_index <= serve_index + 1'b1;
                    else if (!right_side) begin
                        state      <= WALK;
                        right_side <= 1'b1;
                        distance   <= '0;
                        after_walk <= SIDE_START;
                    end else if (!second_eye) begin
                        state      <= WALK;
                        locking    <= 1'b1;
                        second_eye <= 1'b1;
                        right_side <= 1'b0;
                        candidate  <= '0;
                        distance   <= '0;
                        after_walk <= RECENTRE;
                    end else begin
                        state      <= WALK;
                        distance   <= '0;
                        after_walk <= COMPLETE;
                    end
                COMPLETE:
                    state <= IDLE;
                default: state <= IDLE;
            endcase
        end
    end

endmodule
