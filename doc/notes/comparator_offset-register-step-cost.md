# comparator_offset: the register step cost half of every run

Driven from the extracted ladder, a comparator_offset run took about 90 s of CPU and
41,011 time points at tt, against about 13 s before, so the 20 samples at three corners and
the 20 at 3.6 V came to about two core-hours. A run writing its time points showed about
470 points in an ordinary cycle of the search, but 9,107 in cycle 20 and 14,121 in cycle
29, the two cycles in which the ladder's register steps from 512 to 192 and from 192 to
832.

The bits came from benches/ladder_code.sp, which computes each bit from a code node with
floor(). The code node ramps over 2 ns, so the bits passed through every register between
the two, about 320 and 640 of them, each a jump that the solver had to follow into the
extracted ladder. Each bit now has its own source with a 2 ns edge, and all bits move
together as the controller's register does. The figures did not move: offset 2.52628,
2.55225 and 2.51157 LSB at 0.6, 0.225 and 0.975 V and decision 61.8175 ns at tt, the same
to the last printed digit, in 51 s of CPU.

Looser tolerances were tried first and not taken. At reltol 3e-5 with trtol 20 a run took
52 s, but the thresholds of eight mismatch samples at ss_cold and ff_hot moved by up to
0.19 LSB against reltol 1e-5, as much as the level-bow goal of 0.2 LSB; at reltol 1e-4 the
0.975 V threshold moved by 0.16 LSB at tt.

The rows on the decision alone (comparator_decision_vdda_high and the nominal row of the
comparator's own configuration) set level_search = 0, which ends the run after the
decision steps of cycle 19, about half a run.

Runs: `signoff sim signoff/alars.toml comparator_offset --corner tt --samples 0` before
and after the change on 2026-12-25, the deck of the first run again by hand in ngspice
with its time points written out and with the tolerances above, and
`signoff sim signoff/alars.toml comparator_offset --corner ss_cold,ff_hot --samples 4`
at both tolerances.
