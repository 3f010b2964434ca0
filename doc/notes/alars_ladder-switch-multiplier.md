# alars_ladder: switch multiplier ignored

The first ladder netlist gave an MSB step 2.75 LSB short and an INL of 3.4 LSB at
the typical corner in ladder_dc. The leg switches were written as one finger with
`mult=16`, but the kit's MOSFET subcircuits accept `mult` without passing it to the
device, so every switch ran at one finger and the MSB leg showed 1.1 kohm instead
of about 70 ohm. The switches now use the total width with `nf`, and the widths
halve from d9 down so that each leg keeps the binary ratio of switch to leg
resistance. The PMOS and NMOS of each leg are sized for equal resistance at tt,
and the fixed half-LSB leg was lengthened until code 0 read 0.5 LSB. The same
bench now gives an MSB DNL of -0.01 LSB and an INL of 0.07 LSB at tt.

Run: the figures above come from `signoff sim` runs of the named benches on 2026-12-23, made while the block was designed.

The halving rule was later replaced by one switch pair on every leg, as the note
"alars_ladder: switch fingers" and finding R3-9 of the ALARS design review describe.
