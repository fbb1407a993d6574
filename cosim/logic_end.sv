// ----------------------------------------------------------------------------
// logic_end.sv   one end of the crosswise bench, link_logic and its host
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module logic_end #(
    parameter int BITS       = 16,
    parameter int CLK_PHASE  = 0        // ps, first rising edge of clk
) (
    output logic               clk,
    output logic               rx_divider_reset,
    output logic               tx_divider_reset,
    output logic               clock_enable,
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
    input  logic               tx_clock,
    output logic [7:0]         tx_data,
    output logic [1:0]         tx_pattern
);

    localparam int CLK_PERIOD = 2000;   // ps, 500 MHz

    // Host side, driven by the cocotb harness
    logic               reset_n        = 1'b0;
    logic [15:0]        tx_word        = '0;
    logic [7:0]         reg_address    = '0;
    logic               reg_write      = 1'b0;
    logic [15:0]        reg_write_data = '0;

    logic [16*BITS-1:0] rx_word;
    logic [BITS-1:0]    rx_valid;
    logic               trained;
    logic               failed;
    logic [15:0]        reg_read_data;

    initial begin
        clk = 1'b0;
        #(CLK_PHASE);
        forever begin
            clk = 1'b1;
            #(CLK_PERIOD / 2);
            clk = 1'b0;
            #(CLK_PERIOD / 2);
        end
    end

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

endmodule
