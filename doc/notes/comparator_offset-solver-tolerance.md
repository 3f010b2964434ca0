# comparator_offset: threshold search resolution

At the default relative tolerance of 1e-4 the threshold found by
comparator_offset moved by up to 0.5 LSB when only the time step was changed,
because the Newton iterations accept node errors of a few hundred microvolts on
a 3.3 V supply. That is larger than the 0.25 LSB bow that the bench must resolve.
At reltol 1e-6, time steps of 5 ns and 20 ns gave the same thresholds. The deck
sets reltol to 1e-5 and vntol to 10 nV, which agrees with 1e-6 within 0.002 LSB
at half the run time.

The search first measured the three levels one after another without a pause,
and a change of level moved the next threshold by up to 0.1 LSB, which showed as
a bow that the comparator does not have. Each level now starts with one cycle
whose decision is not used, and swapping the order of the two outer levels then
changes their thresholds by less than 0.01 LSB.

Run: the figures above come from `signoff sim` runs of the named benches on 2026-12-23, made while the block was designed.
