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

@RESULTS@

## 3 Building and testing

The project needs the tools of the machine image: ngspice 45, Verilator, Icarus Verilog,
Yosys, the SKY130 kit under $PDK_ROOT, and the sign-off command `signoff`. The sign-off
command is a tool that the project needs and does not contain. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in signoff/pending.

| command | what it does |
|---|---|
| `make` | builds the controller's d_cosim library with Verilator and its sky130_fd_sc_hd netlist with Yosys |
| `make test` | the project's test command: pytest on the measurement code and the controller's logic check in Icarus |
| `make signoff` | `signoff run` on each configuration in signoff/ |
| `make sim BENCH=ladder_dc CORNER=tt` | one bench at one corner while designing |

CI runs .ci/run, which installs pytest, runs `make test` and then `signoff run` on each
configuration, and prints signoff/pending.

## 4 Open items

Every row of the specification that is not met, and every part not built yet, is listed
in signoff/pending with its reason. The design review is kept in doc/design_review.rst,
and the design failures met on the way in doc/notes/.
