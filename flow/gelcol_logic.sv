// gelcol sequencer and index store

module gelcol_logic #(
    parameter int ROWS = 2,
    parameter int COLS = 2,
    parameter int SAMPLE_TICKS = 220,
    parameter int ROW_SPACING = 110,
    parameter int WORD_COLUMNS = COLS < 32 ? COLS : 32,
    parameter int FRAME_BITS = 16,
    // Size the store as the sequencer sizes its entries
    // These repeat gelcol_sequencer's own localparams, which cannot be read
    // from here, so they must follow any change to its depth rule.
    localparam int WORDS = (COLS + WORD_COLUMNS - 1) / WORD_COLUMNS,
    localparam int DEPTH_BY_SPACING = ROW_SPACING > 0 ? 3 * SAMPLE_TICKS / ROW_SPACING + 1 : ROWS,
    localparam int DEPTH = ROWS < DEPTH_BY_SPACING ? ROWS : DEPTH_BY_SPACING,
    localparam int ENTRY_BITS = $clog2(DEPTH > 1 ? DEPTH : 2),
    localparam int WORD_BITS = $clog2(WORDS > 1 ? WORDS : 2),
    localparam int ROW_BITS = $clog2(ROWS > 1 ? ROWS : 2)
) (
    input  logic                      clk,
    input  logic                      rst_n,
    input  logic                      start,
    input  logic [FRAME_BITS-1:0]     frames,
    input  logic [COLS-1:0]           decision,
    output logic                      grst,
    output logic [ROWS-1:0]           row,
    output logic [ROWS-1:0]           rdrain,
    output logic [COLS-1:0]           creset,
    output logic                      sample,
    output logic                      comp_en,
    output logic                      comp_clk,
    output logic                      busy,
    output logic                      result_valid,
    output logic [ROW_BITS-1:0]       result_row,
    output logic [WORD_BITS-1:0]      result_word,
    output logic [2*WORD_COLUMNS-1:0] result_index,
    output logic [WORD_COLUMNS-1:0]   result_upper
);

    logic                      store_write;
    logic                      store_read;
    logic [ENTRY_BITS-1:0]     store_entry;
    logic [WORD_BITS-1:0]      store_word;
    logic [WORD_COLUMNS-1:0]   store_mask;
    logic [2*WORD_COLUMNS-1:0] store_index;
    logic [2*WORD_COLUMNS-1:0] store_read_index;

    gelcol_sequencer #(
        .ROWS(ROWS), .COLS(COLS), .SAMPLE_TICKS(SAMPLE_TICKS), .ROW_SPACING(ROW_SPACING),
        .WORD_COLUMNS(WORD_COLUMNS), .FRAME_BITS(FRAME_BITS)
    ) sequencer (
        .clk, .rst_n, .start, .frames, .decision,
        .grst, .row, .rdrain, .creset, .sample, .comp_en, .comp_clk, .busy,
        .store_write, .store_read, .store_entry, .store_word, .store_mask, .store_index,
        .store_read_index,
        .result_valid, .result_row, .result_word, .result_index, .result_upper
    );

    gelcol_index_store #(.ENTRIES(DEPTH), .WORDS(WORDS), .WORD_COLUMNS(WORD_COLUMNS)) store (
        .clk,
        .write(store_write), .write_entry(store_entry), .write_word(store_word),
        .write_mask(store_mask), .write_index(store_index),
        .read(store_read), .read_entry(store_entry), .read_word(store_word),
        .read_index(store_read_index)
    );

endmodule
