// Column model parameters for the logic bench
// Copied from gelcol_model_parameters.svh of the model bench's typical-corner
// run started at 22:02 UTC on 21 December, when the last commit was 1b12489,
// before the line drivers were redrawn. The saturation
// current, its span and the host's dark offsets by index are that run's
// saturation_na and offset_k0_mv to offset_k3_mv.
`define GELCOL_MODEL_PARAMETERS #(.CAPACITANCE(2.278033e-14), .CAPACITANCE_SLOPE(-1.974598e-15), .CAPACITANCE_CURVE(4.829004e-16), .CAPACITANCE_AT(2.125377e+00), .RESET_LEVEL(2.422811e+00), .RESET_SLOPE(1.758300e+07), .FLUSH_LEVEL(2.343353e+00), .DESELECT_SLOPE(1.238323e-02), .SELECT_SLOPE(0.000000e+00), .DARK_DROP1(2.300000e-05), .DARK_DROP2(4.650000e-04), .DARK_DROP3(9.000000e-04), .DARK_DROP4(1.038000e-03), .FOLLOWER_GAIN(8.469814e-01), .FOLLOWER_OFFSET(-5.966300e-01), .FLOOR_LEVEL(1.316866e-07), .HOLD_STEP(-1.330000e-04), .HOLD_SLOPE(8.575000e-04), .HOLD_AT(1.260882e+00), .TURN_ON_KICK(4.710000e-04), .TURN_ON_SLOPE(4.750000e-04), .TURN_OFF_KICK(-4.610000e-03), .COMPARATOR_OFFSET(1.690000e-04), .DECISION_DELAY(1.621000e+01), .CROSSTALK_STEP(2.666667e-06))
`define VREF 1.260882
`define SATURATION 0.29047e-9
`define SATURATION_SPAN 737
`define DARK_OFFSETS '{0.4720e-3, 0.3340e-3, -0.1010e-3, -0.5430e-3}
