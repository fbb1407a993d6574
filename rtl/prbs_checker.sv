// ----------------------------------------------------------------------------
// prbs_checker.sv   self-seeding PRBS7 and PRBS31 checker
// ----------------------------------------------------------------------------

module prbs_checker #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             order31,
    input  logic             restart,
    input  logic [WIDTH-1:0] word,
    input  logic             valid,
    input  logic             clear,
    output logic             seeded,
    output logic             locked,
    output logic [15:0]      errors
);

    localparam int LOCK_WORDS = 4;

    // reference[i] holds x[n-1-i] of the reference sequence
    logic [30:0]        reference;
    logic [5:0]         seed_bits;
    logic [2:0]         clean_words;

    logic               seeding;
    logic               seed_done;
    logic [2:0]         clean_base;
    logic [5:0]         seed_base;
    logic [5:0]         seed_length;
    logic [30+WIDTH:0]  stream;
    logic [WIDTH-1:0]   predicted;
    logic [WIDTH-1:0]   wrong;
    logic [4:0]         word_errors;
    logic [16:0]        error_sum;

    // ========================================================================
    // Reference and comparison
    // ========================================================================

    // A restart makes the word of its own cycle the first of the new seed.
    assign seeding     = !seeded || restart;
    assign seed_base   = restart ? 6'd0 : seed_bits;
    assign seed_length = order31 ? 6'd31 : 6'd7;
    assign seed_done   = !seeding || seed_base + 6'(WIDTH) >= seed_length;
    assign clean_base  = restart ? 3'd0 : clean_words;

    // stream[k] is x[n-31+k]: the reference in bits 30:0, this word above it.
    // Seed bits are taken as received, the rest are predicted and checked.
    always_comb begin
        for (int k = 0; k < 31; k++)
            stream[k] = reference[30 - k];
        for (int i = 0; i < WIDTH; i++) begin
            predicted[i] = order31 ? stream[i] ^ stream[i + 3]
                                   : stream[i + 24] ^ stream[i + 25];
            if (seeding && seed_base + 6'(i) < seed_length) begin
                stream[31 + i] = word[i];
                wrong[i]       = 1'b0;
            end else begin
                stream[31 + i] = predicted[i];
                wrong[i]       = word[i] ^ predicted[i];
            end
        end
    end

    // Wrong bits of this word
    always_comb begin
        word_errors = '0;
        for (int i = 0; i < WIDTH; i++)
            word_errors = word_errors + 5'(wrong[i]);
    end

    // ========================================================================
    // Seed and lock
    // ========================================================================

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            reference   <= '1;
            seed_bits   <= '0;
            seeded      <= 1'b0;
            clean_words <= '0;
        end else if (valid) begin
            for (int i = 0; i < 31; i++)
                reference[i] <= stream[30 + WIDTH - i];
            if (seeding) begin
                seed_bits <= seed_base + 6'(WIDTH);
                seeded    <= seed_base + 6'(WIDTH) >= seed_length;
            end
            if (word_errors != 0 || !seed_done)
                clean_words <= '0;
            else if (clean_base < 3'(LOCK_WORDS))
                clean_words <= clean_base + 3'd1;
        end else if (restart) begin
            seed_bits   <= '0;
            seeded      <= 1'b0;
            clean_words <= '0;
        end
    end

    assign locked = clean_words == 3'(LOCK_WORDS);

    // ========================================================================
    // Error counter
    // ========================================================================

    // A clear drops the count so far, the errors of its own cycle still count.
    assign error_sum = {1'b0, errors} + {12'd0, valid ? word_errors : 5'd0};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            errors <= '0;
        else if (clear)
            errors <= {11'd0, valid ? word_errors : 5'd0};
        else
            errors <= error_sum[16] ? 16'hFFFF : error_sum[15:0];
    end

endmodule
