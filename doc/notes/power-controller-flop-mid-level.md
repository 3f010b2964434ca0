# power: the controller on kit cells drew a static current in one flip-flop

With pwr_on added, the power bench's controller part read 4.47 uW at tt (2.48 uA from
vccd), against 0.60 uW for the controller synthesised from the RTL before the change,
run alone in the same deck. Both netlists have 426 cells, and an Icarus run of both on the
same stimulus gives about the same number of toggles (3,424 and 3,330) over the measured
conversions, so the logic does no more work.

The supply current of the new netlist, written out point by point, shows a static current
of about 17 uA through the high half of every fourth slow cycle (cycles 5, 9 and 13 after
the fast start), with 0.33 to 0.49 uA in the other cycles. At 28.8 us, in the first of
these, every named net sits at a rail, but the internal nodes of one flip-flop
(X_735_, the dfrtp_1 that holds probe[8]) sit between 0.76 and 1.14 V. The flip-flop is
held in a balanced state between its latches, which a simulation with no noise can keep
for the whole half cycle. The controller's leakage with the clock stopped is the same for
both netlists (4.3 nA).

This is not resolved. The power row is met with the figure as read (219.38 uW against
280 uW), but controller_uw and the controller's share of the reading energy are high by
up to about 4 uW and 1.2 nJ until the cause of the balanced flip-flop is found.

Runs: `signoff sim signoff/alars.toml power --corner tt -j 2` on 2026-12-24; the same
controller deck by hand in ngspice with the netlist synthesised from the RTL before
pwr_on, with the current written out, and stopped at 27.7 and 28.8 us with every node
saved; Icarus with the kit's functional cell models on both netlists.
