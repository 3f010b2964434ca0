# alars_opamp: folding sinks in triode

The first sinks for the doubled tail current (w=28, l=16) were in triode at ss_cold and
ff_hot: Vds 0.135 V against a Vdsat of 0.166 V at ss_cold, and 0.297 V against 0.368 V at
ff_hot. The rows still passed, but the gain of the folded cascode depended on them.

The sinks are now w=40, l=12 and the cascode bias diode is narrower (w=1.6), which lifts
the folding nodes. Vds is 0.16, 0.24 and 0.35 V against Vdsat 0.12, 0.18 and 0.27 V at
ss_cold, tt and ff_hot. The held subtractor noise rose by about 0.015 LSB with the wider
sinks, and sh_track fell from 0.029 to 0.011 LSB at ss_cold.

Run: operating points from a copy of amp_transfer run with `signoff sim ... --schematic`
at ss_cold, tt and ff_hot, and `signoff sim signoff/alars.toml noise` and `sh_track`, on
2026-12-24.
