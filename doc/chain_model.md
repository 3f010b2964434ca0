# ALARS chain model

## 1 Model

The chain model is a real-number SystemVerilog description of the ALARS signal path around the
synthesisable SAR controller (`rtl/alars_sar_ctrl.sv`), which it instantiates unchanged. Every
analog block is described by tables from the transistor characterisation, read at time zero from a
parameter file. The model runs in Icarus Verilog 13.

The top `alars_model` (`model/alars_model.sv`) takes the bridge difference `vdiff` (V) as a real
input, and its other ports are those of the controller without `cmp`. The blocks are listed in this
table.

| Instance | File | Behaviour |
|---|---|---|
| `front` | `model/alars_model_front.sv` | `vamp = sub(vdiff + offset_v)` in conversion, `sub_cal + sub(offset_v) - sub(0)` while `cal` is high |
| `hold` | `model/alars_model_hold.sv` | tracks `vsh = buf(vamp)` while `sample` is high, holds `buf + residual + pedestal + noise` from its falling edge, then drifts by `droop` |
| `comparator` | `model/alars_model_comparator.sv` | at the rising edge of `comp_clk`, `cmp` is high when `vsh - vdac` exceeds `cmp(vsh)` plus noise |
| `ladder` | `model/alars_model_ladder.sv` | `vdac = ladder[dac]` |
| `ctrl` | `rtl/alars_sar_ctrl.sv` | the controller |

The package `alars_model_pkg` (`model/alars_model_pkg.sv`) holds the parameters, the loader and
the table lookup. Tables are interpolated linearly between their points and held at the end values
beyond them.

`front.offset_v` is an input-referred offset (V), zero unless a testbench sets it. The held level
of the last conversion is kept in `hold.held_v` (V).

The subtractor and kT/C noise are drawn once at each hold edge and stay on the held level. The
buffer, ladder and comparator noise are drawn afresh at each comparator decision. All draws come
from `$dist_normal`, seeded from `+seed`, so a given seed gives the same codes on every run.

## 2 Parameter file

The parameter file is plain text with one item on each line, a key followed by numbers separated
by blanks. Comments and blank lines are not allowed, and units are volts and seconds. The keys are
given in this table.

| Key | Numbers | Lines | Meaning |
|---|---|---|---|
| `lsb` | V | 1 | one LSB (vref/1024) |
| `sub` | VDIFF VAMP | 2 or more, VDIFF ascending | subtractor transfer through the conversion path |
| `sub_cal` | VAMP | 1 | subtractor output with the mux in calibration |
| `buf` | VAMP VSH | 1 or more, VAMP ascending | hold buffer DC transfer while tracking |
| `hold` | VAMP RESIDUAL PEDESTAL | 1 or more, VAMP ascending | track error left at the end of the track phase, and the step of `vsh` at the hold edge |
| `droop` | V_PER_S | 1 | change of the held level per second of hold, signed |
| `cmp` | LEVEL THRESHOLD | 1 or more, LEVEL ascending | comparator threshold on `vsh - vdac` at a common level |
| `ladder` | REGISTER VDAC | exactly 1024, registers 0 to 1023 in order | ladder level of each register |
| `noise_sub` | VRMS | 1 | subtractor noise as held on the hold capacitor |
| `noise_ktc` | VRMS | 1 | hold kT/C noise |
| `noise_buffer` | VRMS | 1 | hold buffer noise at `vsh` |
| `noise_ladder` | VRMS | 1 | ladder noise at `vdac` |
| `noise_comparator` | VRMS | 1 | comparator input pair noise |

An unreadable file, an unknown or missing key, a repeated single-line key, a number that does not
parse, a wrong count of numbers, a table out of order, a ladder of other than 1024 lines and a
negative noise figure each stop the simulation with `$fatal`.

`model/ideal_params.py` writes the parameter file of an ideal chain (gain exactly 8 about 0.6 V
over ±80 mV, unity buffer, no hold error, no droop, zero threshold, ladder at (r + 0.5) LSB, no
noise). The Makefile generates it as `build/model/ideal_params.txt`, and it is not committed.

## 3 Runner

`model/alars_model_run.sv` converts a list of inputs and writes the codes for the Python benches.
It is compiled by `make model-sim` into `build/model/alars_model_run.vvp` and run with
`vvp -N build/model/alars_model_run.vvp` and the plusargs in this table.

| Plusarg | Default | Meaning |
|---|---|---|
| `+params=PATH` | required | parameter file |
| `+input=PATH` | required | one `vdiff` (V) per line, one per conversion after the calibration at enable |
| `+codes=PATH` | required | output, one line `INDEX CODE` per valid code |
| `+seed=N` | 1 | noise seed |
| `+noise=0` | 1 | 0 turns every noise draw off |
| `+ideal_front=1` | 0 | `vsh = 0.6 V + 8 vdiff` exactly, zero threshold, no noise, ladder still from the file |

The runner holds `rst_n` low for three cycles, then releases it and raises `en` together in the
low half of the clock. Input 0 is applied from the start, and input k + 1 from the valid strobe of
code k, which opens the next track phase. After the last code the runner prints the lines in this
table and finishes.

| Line | Meaning |
|---|---|
| `stored_offset = N` | offset register of the controller |
| `cal_overflow = 0` or `1` | controller output |
| `first_valid_cycles = N` | clock cycles from the `en` edge to the first valid code |
| `conversions = N` | codes written |

A missing file, an input line that is not one number, a parameter error and 200 cycles without a
valid code each end the run through `$fatal`, so `vvp` exits non-zero. On this machine 4096
inputs take about 1 s and 16,384 inputs about 4 s with the ideal parameter file.

## 4 Controller testbench

`tests/logic/alars_sar_ctrl_tb.sv` runs the controller inside `alars_model` with the ideal
parameter file. Levels are set in LSB at the comparator and applied as `vdiff` and
`front.offset_v`. The testbench checks the first calibration after reset, the conversion sequence
and strobe spacing, codes at and beyond both ends, offsets of 0, ±64 and ±65 LSB with the stored
offset, `cal_overflow` and the corrected codes, the rounding of the four-code mean, `en` dropped in
cycle 0, in calibration and for exactly two cycles, the eight bridge settings each from enable,
a reset in mid-conversion, and a slow sine of 200 conversions whose codes are compared with the
level held in `hold.held_v`. Unknown outputs are watched from the first reset.

`make logic-check` fails on any failed check. `make -s logic-bench` always runs to the end and
prints `unknown_outputs = N` and `failures = N`. `make logic-check-gate` runs the same testbench on
the netlist from `make synth`.
