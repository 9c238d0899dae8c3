// Column model parameters for the logic bench
// Copied from gelcol_model_parameters.svh of the model bench's typical-corner
// run of commit 855670f, whose decks lift their shunt after the operating
// point. The saturation current, its span and the host's dark offsets by
// index are that run's saturation_na and offset_k0_mv to offset_k3_mv.
`define GELCOL_MODEL_PARAMETERS #(.CAPACITANCE(2.279090e-14), .CAPACITANCE_SLOPE(-1.970894e-15), .CAPACITANCE_CURVE(4.829004e-16), .CAPACITANCE_AT(2.125446e+00), .RESET_LEVEL(2.422868e+00), .RESET_SLOPE(1.758816e+07), .FLUSH_LEVEL(2.332412e+00), .DESELECT_SLOPE(1.165397e-02), .SELECT_SLOPE(0.000000e+00), .DARK_DROP1(-6.940000e-04), .DARK_DROP2(-1.381000e-03), .DARK_DROP3(-2.068000e-03), .DARK_DROP4(-2.951000e-03), .FOLLOWER_GAIN(8.469814e-01), .FOLLOWER_OFFSET(-5.966300e-01), .FLOOR_LEVEL(1.398376e-07), .HOLD_STEP(-1.316667e-04), .HOLD_SLOPE(8.600000e-04), .HOLD_AT(1.260933e+00), .TURN_ON_KICK(4.713333e-04), .TURN_ON_SLOPE(4.725000e-04), .TURN_OFF_KICK(-4.598000e-03), .COMPARATOR_OFFSET(1.710000e-04), .DECISION_DELAY(1.622000e+01), .CROSSTALK_STEP(-4.333333e-06))
`define VREF 1.260933
`define SATURATION 0.29061e-9
`define SATURATION_SPAN 737
`define DARK_OFFSETS '{-3.5168e-3, -2.6338e-3, -1.9468e-3, -1.2598e-3}
