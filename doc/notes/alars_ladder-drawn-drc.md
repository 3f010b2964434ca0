# alars_ladder: first DRC of the drawn ladder

The first GDS of the ladder matched its schematic in LVS but failed DRC in both
decks:
- 308 met1 minimum-area errors (m1.6, 0.083 um2) in KLayout and 924 in Magic.
  Magic's device generator gives each gate contact a met1 pad of 0.31 x 0.23 um,
  which is legal only when a wire joins it, and the switch pmos has 24 contacts
  below the channel that nothing joined.
- 46 met3 minimum-area errors (m3.6, 0.24 um2) on the 0.4 um via pads.
- The via stack that brings vdac up to the top plate of the output capacitor sat
  0.86 um from the bottom plate, against 1.2 um in KLayout (capm.2b) and 1.34 um in
  Magic (capm.11).

Every gate contact of a generated device now grows by 0.08 um away from the
channel, and the lower contacts of a multi-finger device are joined by a bar.
The met3 and met4 pads of via2 and via3 are 0.5 um square, and the vdac stack sits
2.07 um from the bottom plate. In the comparator, NMOS guard rings at a 2.79 um
pitch broke the psdm spacing (psdm.1, 0.38 um); the pitch is 3.1 um.

Runs: `signoff run signoff/alars_ladder.toml --only drc,lvs,pex` and the same for
the comparator, on 2026-12-24.
