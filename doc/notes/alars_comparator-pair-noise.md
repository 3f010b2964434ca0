# alars_comparator: noise of the input pair at ff_hot

The comparator's input pair integrates its current on p and q from the moment
they start to rise until the latch pmos conduct and o1 or o2 start to take the
current. The pair's noise is averaged over that integration time, so its power
falls as 1/(gm tint). With the drawn comparator and the 1 uA tail, the
integration took 9.3 ns at ff_hot, where the low thresholds end it early, and
noise_total reached 0.368 LSB against its limit of 0.33 LSB. The pair's share was
0.273 LSB, the largest of the five.

## 1 Cause

The integration time goes as the capacitance of p and q over the tail current,
and the pair's gm grows with that current, so the tail current alone hardly
moves the noise (0.263 LSB at ff_hot with the 2 uA tail and no added
capacitance). The capacitance of p and q must grow, and it costs decision time
beyond its share of the integration. The latch pmos are narrow, so p and q keep
rising at nearly the same rate while o1 and o2 rise, until the latch nmos take
over, and each node's capacitance is charged through the whole evaluation. With
the 2 uA tail, every femtofarad on p and q added about 2.2 ns to the decision at
ss_cold.

The kit's MIM makes this worse. It is 11 % high at the ss_cold corner, which
sets the decision time, and 11 % low at ff_hot, which sets the noise. The trials
below were made on the extracted comparator with the 2 uA tail, with the
capacitors of its netlist changed. The 3 x 3 um MIM was drawn and run through
the noise bench. Every other share is scaled from its integration time against
that figure.

| capacitor on each of p and q | decision at ss_cold (ns) | tint at ff_hot (ns) | pair share at ff_hot (LSB) |
|---|---|---|---|
| none | 67.5 | 6.4 | 0.263 |
| MIM 2 x 2 um | 93.0 | 9.1 | 0.221 |
| MIM 2.5 x 2.5 um | 105.4 | 10.6 | 0.205 |
| MIM 3 x 3 um, drawn | 120.3 | 12.3 | 0.190 |
| pmos gate 3 x 1 um | 87.5 | 9.7 | 0.214 |
| pmos gate 4 x 1 um | 94.2 | 10.7 | 0.203 |
| pmos gate 5 x 1 um | 100.6 | 11.8 | 0.194 |

No MIM meets both the 100 ns decision share and a pair share near 0.2 LSB. The
gate of a pmos with its channel and n-well on vdda holds its value across the
corners, and its channel stays inverted while p and q integrate. The 4 x 1 um
gate costs about as much decision time at ss_cold as the 2 x 2 um MIM, but gives
a longer integration at ff_hot.

## 2 Change

The tail was doubled to 2 uA (xmt w=4 l=2, the same size as the mirror xmb), and
a pmos of w=4 l=1 (about 12 fF of gate) was added on each of p and q as xcp and
xcq. The replica pair of the noise bench carries the new tail current (itailc
2u). The replica holds the pair alone, so the channel noise of xcp and xcq is not
in the estimate.

In the drawing, the two capacitors close the ends of the tail row, mirrored about
the centre and 2 um clear of the bias mirror's n-well (the HV n-well spacing,
nwell.8). Each gate joins the p or q track in the channel above, and each ring
joins the vdda track below. The pair, the latch and the risers of p and q are as
before, so the planted fault pair_drain_crossed is unchanged.

## 3 Results

Every figure below comes from the extracted comparator, before the change (commit
b470c2f) and after it. The decision time is
comparator_offset of signoff/alars_comparator.toml, with no mismatch.

| corner | decision before (ns) | decision after (ns) |
|---|---|---|
| ss_cold | 92.4 | 94.9 |
| tt | 69.4 | 68.0 |
| ff_hot | 50.5 | 48.0 |

The noise shares are in LSB rms. Only the pair's share and the total moved.

| corner | subtractor | hold kT/C | buffer | ladder | pair before | pair after | tint before (ns) | tint after (ns) | total before | total after |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot | 0.212 | 0.046 | 0.071 | 0.092 | 0.273 | 0.202 | 9.3 | 10.8 | 0.368 | 0.318 |
| tt | 0.176 | 0.039 | 0.061 | 0.077 | 0.176 | 0.125 | 15.3 | 18.8 | 0.270 | 0.241 |
| ss_cold | 0.146 | 0.032 | 0.052 | 0.064 | 0.118 | 0.082 | 21.6 | 27.7 | 0.207 | 0.189 |

The offset rows come from 20 mismatch samples at each corner. Each range is the
lowest and highest sample, in LSB.

| corner | offset_comp before | offset_comp after | level span before | level span after | level bow before | level bow after | sigma before | sigma after |
|---|---|---|---|---|---|---|---|---|
| ss_cold | -5.82 to 9.23 | -6.54 to 8.13 | -0.390 to 0.359 | -0.297 to 0.016 | -0.102 to 0.211 | -0.055 to 0.053 | 4.19 | 4.26 |
| tt | -4.82 to 10.51 | -5.01 to 9.89 | -0.328 to 0.172 | -0.234 to -0.016 | -0.070 to 0.148 | -0.055 to 0.055 | 4.31 | 4.31 |
| ff_hot | -4.35 to 12.67 | -2.51 to 13.51 | -0.234 to -0.047 | -0.172 to -0.016 | -0.054 to 0.039 | -0.055 to 0.023 | 4.61 | 4.47 |

Every offset row stays met at every corner. The offset sigma at ss_cold rose
from 4.19 to 4.26 LSB against its limit of 5 LSB, and the highest offset at
ff_hot rose from 12.67 to 13.51 LSB against 64 LSB. The level bow at ss_cold,
which stood at 0.211 LSB against its limit of 0.25 LSB, fell to 0.055 LSB. With
mismatch, the slowest sample at ss_cold decided in 138 ns (130 ns before).
comparator_decision is judged without mismatch, so no row reads that figure.

With the extracted core at tt, the eight bridge settings convert to their own
codes (eight_point_error 0 LSB, gain_error 0 %), each with a stored offset of -4
LSB and a first valid code after 73 cycles. The runs took 308 to 425 s of CPU
time each. model_agreement is not measured, because the model is not built yet.

Runs, on 2026-12-24: `signoff run signoff/alars_comparator.toml` (DRC, LVS,
extraction, comparator_decision and the planted fault, SIGNOFF PASS);
`signoff sim signoff/alars_comparator.toml comparator_offset --corner C --samples 0`,
`signoff sim signoff/alars.toml noise --corner C` and
`signoff sim signoff/alars.toml comparator_offset --corner C` at ss_cold, tt and
ff_hot, each corner in its own run folder; and
`ALARS_WORKERS=2 signoff sim signoff/alars.toml converter --corner tt -j 1`. The
trials in section 1 were ngspice runs of signoff's own comparator_offset decks
with the capacitors of the extracted netlist edited, in scratch folders outside
the project. The converter was not run at ss_cold or ff_hot.
