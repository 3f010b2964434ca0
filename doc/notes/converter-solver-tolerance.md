# converter: what a chain run's CPU time is spent on

A converter run of the third release took 166 to 286 s of CPU for 76 cycles, by machine
and load, so the 24 runs of CI's three corners came near the converter's 30-minute time-out
on a loaded machine. One setting (558 at tt, extracted core) was run again in ngspice with
one thing changed at a time, from the deck that `signoff sim` wrote, while other
simulations shared the machine.

| variant | time points | CPU | held level at the bit-0 decision, against the first row |
|---|---|---|---|
| sign-off tolerance, reltol 1e-4, Gear, 200 ns step | 36,619 | 149 s | 0 |
| reltol 1e-3 | 18,390 | 79 s | −0.005 LSB |
| reltol 1e-3, trapezoidal | 13,914 | 48 s | +0.021 LSB |
| reltol 1e-3, step up to 1 us | 17,581 | 60 s | −0.029 LSB |
| reltol 1e-3, trtol 10 | 18,390 | 76 s | −0.005 LSB |
| reltol 1e-3, extracted capacitors left out | 18,179 | 70 s | −0.005 LSB |

The relative tolerance sets the cost. The extracted capacitors cost about 12 %, and the
saved nodes are already the few that the measures need. The trapezoidal rule is cheaper
still but rings on stiff nodes (the note "bias_startup: trapezoidal ringing read as a late
start"), and a larger step moves the held level six times as far, so neither was taken.
The chain deck (benches/converter/converter.sp), which the converter, the chain mismatch
and the power benches share, now sets reltol 1e-3 with Gear's method and a 200 ns step.

`ALARS_WORKERS=1 signoff sim signoff/alars.toml converter --corner tt,ss_cold,ff_hot -j 2`
on commit b953295 with the deck tolerance of commit 3ee3206 gave the codes and figures of
run G at every corner: eight-point error 0, 0.6423 and 0.4280 LSB, gain error 0, +0.1562 and −0.3124 %FS, first valid code 73
cycles, model agreement 0, 1 and 1 LSB at tt, ss_cold and ff_hot. Each run took 75 to
110 s of CPU, and the three corners with the model's blocks 2,343 s of CPU (39
core-minutes) against about 72 in run K.

Command benches now run a third of the cores' simulations at a time at each corner, at
least one, since signoff starts a command bench's three corners together; ALARS_WORKERS
still sets the number by hand.
