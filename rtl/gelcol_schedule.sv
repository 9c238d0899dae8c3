// gelcol schedule printer

// Run with +gelcol_schedule to print the sequencer's schedule as "name = value" lines.
module gelcol_schedule #(
    parameter int ROWS = 2,
    parameter int COLS = 2,
    parameter int SAMPLE_TICKS = 220,
    parameter int ROW_SPACING = 110,
    parameter int FLUSH_TICKS = 20,
    parameter int CONVERT_TICKS = 20,
    parameter int RESET_CONVERT_TICKS = 20,
    parameter int WORD_COLUMNS = COLS < 32 ? COLS : 32
);

    gelcol_sequencer #(
        .ROWS(ROWS), .COLS(COLS), .SAMPLE_TICKS(SAMPLE_TICKS), .ROW_SPACING(ROW_SPACING),
        .FLUSH_TICKS(FLUSH_TICKS), .CONVERT_TICKS(CONVERT_TICKS),
        .RESET_CONVERT_TICKS(RESET_CONVERT_TICKS), .WORD_COLUMNS(WORD_COLUMNS)
    ) sequencer (
        .clk(1'b0), .rst_n(1'b0), .start(1'b0), .frames('0), .decision('0),
        .grst(), .row(), .rdrain(), .creset(), .sample(), .comp_en(), .comp_clk(), .busy(),
        .store_write(), .store_read(), .store_entry(), .store_word(), .store_mask(), .store_index(),
        .store_read_index('0),
        .result_valid(), .result_row(), .result_word(), .result_index(), .result_upper()
    );

    initial #1 $finish;

endmodule
