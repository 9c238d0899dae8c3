// gelcol sequencer frames bench
`timescale 1ns / 1ps

module gelcol_sequencer_frames #(
    parameter int ROWS = 2,
    parameter int COLS = 2,
    parameter int WORD_COLUMNS = COLS < 32 ? COLS : 32,
    parameter int SAMPLE_TICKS = 220,
    parameter int ROW_SPACING = 110,
    parameter int FLUSH_TICKS = 20,
    parameter int CONVERT_TICKS = 20,
    parameter int RESET_CONVERT_TICKS = 20,
    parameter int FRAMES = 3
);

    localparam int WORDS = (COLS + WORD_COLUMNS - 1) / WORD_COLUMNS;
    localparam int DEPTH_BY_SPACING = ROW_SPACING > 0 ? 3 * SAMPLE_TICKS / ROW_SPACING + 1 : ROWS;
    localparam int DEPTH = ROWS < DEPTH_BY_SPACING ? ROWS : DEPTH_BY_SPACING;
    localparam int ENTRY_BITS = $clog2(DEPTH > 1 ? DEPTH : 2);
    localparam int WORD_BITS = $clog2(WORDS > 1 ? WORDS : 2);
    localparam int ROW_BITS = $clog2(ROWS > 1 ? ROWS : 2);
    localparam int TICK_LIMIT = FLUSH_TICKS + ROWS * ROW_SPACING + (4 * FRAMES + 1) * SAMPLE_TICKS + 400;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [COLS-1:0] decision;
    logic grst, sample, comp_en, comp_clk, busy;
    logic [ROWS-1:0] row, rdrain;
    logic [COLS-1:0] creset;
    logic store_write, store_read, result_valid;
    logic [ENTRY_BITS-1:0] store_entry;
    logic [WORD_BITS-1:0] store_word, result_word;
    logic [WORD_COLUMNS-1:0] store_mask, result_upper;
    logic [2*WORD_COLUMNS-1:0] store_index, store_read_index, result_index;
    logic [ROW_BITS-1:0] result_row;

    gelcol_sequencer #(
        .ROWS(ROWS), .COLS(COLS), .SAMPLE_TICKS(SAMPLE_TICKS), .ROW_SPACING(ROW_SPACING),
        .FLUSH_TICKS(FLUSH_TICKS), .CONVERT_TICKS(CONVERT_TICKS),
        .RESET_CONVERT_TICKS(RESET_CONVERT_TICKS), .WORD_COLUMNS(WORD_COLUMNS)
    ) sequencer (
        .clk, .rst_n, .start, .frames(16'(FRAMES)), .decision,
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

    always #25 clk = ~clk;

    // Decide from the frame, row, operation and column alone
    function automatic bit decide(input int frame, input int row_number, input int operation, input int column);
        return ((frame + 1) * 31 + row_number * 17 + operation * 7 + column * 11) % 5 < 2;
    endfunction

    function automatic int expected_index(input int frame, input int row_number, input int column);
        int index = 0;
        for (int operation = 1; operation <= 3; operation++)
            if (decide(frame, row_number, operation, column))
                index = operation;
        return index;
    endfunction

    // Count the selects of every row, the row reset being the first
    int selects [ROWS];
    logic [ROWS-1:0] previous_row = '0;
    int selected;
    int tick = -1;
    int errors = 0;
    int results = 0;
    int grst_ticks = 0;
    int busy_falls = 0;

    always_comb begin
        selected = -1;
        for (int r = 0; r < ROWS; r++)
            if (row[r])
                selected = r;
    end

    always @(posedge clk) begin
        if (tick >= 0)
            tick++;
        for (int r = 0; r < ROWS; r++)
            if (row[r] && !previous_row[r])
                selects[r]++;
        previous_row <= row;
    end

    always_comb
        for (int c = 0; c < COLS; c++)
            if (selected >= 0 && selects[selected] >= 2)
                decision[c] = decide((selects[selected] - 2) / 4, selected,
                                     (selects[selected] - 2) % 4 + 1, c);
            else
                decision[c] = 1'b0;

    // Check the lines that must never be high together
    always @(negedge clk) if (tick >= 0) begin
        if ($countones(row) > 1) begin
            errors++;
            $display("frames: two rows selected at tick %0d", tick);
        end
        if (grst)
            grst_ticks++;
    end

    // Check every word that operation 4 presents
    always @(posedge clk) if (result_valid) begin
        int frame;
        results++;
        frame = (selects[result_row] - 2) / 4;
        if (int'(result_row) != selected) begin
            errors++;
            $display("frames: result for row %0d while row %0d is selected", result_row, selected);
        end
        for (int c = 0; c < WORD_COLUMNS; c++) begin
            int column;
            column = int'(result_word) * WORD_COLUMNS + c;
            if (column < COLS
                && (result_index[2*c +: 2] != 2'(expected_index(frame, int'(result_row), column))
                    || result_upper[c] != !decide(frame, int'(result_row), 4, column))) begin
                errors++;
                $display("frames: frame %0d row %0d column %0d read index %0d upper %0d, expected %0d and %0d",
                         frame, result_row, column, result_index[2*c +: 2], result_upper[c],
                         expected_index(frame, int'(result_row), column),
                         !decide(frame, int'(result_row), 4, column));
            end
        end
    end

    // Record the capture ticks of the first frame
    always @(negedge comp_clk) if (tick >= 0 && selected >= 0 && selects[selected] >= 2
                                   && selects[selected] <= 5)
        $display("capture_row%0d_operation%0d = %0d", selected, selects[selected] - 1, tick);

    always @(negedge busy) if (tick >= 0) busy_falls++;

    // Reset, start once and wait for busy to fall, for a limited number of ticks
    initial begin
        for (int r = 0; r < ROWS; r++)
            selects[r] = 0;
        #10 rst_n = 1'b0;
        #190 rst_n = 1'b1;
        if (rdrain !== '1 || row !== '0 || grst !== 1'b0 || busy !== 1'b0) begin
            errors++;
            $display("frames: lines not at their idle levels after reset");
        end
        #800 start = 1'b1;
        @(posedge clk) tick <= 0;
        #10 start = 1'b0;
        while (busy_falls == 0 && tick < TICK_LIMIT)
            @(posedge clk);
        repeat (20) @(posedge clk);
        if (busy_falls != 1) begin
            errors++;
            $display("frames: busy fell %0d times within %0d ticks", busy_falls, TICK_LIMIT);
        end
        if (grst_ticks != FLUSH_TICKS) begin
            errors++;
            $display("frames: grst high for %0d ticks, not %0d", grst_ticks, FLUSH_TICKS);
        end
        if (results != FRAMES * ROWS * WORDS) begin
            errors++;
            $display("frames: %0d result words, not %0d", results, FRAMES * ROWS * WORDS);
        end
        $display("frames: %0d rows, %0d columns, %0d frames, %0d result words, %0d errors",
                 ROWS, COLS, FRAMES, results, errors);
        if (errors != 0)
            $fatal(1, "frames: failed");
        $finish;
    end

endmodule
