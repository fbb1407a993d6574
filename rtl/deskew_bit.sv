// ----------------------------------------------------------------------------
// deskew_bit.sv   scan checker, walk and edge state of one bit
// ----------------------------------------------------------------------------

module deskew_bit (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start,
    input  logic [7:0] scan_word,
    input  logic       scan_valid,

    // Controller
    input  logic       locking,
    input  logic [5:0] offset,
    input  logic       step,
    input  logic       recentre_attempt,
    input  logic       restart_attempt,
    input  logic       count,
    input  logic       count_first,
    input  logic       judge_lock,
    input  logic       judge_edge,
    input  logic       last_candidate,
    input  logic [4:0] distance,
    input  logic       reach,
    input  logic       side_start,
    input  logic       finish,

    // Edge and centre arithmetic
    input  logic       serve,
    input  logic       right_side,
    input  logic       second_eye,
    input  logic [7:0] edge_offset,
    input  logic [8:0] centre,
    input  logic [5:0] centre_opposite,
    input  logic [5:0] mean_code,

    // State read by the controller and the arithmetic
    output logic       attending,
    output logic       arrived,
    output logic       seeded,
    output logic       locked,
    output logic       found,
    output logic [7:0] errors,
    output logic [7:0] first_errors,
    output logic [4:0] failing_distance,
    output logic       edge_open,
    output logic [7:0] left_offset,
    output logic [5:0] base,
    output logic [8:0] first_centre,

    // Slice and sequencer
    output logic [5:0] scan_code,
    output logic       recentre,
    output logic       done,
    output logic       failed,
    output logic [5:0] data_code
);

    localparam logic [1:0] SEARCH = 2'd0;
    localparam logic [1:0] BEYOND = 2'd1;
    localparam logic [1:0] FOUND  = 2'd2;

    logic [1:0]  side;
    logic        left_open;
    logic        zero_word;
    logic [6:0]  reference;

    logic        seeding;
    logic        restart;
    logic [14:0] stream;
    logic [7:0]  wrong;
    logic [3:0]  word_errors;
    logic        following;
    logic [5:0]  target;
    logic [5:0]  towards;
    logic [5:0]  stepped;

    // ========================================================================
    // PRBS7 checker
    // ========================================================================

    // A PRBS7 taken every second bit is PRBS7 again, x[n] = x[n-7] xor x[n-6].
    // stream[k] is x[n-7+k]: the reference in bits 6:0, this word above it.
    // A restart makes the word of its own cycle the seed, its bit 7 checked.
    assign restart = restart_attempt && attending;
    assign seeding = !seeded || restart;

    always_comb begin
        stream[6:0] = reference;
        for (int i = 0; i < 8; i++) begin
            if (seeding && i < 7) begin
                stream[7 + i] = scan_word[i];
                wrong[i]      = 1'b0;
            end else begin
                stream[7 + i] = stream[i] ^ stream[i + 1];
                wrong[i]      = scan_word[i] ^ stream[7 + i];
            end
        end
    end

    // Wrong bits of this word
    always_comb begin
        word_errors = '0;
        for (int i = 0; i < 8; i++)
            word_errors = word_errors + 4'(wrong[i]);
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            reference <= '1;
            seeded    <= 1'b0;
        end else if (scan_valid) begin
            reference <= stream[14:8];
            seeded    <= 1'b1;
        end else if (restart)
            seeded <= 1'b0;
    end

    // ========================================================================
    // Error count of one window
    // ========================================================================

    // A bit that has left the count keeps its last window's count, which is
    // the count at the code beyond its edge that the arithmetic reads.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            errors    <= '0;
            zero_word <= 1'b0;
        end else if (count && attending) begin
            errors    <= count_first ? 8'(word_errors) : errors + 8'(word_errors);
            zero_word <= (scan_word == '0) || (zero_word && !count_first);
        end
    end

    // ========================================================================
    // Walk
    // ========================================================================

    // Bits held at their lock while others try later codes, and failed bits,
    // stay at their base code.
    assign following = !failed && !(locking && locked);
    assign target    = base + (following ? offset : 6'd0);
    assign towards   = target - scan_code;
    assign arrived   = towards == '0;

    // Up for 1 to 32 codes ahead, down otherwise
    assign stepped = (towards <= 6'd32) ? scan_code + 6'd1 : scan_code - 6'd1;

    // Lock attempts count the bits not yet locked, edge searches the bits
    // whose side is still open.
    assign attending = !failed && (locking ? !locked : side != FOUND);
    assign found     = side == FOUND;
    assign recentre  = recentre_attempt && attending;
    assign data_code = base;

    // ========================================================================
    // Lock, edges and centres
    // ========================================================================

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            scan_code        <= '0;
            base             <= '0;
            locked           <= 1'b0;
            side             <= SEARCH;
            first_errors     <= '0;
            failing_distance <= '0;
            edge_open        <= 1'b0;
            left_offset      <= '0;
            left_open        <= 1'b0;
            first_centre     <= '0;
            done             <= 1'b0;
            failed           <= 1'b0;
        end else if (start) begin
            base   <= '0;
            locked <= 1'b0;
            side   <= SEARCH;
            done   <= 1'b0;
            failed <= 1'b0;
        end else begin
            if (step && !arrived)
                scan_code <= stepped;

            // A stream of zeros seeds the checker with zeros, so it fails
            if (judge_lock && attending) begin
                if (errors == '0 && !zero_word) begin
                    locked <= 1'b1;
                    base   <= scan_code;
                end else if (last_candidate) begin
                    failed <= 1'b1;
                    done   <= 1'b1;
                    base   <= scan_code;
                end
            end

            // A clean code beyond continues the search, because a lone noise
            // error next to a lock at the eye's edge would end the side early.
            if (judge_edge && attending)
                case (side)
                    SEARCH:
                        if (errors != '0) begin
                            first_errors     <= errors;
                            failing_distance <= distance;
                            side             <= reach ? FOUND : BEYOND;
                        end else if (reach) begin
                            side      <= FOUND;
                            edge_open <= 1'b1;
                        end
                    BEYOND:
                        if (errors == '0 && reach) begin
                            side      <= FOUND;
                            edge_open <= 1'b1;
                        end else if (errors == '0)
                            side <= SEARCH;
                        else
                            side <= FOUND;
                    default: ;
                endcase

            if (side_start && !failed) begin
                side      <= SEARCH;
                edge_open <= 1'b0;
            end

            // Left edge kept, then the eye's centre
            if (serve && !failed) begin
                if (!right_side) begin
                    left_offset <= edge_offset;
                    left_open   <= edge_open;
                end else if (left_open && edge_open) begin
                    failed <= 1'b1;
                    done   <= 1'b1;
                    base   <= scan_code;
                end else if (!second_eye) begin
                    first_centre <= centre;
                    base         <= centre_opposite;
                    locked       <= 1'b0;
                end else
                    base <= mean_code;
            end

            if (finish && !failed)
                done <= 1'b1;
        end
    end

endmodule
