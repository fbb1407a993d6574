// ----------------------------------------------------------------------------
// txfifo.sv   16-bit words at 500 MHz to ser8 bytes on ck1
// ----------------------------------------------------------------------------

module txfifo (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [15:0] word,
    input  logic        tx_clock,
    input  logic        tx_reset,
    output logic [7:0]  tx_data
);

    localparam int DEPTH   = 4;
    localparam int POINTER = $clog2(DEPTH);

    // The synchronised pointer lags the write pointer by the word written in
    // the synchroniser's two tx_clock cycles, so the start adds it back to
    // place the read side DEPTH/2 words behind the write pointer itself.
    localparam int LEAD = 1;

    logic [DEPTH*16-1:0] memory;
    logic [POINTER-1:0]  write_pointer;
    logic [POINTER-1:0]  write_next;
    logic [POINTER-1:0]  write_gray;

    logic [POINTER-1:0]  sync_first;
    logic [POINTER-1:0]  sync_second;
    logic [POINTER-1:0]  synchronised;
    logic [1:0]          startup;
    logic                running;
    logic [POINTER:0]    read_byte;
    logic [POINTER-1:0]  read_word;

    // ========================================================================
    // Write side
    // ========================================================================

    assign write_next = write_pointer + 1'b1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            memory        <= '0;
            write_pointer <= '0;
            write_gray    <= '0;
        end else begin
            memory[write_pointer * 16 +: 16] <= word;
            write_pointer <= write_next;
            write_gray    <= write_next ^ (write_next >> 1);
        end
    end

    // ========================================================================
    // Read side
    // ========================================================================

    // Gray to binary
    always_comb begin
        for (int i = 0; i < POINTER; i++)
            synchronised[i] = ^(sync_second >> i);
    end

    assign read_word = read_byte[POINTER:1];

    // tx_clock stands still while tx_reset is high, so the release meets no
    // edge. Two edges fill the synchroniser, the third places the read
    // pointer and the fourth launches the first byte, bits 7:0 of a word.
    always_ff @(posedge tx_clock or posedge tx_reset) begin
        if (tx_reset) begin
            sync_first  <= '0;
            sync_second <= '0;
            startup     <= '0;
            running     <= 1'b0;
            read_byte   <= '0;
            tx_data     <= '0;
        end else begin
            sync_first  <= write_gray;
            sync_second <= sync_first;
            if (running) begin
                tx_data   <= memory[read_word * 16 + (read_byte[0] ? 8 : 0) +: 8];
                read_byte <= read_byte + 1'b1;
            end else if (startup == 2'd2) begin
                read_byte <= {synchronised + POINTER'(LEAD) - POINTER'(DEPTH / 2), 1'b0};
                running   <= 1'b1;
            end else begin
                startup   <= startup + 1'b1;
            end
        end
    end

endmodule
