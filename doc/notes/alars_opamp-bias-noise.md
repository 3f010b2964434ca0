# alars_opamp: bias noise reached both outputs

The first noise bench runs put the noise on the held sample at 0.37 LSB rms at tt and the
hold buffer at vsh at 0.30 LSB, against 0.33 LSB for the whole front end. A copy of the
noise bench that printed every device's integrated share showed alars_bias behind 20 % of
the held subtractor noise and 49 % of the buffer noise at tt. The largest single parts were
the output device that feeds the buffer (23 % of the buffer share) and the core diode. They
reach the output as current noise in the output source xp7, above the loop bandwidth, where
the loop cannot hold the output.

The mirror gates of every op-amp now sit behind a 1 Mohm poly resistor and 2 pF of MIM to
vdda (corner near 80 kHz). The diode xpb stays on the bias input, so the filter carries no
DC current. At ff_hot the bias generator now gives 0.2 % of the held subtractor noise and
7 % of the buffer share.

Run: the shares come from `signoff sim signoff/alars.toml noise` at tt and ff_hot on
2026-12-24, with a copy of the bench that also printed each device's share, before and
after the change.
