# ALARS

ALARS (Auto-Leveling ADC for Resistive Sensors) is a self-calibrating readout macro for a
Pt1000 RTD half-bridge on the SKY130 kit. A gain-8 subtractor, a sample-and-hold and a
10-bit successive-approximation converter deliver a code at 20 kS/s from a 240 kHz clock.
At enable the controller shorts both amplifier inputs to the reference half of the bridge,
converts four times, and subtracts the mean offset from every later code, so no trim is
needed on the tester.

## 1 Design

The converter compares the held sample with a static R-2R ladder in res_high_po that is
referred to the same 1.2 V reference that excites the bridge. The reading is therefore
ratiometric, and the ladder gives the comparator a settled DC level with no capacitor
array, no charge sharing and no reference kick. This is what sets the design apart from
the usual charge-redistribution converter.

```
 inp ──500R──┐  ┌─────────┐   ┌────────────┐   ┌─────────────┐ vsh  ┌────────────┐  cmp  ┌────────────┐
 (bridge)    ├─►│ input   ├──►│ subtractor ├──►│ S/H + unity ├─────►│ comparator ├──────►│ level down │
 inn ──500R──┘  │ mux     │   │ x8, VREF/2 │   │ buffer      │  ┌──►│ PMOS latch │       └─────┬──────┘
                └────▲────┘   └─────▲──────┘   └──────▲──────┘  │   └─────▲──────┘             │
                     │              │ bias            │         │vdac     │                    │
                     │        ┌─────┴─────┐           │    ┌────┴──────┐  │                    │
                     │        │ alars_bias│           │    │ R-2R      │◄─┼── vref             │
                     │        └───────────┘           │    │ ladder    │  │                    │
                 cal │              sample            │    └────▲──────┘  │ comp_clk           │
               ┌─────┴────────────────────────────────┴─┐       │dac[9:0] │                    │
               │ level up (3.3 V gate drive)            ├───────┼─────────┘                    │
               └─────▲──────────────────────────────────┘       │                              │
                     │            ┌───────────────────┐         │                              │
 clk, rst_n, en ─────┼───────────►│ SAR controller    ├─────────┘◄─────────────────────────────┘
                     └────────────┤ (1.8 V)           ├──► code[9:0], valid, cal_busy, cal_overflow
                                  └───────────────────┘
```

The analog blocks use g5v0d10v5 devices on the 3.0 to 3.6 V supply. The ladder switches
and the controller run from the 1.62 to 1.98 V core supply.

With en low the macro is powered down. The controller drops pwr_on on the edge that idles
it, which pulls the bias loop and every op-amp mirror off and rests the ladder at register
0 with its half-LSB leg switched to ground, so only the subtractor's reference divider
draws from vref. At each rising edge of en the 12-cycle start-up wait begins again, and
the first calibrated code comes 75 cycles after the edge.

The blocks are listed in this table. Each is one hand-written SPICE subcircuit.

| block | file | function |
|---|---|---|
| alars_bias | circuits/alars_bias.sp | constant-gm bias with start-up, the comparator's current from a Vgs/R branch, power-down |
| alars_opamp | circuits/alars_opamp.sp | two-stage Miller op-amp, PMOS input, mirror gates behind a 1 Mohm and 2 pF filter, pulled to vdda in power-down |
| alars_input_mux | circuits/alars_input_mux.sp | sense and calibration input selection |
| alars_subtractor | circuits/alars_subtractor.sp | gain 8, output centred at VREF/2 |
| alars_sample_hold | circuits/alars_sample_hold.sp | switch, dummy, 230 kohm series resistor, MIM hold capacitor, unity buffer, 20 kohm and 2 pF output filter |
| alars_comparator | circuits/alars_comparator.sp | PMOS-input dynamic latch with output latch, drawn |
| alars_level_up, alars_level_down | circuits/ | core to analog supply and back |
| alars_ladder | circuits/alars_ladder.sp | 10-bit R-2R with a switched half-LSB stage and 0.6 pF output capacitor, drawn |
| alars_top | circuits/alars_top.sp | the macro netlist |
| alars_sar_ctrl | rtl/alars_sar_ctrl.sv | sequencing, calibration, offset subtraction, pwr_on |

