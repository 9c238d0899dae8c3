// gelcol sequencer reset test
`timescale 1ns / 1ps

module gelcol_reset_test #(
    parameter int ROWS = 2,
    parameter int COLUMNS = 2
);

    localparam int DEPTH = ROWS;
    localparam int ENTRY_BITS = $clog2(DEPTH > 1 ? DEPTH : 2);
    localparam int WORD_BITS = 1;
    localparam int ROW_BITS = $clog2(ROWS > 1 ? ROWS : 2);

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [15:0] frames = 16'd1;
    logic [COLUMNS-1:0] decision = '0;
    logic grst, sample, comp_en, comp_clk, busy;
    logic [ROWS-1:0] row, rdrain;
    logic [COLUMNS-1:0] creset;
    logic store_write, store_read;
    logic [ENTRY_BITS-1:0] store_entry;
    logic [WORD_BITS-1:0] store_word;
    logic [COLUMNS-1:0] store_mask;
    logic [2*COLUMNS-1:0] store_index, store_read_index;
    logic result_valid;
    logic [ROW_BITS-1:0] result_row;
    logic [WORD_BITS-1:0] result_word;
    logic [2*COLUMNS-1:0] result_index;
    logic [COLUMNS-1:0] result_upper;

    gelcol_sequencer #(.ROWS(ROWS), .COLS(COLUMNS)) sequencer (
        .clk, .rst_n, .start, .frames, .decision,
        .grst, .row, .rdrain, .creset, .sample, .comp_en, .comp_clk, .busy,
        .store_write, .store_read, .store_entry, .store_word, .store_mask, .store_index,
        .store_read_index,
        .result_valid, .result_row, .result_word, .result_index, .result_upper
    );

    gelcol_index_store #(.ENTRIES(DEPTH), .WORDS(1), .WORD_COLUMNS(COLUMNS)) store (
        .clk,
        .write(store_write), .write_entry(store_entry), .write_word(store_word),
        .write_mask(store_mask), .write_index(store_index),
        .read(store_read), .read_entry(store_entry), .read_word(store_word),
        .read_index(store_read_index)
    );

    always #25 clk = ~clk;

    int unknown = 0;
    int bits = 0;

    // Count the unknown bits of one output, one bit at a time
    task automatic check(input string name, input logic [1023:0] value, input int width, input string phase);
        int found;
        found = 0;
        for (int bit_index = 0; bit_index < width; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                found++;
        bits += width;
        unknown += found;
        if (found > 0)
            $display("reset test: %s has %0d unknown of %0d bits %s", name, found, width, phase);
    endtask

    task automatic check_outputs(input string phase);
        check("grst", grst, 1, phase);
        check("row", row, ROWS, phase);
        check("rdrain", rdrain, ROWS, phase);
        check("creset", creset, COLUMNS, phase);
        check("sample", sample, 1, phase);
        check("comp_en", comp_en, 1, phase);
        check("comp_clk", comp_clk, 1, phase);
        check("busy", busy, 1, phase);
        check("store_write", store_write, 1, phase);
        check("store_read", store_read, 1, phase);
        check("store_entry", store_entry, ENTRY_BITS, phase);
        check("store_word", store_word, WORD_BITS, phase);
        check("store_mask", store_mask, COLUMNS, phase);
        check("store_index", store_index, 2 * COLUMNS, phase);
        check("result_valid", result_valid, 1, phase);
        check("result_row", result_row, ROW_BITS, phase);
        check("result_word", result_word, WORD_BITS, phase);
        check("result_index", result_index, 2 * COLUMNS, phase);
        check("result_upper", result_upper, COLUMNS, phase);
    endtask

    // Drive rst_n high, low and high again, with the clock running, then
    // reset once more in the middle of a frame
    initial begin
        #110 rst_n = 1'b0;
        #15 check_outputs("during the first reset");
        #200 rst_n = 1'b1;
        repeat (10) @(posedge clk);
        #5 check_outputs("after the first reset");

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (300) @(posedge clk);
        #5 rst_n = 1'b0;
        #15 check_outputs("during a reset in a frame");
        #200 rst_n = 1'b1;
        repeat (10) @(posedge clk);
        #5 check_outputs("after a reset in a frame");

        $display("reset test: %0d unknown of %0d output bits", unknown, bits);
        $finish;
    end

endmodule
