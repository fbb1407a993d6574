// ----------------------------------------------------------------------------
// schedule_pair.sv   unit bench top: sequencer with its transmit schedule
// ----------------------------------------------------------------------------

module schedule_pair #(
    parameter int BITS = 2
) (
    input  logic            clk,
    input  logic            reset_n,
    input  logic            start,
    input  logic            code_override,
    input  logic            retry,
    input  logic [3:0]      retries,
    input  logic [9:0]      window_cal,
    input  logic [9:0]      window_deskew,
    input  logic [9:0]      window_align,
    input  logic [7:0]      guard,
    input  logic [7:0]      stop_cycles,

    // Receive side, driven by the bench
    input  logic            clock_moving,
    input  logic [BITS-1:0] data_seen,
    input  logic [BITS-1:0] scan_seen,
    input  logic [BITS-1:0] data_ready,
    input  logic [BITS-1:0] scan_ready,
    input  logic [BITS-1:0] offset_done,
    input  logic [BITS-1:0] deskew_done,
    input  logic [BITS-1:0] deskew_failed,
    input  logic [BITS-1:0] align_done,

    output logic            clock_enable,
    output logic            tx_divider_reset,
    output logic            rx_divider_reset,
    output logic [1:0]      tx_source,
    output logic            running,
    output logic [1:0]      window,
    output logic            recentre,
    output logic            offset_start,
    output logic            deskew_start,
    output logic            align_start,
    output logic [3:0]      state,
    output logic            trained,
    output logic            failed,
    output logic [3:0]      timeouts,
    output logic            clock_present,
    output logic [3:0]      retries_made
);

    logic        schedule_start;
    logic        schedule_open;
    logic        stopping;
    logic        step_open;
    logic        step_closed;
    logic [13:0] wait_limit;

    seq #(.BITS(BITS)) sequencer (
        .clk              (clk),
        .reset_n          (reset_n),
        .start            (start),
        .code_override    (code_override),
        .retry            (retry),
        .retries          (retries),
        .schedule_start   (schedule_start),
        .schedule_open    (schedule_open),
        .stopping         (stopping),
        .running          (running),
        .window           (window),
        .step_open        (step_open),
        .step_closed      (step_closed),
        .wait_limit       (wait_limit),
        .clock_moving     (clock_moving),
        .data_seen        (data_seen),
        .scan_seen        (scan_seen),
        .data_ready       (data_ready),
        .scan_ready       (scan_ready),
        .rx_divider_reset (rx_divider_reset),
        .recentre         (recentre),
        .data_recentre    (),
        .cal              (),
        .offset_start     (offset_start),
        .offset_done      (offset_done),
        .deskew_start     (deskew_start),
        .deskew_done      (deskew_done),
        .deskew_failed    (deskew_failed),
        .load_codes       (),
        .align_start      (align_start),
        .align_done       (align_done),
        .state            (state),
        .training         (),
        .offset_step      (),
        .deskew_step      (),
        .trained          (trained),
        .failed           (failed),
        .timeouts         (timeouts),
        .deskew_fail      (),
        .align_fail       (),
        .clock_present    (clock_present),
        .retries_made     (retries_made)
    );

    txsched transmit_schedule (
        .clk               (clk),
        .reset_n           (reset_n),
        .start             (schedule_start),
        .schedule          (schedule_open),
        .code_override     (code_override),
        .window_cal        (window_cal),
        .window_deskew     (window_deskew),
        .window_align      (window_align),
        .guard             (guard),
        .stop_cycles       (stop_cycles),
        .tx_source_control (2'd0),
        .clock_enable      (clock_enable),
        .tx_divider_reset  (tx_divider_reset),
        .stopping          (stopping),
        .running           (running),
        .window            (window),
        .step_open         (step_open),
        .step_closed       (step_closed),
        .wait_limit        (wait_limit),
        .tx_source         (tx_source)
    );

endmodule
