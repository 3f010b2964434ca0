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

The blocks are listed in this table. Each is one hand-written SPICE subcircuit.

| block | file | function |
|---|---|---|
| alars_bias | circuits/alars_bias.sp | constant-gm bias with start-up |
| alars_opamp | circuits/alars_opamp.sp | two-stage Miller op-amp, PMOS input |
| alars_input_mux | circuits/alars_input_mux.sp | sense and calibration input selection |
| alars_subtractor | circuits/alars_subtractor.sp | gain 8, output centred at VREF/2 |
| alars_sample_hold | circuits/alars_sample_hold.sp | switch, dummy, MIM hold capacitor, unity buffer |
| alars_comparator | circuits/alars_comparator.sp | PMOS-input dynamic latch with output latch |
| alars_level_up, alars_level_down | circuits/ | core to analog supply and back |
| alars_ladder | circuits/alars_ladder.sp | 10-bit R-2R with half-LSB stage |
| alars_top | circuits/alars_top.sp | the macro netlist |
| alars_sar_ctrl | rtl/alars_sar_ctrl.sv | sequencing, calibration, offset subtraction |

## 2 Results

Every figure below comes from the schematic (no block is drawn yet) and from one run,
named in the last column. Run A is .ci/run on a clean clone of commit 7bdfcbd on
2026-12-23, which took 1159 s of wall time on 8 cores for the build, the tests, 24 converter runs,
120 mismatch samples, one power run, 22 short block and logic runs, and the fault
runs. Run B is `signoff sim signoff/alars.toml converter --corner tt` on the working
tree of commit 9320b5d, whose circuits are those of run A.

The binding rows of the specification are listed in this table, worst case over the
corners tt, ss_cold and ff_hot unless a corner is named.

| row | limit | result | where | run |
|---|---|---|---|---|
| eight-point error, whole chain | 1.5 LSB | 0.73 LSB (0 at tt and ss_cold) | ff_hot, schematic | A |
| conversion at typical | 1.5 LSB | 0 LSB | tt, schematic | A |
| gain error | ±1 %FS | −0.20 %FS (0 at tt and ss_cold) | ff_hot | A |
| first valid code after enable | 80 cycles | 73 cycles | every corner | A |
| power from both supplies | 280 uW | 141.9 uW | tt | A |
| amplifier offset before calibration, 20 samples | ±64 LSB | −39.4 to +23.2 LSB | ss_cold | A |
| comparator offset before calibration, 20 samples | ±64 LSB | −3.3 to +18.4 LSB | ff_hot | A |
| subtractor loop phase margin | 55 deg | 78.9 deg | ff_hot | A |
| hold buffer loop phase margin | 55 deg | 77.2 deg | tt | A |
| bias start-up | 50 us | 0.46 us | ss_cold | A |
| controller bench failures, unknown outputs after reset | 0 | 0, 0 | Icarus | A |
| hold droop at 105 C (stretch) | 0.5 LSB | 0.10 LSB | ff_hot | A |
| SNDR, model agreement, flow, INL (stretch) | | not built yet | | |

The rows that the project added from its design review are listed in this table.

| row | limit | result | where | run |
|---|---|---|---|---|
| calibration against conversion path gain (DR-1) | ±0.2 % | −0.11 to +0.14 % | ff_hot | A |
| subtractor nonlinearity, 0.075 to 1.125 V (DR-2) | 0.1 LSB | 0.057 LSB | ff_hot | A |
| buffer nonlinearity, 0.075 to 1.125 V (DR-2) | 0.1 LSB | 0.005 LSB | ff_hot | A |
| hold track error after two cycles (DR-3) | 0.05 LSB | 0.048 LSB | ff_hot | A |
| ladder MSB step error (DR-9) | ±0.3 LSB | −0.048 LSB | ss_cold | A |
| ladder INL (DR-9) | 0.3 LSB | 0.12 LSB | ss_cold | A |
| ladder level of register 0 and 1023 (DR-12) | 0.4 to 0.6, 1022.5 to 1024.5 LSB | 0.43, 1023.47 LSB | ss_cold | A |
| ladder settling to 0.05 LSB | 2000 ns | 284 ns | ss_cold | A |
| comparator threshold change, 0.225 to 0.975 V, 20 samples | ±1 LSB | −0.17 LSB | tt | A |
| comparator threshold bow at 0.6 V, 20 samples | ±0.25 LSB | 0.039 LSB | tt | A |

Each converter run, one bridge setting from power-up to the first valid code, simulates
343 kit devices over 76 clock cycles in about 37,000 time points and took 93 to 98 s of
CPU time in run B. Run C, .ci/run on a clean clone of commit 9320b5d, gave the same
figures as run A in 1009 s of wall time, and there, with every core shared, the same
runs took 134 to 142 s of CPU time each. Run E, .ci/run on a clean clone of commit b1a4b21
on 2026-12-24, gave the same figures as run A in 971 s of wall time, with the same count
of runs; its 24 converter runs, all started together on the 8 cores, took 144 to 150 s of
CPU time and 520 to 552 s of wall time each. Run F, .ci/run on a clean clone of commit
634b335 on 2026-12-24, gave the same figures again in 927 s of wall time, its converter
runs taking 132 to 139 s of CPU time and 448 to 511 s of wall time each. The power bench adds the synthesised controller alone, 426 cells and
4,251 devices, over 14 cycles at 240 kHz after a fast-clocked start. Its power is 1.95 uW
of the 141.9 uW, and the analog supply takes 139.9 uW.

## 3 Building and testing

The project needs the tools of the machine image: ngspice 45, Verilator, Icarus Verilog,
Yosys, the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`. The sign-off
command is a tool that the project needs and does not contain. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the controller's d_cosim library with Verilator, its sky130_fd_sc_hd netlist with Yosys, and the Python environment build/venv |
| `make test` | the project's test command: pytest on the measurement code and the controller's logic check in Icarus |
| `make signoff` | `signoff run` on each configuration in signoff/ |
| `make sim BENCH=ladder_dc CORNER=tt` | one bench at one corner while designing |

Each of these commands builds what it needs first. The Python environment is a venv made
with the machine's python3 and its own packages, into which pip installs numpy and pytest
where they are missing. The command benches run with that Python, which the sign-off
configuration names. CI runs .ci/run, which checks for the tools, runs `make test` and
`make signoff`, and prints signoff/pending.

## 4 Open items

Every row of the specification that is not met, and every part not built yet, is listed
in signoff/pending with its reason. The design review is kept in doc/design_review.rst,
and the design failures met on the way in doc/notes/.
