# model: stored offset below the transistors'

The model's calibration stores an offset 2 to 3 LSB below the one that the transistors
store at the same corner: −5 against −3 at tt, −4 against −2 at ss_cold and −7 against −4
at ff_hot. The model converts the shorted input at 507 where the transistors convert it
at 509 at tt. Its codes of the eight settings agree within 1 LSB, because the same shift
sits in the calibration and in every conversion and cancels.

The shift follows the comparator threshold that the model takes from comparator_offset,
2.86 LSB at tt. The converter's own record places the calibration conversions at an
analog position that gives a systematic comparator offset near 1 LSB inside the chain.
Why the comparator bench reads 2 LSB more than the chain shows has not been traced, so
nothing is fixed. model_agreement reads 1 LSB, its limit, at ss_cold and ff_hot, and a
closer threshold would give it margin.

Run: run K of the README (converter at every corner, the model's lines of each log).
