# ALARS datasheet

ALARS (Auto-Leveling ADC for Resistive Sensors) is a self-calibrating readout macro for a
Pt1000 RTD half-bridge on the SKY130 kit. A gain-8 subtractor, a sample-and-hold and a
10-bit successive-approximation converter deliver a calibrated code at 20 kS/s from a
240 kHz clock. The converter compares the held sample with a static R-2R ladder that is
referred to the 1.2 V reference exciting the bridge, so the reading is ratiometric and the
comparator sees a settled DC level with no capacitor array. At enable the controller
converts the shorted input four times and subtracts the mean offset from every later code,
so no trim is needed on the tester.

Every figure in this datasheet names the run that made it and says whether it comes from
the model, from the schematic or from the schematic with the extracted core (the ladder
and the comparator drawn and extracted with wire capacitance, every other block a
schematic with estimated wire loads). The runs are described in section 11.

## 1 Block diagram

The signal path and the controller are shown below.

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

The subtractor gives vamp = 8 (inp − inn) + VREF/2. The hold tracks for two cycles and
holds for ten, while the controller tries bits 9 to 0 against the ladder. The ladder's
level for register r is (r + 0.5) LSB, and the controller reports raw = r + 1, so a zero
input converts to the centre of code 512. One LSB is VREF/1024, 1.172 mV at the
comparator and 146.5 uV at the bridge.

## 2 Pins

The macro's pins are listed in this table.

| pin | direction | level | function |
|---|---|---|---|
| vdda | supply | 3.0 to 3.6 V | analog supply: bias, op-amps, comparator, level shifters |
| vccd | supply | 1.62 to 1.98 V | core supply: ladder switches, controller, drivers |
| vss | supply | 0 V | common ground |
| vref | input | 1.2 V | reference of the ladder and the subtractor's mid-scale, also the bridge excitation |
| inp | input | 0.6 V ± 47 mV | sense half of the bridge, 500 ohm source |
| inn | input | 0.6 V | reference half of the bridge, 500 ohm source |
| clk | input | vccd | 240 kHz, 50 % duty |
| rst_n | input | vccd | asynchronous reset, active low |
| en | input | vccd | enable; its rising edge starts a calibration |
| code[9:0] | output | vccd | calibrated code, held between strobes |
| valid | output | vccd | one-cycle strobe of a new code |
| cal_busy | output | vccd | high while the calibration runs |
| cal_overflow | output | vccd | the measured offset was clamped at ±64 LSB |

## 3 Operating conditions

The macro is specified over the conditions in this table. The three simulation corners
take their ends together.

| condition | minimum | typical | maximum | unit |
|---|---|---|---|---|
| analog supply vdda | 3.0 | 3.3 | 3.6 | V |
| core supply vccd | 1.62 | 1.8 | 1.98 | V |
| reference vref | | 1.2 | | V |
| junction temperature | −40 | 27 | 105 | C |
| clock frequency | | 240 | | kHz |
| bridge source impedance, each input | | 500 | | ohm |
| inp − inn, eight-point range (codes 192 to 832) | −47 | | +47 | mV |

| corner | process | vdda | vccd | temperature | resistors, capacitors |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.8 V | 27 C | typical |
| ss_cold | ss | 3.0 V | 1.62 V | −40 C | high |
| ff_hot | ff | 3.6 V | 1.98 V | 105 C | low |

### 3.1 Analog range

The subtractor output vamp and the held sample vsh are specified from 0.15 to 1.125 V,
raw codes 128 to 960. The bottom is set by the output NMOS of alars_opamp (xn6), which
sinks the output current in the subtractor and in the hold buffer alike. xn6 runs in
weak inversion, where the drain current saturates only with about 4 kT/q of Vds, 130 mV
at 105 C. At ff_hot it reaches that near 0.133 V, and 0.15 V leaves about 18 mV to spare.
Below it the loop gain falls steeply: at 0.075 V the subtractor's loop gain at ff_hot is
a fifth of its value at 0.15 V and Vds lies below the kit's own Vdsat.

The operating point of xn6 and the loop gain at 0.1 Hz against the output level at
ff_hot are given in this table. The loop gains at 0.15 V and at mid-scale are 7,033 and
21,782 at tt, 6,930 and 14,778 at ss_cold for the subtractor, and 61,842 and 328,195 at
tt, 61,401 and 190,348 at ss_cold for the buffer.

