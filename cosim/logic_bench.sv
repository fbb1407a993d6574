// ----------------------------------------------------------------------------
// logic_bench.sv   link_logic against the lane emulation
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module logic_bench;

    localparam int BITS       = 16;
    localparam int CLK_PERIOD = 2000;   // ps, 500 MHz

    // Host side, driven by the cocotb harness
    logic              clk            = 1'b0;
    logic              reset_n        = 1'b0;
    logic [15:0]       tx_word        = '0;
    logic [7:0]        reg_address    = '0;
    logic              reg_write      = 1'b0;
    logic [15:0]       reg_write_data = '0;

    logic              rx_divider_reset;
    logic              tx_divider_reset;
    logic [BITS-1:0]   rx_data_clock;
    logic [BITS-1:0]   rx_scan_clock;
    logic [4*BITS-1:0] rx_even;
    logic [4*BITS-1:0] rx_odd;
    logic [4*BITS-1:0] rx_scan;
    logic [BITS-1:0]   cal;
    logic [6*BITS-1:0] trim_even;
    logic [6*BITS-1:0] trim_odd;
    logic [6*BITS-1:0] trim_scan;
    logic [7*BITS-1:0] scan_threshold;
    logic [4*BITS-1:0] data_select;
    logic [4*BITS-1:0] scan_select;
    logic [16*BITS-1:0] data_weight;
    logic [16*BITS-1:0] scan_weight;
    logic              tx_clock;
    logic [7:0]        tx_data;
    logic [1:0]        tx_pattern;
    logic              clock_enable;
    logic [16*BITS-1:0] rx_word;
    logic [BITS-1:0]   rx_valid;
    logic              trained;
    logic              failed;
    logic [15:0]       reg_read_data;

    always #(CLK_PERIOD / 2) clk = !clk;

    link_logic #(
        .BITS(BITS)
    ) logic_under_test (
        .clk              (clk),
        .reset_n          (reset_n),
        .rx_divider_reset (rx_divider_reset),
        .tx_divider_reset (tx_divider_reset),
        .rx_data_clock    (rx_data_clock),
        .rx_scan_clock    (rx_scan_clock),
        .rx_even          (rx_even),
        .rx_odd           (rx_odd),
        .rx_scan          (rx_scan),
        .cal              (cal),
        .trim_even        (trim_even),
        .trim_odd         (trim_odd),
        .trim_scan        (trim_scan),
        .scan_threshold   (scan_threshold),
        .data_select      (data_select),
        .scan_select      (scan_select),
        .data_weight      (data_weight),
        .scan_weight      (scan_weight),
        .tx_clock         (tx_clock),
        .tx_word          (tx_word),
        .tx_data          (tx_data),
        .tx_pattern       (tx_pattern),
        .clock_enable     (clock_enable),
        .rx_word          (rx_word),
        .rx_valid         (rx_valid),
        .trained          (trained),
        .failed           (failed),
        .reg_address      (reg_address),
        .reg_write        (reg_write),
        .reg_write_data   (reg_write_data),
        .reg_read_data    (reg_read_data)
    );

    // The logic's own transmitter stands for the far end, whose forwarded clock
    // runs on through this end's start, as a far end's does.
    lane_model #(
        .BITS(BITS)
    ) lane (
        .clk              (clk),
        .rx_divider_reset (rx_divider_reset),
        .tx_divider_reset (tx_divider_reset),
        .clock_enable     (1'b1),
        .rx_data_clock    (rx_data_clock),
        .rx_scan_clock    (rx_scan_clock),
        .rx_even          (rx_even),
        .rx_odd           (rx_odd),
        .rx_scan          (rx_scan),
        .cal              (cal),
        .trim_even        (trim_even),
        .trim_odd         (trim_odd),
        .trim_scan        (trim_scan),
        .scan_threshold   (scan_threshold),
        .data_select      (data_select),
        .scan_select      (scan_select),
        .data_weight      (data_weight),
        .scan_weight      (scan_weight),
        .tx_clock         (tx_clock),
        .tx_data          (tx_data),
        .tx_pattern       (tx_pattern)
    );

endmodule
