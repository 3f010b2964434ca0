# alars_sample_hold: hold charge dumped into the subtractor at track start

Raising the first-release op-amp's Miller capacitor from 2.3 to 6.9 pF, to cut the
subtractor's bandwidth, left sh_track at 4.4 LSB at ss_cold. With the tail doubled to 12 uA
and the output source raised to 10 uA, 6.9 pF still gave 0.47 LSB. A copy of sh_track that
also printed vamp showed why. When the track switch closed on a hold capacitor 1.05 V below
vamp, vamp fell from 1.12 to 0.29 V within 20 ns, the first stage slewed, vamp overshot by
90 mV and then crept back at the loop bandwidth, still 0.6 mV short after two cycles.

A 300 kohm poly resistor between the track switch and the hold capacitor now limits the
charging current to a few microamps, so vamp hardly moves. Its pole with the 2 pF hold
capacitor (265 kHz at tt) also takes noise bandwidth off the held sample, and it settles a
full-range step to within 0.03 LSB in two cycles at ss_cold. The Miller capacitor is
4.6 pF, which keeps the subtractor loop near 150 kHz at ss_cold. sh_track reads 0.008,
0.011 and 0.012 LSB at tt, ss_cold and ff_hot. With the resistor in place, 6.9 pF still
gave 0.072 LSB at ss_cold, so 4.6 pF stays.

Run: `signoff sim signoff/alars.toml sh_track` at tt, ss_cold and ff_hot on 2026-12-24, and a
copy of sh_track that printed vamp and the hold node, for each step above.