| output level | subtractor Vds | Vdsat | loop gain | hold buffer Vds | Vdsat | loop gain |
|---|---|---|---|---|---|---|
| 0.075 V | 72.9 mV | 73.8 mV | 502 | 74.5 mV | 63.4 mV | 5,976 |
| 0.100 V | 97.8 mV | 72.1 mV | 968 | 99.5 mV | 62.6 mV | 11,842 |
| 0.125 V | 122.8 mV | 71.2 mV | 1,667 | 124.5 mV | 62.2 mV | 20,735 |
| 0.150 V | 147.7 mV | 70.7 mV | 2,558 | 149.5 mV | 62.0 mV | 32,445 |
| 0.200 V | 197.6 mV | 70.2 mV | 4,547 | 199.5 mV | 61.8 mV | 61,250 |
| 0.600 V | 596.8 mV | 68.5 mV | 10,640 | 599.5 mV | 61.2 mV | 221,172 |

These figures come from `signoff sim benches/study/alars_study.toml amp_headroom
--corner tt,ss_cold,ff_hot --schematic -j 2` on commit 300ab0b, every block a schematic.
The subtractor is opened at its amplifier output with the hold tracking as its load, and
the buffer at its output with the comparator evaluating.

The calibrated code is the raw code less the stored offset o, so the analog range covers
calibrated codes 128 − o to 960 − o, clamped at 1023. The consequence for each stored
offset is given in this table.

| stored offset | codes in the analog range | SNDR sine, codes 128 to 896 | eight settings, codes 192 to 832 |
|---|---|---|---|
| −64 LSB | 192 to 1023 | codes 128 to 191 below it, vamp down to 0.075 V | inside, 192 at its bottom |
| −32 LSB | 160 to 992 | codes 128 to 159 below it | inside |
| 0 | 128 to 960 | inside | inside |
| +32 LSB | 96 to 928 | inside | inside |
| +64 LSB | 64 to 896 | inside, 896 at its top | inside |

The eight settings therefore stay in the analog range for every stored offset of the
calibration range (±64 LSB). The SNDR sine stays in it for stored offsets from 0 to
+64 LSB, and with a negative offset its lowest −o codes are converted below 0.15 V. The
offsets stored so far are −20 to +9 LSB in the 15 chain mismatch runs of run G and −7 to
−4 LSB in the model at the three corners (run K), so up to 20 codes of the sine lie
below the range. The model's SNDR still counts them, because the subtractor and buffer
curves that it uses are swept over ±80 mV at the bridge, past both ends of the range.

The rows that hold the range are given in this table, from `signoff sim
signoff/alars.toml amp_transfer sh_track -j 2` on commit 46a828b (sh_track) and
`signoff sim signoff/alars.toml amp_transfer -j 2` on commit 2369e7b (amp_transfer),
with the extracted comparator as the load.

| row | tt | ss_cold | ff_hot | ff_passives_high | limit |
|---|---|---|---|---|---|
| subtractor nonlinearity, 0.15 to 1.125 V | 0.0032 LSB | 0.0044 LSB | 0.0075 LSB | | 0.1 LSB |
| hold buffer nonlinearity, 0.15 to 1.125 V | 0.0003 LSB | 0.0013 LSB | 0.0004 LSB | | 0.1 LSB |
| hold track error after two cycles, 0.15 to 1.125 V | 0.0067 LSB | 0.0071 LSB | 0.0110 LSB | 0.0089 LSB | 0.05 LSB |

### 3.2 Source impedance of vref

The ladder's current from vref changes with the register, from 10.0 to 40.0 uA at tt
(17.5 uA at mid-scale), 9.1 to 36.3 uA at ss_cold and 11.2 to 44.6 uA at ff_hot. Through
the source impedance of vref each ladder level therefore moves by its own amount. The
level that decides a transition is the one set for the last comparison, so the static
levels give the error of the converter. The source impedance of vref must be at most
5 ohm, which costs at most 0.11 LSB, within a tenth (0.15 LSB) of the 1.5 LSB limit of the
eight-point error.

The largest change of a ladder level against the line through the levels of registers 0
and 1023, compared with a 1 mohm source, is given in this table. It grows in proportion
to the impedance, by 0.022 LSB per ohm at ff_hot.

