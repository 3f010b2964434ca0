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
| reference source impedance | | | 5 | ohm |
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
offsets stored so far are −16 to +12 LSB in the 15 chain mismatch runs of run N and −6 to
−4 LSB in the model at the three corners (run N), so up to 16 codes of the sine lie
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
ladder's load. Every bench that holds the ladder (the converter, the chain mismatch and
power benches, comparator_offset, ladder_dc and the model's ladder levels) drives vref
through 5 ohm since run N.

## 4 Electrical characteristics

The characteristics below are the worst case or the range over the three corners, and over
the mismatch samples where a count is given. The limit is the specification's where one is
given, or the project's own row.

| characteristic | min | typ (tt) | max | limit | view | run |
|---|---|---|---|---|---|---|
| eight-point error after calibration | | 0.73 LSB | 0.90 LSB (ff_hot) | 1.5 LSB | extracted core | N |
| gain error | −0.21 %FS (ff_hot) | −0.20 %FS | 0 %FS (ss_cold) | ±1 %FS | extracted core | N |
| enable to first valid code, from power-down or with rst_n | | 75 cycles | 75 cycles | 80 cycles | extracted core | N |
| amplifier offset before calibration, 20 samples | −16.7 LSB | | +9.7 LSB | ±64 LSB | schematic | N |
| comparator offset before calibration, 20 samples | −8.6 LSB | | +10.7 LSB | ±64 LSB | extracted core | N |
| comparator offset sigma, 20 samples | 3.79 LSB | | 4.48 LSB (ff_hot) | 5 LSB | extracted core | N |
| calibration against conversion path gain (cal_gain_match), 20 samples | −0.09 % | | +0.15 % | ±0.2 % | schematic | N |
| comparator decision, 1 LSB overdrive, 20 samples | 55.2 ns | | 70.8 ns (ss_cold) | 100 ns | extracted core | N |
| the same with vdda at 3.6 V, 20 samples | 61.4 ns | | 74.7 ns (ss_cold) | 100 ns | extracted core | N |
| noise at the decision besides quantisation (.noise estimate) | | 0.230 LSB | 0.283 LSB (ff_hot) | 0.33 LSB | extracted core | N |
| SNDR, 205/4096 x 20 kHz sine, codes 128 to 896, with noise | 56.58 dB (ff_hot) | | 57.84 dB | 54 dB | model | N |
| SNDR without noise, same sine | | | 59.43 dB (ff_hot) | | model | L |
| INL with a mismatched ladder, ideal front end, 20 samples at each corner | 0.083 LSB | | 0.443 LSB | 0.5 LSB (stretch) | model | N |
| model against transistor codes, eight settings | 0 LSB (ss_cold) | | 1 LSB (tt, ff_hot) | 1 LSB | model, extracted core | N |
| model against transistor raw codes, eight settings | 0 LSB (ss_cold) | | 1 LSB (tt, ff_hot) | 1 LSB | model, extracted core | N |
| hold droop over a conversion at 105 C | | | 0.074 LSB | 0.5 LSB (stretch) | extracted core | N |
| bias start-up, from a ramp, from zero current and from power-down | | | 0.59 us | 50 us | schematic | N |
| phase margin, subtractor and hold buffer | 80.5 deg | | | 55 deg | schematic, extracted core | N |

The SNDR without noise comes from run L, on the circuits before the fourth release. The
INL is read from the exact transitions of the ladder levels, and the model's ramp is
checked against them (section 9).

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
The eight-point error and the gain error of section 4 hold for a calibration made at the
supply and temperature of the conversion.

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

The power is taken from the supplies at 20 kS/s with en high, averaged over one conversion
after the first valid code, with the bridge and the reference's own source left out. The
split at each corner is given in this table (run N, in which the power bench simulated the
controller at every corner).

| supply | tt | ss_cold | ff_hot |
|---|---|---|---|
| vdda | 220.62 uW | 134.72 uW | 378.86 uW |
| vccd, drivers and level shifters | 0.20 uW | 0.14 uW | 2.79 uW |
| vccd, controller as kit cells | 4.47 uW | 0.26 uW | 2.99 uW |
| total of both supplies (limit 280 uW at tt) | 225.29 uW | 135.12 uW | 384.63 uW |
| reference load, ladder and subtractor divider, not in the total | 32.45 uW | 29.47 uW | 35.44 uW |

The power row of the specification holds at tt only. The controller's figure at tt is
high by up to about 4 uW, since one of its flip-flops sits in a balanced state for half a
cycle in that simulation, a cause not yet found. From run O on, the controller on kit
cells is simulated at tt alone, and the power bench prints the rest of the total at the
extremes.

### 6.1 Power-down

