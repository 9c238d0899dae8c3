// gelcol sequencer reset test
`timescale 1ns / 1ps

module gelcol_reset_test #(
    parameter int ROWS = 2,
    parameter int COLUMNS = 2
);

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    logic [COLUMNS-1:0] decision = '0;
    logic grst, sample, comp_en, comp_clk, busy;
    logic [ROWS-1:0] row, rdrain;
    logic [COLUMNS-1:0] creset;
    logic [2*ROWS*COLUMNS-1:0] last_reset;
    logic [ROWS*COLUMNS-1:0] upper_half;

    gelcol_sequencer #(.ROWS(ROWS), .COLS(COLUMNS)) sequencer (
        .clk, .rst_n, .start, .decision,
        .grst, .row, .rdrain, .creset, .sample, .comp_en, .comp_clk,
        .last_reset, .upper_half, .busy
    );

    always #25 clk = ~clk;

    int unknown = 0;
    int bits = 0;

    // Count the unknown bits of one output, one bit at a time
    task automatic check(input string name, input logic [1023:0] value, input int width, input string phase);
        int found;
        found = 0;
        for (int bit_index = 0; bit_index < width; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                found++;
        bits += width;
        unknown += found;
        if (found > 0)
            $display("reset test: %s has %0d unknown of %0d bits %s", name, found, width, phase);
    endtask

    task automatic check_outputs(input string phase);
        check("grst", grst, 1, phase);
        check("row", row, ROWS, phase);
        check("rdrain", rdrain, ROWS, phase);
        check("creset", creset, COLUMNS, phase);
        check("sample", sample, 1, phase);
        check("comp_en", comp_en, 1, phase);
        check("comp_clk", comp_clk, 1, phase);
        check("last_reset", last_reset, 2 * ROWS * COLUMNS, phase);
        check("upper_half", upper_half, ROWS * COLUMNS, phase);
        check("busy", busy, 1, phase);
    endtask

    // Drive rst_n high, low and high again, with the clock running
    initial begin
        #110 rst_n = 1'b0;
        #15 check_outputs("during reset");
        #200 rst_n = 1'b1;
        repeat (10) @(posedge clk);
        #5 check_outputs("after reset");
        $display("reset test: %0d unknown of %0d output bits", unknown, bits);
        $finish;
    end

endmodule