| source impedance | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1 ohm | 0.020 LSB | 0.018 LSB | 0.022 LSB |
| 2 ohm | 0.039 LSB | 0.035 LSB | 0.044 LSB |
| 5 ohm | 0.098 LSB | 0.089 LSB | 0.109 LSB |
| 10 ohm | 0.195 LSB | 0.177 LSB | 0.218 LSB |
| 20 ohm | 0.391 LSB | 0.355 LSB | 0.436 LSB |
| 50 ohm | 0.975 LSB | 0.886 LSB | 1.088 LSB |

A change of scale is left out of the table. It moves the level of register 1023 by
−0.048 LSB at 5 ohm and ff_hot, counts as gain error, and is shared in part by a bridge
that is excited from the same pin. The currents of the bridge and of the subtractor's
divider do not change during a conversion. The figures come from `signoff sim
benches/study/alars_study.toml vref_source --corner tt,ss_cold,ff_hot -j 2` on commit
300ab0b, with the extracted ladder and comparator, the comparator in reset as the
ladder's load.

## 4 Electrical characteristics

The characteristics below are the worst case or the range over the three corners, and over
the mismatch samples where a count is given. The limit is the specification's where one is
given, or the project's own row.

| characteristic | min | typ (tt) | max | limit | view | run |
|---|---|---|---|---|---|---|
| eight-point error after calibration | | 0 LSB | 0.64 LSB | 1.5 LSB | extracted core | G |
| gain error | −0.31 %FS | 0 %FS | +0.16 %FS | ±1 %FS | extracted core | G |
| enable to first valid code, with rst_n | | 73 cycles | 73 cycles | 80 cycles | extracted core | G, J |
| amplifier offset before calibration, 20 samples | −21.3 LSB | | +15.9 LSB | ±64 LSB | extracted core | G |
| comparator offset before calibration, 20 samples | −3.2 LSB | | +14.0 LSB | ±64 LSB | extracted core | G |
| noise at the decision besides quantisation (.noise estimate) | 0.193 LSB | 0.246 LSB | 0.324 LSB | 0.33 LSB | extracted core | G |
| SNDR, 205/4096 x 20 kHz sine, codes 128 to 896, with noise | 55.86 dB (ff_hot) | 57.14 dB | 57.72 dB (ss_cold) | 54 dB | model | K |
| SNDR without noise, same sine | | | 59.43 dB (ff_hot) | | model | L |
| INL with a mismatched ladder, ideal front end, 20 samples at each corner | 0.12 LSB | | 0.45 LSB | 0.5 LSB (stretch) | model | J |
| model against transistor codes, eight settings | 0 LSB (tt) | | 1 LSB (ss_cold, ff_hot) | 1 LSB | model, extracted core | J, K |
| hold droop over a conversion at 105 C | | | 0.074 LSB | 0.5 LSB (stretch) | extracted core | G, J |
| bias start-up | | | 0.55 us | 50 us | extracted core | G |
| phase margin, subtractor and hold buffer | 80.5 deg | | | 55 deg | schematic, extracted core | G |

## 5 Conversion sequence and calibration

A conversion takes 12 cycles of the 4.167 us clock. Cycles 0 and 1 track. In cycles 2 to 11
the ladder is set on the rising edge and settles for the high half, the comparator decides
in the low half, and its decision is taken on the next rising edge. The calibrated code
leaves with valid in the next cycle 0.

The controller's sequence from enable is given in this table.

| step | cycles | action |
|---|---|---|
| synchronise | 2 | en passes two flip-flops; pwr_on rises and powers the analog up |
| start-up | 12 from pwr_on | no calibration starts before the bias, the op-amps' mirror filters and the subtractor have settled from power-down |
| settle | 4, inside the start-up wait | mux to calibration, sum cleared |
| calibrate | 48 | four conversions of the shorted input, codes summed |
| offset | 0 | offset = round(sum / 4) − 512, clamped to ±64 LSB, cal_overflow if clamped |
| convert | 12 each | code = clamp(raw − offset, 0, 1023), valid for one cycle |

The first valid code comes 75 cycles after a rising edge of en, from power-down and when
en rises with the release of rst_n alike. While en is low, valid and cal_busy are low,
code, offset and cal_overflow keep their last values, and the analog is powered down
(section 6.1). pwr_on falls on the edge that idles the controller, so a conversion under
way when en falls is dropped, with no strobe. The next rising edge of en calibrates again.

