// ----------------------------------------------------------------------------
// lane_model.sv   bench emulation of the receive bits and ser8
// ----------------------------------------------------------------------------

`timescale 1ps / 1ps

module lane_model #(
    parameter int    BITS      = 16,
    parameter string SUBFOLDER = "."       // of the +cosim folder, this emulation's files
) (
    input  logic               clk,
    input  logic               rx_divider_reset,
    input  logic               tx_divider_reset,
    input  logic               clock_enable,
    output logic [BITS-1:0]    rx_data_clock,
    output logic [BITS-1:0]    rx_scan_clock,
    output logic [4*BITS-1:0]  rx_even,
    output logic [4*BITS-1:0]  rx_odd,
    output logic [4*BITS-1:0]  rx_scan,
    input  logic [BITS-1:0]    cal,
    input  logic [6*BITS-1:0]  trim_even,
    input  logic [6*BITS-1:0]  trim_odd,
    input  logic [6*BITS-1:0]  trim_scan,
    input  logic [7*BITS-1:0]  scan_threshold,
    input  logic [4*BITS-1:0]  data_select,
    input  logic [4*BITS-1:0]  scan_select,
    input  logic [16*BITS-1:0] data_weight,
    input  logic [16*BITS-1:0] scan_weight,
    output logic               tx_clock,
    input  logic [7:0]         tx_data,
    input  logic [1:0]         tx_pattern
);

    // ========================================================================
    // Constants
    // ========================================================================

    localparam int CODES        = 64;
    localparam int PATTERN      = 127;
    localparam int SLICERS      = 3;
    localparam int PERIOD       = 250;      // ps, forwarded clock
    localparam int UI           = 125;      // ps
    localparam int RESTART      = 3;        // 4 GHz periods from divider reset release to the first edge
    localparam int LATENCY      = 2;        // periods from a word's first decision to the wd edge before its launch
    localparam int LAUNCH       = 40;       // ps, demux outputs after the falling write clock edge
    localparam int LOOP_BASE    = 24;       // UI, loopback delay shared by every bit
    localparam int SLOTS        = 4096;     // loopback serial buffer
    localparam int NOISE_SIZE   = 4096;
    localparam int NEAR_SIGMAS  = 6;        // decisions this close to the threshold take noise
    localparam int GLOBAL_WORDS = 8;
    localparam int BIT_WORDS    = 8;
    localparam int TABLE_SIZE   = BITS * SLICERS * CODES * PATTERN;
    localparam int WINDOW_BITS  = 7;        // transmitted bits that set a slicer input
    localparam int EARLIER      = 5;        // bits of a window before the decided bit
    localparam int WINDOWS      = 128;
    localparam int WINDOW_SIZE  = WINDOWS + BITS * SLICERS * CODES;
    localparam int HALF         = 64;       // inverse of 2 modulo the pattern

    localparam int EVEN = 0;
    localparam int ODD  = 1;
    localparam int SCAN = 2;

    // ========================================================================
    // Tables and settings
    // ========================================================================

    logic signed [15:0] table_counts [0:TABLE_SIZE-1];
    logic signed [31:0] settings     [0:GLOBAL_WORDS+BIT_WORDS*BITS-1];
    logic signed [31:0] noise        [0:NOISE_SIZE-1];
    logic signed [31:0] windows      [0:WINDOW_SIZE-1];
    logic [SLOTS+7:0]   tx_bits      = '0;

    string  folder;
    integer noise_index = 0;
    integer trim_lsb    = 0;        // uV a code
    integer scan_lsb    = 0;
    integer tx_phase    = 0;        // ps
    integer tx_start    = 0;        // 4 GHz periods
    integer near        = -1;       // uV
    integer low_level   = 0;        // uV, settled low against Vref

    // Bench controls, written by the cocotb harness
    logic              load            = 1'b0;
    logic              loopback        = 1'b0;
    logic              corrupt         = 1'b0;
    logic              forward_hold    = 1'b0;
    logic [BITS-1:0]   data_clock_stop = '0;
    logic [BITS-1:0]   scan_clock_stop = '0;
    logic [8*BITS-1:0] inject          = '0;
    integer            scan_lead       = 0;     // 4 GHz periods that the scan decisions lead the data decisions
    integer            loads           = 0;
    logic              windows_read    = 1'b0;
    integer            code_errors     = 0;
    integer            control_errors  = 0;
    integer            tx_words        = 0;

    initial begin
        if (!$value$plusargs("cosim=%s", folder))
            folder = ".";
        for (int i = 0; i < GLOBAL_WORDS + BIT_WORDS * BITS; i++)
            settings[i] = 0;
        for (int i = 0; i < NOISE_SIZE; i++)
            noise[i] = 0;
        for (int i = 0; i < WINDOW_SIZE; i++)
            windows[i] = -1;
    end

    always @(posedge load) begin
        $readmemh({folder, "/", SUBFOLDER, "/table.hex"}, table_counts);
        $readmemh({folder, "/", SUBFOLDER, "/lane.hex"}, settings);
        $readmemh({folder, "/", SUBFOLDER, "/noise.hex"}, noise);
        for (int i = 0; i < WINDOW_SIZE; i++)
            windows[i] = -1;
        $readmemh({folder, "/", SUBFOLDER, "/window.hex"}, windows);
        windows_read = windows[WINDOW_SIZE - 1] >= 0;
        trim_lsb    = settings[0];
        scan_lsb    = settings[1];
        tx_phase    = settings[2];
        tx_start    = settings[3];
        near        = NEAR_SIGMAS * settings[4];
        low_level   = settings[5];
        noise_index = 0;
        loads       = loads + 1;
    end

    function automatic integer next_noise();
        noise_index = (noise_index + 1) % NOISE_SIZE;
        return noise[noise_index];
    endfunction

    function automatic integer first_period(input integer now, input integer phase);
        return (now <= phase) ? 0 : (now - phase + PERIOD - 1) / PERIOD;
    endfunction

    function automatic integer first_slot(input integer start, input integer delay);
        integer slot;
        slot = (start - tx_phase + SLOTS * UI) / UI - SLOTS - LOOP_BASE - delay;
        return ((slot % SLOTS) + SLOTS) % SLOTS;
    endfunction

    // ========================================================================
    // Interpolator code from select and weights
    // ========================================================================

    function automatic integer decode(input logic [3:0] select, input logic [15:0] weight);
        integer quadrant;
        integer moved;
        logic   towards_a;
        if ($isunknown({select, weight}))
            return -1;
        case (select)
            4'b0101: quadrant = 0;
            4'b0110: quadrant = 1;
            4'b1010: quadrant = 2;
            4'b1001: quadrant = 3;
            default: return -1;
        endcase

        // Unit j has moved when j >= 16 - step, high towards line a, low towards b
        towards_a = quadrant[0];
        moved = 0;
        for (int j = 0; j < 16; j++)
            if (weight[j] == towards_a)
                moved = moved + 1;
        if (moved == 16)
            return -1;
        for (int j = 0; j < 16; j++)
            if ((weight[j] == towards_a) != (j >= 16 - moved))
                return -1;
        return 16 * quadrant + moved;
    endfunction

    // Turns of the code circle, a code jump taken the short way round
    function automatic integer turn(input integer from, input integer to);
        integer moved;
        moved = ((to - from + 32 + CODES) % CODES) - 32;
        if (from + moved >= CODES)
            return 1;
        if (from + moved < 0)
            return -1;
        return 0;
    endfunction

    // ========================================================================
    // Forwarded clock
    // ========================================================================

    // The far end's clock lane runs while its enable is high and the bench
    // does not hold it, and every receive divider stops with it. A return
    // starts the dividers in the start states of a divider reset's release.
    // Silicon keeps their states over a stop, but an end resets its dividers
    // before it trains again.
    logic forwarded;

    assign forwarded = clock_enable === 1'b1 && !forward_hold;

    // ========================================================================
    // Receive bits
    // ========================================================================

    // Each slicer's 127 decisions at its code and threshold are kept as a bit
    // vector with its first three repeated, so that a demux word is one part
    // select. Only the decisions within NEAR_SIGMAS of the threshold are
    // decided again with noise.
    for (genvar b = 0; b < BITS; b++) begin : bits
        logic                 data_clock   = 1'b0;
        logic                 scan_clock   = 1'b0;
        logic [3:0]           even         = '0;
        logic [3:0]           odd          = '0;
        logic [3:0]           scan         = '0;
        logic [PATTERN+2:0]   even_cache   = '0;
        logic [PATTERN+2:0]   odd_cache    = '0;
        logic [PATTERN+2:0]   scan_cache   = '0;
        logic [PATTERN+2:0]   even_near    = '0;
        logic [PATTERN+2:0]   odd_near     = '0;
        logic [PATTERN+2:0]   scan_near    = '0;
        integer               phase        = 0;
        integer               offsets [0:2];
        integer               data_code    = 0;
        integer               scan_code    = 0;
        integer               data_turns   = 0;
        integer               scan_turns   = 0;
        integer               data_shift   = 0;     // turns modulo the pattern
        integer               scan_shift   = 0;
        integer               thresholds [0:2];
        logic                 calibrating  = 1'b0;
        logic [78:0]          data_key     = '1;     // load, cal, code and thresholds of the caches
        logic [46:0]          scan_key     = '1;
        integer               data_period  = 0;
        integer               scan_period  = 0;
        integer               data_sample  = 0;
        integer               scan_sample  = 0;
        integer               data_slot    = 0;
        integer               scan_slot    = 0;
        integer               data_words   = 0;

        assign rx_data_clock[b]  = data_clock;
        assign rx_scan_clock[b]  = scan_clock;
        assign rx_even[4*b +: 4] = even;
        assign rx_odd[4*b +: 4]  = odd;
        assign rx_scan[4*b +: 4] = scan;

        // Noise-free decisions of one slicer at its code, and those near the threshold
        task automatic refresh(input integer slicer, input integer code, output logic [PATTERN+2:0] decided,
                               output logic [PATTERN+2:0] close);
            integer base;
            integer threshold;
            integer difference;
            threshold = thresholds[slicer];
            if (calibrating) begin
                decided = {(PATTERN + 3){-threshold > 0}};
                close   = {(PATTERN + 3){threshold <= near && threshold >= -near}};
            end else begin
                base = ((b * SLICERS + slicer) * CODES + code) * PATTERN;
                for (int n = 0; n < PATTERN; n++) begin
                    difference = 100 * integer'(table_counts[base + n]) - threshold;
                    decided[n] = difference > 0;
                    close[n]   = difference <= near && difference >= -near;
                end
                decided[PATTERN +: 3] = decided[2:0];
                close[PATTERN +: 3]   = close[2:0];
            end
        endtask

        function automatic logic noisy(input integer slicer, input integer code, input integer sample);
            integer difference;
            difference = calibrating ? -thresholds[slicer]
                       : 100 * integer'(table_counts[((b * SLICERS + slicer) * CODES + code) * PATTERN
                                                     + sample % PATTERN]) - thresholds[slicer];
            return difference - next_noise() > 0;
        endfunction

        // Pattern index of the bit that a slicer's sample 0 decides at a code
        function automatic integer first_index(input integer slicer, input integer code);
            return windows[WINDOWS + (b * SLICERS + slicer) * CODES + code];
        endfunction

        // A decision of serial slot k at a code. The bits k - 5 to k + 1 pick the table sample
        // whose pattern holds the same window, and seven zeros, absent from PRBS7, take the settled low.
        function automatic logic through_eye(input integer slicer, input integer code, input integer slot);
            integer start;
            integer position;
            integer sample;
            integer difference;
            start    = ((slot - EARLIER) % SLOTS + SLOTS) % SLOTS;
            position = windows[tx_bits[start +: WINDOW_BITS]];
            if (position < 0) begin
                difference = low_level - thresholds[slicer];
            end else begin
                sample = (((position - first_index(slicer, code)) % PATTERN + PATTERN) * HALF) % PATTERN;
                difference = 100 * integer'(table_counts[((b * SLICERS + slicer) * CODES + code) * PATTERN
                                                         + sample]) - thresholds[slicer];
            end
            if (difference <= near && difference >= -near)
                return difference - next_noise() > 0;
            return difference > 0;
        endfunction

        // Settings of the bit at every load
        always @(loads) begin
            phase      = settings[GLOBAL_WORDS + BIT_WORDS * b + 3];
            offsets[0] = settings[GLOBAL_WORDS + BIT_WORDS * b + 0];
            offsets[1] = settings[GLOBAL_WORDS + BIT_WORDS * b + 1];
            offsets[2] = settings[GLOBAL_WORDS + BIT_WORDS * b + 2];
        end

        // Controls settle within the clk edge that moves them, so they are read 1 ps later
        always @(data_select[4*b +: 4], data_weight[16*b +: 16], scan_select[4*b +: 4],
                 scan_weight[16*b +: 16], trim_even[6*b +: 6], trim_odd[6*b +: 6], trim_scan[6*b +: 6],
                 scan_threshold[7*b +: 7], cal[b], loads) begin
            integer code;
            #1;
            code = decode(data_select[4*b +: 4], data_weight[16*b +: 16]);
            if (code < 0) begin
                if (rx_divider_reset === 1'b0)
                    code_errors = code_errors + 1;
            end else if (code != data_code) begin
                data_turns = data_turns + turn(data_code, code);
                data_code  = code;
            end
            code = decode(scan_select[4*b +: 4], scan_weight[16*b +: 16]);
            if (code < 0) begin
                if (rx_divider_reset === 1'b0)
                    code_errors = code_errors + 1;
            end else if (code != scan_code) begin
                scan_turns = scan_turns + turn(scan_code, code);
                scan_code  = code;
            end
            data_shift = ((data_turns % PATTERN) + PATTERN) % PATTERN;
            scan_shift = ((scan_turns % PATTERN) + PATTERN) % PATTERN;

            if ($isunknown({cal[b], trim_even[6*b +: 6], trim_odd[6*b +: 6], trim_scan[6*b +: 6],
                            scan_threshold[7*b +: 7]})) begin
                if (rx_divider_reset === 1'b0)
                    control_errors = control_errors + 1;
            end else begin
                calibrating   = cal[b];
                thresholds[0] = offsets[0] + (integer'(trim_even[6*b +: 6]) - 32) * trim_lsb;
                thresholds[1] = offsets[1] + (integer'(trim_odd[6*b +: 6]) - 32) * trim_lsb;
                thresholds[2] = offsets[2] + (integer'(trim_scan[6*b +: 6]) - 32) * trim_lsb;
                if (!calibrating)
                    thresholds[2] = thresholds[2] + (integer'(scan_threshold[7*b +: 7]) - 64) * scan_lsb;
            end
            if ({loads[7:0], calibrating, data_code[5:0], thresholds[0], thresholds[1]} != data_key) begin
                data_key = {loads[7:0], calibrating, data_code[5:0], thresholds[0], thresholds[1]};
                refresh(EVEN, data_code, even_cache, even_near);
                refresh(ODD, data_code, odd_cache, odd_near);
            end
            if ({loads[7:0], calibrating, scan_code[5:0], thresholds[2]} != scan_key) begin
                scan_key = {loads[7:0], calibrating, scan_code[5:0], thresholds[2]};
                refresh(SCAN, scan_code, scan_cache, scan_near);
            end
        end

        // Data demux and wd
        always begin
            data_clock = 1'b0;
            wait (rx_divider_reset === 1'b0 && forwarded && !data_clock_stop[b]);
            data_period = first_period($time, phase) + RESTART + settings[GLOBAL_WORDS + BIT_WORDS * b + 4];
            data_sample = (data_period - LATENCY + settings[GLOBAL_WORDS + BIT_WORDS * b + 6]) % PATTERN;
            data_slot   = first_slot(phase + (data_period - LATENCY) * PERIOD,
                                     settings[GLOBAL_WORDS + BIT_WORDS * b + 7]);
            #(phase + data_period * PERIOD - $time);
            while (rx_divider_reset === 1'b0 && forwarded && !data_clock_stop[b]) begin
                data_clock = 1'b1;
                #(2 * PERIOD);
                data_clock = 1'b0;
                #(LAUNCH);

                // Four periods decided before this launch, written at the next rising edge
                if (calibrating || (!loopback && tx_pattern === 2'd1)) begin
                    integer sample;
                    sample = data_sample + data_shift;
                    if (sample >= PATTERN)
                        sample = sample - PATTERN;
                    even = even_cache[sample +: 4];
                    odd  = odd_cache[sample +: 4];
                    if (even_near[sample +: 4] != 0 || odd_near[sample +: 4] != 0)
                        for (int i = 0; i < 4; i++) begin
                            if (even_near[sample + i])
                                even[i] = noisy(EVEN, data_code, sample + i);
                            if (odd_near[sample + i])
                                odd[i] = noisy(ODD, data_code, sample + i);
                        end
                end else begin
                    // Transmitted stream through the eye, a code wrap moving the decided bits by a period
                    integer even_slot;
                    integer odd_slot;
                    even_slot = data_slot + 2 * data_turns + first_index(EVEN, data_code) - first_index(EVEN, 0);
                    odd_slot  = data_slot + 2 * data_turns + first_index(ODD, data_code) - first_index(EVEN, 0);
                    for (int i = 0; i < 4; i++) begin
                        even[i] = through_eye(EVEN, data_code, even_slot + 2 * i);
                        odd[i]  = through_eye(ODD, data_code, odd_slot + 2 * i);
                    end
                end
                if (inject[8*b +: 8] != 0 && data_words % 8 == 0) begin
                    even[1] = !even[1];
                    inject[8*b +: 8] = inject[8*b +: 8] - 1;
                end

                data_words  = data_words + 1;
                data_sample = data_sample + 4;
                if (data_sample >= PATTERN)
                    data_sample = data_sample - PATTERN;
                data_slot = (data_slot + 8) % SLOTS;
                #(2 * PERIOD - LAUNCH);
            end
        end

        // Scan demux and ws
        always begin
            scan_clock = 1'b0;
            wait (rx_divider_reset === 1'b0 && forwarded && !scan_clock_stop[b]);
            scan_period = first_period($time, phase) + RESTART + settings[GLOBAL_WORDS + BIT_WORDS * b + 5];
            scan_sample = (scan_period - LATENCY + settings[GLOBAL_WORDS + BIT_WORDS * b + 6]) % PATTERN;
            scan_slot   = first_slot(phase + (scan_period - LATENCY) * PERIOD,
                                     settings[GLOBAL_WORDS + BIT_WORDS * b + 7]);
            #(phase + scan_period * PERIOD - $time);
            while (rx_divider_reset === 1'b0 && forwarded && !scan_clock_stop[b]) begin
                scan_clock = 1'b1;
                #(2 * PERIOD);
                scan_clock = 1'b0;
                #(LAUNCH);

                if (calibrating || (!loopback && tx_pattern === 2'd1)) begin
                    integer sample;
                    sample = ((scan_sample + scan_shift + scan_lead) % PATTERN + PATTERN) % PATTERN;
                    scan = scan_cache[sample +: 4];
                    if (scan_near[sample +: 4] != 0)
                        for (int i = 0; i < 4; i++)
                            if (scan_near[sample + i])
                                scan[i] = noisy(SCAN, scan_code, sample + i);
                end else begin
                    integer slot;
                    slot = scan_slot + 2 * (scan_turns + scan_lead) + first_index(SCAN, scan_code)
                         - first_index(EVEN, 0);
                    for (int i = 0; i < 4; i++)
                        scan[i] = through_eye(SCAN, scan_code, slot + 2 * i);
                end

                scan_sample = scan_sample + 4;
                if (scan_sample >= PATTERN)
                    scan_sample = scan_sample - PATTERN;
                scan_slot = (scan_slot + 8) % SLOTS;
                #(2 * PERIOD - LAUNCH);
            end
        end
    end

    // ========================================================================
    // ser8 and ck1
    // ========================================================================

    integer tx_period = 0;

    always begin
        tx_clock = 1'b0;
        wait (tx_divider_reset === 1'b0);
        tx_period = first_period($time, tx_phase) + RESTART + tx_start;
        #(tx_phase + tx_period * PERIOD - $time);
        while (tx_divider_reset === 1'b0) begin
            tx_clock = 1'b1;
            #(2 * PERIOD);
            tx_clock = 1'b0;

            // ser8 captures d0 to d7 on the falling edge and sends d0 first
            if ($isunknown(tx_data))
                control_errors = control_errors + 1;
            for (int i = 0; i < 8; i++) begin
                integer slot;
                slot = (($time - tx_phase) / UI + i) % SLOTS;
                tx_bits[slot] = (tx_data[i] === 1'b1) ^ (corrupt && slot % 16 == 0);
                if (slot < 8)
                    tx_bits[slot + SLOTS] = tx_bits[slot];
            end
            tx_words  = tx_words + 1;
            tx_period = tx_period + 4;
            #(2 * PERIOD);
        end
    end

endmodule
