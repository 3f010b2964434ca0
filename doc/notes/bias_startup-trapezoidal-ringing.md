# bias_startup: trapezoidal ringing read as a late start

Run with the simulator's default tolerances, bias_startup at ss_cold gave 148 us,
past the 50 us limit, although the bias had started within 0.5 us. The mirror
currents alternated between 1.35 and 1.42 uA from one time point to the next up to
the end of the run, which is the ringing of trapezoidal integration on a stiff node
and not a circuit oscillation, so the last point lay 5 % from its neighbours. The
bench now integrates with Gear's method and reads 0.46 us at ss_cold with either
tolerance.

Run: the figures above come from `signoff sim` runs of the named benches on 2026-12-23, made while the block was designed.
