# alars_opamp: first-stage gain too low for the 0.075 V end

The first cut had a PMOS pair with an NMOS current-mirror load. In amp_transfer the
subtractor deviated 0.36 LSB from its fitted line at tt, nearly all of it at vamp = 0.075 V.

The output NMOS runs in weak inversion, where its output conductance grows as
exp(-Vds/VT), so at Vds = 0.075 V its gain falls about tenfold. With the 540 kohm feedback
network as load the second stage gives only about 50, and a first stage of about 140 left
a loaded open-loop gain near 7000, too little to hide that drop. Longer input devices
(L = 8) only brought the figure to 0.22 LSB.

The first stage is now a folded cascode with a long-channel PMOS mirror load, which gives
105 dB unloaded. amp_transfer now reads 0.019 LSB at tt and 0.057 LSB at ff_hot.

Run: the figures above come from `signoff sim` runs of the named benches on 2026-12-23, made while the block was designed.
