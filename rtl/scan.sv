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

    localparam int FRAME_WORDS  = (FRAME_WINDOW + 7) / 8;
    localparam int FRAME_WIDTH  = $clog2(8 * FRAME_WORDS + 1);
    localparam int SETTLE_WIDTH = $clog2(SETTLE + 1);
    localparam int DEPTH        = 4;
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

    logic [3:0]              state;
    logic [3:0]              after_walk;
    logic [5:0]              target;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [5:0]              offset;
    logic [5:0]              frame;
    logic [FRAME_WIDTH-1:0]  best;
    logic [16:0]             decided;
    logic [15:0]             count;

    logic [15:0]             data_word;
    logic                    data_ready;
    logic [7:0]              scan_word;
    logic                    scan_ready;
    logic [79:0]             history;
    logic [7:0]              scan_late;
    logic [7:0]              scan_later;
    logic [79:0]             shifted;
    logic [7:0]              data_taken;
    logic [3:0]              word_disagreements;
    logic                    compare;
    logic [5:0]              towards;
    logic [5:0]              stepped;
    logic [16:0]             count_sum;

    logic [34:0]             entries [DEPTH];
    logic [1:0]              head;
    logic [1:0]              tail;
    logic [2:0]              filled;
    logic                    push;
    logic                    take;

    // ========================================================================
    // Selected bit
    // ========================================================================

    assign data_word  = data_words[16*active_bit +: 16];
    assign data_ready = data_valid[active_bit];
    assign scan_word  = scan_words[8*active_bit +: 8];
    assign scan_ready = scan_valid[active_bit];

    // ========================================================================
    // Comparison
    // ========================================================================

    // Five data words against the scan word two cycles late, so that offset
    // 32 pairs words of the same cycle and 0 to 63 cover two words either way.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            history    <= '0;
            scan_late  <= '0;
            scan_later <= '0;
        end else begin
            if (data_ready)
                history <= {data_word, history[79:16]};
            if (scan_ready) begin
                scan_late  <= scan_word;
                scan_later <= scan_late;
            end
        end
    end

    // Scan decision i against data bit offset + 2 i
    assign shifted = history >> offset;
    always_comb begin
        for (int i = 0; i < 8; i++)
            data_taken[i] = shifted[2 * i];
        word_disagreements = '0;
        for (int i = 0; i < 8; i++)
            word_disagreements = word_disagreements + 4'(scan_later[i] ^ data_taken[i]);
    end

    assign compare   = data_ready && scan_ready;
    assign count_sum = {1'b0, count} + 17'(word_disagreements);

    // ========================================================================
    // Code steps
    // ========================================================================

    assign towards = target - scan_code;
    assign stepped = (towards <= 6'd32) ? scan_code + 6'd1 : scan_code - 6'd1;

    // ========================================================================
    // Sweep
    // ========================================================================

    assign recentre = state == PHASE_START && settle_count == '0;
    assign push     = state == PUSH && filled != 3'(DEPTH);
    assign take     = pop && filled != 3'd0;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            after_walk   <= IDLE;
            busy         <= 1'b0;
            done         <= 1'b0;
            active_bit   <= '0;
            scan_code    <= '0;
            threshold    <= MID_EYE;
            target       <= '0;
            settle_count <= '0;
            offset       <= '0;
            frame        <= '0;
            best         <= '0;
            decided      <= '0;
            count        <= '0;
        end else if (abort) begin
            state <= IDLE;
            busy  <= 1'b0;
        end else if (start && !busy) begin
            state        <= WALK;
            after_walk   <= PHASE_START;
            busy         <= 1'b1;
            done         <= 1'b0;
            active_bit   <= bit_select;
            scan_code    <= home_code[6*bit_select +: 6];
            threshold    <= MID_EYE;
            target       <= first_code;
            settle_count <= '0;
        end else begin
            case (state)
                IDLE: ;

                // One code a step, as deskew moves the scan interpolator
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

                // Recentre, settle at mid-eye, then every frame offset
                PHASE_START:
                    if (settle_count >= SETTLE_WIDTH'(SETTLE)) begin
                        state   <= FRAME_COUNT;
                        offset  <= '0;
                        frame   <= '0;
                        best    <= '1;
                        decided <= '0;
                        count   <= '0;
                    end else
                        settle_count <= settle_count + 1'b1;
                FRAME_COUNT:
                    if (compare) begin
                        count   <= count_sum[15:0];
                        decided <= decided + 17'd8;
                        if (decided + 17'd8 >= 17'(8 * FRAME_WORDS))
                            state <= FRAME_NEXT;
                    end
                FRAME_NEXT: begin
                    // Fewest disagreements, the lower offset on a tie
                    if (count < 16'(best)) begin
                        best  <= FRAME_WIDTH'(count);
                        frame <= offset;
                    end
                    decided <= '0;
                    count   <= '0;
                    if (offset == 6'd63) begin
                        state        <= LEVEL_SETTLE;
                        threshold    <= first_level;
                        settle_count <= '0;
                    end else begin
                        state  <= FRAME_COUNT;
                        offset <= offset + 6'd1;
                    end
                end

                // Every threshold at the chosen frame offset
                LEVEL_SETTLE: begin
                    offset <= frame;
                    if (settle_count >= SETTLE_WIDTH'(SETTLE)) begin
                        state   <= LEVEL_COUNT;
                        decided <= '0;
                        count   <= '0;
                    end else
                        settle_count <= settle_count + 1'b1;
                end
                LEVEL_COUNT:
                    if (compare) begin
                        count   <= count_sum[16] ? 16'hFFFF : count_sum[15:0];
                        decided <= decided + 17'd8;
                        if (decided + 17'd8 >= {1'b0, window})
                            state <= PUSH;
                    end
                PUSH:
                    if (push) begin
                        if (threshold >= last_level) begin
                            state <= PHASE_NEXT;
                        end else begin
                            state        <= LEVEL_SETTLE;
                            threshold    <= threshold + 7'd1;
                            settle_count <= '0;
                        end
                    end

                // Upward to the last code, then back to the trained code
                PHASE_NEXT:
                    if (scan_code == last_code) begin
                        state      <= WALK;
                        threshold  <= MID_EYE;
                        target     <= home_code[6*active_bit +: 6];
                        after_walk <= COMPLETE;
                    end else begin
                        state      <= WALK;
                        threshold  <= MID_EYE;
                        target     <= scan_code + 6'd1;
                        after_walk <= PHASE_START;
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

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            for (int i = 0; i < DEPTH; i++)
                entries[i] <= '0;
            head   <= '0;
            tail   <= '0;
            filled <= '0;
        end else if (start && !busy) begin
            head   <= '0;
            tail   <= '0;
            filled <= '0;
        end else begin
            if (push) begin
                entries[tail] <= {frame, count, threshold, scan_code};
                tail          <= tail + 2'd1;
            end
            if (take)
                head <= head + 2'd1;
            filled <= filled + 3'(push) - 3'(take);
        end
    end

    assign head_valid = filled != 3'd0;
    assign {head_frame, head_count, head_level, head_code} = head_valid ? entries[head] : '0;

endmodule
