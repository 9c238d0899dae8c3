// Sequencer wrapper for ngspice co-simulation
// Time steps of 10 ns make the co-simulation ignore the small time reversals
// that ngspice causes when it rejects an analog step after the logic has
// moved. The logic acts only on clock edges 25 ns apart, so that resolution
// keeps every edge apart.
`timescale 10ns/10ns

module gelcol_sequencer_cosim #(
    parameter int SAMPLE_TICKS = 220,
    parameter int ROW_SPACING = 110,
    parameter int FRAMES = 3
) (
    input  logic [4:0]  inputs,
    output logic [22:0] outputs
);

    // Unpack the bridge vector, most significant bit first as ngspice lists it
    wire       clk      = inputs[4];
    wire       rst_n    = inputs[3];
    wire       start    = inputs[2];
    wire [1:0] decision = inputs[1:0];

    logic       grst, sample, comp_en, comp_clk, busy;
    logic [1:0] row, rdrain, creset;
    logic       store_write, store_read, result_valid;
    logic       store_entry, store_word, result_row, result_word;
    logic [1:0] store_mask, result_upper;
    logic [3:0] store_index, store_read_index, result_index;

    // Run FRAMES frames back to back from each start pulse
    gelcol_sequencer #(
        .ROWS(2), .COLS(2), .SAMPLE_TICKS(SAMPLE_TICKS), .ROW_SPACING(ROW_SPACING)
    ) sequencer (
        .clk, .rst_n, .start, .frames(16'(FRAMES)), .decision,
        .grst, .row, .rdrain, .creset, .sample, .comp_en, .comp_clk, .busy,
        .store_write, .store_read, .store_entry, .store_word, .store_mask, .store_index,
        .store_read_index,
        .result_valid, .result_row, .result_word, .result_index, .result_upper
    );

    gelcol_index_store #(.ENTRIES(2), .WORDS(1), .WORD_COLUMNS(2)) store (
        .clk,
        .write(store_write), .write_entry(store_entry), .write_word(store_word),
        .write_mask(store_mask), .write_index(store_index),
        .read(store_read), .read_entry(store_entry), .read_word(store_word),
        .read_index(store_read_index)
    );

    // Keep each row's indices and upper-half bits from its latest operation 4
    logic [7:0] last_reset;
    logic [3:0] upper_half;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            last_reset <= '0;
            upper_half <= '0;
        end else if (result_valid) begin
            last_reset[4*result_row +: 4] <= result_index;
            upper_half[2*result_row +: 2] <= result_upper;
        end

    assign outputs = {grst, row, rdrain, creset, sample, comp_en, comp_clk,
                      last_reset, upper_half, busy};

endmodule
