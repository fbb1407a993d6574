// ----------------------------------------------------------------------------
// link_logic.sv   logic of the 16-bit data slice
// ----------------------------------------------------------------------------

module link_logic #(
    parameter int BITS = 16
) (
    input  logic               clk,
    input  logic               reset_n,
    output logic               rx_divider_reset,
    output logic               tx_divider_reset,

    // Receive bits
    input  logic [BITS-1:0]    rx_data_clock,
    input  logic [BITS-1:0]    rx_scan_clock,
    input  logic [4*BITS-1:0]  rx_even,
    input  logic [4*BITS-1:0]  rx_odd,
    input  logic [4*BITS-1:0]  rx_scan,
    output logic [BITS-1:0]    cal,
    output logic [6*BITS-1:0]  trim_even,
    output logic [6*BITS-1:0]  trim_odd,
    output logic [6*BITS-1:0]  trim_scan,
    output logic [7*BITS-1:0]  scan_threshold,
    output logic [4*BITS-1:0]  data_select,
    output logic [4*BITS-1:0]  scan_select,
    output logic [16*BITS-1:0] data_weight,
    output logic [16*BITS-1:0] scan_weight,

    // Transmit
    input  logic               tx_clock,
    input  logic [15:0]        tx_word,
    output logic [7:0]         tx_data,
    output logic [1:0]         tx_pattern,
    output logic               clock_enable,

    // Core
    output logic [16*BITS-1:0] rx_word,
    output logic [BITS-1:0]    rx_valid,
    output logic               trained,
    output logic               failed,

    // Host
    input  logic [7:0]         reg_address,
    input  logic               reg_write,
    input  logic [15:0]        reg_write_data,
    output logic [15:0]        reg_read_data
);

    localparam logic [15:0] ALIGN_WORD = 16'h0F35;
    localparam logic [6:0]  MID_EYE    = 7'd64;

    // Control
    logic               start;
    logic               prbs_check;
    logic [1:0]         tx_source_control;
    logic               rx_order31;
    logic               code_override;
    logic               retry;
    logic [3:0]         retries;
    logic [3:0]         retries_made;
    logic [9:0]         window_cal;
    logic [9:0]         window_deskew;
    logic [9:0]         window_align;
    logic [7:0]         guard;
    logic [7:0]         stop_cycles;

    // Transmit schedule
    logic               schedule_start;
    logic               schedule_open;
    logic               stopping;
    logic               running;
    logic [1:0]         window;
    logic               step_open;
    logic               step_closed;
    logic [13:0]        wait_limit;
    logic               clock_moving;
    logic               clock_present;

    // Sequencer
    logic               recentre;
    logic               data_recentre;
    logic               offset_start;
    logic               deskew_start;
    logic               align_start;
    logic               load_codes;
    logic [1:0]         tx_source;
    logic [3:0]         state;
    logic               training;
    logic               offset_step;
    logic               deskew_step;
    logic               calibrating;
    logic [3:0]         timeouts;
    logic [BITS-1:0]    deskew_fail;
    logic [BITS-1:0]    align_fail;
    logic               sequencer_cal;

    // Each bit
    logic [16*BITS-1:0] data_read;
    logic [BITS-1:0]    data_valid;
    logic [BITS-1:0]    data_seen;
    logic [BITS-1:0]    data_moving;
    logic [8*BITS-1:0]  scan_read;
    logic [BITS-1:0]    scan_valid;
    logic [BITS-1:0]    scan_seen;
    logic [1:0]         trim_slicer;
    logic [BITS-1:0]    trim_load;
    logic [6*BITS-1:0]  trim_code;
    logic               calibrated;
    logic [BITS-1:0]    flag_even;
    logic [BITS-1:0]    flag_odd;
    logic [BITS-1:0]    flag_scan;
    logic [BITS-1:0]    offset_done;
    logic [6*BITS-1:0]  deskew_scan_code;
    logic [6*BITS-1:0]  deskew_data_code;
    logic [BITS-1:0]    deskew_recentre;
    logic [BITS-1:0]    deskew_done;
    logic [BITS-1:0]    deskew_failed;
    logic [BITS-1:0]    align_done;
    logic [BITS-1:0]    aligned_valid;
    logic [BITS-1:0]    align_load;
    logic [3:0]         align_offset;
    logic [3:0]         prbs_select;
    logic               prbs_selected;
    logic [15:0]        prbs_errors;
    logic               prbs_clear;

    // Registers of each bit
    logic [6*BITS-1:0]  register_data_code;
    logic [6*BITS-1:0]  register_scan_code;
    logic [6*BITS-1:0]  register_trim_even;
    logic [6*BITS-1:0]  register_trim_odd;
    logic [6*BITS-1:0]  register_trim_scan;
    logic [7*BITS-1:0]  register_threshold;
    logic [4*BITS-1:0]  register_offset;

    // Margin scan
    logic               scan_start;
    logic [3:0]         scan_bit;
    logic [5:0]         scan_first_code;
    logic [5:0]         scan_last_code;
    logic [6:0]         scan_first_level;
    logic [6:0]         scan_last_level;
    logic [15:0]        scan_window;
    logic               scan_pop;
    logic               scan_busy;
    logic               scan_done;
    logic [3:0]         scan_active_bit;
    logic [5:0]         scan_engine_code;
    logic [6:0]         scan_engine_threshold;
    logic               scan_engine_recentre;
    logic               scan_head_valid;
    logic [5:0]         scan_head_code;
    logic [6:0]         scan_head_level;
    logic [15:0]        scan_head_count;
    logic [5:0]         scan_head_frame;

    // PRBS check of the aligned words
    logic               prbs_check_before;
    logic               rx_order31_before;
    logic               prbs_restart;
    logic [15:0]        checked_word;
    logic               checked_valid;
    logic               checker_seeded;
    logic               checker_locked;

    // Transmit
    logic [15:0]        prbs_word;
    logic [15:0]        tx_selected;

    assign calibrating  = offset_step && !code_override;
    assign clock_moving = |data_moving;

    // ========================================================================
    // Registers and sequencer
    // ========================================================================

    regs #(.BITS(BITS)) registers (
        .clk               (clk),
        .reset_n           (reset_n),
        .address           (reg_address),
        .write             (reg_write),
        .write_data        (reg_write_data),
        .read_data         (reg_read_data),
        .start             (start),
        .prbs_check        (prbs_check),
        .tx_source         (tx_source_control),
        .rx_order31        (rx_order31),
        .code_override     (code_override),
        .state             (state),
        .trained           (trained),
        .failed            (failed),
        .timeouts          (timeouts),
        .clock_present     (clock_present),
        .tx_running        (running),
        .tx_window         (window),
        .retry             (retry),
        .retries           (retries),
        .retries_made      (retries_made),
        .window_cal        (window_cal),
        .window_deskew     (window_deskew),
        .window_align      (window_align),
        .guard             (guard),
        .stop_cycles       (stop_cycles),
        .clocks_seen       (data_seen & scan_seen),
        .flag_even         (flag_even),
        .flag_odd          (flag_odd),
        .flag_scan         (flag_scan),
        .deskew_fail       (deskew_fail),
        .align_fail        (align_fail),
        .data_code         (register_data_code),
        .scan_code         (register_scan_code),
        .trim_even         (register_trim_even),
        .trim_odd          (register_trim_odd),
        .trim_scan         (register_trim_scan),
        .scan_threshold    (register_threshold),
        .align_offset      (register_offset),
        .trim_hold         (calibrating),
        .load_trims        (trim_load),
        .trim_slicer       (trim_slicer),
        .trained_trim      (trim_code),
        .load_data_code    ({BITS{load_codes}} & deskew_done & ~deskew_failed),
        .trained_data_code (deskew_data_code),
        .load_scan_code    ({BITS{load_codes}}),
        .trained_scan_code (deskew_scan_code),
        .load_align        (align_load),
        .trained_offset    ({BITS{align_offset}}),
        .prbs_select       (prbs_select),
        .prbs_selected     (prbs_selected),
        .prbs_errors       (prbs_errors),
        .prbs_clear        (prbs_clear),
        .scan_start        (scan_start),
        .scan_bit          (scan_bit),
        .scan_first_code   (scan_first_code),
        .scan_last_code    (scan_last_code),
        .scan_first_level  (scan_first_level),
        .scan_last_level   (scan_last_level),
        .scan_window       (scan_window),
        .scan_pop          (scan_pop),
        .scan_busy         (scan_busy),
        .scan_done         (scan_done),
        .scan_head_valid   (scan_head_valid),
        .scan_head_code    (scan_head_code),
        .scan_head_level   (scan_head_level),
        .scan_head_count   (scan_head_count),
        .scan_head_frame   (scan_head_frame)
    );

    seq #(.BITS(BITS)) sequencer (
        .clk               (clk),
        .reset_n           (reset_n),
        .start             (start),
        .code_override     (code_override),
        .retry             (retry),
        .retries           (retries),
        .schedule_start    (schedule_start),
        .schedule_open     (schedule_open),
        .stopping          (stopping),
        .running           (running),
        .window            (window),
        .step_open         (step_open),
        .step_closed       (step_closed),
        .wait_limit        (wait_limit),
        .clock_moving      (clock_moving),
        .data_seen         (data_seen),
        .scan_seen         (scan_seen),
        .data_ready        (data_valid),
        .scan_ready        (scan_valid),
        .rx_divider_reset  (rx_divider_reset),
        .recentre          (recentre),
        .data_recentre     (data_recentre),
        .cal               (sequencer_cal),
        .offset_start      (offset_start),
        .offset_done       (offset_done),
        .deskew_start      (deskew_start),
        .deskew_done       (deskew_done),
        .deskew_failed     (deskew_failed),
        .load_codes        (load_codes),
        .align_start       (align_start),
        .align_done        (align_done),
        .state             (state),
        .training          (training),
        .offset_step       (offset_step),
        .deskew_step       (deskew_step),
        .trained           (trained),
        .failed            (failed),
        .timeouts          (timeouts),
        .deskew_fail       (deskew_fail),
        .align_fail        (align_fail),
        .clock_present     (clock_present),
        .retries_made      (retries_made)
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
        .tx_source_control (tx_source_control),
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

    // ========================================================================
    // Margin scan
    // ========================================================================

    scan #(.BITS(BITS)) margin_scan (
        .clk         (clk),
        .reset_n     (reset_n),
        .start       (scan_start),
        .abort       (training),
        .bit_select  (scan_bit),
        .first_code  (scan_first_code),
        .last_code   (scan_last_code),
        .first_level (scan_first_level),
        .last_level  (scan_last_level),
        .window      (scan_window),
        .home_code   (register_scan_code),
        .data_words  (data_read),
        .data_valid  (data_valid),
        .scan_words  (scan_read),
        .scan_valid  (scan_valid),
        .pop         (scan_pop),
        .busy        (scan_busy),
        .done        (scan_done),
        .active_bit  (scan_active_bit),
        .scan_code   (scan_engine_code),
        .threshold   (scan_engine_threshold),
        .recentre    (scan_engine_recentre),
        .head_valid  (scan_head_valid),
        .head_code   (scan_head_code),
        .head_level  (scan_head_level),
        .head_count  (scan_head_count),
        .head_frame  (scan_head_frame)
    );

    // ========================================================================
    // PRBS check of the aligned words
    // ========================================================================

    // The checkers seed again when checking is enabled or its order changes.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            prbs_check_before <= 1'b0;
            rx_order31_before <= 1'b0;
        end else begin
            prbs_check_before <= prbs_check;
            rx_order31_before <= rx_order31;
        end
    end

    // A new PRBS_SELECT seeds the checker on the newly selected bit.
    assign prbs_restart = (prbs_check && !prbs_check_before) || rx_order31 != rx_order31_before
                       || prbs_selected;
    assign checked_word  = rx_word[16*prbs_select +: 16];
    assign checked_valid = rx_valid[prbs_select] && prbs_check;

    prbs_checker #(.WIDTH(16)) word_checker (
        .clk     (clk),
        .reset_n (reset_n),
        .order31 (rx_order31),
        .restart (prbs_restart),
        .word    (checked_word),
        .valid   (checked_valid),
        .clear   (prbs_clear),
        .seeded  (checker_seeded),
        .locked  (checker_locked),
        .errors  (prbs_errors)
    );

    // ========================================================================
    // Offset calibration and word alignment, shared by the bits
    // ========================================================================

    // The trial codes go straight into the trim registers, which drive the DACs.
    ofscal #(.BITS(BITS)) offset_calibration (
        .clk        (clk),
        .reset_n    (reset_n),
        .start      (offset_start),
        .enable     (calibrating),
        .data_words (data_read),
        .data_valid (data_valid),
        .scan_words (scan_read),
        .scan_valid (scan_valid),
        .trim_even  (register_trim_even),
        .trim_odd   (register_trim_odd),
        .trim_scan  (register_trim_scan),
        .slicer     (trim_slicer),
        .load       (trim_load),
        .code       (trim_code),
        .done       (calibrated),
        .flag_even  (flag_even),
        .flag_odd   (flag_odd),
        .flag_scan  (flag_scan)
    );

    assign offset_done = {BITS{calibrated}};

    // Each bit's offset lives in its ALIGN register, which the search writes.
    align #(.BITS(BITS)) word_align (
        .clk           (clk),
        .reset_n       (reset_n),
        .start         (align_start),
        .word          (data_read),
        .valid         (data_valid),
        .override      (code_override),
        .offset        (register_offset),
        .load          (align_load),
        .found_offset  (align_offset),
        .done          (align_done),
        .aligned_word  (rx_word),
        .aligned_valid (aligned_valid)
    );

    // Received words are valid in mission mode only
    assign rx_valid = aligned_valid & {BITS{trained}};

    assign trim_even = register_trim_even;
    assign trim_odd  = register_trim_odd;
    assign trim_scan = register_trim_scan;

    // ========================================================================
    // Each bit
    // ========================================================================

    // Deskew, one controller for all bits in lock step
    deskew #(.BITS(BITS)) scan_deskew (
        .clk        (clk),
        .reset_n    (reset_n),
        .start      (deskew_start),
        .scan_word  (scan_read),
        .scan_valid (scan_valid),
        .scan_code  (deskew_scan_code),
        .recentre   (deskew_recentre),
        .done       (deskew_done),
        .failed     (deskew_failed),
        .data_code  (deskew_data_code)
    );

    for (genvar b = 0; b < BITS; b++) begin : bits
        logic [3:0]  even;
        logic [3:0]  odd;
        logic        scan_selected;
        logic [5:0]  data_code;
        logic [5:0]  scan_code;
        logic [6:0]  threshold;
        logic [3:0]  data_select_next;
        logic [3:0]  scan_select_next;
        logic [15:0] data_weight_next;
        logic [15:0] scan_weight_next;

        assign even = rx_even[4*b +: 4];
        assign odd  = rx_odd[4*b +: 4];

        // FIFOs
        rxfifo #(.WIDTH(8)) data_fifo (
            .write_clock (rx_data_clock[b]),
            .write_reset (rx_divider_reset),
            .write_data  ({odd[3], even[3], odd[2], even[2], odd[1], even[1], odd[0], even[0]}),
            .clk         (clk),
            .reset_n     (reset_n),
            .recentre    (recentre || data_recentre),
            .read_data   (data_read[16*b +: 16]),
            .read_valid  (data_valid[b]),
            .write_seen  (data_seen[b]),
            .write_moving (data_moving[b])
        );

        rxfifo #(.WIDTH(4)) scan_fifo (
            .write_clock (rx_scan_clock[b]),
            .write_reset (rx_divider_reset),
            .write_data  (rx_scan[4*b +: 4]),
            .clk         (clk),
            .reset_n     (reset_n),
            .recentre    (recentre || (deskew_step && deskew_recentre[b])
                                   || (scan_selected && scan_engine_recentre)),
            .read_data   (scan_read[8*b +: 8]),
            .read_valid  (scan_valid[b]),
            .write_seen  (scan_seen[b]),
            .write_moving ()
        );

        // Codes now driving the slice
        assign scan_selected = scan_busy && 32'(scan_active_bit) == b;
        assign data_code     = register_data_code[6*b +: 6];

        // The margin scan, then deskew, then calibration, then the registers
        assign scan_code = scan_selected                   ? scan_engine_code
                         : (deskew_step && !code_override) ? deskew_scan_code[6*b +: 6]
                         :                                   register_scan_code[6*b +: 6];
        assign threshold = scan_selected                   ? scan_engine_threshold
                         : (deskew_step && !code_override) ? MID_EYE
                         : calibrating                     ? MID_EYE
                         :                                   register_threshold[7*b +: 7];

        picode data_code_map (
            .code   (data_code),
            .select (data_select_next),
            .weight (data_weight_next)
        );

        picode scan_code_map (
            .code   (scan_code),
            .select (scan_select_next),
            .weight (scan_weight_next)
        );

        // Every slice control leaves from a register, so that no
        // combinational glitch reaches a DAC or an interpolator.
        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                cal[b]                   <= 1'b0;
                scan_threshold[7*b +: 7] <= MID_EYE;
                data_select[4*b +: 4]    <= 4'b0101;
                scan_select[4*b +: 4]    <= 4'b0101;
                data_weight[16*b +: 16]  <= 16'hFFFF;
                scan_weight[16*b +: 16]  <= 16'hFFFF;
            end else begin
                cal[b]                   <= sequencer_cal && !code_override;
                scan_threshold[7*b +: 7] <= threshold;
                data_select[4*b +: 4]    <= data_select_next;
                scan_select[4*b +: 4]    <= scan_select_next;
                data_weight[16*b +: 16]  <= data_weight_next;
                scan_weight[16*b +: 16]  <= scan_weight_next;
            end
        end
    end

    // ========================================================================
    // Transmit
    // ========================================================================

    prbs_generator pattern (
        .clk     (clk),
        .reset_n (reset_n),
        .order31 (tx_source == 2'd2),
        .word    (prbs_word)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tx_selected <= '0;
            tx_pattern  <= '0;
        end else begin
            tx_pattern <= tx_source;
            case (tx_source)
                2'd0:    tx_selected <= tx_word;
                2'd1:    tx_selected <= prbs_word;
                2'd2:    tx_selected <= prbs_word;
                default: tx_selected <= ALIGN_WORD;
            endcase
        end
    end

    txfifo transmit_fifo (
        .clk      (clk),
        .reset_n  (reset_n),
        .word     (tx_selected),
        .tx_clock (tx_clock),
        .tx_reset (tx_divider_reset),
        .tx_data  (tx_data)
    );

endmodule
