# alars_comparator: offset sigma moved with the draw

The doubled pair and integration capacitors read an offset sigma of 3.26, 3.13 and
3.59 LSB at tt, ss_cold and ff_hot on signoff's default seeds, on the work that added
them alone (`signoff sim signoff/alars.toml comparator_offset --samples 20`, commit
dc33a66). After the power-down devices were merged into alars_bias and alars_ladder, the
same seeds gave 3.79 to 4.48 LSB in run N of the README, over the 4 LSB goal. The
comparator's netlist did not change in that merge; the mismatch draws follow the order of
every device in the deck, so new devices ahead of the comparator's give it a new draw.
Sample 13 of run N reads −8.15 LSB at tt, and the samples that read alike in both draws
(the first four at ss_cold) match to 0.01 LSB.

The pair alone accounts for about 3.0 LSB (12 mV um over the square root of its area,
times the square root of two), so about 3 LSB of the 4.5 LSB comes from the latch, the
tail or the ladder side, which has not been traced. The goal stands in signoff/pending,
and `make second-seeds` draws another set of 20.
