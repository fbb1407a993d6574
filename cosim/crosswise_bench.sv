// ----------------------------------------------------------------------------
// crosswise_bench.sv   two ends wired crosswise through two lane emulations
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module crosswise_bench;

    localparam int BITS    = 16;
    localparam int PHASE_B = 700;       // ps, end B's clk after end A's

    logic                a_clk;
    logic                a_rx_divider_reset;
    logic                a_tx_divider_reset;
    logic                a_clock_enable;
    logic [BITS-1:0]     a_rx_data_clock;
    logic [BITS-1:0]     a_rx_scan_clock;
    logic [4*BITS-1:0]   a_rx_even;
    logic [4*BITS-1:0]   a_rx_odd;
    logic [4*BITS-1:0]   a_rx_scan;
    logic [BITS-1:0]     a_cal;
    logic [6*BITS-1:0]   a_trim_even;
    logic [6*BITS-1:0]   a_trim_odd;
    logic [6*BITS-1:0]   a_trim_scan;
    logic [7*BITS-1:0]   a_scan_threshold;
    logic [4*BITS-1:0]   a_data_select;
    logic [4*BITS-1:0]   a_scan_select;
    logic [16*BITS-1:0]  a_data_weight;
    logic [16*BITS-1:0]  a_scan_weight;
    logic                a_tx_clock;
    logic [7:0]          a_tx_data;
    logic [1:0]          a_tx_pattern;

    logic                b_clk;
    logic                b_rx_divider_reset;
    logic                b_tx_divider_reset;
    logic                b_clock_enable;
    logic [BITS-1:0]     b_rx_data_clock;
    logic [BITS-1:0]     b_rx_scan_clock;
    logic [4*BITS-1:0]   b_rx_even;
    logic [4*BITS-1:0]   b_rx_odd;
    logic [4*BITS-1:0]   b_rx_scan;
    logic [BITS-1:0]     b_cal;
    logic [6*BITS-1:0]   b_trim_even;
    logic [6*BITS-1:0]   b_trim_odd;
    logic [6*BITS-1:0]   b_trim_scan;
    logic [7*BITS-1:0]   b_scan_threshold;
    logic [4*BITS-1:0]   b_data_select;
    logic [4*BITS-1:0]   b_scan_select;
    logic [16*BITS-1:0]  b_data_weight;
    logic [16*BITS-1:0]  b_scan_weight;
    logic                b_tx_clock;
    logic [7:0]          b_tx_data;
    logic [1:0]          b_tx_pattern;

    // ========================================================================
    // Ends
    // ========================================================================

    logic_end #(
        .BITS      (BITS),
        .CLK_PHASE (0)
    ) end_a (
        .clk              (a_clk),
        .rx_divider_reset (a_rx_divider_reset),
        .tx_divider_reset (a_tx_divider_reset),
        .clock_enable     (a_clock_enable),
        .rx_data_clock    (a_rx_data_clock),
        .rx_scan_clock    (a_rx_scan_clock),
        .rx_even          (a_rx_even),
        .rx_odd           (a_rx_odd),
        .rx_scan          (a_rx_scan),
        .cal              (a_cal),
        .trim_even        (a_trim_even),
        .trim_odd         (a_trim_odd),
        .trim_scan        (a_trim_scan),
        .scan_threshold   (a_scan_threshold),
        .data_select      (a_data_select),
        .scan_select      (a_scan_select),
        .data_weight      (a_data_weight),
        .scan_weight      (a_scan_weight),
        .tx_clock         (a_tx_clock),
        .tx_data          (a_tx_data),
        .tx_pattern       (a_tx_pattern)
    );

    logic_end #(
        .BITS      (BITS),
        .CLK_PHASE (PHASE_B)
    ) end_b (
        .clk              (b_clk),
        .rx_divider_reset (b_rx_divider_reset),
        .tx_divider_reset (b_tx_divider_reset),
        .clock_enable     (b_clock_enable),
        .rx_data_clock    (b_rx_data_clock),
        .rx_scan_clock    (b_rx_scan_clock),
        .rx_even          (b_rx_even),
        .rx_odd           (b_rx_odd),
        .rx_scan          (b_rx_scan),
        .cal              (b_cal),
        .trim_even        (b_trim_even),
        .trim_odd         (b_trim_odd),
        .trim_scan        (b_trim_scan),
        .scan_threshold   (b_scan_threshold),
        .data_select      (b_data_select),
        .scan_select      (b_scan_select),
        .data_weight      (b_data_weight),
        .scan_weight      (b_scan_weight),
        .tx_clock         (b_tx_clock),
        .tx_data          (b_tx_data),
        .tx_pattern       (b_tx_pattern)
    );

    // ========================================================================
    // Lanes
    // ========================================================================

    // End A's transmitter and forwarded clock to end B's receive bits
    lane_model #(
        .BITS      (BITS),
        .SUBFOLDER ("ab")
    ) lane_ab (
        .clk              (b_clk),
        .rx_divider_reset (b_rx_divider_reset),
        .tx_divider_reset (a_tx_divider_reset),
        .clock_enable     (a_clock_enable),
        .rx_data_clock    (b_rx_data_clock),
        .rx_scan_clock    (b_rx_scan_clock),
        .rx_even          (b_rx_even),
        .rx_odd           (b_rx_odd),
        .rx_scan          (b_rx_scan),
        .cal              (b_cal),
        .trim_even        (b_trim_even),
        .trim_odd         (b_trim_odd),
        .trim_scan        (b_trim_scan),
        .scan_threshold   (b_scan_threshold),
        .data_select      (b_data_select),
        .scan_select      (b_scan_select),
        .data_weight      (b_data_weight),
        .scan_weight      (b_scan_weight),
        .tx_clock         (a_tx_clock),
        .tx_data          (a_tx_data),
        .tx_pattern       (a_tx_pattern)
    );

    // End B's transmitter and forwarded clock to end A's receive bits
    lane_model #(
        .BITS      (BITS),
        .SUBFOLDER ("ba")
    ) lane_ba (
        .clk              (a_clk),
        .rx_divider_reset (a_rx_divider_reset),
        .tx_divider_reset (b_tx_divider_reset),
        .clock_enable     (b_clock_enable),
        .rx_data_clock    (a_rx_data_clock),
        .rx_scan_clock    (a_rx_scan_clock),
        .rx_even          (a_rx_even),
        .rx_odd           (a_rx_odd),
        .rx_scan          (a_rx_scan),
        .cal              (a_cal),
        .trim_even        (a_trim_even),
        .trim_odd         (a_trim_odd),
        .trim_scan        (a_trim_scan),
        .scan_threshold   (a_scan_threshold),
        .data_select      (a_data_select),
        .scan_select      (a_scan_select),
        .data_weight      (a_data_weight),
        .scan_weight      (a_scan_weight),
        .tx_clock         (b_tx_clock),
        .tx_data          (b_tx_data),
        .tx_pattern       (b_tx_pattern)
    );

endmodule