The raw code runs from 1 to 1023, so with a stored offset o the calibrated code runs from
1 − o to 1023 − o, clamped to 0 and 1023. Over the whole calibration range of ±64 LSB,
codes 65 to 959 are reached whatever the offset. The analog range of section 3.1 is
narrower: the eight bridge settings (192 to 832) lie inside it for every stored offset,
and the SNDR sine (128 to 896) for stored offsets from 0 to +64 LSB. An offset beyond
±64 LSB sets cal_overflow, and the codes carry the excess as an error. The offsets
measured before calibration are in section 4.

In the calibration both subtractor inputs reach inn through their own on-chip 500 ohm, so
the offset is amplified with the same noise gain as in conversion; the ratio of the two
paths is the row cal_gain_match of section 4.

## 6 Power

The power is taken from the supplies at 20 kS/s with en high, the bridge and the
reference's own source left out. The split is given in this table.

| supply | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| vdda, over the 88 cycles of the power bench | 214.72 uW | | | G |
| vdda, over the last conversion before the first code | 216.12 uW | 130.80 uW | 375.57 uW | J |
| vccd, drivers and level shifters | 0.20 uW | | | G |
| vccd, controller as kit cells | 0.43 uW | | | G |
| total of both supplies (limit 280 uW at tt) | 215.35 uW | | | G |
| reference load, ladder and subtractor divider, not in the total | 32.58 uW | | | G |

The power row of the specification holds at tt only; the other corners were not run
through the power bench.

## 7 Start-up and reset

The requirements on the system are listed in this table.

| requirement | value | reason |
|---|---|---|
| rst_n release | after vdda reaches 90 % | the controller's registers must not start before the supplies; its 12-cycle start-up wait counts from pwr_on |
| rst_n release against clk | away from a rising edge of clk, at least 20 ns before it | rst_n is released asynchronously with no synchroniser inside the macro, and the flow's timing constraint bounds the recovery path by 20 ns |
| en low time | at least 2 clock cycles | en passes a two-flip-flop synchroniser |
| en after a supply change | toggle en | the stored offset is that of the last calibration |

The bias starts from a 1 ms supply ramp and from its zero-current state within the time
given in section 4, and wakes from power-down within the time given in section 6.1. With
rst_n and en released together, and after power-down, the first valid code comes after
75 cycles at every corner.

## 8 Drawn core and controller layout

The ladder, with its switches and bit inverters, and the comparator are drawn by
layout/alars_layout.py from kit device cells that Magic's device generators write. Each is
DRC-clean in the kit's KLayout deck and in Magic, matches its schematic in Netgen, and is
simulated as its extracted netlist with wire capacitance in every bench that holds it.
The ladder's met1 resistance is not extracted.

The controller goes through the kit's OpenROAD flow on sky130_fd_sc_hd by
scripts/flow_alars_sar_ctrl.py: placed, clock tree and routed, with the results below.

| figure | value |
|---|---|
| routing violations (run K) | 0 |
| worst setup slack, 5 % derate, ss_n40C_1v60 | 17.05 ns |
| worst hold slack, 5 % derate, ff_n40C_1v95 | 0.157 ns |
| die area | 10,879.5 um2 |
| cells | 440 |

