// gelcol column model
`timescale 1ns / 1ps

module gelcol_column_model #(
    // Photodiode node, capacitance C(V) = C + slope (V - at) + curve (V - at)^2
    parameter real CAPACITANCE = 20e-15,
    parameter real CAPACITANCE_SLOPE = -3e-15,
    parameter real CAPACITANCE_CURVE = 1e-15,
    parameter real CAPACITANCE_AT = 1.5,

    // Soft reset and flush
    parameter real RESET_LEVEL = 2.2,
    parameter real RESET_SLOPE = 0.0,
    parameter real FLUSH_LEVEL = 2.5,

    // Charge that each select cycle moves into the photodiode. The part that
    // follows the signal is taken at the row fall and at the next rise. The
    // rest is the dark drop, the reset sample less a dark sample taken one to
    // four selects after the reset, at col.
    parameter real DESELECT_SLOPE = 0.0,
    parameter real SELECT_SLOPE = 0.0,
    parameter real DARK_DROP1 = 0.0,
    parameter real DARK_DROP2 = 0.0,
    parameter real DARK_DROP3 = 0.0,
    parameter real DARK_DROP4 = 0.0,

    // Follower, col = gain pd + offset while a row is selected
    parameter real FOLLOWER_GAIN = 0.85,
    parameter real FOLLOWER_OFFSET = -0.9,
    parameter real FLOOR_LEVEL = 0.05,

    // Sample and hold, the step at hold = step + slope (col - at), and the
    // preamplifier's kicks, the one at turn-on again linear in col
    parameter real HOLD_STEP = 0.0,
    parameter real HOLD_SLOPE = 0.0,
    parameter real HOLD_AT = 1.0,
    parameter real TURN_ON_KICK = 0.0,
    parameter real TURN_ON_SLOPE = 0.0,
    parameter real TURN_OFF_KICK = 0.0,

    // Comparator
    parameter real COMPARATOR_OFFSET = 0.0,
    parameter real DECISION_DELAY = 10.0,

    // Step of a deselected pixel at every conditional reset of the other
    parameter real CROSSTALK_STEP = 0.0,

    // Integration step in ns
    parameter real TIME_STEP = 10.0
) (
    input  logic [1:0] row,
    input  logic [1:0] rdrain,
    input  logic       grst,
    input  logic       creset,
    input  logic       sample,
    input  logic       comp_en,
    input  logic       comp_clk,
    input  real        photocurrent0,
    input  real        photocurrent1,
    input  real        vref,
    output real        col,
    output real        hold,
    output logic       decision
);

    real pd [2];
    int selects [2];
    real kick;

    initial begin
        pd[0] = FLUSH_LEVEL;
        pd[1] = FLUSH_LEVEL;
        selects[0] = 0;
        selects[1] = 0;
        kick = 0.0;
        hold = FLOOR_LEVEL;
        decision = 1'b0;
    end

    function automatic real capacitance(input real level);
        real offset;
        offset = level - CAPACITANCE_AT;
        return CAPACITANCE + CAPACITANCE_SLOPE * offset + CAPACITANCE_CURVE * offset * offset;
    endfunction

    function automatic real reset_level(input real current);
        return RESET_LEVEL - RESET_SLOPE * current;
    endfunction

    // Dark drop after a number of selects, at col
    function automatic real dark_drop(input int count);
        case (count)
            0: return 0.0;
            1: return DARK_DROP1;
            2: return DARK_DROP2;
            3: return DARK_DROP3;
            default: return DARK_DROP4;
        endcase
    endfunction

    function automatic real photocurrent(input int pixel);
        return pixel == 0 ? photocurrent0 : photocurrent1;
    endfunction

    // Follow the selected pixel
    function automatic real follower();
        if (row[0])
            return FOLLOWER_GAIN * pd[0] + FOLLOWER_OFFSET;
        else if (row[1])
            return FOLLOWER_GAIN * pd[1] + FOLLOWER_OFFSET;
        return FLOOR_LEVEL;
    endfunction

    task automatic settle();
        col = follower();
        if (sample)
            hold = col + kick;
    endtask

    // Integrate the photocurrent, reset or flush
    always #(TIME_STEP) begin
        for (int pixel = 0; pixel < 2; pixel++) begin
            if (grst) begin
                pd[pixel] = FLUSH_LEVEL;
                selects[pixel] = 0;
            end else if (row[pixel] && creset) begin
                pd[pixel] = reset_level(photocurrent(pixel));
                selects[pixel] = 0;
            end else
                pd[pixel] -= photocurrent(pixel) * TIME_STEP * 1e-9 / capacitance(pd[pixel]);
        end
        settle();
    end

    // Apply the select cycle's charge at each row fall and rise
    task automatic select_pixel(input int pixel);
        if (!creset && !grst) begin
            selects[pixel]++;
            pd[pixel] += SELECT_SLOPE * (RESET_LEVEL - pd[pixel])
                         - (dark_drop(selects[pixel]) - dark_drop(selects[pixel] - 1)) / FOLLOWER_GAIN;
        end
        settle();
    endtask

    task automatic deselect_pixel(input int pixel);
        if (!creset && !grst)
            pd[pixel] += DESELECT_SLOPE * (RESET_LEVEL - pd[pixel]);
        settle();
    endtask

    always @(posedge row[0]) select_pixel(0);
    always @(posedge row[1]) select_pixel(1);
    always @(negedge row[0]) deselect_pixel(0);
    always @(negedge row[1]) deselect_pixel(1);

    // Move a deselected pixel at each conditional reset of its column
    always @(posedge creset)
        for (int pixel = 0; pixel < 2; pixel++)
            if (!row[pixel] && row != 2'b00)
                pd[pixel] += CROSSTALK_STEP;

    // Track and hold, with the preamplifier's kicks
    function automatic real turn_on_kick();
        return TURN_ON_KICK + TURN_ON_SLOPE * (follower() - HOLD_AT);
    endfunction

    always @(posedge comp_en)
        if (sample) begin
            kick = turn_on_kick();
            settle();
        end

    always @(negedge comp_en)
        if (!sample)
            hold += TURN_OFF_KICK;

    always @(posedge sample) begin
        kick = comp_en ? turn_on_kick() : 0.0;
        settle();
    end

    always @(negedge sample) begin
        col = follower();
        hold = col + kick + HOLD_STEP + HOLD_SLOPE * (col - HOLD_AT);
    end

    // Compare at the strobe, and keep the decision until the next one
    always @(posedge comp_clk)
        if (comp_en)
            decision <= #(DECISION_DELAY) (hold < vref + COMPARATOR_OFFSET);

endmodule
