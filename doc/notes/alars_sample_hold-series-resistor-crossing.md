# alars_sample_hold: series resistor too slow with high passives at 105 C

The first crossing runs of sh_track gave a track error of 0.093 LSB with ff devices at
105 C, vdda 3.6 V and high resistors and capacitors (ff_passives_high), against 0.05 LSB,
and 0.041 LSB with ss devices at -40 C and vdda 3.6 V. At the three sign-off corners the
error was 0.008 to 0.012 LSB. A copy of sh_track that printed the hold node and the buffer
output every 0.5 us through a full-range track showed the hold node itself settling with a
time constant of 0.87 us at ff_passives_high, against 0.53 us at ff_hot. The 300 kohm
resistor between the track switch and the hold capacitor is high with the resistor corner
and higher still at 105 C, and the hold capacitor is high with the capacitor corner, so two
cycles held only 9.6 time constants.

The resistor is now 230 kohm. The track error is 0.010 LSB at ff_passives_high and 0.028
LSB at ss_cold_vdda_high, and 0.008, 0.008 and 0.013 LSB at tt, ss_cold and ff_hot. The
wider pole lets more of the subtractor's noise onto the hold capacitor: its share at ff_hot
rose from 0.212 to 0.230 LSB rms. A 200 kohm trial gave 0.010 LSB at ff_passives_high and
0.239 LSB of subtractor noise.

Runs: `signoff sim crossings/alars_crossings.toml sh_track --corner ff_passives_high
--samples 0` and the same at ss_cold_vdda_high, `signoff sim signoff/alars.toml sh_track`
at tt, ss_cold and ff_hot and `noise` at ff_hot, for 300, 230 and 200 kohm, and the copy of
sh_track with the extra prints, in a scratch checkout, on 2026-12-24.
