# converter: the analog position carries the comparator's own offset

Every setting converted to its exact code at tt, yet the analog error of each setting,
its position at the bit-0 decision (r + 0.5 + (vsh - vdac)/LSB) less the stored offset,
read 1.63 to 1.68 LSB from the fitted line. The error was nearly the same at all eight
settings, so it was an offset and not a linearity error of the chain.

The held level and the ladder level leave out the comparator's threshold offset, while
the stored offset comes from codes and contains it. At tt the four calibration
conversions sit at an analog position of 506.64 LSB and read 505, so the stored offset
is -7 where the held level alone would give -5.36. The difference of 1.64 LSB is the
comparator's systematic offset plus the rounding of the stored offset, and it appears
in every setting's analog error.

The bench keeps analog_error_lsb as defined and prints analog_linearity_lsb beside it,
for information. That figure refers each setting's position to the mean analog position
of its own run's four calibration conversions, so the comparator's offset and the
rounding cancel, and only the chain's departure from the fitted line remains. At tt it
is 0.037 LSB at most.

Run: `signoff sim signoff/alars.toml converter --corner tt -j 1` on 2026-12-24.
