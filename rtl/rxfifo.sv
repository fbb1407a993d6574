// ----------------------------------------------------------------------------
// rxfifo.sv   demux words at 1 GHz to pairs at 500 MHz
// ----------------------------------------------------------------------------

module rxfifo #(
    parameter int WIDTH = 8,
    parameter int DEPTH = 8
) (
    input  logic               write_clock,
    input  logic               write_reset,
    input  logic [WIDTH-1:0]   write_data,
    input  logic               clk,
    input  logic               reset_n,
    input  logic               recentre,
    output logic [2*WIDTH-1:0] read_data,
    output logic               read_valid,
    output logic               write_seen,
    output logic               write_moving
);

    localparam int POINTER = $clog2(DEPTH);

    // The synchronised pointer lags the write pointer by the four entries
    // written in the synchroniser's two cycles, so a recentre adds them back
    // to place the read pointer DEPTH/2 behind the write pointer itself.
    localparam int LEAD = 4;

    logic [DEPTH*WIDTH-1:0] memory;
    logic [POINTER-1:0]     write_pointer;
    logic [POINTER-1:0]     write_next;
    logic [POINTER-1:0]     write_gray;

    logic                   clear_n;
    logic [POINTER-1:0]     sync_first;
    logic [POINTER-1:0]     sync_second;
    logic [POINTER-1:0]     synchronised;
    logic [POINTER-1:0]     read_pointer;
    logic [POINTER-1:0]     read_next;
    logic                   reading;

    // ========================================================================
    // Write side
    // ========================================================================

    assign write_next = write_pointer + 1'b1;

    always_ff @(posedge write_clock or posedge write_reset) begin
        if (write_reset) begin
            memory        <= '0;
            write_pointer <= '0;
            write_gray    <= '0;
        end else begin
            memory[write_pointer * WIDTH +: WIDTH] <= write_data;
            write_pointer <= write_next;
            write_gray    <= write_next ^ (write_next >> 1);
        end
    end

    // ========================================================================
    // Read side
    // ========================================================================

    // The divider reset also clears the read side, whose pointer means
    // nothing once the write pointer restarts. write_clock stands still while
    // write_reset falls, so every read-side register sees its reset value at
    // its input and the release needs no synchroniser.
    assign clear_n = reset_n & ~write_reset;

    // Gray to binary
    always_comb begin
        for (int i = 0; i < POINTER; i++)
            synchronised[i] = ^(sync_second >> i);
    end

    assign read_next = read_pointer + 1'b1;

    // The synchronised pointer moves in every cycle while write_clock runs
    assign write_moving = sync_second != sync_first;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            sync_first   <= '0;
            sync_second  <= '0;
            write_seen   <= 1'b0;
            read_pointer <= '0;
            reading      <= 1'b0;
            read_valid   <= 1'b0;
            read_data    <= '0;
        end else begin
            sync_first  <= write_gray;
            sync_second <= sync_first;
            write_seen  <= write_seen || synchronised != '0;
            if (recentre) begin
                read_pointer <= synchronised + POINTER'(LEAD) - POINTER'(DEPTH / 2);
                reading      <= 1'b1;
            end else if (reading) begin
                read_pointer <= read_pointer + 2'd2;
            end
            read_valid <= reading;
            if (reading)
                read_data <= {memory[read_next * WIDTH +: WIDTH],
                              memory[read_pointer * WIDTH +: WIDTH]};
        end
    end

endmodule
