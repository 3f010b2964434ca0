# alars_sample_hold: pedestal after the series resistor

With the 300 kohm resistor between the track switch and the hold capacitor, the pedestal in
sh_track changed sign and grew, to a mean of 0.53 LSB and a largest value of 0.84 LSB at
ff_hot (from -0.47 and 0.64 LSB). The switch's hold side now sits behind the resistor, so
at turn-off most of the channel charge leaves through the low-impedance subtractor side,
and the half-size dummy took back more charge than the hold side received.

The dummy is now 0.6 um wide instead of 1 um. The pedestal mean is 0.10, 0.06 and 0.10 LSB
at tt, ss_cold and ff_hot, and its largest value 0.17, 0.12 and 0.29 LSB.

Run: `signoff sim signoff/alars.toml sh_track` at tt, ss_cold and ff_hot on 2026-12-24,
with each dummy width.
