# power: the averaging window ran past the end of the chain run

The power bench averages the chain's supply currents over one conversion of 12 cycles
from the first valid code. Its chain part reused the converter deck, which stops 76
cycles after the release of rst_n and en, while the first valid code comes at 73. The
window of the first release's power run was 318.8 to 368.8 us and the transient ended
at 331.7 us. ngspice's `meas avg` cuts such a window at the end of the run without a
warning, so the power figure was an average over the first 3 cycles of the conversion,
which hold the track and the first bit trials, and not over the whole conversion.

The chain part now runs 88 cycles after the release, and the bench reads the last time
point of the transient and exits with an error when the window passes it. The
reference load, from the reference source's current less that of the bench bridge's two
top arms, is printed apart as vref_uw, because the power row excludes the reference.

At tt the window now runs from 318.76 to 368.76 us in a transient that ends at 381.67 us,
and the chain with the controller gives 140.81 uW. The reference load is 31.9 uW at the
bench setting 558, about three times the 10 uW that the plan estimated for the ladder.
The ladder's draw from vref depends on the code. A nodal solution of the ideal ladder
with 40 kohm units gives 12 uW at codes 0 and 1023, 21 uW at 512, 42 uW at 558 and 48 uW
at 341 and 682, and a conversion of 558 passes through several of these.

Runs: the first release's window is that of finding R3-1 in "Design review of the ALARS
plan", section "Review of the first release and of the plan's changes". The new window
and figures come from `signoff sim signoff/alars.toml power --corner tt -j 2` on
2026-12-24. The ladder currents come from a short numpy nodal solution with ideal
switches, run once and not kept.
