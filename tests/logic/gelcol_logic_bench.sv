// gelcol sequencer logic bench
`timescale 1ns / 1ps

module gelcol_logic_bench #(
    parameter int ROWS = 2,
    parameter int COLUMNS = 4,
    parameter int WORD_COLUMNS = COLUMNS < 32 ? COLUMNS : 32,
    parameter int SAMPLE_TICKS = 220,
    parameter int ROW_SPACING = 110,
    parameter int CONVERT_TICKS = 20,
    parameter int RESET_CONVERT_TICKS = 20,
    parameter int ENTRIES = 64
);

    // The run folder's parameter file defines the model, Vref, saturation and dark offsets
    `include "logic_model_parameters.svh"

    localparam real TICK = 50.0;
    localparam real SWING = 0.4;
    localparam int PAIRS = (ROWS + 1) / 2;
    localparam int WORDS = (COLUMNS + WORD_COLUMNS - 1) / WORD_COLUMNS;
    localparam int DEPTH = ROWS < 3 * SAMPLE_TICKS / ROW_SPACING + 1 ? ROWS : 3 * SAMPLE_TICKS / ROW_SPACING + 1;
    localparam int ENTRY_BITS = $clog2(DEPTH > 1 ? DEPTH : 2);
    localparam int WORD_BITS = $clog2(WORDS > 1 ? WORDS : 2);
    localparam int ROW_BITS = $clog2(ROWS > 1 ? ROWS : 2);

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [15:0] frame_count = '0;
    logic [COLUMNS-1:0] decision;
    logic grst, sample, comp_en, comp_clk, busy;
    logic [ROWS-1:0] row, rdrain;
    logic [COLUMNS-1:0] creset;
    logic store_write, store_read;
    logic [ENTRY_BITS-1:0] store_entry;
    logic [WORD_BITS-1:0] store_word;
    logic [WORD_COLUMNS-1:0] store_mask;
    logic [2*WORD_COLUMNS-1:0] store_index, store_read_index;
    logic result_valid;
    logic [ROW_BITS-1:0] result_row;
    logic [WORD_BITS-1:0] result_word;
    logic [2*WORD_COLUMNS-1:0] result_index;
    logic [WORD_COLUMNS-1:0] result_upper;

    gelcol_sequencer #(
        .ROWS(ROWS), .COLS(COLUMNS), .WORD_COLUMNS(WORD_COLUMNS), .SAMPLE_TICKS(SAMPLE_TICKS),
        .ROW_SPACING(ROW_SPACING), .CONVERT_TICKS(CONVERT_TICKS), .RESET_CONVERT_TICKS(RESET_CONVERT_TICKS)
    ) sequencer (
        .clk, .rst_n, .start, .frames(frame_count), .decision,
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

    always #(TICK / 2) clk = ~clk;

    // Scene entries, one a checked pixel and frame
    string check_name [ENTRIES];
    int entry_frame [ENTRIES];
    int entry_row [ENTRIES];
    int entry_column [ENTRIES];
    real entry_light [ENTRIES];
    int entry_step_op [ENTRIES];
    real entry_step_light [ENTRIES];
    int entry_index [ENTRIES];
    int entry_upper [ENTRIES];
    int entry_near [ENTRIES];
    real entry_tolerance [ENTRIES];
    bit entry_done [ENTRIES];
    int entries = 0;
    int frames = 0;
    int failures = 0;
    int passes = 0;
    int row_span = 0;
    real light_scale = 0.0;

    // Photocurrent of every pixel, and what each column model holds and decides
    real light [ROWS][COLUMNS];
    real hold [PAIRS][COLUMNS];
    logic [COLUMNS-1:0] pair_decision [PAIRS];

    initial
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < COLUMNS; c++)
                light[r][c] = 0.0;

    for (genvar pair = 0; pair < PAIRS; pair++) begin : pairs
        localparam int LOW = 2 * pair;
        localparam int HIGH = 2 * pair + 1;
        logic [1:0] pair_row, pair_rdrain;
        // The last pair of an odd row count has no second row. Its index is
        // clamped because the unused branch is still elaborated.
        assign pair_row = {HIGH < ROWS ? row[HIGH < ROWS ? HIGH : LOW] : 1'b0, row[LOW]};
        assign pair_rdrain = {HIGH < ROWS ? rdrain[HIGH < ROWS ? HIGH : LOW] : 1'b1, rdrain[LOW]};
        for (genvar column = 0; column < COLUMNS; column++) begin : columns
            real first, second;
            assign first = light[LOW][column];
            assign second = HIGH < ROWS ? light[HIGH < ROWS ? HIGH : LOW][column] : 0.0;
            gelcol_column_model `GELCOL_MODEL_PARAMETERS model (
                .row(pair_row), .rdrain(pair_rdrain), .grst, .creset(creset[column]),
                .sample, .comp_en, .comp_clk,
                .photocurrent0(first), .photocurrent1(second), .vref(`VREF),
                .col(), .hold(hold[pair][column]), .decision(pair_decision[pair][column])
            );
        end
    end

    // Pass the selected pair's decisions, keeping the last pair between selects
    int selected_pair = 0;
    always @(row)
        for (int r = 0; r < ROWS; r++)
            if (row[r])
                selected_pair = r / 2;
    always_comb decision = pair_decision[selected_pair];

    // Read the scene
    initial begin
        string path;
        int file, count;
        if (!$value$plusargs("scene=%s", path)) begin
            $display("logic bench: no +scene file");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("logic bench: cannot open %s", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            string name;
            count = $fscanf(file, "%s %d %d %d %f %d %f %d %d %d %f\n", name,
                            entry_frame[entries], entry_row[entries], entry_column[entries],
                            entry_light[entries], entry_step_op[entries], entry_step_light[entries],
                            entry_index[entries], entry_upper[entries], entry_near[entries],
                            entry_tolerance[entries]);
            if (count == -1)
                break;
            if (count != 11 || entry_row[entries] >= ROWS || entry_column[entries] >= COLUMNS
                || entry_frame[entries] >= 8) begin
                $display("logic bench: scene entry %0d of %s is garbled or outside the array", entries + 1, path);
                $fatal(1);
            end
            check_name[entries] = name;
            frames = entry_frame[entries] + 1 > frames ? entry_frame[entries] + 1 : frames;
            entries++;
            if (entries == ENTRIES && !$feof(file)) begin
                $display("logic bench: %s holds more than %0d entries", path, ENTRIES);
                $fatal(1);
            end
        end
        $fclose(file);
        $display("logic bench: %0d rows, %0d columns in %0d words, Ts %0d ticks, spacing %0d, %0d store entries, %0d entries over %0d frames",
                 ROWS, COLUMNS, WORDS, SAMPLE_TICKS, ROW_SPACING, DEPTH, entries, frames);
    end

    function automatic int find_entry(input int frame, input int r, input int c);
        for (int entry = 0; entry < entries; entry++)
            if (entry_frame[entry] == frame && entry_row[entry] == r && entry_column[entry] == c)
                return entry;
        return -1;
    endfunction

    function automatic real pixel_hold(input int r, input int c);
        return hold[r / 2][c];
    endfunction

    // Per-pixel record of the running frame
    int operation [ROWS];
    int selects [ROWS];
    int pixel_frame [ROWS][COLUMNS];
    int reset_op [ROWS][COLUMNS];
    realtime reset_end [ROWS][COLUMNS];
    real held [ROWS][COLUMNS][1:4];
    logic fourth_decision [ROWS][COLUMNS];
    real window_light [ROWS][COLUMNS];
    int window_op [ROWS][COLUMNS];
    realtime window_start [ROWS][COLUMNS];
    realtime fourth_hold [ROWS];
    realtime row_reset_end [ROWS];
    int row_holds [ROWS];

    // Measured frame of every pixel, waiting for the sequencer's result
    bit measured [ROWS][COLUMNS][8];
    real drop [ROWS][COLUMNS][8];
    real span [ROWS][COLUMNS][8];
    real span_light [ROWS][COLUMNS][8];
    int observed_op [ROWS][COLUMNS][8];
    logic observed_upper [ROWS][COLUMNS][8];
    real near_distance [ROWS][COLUMNS][8][1:4];
    bit reported [ROWS][COLUMNS][8];
    logic [1:0] reported_index [ROWS][COLUMNS][8];
    logic reported_upper [ROWS][COLUMNS][8];

    initial
        for (int r = 0; r < ROWS; r++) begin
            operation[r] = -1;
            selects[r] = 0;
            row_holds[r] = 0;
            for (int c = 0; c < COLUMNS; c++) begin
                pixel_frame[r][c] = 0;
                reset_op[r][c] = -1;
                for (int f = 0; f < 8; f++) begin
                    measured[r][c][f] = 0;
                    reported[r][c][f] = 0;
                end
            end
        end

    // Count the operations of each row by its selects, from the flush
    always @(posedge grst)
        for (int r = 0; r < ROWS; r++)
            selects[r] = 0;

    for (genvar r = 0; r < ROWS; r++) begin : rows
        always @(posedge row[r]) begin
            operation[r] = selects[r] == 0 ? 0 : (selects[r] - 1) % 4 + 1;
            selects[r]++;
            row_holds[r] = 0;
            if (operation[r] == 0)
                for (int c = 0; c < COLUMNS; c++)
                    set_light(r, c, pixel_frame[r][c]);
        end
    end

    // Set a pixel's light for a frame
    // A pixel that a frame does not list keeps its light into that frame.
    task automatic set_light(input int r, input int c, input int frame);
        int entry;
        entry = find_entry(frame, r, c);
        if (entry >= 0)
            light[r][c] = entry_light[entry] * light_scale;
    endtask

    // Note each reset of a selected pixel as it ends
    for (genvar c = 0; c < COLUMNS; c++) begin : resets
        always @(negedge creset[c])
            for (int r = 0; r < ROWS; r++)
                if (row[r] && !grst) begin
                    reset_end[r][c] = $realtime;
                    reset_op[r][c] = operation[r] == 4 ? 0 : operation[r];
                    if (operation[r] == 4) begin
                        row_reset_end[r] = $realtime;
                        pixel_frame[r][c]++;
                    end
                end
    end

    // Read the held samples and decisions at each capture, then change the
    // lights, so that every reset that starts a window sees its own light
    always @(negedge comp_clk)
        for (int r = 0; r < ROWS; r++)
            if (row[r] && operation[r] >= 1)
                for (int c = 0; c < COLUMNS; c++) begin
                    int entry;
                    held[r][c][operation[r]] = pixel_hold(r, c);
                    entry = find_entry(pixel_frame[r][c], r, c);
                    if (operation[r] == 4) begin
                        fourth_decision[r][c] = pair_decision[r / 2][c];
                        set_light(r, c, pixel_frame[r][c] + 1);
                    end else if (entry >= 0 && entry_step_op[entry] == operation[r])
                        light[r][c] = entry_step_light[entry] * light_scale;
                end

    // Start each window at the fourth hold, and close it at the reset sample
    for (genvar r = 0; r < ROWS; r++) begin : windows
        always @(negedge sample)
            if (row[r] && operation[r] == 4) begin
                row_holds[r]++;
                if (row_holds[r] == 1) begin
                    fourth_hold[r] = $realtime;
                    for (int c = 0; c < COLUMNS; c++) begin
                        window_start[r][c] = reset_end[r][c];
                        window_op[r][c] = reset_op[r][c];
                        window_light[r][c] = light[r][c];
                    end
                end else if (row_holds[r] == 2)
                    close_frame(r, $realtime);
            end
    end

    task automatic close_frame(input int r, input realtime reset_hold);
        #300;
        for (int c = 0; c < COLUMNS; c++) begin
            int frame;
            frame = pixel_frame[r][c] - 1;
            if (frame < 0 || frame >= 8)
                continue;
            drop[r][c][frame] = pixel_hold(r, c) - held[r][c][4];
            span[r][c][frame] = (fourth_hold[r] - window_start[r][c] - (reset_hold - row_reset_end[r])) / TICK;
            span_light[r][c][frame] = window_light[r][c];
            observed_op[r][c][frame] = window_op[r][c];
            observed_upper[r][c][frame] = !fourth_decision[r][c];
            for (int op = 1; op <= 4; op++)
                near_distance[r][c][frame][op] = held[r][c][op] - `VREF;
            measured[r][c][frame] = 1;
        end
        judge();
    endtask

    // Take each word of indices and upper-half bits as operation 4 reads it back
    int repeats = 0;
    always @(posedge clk)
        if (result_valid) begin
            for (int bit_index = 0; bit_index < WORD_COLUMNS; bit_index++) begin
                int r, c, frame;
                r = result_row;
                c = result_word * WORD_COLUMNS + bit_index;
                if (c >= COLUMNS || r >= ROWS)
                    continue;
                frame = pixel_frame[r][c];
                if (frame >= 8)
                    continue;
                if (reported[r][c][frame])
                    repeats++;
                reported_index[r][c][frame] = result_index[2*bit_index +: 2];
                reported_upper[r][c][frame] = result_upper[bit_index];
                reported[r][c][frame] = 1;
            end
            judge();
        end

    // Judge every entry whose frame is measured and reported
    task automatic judge();
        real offsets [4] = `DARK_OFFSETS;
        for (int entry = 0; entry < entries; entry++) begin
            int r, c, f;
            logic [1:0] index;
            bit pass;
            real expected, error, distance;
            string line;
            r = entry_row[entry];
            c = entry_column[entry];
            f = entry_frame[entry];
            if (entry_done[entry] || !measured[r][c][f] || !reported[r][c][f])
                continue;
            entry_done[entry] = 1;
            index = reported_index[r][c][f];
            pass = index === 2'(observed_op[r][c][f]) && reported_upper[r][c][f] === observed_upper[r][c][f];
            if (entry_index[entry] >= 0 && index !== 2'(entry_index[entry]))
                pass = 0;
            if (entry_upper[entry] >= 0 && reported_upper[r][c][f] !== 1'(entry_upper[entry]))
                pass = 0;
            line = $sformatf("check %s frame %0d row %0d column %0d: index %0d (reset at %0d, expected %0d) upper %0b (decided %0b, expected %0d)",
                             check_name[entry], f, r, c, index, observed_op[r][c][f], entry_index[entry],
                             reported_upper[r][c][f], observed_upper[r][c][f], entry_upper[entry]);
            if (entry_near[entry] > 0) begin
                distance = near_distance[r][c][f][entry_near[entry]];
                distance = distance < 0 ? -distance : distance;
                if (distance < 0.020 || distance > 0.030)
                    pass = 0;
                line = {line, $sformatf(" compare %0d %.1f mV from Vref", entry_near[entry],
                                        1e3 * near_distance[r][c][f][entry_near[entry]])};
            end
            if (entry_tolerance[entry] > 0 && !$isunknown(index)) begin
                expected = SWING * span_light[r][c][f] / light_scale * span[r][c][f] / row_span;
                error = 100.0 * (drop[r][c][f] - offsets[index & 3] - expected) / expected;
                if (error > entry_tolerance[entry] || error < -entry_tolerance[entry])
                    pass = 0;
                line = {line, $sformatf(" drop %.2f mV over %.1f ticks, %.2f mV predicted (%+.2f%%)",
                                        1e3 * drop[r][c][f], span[r][c][f], 1e3 * expected, error)};
            end
            $display("%s %s", line, pass ? "PASS" : "FAIL");
            if (pass)
                passes++;
            else
                failures++;
        end
    endtask

    // Never select two rows at once
    int overlaps = 0;
    always @(row)
        if (!$onehot0(row))
            overlaps++;

    // Run the frames back to back from one start, and stop at a count of clocks
    int clocks = 0;
    always @(posedge clk) clocks++;

    initial begin
        int limit;
        #1;
        if ($test$plusargs("schedule_only"))
            $finish;
        if (!$value$plusargs("row_span=%d", row_span)) begin
            $display("logic bench: no +row_span");
            $fatal(1);
        end
        light_scale = `SATURATION * `SATURATION_SPAN / row_span;
        #100 rst_n = 1'b0;
        #200 rst_n = 1'b1;
        limit = (frames + 1) * 4 * SAMPLE_TICKS + ROWS * ROW_SPACING + 400;
        frame_count = 16'(frames);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait (busy == 1'b1 || clocks > limit);
        wait (busy == 1'b0 || clocks > limit);
        #1000;

        for (int entry = 0; entry < entries; entry++)
            if (!entry_done[entry]) begin
                $display("check %s frame %0d row %0d column %0d: no result after %0d clocks FAIL",
                         check_name[entry], entry_frame[entry], entry_row[entry], entry_column[entry], clocks);
                failures++;
            end
        $display("check one_row_selected: %0d overlaps %s", overlaps, overlaps == 0 ? "PASS" : "FAIL");
        if (overlaps != 0)
            failures++;
        else
            passes++;
        $display("check one_result_each: %0d repeated results %s", repeats, repeats == 0 ? "PASS" : "FAIL");
        if (repeats != 0)
            failures++;
        else
            passes++;
        $display("logic bench: %0d checks, %0d failed", passes + failures, failures);
        $finish;
    end

endmodule
