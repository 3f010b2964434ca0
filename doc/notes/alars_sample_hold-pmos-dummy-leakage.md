# alars_sample_hold: PMOS dummy leaked onto the hold node

With a PMOS dummy beside the NMOS dummy, sh_droop read 0.13 LSB at ff_hot and 105 C at the
0.075 V level, with the hold node rising at a steady 6.7 pA. Removing junction areas
changed nothing, while removing the PMOS dummy alone stopped the rise, so the current
came from the dummy device model itself rather than from its junctions.

The PMOS dummy was removed. Over the signal range the PMOS of the track switch carries
almost no channel charge (it turns on only near 1.1 V), so the NMOS dummy alone cancels
the injection. sh_droop now reads about 0.1 LSB, set by NMOS junction leakage at the
1.125 V level.

Run: the figures above come from `signoff sim` runs of the named benches on 2026-12-23, made while the block was designed.