### 1.1 The drawn core

The ladder, with its switches and bit inverters, and the comparator are drawn by one
klayout.db script, layout/alars_layout.py, from kit device cells that Magic's own device
generators write (layout/devices.tcl). `make layout` writes both cells to build/layout.
The ladder's resistor units stand in one array, all in one orientation, with dummies at
both ends and the MSB legs placed symmetrically about the centre; each leg's switches
and bit inverter sit beside it, with the 0.6 pF MIM at vdac. The comparator's input pair
is common-centroid with dummies, the latch is mirrored about the centre, and the clocked
tail sits between them. signoff/alars_ladder.toml and signoff/alars_comparator.toml run
DRC in the kit's KLayout deck and in Magic, LVS by Netgen and capacitance extraction on
each cell. In signoff/alars.toml both cells are simulated as their extracted netlists
with wire capacitance in every bench that holds them; the other blocks are schematics
with estimated wire loads. The pictures below are written from the GDS by
layout/pictures.py (`make pictures`). The areas are those that signoff printed in run N
(section 2).

| cell | area | picture |
|---|---|---|
| alars_ladder | 67,245 um2 | doc/alars_ladder.png |
| alars_comparator | 2,458 um2 | doc/alars_comparator.png |

## 2 Results

Every figure below comes from one run, named in the last column.

- Run N is .ci/run on a clean clone of commit e5e4102 on 2026-12-25, with an empty HOME,
  the first with power-down, the comparator driven as the chain drives it and the margin
  goals. It took 2349 s of wall time on 8 cores and 14,400 s of CPU time (240
  core-minutes, user and system time of .ci/run and all its children, from
  /usr/bin/time). Every row of the specification and every own row was met; the verdict
  of alars was SIGNOFF FAIL only because the goal on comparator_offset_sigma (4.478 LSB
  against 4) was missed and not yet listed, and alars_comparator and alars_ladder gave
  SIGNOFF PASS.
- Run O is .ci/run on a clean clone of commit 251f199 on 2026-12-25, with an empty HOME,
  whose circuits are those of run N; its power bench simulates the controller at tt
  alone. It exited 0 in 1843 s of wall time on 8 cores and 11,756 s of CPU time (196
  core-minutes), with the figures of run N in every row (power at the extremes less the
  controller, 134.86 and 381.65 uW). Its last signoff lines were SIGNOFF OPEN for alars,
  whose two missed goals are listed in signoff/pending, and SIGNOFF PASS for
  alars_comparator and alars_ladder. The commits after it change only documents.
- Run Q is .ci/run on a clean clone of commit f17a17c on 2026-12-25, with an empty HOME,
  whose circuits are those of run O and whose changes since are to documents only. It
  exited 0 in 1644 s of wall time on 8 cores and 11,166 s of CPU time (186 core-minutes),
  with the figures of run N in every row of the specification, every own row and both
  missed goals. Its last signoff lines were SIGNOFF OPEN for alars, whose two missed goals
  are listed in signoff/pending, and SIGNOFF PASS for alars_comparator and alars_ladder.
- Runs G to M are the runs of the second and third releases, on circuits before power-down
  and before the comparator's current was held at cold (run G: commit 963d1f7, run K:
  commit 592f17e, run L: `make sine-amplitudes` and `make inl-samples` on 592f17e).
  Figures that still come from them are named so.

In these runs the ladder and the comparator are simulated as their extracted netlists,
with wire capacitance, in every bench that holds them, and every other block as its
schematic with estimated wire loads. The column "view" says "extracted core" where the
row's bench holds either drawn cell. signoff's own table calls every such row "met on
the schematic", since some block of its bench is still a schematic.

The binding rows of the specification are listed in this table, worst case over the
corners tt, ss_cold and ff_hot unless a corner is named.

