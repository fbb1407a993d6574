// ----------------------------------------------------------------------------
// seq.sv   training sequencer with a time-out at every step
// ----------------------------------------------------------------------------

module seq #(
    parameter int BITS           = 16,
    parameter int DIVIDER_CYCLES = 16,      // clk cycles of divider reset
    parameter int ALIGN_SETTLE   = 64       // clk cycles before and after the data FIFO recentre
) (
    input  logic            clk,
    input  logic            reset_n,
    input  logic            start,
    input  logic            code_override,
    input  logic [15:0]     timeout,
    input  logic [1:0]      tx_source_control,

    // Clock detect
    input  logic [BITS-1:0] data_seen,
    input  logic [BITS-1:0] scan_seen,
    input  logic [BITS-1:0] data_ready,
    input  logic [BITS-1:0] scan_ready,
    output logic            rx_divider_reset,
    output logic            tx_divider_reset,
    output logic            recentre,
    output logic            data_recentre,

    // Training steps
    output logic            cal,
    output logic            offset_start,
    input  logic [BITS-1:0] offset_done,
    output logic            load_trims,
    output logic            deskew_start,
    input  logic [BITS-1:0] deskew_done,
    input  logic [BITS-1:0] deskew_failed,
    output logic            load_codes,
    output logic            align_start,
    input  logic [BITS-1:0] align_done,
    output logic            load_align,

    // Status
    output logic [1:0]      tx_source,
    output logic [3:0]      state,
    output logic            training,
    output logic            offset_step,
    output logic            deskew_step,
    output logic            trained,
    output logic            failed,
    output logic [3:0]      timeouts,
    output logic [BITS-1:0] deskew_fail,
    output logic [BITS-1:0] align_fail
);

    localparam logic [3:0] IDLE          = 4'd0;
    localparam logic [3:0] DIVIDER_RESET = 4'd1;
    localparam logic [3:0] CLOCK_DETECT  = 4'd2;
    localparam logic [3:0] OFFSET        = 4'd3;
    localparam logic [3:0] DESKEW        = 4'd4;
    localparam logic [3:0] ALIGN         = 4'd5;
    localparam logic [3:0] MISSION       = 4'd6;
    localparam logic [3:0] FAILED        = 4'd7;

    localparam logic [1:0] PRBS7         = 2'd1;
    localparam logic [1:0] ALIGN_WORD    = 2'd3;

    localparam int DIVIDER_WIDTH = $clog2(DIVIDER_CYCLES + 1);
    localparam int SETTLE_WIDTH  = $clog2(ALIGN_SETTLE + 1);

    logic [23:0]              step_count;
    logic                     timed_out;
    logic [1:0]               phase;
    logic [DIVIDER_WIDTH-1:0] divider_count;
    logic [SETTLE_WIDTH-1:0]  settle_count;
    logic                     settled;
    logic                     accepts_start;
    logic                     started;

    assign timed_out     = step_count[19:4] >= timeout;
    assign started       = step_count != '0;
    assign settled       = settle_count >= SETTLE_WIDTH'(ALIGN_SETTLE);
    assign accepts_start = state == IDLE || state == MISSION || state == FAILED;

    assign training      = !accepts_start;
    assign offset_step   = state == OFFSET;
    assign deskew_step   = state == DESKEW;
    assign trained       = state == MISSION;
    assign failed        = state == FAILED;
    assign cal           = state == OFFSET;

    // High in the last cycle of a step, so the registers take the engines'
    // codes at the edge where the multiplexers switch back to them. An
    // engine's done holds the last run's in a step's first cycle, so a step
    // ends in its second cycle at the earliest.
    assign load_trims    = state == OFFSET && (timed_out || (started && &offset_done));
    assign load_codes    = state == DESKEW && (timed_out || (started && &(deskew_done & ~deskew_failed)));
    assign load_align    = state == ALIGN  && (timed_out || (phase == 2'd3 && &align_done));

    // PRBS7 for deskew, the alignment word for alignment
    always_comb
        case (state)
            DESKEW:  tx_source = PRBS7;
            ALIGN:   tx_source = ALIGN_WORD;
            default: tx_source = tx_source_control;
        endcase

    // ========================================================================
    // Steps
    // ========================================================================

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state            <= IDLE;
            step_count       <= '0;
            phase            <= '0;
            divider_count    <= '0;
            settle_count     <= '0;
            rx_divider_reset <= 1'b1;
            tx_divider_reset <= 1'b1;
            recentre         <= 1'b0;
            data_recentre    <= 1'b0;
            offset_start     <= 1'b0;
            deskew_start     <= 1'b0;
            align_start      <= 1'b0;
            timeouts         <= '0;
            deskew_fail      <= '0;
            align_fail       <= '0;
        end else begin
            recentre      <= 1'b0;
            data_recentre <= 1'b0;
            offset_start  <= 1'b0;
            deskew_start  <= 1'b0;
            align_start   <= 1'b0;
            if (step_count != '1)
                step_count <= step_count + 24'd1;

            if (start && accepts_start) begin
                state            <= DIVIDER_RESET;
                divider_count    <= '0;
                rx_divider_reset <= 1'b1;
                tx_divider_reset <= 1'b1;
                timeouts         <= '0;
                deskew_fail      <= '0;
                align_fail       <= '0;
            end else
                case (state)
                    IDLE, MISSION, FAILED: ;

                    DIVIDER_RESET:
                        if (divider_count >= DIVIDER_WIDTH'(DIVIDER_CYCLES - 1)) begin
                            state            <= CLOCK_DETECT;
                            rx_divider_reset <= 1'b0;
                            tx_divider_reset <= 1'b0;
                            step_count       <= '0;
                            phase            <= '0;
                        end else
                            divider_count <= divider_count + 1'b1;

                    // Every FIFO's write clock seen, then every FIFO recentred
                    CLOCK_DETECT:
                        if (timed_out) begin
                            state       <= FAILED;
                            timeouts[0] <= 1'b1;
                        end else if (phase == 2'd0) begin
                            if (&data_seen && &scan_seen) begin
                                phase    <= 2'd1;
                                recentre <= 1'b1;
                            end
                        end else if (phase == 2'd1)
                            phase <= 2'd2;
                        else if (&data_ready && &scan_ready) begin
                            step_count <= '0;
                            if (code_override)
                                state <= MISSION;
                            else begin
                                state        <= OFFSET;
                                offset_start <= 1'b1;
                            end
                        end

                    // All 48 slicers at once
                    OFFSET:
                        if (load_trims) begin
                            state        <= timed_out ? FAILED : DESKEW;
                            timeouts[1]  <= timed_out;
                            step_count   <= '0;
                            deskew_start <= !timed_out;
                        end

                    // All 16 bits at once, a bit without a lock holds the step to its time-out
                    DESKEW:
                        if (load_codes) begin
                            state        <= timed_out ? FAILED : ALIGN;
                            timeouts[2]  <= timed_out;
                            deskew_fail  <= deskew_failed | ~deskew_done;
                            step_count   <= '0;
                            phase        <= '0;
                            settle_count <= '0;
                        end

                    // Settle on the new codes, recentre, settle, then align
                    ALIGN:
                        if (timed_out) begin
                            state       <= FAILED;
                            timeouts[3] <= 1'b1;
                            align_fail  <= ~align_done;
                        end else
                            case (phase)
                                2'd0:
                                    if (settled) begin
                                        phase         <= 2'd1;
                                        settle_count  <= '0;
                                        data_recentre <= 1'b1;
                                    end else
                                        settle_count <= settle_count + 1'b1;
                                2'd1:
                                    if (settled) begin
                                        phase       <= 2'd2;
                                        align_start <= 1'b1;
                                    end else
                                        settle_count <= settle_count + 1'b1;
                                2'd2:
                                    phase <= 2'd3;
                                2'd3:
                                    if (&align_done)
                                        state <= MISSION;
                                default: ;
                            endcase

                    default: state <= FAILED;
                endcase
        end
    end

endmodule
