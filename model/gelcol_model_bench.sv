// gelcol model bench
`timescale 1ns / 1ps

module gelcol_model_bench #(
    parameter int COLUMNS = 6,
    parameter int SAMPLE_TICKS = 200
);

    // The run folder's parameter file defines GELCOL_MODEL_PARAMETERS and VREF
    `include "gelcol_model_parameters.svh"

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [COLUMNS-1:0] decision;
    logic [COLUMNS-1:0] modelled;
    logic [COLUMNS-1:0] forced;
    logic grst, row, rdrain, sample, comp_en, comp_clk, busy;
    logic [COLUMNS-1:0] creset;
    logic [2*COLUMNS-1:0] last_reset;
    logic [COLUMNS-1:0] upper_half;
    real light [COLUMNS];
    int force_mask [COLUMNS];
    real hold [COLUMNS];
    real held [COLUMNS][5];
    int operation;
    int dump;

    logic store_write, store_read, store_entry, store_word, result_valid, result_row, result_word;
    logic [COLUMNS-1:0] store_mask, result_upper;
    logic [2*COLUMNS-1:0] store_index, store_read_index, result_index;

    gelcol_sequencer #(.ROWS(1), .COLS(COLUMNS), .SAMPLE_TICKS(SAMPLE_TICKS), .WORD_COLUMNS(COLUMNS)) sequencer (
        .clk, .rst_n, .start, .frames(16'd1), .decision,
        .grst, .row, .rdrain, .creset, .sample, .comp_en, .comp_clk, .busy,
        .store_write, .store_read, .store_entry, .store_word, .store_mask, .store_index,
        .store_read_index,
        .result_valid, .result_row, .result_word, .result_index, .result_upper
    );

    gelcol_index_store #(.ENTRIES(1), .WORDS(1), .WORD_COLUMNS(COLUMNS)) store (
        .clk,
        .write(store_write), .write_entry(store_entry), .write_word(store_word),
        .write_mask(store_mask), .write_index(store_index),
        .read(store_read), .read_entry(store_entry), .read_word(store_word),
        .read_index(store_read_index)
    );

    // Keep the row's indices and upper-half bits from its operation 4
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_reset <= '0;
            upper_half <= '0;
        end else if (result_valid) begin
            last_reset <= result_index;
            upper_half <= result_upper;
        end

    // Columns, each either modelled or told which compares reset it
    for (genvar column = 0; column < COLUMNS; column++) begin : columns
        real photocurrent;
        logic model_decision;
        assign photocurrent = light[column];
        gelcol_column_model `GELCOL_MODEL_PARAMETERS model (
            .row({1'b0, row}), .rdrain({1'b1, rdrain}), .grst, .creset(creset[column]),
            .sample, .comp_en, .comp_clk,
            .photocurrent0(photocurrent), .photocurrent1(0.0), .vref(`VREF),
            .col(), .hold(hold[column]), .decision(model_decision)
        );
        assign forced[column] = force_mask[column] >= 0
                                && operation >= 1 && operation <= 3
                                && force_mask[column][operation];
        assign decision[column] = force_mask[column] < 0 ? model_decision : forced[column];
    end

    always #25 clk = ~clk;

    // Read the lights and forced compares
    initial begin
        string path;
        int file, count;
        if (!$value$plusargs("columns=%s", path)) begin
            $display("model bench: no +columns file");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("model bench: cannot open %s", path);
            $fatal(1);
        end
        for (int column = 0; column < COLUMNS; column++) begin
            count = $fscanf(file, "%f %d\n", light[column], force_mask[column]);
            if (count != 2) begin
                $display("model bench: line %0d of %s is not a light and a mask", column + 1, path);
                $fatal(1);
            end
        end
        $fclose(file);
    end

    // Count the operations by their selects, the row reset being operation 0
    initial operation = -1;
    always @(posedge row) if (busy) operation++;

    // Record every control edge for the transistor decks
    initial begin
        string path;
        dump = 0;
        if ($value$plusargs("controls=%s", path))
            dump = $fopen(path, "w");
    end

    always @(grst or row or rdrain or sample or comp_en or comp_clk or creset)
        if (dump != 0)
            $fdisplay(dump, "%0t %b %b %b %b %b %b %b", $time, grst, row, rdrain, sample,
                      comp_en, comp_clk, creset);

    // Read the held samples at each capture and the reset level before its conversion ends
    int captures = 0;
    always @(negedge comp_clk) if (busy) begin
        captures++;
        for (int column = 0; column < COLUMNS; column++)
            held[column][captures - 1] = hold[column];
    end

    int tracks = 0;
    always @(negedge sample) if (busy) begin
        tracks++;
        if (tracks == 5) begin
            #300;
            for (int column = 0; column < COLUMNS; column++)
                held[column][4] = hold[column];
        end
    end

    // Run one frame and report every column
    initial begin
        #200 rst_n = 1'b1;
        #800 start = 1'b1;
        #100 start = 1'b0;
        @(negedge busy);
        #100;
        if (captures != 4 || tracks != 5) begin
            $display("model bench: %0d captures and %0d tracks, expected 4 and 5", captures, tracks);
            $fatal(1);
        end
        for (int column = 0; column < COLUMNS; column++)
            $display("column %0d index %0d upper %0d samples %.6f %.6f %.6f %.6f reset %.6f",
                     column, last_reset[2*column +: 2], upper_half[column],
                     held[column][0], held[column][1], held[column][2], held[column][3],
                     held[column][4]);
        if (dump != 0)
            $fclose(dump);
        $finish;
    end

endmodule