These figures come from the flow bench in run K, which took 172 s of CPU (the slow corner
is ss_n40C_1v60 and the fast ff_n40C_1v95; the fast corner's setup slack is 19.08 ns and
the slow corner's hold slack 0.641 ns). The parasitics come from
one nominal RC extraction, and the rst_n release is bounded only by a 20 ns recovery
constraint with no synchroniser in the controller.

| cell | area | run |
|---|---|---|
| alars_ladder | 67,245 um2 | G |
| alars_comparator | 1,771 um2 | G |

![drawn cells](datasheet_layout.png)

## 9 Model

The chain model (model/, described in doc/chain_model.md) is real-number SystemVerilog
around the controller's own RTL, run in Icarus. Each bench that uses it simulates the
blocks again at its own corner through the corner's header and cells, with no cache, and
writes the parameter file from the results:

| parameter | transistor run |
|---|---|
| subtractor curve, conversion path | DC sweep of inp − inn over ±80 mV in 1 mV steps in the chain's front end, benches/model/front_curve.sp |
| subtractor output in calibration | operating point of the same deck with the mux in calibration |
| hold buffer curve | the same sweep, vsh against vamp while tracking |
| track residual and pedestal | sh_track at six levels, less the buffer's DC error at each level |
| droop | sh_droop, mean of the low and high levels over a hold |
| comparator threshold at 0.225, 0.6 and 0.975 V | comparator_offset |
| ladder levels, 1024 | DC sweep of the register, benches/model/ladder_levels.sp |
| noise shares | the noise bench, see below |

The curves are used as curves, interpolated between their points, so a curvature of the
subtractor or buffer reaches the SNDR. The transient runs of ngspice carry no device
noise, so the noise in the model is an estimate from .noise, drawn from a seeded generator.
Each share comes from the noise bench (benches/noise.sp), simulated again at the model's
corner and integrated from 5 Hz, the bin width of the 4096-sample record, to 1 GHz. The
shares are found as listed in this table.

| share | how it was found | drawn in the model |
|---|---|---|
| subtractor, as held | .noise at the hold node with the mux in conversion and the hold tracking; the track switch and the series resistor are left out, since they make the kT/C share | once a hold |
| hold kT/C | .noise of a replica of the hold capacitor charged through a plain resistor | once a hold |
| hold buffer | .noise at vsh in hold, with the comparator as its load | at each decision |
| ladder | .noise at vdac at mid-code, with the comparator's input as its load | at each decision |
| comparator | input-referred density of a replica of the input pair biased as at its decision, weighted by a one-pole filter whose noise bandwidth is that of integrating for the pair's integration time, measured in one evaluation | at each decision |

The kit's fully-on nfet_g5v0d10v5 shows negative channel noise in ngspice, which makes
.noise read low. The conducting mux and track switches are therefore left out of every
sum, and the mux switches are added back as 4kTR from the resistance of a replica switch
at 0.6 V. The comparator's reset switches stay in the sums, since the extracted
comparator names its devices by number; they sit behind the pair's gate capacitance. The
noise bench also prints the share of the subtractor's input resistors alone, which is not
zero, so the kit's res_high_po makes noise in .noise.

The SNDR of the model at more amplitudes at ff_hot, the corner of most noise, is given in
this table (run L).

| amplitude | 16 LSB | 64 LSB | 128 LSB | 256 LSB | 384 LSB | 448 LSB | 500 LSB |
|---|---|---|---|---|---|---|---|
| SNDR | 28.24 dB | 40.32 dB | 46.33 dB | 52.41 dB | 55.86 dB | 57.22 dB | 57.95 dB |
| THD | −51.7 dB | −64.7 dB | −71.4 dB | −75.2 dB | −79.8 dB | −77.0 dB | −70.4 dB |

With 100 ladder mismatch samples at tt (run L) the INL of the model read 0.094 to
0.451 LSB and the DNL 0.125 to 0.875 LSB.

The model's stored offset lies 2 to 3 LSB below the transistors' (−5 against −3 at tt,
−4 against −2 at ss_cold, −7 against −4 at ff_hot, run K) while its codes agree within
1 LSB. The comparator threshold that comparator_offset measures lies 2 to 3 LSB above
the one that the chain shows, and the cause has not been traced (note "model: stored
offset below the transistors'").

The plots below are written by scripts/datasheet_plots.py (`make datasheet-plots`) from
the folders of run K. The INL is read from a ramp of eight steps a code, so it moves in
steps of 0.125 LSB.

![model spectrum](datasheet_spectrum.png)

![transfer curves](datasheet_transfer.png)

![ladder INL](datasheet_inl.png)

## 10 Corners

The analog supply power over one conversion and the time from enable to the first code at
each corner are shown below (run K).

![corners](datasheet_corners.png)

## 11 Runs

- Run G is .ci/run on a clean clone of commit 963d1f7 on 2026-12-24 (second release).
- Run J is .ci/run on a clean clone of commit a7feae9 on 2026-12-24, with an empty HOME:
  SIGNOFF PASS on all three configurations, 1921 s of wall time on 8 cores and 13,868 s
  of CPU time. Its circuits are those of run G.
- Run K is .ci/run on a clean clone of commit 592f17e on 2026-12-24, with an empty HOME:
  SIGNOFF PASS on all three configurations, 1454 s of wall time on 8 cores and 9,719 s
  of CPU time. Its circuits are those of run G.
- Run L is `make sine-amplitudes CORNER=ff_hot` and `make inl-samples CORNER=tt` on
  commit 592f17e on 2026-12-24, whose circuits are those of run G.
