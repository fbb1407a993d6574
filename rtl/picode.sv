// ----------------------------------------------------------------------------
// picode.sv   interpolator code to quadrant select and weights
// ----------------------------------------------------------------------------

module picode (
    input  logic [5:0]  code,
    output logic [3:0]  select,
    output logic [15:0] weight
);

    logic [1:0]  quadrant;
    logic [3:0]  step;
    logic [15:0] moved;

    assign quadrant = code[5:4];
    assign step     = code[3:0];

    // Select lines, sel3 in bit 3
    assign select[3:2] = quadrant[1]               ? 2'b10 : 2'b01;
    assign select[1:0] = (quadrant[1] ^ quadrant[0]) ? 2'b10 : 2'b01;

    // Unit j has moved when j >= 16 - step
    always_comb begin
        for (int j = 0; j < 16; j++)
            moved[j] = (5'(j) + {1'b0, step}) >= 5'd16;
    end

    // Quadrants 1 and 3 blend towards line a
    assign weight = quadrant[0] ? moved : ~moved;

endmodule
