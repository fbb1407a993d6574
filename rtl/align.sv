// ----------------------------------------------------------------------------
// align.sv   word alignment of every bit on the alignment word
// ----------------------------------------------------------------------------

module align #(
    parameter int BITS = 16
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               start,
    input  logic [16*BITS-1:0] word,
    input  logic [BITS-1:0]    valid,
    input  logic               override,
    input  logic [4*BITS-1:0]  offset,
    output logic [BITS-1:0]    load,
    output logic [3:0]         found_offset,
    output logic [BITS-1:0]    done,
    output logic [16*BITS-1:0] aligned_word,
    output logic [BITS-1:0]    aligned_valid
);

    localparam logic [15:0] ALIGN_WORD = 16'h0F35;
    localparam int          RUN_WORDS  = 8;
    localparam int          RUN_WIDTH  = $clog2(RUN_WORDS);
    localparam int          BIT_WIDTH  = BITS > 1 ? $clog2(BITS) : 1;

    logic [16*BITS-1:0]   previous;
    logic [BITS-1:0]      found;
    logic                 searching;
    logic [BIT_WIDTH-1:0] current;
    logic [BIT_WIDTH-1:0] next_bit;
    logic [3:0]           candidate;
    logic [RUN_WIDTH-1:0] run;

    logic [31:0]          window;
    logic                 current_valid;
    logic [15:0]          match;
    logic                 matched;
    logic [3:0]           match_offset;
    logic                 continues;
    logic                 completes;

    // ========================================================================
    // Comparison of the bit in turn at every offset
    // ========================================================================

    // window holds P in bits 15:0 and W above it, P first in time
    assign window        = {word[16*current +: 16], previous[16*current +: 16]};
    assign current_valid = valid[current];
    assign next_bit      = current == BIT_WIDTH'(BITS - 1) ? '0 : current + 1'b1;

    always_comb begin
        for (int r = 0; r < 16; r++)
            match[r] = window[r +: 16] == ALIGN_WORD;
    end

    // The alignment word overlaps no shift of itself, so at most one offset
    // matches in a window and the lowest is the only one.
    always_comb begin
        match_offset = '0;
        for (int r = 15; r >= 0; r--)
            if (match[r])
                match_offset = 4'(r);
    end

    assign matched      = |match;
    assign continues    = matched && (run == '0 || match_offset == candidate);
    assign completes    = continues && run == RUN_WIDTH'(RUN_WORDS - 1);
    assign found_offset = match_offset;

    // ========================================================================
    // Search, one bit after the other
    // ========================================================================

    // A word that breaks the run hands the search to the next bit, so that
    // a bit without the alignment word holds up no other bit.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            searching <= 1'b0;
            current   <= '0;
            candidate <= '0;
            run       <= '0;
        end else if (start) begin
            searching <= 1'b1;
            current   <= '0;
            run       <= '0;
        end else if (searching) begin
            if (&found) begin
                searching <= 1'b0;
            end else if (found[current]) begin
                current <= next_bit;
                run     <= '0;
            end else if (current_valid) begin
                if (!continues) begin
                    current <= next_bit;
                    run     <= '0;
                end else if (completes) begin
                    current <= next_bit;
                    run     <= '0;
                end else begin
                    candidate <= match_offset;
                    run       <= run + 1'b1;
                end
            end
        end
    end

    // ========================================================================
    // Each bit
    // ========================================================================

    for (genvar b = 0; b < BITS; b++) begin : bits
        logic [31:0] own_window;

        assign load[b] = searching && !start && !found[b] && current == BIT_WIDTH'(b)
                      && valid[b] && completes;
        assign done[b] = override || found[b];

        assign own_window = {word[16*b +: 16], previous[16*b +: 16]};

        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                previous[16*b +: 16]     <= '0;
                found[b]                 <= 1'b0;
                aligned_word[16*b +: 16] <= '0;
                aligned_valid[b]         <= 1'b0;
            end else begin
                if (valid[b]) begin
                    previous[16*b +: 16]     <= word[16*b +: 16];
                    aligned_word[16*b +: 16] <= own_window[offset[4*b +: 4] +: 16];
                end
                if (start)
                    found[b] <= 1'b0;
                else if (load[b])
                    found[b] <= 1'b1;
                aligned_valid[b] <= valid[b] && done[b];
            end
        end
    end

endmodule
