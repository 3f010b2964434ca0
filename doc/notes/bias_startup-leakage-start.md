# bias_startup: a broken start-up device was not seen

The planted fault bias_startup_gate moves the gate of the start-up device xs3 from st
to nb, which leaves that device off. The first bias_startup bench ramped the supply in
1 us and read 9.6 us at ss_cold, 21 us at tt and 31 us at ff_hot with the fault, inside
its 50 us limit, so the row could not tell a working start-up device from something
else that lifted the loop out of its zero-current state. The bias started at -40 C
too, where junction leakage is far too small, so the displacement current of the fast
ramp (with gmin) did it, not leakage.

The bench now starts two copies of the bias with its loads from the dead state. One
sees a supply ramp of 1 ms, a thousand times slower, and the other sees the supply
already up with nb held at ground and pb at vdda by .ic, so that every mirror device
is off and only the start-up circuit can start the loop. A copy that ends below half
of the nominal 2 uA counts as never started. With the fault, the bias stays at 2 to
12 pA at tt and ss_cold to the end of the run (1201 us read), and at ff_hot leakage
starts it after 334 us, so the row fails at every corner. Without the fault the same
bench reads 0.42 us at tt, 0.49 us at ss_cold and 0.42 us at ff_hot.

Runs: `signoff sim signoff/alars.toml bias_startup --corner tt,ss_cold,ff_hot` on
2026-12-24, on the project and on a copy with tests/faults/bias_startup_gate.patch
applied. The fast-ramp figures are those of the first release's runs on 2026-12-23.
