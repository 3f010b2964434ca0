# alars_comparator: margins of release 4

comparator_offset_sigma read 4.51, 4.27 and 4.99 LSB at tt, ss_cold and ff_hot against
5 LSB, and noise_total 0.324 LSB at ff_hot against 0.33 LSB, met only through the drawn
wiring's capacitance on p and q. The margin goals are 20 % of each limit: sigma at most
4 LSB, level span within 0.8 LSB, level bow within 0.2 LSB, every decision within 80 ns
on 20 mismatch samples (ss_cold with vdda at 3.6 V too), and noise_total at most
0.264 LSB.

## 1 Change

The input pair is doubled to w=24 l=1 a side, drawn as four units a side in one row
ABBAABBA between dummies. The pair alone gives an offset sigma of about 3.0 LSB (12 mV um
over the square root of the area, times the square root of two). The integration
capacitor on each of p and q is now two units of the pmos gate, w=8 l=1 in the schematic
(about 24 fF), abutted at the ends of the tail row. The channels, the latch and the other
rows are as before.

The larger pair and capacitors cost decision time, which the comparator current of
"alars_bias: comparator current fell at cold" pays for. The trials below are the
extracted comparator with no mismatch. The decision is at ss_cold with vdda at 3.6 V; the
noise is at ff_hot, as the comparator's share and the total, once extracted and once with
the schematic (no wiring).

| pair a side | capacitor a side | xrv | decision (ns) | share, extracted | total, extracted | share, schematic | total, schematic |
|---|---|---|---|---|---|---|---|
| w=12 | w=4 | 440 um | 53.1 (at 3.0 V) | 0.171 | 0.308 | | |
| w=24 | w=4 | 440 um | 69.6 | | | | |
| w=24 | w=4 | 330 um | 54.8 | 0.139 | 0.291 | 0.166 | 0.305 |
| w=24 | w=8 | 330 um | 68.2 | 0.122 | 0.283 | 0.141 | 0.292 |

The last row is the design. Without any wiring capacitance the comparator's share stays
at 0.141 LSB and noise_total at 0.292 LSB at ff_hot, so the row holds whatever the wiring
adds, and the wiring only slows the decision, which is judged extracted.

## 2 Noise goal out of the comparator's reach

At ff_hot the other four shares are 0.230 LSB (subtractor as held), 0.046 (hold kT/C),
0.071 (buffer) and 0.071 (ladder), 0.256 LSB root-sum-square. A total of 0.264 LSB leaves
0.066 LSB for the comparator, a sixth of the present share's power. In the integrating
pair that power goes as one over the capacitance of p and q, so the capacitance would have
to grow about six times, and the tail with it to hold the decision time. The goal is not
met, and the subtractor's share is the one to reduce.

## 3 Results

Each range is the lowest and highest of 20 mismatch samples (signoff's default seeds), in
LSB or ns, on the extracted comparator and ladder.

| corner | offset_comp | sigma | level span | level bow | decision (ns) |
|---|---|---|---|---|---|
| tt | -2.33 to 9.09 | 3.26 | -0.103 to 0.011 | -0.051 to 0.026 | 59.7 to 66.5 |
| ss_cold | -2.50 to 7.70 | 3.13 | -0.177 to 0.027 | -0.058 to 0.042 | 62.1 to 69.8 |
| ff_hot | -2.08 to 11.79 | 3.59 | -0.044 to 0.002 | -0.013 to 0.031 | 57.9 to 64.1 |
| ss_cold, vdda 3.6 V | -2.43 to 7.74 | 3.12 | -0.146 to -0.015 | -0.023 to 0.030 | 65.3 to 73.9 |

Before the change (commit b953295, old drive, 1.5 to 3.7 uA tail) the same sets read a
sigma of 4.51, 4.27 and 4.99 LSB and decisions up to 78.8, 120.0 and 51.5 ns. Every goal
of the comparator is met on these seeds; the second seed set of section 9.1 of the
architecture was not run.

The noise shares from the extracted comparator, in LSB rms, with the replica's tail:

| corner | comparator share | tint (ns) | noise_total | tail (uA) |
|---|---|---|---|---|
| tt | 0.091 | 19.2 | 0.2305 | 3.60 |
| ss_cold | 0.073 | 20.1 | 0.1890 | 3.26 |
| ff_hot | 0.122 | 15.0 | 0.2830 | 4.12 |

ladder_dc, with the comparator now loaded as in the chain, reads an MSB step error of
-0.005, +0.012 and -0.047 LSB, INL 0.039, 0.035 and 0.043 LSB and settling of 361, 446 and
350 ns at tt, ss_cold and ff_hot. The comparator's kick on vdac during an evaluation,
which no row bounds, grew from 16.0 to 27.8 LSB at tt (24.1 at ss_cold, 30.0 at ff_hot)
with the larger pair and tail; it has decayed before the next reset half ends, as the
thresholds above show.

A comparator_offset run with the ladder extracted takes about 90 s of CPU a sample
(40,500 time points at tt, against 17,900 in the old bench and about 13 s a sample), so
the 80 runs of the offset and decision rows take about two core-hours.

## 4 Layout

The pair row grows from six to ten devices and the tail row from five to seven, so the
cell grows from 28.1 by 63.0 um to 39.0 by 63.0 um, 2,457.7 um2 (1,771 before).
`signoff run signoff/alars_comparator.toml` passes DRC, LVS, extraction, comparator_decision
(61.8, 65.3 and 60.1 ns at tt, ss_cold and ff_hot, no mismatch) and the planted fault
pair_drain_crossed, whose hunk now changes the fourth unit of the eight-unit row.

Runs: `signoff sim signoff/alars.toml comparator_offset --corner ss_cold --samples 0
--at vdd=3.6` and `signoff sim signoff/alars.toml noise --corner ff_hot` (with and without
--schematic) on copies of the work tree with each trial's sizes, and the runs of section 3
and 4 on commit dc33a66, on 2026-12-24 and 2026-12-25.
