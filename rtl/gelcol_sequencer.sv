// gelcol conditional-reset sequencer

module gelcol_sequencer #(
    parameter int ROWS = 2,
    parameter int COLS = 2,
    parameter int SAMPLE_TICKS = 220,       // Ts in 50 ns ticks
    parameter int ROW_SPACING = 110,        // ticks between the operations of neighbouring rows
    parameter int FLUSH_TICKS = 20,         // grst pulse before the row-reset pass
    parameter int CONVERT_TICKS = 20,       // host conversion of the fourth sample
    parameter int RESET_CONVERT_TICKS = 20, // host conversion of the reset level
    parameter int WORD_COLUMNS = COLS < 32 ? COLS : 32,
    parameter int FRAME_BITS = 16,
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
    output logic                      store_write,
    output logic                      store_read,
    output logic [ENTRY_BITS-1:0]     store_entry,
    output logic [WORD_BITS-1:0]      store_word,
    output logic [WORD_COLUMNS-1:0]   store_mask,
    output logic [2*WORD_COLUMNS-1:0] store_index,
    input  logic [2*WORD_COLUMNS-1:0] store_read_index,
    output logic                      result_valid,
    output logic [ROW_BITS-1:0]       result_row,
    output logic [WORD_BITS-1:0]      result_word,
    output logic [2*WORD_COLUMNS-1:0] result_index,
    output logic [WORD_COLUMNS-1:0]   result_upper
);

    // Operation pattern, in ticks of the operation
    // Every operation opens with a preset of the M4-M5 middle nodes of its row:
    // creset high in every column for PRESET_TICKS, rdrain low for the first
    // DRAIN_TICKS of them, and the row rises one tick after creset falls.
    // Without it a middle node keeps whatever the conditional resets of other
    // rows left on it, and shares that charge with its photodiode at select.
    localparam int PRESET_TICKS = 3;
    localparam int SELECT = PRESET_TICKS + 1;
    localparam int ENABLE = SELECT + 20;
    localparam int HOLD = SELECT + 21;
    localparam int STROBE = SELECT + 22;
    localparam int CAPTURE = SELECT + 24;
    localparam int RESET_TICKS = 18;
    localparam int DRAIN_TICKS = 2;
    localparam int COMPARE_RESET = CAPTURE + 1;
    localparam int COMPARE_END = COMPARE_RESET + RESET_TICKS + 1;
    localparam int FINAL_RESET = CAPTURE + CONVERT_TICKS;
    localparam int FINAL_TRACK = FINAL_RESET + RESET_TICKS + 2;
    localparam int FINAL_HOLD = FINAL_TRACK + 20;
    localparam int FINAL_END = FINAL_HOLD + RESET_CONVERT_TICKS;
    localparam int START_ROW = FINAL_RESET - 4;
    localparam int START_END = FINAL_RESET + RESET_TICKS + 1;

    // Integration windows, from the end of each reset to its sample instant
    localparam int CONDITIONAL_DELAY = COMPARE_RESET + RESET_TICKS - HOLD;
    localparam int ROW_DELAY = FINAL_RESET + RESET_TICKS - HOLD;
    localparam int RESET_SAMPLE_DELAY = FINAL_HOLD - (FINAL_RESET + RESET_TICKS);

    // Schedule
    // Row r starts operation k of frame f at r ROW_SPACING + (4 f + k) Ts
    // after the row-reset pass starts. Operation 4's row reset is the next
    // frame's row reset, so only the first frame after a flush has a pass.
    localparam int PERIOD = 4 * SAMPLE_TICKS;
    localparam int TICK_BITS = $clog2(FLUSH_TICKS + PERIOD + 2) + 1;

    // Operation lengths, from the launch to the earliest next launch
    localparam int START_LENGTH = START_END + 1;
    localparam int COMPARE_LENGTH = COMPARE_END + 1;
    localparam int FINAL_LENGTH = FINAL_END + 1;

    function automatic int length_of(input int kind);
        return kind == 0 ? START_LENGTH : kind == 4 ? FINAL_LENGTH : COMPARE_LENGTH;
    endfunction

    function automatic int wrap(input int value);
        return ((value % PERIOD) + PERIOD) % PERIOD;
    endfunction

    // Find a clash of the periodic operations, modulo the frame period
    // Only the row difference and the two kinds matter, so the loop runs over
    // 2 ROWS - 1 differences and 16 pairs of kinds.
    function automatic bit periodic_clash();
        int offset;
        for (int difference = 1 - ROWS; difference < ROWS; difference++)
            for (int first = 1; first <= 4; first++)
                for (int second = 1; second <= 4; second++)
                    if (difference != 0 || first != second) begin
                        offset = wrap(difference * ROW_SPACING + (second - first) * SAMPLE_TICKS);
                        if (offset < length_of(first) || offset + length_of(second) > PERIOD)
                            return 1'b1;
                    end
        return 1'b0;
    endfunction

    // Find a clash of the row-reset pass with itself or with the first frames
    function automatic bit pass_clash();
        int offset;
        if (ROWS > 1 && ROW_SPACING < START_LENGTH)
            return 1'b1;
        for (int difference = 1 - ROWS; difference < ROWS; difference++)
            for (int kind = 1; kind <= 4; kind++)
                for (offset = difference * ROW_SPACING + kind * SAMPLE_TICKS;
                     offset < START_LENGTH; offset += PERIOD)
                    if (offset + length_of(kind) > 0)
                        return 1'b1;
        return 1'b0;
    endfunction

    // Shortest time between two operations 1 that share a store entry
    // Launches of one kind are at least ROW_SPACING apart, the frame wrap
    // included, once the rows of an operation fit in 4 Ts.
    localparam int REUSE_TICKS = DEPTH < ROWS ? DEPTH * ROW_SPACING : PERIOD;

    // Check the schedule at elaboration
    if (ROWS < 1 || COLS < 1 || WORD_COLUMNS < 1 || FRAME_BITS < 1) begin : bad_size
        $fatal(1, "gelcol_sequencer: ROWS, COLS, WORD_COLUMNS and FRAME_BITS must be at least 1");
    end
    if (SAMPLE_TICKS < 1 || FLUSH_TICKS < 1 || CONVERT_TICKS < 1 || RESET_CONVERT_TICKS < 1
        || (ROWS > 1 && ROW_SPACING < 1)) begin : bad_ticks
        $fatal(1, "gelcol_sequencer: Ts, the spacing, the flush and both conversion windows must be at least one tick");
    end else if (ROWS * ROW_SPACING > PERIOD) begin : bad_order
        $fatal(1, "gelcol_sequencer: the rows of one operation do not fit in 4 Ts, so a row's next frame would start before the last row's frame");
    end else if (periodic_clash()) begin : bad_period
        $fatal(1, "gelcol_sequencer: two operations overlap modulo 4 Ts (operation 4 and both conversion windows included)");
    end else if (pass_clash()) begin : bad_pass
        $fatal(1, "gelcol_sequencer: the row-reset pass overlaps itself or an operation of the first frames");
    end
    if (CAPTURE + WORDS > COMPARE_END) begin : bad_writes
        $fatal(1, "gelcol_sequencer: the store words of a compare are not written before its operation ends");
    end
    if (CAPTURE + WORDS + 1 > FINAL_END) begin : bad_reads
        $fatal(1, "gelcol_sequencer: the store words are not read back before operation 4 ends");
    end
    if (REUSE_TICKS + CAPTURE + 1 <= 3 * SAMPLE_TICKS + CAPTURE + WORDS) begin : bad_depth
        $fatal(1, "gelcol_sequencer: a store entry is written again before its row's operation 4 has read it back");
    end

    // Print the schedule for the benches
    // Yosys's read_slang defines SYNTHESIS and has no $test$plusargs.
