// ----------------------------------------------------------------------------
// ofscal.sv   offset trim of every slicer by successive approximation
// ----------------------------------------------------------------------------

module ofscal #(
    parameter int BITS   = 16,
    parameter int SETTLE = 16,      // clk cycles after each trial code
    parameter int COUNT  = 64       // decisions counted at each trial code
) (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              start,
    input  logic              enable,
    input  logic [16*BITS-1:0] data_words,
    input  logic [BITS-1:0]   data_valid,
    input  logic [8*BITS-1:0] scan_words,
    input  logic [BITS-1:0]   scan_valid,
    input  logic [6*BITS-1:0] trim_even,
    input  logic [6*BITS-1:0] trim_odd,
    input  logic [6*BITS-1:0] trim_scan,
    output logic [1:0]        slicer,
    output logic [BITS-1:0]   load,
    output logic [6*BITS-1:0] code,
    output logic              done,
    output logic [BITS-1:0]   flag_even,
    output logic [BITS-1:0]   flag_odd,
    output logic [BITS-1:0]   flag_scan
);

    localparam int WORDS        = (COUNT + 7) / 8;
    localparam int HALF         = 4 * WORDS;
    localparam int ONES_WIDTH   = $clog2(HALF + 1);
    localparam int SETTLE_WIDTH = $clog2(SETTLE + 1);
    localparam int WORD_WIDTH   = WORDS > 1 ? $clog2(WORDS) : 1;

    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] PRESET   = 3'd1;
    localparam logic [2:0] SETTLING = 3'd2;
    localparam logic [2:0] COUNTING = 3'd3;
    localparam logic [2:0] DECIDING = 3'd4;

    localparam logic [1:0] EVEN     = 2'd0;
    localparam logic [1:0] ODD      = 2'd1;
    localparam logic [1:0] SCAN     = 2'd2;

    logic [2:0]              state;
    logic [5:0]              trial_bit;
    logic [SETTLE_WIDTH-1:0] settle_count;
    logic [WORD_WIDTH-1:0]   word_count;
    logic                    counted;
    logic                    last_trial;
    logic [BITS-1:0]         valid;
    logic [BITS-1:0]         ended;

    assign valid      = slicer == SCAN ? scan_valid : data_valid;
    assign counted    = &valid;
    assign last_trial = trial_bit[0];

    // ========================================================================
    // Controller
    // ========================================================================

    // The trial code lives in the register block's trim register, so the
    // controller holds only the bit under trial, the slicer and the timers.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= IDLE;
            slicer       <= EVEN;
            trial_bit    <= '0;
            settle_count <= '0;
            word_count   <= '0;
            done         <= 1'b0;
        end else if (start) begin
            state  <= PRESET;
            slicer <= EVEN;
            done   <= 1'b0;
        end else if (!enable) begin
            state <= IDLE;
        end else begin
            case (state)
                IDLE: ;
                PRESET: begin
                    state        <= SETTLING;
                    trial_bit    <= 6'd32;
                    settle_count <= '0;
                end
                SETTLING:
                    if (settle_count >= SETTLE_WIDTH'(SETTLE)) begin
                        state      <= COUNTING;
                        word_count <= '0;
                    end else
                        settle_count <= settle_count + 1'b1;
                COUNTING:
                    if (counted) begin
                        word_count <= word_count + 1'b1;
                        if (word_count == WORD_WIDTH'(WORDS - 1))
                            state <= DECIDING;
                    end
                DECIDING: begin
                    trial_bit    <= trial_bit >> 1;
                    settle_count <= '0;
                    if (!last_trial)
                        state <= SETTLING;
                    else if (slicer == SCAN) begin
                        state <= IDLE;
                        done  <= 1'b1;
                    end else begin
                        state  <= PRESET;
                        slicer <= slicer + 2'd1;
                    end
                end
                default: state <= IDLE;
            endcase
        end
    end

    // ========================================================================
    // Each bit
    // ========================================================================

    for (genvar b = 0; b < BITS; b++) begin : bits
        logic [7:0]              decisions;
        logic [3:0]              word_ones;
        logic [ONES_WIDTH:0]     sum;
        logic [ONES_WIDTH-1:0]   ones;
        logic                    keep;
        logic [5:0]              current;
        logic [5:0]              kept;

        for (genvar i = 0; i < 8; i++) begin : decided
            assign decisions[i] = slicer == SCAN ? scan_words[8*b + i]
                                : slicer == ODD  ? data_words[16*b + 2*i + 1]
                                :                  data_words[16*b + 2*i];
        end

        always_comb begin
            word_ones = '0;
            for (int i = 0; i < 8; i++)
                word_ones = word_ones + 4'(decisions[i]);
        end

        // Ones saturate at half the count, where the bit is kept.
        assign sum  = (ONES_WIDTH + 1)'(ones) + (ONES_WIDTH + 1)'(word_ones);
        assign keep = ones == ONES_WIDTH'(HALF);

        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n)
                ones <= '0;
            else if (state == SETTLING)
                ones <= '0;
            else if (state == COUNTING && counted && valid[b])
                ones <= sum >= (ONES_WIDTH + 1)'(HALF) ? ONES_WIDTH'(HALF) : sum[ONES_WIDTH-1:0];
        end

        // Trial code now in the slicer's trim register
        assign current = slicer == SCAN ? trim_scan[6*b +: 6]
                       : slicer == ODD  ? trim_odd[6*b +: 6]
                       :                  trim_even[6*b +: 6];
        assign kept    = keep ? current : current & ~trial_bit;

        assign load[b]          = enable && (state == PRESET || state == DECIDING);
        assign code[6*b +: 6]   = state == PRESET ? 6'd32 : kept | (trial_bit >> 1);
        assign ended[b]         = enable && state == DECIDING && last_trial;

        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                flag_even[b] <= 1'b0;
                flag_odd[b]  <= 1'b0;
                flag_scan[b] <= 1'b0;
            end else if (start) begin
                flag_even[b] <= 1'b0;
                flag_odd[b]  <= 1'b0;
                flag_scan[b] <= 1'b0;
            end else if (ended[b]) begin
                if (slicer == EVEN)
                    flag_even[b] <= kept == 6'd0 || kept == 6'd63;
                if (slicer == ODD)
                    flag_odd[b]  <= kept == 6'd0 || kept == 6'd63;
                if (slicer == SCAN)
                    flag_scan[b] <= kept == 6'd0 || kept == 6'd63;
            end
        end
    end

endmodule
