# alars_opamp: cascode in triode at ff_hot

With the folded cascode, the NMOS cascode on the output side entered triode at ff_hot
(Vds 0.10 V against a Vdsat of 0.12 V). At 105 C the second-stage gate voltage x1 falls to
0.58 V, while the cascode bias rose with the larger ff_hot bias current and lifted the
folding nodes to 0.48 V. The loop gain at vamp = 0.075 V dropped to 100.

The sinks were widened (Vdsat 0.11 V at tt) and the cascode bias diode was resized so that
the folding nodes sit at 0.13 V (ss_cold) to 0.26 V (ff_hot). The cascodes were lengthened
to L = 2. amp_transfer at ff_hot shows the fix (sub_nonlin_lsb 0.057).

Run: the figures above come from `signoff sim` runs of the named benches on 2026-12-23, made while the block was designed.
