// ----------------------------------------------------------------------------
// ofscal.sv   slicer offset trim by successive approximation
// ----------------------------------------------------------------------------

module ofscal #(
    parameter int SETTLE = 16,      // clk cycles after each trial code
    parameter int COUNT  = 64       // decisions counted at each trial code
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic [7:0] decisions,
    input  logic       valid,
    output logic [5:0] code,
    output logic       done,
    output logic       flagged
);

    localparam int WORDS        = (COUNT + 7) / 8;
    localparam int DECIDED      = 8 * WORDS;
    localparam int ONES_WIDTH   = $clog2(DECIDED + 1);
    localparam int SETTLE_WIDTH = $clog2(SETTLE + 1);
    localparam int WORD_WIDTH   = $clog2(WORDS + 1);

    localparam logic [1:0] IDLE     = 2'd0;
    localparam logic [1:0] SETTLING = 2'd1;
    localparam logic [1:0] COUNTING = 2'd2;
    localparam logic [1:0] DECIDING = 2'd3;

    logic [1:0]              state;
    logic [5:0]              result;
    logic [5:0]              trial_bit;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [WORD_WIDTH-1:0]   word_count;
    logic [ONES_WIDTH-1:0]   ones;
    logic [3:0]              word_ones;
    logic                    keep;
    logic [5:0]              kept;

    // ========================================================================
    // Decision count
    // ========================================================================

    always_comb begin
        word_ones = '0;
        for (int i = 0; i < 8; i++)
            word_ones = word_ones + 4'(decisions[i]);
    end

    // Keep the bit on at least half ones
    assign keep = 2 * (ONES_WIDTH + 1)'(ones) >= (ONES_WIDTH + 1)'(DECIDED);
    assign kept = keep ? code : result;

    // ========================================================================
    // Search
    // ========================================================================

    // The trial code is the result so far with the bit under test set.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            code         <= 6'd32;
            result       <= '0;
            trial_bit    <= '0;
            settle_count <= '0;
            word_count   <= '0;
            ones         <= '0;
            done         <= 1'b0;
            flagged      <= 1'b0;
        end else if (start) begin
            state        <= SETTLING;
            code         <= 6'd32;
            result       <= '0;
            trial_bit    <= 6'd32;
            settle_count <= '0;
            done         <= 1'b0;
            flagged      <= 1'b0;
        end else begin
            case (state)
                IDLE: ;
                SETTLING:
                    if (settle_count >= SETTLE_WIDTH'(SETTLE)) begin
                        state      <= COUNTING;
                        word_count <= '0;
                        ones       <= '0;
                    end else
                        settle_count <= settle_count + 1'b1;
                COUNTING:
                    if (valid) begin
                        ones       <= ones + ONES_WIDTH'(word_ones);
                        word_count <= word_count + 1'b1;
                        if (word_count == WORD_WIDTH'(WORDS - 1))
                            state <= DECIDING;
                    end
                DECIDING: begin
                    result       <= kept;
                    trial_bit    <= trial_bit >> 1;
                    settle_count <= '0;
                    if (trial_bit[0]) begin
                        state   <= IDLE;
                        code    <= kept;
                        done    <= 1'b1;
                        flagged <= kept == 6'd0 || kept == 6'd63;
                    end else begin
                        state <= SETTLING;
                        code  <= kept | (trial_bit >> 1);
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