| row | limit | result | where | view | run |
|---|---|---|---|---|---|
| eight-point error, whole chain | 1.5 LSB | 0.90 LSB (0.73 at tt, 0 at ss_cold) | ff_hot | extracted core | N |
| conversion at typical | 1.5 LSB | 0.73 LSB | tt | extracted core | N |
| gain error | ±1 %FS | −0.21 %FS (−0.20 at tt, 0 at ss_cold) | ff_hot | extracted core | N |
| first valid code after enable | 80 cycles | 75 cycles | every corner | extracted core | N |
| power from both supplies | 280 uW | 225.29 uW | tt | extracted core | N |
| amplifier offset before calibration, 20 samples | ±64 LSB | −16.7 to +9.7 LSB | ff_hot | schematic | N |
| comparator offset before calibration, 20 samples | ±64 LSB | −8.6 to +10.7 LSB | ff_hot | extracted core | N |
| subtractor loop phase margin | 55 deg | 80.5 deg | ff_hot | schematic | N |
| hold buffer loop phase margin | 55 deg | 83.4 deg | ff_hot | extracted core | N |
| bias start-up, from a 1 ms ramp, from the zero-current state and from power-down | 50 us | 0.59 us | ss_cold | schematic | N |
| controller bench failures, unknown outputs after reset | 0 | 0, 0 | Icarus | logic | N |
| SNDR of the model with .noise estimate | 54 dB | 56.58 dB (57.84 at best) | ff_hot | model | N |
| model against transistor codes | 1 LSB | 1 LSB (0 at ss_cold) | tt, ff_hot | model, extracted core | N |
| controller flow: violations, setup and hold slack with 5 % derate | 0, 0 ns, 0 ns | 0, 17.54 ns, 0.158 ns | two Liberty corners | routed | N |
| INL with a mismatched ladder (stretch), 20 samples | 0.5 LSB | 0.443 LSB | tt | model | N |
| hold droop at 105 C (stretch) | 0.5 LSB | 0.074 LSB | ff_hot | extracted core | N |

