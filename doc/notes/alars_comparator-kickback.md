# alars_comparator: kickback onto the ladder output

With a 4 uA tail the comparator decided in 20 ns, and comparator_offset showed a
systematic offset of 8 LSB with no mismatch, a level span of 0.5 LSB and a bow of
0.16 LSB. The source node of the input pair jumps by about 0.4 V when the tail
switch closes, and the pair's drains swing by more than 1.5 V before the latch
trips. Both couple through the gate capacitance onto inn, whose 40 kohm and
0.3 pF leave a kick of about 10 mV that had not decayed at the decision, while
inp is held by the low impedance of the hold buffer. The tail was cut to 1 uA,
so the pair integrates for about 40 ns and the kick has decayed through several
time constants of the ladder output before the latch trips. The systematic offset
fell to 5 LSB and the nominal span and bow to under 0.05 LSB.

Tying the pair's n-well to its source was also tried and made the span worse,
because the well capacitance loads the source node and enlarges its jump.

Run: the figures above come from `signoff sim` runs of the named benches on 2026-12-23, made while the block was designed.
