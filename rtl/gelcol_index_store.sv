// gelcol index store

// The product maps this onto four of the kit's 2048 x 64 SRAM macros (361 entries of 20 words, the bit mask as the write mask) or onto the host's memory.
module gelcol_index_store #(
    parameter int ENTRIES = 2,
    parameter int WORDS = 1,
    parameter int WORD_COLUMNS = 2
) (
    input  logic                                         clk,
    input  logic                                         write,
    input  logic [$clog2(ENTRIES > 1 ? ENTRIES : 2)-1:0] write_entry,
    input  logic [$clog2(WORDS > 1 ? WORDS : 2)-1:0]     write_word,
    input  logic [WORD_COLUMNS-1:0]                      write_mask,
    input  logic [2*WORD_COLUMNS-1:0]                    write_index,
    input  logic                                         read,
    input  logic [$clog2(ENTRIES > 1 ? ENTRIES : 2)-1:0] read_entry,
    input  logic [$clog2(WORDS > 1 ? WORDS : 2)-1:0]     read_word,
    output logic [2*WORD_COLUMNS-1:0]                    read_index
);

    logic [2*WORD_COLUMNS-1:0] cells [ENTRIES * WORDS];

    // Write the masked columns of one word
    always_ff @(posedge clk)
        if (write)
            for (int c = 0; c < WORD_COLUMNS; c++)
                if (write_mask[c])
                    cells[int'(write_entry) * WORDS + int'(write_word)][2*c +: 2] <= write_index[2*c +: 2];

    // Read one word, a tick later as from an SRAM
    always_ff @(posedge clk)
        if (read)
            read_index <= cells[int'(read_entry) * WORDS + int'(read_word)];

endmodule
