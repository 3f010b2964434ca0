# bias_startup: a broken start-up device is not seen

The planted fault bias_startup_gate moves the gate of the start-up device xs3 from st
to nb, which leaves that device off. bias_startup still reads 9.6 us at ss_cold,
21 us at tt and 31 us at ff_hot, inside its 50 us limit, because the junction leakage
of the mirror devices lifts the loop out of its zero-current state on the supply ramp.
The fault stays in the configuration as a listed miss. The start-up circuit itself is
sound (0.28 to 0.46 us with xs3 in place), but no row tells a working start-up device
from leakage. A start-up figure measured with the leakage start suppressed, or at the
slowest supply ramp, would separate the two.

Run: the figures above come from `signoff sim` runs of the named benches on 2026-12-23, made while the block was designed.
