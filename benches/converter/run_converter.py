#!/usr/bin/env python3
# ==============================================================================
# run_converter.py    eight bridge settings through the whole chain
# ==============================================================================
"""Converter bench: one ngspice run for each bridge setting, side by side.

Each run starts from a supply ramp with rst_n and en released together, so
the first code measures the path from power-up. Figures go to stdout as
'name = number' for signoff; a run that fails makes the command fail.
"""

import concurrent.futures
import math
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import linearity  # noqa: E402
import netlist  # noqa: E402
import readout  # noqa: E402
from spice_run import run_deck, workers  # noqa: E402

sys.path.insert(0, str(ROOT / "benches/model"))
import characterise  # noqa: E402
import model_run  # noqa: E402

# Blocks of the model for the eight settings; the transient has no noise, so neither has the model
MODEL_BLOCKS = ["front", "ladder", "hold", "droop", "comparator"]

PARENTS = ["circuits/alars_top.sp"]
COSIM = ROOT / "build/cosim/alars_sar_ctrl_cosim.so"
TEMPLATE = HERE / "converter.sp"

# Controller outputs in the wrapper's order (element 0 is the vector's MSB)
DAC = [f"dac{bit}" for bit in range(9, -1, -1)]
CODE = [f"code{bit}" for bit in range(9, -1, -1)]
OUTPUTS = DAC + ["sample", "cal", "comp_clk"] + CODE + ["valid", "cal_busy", "overflow", "pwr_on"]


# ------------------------------------------------------------------------------
# Shared numbers
# ------------------------------------------------------------------------------
def read_params(path):
    suffix = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    params = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)(meg|[tgkmunpf])?\s*$", line, re.IGNORECASE)
        if match:
            params[match.group(1).lower()] = float(match.group(2)) * suffix.get((match.group(3) or "").lower(), 1)
    return params


PARAMS = read_params(ROOT / "benches/alars_params.sp")
ALL_SETTINGS = [int(PARAMS[f"setting{index}"]) for index in range(8)]
SETTINGS = ALL_SETTINGS

# The crossing runs convert a few of the eight settings only
if os.environ.get("ALARS_SETTINGS"):
    chosen = [int(code) for code in os.environ["ALARS_SETTINGS"].split()]
    if not chosen or any(code not in ALL_SETTINGS for code in chosen):
        sys.exit(f"ALARS_SETTINGS must name some of the settings {ALL_SETTINGS}")
    SETTINGS = chosen
TCLK = 1 / PARAMS["fclk"]


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
# Release to the end of a converter run; the first valid code comes at 75
CONVERTER_CYCLES = 76
CONVERSION_CYCLES = 12
CALIBRATIONS = 4
ANALOG_NODES = ["vref", "xtop.vsh", "xtop.vdac"]


def divider_lines(code):
    """Sense half of the bench bridge as a divider from vref, exactly 500 ohm."""
    return "\n".join([
        f".param delta = {(code - 512) / 8192:.10g}",
        "rtop_p   vref inp {rsrc/(0.5 + delta)}",
        "rbot_p   inp  0   {rsrc/(0.5 - delta)}",
    ])


def cosim_lines(vccd):
    """Bridges and the d_cosim instance.

    The controller's macro outputs drive the top's sky130_fd_sc_hd buffers; code,
    status, offset and sum come out for the bench alone.
    """
    digital = " ".join(f"{name}_d" for name in OUTPUTS)
    analog = " ".join(name for name in OUTPUTS)
    return "\n".join([
        f'.model ctrl_cosim d_cosim simulation="{COSIM}" delay=2n',
        f".model ctrl_in  adc_bridge in_low={0.3 * vccd} in_high={0.7 * vccd} rise_delay=2n fall_delay=2n",
        f".model ctrl_out dac_bridge out_low=0 out_high={vccd} out_undef={vccd / 2} input_load=1e-12 t_rise=3n t_fall=3n",
        "ain   [cmp en_a rst_a clk_a] [cmp_d en_d rst_d clk_d] ctrl_in",
        f"actrl [cmp_d en_d rst_d clk_d] [{digital}] ctrl_cosim",
        f"aout  [{digital}] [{analog}] ctrl_out",
    ])