`ifndef SYNTHESIS
    initial
        if ($test$plusargs("gelcol_schedule")) begin
            $display("ts_ticks = %0d", SAMPLE_TICKS);
            $display("spacing_ticks = %0d", ROW_SPACING);
            $display("period_ticks = %0d", PERIOD);
            $display("flush_ticks = %0d", FLUSH_TICKS);
            $display("conditional_ticks = %0d", CONDITIONAL_DELAY);
            $display("row_ticks = %0d", ROW_DELAY);
            $display("reset_sample_ticks = %0d", RESET_SAMPLE_DELAY);
            $display("capture_tick = %0d", CAPTURE);
            $display("operation_ticks = %0d", COMPARE_LENGTH);
            $display("final_operation_ticks = %0d", FINAL_LENGTH);
            $display("reset_operation_ticks = %0d", START_LENGTH);
            $display("store_depth = %0d", DEPTH);
            $display("store_words = %0d", WORDS);
            for (int r = 0; r < ROWS; r++)
                for (int k = 1; k <= 4; k++)
                    $display("capture_row%0d_operation%0d = %0d", r, k,
                             FLUSH_TICKS + 2 + r * ROW_SPACING + k * SAMPLE_TICKS + CAPTURE);
        end
`endif

    // Launch lanes, one per operation kind
    // Each kind keeps its own countdown, row, frame and store entry, since
    // rows pass every operation in the same order. Lane 0 is the row-reset
    // pass, which runs once after a flush.
    logic                  flushing;
    logic [TICK_BITS-1:0]  flush_left;
    logic [FRAME_BITS-1:0] frame_limit;
    logic [4:0]            lane_on;
    logic [TICK_BITS-1:0]  countdown [5];
    logic [ROW_BITS-1:0]   lane_row [5];
    logic [FRAME_BITS-1:0] lane_frame [5];
    logic [ENTRY_BITS-1:0] lane_entry [5];

    logic                  active;
    logic [2:0]            kind;
    logic [ROW_BITS-1:0]   active_row;
    logic [ENTRY_BITS-1:0] active_entry;
    logic [15:0]           op_tick;
    logic [COLS-1:0]       decided;
    logic                  reading;
    logic [WORD_BITS-1:0]  read_word;

    // Pick the lane that launches now
    logic                  launch;
    logic [2:0]            launch_kind;
    always_comb begin
        launch = 1'b0;
        launch_kind = '0;
        for (int k = 4; k >= 0; k--)
            if (lane_on[k] && countdown[k] == '0) begin
                launch = 1'b1;
                launch_kind = 3'(k);
            end
    end

    wire op_last = (kind == 3'd0) ? (op_tick == 16'(START_END))
                 : (kind == 3'd4) ? (op_tick == 16'(FINAL_END))
                 : (op_tick == 16'(COMPARE_END));

    // Lanes and the active operation
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            flushing <= 1'b0;
            flush_left <= '0;
            frame_limit <= '0;
            lane_on <= '0;
            for (int k = 0; k <= 4; k++) begin
                countdown[k] <= '0;
                lane_row[k] <= '0;
                lane_frame[k] <= '0;
                lane_entry[k] <= '0;
            end
            active <= 1'b0;
            kind <= '0;
            active_row <= '0;
            active_entry <= '0;
            op_tick <= '0;
        end else if (!busy) begin
            if (start) begin
                flushing <= 1'b1;
                flush_left <= TICK_BITS'(FLUSH_TICKS);
                frame_limit <= frames;
                lane_on <= '1;
                for (int k = 0; k <= 4; k++) begin
                    countdown[k] <= TICK_BITS'(FLUSH_TICKS + k * SAMPLE_TICKS);
                    lane_row[k] <= '0;
                    lane_frame[k] <= '0;
                    lane_entry[k] <= '0;
                end
            end
        end else begin
            if (flush_left != '0)
                flush_left <= flush_left - 1'b1;
            else
                flushing <= 1'b0;

            for (int k = 0; k <= 4; k++)
                if (lane_on[k] && countdown[k] != '0)
                    countdown[k] <= countdown[k] - 1'b1;

            if (active) begin
                op_tick <= op_tick + 1'b1;
                if (op_last)
                    active <= 1'b0;
            end

            if (launch) begin
                active <= 1'b1;
                kind <= launch_kind;
                active_row <= lane_row[launch_kind];
                active_entry <= lane_entry[launch_kind];
                op_tick <= '0;
                lane_entry[launch_kind] <= lane_entry[launch_kind] == ENTRY_BITS'(DEPTH - 1)
                                         ? '0 : lane_entry[launch_kind] + 1'b1;
                if (lane_row[launch_kind] == ROW_BITS'(ROWS - 1)) begin
                    lane_row[launch_kind] <= '0;
                    countdown[launch_kind] <= TICK_BITS'(PERIOD - (ROWS - 1) * ROW_SPACING - 1);
                    lane_frame[launch_kind] <= lane_frame[launch_kind] + 1'b1;
                    if (launch_kind == 3'd0
                        || (frame_limit != '0 && lane_frame[launch_kind] + 1'b1 == frame_limit))
                        lane_on[launch_kind] <= 1'b0;
                end else begin
                    lane_row[launch_kind] <= lane_row[launch_kind] + 1'b1;
                    countdown[launch_kind] <= TICK_BITS'(ROW_SPACING - 1);
                end
            end
        end
    end

    // Run until every lane has stopped and the last operation has ended
    // frames = 0 runs without end, until rst_n.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            busy <= 1'b0;
        else if (!busy)
            busy <= start;
        else
            busy <= flushing || lane_on != '0 || active;
    end

    // Register the decisions at each capture
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            decided <= '0;
        else if (active && kind != 3'd0 && op_tick == 16'(CAPTURE))
            decided <= decision;
    end

    // Write and read the index store, one word a tick after the capture
    wire  [1:0]       kind_index = kind[1:0];
    logic             in_store;
    logic [15:0]      store_tick;
    logic [COLS-1:0]  word_columns;
    always_comb begin
        store_tick = op_tick - 16'(CAPTURE + 1);
        in_store = active && kind != 3'd0 && op_tick > 16'(CAPTURE)
                   && op_tick <= 16'(CAPTURE + WORDS);
        store_write = in_store && kind != 3'd4;
        store_read = in_store && kind == 3'd4;
        store_entry = active_entry;
        store_word = WORD_BITS'(store_tick);
        store_mask = '0;
        store_index = '0;
        for (int c = 0; c < WORD_COLUMNS; c++)
            if (int'(store_tick) * WORD_COLUMNS + c < COLS) begin
                if (kind == 3'd1) begin
                    store_mask[c] = 1'b1;
                    store_index[2*c +: 2] = decided[int'(store_tick) * WORD_COLUMNS + c] ? 2'd1 : 2'd0;
                end else begin
                    store_mask[c] = decided[int'(store_tick) * WORD_COLUMNS + c];
                    store_index[2*c +: 2] = kind_index;
                end
            end
    end

    // Present each word read back with the upper-half bits of operation 4
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reading <= 1'b0;
            read_word <= '0;
            result_valid <= 1'b0;
            result_row <= '0;
            result_word <= '0;
            result_index <= '0;
            result_upper <= '0;
        end else begin
            reading <= store_read;
            read_word <= store_word;
            result_valid <= reading;
            if (reading) begin
                result_row <= active_row;
                result_word <= read_word;
                result_index <= store_read_index;
                for (int c = 0; c < WORD_COLUMNS; c++)
                    result_upper[c] <= int'(read_word) * WORD_COLUMNS + c < COLS
                                       && !decided[int'(read_word) * WORD_COLUMNS + c];
            end
        end
    end

    // Control lines, registered so that every output leaves a flip-flop
    logic preset, in_compare, compare_reset, final_reset;
    always_comb begin
        preset = active && op_tick < 16'(PRESET_TICKS);
        in_compare = active && kind != 3'd0;
        compare_reset = in_compare && kind != 3'd4
                      && op_tick >= 16'(COMPARE_RESET) && op_tick < 16'(COMPARE_RESET + RESET_TICKS);
        final_reset = active && (kind == 3'd4 || kind == 3'd0)
                    && op_tick >= 16'(FINAL_RESET) && op_tick < 16'(FINAL_RESET + RESET_TICKS);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            grst <= 1'b0;
            row <= '0;
            rdrain <= '1;
            creset <= '0;
            sample <= 1'b0;
            comp_en <= 1'b0;
            comp_clk <= 1'b0;
        end else begin
            grst <= busy && flush_left != '0;
            for (int r = 0; r < ROWS; r++) begin
                row[r] <= active && active_row == ROW_BITS'(r)
                          && op_tick >= 16'(kind == 3'd0 ? START_ROW : SELECT) && !op_last;
                rdrain[r] <= !(active && active_row == ROW_BITS'(r)
                          && ((preset && op_tick < 16'(DRAIN_TICKS))
                              || (compare_reset && op_tick < 16'(COMPARE_RESET + DRAIN_TICKS))
                              || (final_reset && op_tick < 16'(FINAL_RESET + DRAIN_TICKS))));
            end
            creset <= (preset || final_reset) ? {COLS{1'b1}} : compare_reset ? decided : '0;
            sample <= in_compare && ((op_tick >= 16'(SELECT) && op_tick < 16'(HOLD))
                      || (kind == 3'd4 && op_tick >= 16'(FINAL_TRACK) && op_tick < 16'(FINAL_HOLD)));
            comp_en <= in_compare && op_tick >= 16'(ENABLE)
                       && op_tick < 16'(kind == 3'd4 ? FINAL_RESET : CAPTURE);
            comp_clk <= in_compare && op_tick >= 16'(STROBE) && op_tick < 16'(CAPTURE);
        end
    end

endmodule
