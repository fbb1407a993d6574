// ----------------------------------------------------------------------------
// deskew_centre.sv   edge, centre and data code of one bit
// ----------------------------------------------------------------------------

module deskew_centre (
    input  logic       right_side,
    input  logic [7:0] first_errors,
    input  logic [7:0] errors,
    input  logic [4:0] failing_distance,
    input  logic       edge_open,
    input  logic [5:0] lock,
    input  logic [7:0] left_offset,
    input  logic [8:0] first_centre,
    output logic [7:0] edge_offset,
    output logic [8:0] centre,
    output logic [5:0] centre_opposite,
    output logic [5:0] mean_code
);

    logic [11:0]       eight_first;
    logic [11:0]       rise;
    logic [2:0]        quarters;
    logic signed [7:0] distance;
    logic signed [7:0] half_offset;
    logic signed [7:0] fitted_offset;
    logic [8:0]        centre_difference;
    logic [9:0]        mean_sixteenths;

    // ========================================================================
    // Edge in quarter codes from the lock
    // ========================================================================

    // The line through E1 and E2 meets zero errors E1 / (E2 - E1) codes back
    // towards the lock. Rounding that to a quarter compares 8 E1 against 1, 3,
    // 5 and 7 times E2 - E1. A tie goes to the higher code on either side, as
    // the model's floor(4 x + 1/2) does on unwrapped codes.
    assign eight_first = {4'd0, first_errors} << 3;
    assign rise        = 12'(errors - first_errors);

    always_comb begin
        quarters = '0;
        for (int j = 1; j <= 4; j++)
            if (right_side ? eight_first > 12'(2 * j - 1) * rise
                           : eight_first >= 12'(2 * j - 1) * rise)
                quarters = quarters + 3'd1;
    end

    assign distance      = $signed({3'd0, failing_distance});
    assign half_offset   = right_side ? 8'sd4 * distance - 8'sd2 : 8'sd2 - 8'sd4 * distance;
    assign fitted_offset = right_side ? 8'sd4 * distance - $signed({5'd0, quarters})
                                      : $signed({5'd0, quarters}) - 8'sd4 * distance;

    // The code 32 on samples the neighbouring bit, so an open side ends at 31.5
    always_comb
        if (edge_open)
            edge_offset = right_side ? 8'sd126 : -8'sd126;
        else if (errors > first_errors)
            edge_offset = fitted_offset;
        else
            edge_offset = half_offset;

    // ========================================================================
    // Centres in eighth codes
    // ========================================================================

    assign centre          = {lock, 3'd0} + 9'($signed(left_offset)) + 9'($signed(edge_offset));
    assign centre_opposite = 6'((centre + 9'd4) >> 3) + 6'd32;

    // Circular mean of the first centre and the second less 32 codes, in
    // sixteenth codes, then rounded once to a code.
    assign centre_difference = centre - first_centre;
    assign mean_sixteenths   = {first_centre, 1'b0} + {1'b0, centre_difference} - 10'd256;
    assign mean_code         = 6'((mean_sixteenths + 10'd8) >> 4);

endmodule
