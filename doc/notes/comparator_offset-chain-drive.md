# comparator_offset: threshold bench not driven as the chain drives it

comparator_offset drove inp through a plain 2 kohm and inn through a lumped 40 kohm with
0.6 pF (the comment said 0.3 pF). In the chain, vsh sits behind the hold's 20 kohm and 2 pF
output filter and 40 fF of wire, and vdac is the ladder's own output with its 0.6 pF MIM
and 40 fF of wire. The comparator's kick settles differently on each, so the bench read a
threshold that the chain does not see, and the model took that threshold from it.

## 1 Change

The bench now drives inp from a 100 ohm source, standing for the hold buffer's closed-loop
output, through alars_sample_hold_filter and 40 fF. inn is alars_ladder itself (extracted
under alars.toml), with its bits at register 512, 192 and 832 for the three levels and
40 fF of wire. Only inp moves in the search. Each threshold is the last trial's vsh less
the ladder's own level, read in a reset half while the ladder holds that register.
ladder_dc loads the ladder with the same comparator drive, and the noise bench drives its
comparator replica and its one-evaluation comparator the same way.

The first version read vsh and vdac for the 0.225 V threshold at 29.3 clock cycles, when
the register had already moved to 832, so that threshold carried the ladder's level error
at register 832 instead of 192 (1.028 against 1.005 LSB at tt). The trial is now read
against the ladder's level one cycle earlier, while it still holds register 192.

## 2 Results

The thresholds are in LSB, with no mismatch, on the circuits of commit b953295 (tail 1.2
times the constant-gm sink).

| corner | old drive, 0.225 / 0.6 / 0.975 V | chain drive, 0.225 / 0.6 / 0.975 V | decision old / new (ns) |
|---|---|---|---|
| tt | 2.870 / 2.855 / 2.823 | 1.005 / 0.999 / 0.987 | 60.6 / 60.6 |
| ss_cold | 1.806 / 1.790 / 1.759 | 0.637 / 0.650 / 0.637 | 85.8 / 85.9 |
| ff_hot | 4.339 / 4.354 / 4.323 | 1.542 / 1.535 / 1.523 | 42.6 / 42.6 |

With the chain drive the threshold at 0.6 V falls by 1.1 to 2.8 LSB. The decision time
does not move.

Runs: `signoff sim signoff/alars.toml comparator_offset --corner C --samples 0` at tt,
ss_cold and ff_hot, on a copy of commit b953295 for the old drive and on commit 097f308
for the chain drive, on 2026-12-24.
