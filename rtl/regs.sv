// ----------------------------------------------------------------------------
// regs.sv   host register block of the data slice
// ----------------------------------------------------------------------------

module regs #(
    parameter int BITS = 16
) (
    input  logic              clk,
    input  logic              reset_n,

    // Host port
    input  logic [7:0]        address,
    input  logic              write,
    input  logic [15:0]       write_data,
    output logic [15:0]       read_data,

    // Control and status
    output logic              start,
    output logic              prbs_check,
    output logic [1:0]        tx_source,
    output logic              rx_order31,
    output logic              code_override,
    input  logic [3:0]        state,
    input  logic              trained,
    input  logic              failed,
    input  logic [3:0]        timeouts,
    input  logic              clock_present,
    input  logic              tx_running,
    input  logic [1:0]        tx_window,
    input  logic [BITS-1:0]   clocks_seen,
    input  logic [BITS-1:0]   flag_even,
    input  logic [BITS-1:0]   flag_odd,
    input  logic [BITS-1:0]   flag_scan,
    input  logic [BITS-1:0]   deskew_fail,
    input  logic [BITS-1:0]   align_fail,

    // Transmit schedule and retry
    output logic              retry,
    output logic [3:0]        retries,
    input  logic [3:0]        retries_made,
    output logic [9:0]        window_cal,
    output logic [9:0]        window_deskew,
    output logic [9:0]        window_align,
    output logic [7:0]        guard,
    output logic [7:0]        stop_cycles,

    // Codes of each bit, loaded by training or written by the host
    output logic [6*BITS-1:0] data_code,
    output logic [6*BITS-1:0] scan_code,
    output logic [6*BITS-1:0] trim_even,
    output logic [6*BITS-1:0] trim_odd,
    output logic [6*BITS-1:0] trim_scan,
    output logic [7*BITS-1:0] scan_threshold,
    output logic [4*BITS-1:0] align_offset,
    input  logic [BITS-1:0]   load_trims,
    input  logic [6*BITS-1:0] trained_trim_even,
    input  logic [6*BITS-1:0] trained_trim_odd,
    input  logic [6*BITS-1:0] trained_trim_scan,
    input  logic [BITS-1:0]   load_data_code,
    input  logic [6*BITS-1:0] trained_data_code,
    input  logic [BITS-1:0]   load_scan_code,
    input  logic [6*BITS-1:0] trained_scan_code,
    input  logic [BITS-1:0]   load_align,
    input  logic [4*BITS-1:0] trained_offset,

    // Error counters
    input  logic [16*BITS-1:0] prbs_errors,
    output logic [BITS-1:0]    prbs_clear,

    // Margin scan
    output logic              scan_start,
    output logic [3:0]        scan_bit,
    output logic [5:0]        scan_first_code,
    output logic [5:0]        scan_last_code,
    output logic [6:0]        scan_first_level,
    output logic [6:0]        scan_last_level,
    output logic [15:0]       scan_window,
    output logic              scan_pop,
    input  logic              scan_busy,
    input  logic              scan_done,
    input  logic              scan_head_valid,
    input  logic [5:0]        scan_head_code,
    input  logic [6:0]        scan_head_level,
    input  logic [15:0]       scan_head_count,
    input  logic [5:0]        scan_head_frame
);

    localparam logic [7:0] CONTROL      = 8'h00;
    localparam logic [7:0] STATUS       = 8'h01;
    localparam logic [7:0] RETRY        = 8'h02;
    localparam logic [7:0] CLOCKS_SEEN  = 8'h03;
    localparam logic [7:0] FLAG_EVEN    = 8'h04;
    localparam logic [7:0] FLAG_ODD     = 8'h05;
    localparam logic [7:0] FLAG_SCAN    = 8'h06;
    localparam logic [7:0] DESKEW_FAIL  = 8'h07;
    localparam logic [7:0] ALIGN_FAIL   = 8'h08;
    localparam logic [7:0] WINDOW_CAL    = 8'h0A;
    localparam logic [7:0] WINDOW_DESKEW = 8'h0B;
    localparam logic [7:0] WINDOW_ALIGN  = 8'h0C;
    localparam logic [7:0] GUARD         = 8'h0D;
    localparam logic [7:0] STOP          = 8'h0E;
    localparam logic [3:0] CODES        = 4'h1;
    localparam logic [3:0] TRIM_DATA    = 4'h2;
    localparam logic [3:0] TRIM_SCAN    = 4'h3;
    localparam logic [3:0] ALIGN        = 4'h4;
    localparam logic [3:0] PRBS_ERRORS  = 4'h5;
    localparam logic [7:0] SCAN_CONTROL = 8'h60;
    localparam logic [7:0] SCAN_PHASE   = 8'h61;
    localparam logic [7:0] SCAN_LEVEL   = 8'h62;
    localparam logic [7:0] SCAN_WINDOW  = 8'h63;
    localparam logic [7:0] SCAN_POINT   = 8'h64;
    localparam logic [7:0] SCAN_RESULT  = 8'h65;
    localparam logic [7:0] SCAN_FRAME   = 8'h66;

    logic [3:0]  page;
    logic [3:0]  index;
    logic        index_in_range;
    logic        bit_write;
    logic [15:0] read_value;

    assign page           = address[7:4];
    assign index          = address[3:0];
    assign index_in_range = 32'(index) < BITS;
    assign bit_write      = write && index_in_range;

    // ========================================================================
    // Control and scan registers
    // ========================================================================

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start            <= 1'b0;
            prbs_check       <= 1'b0;
            tx_source        <= 2'd0;
            rx_order31       <= 1'b0;
            code_override    <= 1'b0;
            retry            <= 1'b0;
            retries          <= 4'd3;
            window_cal       <= 10'd64;
            window_deskew    <= 10'd768;
            window_align     <= 10'd32;
            guard            <= 8'd64;
            stop_cycles      <= 8'd128;
            scan_start       <= 1'b0;
            scan_bit         <= 4'd0;
            scan_first_code  <= 6'd0;
            scan_last_code   <= 6'd63;
            scan_first_level <= 7'd0;
            scan_last_level  <= 7'd127;
            scan_window      <= 16'd1024;
            scan_pop         <= 1'b0;
        end else begin
            start      <= write && address == CONTROL && write_data[0];
            scan_start <= write && address == SCAN_CONTROL && write_data[4];
            scan_pop   <= write && address == SCAN_RESULT;
            if (write)
                case (address)
                    CONTROL: begin
                        prbs_check    <= write_data[1];
                        tx_source     <= write_data[3:2];
                        rx_order31    <= write_data[4];
                        code_override <= write_data[5];
                        retry         <= write_data[6];
                    end
                    RETRY:         retries       <= write_data[3:0];
                    WINDOW_CAL:    window_cal    <= write_data[9:0];
                    WINDOW_DESKEW: window_deskew <= write_data[9:0];
                    WINDOW_ALIGN:  window_align  <= write_data[9:0];
                    GUARD:         guard         <= write_data[7:0];
                    STOP:          stop_cycles   <= write_data[7:0];
                    SCAN_CONTROL: scan_bit <= write_data[3:0];
                    SCAN_PHASE: begin
                        scan_first_code <= write_data[5:0];
                        scan_last_code  <= write_data[13:8];
                    end
                    SCAN_LEVEL: begin
                        scan_first_level <= write_data[6:0];
                        scan_last_level  <= write_data[14:8];
                    end
                    SCAN_WINDOW:  scan_window <= write_data;
                    default: ;
                endcase
        end
    end

    // ========================================================================
    // Codes of each bit
    // ========================================================================

    // A training load in the same cycle as a host write wins.
    for (genvar b = 0; b < BITS; b++) begin : codes
        always_ff @(posedge clk or negedge reset_n) begin
            if (!reset_n) begin
                data_code[6*b +: 6]      <= 6'd0;
                scan_code[6*b +: 6]      <= 6'd0;
                trim_even[6*b +: 6]      <= 6'd32;
                trim_odd[6*b +: 6]       <= 6'd32;
                trim_scan[6*b +: 6]      <= 6'd32;
                scan_threshold[7*b +: 7] <= 7'd64;
                align_offset[4*b +: 4]   <= 4'd0;
                prbs_clear[b]            <= 1'b0;
            end else begin
                prbs_clear[b] <= bit_write && page == PRBS_ERRORS && 32'(index) == b;
                if (bit_write && 32'(index) == b)
                    case (page)
                        CODES: begin
                            data_code[6*b +: 6] <= write_data[5:0];
                            scan_code[6*b +: 6] <= write_data[13:8];
                        end
                        TRIM_DATA: begin
                            trim_even[6*b +: 6] <= write_data[5:0];
                            trim_odd[6*b +: 6]  <= write_data[13:8];
                        end
                        TRIM_SCAN: begin
                            trim_scan[6*b +: 6]      <= write_data[5:0];
                            scan_threshold[7*b +: 7] <= write_data[14:8];
                        end
                        ALIGN:   align_offset[4*b +: 4] <= write_data[3:0];
                        default: ;
                    endcase
                if (load_trims[b]) begin
                    trim_even[6*b +: 6] <= trained_trim_even[6*b +: 6];
                    trim_odd[6*b +: 6]  <= trained_trim_odd[6*b +: 6];
                    trim_scan[6*b +: 6] <= trained_trim_scan[6*b +: 6];
                end
                if (load_data_code[b])
                    data_code[6*b +: 6] <= trained_data_code[6*b +: 6];
                if (load_scan_code[b])
                    scan_code[6*b +: 6] <= trained_scan_code[6*b +: 6];
                if (load_align[b])
                    align_offset[4*b +: 4] <= trained_offset[4*b +: 4];
            end
        end
    end

    // ========================================================================
    // Read
    // ========================================================================

    always_comb begin
        read_value = '0;
        case (address)
            CONTROL:       read_value = {9'd0, retry, code_override, rx_order31, tx_source, prbs_check, 1'b0};
            STATUS:        read_value = {tx_window, tx_running, clock_present, timeouts, 2'd0, failed, trained, state};
            RETRY:         read_value = {4'd0, retries_made, 4'd0, retries};
            WINDOW_CAL:    read_value = {6'd0, window_cal};
            WINDOW_DESKEW: read_value = {6'd0, window_deskew};
            WINDOW_ALIGN:  read_value = {6'd0, window_align};
            GUARD:         read_value = {8'd0, guard};
            STOP:          read_value = {8'd0, stop_cycles};
            CLOCKS_SEEN:  read_value = 16'(clocks_seen);
            FLAG_EVEN:    read_value = 16'(flag_even);
            FLAG_ODD:     read_value = 16'(flag_odd);
            FLAG_SCAN:    read_value = 16'(flag_scan);
            DESKEW_FAIL:  read_value = 16'(deskew_fail);
            ALIGN_FAIL:   read_value = 16'(align_fail);
            SCAN_CONTROL: read_value = {10'd0, scan_done, scan_busy, scan_bit};
            SCAN_PHASE:   read_value = {2'd0, scan_last_code, 2'd0, scan_first_code};
            SCAN_LEVEL:   read_value = {1'b0, scan_last_level, 1'b0, scan_first_level};
            SCAN_WINDOW:  read_value = scan_window;
            SCAN_POINT:   read_value = {scan_head_valid, scan_head_level, 2'd0, scan_head_code};
            SCAN_RESULT:  read_value = scan_head_count;
            SCAN_FRAME:   read_value = {10'd0, scan_head_frame};
            default:
                if (index_in_range)
                    case (page)
                        CODES:       read_value = {2'd0, scan_code[6*index +: 6], 2'd0, data_code[6*index +: 6]};
                        TRIM_DATA:   read_value = {2'd0, trim_odd[6*index +: 6], 2'd0, trim_even[6*index +: 6]};
                        TRIM_SCAN:   read_value = {1'b0, scan_threshold[7*index +: 7], 2'd0, trim_scan[6*index +: 6]};
                        ALIGN:       read_value = {12'd0, align_offset[4*index +: 4]};
                        PRBS_ERRORS: read_value = prbs_errors[16*index +: 16];
                        default:     read_value = '0;
                    endcase
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            read_data <= '0;
        else
            read_data <= read_value;
    end

endmodule