def measure_lines(vccd, conversions, strobes):
    """Each conversion's bit-0 cycle, and the code at each valid strobe.

    A conversion starts where sample falls. Its last bit cycle (cycle 11) begins
    nine cycles later: the ladder then holds every decided bit with bit 0 on
    trial, and the comparator's decision on bit 0 stands at the end of the cycle.
    The held, ladder and reference levels are read 50 ns before the clock falls
    for that decision, ahead of the d_cosim and driver delays of the comparator's
    clock.
    """
    lines = []
    for index in range(conversions):
        lines.append(f"meas tran t_sample{index} when v(sample)={vccd / 2:.4f} fall={index + 1}")
        lines.append(f"let t_probe = t_sample{index} + {9.25 * TCLK:.6e}")
        lines += [f"meas tran {name}_r{index} find v({name}) at=$&t_probe" for name in DAC]
        lines.append(f"let t_probe = t_sample{index} + {9.5 * TCLK - 50e-9:.6e}")
        lines.append(f"meas tran vsh_r{index} find v(xtop.vsh) at=$&t_probe")
        lines.append(f"meas tran vdac_r{index} find v(xtop.vdac) at=$&t_probe")
        lines.append(f"meas tran vref_r{index} find v(vref) at=$&t_probe")
        lines.append(f"let t_probe = t_sample{index} + {9.9 * TCLK:.6e}")
        lines.append(f"meas tran cmp_r{index} find v(cmp) at=$&t_probe")
    for index in range(strobes):
        lines.append(f"meas tran t_valid{index} when v(valid)={vccd / 2:.4f} rise={index + 1}")
        lines.append(f"let t_code = t_valid{index} + 100n")
        lines += [f"meas tran {name}_v{index} find v({name}) at=$&t_code" for name in CODE + ["overflow"]]
    # analog supply current over the conversion period that ends at the first strobe
    lines.append(f"let t_from = t_valid0 - {CONVERSION_CYCLES * TCLK:.6e}")
    lines.append("meas tran ivdda_conversion avg i(vdda) from=$&t_from to=$&t_valid0")
    return "\n".join(lines)


