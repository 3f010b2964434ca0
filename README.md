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
layout/pictures.py (`make pictures`). The areas are those that signoff printed in run G
(section 2).

| cell | area | picture |
|---|---|---|
| alars_ladder | 67,245 um2 | doc/alars_ladder.png |
| alars_comparator | 1,771 um2 | doc/alars_comparator.png |

## 2 Results

Every figure below comes from one run, named in the last column.

- Run G is .ci/run on a clean clone of commit 963d1f7 on 2026-12-24, with an empty HOME.
  It took 1096 s of wall time on 8 cores and 7,791 s of CPU time (user and system time of
  .ci/run and all its children, from /usr/bin/time): the build, the tests, 24 converter
  runs, 15 chain mismatch runs, 120 offset samples, one power run, the short block and
  logic runs, the sign-off of the two drawn cells and the fault runs.
- Run I is .ci/run on a clean clone of commit 85863d2 on 2026-12-24, with an empty HOME,
  whose circuits and benches are those of run G. It gave the same figures in every row, in
  1356 s of wall time and 9,919 s of CPU time; its converter runs took up to 238 to 245 s
  of CPU each, against 166 to 172 s in run G, on the same work.
- Run H is `make crossings` on commit 1860ce2, whose circuits are those of run G, on
  2026-12-24. Its figures, failures included, are in doc/crossings.md.
