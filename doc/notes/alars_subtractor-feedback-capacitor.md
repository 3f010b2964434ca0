# alars_subtractor: a feedback capacitor slowed the hold recovery

A first attempt set the subtractor's noise bandwidth with 2.5 pF across the feedback chain
and 2.5 pF from the + input to ground, a pole near 130 kHz at tt. The held subtractor noise
fell from 0.37 to 0.23 LSB rms at tt, but sh_track rose from 0.04 to 0.36 LSB at tt and
0.59 LSB at ss_cold.

When the track switch closes, the hold capacitor pulls vamp, and with a capacitor across
R2 the loop only restores the inverting input. The output then returns with the time
constant of R2 and that capacitor (1.2 us at tt), not with the loop, and two track cycles
are too few. The capacitors were removed.

Run: `signoff sim signoff/alars.toml sh_track`, `noise` and `diffamp_loop` at tt, ss_cold
and ff_hot on 2026-12-24, with the trial capacitors in the working tree.