Of the power at tt, the analog supply takes 220.62 uW, the core supply's drivers and
shifters 0.20 uW and the controller 4.47 uW. The controller's figure is high by up to
about 4 uW, because one of its flip-flops sits in a balanced state for half a cycle in
that simulation (note "power: the controller on kit cells drew a static current in one
flip-flop"); at ss_cold and ff_hot it read 0.26 and 2.99 uW. The reference carries a
further 32.45 uW into the ladder and the subtractor's divider, which the power row leaves
out (run N).

The rows that the project added are listed in this table: those from the design reviews,
power-down and those of the drawn cells' own configurations. The goal is 0.8 of the
row's allowed deviation from the ideal, as section 9.1 of the architecture asks.

| row | limit | goal | result | where | view | run |
|---|---|---|---|---|---|---|
| calibration against conversion path gain (DR-1), 20 samples | ±0.2 % | ±0.16 % | −0.09 to +0.15 % | ff_hot | schematic | N |
| subtractor nonlinearity, 0.15 to 1.125 V (DR-2, R4-5) | 0.1 LSB | 0.08 LSB | 0.0075 LSB | ff_hot | extracted core | N |
| buffer nonlinearity, 0.15 to 1.125 V (DR-2, R4-5) | 0.1 LSB | 0.08 LSB | 0.0013 LSB | ss_cold | extracted core | N |
| hold track error after two cycles, with ff_passives_high (DR-3) | 0.05 LSB | 0.04 LSB | 0.011 LSB | ff_hot | extracted core | N |
| ladder MSB step error (DR-9) | ±0.3 LSB | ±0.24 LSB | −0.047 LSB | ff_hot | extracted core | N |
| ladder INL, vref through 5 ohm (DR-9) | 0.3 LSB | 0.24 LSB | 0.107 LSB | ff_hot | extracted core | N |
| ladder level of register 0 and 1023 (DR-12) | 0.4 to 0.6, 1022.5 to 1024.5 LSB | 0.42 to 0.58, 1022.7 to 1024.3 | 0.4999 to 0.5003, 1023.5 LSB | ss_cold, ff_hot | extracted core | N |
| ladder settling to 0.05 LSB | 2000 ns | 1600 ns | 446 ns | ss_cold | extracted core | N |
| comparator threshold change, 0.225 to 0.975 V, 20 samples | ±1 LSB | ±0.8 LSB | −0.16 LSB | ss_cold | extracted core | N |
| comparator threshold bow at 0.6 V, 20 samples | ±0.25 LSB | ±0.2 LSB | 0.072 LSB | ss_cold | extracted core | N |
| calibrated error of the chain, 5 samples (R3-2) | 1.5 LSB | | 0.5 LSB | tt, ff_hot | extracted core | N |
| noise at the decision besides quantisation (R3-6) | 0.33 LSB | 0.264 LSB, missed | 0.283 LSB (0.230 at tt) | ff_hot | extracted core | N |
| front end offset sigma at vsh, 20 samples (R3-4) | 12.4 LSB | 9.92 LSB | 6.34 LSB | ss_cold | schematic | N |
| comparator offset sigma, 20 samples (R3-4) | 5 LSB | 4 LSB, missed | 4.48 LSB (3.79 at best) | ff_hot | extracted core | N |
| comparator decision, 1 LSB overdrive, 20 samples (R4-2) | 100 ns | 80 ns | 70.8 ns | ss_cold | extracted core | N |
| the same with vdda at 3.6 V, 20 samples (R4-2) | 100 ns | 80 ns | 74.7 ns | ss_cold | extracted core | N |
| comparator decision, nominal, comparator alone | 100 ns | 80 ns | met | every corner | extracted cell | N |
| model against transistor raw codes (R4-1) | 1 LSB | | 1 LSB (0 at ss_cold) | tt, ff_hot | model, extracted core | N |
| standby current of vdda and vccd, 5 samples (R4-4) | 1 uA at tt | | 0.0013 uA (0.27 uA at ff_hot) | tt | extracted core | N |
| first valid code after 8 cycles of power-down, 5 samples (R4-4) | 80 cycles | | 75 cycles | every corner | extracted core | N |
| ladder INL, ladder alone | 0.3 LSB | 0.24 LSB | met | every corner | extracted cell | N |

In the 15 chain mismatch runs, each started from power-down, the controller stored offsets
from −16 to +12 LSB and every calibrated error was 0 or 0.5 LSB. In power-down vref still
feeds the subtractor's divider, 0.67 uA at tt and 0.74 uA at ff_hot; the macro's own
supplies draw 0.0013 uA at tt and up to 0.27 uA at ff_hot, almost all of it leakage of the
core-supply drivers (run N). One reading from power-down takes 66.25 nJ at tt, so the
average power is 0.076 uW at one reading a second and 0.67 uW at ten (run N).

The comparator's offset sigma depends on the draw. The design read 3.26, 3.13 and
3.59 LSB at tt, ss_cold and ff_hot on the default seeds before the power-down devices
were merged into the bias and the ladder, which moved every mismatch draw, and 3.79 to
4.48 LSB in run N. Run P, `make second-seeds` (seed 2) on commit 251f199's circuits on
2026-12-25, drew a second set of 20 samples at each corner: comparator offset sigma 3.40
to 4.11 LSB (4.11 at ff_hot, over the 4 LSB goal), front end offset sigma 9.11 to
9.47 LSB (goal 9.92), comparator offset −5.9 to +9.4 LSB, level span −0.106 to +0.056 LSB,
bow −0.041 to +0.043 LSB, decisions up to 71.1 ns and 75.8 ns with vdda at 3.6 V, and
cal_gain_match −0.10 to +0.12 %. Every row was met on that set too.

### 2.1 CPU time of CI

The runs of run N are counted in this table. For the command benches the time is the CPU
time that each simulation printed; for the decks it is the time from each run's deck to
the end of its log, with every core shared, so it is an upper bound of the CPU time. The
last rows are the measured totals.

| runs | count | one run | core-minutes |
|---|---|---|---|
| converter, extracted core, 76 cycles, and its model blocks | 8 settings x 3 corners, 5 blocks x 3 | 105 to 142 s CPU a setting, 130 to 149 s for the blocks of a corner | 71 |
| chain mismatch from power-down, 108 cycles | 5 samples x 3 corners | 145 to 166 s CPU | 39 |
| comparator_offset, extracted comparator and ladder | 20 samples x 3 corners, 20 at 3.6 V (decision only) | up to 100 s | 76 |
| power: chain over 90 cycles, controller as kit cells at every corner | 3 | | about 25 |
| diffamp_offset, noise, ladder_dc, sh_track, sh_droop, amp_transfer, bias_startup, both loops | 87 | 1 to 197 s | about 16 |
| model, model_inl, faults, flow, builds, tests, DRC, LVS and extraction | | | the remainder |
| total, measured in run N | | | 240 |
| total, measured in run O, the controller on kit cells at tt alone | | | 196 |
| total, measured in run Q, the circuits of run O | | | 186 |
| total, measured in run M of the third release | | | 167 |

Run N is over the CI budget of section 9.8 of the architecture (150 core-minutes, 25
minutes of wall time on 8 cores). The chain deck's tolerance and the comparator bench's
register step each halved their runs (notes "converter: what a chain run's CPU time is
spent on" and "comparator_offset: the register step cost half of every run"), but the
comparator's 80 runs with the ladder, the chain mismatch bench's power-down and the power
bench at every corner added more. Run O simulates the controller at tt alone and took 196
core-minutes and 30.7 minutes; the bar stays in signoff/pending as ci_cpu_bar. In run O
the slowest command bench of each kind stayed within half of its time-out: the converter
809 s of 30 minutes, the power bench 927 s of 40, the flow 227 s of 30, the model 113 s
of 20 and a chain mismatch run 140 s of 30. Under load every simulation's CPU time grows:
a converter setting took 75 to 110 s of CPU with two corners running and 105 to 142 s in
run N. Run Q, on the circuits of run O, took 186 core-minutes and 27.4 minutes, and its
slowest command benches, timed from the first to the last write of each run's log, were
the converter 690 s of 30 minutes, the power bench 876 s of 40, the flow 209 s of 30, the
model 118 s of 20, a chain mismatch run 137 s of 30 and a model_inl run 9 s of 10.

## 3 Building and testing

The project needs the tools of the machine image: ngspice 45, Verilator, Icarus Verilog,
Yosys, Magic, Netgen, KLayout with its Python module ($PYTHON_EXE), the SKY130 kit under
$PDK_ROOT, and the sign-off command `signoff`. The sign-off
command is a tool that the project needs and does not contain. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the controller's d_cosim library with Verilator, its sky130_fd_sc_hd netlist with Yosys, the Python environment build/venv and the drawn core's GDS |
| `make test` | the project's test command: pytest on the measurement code and the controller's logic check in Icarus |
| `make signoff` | `signoff run` on each configuration in signoff/ |
| `make sim BENCH=ladder_dc CORNER=tt` | one bench at one corner while designing |
| `make layout` | draws the ladder and the comparator into build/layout with KLayout and Magic |
| `make pictures` | writes doc/alars_ladder.png and doc/alars_comparator.png from the GDS |
| `make second-seeds` | the offset and comparator rows on a second draw of 20 mismatch samples (SEED, 2 unless set), into build/signoff/second-seeds; not part of CI |
| `make studies` | the design studies behind the datasheet's analog range and vref source impedance; not part of CI |
| `make crossings` | the block benches and the converter at 192 and 832 at the five crossings, into doc/crossings.md; not part of CI; run H took 252 s of wall time with `CROSSINGS_JOBS=7` (4 jobs unless set) |

Each of these commands builds what it needs first. The Python environment is a venv made
with the machine's python3 and its own packages, into which pip installs numpy and pytest
where they are missing. The command benches run with that Python, which the sign-off
configuration names. CI runs .ci/run, which checks for the tools, runs `make test` and
`make signoff`, and prints signoff/pending.

## 4 Open items

Every row of the specification that is not met, and every part not built yet, is listed
in signoff/pending with its reason. The design review is kept in doc/design_review.rst,
and the design failures met on the way in doc/notes/.
