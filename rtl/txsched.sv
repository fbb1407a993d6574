// ----------------------------------------------------------------------------
// txsched.sv   transmit schedule of one end on its own timer
// ----------------------------------------------------------------------------

module txsched #(
    parameter int DIVIDER_CYCLES = 16,     // clk cycles of ser8 divider reset
    parameter int UNIT_WIDTH     = 10,     // window lengths in units of 16 clk cycles
    parameter int GUARD_WIDTH    = 8,
    parameter int STOP_WIDTH     = 8,
    parameter int TIME_WIDTH     = UNIT_WIDTH + 4
) (
    input  logic                   clk,
    input  logic                   reset_n,
    input  logic                   start,
    input  logic                   schedule,
    input  logic                   code_override,
    input  logic [UNIT_WIDTH-1:0]  window_cal,
    input  logic [UNIT_WIDTH-1:0]  window_deskew,
    input  logic [UNIT_WIDTH-1:0]  window_align,
    input  logic [GUARD_WIDTH-1:0] guard,
    input  logic [STOP_WIDTH-1:0]  stop_cycles,
    input  logic [1:0]             tx_source_control,

    // Forwarded clock and ser8
    output logic                   clock_enable,
    output logic                   tx_divider_reset,

    // Schedule
    output logic                   stopping,
    output logic                   running,
    output logic [1:0]             window,
    output logic                   step_open,
    output logic                   step_closed,
    output logic [TIME_WIDTH-1:0]  wait_limit,
    output logic [1:0]             tx_source
);

    localparam logic [1:0] PRBS7      = 2'd1;
    localparam logic [1:0] ALIGN_WORD = 2'd3;
    localparam logic [1:0] MISSION    = 2'd3;

    localparam int DIVIDER_WIDTH = $clog2(DIVIDER_CYCLES + 1);

    logic [UNIT_WIDTH-1:0]    length_cal;
    logic [UNIT_WIDTH-1:0]    length_deskew;
    logic [UNIT_WIDTH-1:0]    length_align;
    logic [GUARD_WIDTH-1:0]   guard_latched;
    logic [STOP_WIDTH-1:0]    stop_count;
    logic [DIVIDER_WIDTH-1:0] divider_count;
    logic                     held;
    logic [TIME_WIDTH-1:0]    window_time;

    logic [UNIT_WIDTH-1:0]    length_units;
    logic [TIME_WIDTH:0]      length;
    logic [TIME_WIDTH:0]      closing;
    logic [TIME_WIDTH:0]      cal_limit;

    // ========================================================================
    // Window in progress
    // ========================================================================

    always_comb
        case (window)
            2'd0:    length_units = length_cal;
            2'd1:    length_units = length_deskew;
            default: length_units = length_align;
        endcase

    assign length      = {1'b0, length_units, 4'd0};
    assign closing     = {1'b0, window_time} + (TIME_WIDTH + 1)'(guard_latched);
    assign step_open   = running && window_time >= TIME_WIDTH'(guard_latched);
    assign step_closed = running && window != MISSION && closing >= length;

    // The wait for a returning receive clock ends where calibration's would
    assign cal_limit  = {1'b0, length_cal, 4'd0} - (TIME_WIDTH + 1)'(guard_latched);
    assign wait_limit = cal_limit[TIME_WIDTH] ? '0 : cal_limit[TIME_WIDTH-1:0];

    // PRBS7 from a start to the alignment window, CONTROL's source after it.
    // With code_override set the host drives the slice, so CONTROL's source
    // goes out in every window.
    always_comb
        if (code_override || !(stopping || held || running))
            tx_source = tx_source_control;
        else if (!running || window < 2'd2)
            tx_source = PRBS7;
        else if (window == 2'd2)
            tx_source = ALIGN_WORD;
        else
            tx_source = tx_source_control;

    // ========================================================================
    // STOP, then the windows
    // ========================================================================

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            length_cal       <= '0;
            length_deskew    <= '0;
            length_align     <= '0;
            guard_latched    <= '0;
            stop_count       <= '0;
            divider_count    <= '0;
            stopping         <= 1'b0;
            held             <= 1'b0;
            running          <= 1'b0;
            window           <= 2'd0;
            window_time      <= '0;
            clock_enable     <= 1'b1;
            tx_divider_reset <= 1'b1;
        end else begin
            // ser8 restarts at every start, in the first cycles of STOP
            if (start) begin
                divider_count    <= '0;
                tx_divider_reset <= 1'b1;
            end else if (tx_divider_reset && (stopping || held || running)) begin
                if (divider_count >= DIVIDER_WIDTH'(DIVIDER_CYCLES - 1))
                    tx_divider_reset <= 1'b0;
                else
                    divider_count <= divider_count + 1'b1;
            end

            // Window lengths and guard are latched at every start, so that a
            // host write during an attempt changes only the next one.
            if (start || schedule) begin
                length_cal    <= window_cal;
                length_deskew <= window_deskew;
                length_align  <= window_align;
                guard_latched <= guard;
            end

            if (start) begin
                stop_count   <= stop_cycles;
                stopping     <= 1'b1;
                held         <= 1'b0;
                running      <= 1'b0;
                window       <= 2'd0;
                window_time  <= '0;
                clock_enable <= 1'b0;
            end else if (schedule) begin
                stopping     <= 1'b0;
                held         <= 1'b0;
                running      <= 1'b1;
                window       <= 2'd0;
                window_time  <= '0;
                clock_enable <= 1'b1;
            end else if (stopping) begin
                // Held until the sequencer opens the windows
                if (stop_count <= STOP_WIDTH'(1)) begin
                    stopping     <= 1'b0;
                    held         <= 1'b1;
                    clock_enable <= 1'b1;
                end else
                    stop_count <= stop_count - 1'b1;
            end else if (running) begin
                if (window != MISSION && {1'b0, window_time} + 1'b1 >= length) begin
                    window      <= window + 1'b1;
                    window_time <= '0;
                end else if (window_time != '1)
                    window_time <= window_time + 1'b1;
            end
        end
    end

endmodule
