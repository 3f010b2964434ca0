# alars_comparator: decision time of the first drawn comparator

The first drawn comparator placed its rows (input pair, tail, latch, output
latch) with every net on a met3 track in the channel beside each row, and it
joined the latch nodes between channels on met2 spines beside the rows. LVS
matched, but comparator_offset on the extracted netlist gave a decision time of
84.3 ns at tt and 113.9 ns at ss_cold, against 36.2 ns and 47.7 ns for the
schematic and the 100 ns decision share of the settling budget.

The latch charges its nodes from half of the 1 uA tail each, so every femtofarad
on p, q, o1 or o2 costs about 3 ns at ss_cold. Added to the schematic, 10 fF on
p and q gave 80.8 ns, 8 fF on o1 and o2 gave 71.9 ns, and 10 fF on the tail node
s gave only 49.9 ns. The extraction had put 12.9 fF on p and 10.5 fF on o1. With
every wiring capacitor of the extracted comparator removed the decision took
47.9 ns, with those on p and q alone 79.4 ns and with those on o1 and o2 alone
76.1 ns. The largest terms were to vss (wire over the substrate, and 1.7 fF of
n-well under each latch pmos), the pair's drain metal to its own n-well and gate,
o1 to rb along the parallel stubs of the inverter, and o1 to o2.

The layout was changed as follows:
- p and q leave the pair's channel on met4 risers straight over the tail and stop
  in the channel below it. The latch pmos's own ring carries each node on to the
  reset drain placed directly beneath it.
- The output inverters sit beside the latch halves, so o1 and o2 stay inside one
  channel, and the inverter outputs leave on the far side of the row.
- The tracks start 0.85 um from the rows instead of 1.2 um.

The extracted capacitance fell to 10.7 fF on p and 7.0 fF on o1, and the decision
time at ss_cold to 92.4 ns.

Runs: comparator_offset at ss_cold and tt by `signoff sim`, with --schematic for
the schematic figures, and ngspice on signoff's own run deck with the capacitor
lists of the extracted comparator edited, in scratch folders outside the project,
on 2026-12-24.