With en low the analog is off: the controller's pwr_on falls on the edge that idles it,
nb of the bias is pulled to vss and pb to vdda, the start-up's pull-up is cut, every
op-amp's mirror gate is pulled to vdda, the comparator's clock rests low, and the ladder
rests at register 0 with its half-LSB leg switched to ground. Only the subtractor's
reference divider still draws from vref. At each rising edge of en the 12-cycle start-up
wait begins again, long enough for the bias (under 0.6 us), the op-amps' mirror filters
(under 20 us to 1 mV at ss_cold) and the subtractor to settle.

The figures in power-down and of one reading from it are given in this table (run N).
The standby currents are those of the chain mismatch bench, 5 samples at each corner,
read over the two cycles before en rises after 8 cycles of power-down, with the controller
in d_cosim; the controller's leakage is that of its kit cells with the clock stopped. A
reading is en rising to the first valid code, 75 cycles.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| standby current, vdda and vccd | 0.0009 to 0.0013 uA | 0.0004 uA | 0.14 to 0.27 uA | 1 uA at tt |
| reference current in power-down | 0.67 uA | 0.61 uA | 0.74 uA | |
| controller leakage, clock stopped | 0.0077 uW | 0.0052 uW | 0.2587 uW | |
| energy of one reading | 66.25 nJ | 39.46 nJ | 113.82 nJ | |
| average power, one reading a second | 0.076 uW | 0.046 uW | 0.86 uW | |
| average power, ten readings a second | 0.67 uW | 0.40 uW | 1.88 uW | |

## 7 Start-up and reset

The requirements on the system are listed in this table.

| requirement | value | reason |
|---|---|---|
| rst_n release | after vdda reaches 90 % | the controller's registers must not start before the supplies; its 12-cycle start-up wait counts from pwr_on |
| rst_n release against clk | away from a rising edge of clk, at least 20 ns before it | rst_n is released asynchronously with no synchroniser inside the macro, and the flow's timing constraint bounds the recovery path by 20 ns |
| en low time | at least 2 clock cycles | en passes a two-flip-flop synchroniser |
| en after a change of supply or temperature | toggle en | the stored offset is that of the supply and temperature of the last calibration, and the amplifiers' offsets move with temperature |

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
| routing violations (run N) | 0 |
| worst setup slack, 5 % derate, ss_n40C_1v60 | 17.54 ns |
| worst hold slack, 5 % derate, ff_n40C_1v95 | 0.158 ns |
| die area | 11,106.0 um2 |
| cells | 476 |

These figures come from the flow bench in run N, which took 235 s of CPU (the slow corner
is ss_n40C_1v60 and the fast ff_n40C_1v95; the fast corner's setup slack is 19.17 ns and
the slow corner's hold slack 0.643 ns). The parasitics come from
one nominal RC extraction, and the rst_n release is bounded only by a 20 ns recovery
constraint with no synchroniser in the controller.

| cell | area | run |
|---|---|---|
| alars_ladder | 67,245 um2 | N |
| alars_comparator | 2,458 um2 | N |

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
0.451 LSB and the DNL 0.125 to 0.875 LSB, from a ramp of eight steps a code, before the
reading described below.

The model's INL is read from the exact transitions of the ladder levels, on raw codes, so
the lowest code is always 1 whatever the offset stored. The model's own ramp of eight
steps a code is kept as a check: each of its codes must equal the code that the same
search gives from the levels (note "model_inl: a ramp of eight steps a code misread the
INL").

The model's stored offset agrees with the transistors' within 1 LSB: −5 against −4 at tt,
−4 against −4 at ss_cold and −6 against −6 at ff_hot (run N), since comparator_offset
drives the comparator as the chain does (note "model: stored offset below the
transistors'"). The own row model_raw_agreement compares raw codes, so that an offset
error of the model cannot cancel out of the calibrated codes.

The plots below are written by scripts/datasheet_plots.py (`make datasheet-plots`) from
the folders of run N.

![model spectrum](datasheet_spectrum.png)

![transfer curves](datasheet_transfer.png)

![ladder INL](datasheet_inl.png)

## 10 Corners

The analog supply power over one conversion and the time from enable to the first code at
each corner are shown below (run N).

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
- Run N is .ci/run on a clean clone of commit e5e4102 on 2026-12-25, with an empty HOME,
  the first with power-down, the comparator's current held at cold and its bench driven
  as the chain drives it: 2349 s of wall time on 8 cores and 14,400 s of CPU time. Every
  row was met; alars gave SIGNOFF FAIL only for the goal on comparator_offset_sigma,
  missed and not yet listed, and the drawn cells SIGNOFF PASS.
- Run O is .ci/run on a clean clone of commit 251f199 on 2026-12-25, with the circuits of
  run N: exit 0, SIGNOFF OPEN for alars with its two missed goals listed, SIGNOFF PASS for
  the drawn cells, 1843 s of wall time and 11,756 s of CPU time (README, section 2).
