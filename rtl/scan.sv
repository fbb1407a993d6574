// ----------------------------------------------------------------------------
// scan.sv   margin scan of one bit over phase and threshold
// ----------------------------------------------------------------------------

module scan #(
    parameter int BITS         = 16,
    parameter int SETTLE       = 16,    // clk cycles after a code, threshold or recentre
    parameter int FRAME_WINDOW = 64     // decisions compared at each frame offset
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               start,
    input  logic               abort,
    input  logic [3:0]         bit_select,
    input  logic [5:0]         first_code,
    input  logic [5:0]         last_code,
    input  logic [6:0]         first_level,
    input  logic [6:0]         last_level,
    input  logic [15:0]        window,
    input  logic [6*BITS-1:0]  home_code,
    input  logic [16*BITS-1:0] data_words,
    input  logic [BITS-1:0]    data_valid,
    input  logic [8*BITS-1:0]  scan_words,
    input  logic [BITS-1:0]    scan_valid,
    input  logic               pop,
    output logic               busy,
    output logic               done,
    output logic [3:0]         active_bit,
    output logic [5:0]         scan_code,
    output logic [6:0]         threshold,
    output logic               recentre,
    output logic               head_valid,
    output logic [5:0]         head_code,
    output logic [6:0]         head_level,
    output logic [15:0]        head_count,
    output logic [5:0]         head_frame
);

    localparam int FRAME_WORDS = (FRAME_WINDOW + 7) / 8;
    localparam int BEST_WIDTH  = $clog2(8 * FRAME_WORDS + 1);
    localparam int TIMER_WIDTH = 13;    // whole scan words of the longest window
    localparam int DEPTH       = 4;
    localparam logic [6:0] MID_EYE = 7'd64;

    localparam logic [3:0] IDLE          = 4'd0;
    localparam logic [3:0] WALK          = 4'd1;
    localparam logic [3:0] WALK_SETTLE   = 4'd2;
    localparam logic [3:0] PHASE_START   = 4'd3;
    localparam logic [3:0] FRAME_COUNT   = 4'd4;
    localparam logic [3:0] FRAME_NEXT    = 4'd5;
    localparam logic [3:0] LEVEL_SETTLE  = 4'd6;
    localparam logic [3:0] LEVEL_COUNT   = 4'd7;
    localparam logic [3:0] PUSH          = 4'd8;
    localparam logic [3:0] PHASE_NEXT    = 4'd9;
    localparam logic [3:0] COMPLETE      = 4'd10;

    logic [3:0]             state;
    logic                   returning;
    logic [5:0]             target;
    logic [TIMER_WIDTH-1:0] timer;
    logic [5:0]             offset;
    logic [5:0]             frame;
    logic [BEST_WIDTH-1:0]  best;
    logic [15:0]            count;

    logic [3:0]             home_bit;
    logic [5:0]             home;
    logic [15:0]            data_word;
    logic                   data_ready;
    logic [7:0]             scan_word;
    logic                   scan_ready;
    logic [15:0]            data_late;
    logic [15:0]            data_later;
    logic [23:0]            scan_before;
    logic [7:0]             scan_taken;
    logic [31:0]            data_pair;
    logic [14:0]            parity_bits;
    logic [10:0]            shift_4;
    logic [8:0]             shift_2;
    logic [7:0]             data_taken;
    logic [3:0]             word_disagreements;
    logic                   compare;
    logic [16:0]            count_sum;
    logic                   last_word;
    logic [5:0]             towards;
    logic [5:0]             stepped;

    logic [15:0]            counts [DEPTH];
    logic [1:0]             head;
    logic [1:0]             tail;
    logic [2:0]             filled;
    logic                   same_phase;
    logic [5:0]             queue_code;
    logic [5:0]             queue_frame;
    logic [6:0]             queue_level;
    logic                   push;
    logic                   take;

    // ========================================================================
    // Selected bit
    // ========================================================================

    // One-hot select, an AND-OR of the bits' words, cheaper than a mux tree
    assign home_bit = busy ? active_bit : bit_select;

    always_comb begin
        data_word  = '0;
        data_ready = 1'b0;
        scan_word  = '0;
        scan_ready = 1'b0;
        home       = '0;
        for (int b = 0; b < BITS; b++) begin
            data_word  = data_word  | ({16{active_bit == 4'(b)}} & data_words[16*b +: 16]);
            data_ready = data_ready | (active_bit == 4'(b) && data_valid[b]);
            scan_word  = scan_word  | ({8{active_bit == 4'(b)}} & scan_words[8*b +: 8]);
            scan_ready = scan_ready | (active_bit == 4'(b) && scan_valid[b]);
            home       = home       | ({6{home_bit == 4'(b)}} & home_code[6*b +: 6]);
        end
    end

    // ========================================================================
    // Comparison
    // ========================================================================

    // Two data words, held two and one cycles, and the scan words of this
    // cycle and the three before it. Offset 16 w + s compares the scan word
    // w cycles back with bits s to s + 14 of the two data words, so that
    // offset 32 pairs the words of one cycle. The words move on every cycle,
    // since the FIFOs keep their words valid from a recentre on.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            data_late   <= '0;
            data_later  <= '0;
            scan_before <= '0;
        end else begin
            data_late   <= data_word;
            data_later  <= data_late;
            scan_before <= {scan_before[15:0], scan_word};
        end
    end

    always_comb begin
        case (offset[5:4])
            2'd0:    scan_taken = scan_word;
            2'd1:    scan_taken = scan_before[7:0];
            2'd2:    scan_taken = scan_before[15:8];
            default: scan_taken = scan_before[23:16];
        endcase
    end

    // Scan decision i against bit s + 2 i, the parity first and the largest
    // shift next, so that each stage is only as wide as the later stages reach
    assign data_pair = {data_late, data_later};
    always_comb begin
        for (int k = 0; k < 15; k++)
            parity_bits[k] = offset[0] ? data_pair[2 * k + 1] : data_pair[2 * k];
    end
    assign shift_4    = offset[3] ? parity_bits[4 +: 11] : parity_bits[0 +: 11];
    assign shift_2    = offset[2] ? shift_4[2 +: 9]      : shift_4[0 +: 9];
    assign data_taken = offset[1] ? shift_2[1 +: 8]      : shift_2[0 +: 8];

    always_comb begin
        word_disagreements = '0;
        for (int i = 0; i < 8; i++)
            word_disagreements = word_disagreements + 4'(scan_taken[i] ^ data_taken[i]);
    end

    assign compare   = data_ready && scan_ready;
    assign count_sum = {1'b0, count} + 17'(word_disagreements);

    // A point counts the whole words of its window and one more for a part
    // word, one word at least. The timer starts at the whole words.
    assign last_word = timer == '0 || (timer == TIMER_WIDTH'(1) && window[2:0] == 3'd0);

    // ========================================================================
    // Code steps
    // ========================================================================

    assign towards = target - scan_code;
    assign stepped = (towards <= 6'd32) ? scan_code + 6'd1 : scan_code - 6'd1;

    // ========================================================================
    // Sweep
    // ========================================================================

    // One timer counts down the settling and the words of a count.
    assign recentre = state == PHASE_START && timer == TIMER_WIDTH'(SETTLE);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            returning  <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b0;
            active_bit <= '0;
            scan_code  <= '0;
            threshold  <= MID_EYE;
            target     <= '0;
            timer      <= '0;
            offset     <= '0;
            frame      <= '0;
            best       <= '0;
            count      <= '0;
        end else if (abort) begin
            state <= IDLE;
            busy  <= 1'b0;
        end else if (start && !busy) begin
            state      <= WALK;
            returning  <= 1'b0;
            busy       <= 1'b1;
            done       <= 1'b0;
            active_bit <= bit_select;
            scan_code  <= home;
            threshold  <= MID_EYE;
            target     <= first_code;
        end else begin
            case (state)
                IDLE: ;

                // One code a step, as deskew moves the scan interpolator
                WALK: begin
                    timer <= TIMER_WIDTH'(SETTLE);
                    if (scan_code == target)
                        state <= returning ? COMPLETE : PHASE_START;
                    else begin
                        state     <= WALK_SETTLE;
                        scan_code <= stepped;
                    end
                end
                WALK_SETTLE:
                    if (timer == '0)
                        state <= WALK;
                    else
                        timer <= timer - 1'b1;

                // Recentre, settle at mid-eye, then every frame offset
                PHASE_START:
                    if (timer == '0) begin
                        state  <= FRAME_COUNT;
                        timer  <= TIMER_WIDTH'(FRAME_WORDS - 1);
                        offset <= '0;
                        frame  <= '0;
                        best   <= '1;
                        count  <= '0;
                    end else
                        timer <= timer - 1'b1;
                FRAME_COUNT:
                    if (compare) begin
                        count <= count_sum[15:0];
                        if (timer == '0)
                            state <= FRAME_NEXT;
                        else
                            timer <= timer - 1'b1;
                    end
                FRAME_NEXT: begin
                    // Fewest disagreements, the lower offset on a tie
                    if (count[BEST_WIDTH-1:0] < best) begin
                        best  <= count[BEST_WIDTH-1:0];
                        frame <= offset;
                    end
                    count <= '0;
                    if (offset == 6'd63) begin
                        state     <= LEVEL_SETTLE;
                        threshold <= first_level;
                        timer     <= TIMER_WIDTH'(SETTLE);
                    end else begin
                        state  <= FRAME_COUNT;
                        offset <= offset + 6'd1;
                        timer  <= TIMER_WIDTH'(FRAME_WORDS - 1);
                    end
                end

                // Every threshold at the chosen frame offset
                LEVEL_SETTLE: begin
                    offset <= frame;
                    if (timer == '0) begin
                        state <= LEVEL_COUNT;
                        timer <= window[15:3];
                        count <= '0;
                    end else
                        timer <= timer - 1'b1;
                end
                LEVEL_COUNT:
                    if (compare) begin
                        count <= count_sum[16] ? 16'hFFFF : count_sum[15:0];
                        if (last_word)
                            state <= PUSH;
                        else
                            timer <= timer - 1'b1;
                    end
                PUSH:
                    if (push) begin
                        if (threshold >= last_level) begin
                            state <= PHASE_NEXT;
                        end else begin
                            state     <= LEVEL_SETTLE;
                            threshold <= threshold + 7'd1;
                            timer     <= TIMER_WIDTH'(SETTLE);
                        end
                    end

                // Upward to the last code, then back to the trained code
                PHASE_NEXT: begin
                    state     <= WALK;
                    threshold <= MID_EYE;
                    if (scan_code == last_code) begin
                        target    <= home;
                        returning <= 1'b1;
                    end else
                        target <= scan_code + 6'd1;
                end
                COMPLETE: begin
                    state <= IDLE;
                    busy  <= 1'b0;
                    done  <= 1'b1;
                end
                default: state <= IDLE;
            endcase
        end
    end

    // ========================================================================
    // Result queue
    // ========================================================================

    // The points in the queue share one phase's code and frame and follow
    // each other in threshold. A point of the next phase waits for an empty
    // queue, so only the counts need an entry each.
    assign push = state == PUSH && (filled == 3'd0 || (same_phase && filled != 3'(DEPTH)));
    assign take = pop && filled != 3'd0;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            for (int i = 0; i < DEPTH; i++)
                counts[i] <= '0;
            head        <= '0;
            tail        <= '0;
            filled      <= '0;
            same_phase  <= 1'b0;
            queue_code  <= '0;
            queue_frame <= '0;
            queue_level <= '0;
        end else if (start && !busy) begin
            head       <= '0;
            tail       <= '0;
            filled     <= '0;
            same_phase <= 1'b0;
        end else begin
            if (push) begin
                counts[tail] <= count;
                tail         <= tail + 2'd1;
            end
            if (push && filled == 3'd0) begin
                queue_code  <= scan_code;
                queue_frame <= frame;
                queue_level <= threshold;
            end else if (take) begin
                queue_level <= queue_level + 7'd1;
            end
            if (take)
                head <= head + 2'd1;
            filled <= filled + 3'(push) - 3'(take);

            if (push)
                same_phase <= 1'b1;
            else if (state == PHASE_NEXT)
                same_phase <= 1'b0;
        end
    end

    assign head_valid = filled != 3'd0;
    assign head_code  = head_valid ? queue_code  : '0;
    assign head_level = head_valid ? queue_level : '0;
    assign head_count = head_valid ? counts[head] : '0;
    assign head_frame = head_valid ? queue_frame : '0;

endmodule
