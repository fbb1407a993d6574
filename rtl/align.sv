// ----------------------------------------------------------------------------
// align.sv   word alignment on the alignment word
// ----------------------------------------------------------------------------

module align (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic [15:0] word,
    input  logic        valid,
    input  logic        override,
    input  logic [3:0]  override_offset,
    output logic        done,
    output logic [3:0]  offset,
    output logic [15:0] aligned_word,
    output logic        aligned_valid
);

    localparam logic [15:0] ALIGN_WORD = 16'h0F35;
    localparam int          RUN_WORDS  = 8;

    logic [15:0] previous;
    logic        searching;
    logic        found;
    logic [3:0]  found_offset;
    logic [3:0]  candidate;
    logic [3:0]  run;

    logic [31:0] window;
    logic [15:0] match;
    logic        matched;
    logic [3:0]  match_offset;
    logic [3:0]  run_next;

    // ========================================================================
    // Comparison at every offset
    // ========================================================================

    // window holds P in bits 15:0 and W above it, P first in time
    assign window = {word, previous};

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

    assign matched  = |match;
    assign run_next = (run != 0 && match_offset == candidate) ? run + 1'b1 : 4'd1;

    // ========================================================================
    // Search
    // ========================================================================

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            previous     <= '0;
            searching    <= 1'b0;
            found        <= 1'b0;
            found_offset <= '0;
            candidate    <= '0;
            run          <= '0;
        end else begin
            if (valid)
                previous <= word;
            if (start) begin
                searching <= 1'b1;
                found     <= 1'b0;
                run       <= '0;
            end else if (searching && valid) begin
                if (!matched) begin
                    run <= '0;
                end else begin
                    candidate <= match_offset;
                    run       <= run_next;
                    if (run_next == 4'(RUN_WORDS)) begin
                        found        <= 1'b1;
                        found_offset <= match_offset;
                        searching    <= 1'b0;
                    end
                end
            end
        end
    end

    assign done   = override || found;
    assign offset = override ? override_offset : found_offset;

    // ========================================================================
    // Aligned words
    // ========================================================================

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            aligned_word  <= '0;
            aligned_valid <= 1'b0;
        end else begin
            if (valid)
                aligned_word <= window[offset +: 16];
            aligned_valid <= valid && done;
        end
    end

endmodule
