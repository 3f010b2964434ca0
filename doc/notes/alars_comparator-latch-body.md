# alars_comparator: threshold bent at low input level

With mismatch at ff_hot, comparator_offset gave level bows up to 0.23 LSB and
level spans up to 0.70 LSB, against limits of 0.25 and 1.0 LSB. In the worst
sample the threshold rose by 0.8 LSB from 0.6 V down to 0.15 V and stayed flat
above. The cross-coupled PMOS of the latch had their n-wells at vdda, and their
body effect made the drains of the input pair rise close to the pair's common
source before the latch tripped, so the threshold at low input level depended
on how the pair left saturation. Larger latch devices made this worse (span
2.0 LSB in the same sample).

Each of the two PMOS now sits in its own n-well tied to its source, which brought
ff_hot to spans within 0.17 LSB. At ss_cold one sample still showed a span of
-0.67 LSB and a bow of -0.24 LSB, again with the threshold rising towards
0.225 V. Narrowing the two PMOS from 2 um to 0.5 um reduced that sample to a span
of -0.17 LSB and a bow of -0.02 LSB, and its decision time fell from 57 ns to
53 ns. Tying the input pair's n-well to its source, a longer input pair and a
doubled tail current were also tried on that sample and were all worse.

Run: the figures above come from `signoff sim` runs of the named benches on 2026-12-23, made while the block was designed.
