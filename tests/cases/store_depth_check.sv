// Store depth of the flow's top against the sequencer's own

module store_depth_check #(
    parameter int ROWS = 2,
    parameter int COLS = 2,
    parameter int SAMPLE_TICKS = 220,
    parameter int ROW_SPACING = 110
);

    gelcol_logic #(
        .ROWS(ROWS), .COLS(COLS), .SAMPLE_TICKS(SAMPLE_TICKS), .ROW_SPACING(ROW_SPACING)
    ) logic_top (
        .clk(1'b0), .rst_n(1'b0), .start(1'b0), .frames('0), .decision('0),
        .grst(), .row(), .rdrain(), .creset(), .sample(), .comp_en(), .comp_clk(), .busy(),
        .result_valid(), .result_row(), .result_word(), .result_index(), .result_upper()
    );

    // Print both sizes
    initial begin
        $display("sequencer_depth = %0d", logic_top.sequencer.DEPTH);
        $display("store_entries = %0d", logic_top.store.ENTRIES);
        $display("sequencer_words = %0d", logic_top.sequencer.WORDS);
        $display("store_words = %0d", logic_top.store.WORDS);
    end

endmodule
