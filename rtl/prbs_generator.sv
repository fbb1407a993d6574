// ----------------------------------------------------------------------------
// prbs_generator.sv   PRBS7 and PRBS31, 16 bits a cycle
// ----------------------------------------------------------------------------

module prbs_generator (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        order31,
    output logic [15:0] word
);

    // history[i] holds x[n-1-i], all ones after reset
    logic [30:0] history;
    logic [46:0] stream;

    // ========================================================================
    // Next 16 bits
    // ========================================================================

    // stream[k] is x[n-31+k]: the history in bits 30:0, the new word above it
    always_comb begin
        for (int k = 0; k < 31; k++)
            stream[k] = history[30 - k];
        for (int k = 31; k < 47; k++)
            stream[k] = order31 ? stream[k - 31] ^ stream[k - 28]
                                : stream[k - 7]  ^ stream[k - 6];
    end

    assign word = stream[46:31];

    // ========================================================================
    // History
    // ========================================================================

    // Both orders keep 31 bits, so a change of order continues from the last
    // 31 bits, which a PRBS7 never leaves all zero.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            history <= '1;
        else
            for (int i = 0; i < 31; i++)
                history[i] <= stream[46 - i];
    end

endmodule
