// Sequencer wrapper for ngspice co-simulation
// Time steps of 10 ns make the co-simulation ignore the small time reversals
// that ngspice causes when it rejects an analog step after the logic has
// moved. The logic acts only on clock edges 25 ns apart, so that resolution
// keeps every edge apart.
`timescale 10ns/10ns

module gelcol_sequencer_cosim (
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
    logic [7:0] last_reset;
    logic [3:0] upper_half;

    gelcol_sequencer #(.ROWS(2), .COLS(2)) sequencer (
        .clk, .rst_n, .start, .decision,
        .grst, .row, .rdrain, .creset, .sample, .comp_en, .comp_clk,
        .last_reset, .upper_half, .busy
    );

    assign outputs = {grst, row, rdrain, creset, sample, comp_en, comp_clk,
                      last_reset, upper_half, busy};

endmodule
