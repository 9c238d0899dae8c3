// gelcol conditional-reset sequencer

module gelcol_sequencer #(
    parameter int ROWS = 2,
    parameter int COLS = 2,
    parameter int SAMPLE_TICKS = 200,       // Ts in 50 ns ticks
    parameter int ROW_SPACING = 110,        // ticks between the operations of neighbouring rows
    parameter int FLUSH_TICKS = 20,         // grst pulse at the start of every frame
    parameter int CONVERT_TICKS = 20,       // host conversion of the fourth sample
    parameter int RESET_CONVERT_TICKS = 20, // host conversion of the reset level
    parameter int TICK_BITS = 24
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic [COLS-1:0]      decision,
    output logic                 grst,
    output logic [ROWS-1:0]      row,
    output logic [ROWS-1:0]      rdrain,
    output logic [COLS-1:0]      creset,
    output logic                 sample,
    output logic                 comp_en,
    output logic                 comp_clk,
    output logic [2*ROWS*COLS-1:0] last_reset,
    output logic [ROWS*COLS-1:0] upper_half,
    output logic                 busy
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

    // Integration windows, from the end of each reset to its sample instant
    localparam int CONDITIONAL_DELAY = COMPARE_RESET + RESET_TICKS - HOLD;
    localparam int ROW_DELAY = FINAL_RESET + RESET_TICKS - HOLD;

    typedef enum logic [2:0] {OP_START, OP_FIRST, OP_SECOND, OP_THIRD, OP_FINAL} op_t;

    logic                  running;
    logic [TICK_BITS-1:0]  frame_tick;
    logic [TICK_BITS-1:0]  next_op [ROWS];
    op_t                   next_kind [ROWS];
    logic [ROWS-1:0]       done_rows;
    logic                  active;
    logic [$clog2(ROWS > 1 ? ROWS : 2)-1:0] active_row;
    op_t                   kind;
    logic [15:0]           op_tick;
    logic [COLS-1:0]       below;
    logic [1:0]            index [ROWS][COLS];
    logic                  upper [ROWS][COLS];

    // Find the row whose operation starts now
    logic                  launch;
    logic [$clog2(ROWS > 1 ? ROWS : 2)-1:0] launch_row;
    always_comb begin
        launch = 1'b0;
        launch_row = '0;
        for (int r = 0; r < ROWS; r++)
            if (running && !done_rows[r] && next_op[r] == frame_tick) begin
                launch = 1'b1;
                launch_row = r[$bits(launch_row)-1:0];
            end
    end

    wire op_last = (kind == OP_START) ? (op_tick == FINAL_RESET + RESET_TICKS + 1)
                 : (kind == OP_FINAL) ? (op_tick == FINAL_END)
                 : (op_tick == COMPARE_END);

    // Frame and operation counters
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            frame_tick <= '0;
            active <= 1'b0;
            active_row <= '0;
            kind <= OP_START;
            op_tick <= '0;
            done_rows <= '0;
            for (int r = 0; r < ROWS; r++) begin
                next_op[r] <= '0;
                next_kind[r] <= OP_START;
            end
        end else begin
            if (!running && start) begin
                running <= 1'b1;
                frame_tick <= '0;
                done_rows <= '0;
                for (int r = 0; r < ROWS; r++) begin
                    next_op[r] <= TICK_BITS'(FLUSH_TICKS + r * ROW_SPACING);
                    next_kind[r] <= OP_START;
                end
            end else if (running) begin
                frame_tick <= frame_tick + 1'b1;
                if (active) begin
                    op_tick <= op_tick + 1'b1;
                    if (op_last) begin
                        active <= 1'b0;
                        if (kind == OP_FINAL) done_rows[active_row] <= 1'b1;
                    end
                end
                if (launch) begin
                    active <= 1'b1;
                    active_row <= launch_row;
                    kind <= next_kind[launch_row];
                    op_tick <= '0;
                    next_op[launch_row] <= next_op[launch_row] + TICK_BITS'(SAMPLE_TICKS);
                    next_kind[launch_row] <= op_t'(next_kind[launch_row] + 1'b1);
                end
                if (&done_rows) running <= 1'b0;
            end
        end
    end

    // Decisions and the last-reset index
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            below <= '0;
            for (int r = 0; r < ROWS; r++)
                for (int c = 0; c < COLS; c++) begin
                    index[r][c] <= 2'd0;
                    upper[r][c] <= 1'b0;
                end
        end else if (active && op_tick == CAPTURE) begin
            below <= decision;
            for (int c = 0; c < COLS; c++)
                if (kind == OP_FINAL)
                    upper[active_row][c] <= !decision[c];
                else if (kind != OP_START && decision[c])
                    index[active_row][c] <= kind[1:0];
        end else if (active && kind == OP_START && op_tick == 0) begin
            for (int c = 0; c < COLS; c++)
                index[active_row][c] <= 2'd0;
        end
    end

    // Control lines, registered so that every output leaves a flip-flop
    logic preset, in_compare, compare_reset, final_reset;
    always_comb begin
        preset = active && op_tick < PRESET_TICKS;
        in_compare = active && kind != OP_START;
        compare_reset = in_compare && kind != OP_FINAL
                      && op_tick >= COMPARE_RESET && op_tick < COMPARE_RESET + RESET_TICKS;
        final_reset = active && (kind == OP_FINAL || kind == OP_START)
                    && op_tick >= FINAL_RESET && op_tick < FINAL_RESET + RESET_TICKS;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            grst <= 1'b0;
            row <= '0;
            rdrain <= '0;
            creset <= '0;
            sample <= 1'b0;
            comp_en <= 1'b0;
            comp_clk <= 1'b0;
        end else begin
            grst <= running && frame_tick < TICK_BITS'(FLUSH_TICKS - 1);
            for (int r = 0; r < ROWS; r++) begin
                row[r] <= active && active_row == r
                          && op_tick >= (kind == OP_START ? START_ROW : SELECT) && !op_last;
                rdrain[r] <= !(active && active_row == r
                          && ((preset && op_tick < DRAIN_TICKS)
                              || (compare_reset && op_tick < COMPARE_RESET + DRAIN_TICKS)
                              || (final_reset && op_tick < FINAL_RESET + DRAIN_TICKS)));
            end
            creset <= (preset || final_reset) ? {COLS{1'b1}} : compare_reset ? below : '0;
            sample <= in_compare && ((op_tick >= SELECT && op_tick < HOLD)
                      || (kind == OP_FINAL && op_tick >= FINAL_TRACK && op_tick < FINAL_HOLD));
            comp_en <= in_compare && op_tick >= ENABLE
                       && op_tick < (kind == OP_FINAL ? FINAL_RESET : CAPTURE);
            comp_clk <= in_compare && op_tick >= STROBE && op_tick < CAPTURE;
        end
    end

    // Flatten the index store
    always_comb begin
        for (int r = 0; r < ROWS; r++)
            for (int c = 0; c < COLS; c++) begin
                last_reset[2*(r*COLS+c) +: 2] = index[r][c];
                upper_half[r*COLS+c] = upper[r][c];
            end
    end

    assign busy = running;

endmodule
