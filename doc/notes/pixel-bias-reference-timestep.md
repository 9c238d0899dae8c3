# Comparator benches stopped at the bias reference

## What was seen

Once the sink lines had their own drive, two offset samples at typical (16 and 19) stopped with "Timestep too small ... trouble with node iref" about 130 ns into their trial, before the capture, so the offset row had no value for them. With 0.6 pF added on the reference diode, sample 5 stopped the same way. After the series switch went, one threshold sample at fast (20) stopped at 225 ns with the same message.

## Cause

The host's 1 uA reference is an ideal current source. Behind the bias block's input switch its node held only a few femtofarads, and the trapezoidal method rang there until its step collapsed. Capacitance on the diode side did not reach that node through the switch. Without the switch, the threshold bench, which runs the plain trapezoidal method with a truncation tolerance of 50, still rang on one sample. A capacitor three times larger (5.4 pF) did not help there, and damping the method did.

## Fix

The reference current now goes straight into its diode, which carries 0.6 pF of MIM, and `bias_en_b` takes it to vss through xm7 when the bias is off. The threshold bench is damped with xmu 0.45, as the offset bench already was. In the clean-clone run of 6069c8a all 90 offset and all 90 threshold samples gave their figures.
