// ----------------------------------------------------------------------------
// seq.sv   training sequencer inside the transmit schedule's windows
// ----------------------------------------------------------------------------

module seq #(
    parameter int BITS           = 16,
    parameter int DIVIDER_CYCLES = 16,      // clk cycles of divider reset
    parameter int ALIGN_SETTLE   = 64,      // clk cycles before and after the data FIFO recentre
    parameter int TIME_WIDTH     = 14,
    parameter int ARM            = 4,       // clk cycles after the divider reset before the clock is judged
    parameter int LOSS           = 8,       // clk cycles without a pointer move that lose the clock
    parameter int RETURN         = 8        // clk cycles of pointer moves in a row that return it
) (
    input  logic                  clk,
    input  logic                  reset_n,
    input  logic                  start,
    input  logic                  code_override,
    input  logic                  retry,
    input  logic [3:0]            retries,

    // Transmit schedule
    output logic                  schedule_start,
    output logic                  schedule_open,
    input  logic                  stopping,
    input  logic                  running,
    input  logic [1:0]            window,
    input  logic                  step_open,
    input  logic                  step_closed,
    input  logic [TIME_WIDTH-1:0] wait_limit,

    // Clock detect
    input  logic                  clock_moving,
    input  logic [BITS-1:0]       data_seen,
    input  logic [BITS-1:0]       scan_seen,
    input  logic [BITS-1:0]       data_ready,
    input  logic [BITS-1:0]       scan_ready,
    output logic                  rx_divider_reset,
    output logic                  recentre,
    output logic                  data_recentre,

    // Training steps
    output logic                  cal,
    output logic                  offset_start,
    input  logic [BITS-1:0]       offset_done,
    output logic                  deskew_start,
    input  logic [BITS-1:0]       deskew_done,
    input  logic [BITS-1:0]       deskew_failed,
    output logic                  load_codes,
    output logic                  align_start,
    input  logic [BITS-1:0]       align_done,

    // Status
    output logic [3:0]            state,
    output logic                  training,
    output logic                  offset_step,
    output logic                  deskew_step,
    output logic                  trained,
    output logic                  failed,
    output logic [3:0]            timeouts,
    output logic [BITS-1:0]       deskew_fail,
    output logic [BITS-1:0]       align_fail,
    output logic                  clock_present,
    output logic [3:0]            retries_made
);

    localparam logic [3:0] IDLE          = 4'd0;
    localparam logic [3:0] DIVIDER_RESET = 4'd1;
    localparam logic [3:0] CLOCK_DETECT  = 4'd2;
    localparam logic [3:0] OFFSET        = 4'd3;
    localparam logic [3:0] DESKEW        = 4'd4;
    localparam logic [3:0] ALIGN         = 4'd5;
    localparam logic [3:0] MISSION       = 4'd6;
    localparam logic [3:0] FAILED        = 4'd7;
    localparam logic [3:0] STOP          = 4'd8;
    localparam logic [3:0] CLOCK_LOST    = 4'd9;

    localparam int DIVIDER_WIDTH = $clog2(DIVIDER_CYCLES + 1);
    localparam int SETTLE_WIDTH  = $clog2(ALIGN_SETTLE + 1);
    localparam int ARM_WIDTH     = $clog2(ARM + 1);
    localparam int LOSS_WIDTH    = $clog2(LOSS + 1);
    localparam int RETURN_WIDTH  = $clog2(RETURN + 1);

    logic [2:0]               phase;
    logic [DIVIDER_WIDTH-1:0] divider_count;
    logic [SETTLE_WIDTH-1:0]  settle_count;
    logic [TIME_WIDTH-1:0]    wait_count;
    logic                     settled;
    logic                     divided;
    logic                     accepts_start;
    logic                     host_start;

    // Receive clock
    logic                     moving;
    logic [ARM_WIDTH-1:0]     arm_count;
    logic                     armed;
    logic [LOSS_WIDTH-1:0]    idle_count;
    logic [RETURN_WIDTH-1:0]  run_count;
    logic                     lost;
    logic                     lost_seen;
    logic                     watched;

    // Windows and time-outs
    logic [3:0]               timeout_step;
    logic                     timed_out;
    logic                     retrying;
    logic                     giving_up;
    logic                     offset_ends;
    logic                     align_ends;

    assign settled       = settle_count >= SETTLE_WIDTH'(ALIGN_SETTLE);
    assign divided       = divider_count >= DIVIDER_WIDTH'(DIVIDER_CYCLES - 1);
    assign accepts_start = state == IDLE || state == MISSION || state == FAILED || state == CLOCK_LOST;
    assign host_start    = start && accepts_start;

    assign training      = !(state == IDLE || state == MISSION || state == FAILED);
    assign offset_step   = state == OFFSET;
    assign deskew_step   = state == DESKEW;
    assign trained       = state == MISSION;
    assign failed        = state == FAILED;
    assign cal           = state == OFFSET;

    // ========================================================================
    // Receive clock loss and return
    // ========================================================================

    // The clock is judged only from ARM cycles after the receive dividers
    // leave reset, since their FIFO pointers stand still while held.
    assign armed = arm_count >= ARM_WIDTH'(ARM);
    assign lost  = armed && idle_count >= LOSS_WIDTH'(LOSS);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            moving        <= 1'b0;
            arm_count     <= '0;
            idle_count    <= '0;
            run_count     <= '0;
            clock_present <= 1'b0;
        end else begin
            moving <= clock_moving;
            if (rx_divider_reset) begin
                arm_count     <= '0;
                idle_count    <= '0;
                run_count     <= '0;
                clock_present <= 1'b0;
            end else if (!armed)
                arm_count <= arm_count + 1'b1;
            else if (moving) begin
                idle_count <= '0;
                if (run_count >= RETURN_WIDTH'(RETURN - 1))
                    clock_present <= 1'b1;
                else
                    run_count <= run_count + 1'b1;
            end else begin
                run_count <= '0;
                if (idle_count >= LOSS_WIDTH'(LOSS - 1))
                    clock_present <= 1'b0;
                if (!lost)
                    idle_count <= idle_count + 1'b1;
            end
        end
    end

    // A loss leaves every step and mission mode. FAILED restarts only on a
    // return after a loss, so that a time-out with the clock present stays.
    assign watched = state == DIVIDER_RESET || state == CLOCK_DETECT || state == OFFSET
                  || state == DESKEW || state == ALIGN || state == MISSION;

    // ========================================================================
    // Windows, time-outs and starts
    // ========================================================================

    // Each step times out where its window ends less the guard. The wait
    // for a returning clock times out where calibration's window would.
    always_comb begin
        timeout_step = '0;
        case (state)
            DIVIDER_RESET, CLOCK_DETECT:
                timeout_step[0] = running && (window != 2'd0 || step_closed);
            OFFSET:
                timeout_step[1] = running && (window != 2'd0 || step_closed);
            DESKEW:
                timeout_step[2] = running && (window > 2'd1 || (window == 2'd1 && step_closed));
            ALIGN:
                timeout_step[3] = phase != 3'd5 && running && (window > 2'd2 || (window == 2'd2 && step_closed));
            CLOCK_LOST:
                timeout_step[0] = !clock_present && wait_count >= wait_limit;
            default: ;
        endcase
    end

    assign timed_out = |timeout_step && !host_start && !(watched && lost);
    assign retrying  = timed_out && retry && retries_made < retries;
    assign giving_up = timed_out && !retrying;

    // A start stops this end's forwarded clock. The windows open at the
    // later of the STOP's end and the receive clock's return, on a return
    // after a loss, and at a final time-out of the wait, so that the
    // transmitter still ends in its mission window.
    assign schedule_start = host_start || retrying;
    assign schedule_open  = !schedule_start
                         && ((state == STOP && divided && !rx_divider_reset && !stopping && clock_present)
                          || (state == CLOCK_LOST && clock_present)
                          || (state == FAILED && clock_present && lost_seen)
                          || (state == CLOCK_LOST && giving_up && !running));

    // High in the last cycle of a step, so the registers take deskew's codes
    // at the edge where the multiplexers switch back to them. An engine's
    // done holds the last run's in a step's first cycle, so a step ends in
    // its second cycle at the earliest.
    assign offset_ends = state == OFFSET && (timeout_step[1] || (phase != 3'd0 && &offset_done));
    assign load_codes  = state == DESKEW && phase == 3'd2
                      && (timeout_step[2] || &(deskew_done & ~deskew_failed));
    assign align_ends  = state == ALIGN && phase != 3'd5 && (timeout_step[3] || (phase == 3'd4 && &align_done));

    // ========================================================================
    // Steps
    // ========================================================================

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state            <= IDLE;
            phase            <= '0;
            divider_count    <= '0;
            settle_count     <= '0;
            wait_count       <= '0;
            lost_seen        <= 1'b0;
            rx_divider_reset <= 1'b1;
            recentre         <= 1'b0;
            data_recentre    <= 1'b0;
            offset_start     <= 1'b0;
            deskew_start     <= 1'b0;
            align_start      <= 1'b0;
            timeouts         <= '0;
            deskew_fail      <= '0;
            align_fail       <= '0;
            retries_made     <= '0;
        end else begin
            recentre      <= 1'b0;
            data_recentre <= 1'b0;
            offset_start  <= 1'b0;
            deskew_start  <= 1'b0;
            align_start   <= 1'b0;
            if (lost)
                lost_seen <= 1'b1;
            if (state == CLOCK_LOST && wait_count != '1)
                wait_count <= wait_count + 1'b1;

            if (schedule_start) begin
                // STOP, with the receive dividers reset in its first cycles
                state            <= STOP;
                divider_count    <= '0;
                rx_divider_reset <= 1'b1;
                timeouts         <= '0;
                deskew_fail      <= '0;
                align_fail       <= '0;
                retries_made     <= host_start ? 4'd0 : retries_made + 1'b1;
            end else if (schedule_open && !giving_up) begin
                // Window 0, the receive steps restarted with the transmitter
                state       <= DIVIDER_RESET;
                phase       <= '0;
                lost_seen   <= 1'b0;
                timeouts    <= '0;
                deskew_fail <= '0;
                align_fail  <= '0;
            end else if (watched && lost) begin
                state      <= CLOCK_LOST;
                wait_count <= '0;
            end else if (timed_out) begin
                state    <= FAILED;
                timeouts <= timeouts | timeout_step;
                if (timeout_step[2])
                    deskew_fail <= phase == 3'd2 ? deskew_failed | ~deskew_done : '1;
                if (timeout_step[3])
                    align_fail <= ~align_done;
            end else
                case (state)
                    IDLE, MISSION, FAILED, CLOCK_LOST: ;

                    STOP:
                        if (!divided)
                            divider_count <= divider_count + 1'b1;
                        else if (rx_divider_reset)
                            rx_divider_reset <= 1'b0;
                        else if (!stopping) begin
                            state      <= CLOCK_LOST;
                            wait_count <= '0;
                        end

                    // The guard, then the receive dividers reset
                    DIVIDER_RESET:
                        if (phase == 3'd0) begin
                            if (running && (code_override || (window == 2'd0 && step_open))) begin
                                phase            <= 3'd1;
                                divider_count    <= '0;
                                rx_divider_reset <= 1'b1;
                            end
                        end else if (!divided)
                            divider_count <= divider_count + 1'b1;
                        else begin
                            state            <= CLOCK_DETECT;
                            phase            <= '0;
                            rx_divider_reset <= 1'b0;
                        end

                    // Every FIFO's write clock seen, then every FIFO recentred
                    CLOCK_DETECT:
                        if (phase == 3'd0) begin
                            if (&data_seen && &scan_seen) begin
                                phase    <= 3'd1;
                                recentre <= 1'b1;
                            end
                        end else if (phase == 3'd1)
                            phase <= 3'd2;
                        else if (&data_ready && &scan_ready) begin
                            phase <= '0;
                            if (code_override)
                                state <= MISSION;
                            else begin
                                state        <= OFFSET;
                                offset_start <= 1'b1;
                            end
                        end

                    // All 48 slicers at once
                    OFFSET:
                        if (offset_ends) begin
                            state <= DESKEW;
                            phase <= '0;
                        end else
                            phase <= 3'd1;

                    // All 16 bits at once from the guard after window 1 opens
                    DESKEW:
                        case (phase)
                            3'd0:
                                if (running && window == 2'd1 && step_open) begin
                                    phase        <= 3'd1;
                                    deskew_start <= 1'b1;
                                end
                            3'd1:
                                phase <= 3'd2;
                            default:
                                if (load_codes) begin
                                    state        <= ALIGN;
                                    phase        <= '0;
                                    settle_count <= '0;
                                    deskew_fail  <= deskew_failed | ~deskew_done;
                                end
                        endcase

                    // Settle on the new codes, recentre, settle, align, then
                    // mission mode from the guard after window 3 opens
                    ALIGN:
                        case (phase)
                            3'd0:
                                if (running && window == 2'd2 && step_open)
                                    phase <= 3'd1;
                            3'd1:
                                if (settled) begin
                                    phase         <= 3'd2;
                                    settle_count  <= '0;
                                    data_recentre <= 1'b1;
                                end else
                                    settle_count <= settle_count + 1'b1;
                            3'd2:
                                if (settled) begin
                                    phase       <= 3'd3;
                                    align_start <= 1'b1;
                                end else
                                    settle_count <= settle_count + 1'b1;
                            3'd3:
                                phase <= 3'd4;
                            3'd4:
                                if (align_ends)
                                    phase <= 3'd5;
                            default:
                                if (running && window == 2'd3 && step_open)
                                    state <= MISSION;
                        endcase

                    default: state <= FAILED;
                endcase
        end
    end

endmodule