def run_chain(folder, label, header, cells, parents, vccd, bridge, cycles, conversions, strobes, extra="", saves=(),
              en_cycles=0):
    """Writes the template with its fields filled and runs it; en rises en_cycles after reset."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = TEMPLATE.read_text()
    for key, value in {
        "@COSIM_LINES@": cosim_lines(vccd),
        "@MEASURES@": measure_lines(vccd, conversions, strobes) + "\n" + extra,
        "@SAVES@": " ".join(["en_a", "clk_a", "cmp", "vdda#branch", "vccd#branch"] + OUTPUTS + ANALOG_NODES + list(saves)),
        "@VCCD_HALF@": f"{vccd / 2:.4f}",
        "@BRIDGE@": bridge,
        "@CYCLES@": str(cycles),
        "@EN_CYCLES@": str(en_cycles),
        "@HEADER@": str(header),
        "@CELLS@": str(cells),
        "@PARENTS@": str(parents),
        "@PARAMS@": str(ROOT / "benches/alars_params.sp"),
        "@COSIM@": str(COSIM),
    }.items():
        deck = deck.replace(key, value)
    (folder / "run.sp").write_text(deck)
    return run_deck(folder, label)


def run_setting(code, folder, header, cells, parents, vccd, extra="", saves=(), cycles=CONVERTER_CYCLES, en_cycles=0):
    """One bridge setting from power-up to its first valid code."""
    return run_chain(folder, f"setting {code}", header, cells, parents, vccd, divider_lines(code),
                     cycles, CALIBRATIONS + 1, 1, extra, saves, en_cycles)


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------
def measured(values, key, label):
    if key not in values or not math.isfinite(values[key]):
        raise RuntimeError(f"{label}: no {key} measured")
    return values[key]


def bits(values, prefix, count, time_suffix=""):
    word = 0
    for bit in range(count):
        key = f"{prefix}{bit}{time_suffix}"
        if key not in values:
            raise RuntimeError(f"missing measure {key}")
        word |= (values[key] > values["vccd_half"]) << bit
    return word


def conversion(values, index, label):
    """Ladder register with bit 0 on trial, raw code and levels at the bit-0 decision."""
    trial = bits(values, "dac", 10, f"_r{index}")
    decision = measured(values, f"cmp_r{index}", label) > values["vccd_half"]
    register = (trial & ~1) | int(decision)
    return {
        "trial": trial,
        "raw": min(register + 1, 1023),
        "vsh": measured(values, f"vsh_r{index}", label),
        "vdac": measured(values, f"vdac_r{index}", label),
        "vref": measured(values, f"vref_r{index}", label),
        "t_sample": measured(values, f"t_sample{index}", label),
    }


def strobe(values, index, label):
    return {
        "code": bits(values, "code", 10, f"_v{index}"),
        "overflow": measured(values, f"overflow_v{index}", label) > values["vccd_half"],
        "t_valid": measured(values, f"t_valid{index}", label),
    }


def judge_chain(values, label, conversions, strobes):
    """Calibration codes, stored offset and each measured conversion of one run.

    The stored offset follows the controller's rule from the four calibration
    codes, and must agree with raw less code wherever a code is not clamped.
    """
    for key in ("t_en", "vccd_half"):
        measured(values, key, label)
    records = [conversion(values, index, label) for index in range(conversions)]
    calibration = [record["raw"] for record in records[:CALIBRATIONS]]
    offset = readout.stored_offset(calibration)
    levels = [readout.analog_position(record["trial"], record["vsh"], record["vdac"], record["vref"] / 1024)
              for record in records[:CALIBRATIONS]]
    results = []
    for index in range(strobes):
        result = records[CALIBRATIONS + index] | strobe(values, index, label)
        try:
            readout.check_offset(offset, result["raw"], result["code"])
        except readout.RecordError as error:
            raise RuntimeError(f"{label}: {error}") from error
        result["position"] = readout.analog_position(result["trial"], result["vsh"], result["vdac"], result["vref"] / 1024)
        results.append(result)
    first_valid = math.ceil((results[0]["t_valid"] - values["t_en"]) / TCLK - 0.25)
    return {
        "calibration": calibration,
        "offset": offset,
        "analog_offset": readout.analog_offset(levels),
        "conversions": results,
        "first_valid_cycles": first_valid,
        "points": int(values.get("points", 0)),
        "seconds": values["seconds"],
        "values": values,
    }


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def bench_inputs():
    """Folder, header, cells and core supply that signoff hands to a command bench."""
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/converter"))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vccd = float(os.environ["SIGNOFF_VCCD"])
    if not COSIM.exists():
        sys.exit(f"missing {COSIM}: run make cosim")
    return work, header, cells, vccd


def model_codes(work, params, blocks):
    """The model at this corner, each setting converted from enable like the transistors."""
    characterise.write_parameters(params, blocks, with_noise=False)
    codes = {}
    for code in SETTINGS:
        model_codes, values = model_run.convert(work / f"model_{code}", params, [model_run.vdiff_of_code(code)], noise=False)
        codes[code] = (int(model_codes[0]), int(values["stored_offset"]))
    return codes


def main():
    work, header, cells, vccd = bench_inputs()
    parents = work / "parents.spice"
    parents.write_text(netlist.build(PARENTS, cells))
    devices = netlist.device_count([cells.read_text(), parents.read_text()], "alars_top")
    print(f"devices = {devices}")
    if len(SETTINGS) < len(ALL_SETTINGS):
        print(f"# ALARS_SETTINGS: only the settings {' '.join(map(str, SETTINGS))} of the eight are converted")

    # The model's blocks share the pool with the settings, so ALARS_WORKERS bounds every run
    with concurrent.futures.ThreadPoolExecutor(workers(len(SETTINGS) + len(MODEL_BLOCKS))) as pool:
        futures = {code: pool.submit(run_setting, code, work / f"setting_{code}", header, cells, parents, vccd) for code in SETTINGS}
        blocks = {name: pool.submit(characterise.BLOCKS[name], work / "model_blocks" / name, header, cells) for name in MODEL_BLOCKS}
        results = {code: judge_chain(future.result(), f"setting {code}", CALIBRATIONS + 1, 1) for code, future in futures.items()}
        blocks = {name: future.result() for name, future in blocks.items()}
    model_results = model_codes(work, work / "model.params", blocks)
    model_seconds = sum(block["seconds"] for block in blocks.values())

    # Codes
    for code in SETTINGS:
        result = results[code]
        first = result["conversions"][0]
        calibration = " ".join(str(value) for value in result["calibration"])
        print(f"# setting {code}: code {first['code']}, offset {result['offset']:+d}, "
              f"overflow {int(first['overflow'])}, calibration codes {calibration}, "
              f"first valid {result['first_valid_cycles']} cycles, {result['points']} points, {result['seconds']:.0f} s of CPU")
        print(f"code_{code} = {first['code']}")
        print(f"stored_offset_{code} = {result['offset']}")

    # Analog position at the bit-0 decision, less the stored offset and less the calibration level
    positions = [results[code]["conversions"][0]["position"] for code in SETTINGS]
    analog_errors = readout.analog_errors_lsb(SETTINGS, positions, [results[code]["offset"] for code in SETTINGS])
    linearity_errors = readout.analog_errors_lsb(SETTINGS, positions, [results[code]["analog_offset"] for code in SETTINGS])
    for code, position, error, linear in zip(SETTINGS, positions, analog_errors, linearity_errors):
        first = results[code]["conversions"][0]
        print(f"# setting {code}: vsh {first['vsh'] * 1e3:.3f} mV, vdac {first['vdac'] * 1e3:.3f} mV, "
              f"trial register {first['trial']}, position {position:.3f} LSB, "
              f"calibration level {results[code]['analog_offset']:+.3f} LSB")
        print(f"analog_error_{code} = {error:.4f}")
        print(f"analog_linearity_{code} = {linear:.4f}")

    measured_codes = [results[code]["conversions"][0]["code"] for code in SETTINGS]

    # The model against the transistors, code by code, and raw code by raw code
    # (code plus stored offset), so that an error of the model's stored offset
    # cannot cancel out of the calibrated codes
    print(f"# model: blocks simulated at this corner in {model_seconds:.0f} s of CPU, no noise")
    raw_differences = []
    for code, transistor in zip(SETTINGS, measured_codes):
        model_code, model_offset = model_results[code]
        transistor_raw = transistor + results[code]["offset"]
        raw_differences.append(model_code + model_offset - transistor_raw)
        print(f"# setting {code}: model code {model_code}, model offset {model_offset:+d}, "
              f"transistor code {transistor}, transistor offset {results[code]['offset']:+d}")
        print(f"model_code_{code} = {model_code}")
        print(f"model_raw_difference_{code} = {raw_differences[-1]}")
    print(f"model_agreement_lsb = {max(abs(model_results[code][0] - transistor) for code, transistor in zip(SETTINGS, measured_codes))}")
    print(f"model_raw_agreement_lsb = {max(abs(difference) for difference in raw_differences)}")
    print(f"eight_point_error_lsb = {linearity.eight_point_error_lsb(SETTINGS, measured_codes):.4f}")
    print(f"analog_error_lsb = {float(max(abs(error) for error in analog_errors)):.4f}")
    print(f"analog_linearity_lsb = {float(max(abs(error) for error in linearity_errors)):.4f}")
    print(f"gain_error_pct = {linearity.gain_error_pct(SETTINGS, measured_codes):.4f}")
    print(f"first_valid_cycles = {max(result['first_valid_cycles'] for result in results.values())}")
    # The ramp source sinks the supply current, so its branch current is negative
    vdd = float(os.environ["SIGNOFF_VDD"])
    supply_uw = [-measured(results[code]["values"], "ivdda_conversion", f"setting {code}") * vdd * 1e6 for code in SETTINGS]
    print(f"vdda_conversion_uw = {max(supply_uw):.2f}")
    print(f"time_points = {max(result['points'] for result in results.values())}")
    print(f"run_cpu_seconds = {max(result['seconds'] for result in results.values()):.1f}")


if __name__ == "__main__":
    main()
