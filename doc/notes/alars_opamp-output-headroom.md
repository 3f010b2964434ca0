# alars_opamp: output NMOS out of saturation at the bottom of the range

The analog range of vamp and vsh started at 0.075 V. At ff_hot the output NMOS xn6 of
the subtractor's op-amp had 72.9 mV of Vds there against a Vdsat of 73.8 mV, and the
subtractor's loop gain at 0.1 Hz was 502 against 10,640 at mid-scale. xn6 runs in weak
inversion, where saturation needs about 4 kT/q, 130 mV at 105 C, so no width mends it.
The hold buffer's xn6 sat at 74.5 mV. amp_transfer and sh_track passed because their
limits allow it, but both swept into the region.

The analog range now starts at 0.15 V (raw code 128), where xn6 has 148 mV at ff_hot in
both op-amps and the subtractor's loop gain is 2,558. amp_transfer and sh_track start
there. The eight settings stay inside the range for every stored offset within
±64 LSB; the SNDR sine leaves it at the bottom for a negative stored offset (datasheet
section 3.1). subtractor_linearity fell from 0.044 to 0.0075 LSB at ff_hot.

Run: `signoff sim benches/study/alars_study.toml amp_headroom --corner
tt,ss_cold,ff_hot --schematic -j 2` on commit 300ab0b, and `signoff sim
signoff/alars.toml amp_transfer sh_track -j 2` on commits 46a828b and 2369e7b after the
change; the figure before it is that of run G.
