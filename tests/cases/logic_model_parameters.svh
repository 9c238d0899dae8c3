// Column model parameters for the logic bench
// Copied from gelcol_model_parameters.svh of the model bench's typical-corner
// run of commit db2afb3, whose decks have no shunt on any node. The
// saturation current, its span and the host's dark offsets by index are that
// run's saturation_na and offset_k0_mv to offset_k3_mv.
`define GELCOL_MODEL_PARAMETERS #(.CAPACITANCE(2.279123e-14), .CAPACITANCE_SLOPE(-1.970500e-15), .CAPACITANCE_CURVE(4.858225e-16), .CAPACITANCE_AT(2.125447e+00), .RESET_LEVEL(2.422870e+00), .RESET_SLOPE(1.758903e+07), .FLUSH_LEVEL(2.332416e+00), .DESELECT_SLOPE(1.164335e-02), .SELECT_SLOPE(0.000000e+00), .DARK_DROP1(-6.940000e-04), .DARK_DROP2(-1.380000e-03), .DARK_DROP3(-2.066000e-03), .DARK_DROP4(-2.953000e-03), .FOLLOWER_GAIN(8.469700e-01), .FOLLOWER_OFFSET(-5.966027e-01), .FLOOR_LEVEL(1.395376e-07), .HOLD_STEP(-1.316667e-04), .HOLD_SLOPE(8.600000e-04), .HOLD_AT(1.260934e+00), .TURN_ON_KICK(3.750000e-04), .TURN_ON_SLOPE(-2.500000e-04), .TURN_OFF_KICK(-4.598000e-03), .COMPARATOR_OFFSET(1.710000e-04), .DECISION_DELAY(1.622000e+01), .CROSSTALK_STEP(-4.000000e-06))
`define VREF 1.260934
`define SATURATION 0.29062e-9
`define SATURATION_SPAN 737
`define DARK_OFFSETS '{-3.2780e-3, -2.3910e-3, -1.7050e-3, -1.0190e-3}