- Run J is .ci/run on a clean clone of commit a7feae9 on 2026-12-24, with an empty HOME,
  the first with the model, model_inl, the flow and the sndr fault. Every row was met
  and every configuration gave SIGNOFF PASS, in 1921 s of wall time and 13,868 s of CPU
  time (231 core-minutes, above the 200 that CI may take; see the note "converter: CPU
  time grew with oversubscribed cores"). Its circuits are those of run G.
- Run K is .ci/run on a clean clone of commit 592f17e on 2026-12-24, with an empty HOME,
  with each command bench held to two simulations at a time. Every row was met and every
  configuration gave SIGNOFF PASS, in 1454 s of wall time and 9,719 s of CPU time
  (162 core-minutes). The datasheet's plots are made from its folders.
- Run L is `make sine-amplitudes CORNER=ff_hot` and `make inl-samples CORNER=tt` on commit
  592f17e; its figures are in doc/datasheet.md.
- Run A is .ci/run on a clean clone of commit 7bdfcbd on 2026-12-23, the first release,
  every block a schematic. It took 1159 s of wall time on 8 cores.

In run G the ladder and the comparator are simulated as their extracted netlists, with
wire capacitance, in every bench that holds them, and every other block as its
schematic with estimated wire loads. The column "view" says "extracted core" where the
row's bench holds either drawn cell. signoff's own table calls every such row "met on
the schematic", since some block of its bench is still a schematic.

The binding rows of the specification are listed in this table, worst case over the
corners tt, ss_cold and ff_hot unless a corner is named.

| row | limit | result | where | view | run |
|---|---|---|---|---|---|
| eight-point error, whole chain | 1.5 LSB | 0.64 LSB (0 at tt, 0.43 at ff_hot) | ss_cold | extracted core | G |
| conversion at typical | 1.5 LSB | 0 LSB | tt | extracted core | G |
| gain error | ±1 %FS | −0.31 %FS (0 at tt, +0.16 at ss_cold) | ff_hot | extracted core | G |
| first valid code after enable | 80 cycles | 73 cycles | every corner | extracted core | G |
| power from both supplies | 280 uW | 215.4 uW | tt | extracted core | G |
| amplifier offset before calibration, 20 samples | ±64 LSB | −21.3 to +15.9 LSB | ss_cold | extracted core | G |
| comparator offset before calibration, 20 samples | ±64 LSB | −3.2 to +14.0 LSB | ff_hot | extracted core | G |
| subtractor loop phase margin | 55 deg | 80.5 deg | ff_hot | schematic | G |
| hold buffer loop phase margin | 55 deg | 83.4 deg | ff_hot | extracted core | G |
| bias start-up, from a 1 ms ramp and from the zero-current state | 50 us | 0.55 us | ss_cold | extracted core | G |
| controller bench failures, unknown outputs after reset | 0 | 0, 0 | Icarus | logic | G |
| hold droop at 105 C (stretch) | 0.5 LSB | 0.074 LSB | ff_hot | extracted core | G |
| SNDR of the model with .noise estimate | 54 dB | 55.86 dB (57.14 at tt, 57.72 at ss_cold) | ff_hot | model | K |
| model against transistor codes | 1 LSB | 1 LSB (0 at tt) | ss_cold, ff_hot | model, extracted core | J |
| controller flow: violations, setup and hold slack with 5 % derate | 0, 0 ns, 0 ns | met | two Liberty corners | routed | J |
| INL with a mismatched ladder (stretch), 20 samples | 0.5 LSB | 0.45 LSB | ss_cold | model | J |

Of the power, the analog supply takes 214.72 uW, the core supply's drivers and shifters
0.20 uW and the controller 0.43 uW. The reference carries a further 32.58 uW into the
ladder and the subtractor's divider, which the power row leaves out (run G).

The rows that the project added are listed in this table: those from the design reviews
and those of the drawn cells' own configurations.

| row | limit | result | where | view | run |
|---|---|---|---|---|---|
| calibration against conversion path gain (DR-1), 20 samples | ±0.2 % | −0.12 to +0.14 % | ss_cold, ff_hot | extracted core | G |
| subtractor nonlinearity, 0.075 to 1.125 V (DR-2) | 0.1 LSB | 0.044 LSB | ff_hot | extracted core | G |
| buffer nonlinearity, 0.075 to 1.125 V (DR-2) | 0.1 LSB | 0.0043 LSB | ff_hot | extracted core | G |
| hold track error after two cycles (DR-3) | 0.05 LSB | 0.013 LSB | ff_hot | extracted core | G |
| ladder MSB step error (DR-9) | ±0.3 LSB | −0.047 LSB | ff_hot | extracted core | G |
| ladder INL (DR-9) | 0.3 LSB | 0.043 LSB | ff_hot | extracted core | G |
| ladder level of register 0 and 1023 (DR-12) | 0.4 to 0.6, 1022.5 to 1024.5 LSB | 0.4999 to 0.5004, 1023.48 LSB | ss_cold, ff_hot | extracted core | G |
| ladder settling to 0.05 LSB | 2000 ns | 428 ns | ss_cold | extracted core | G |
| comparator threshold change, 0.225 to 0.975 V, 20 samples | ±1 LSB | −0.27 LSB | ss_cold | extracted core | G |
| comparator threshold bow at 0.6 V, 20 samples | ±0.25 LSB | 0.086 LSB | ss_cold | extracted core | G |
| calibrated error of the chain, 5 samples (R3-2) | 1.5 LSB | 0.5 LSB | every corner | extracted core | G |
| noise at the decision besides quantisation (R3-6) | 0.33 LSB | 0.324 LSB (0.246 at tt, 0.193 at ss_cold) | ff_hot | extracted core | G |
| front end offset sigma at vsh, 20 samples (R3-4) | 12.4 LSB | 9.17 LSB | ss_cold | extracted core | G |
| comparator offset sigma, 20 samples (R3-4) | 5 LSB | 4.99 LSB (4.51 at tt, 4.27 at ss_cold) | ff_hot | extracted core | G |
| comparator decision, 10 LSB overdrive | 100 ns | 85.8 ns (60.6 at tt, 42.6 at ff_hot) | ss_cold | extracted cell | G |
| comparator decision with vdda at 3.6 V | 100 ns | 90.6 ns | ss_cold | extracted cell | G |
| ladder INL, ladder alone | 0.3 LSB | 0.043 LSB | ff_hot | extracted cell | G |

In the 15 chain mismatch runs the controller stored offsets from −20 to +9 LSB (−4, −4,
−16, +8 and −19 LSB at tt), and every calibrated error was 0 or 0.5 LSB (run G).

The comparator's offset sigma stands close to its limit in run G. The mismatch draws of
a drawn cell follow the order of its extracted devices, so they change whenever the
drawing does; across the variants tried in this release, 20-sample sets at ff_hot read
from 3.6 to 5.4 LSB. 60 samples of the design of run G at ff_hot, by
`signoff sim signoff/alars.toml comparator_offset --corner ff_hot --samples 60` on
commit f0b6f28, gave 4.53 LSB; with that sigma a fresh set of 20 reads above 5 LSB about
one time in five.

### 2.1 CPU time of CI

The runs of run G are counted in this table. For the converter and the chain mismatch
bench the time is the CPU time that each run printed; the converter prints the slowest
of its eight. For the decks it is the time from each run's deck to the end of its log,
with every core shared, so it is an upper bound of the CPU time. The power run's CPU
time comes from /usr/bin/time around `signoff sim signoff/alars.toml power --corner tt`
on commit 963d1f7 alone. The last row is the measured total.

| runs | count | one run | core-minutes |
|---|---|---|---|
| converter, extracted core, 76 cycles | 8 settings x 3 corners | at most 166 to 172 s CPU | at most 69 |
| chain mismatch, 98 cycles | 5 samples x 3 corners | 125 to 147 s CPU | 34 |
| power: chain over 88 cycles, controller as kit cells over 14 cycles | 1 | 360 s CPU, with its extraction and set-up | 6 |
| comparator_offset, extracted comparator | 20 samples x 3 corners, and 4 in its own configuration | 9 to 40 s | at most 35 |
| diffamp_offset | 20 samples x 3 corners | 0.5 to 3.4 s | at most 2 |
| noise, ladder_dc (twice), sh_track, sh_droop, amp_transfer, bias_startup, both loops | 27 | 2 to 109 s | at most 13 |
| faults: bias_startup_gate and miller_cap_decimal at 3 corners, pair_drain_crossed by LVS, raw_without_half_lsb in the logic check | 8 | | at most 1 |
| added in the third release, run K: the converter's model blocks (front, ladder, hold, droop, comparator) | 3 corners | 66 to 70 s CPU | about 3.5 |
| model: blocks with noise, two 4096-sample sines, run K | 3 corners | 91 to 100 s CPU | about 5 |
| model_inl: ladder alone and a 8,225-step ramp through the model, run K | 20 samples x 3 corners | 3.3 s CPU for the ladder, under 2 s for the model | about 5 |
| fault subtractor_narrow_resistors on the sndr row | up to 3 corners | 128 s CPU at tt, in `signoff sim` before CI | about 7 |
| flow: the controller through OpenROAD, placed, clock tree, routed, two timing corners, run K | 1 | 172 s CPU | about 3 |
| the rest: builds, tests, logic check, DRC, LVS and extraction of both cells, signoff's own work | | | the remainder |
| total, measured in run G | | | 130 |
| total, measured in run J, before each command bench was held to two simulations at a time | | | 231 |
| total, measured in run K, converter runs at most 166 to 176 s CPU | | | 162 |

The total stays under the 200 core-minutes that CI may take; run I took 165 core-minutes for
the same runs. On a machine with 2 cores the
same work would need about 65 minutes of wall time, an estimate from the total, not a run.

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
