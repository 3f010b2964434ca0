# alars_bias: comparator current fell at cold

Each constant-gm sink of alars_bias gives 1.40, 2.13 and 3.34 uA at ss_cold, tt and
ff_hot, because the loop's current goes as one over mobility and the square of the poly
resistance. The comparator's tail, 1.2 times its mirror and meant to carry 2.4 uA,
carried 1.47 uA at ss_cold (0.6 V input, switch and pair in place), exactly where the
decision is slowest, and 3.72 uA at ff_hot, where the kick and the power are largest.

## 1 Change

The comparator's sink ib_cmp is now the sum of two currents:
- a quarter unit of the loop current (xo3, w=1 l=4), which rises with temperature;
- a Vgs/R current. xp5, on pb, feeds half a loop unit into the diode-free xn5, whose gate
  sits on xrv. The follower xn6 lifts xrv's top to the Vgs of xn5, and its drain takes the
  resistor's current from ib_cmp. Over the corners the Vgs of xn5 (1.00, 0.93 and
  0.88 V) falls about as fast as the poly's resistance, so this share stays within 4 %.

The branch starts with the loop: with nb at ground xp5 and xo3 are off and xn6 has no
gate drive. bias_startup reads 0.58, 0.49 and 0.43 us at ss_cold, tt and ff_hot.

The first version returned xrv straight to vss. Forced into power-down in a scratch deck
(nb at vss, pb at vdda), xn5 and xn6 settled where xn5 sinks only the leakage of xp5, and
xrv still carried 0.50 uA at tt. xrv now returns through xnr (w=20 l=0.5, gate on nb), which
drops a few mV in operation and opens the branch in power-down: ib_cmp then carries 8 pA at
tt and 0.18 nA at ff_hot, the leakage of the other sinks.

xrv is 330 um of res_high_po_0p35 (306 kohm drawn), chosen with the comparator's doubled
input pair so that the decision at ss_cold with vdda at 3.6 V stays within 80 ns (see
"alars_comparator: margins of release 4").

## 2 Results

The tail current is that of the noise bench's replica (copies of the comparator's mirror,
switch and tail devices fed from alars_bias, pair gates at 0.6 V), in uA.

| corner | tail before | tail after | ib_cmp before | ib_cmp after |
|---|---|---|---|---|
| ss_cold | 1.47 | 3.26 | 1.38 | 3.07 |
| tt | 2.33 | 3.60 | 2.11 | 3.27 |
| ff_hot | 3.72 | 4.12 | 3.31 | 3.66 |

The bias itself draws 0.35 to 0.83 uA more for xp5's feed (half a loop unit), and
ib_cmp, which flows continuously through the comparator's mirror diode, rises by 1.17 uA
at tt. With the tail on for half of each cycle, the analog supply carries about 2.4 uA
more at tt (7.8 uW at 3.3 V) and 1.4 uA more at ff_hot (5.1 uW at 3.6 V), against the
280 uW limit and the 215.4 uW of run G. These are from the scratch decks; the power bench
was not run.

Runs: scratch ngspice decks of the bias with a comparator mirror, tail and pair load at
the three corners, and the power-down deck, outside the project; `signoff sim
signoff/alars.toml bias_startup --corner C` and `signoff sim signoff/alars.toml noise
--corner C` at the three corners on commit dc33a66, on 2026-12-24. The "before" currents come from the same scratch deck with the bias of commit b953295.
