# alars_opamp: phase margin of the hold buffer

The hold buffer loop first gave 57.7 deg at tt and 58 deg at ff_hot in buffer_loop, below
the 60 deg target. The nulling resistor (4.7 kohm) was smaller than 1/gm of the output
NMOS (about 9 kohm), so the Miller zero stayed in the right half-plane near 11 MHz.

The resistor is now 17 kohm, about 2/gm6, which moves the zero into the left half-plane.
The Miller capacitor was cut from 3.2 pF to 2.3 pF at the same time to restore the
subtractor bandwidth at ss_cold. buffer_loop now reads 77 to 81 deg and diffamp_loop
79 to 81 deg over the three corners.

Run: the figures above come from `signoff sim` runs of the named benches on 2026-12-23, made while the block was designed.
