# converter and power: a clock limit in the bench ended its own runs

The two command benches ran each ngspice run under a 600 s wall-clock limit of their
own. In a full sign-off run the three corners' converter commands, the power bench and
the mismatch benches all start together, so 24 to 26 ngspice runs share 8 cores. Each
converter run then took 543 to 584 s of wall time for about 160 s of CPU time, and on a
slightly slower machine the first run passed 600 s and was killed. Every converter and
power row then had no value, and CI failed, though no circuit had changed.

Fix: the benches set no clock limit of their own. A run ends when its transient ends, and
the only time-out is the bench's `minutes` in the sign-off configuration, which belongs
to the sign-off command. The converter uses as many workers as the process may use cores,
and the power bench runs its chain part and its controller part side by side, as they
share nothing.

Run: the wall times above are from run D, .ci/run on a clean clone of commit 5160271 on
2026-12-23, read from the modification times of each run's deck and log.
