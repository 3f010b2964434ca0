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

## Cause and fix

comparator_offset drove inp through a plain 2 kohm and inn from a lumped 40 kohm and
0.6 pF, while in the chain vsh sits behind the hold's output filter and vdac is the
ladder itself. With the chain's drive the threshold at 0.6 V and tt fell from 2.86 to
1.00 LSB on the old comparator (note "comparator_offset: threshold bench not driven as
the chain drives it"), and the model takes its threshold from that bench. The converter
now also compares raw codes (code plus stored offset), so that an offset error of the
model no longer cancels out, in the own row model_raw_agreement.

In run N (README, section 2) the model stored −5, −4 and −6 LSB against the transistors'
−4, −4 and −6 at tt, ss_cold and ff_hot, and the raw codes agreed within 1, 0 and 1 LSB.
