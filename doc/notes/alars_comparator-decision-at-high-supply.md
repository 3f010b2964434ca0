# alars_comparator: decision time with the analog supply high at -40 C

The first run of `make crossings` (commit 063f694) gave a decision time of 100.77 ns
for the extracted comparator with ss devices at -40 C, vdda 3.6 V and vccd 1.62 V
(ss_cold_vdda_high), against the 100 ns decision share of the settling budget. At
the three sign-off corners it was 94.9, 68.0 and 48.0 ns at ss_cold, tt and ff_hot.
No row read the figure: comparator_decision is a row of the comparator's own
configuration, and the crossings judge the rows of the chain's.

## 1 Cause

Every evaluation is charged by the tail alone. p and q rise from ground, o1 and o2
follow them until the latch nmos take over, and the decision is out when o1 or o2
passes the trip level of its inverter. The inverters had a pmos of w=0.84 and an
nmos of w=0.42, so they tripped above mid-supply. At 3.6 V the winning latch node,
and p or q with it, had to rise further on the same 2 uA, at the corner where that
current is lowest.

## 2 Trials

ngspice on signoff's crossing deck at ss_cold_vdda_high, with the extracted
netlist edited, in a scratch folder outside the project:

| change | decision (ns) | offset (LSB) |
|---|---|---|
| none | 101.2 | 1.76 |
| tail xmt w=4.8, 2.4 uA | 90.7 | 1.92 |
| inverter pmos w=0.42, nmos w=0.84 | 87.5 | 1.76 |

The deck run outside signoff read 101.2 ns where signoff's own run read 100.77 ns;
only the differences between the trials are used here.

The inverter change was tried first in the project, with a cell comp_invn in the
drawing. The extracted comparator decided in 92.2, 58.5 and 39.3 ns at ss_cold, tt
and ff_hot and in 87.0 ns at ss_cold with vdda at 3.6 V, and the nominal offset did
not move. With 20 mismatch samples at ss_cold, though, the offset sigma rose from
4.26 to 4.74 LSB (limit 5 LSB) and the highest level bow from 0.053 to 0.117 LSB.
The likely cause, not traced, is that at ss_cold the lower trip level sits close to
the level at which the latch nmos take over, so that the mismatch of the small
inverters reaches the decision. The change was undone.

## 3 Change

The tail xmt is now w=4.8 l=2, 1.2 times the mirror xmb, so it carries 2.4 uA.
As section 1 of "alars_comparator: noise of the input pair at ff_hot" found, the
tail current alone hardly moves the pair's noise, since gm and the integration
time change in opposite ways. The noise bench's replica pair takes the same
2.4 uA. The tail conducts only in the evaluation half, so the analog supply
carries about 0.2 uA more on average. The drawing's tail cell is the one device
that changed. The crossing case is kept as the own row
comparator_decision_vdda_high in the comparator's configuration: ss_cold with
vdda at 3.6 V.

## 4 Results

`signoff run signoff/alars_comparator.toml` after the change: DRC, LVS, extraction
and the planted fault pass, the area is 1,771 um2, and the decision takes 85.8,
60.6 and 42.6 ns at ss_cold, tt and ff_hot (94.9, 68.0 and 48.0 ns before), and
90.6 ns at ss_cold with vdda at 3.6 V.

`signoff sim signoff/alars.toml comparator_offset --corner ss_cold`, 20 mismatch
samples: offset -5.42 to 9.57 LSB, sigma 4.27 LSB (4.26 before), level span
-0.27 to 0.17 LSB, level bow -0.070 to 0.086 LSB, and the slowest sample decides
in 120 ns (138 ns before; comparator_decision is judged without mismatch).
`signoff sim signoff/alars.toml noise --corner ff_hot`: the pair's share 0.1996
LSB (0.2001 before) with an integration time of 9.6 ns (10.9 ns before), and the
total 0.3243 LSB (0.3246 before), against 0.33 LSB.

Runs on 2026-12-24, each in its own run folder: the crossing run named above, the
scratch trials, and the sign-off and simulation runs named in this section.

## 5 Offset sigma near its limit

In run G of the README (a clean clone of commit 963d1f7), comparator_offset_sigma read
4.51, 4.27 and 4.99 LSB at tt, ss_cold and ff_hot, against 5 LSB. The mismatch draws
of the drawn comparator follow the order of its extracted devices, so any change to
the drawing gives new draws: the 20-sample sets at ff_hot read 4.47 LSB with the 2 uA
tail, 4.99 LSB with 2.4 uA, 3.59 LSB in a trial with 2.2 uA (xmt w=4.4), and 5.43 LSB
in a trial with the input pair widened from w=12 to w=18, which also slowed the
decision at ss_cold with vdda at 3.6 V to 100.6 ns. These figures do not separate the
design's effect from the draw's. 60 samples of the design of run G at ff_hot gave
4.53 LSB. With that sigma, a fresh set of 20 reads above 5 LSB about one time in five,
so the row is met on its seeds with little margin. The largest contributor (pair,
latch or inverters) has not been traced; the trials above were undone.

Runs for this section: `signoff sim signoff/alars.toml comparator_offset --corner
ff_hot` for each trial, and the same with `--samples 60` on commit f0b6f28, on
2026-12-24.
