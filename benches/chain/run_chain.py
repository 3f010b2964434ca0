#!/usr/bin/env python3
# ==============================================================================
# run_chain.py    one calibration and three conversions per mismatch sample
# ==============================================================================
"""Chain mismatch bench: the whole chain with the sample's mismatch draw.

Reset is released with en low, so the analog sits in power-down before en rises.
Each run then wakes, calibrates once and converts 192, 512 and 832 in turn, and
the standby currents are read in the last cycles before en. signoff runs the
command once for each sample and corner, and its header carries the sample's seed.
"""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches/converter"))

import linearity  # noqa: E402
import netlist  # noqa: E402
import readout  # noqa: E402
import run_converter  # noqa: E402

SETTINGS = [192, 512, 832]
TCLK = run_converter.TCLK

# en rises EN_CYCLES after the release of reset. In power-down the slowest node
# that holds a level is the subtractor output, left to its feedback resistors
# and the hold capacitor (about 4 us), and the supplies end their ramp 5 us
# before the release, so 8 cycles (33 us) settle it. The buffer output vsh
# floats on leakage with both its devices off and still drifts then; the bench
# prints each node's drift over the last cycle before en.
EN_CYCLES = 8
STANDBY_CYCLES = 2

# Clock edges fall at (n + 1/2) periods, the release at 3.6 and the first valid
# code 75 edges after en, at 78.5 + EN_CYCLES, so the holds of the three measured
# conversions open at 68.5, 80.5 and 92.5 periods past EN_CYCLES. The bridge steps
# a cycle after a hold opens, which leaves the subtractor nine cycles and the
# track two to settle before the next hold.
STEP_PERIODS = [69.5 + EN_CYCLES, 81.5 + EN_CYCLES]
STEP_EDGE = 200e-9
SETTLE_CYCLES = 8

# en to the end of the run: the third valid code comes at 99
CHAIN_CYCLES = 100
DRIFT_NODES = {"vamp": "xtop.vamp", "hold": "xtop.xsh.hold", "vsh": "xtop.vsh", "vdac": "xtop.vdac"}


# ------------------------------------------------------------------------------
# Bridge
# ------------------------------------------------------------------------------
def stepped_bridge_lines(settings):
    """Sense half as its Thevenin source, v(vref)*(0.5 + d) behind 500 ohm, d stepped."""
    deltas = [(code - 512) / 8192 for code in settings]
    points = [(0.0, deltas[0])]
    for period, delta in zip(STEP_PERIODS, deltas[1:]):
        points += [(period * TCLK, points[-1][1]), (period * TCLK + STEP_EDGE, delta)]
    pwl = " ".join(f"{time:.6e} {value:.10g}" for time, value in points)
    return "\n".join([
        f"vstep    step   0 pwl({pwl})",
        "bsense   sense  0 v = v(vref) * (0.5 + v(step))",
        "rth_p    sense  inp {rsrc}",
    ])


def check_steps(conversions, label):
    """Each step falls after the previous hold opened and well before the next one."""
    for index, period in enumerate(STEP_PERIODS):
        step, previous, following = period * TCLK, conversions[index]["t_sample"], conversions[index + 1]["t_sample"]
        if not previous < step or step + STEP_EDGE > following - SETTLE_CYCLES * TCLK:
            raise RuntimeError(f"{label}: bridge step at {step * 1e6:.2f} us does not fall between the hold at "
                               f"{previous * 1e6:.2f} us and {SETTLE_CYCLES} cycles before the hold at {following * 1e6:.2f} us")


# ------------------------------------------------------------------------------
# Standby
# ------------------------------------------------------------------------------
def standby_lines():
    """Supply and reference currents over the last cycles before en, and node drift.

    vref's current is the source's less what the bench bridge's inn arm takes.
    Each drift is the change of a node over the last cycle before en.
    """
    rtop_n = 2 * run_converter.PARAMS["rsrc"]
    lines = [
        f"let t_from = t_en - {STANDBY_CYCLES * TCLK:.6e}",
        "let t_to = t_en - 100n",
        "meas tran standby_i_vdda avg i(vdda) from=$&t_from to=$&t_to",
        "meas tran standby_i_vccd avg i(vccd) from=$&t_from to=$&t_to",
        f"let i_vref_macro = -i(vref) - (v(vref) - v(inn)) / {rtop_n:.6f}",
        "meas tran standby_i_vref avg i_vref_macro from=$&t_from to=$&t_to",
        f"let t_early = t_to - {TCLK:.6e}",
    ]
    for name, node in DRIFT_NODES.items():
        lines.append(f"meas tran drift_{name}_a find v({node}) at=$&t_early")
        lines.append(f"meas tran drift_{name}_b find v({node}) at=$&t_to")
    return "\n".join(lines)


def standby(values, label):
    """Standby currents in uA and each node's drift in LSB."""
    # supply sources sink their current, so their branch currents read negative
    currents = {name: -run_converter.measured(values, f"standby_i_{name}", label) * 1e6 for name in ("vdda", "vccd")}
    currents["vref"] = run_converter.measured(values, "standby_i_vref", label) * 1e6
    lsb = run_converter.PARAMS["vref_nom"] / 1024
    drift = {name: abs(run_converter.measured(values, f"drift_{name}_b", label)
                       - run_converter.measured(values, f"drift_{name}_a", label)) / lsb
             for name in DRIFT_NODES}
    return currents, drift


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def main():
    work, header, cells, vccd = run_converter.bench_inputs()
    parents = work / "parents.spice"
    parents.write_text(netlist.build(run_converter.PARENTS, cells))
    label = "chain run"

    calibrations = run_converter.CALIBRATIONS
    values = run_converter.run_chain(work / "chain", label, header, cells, parents, vccd,
                                     stepped_bridge_lines(SETTINGS), CHAIN_CYCLES,
                                     calibrations + len(SETTINGS), len(SETTINGS),
                                     standby_lines(), ["vref#branch", "inn", "xtop.vamp", "xtop.xsh.hold"], EN_CYCLES)
    result = run_converter.judge_chain(values, label, calibrations + len(SETTINGS), len(SETTINGS))
    conversions = result["conversions"]
    check_steps(conversions, label)

    # Codes against the fitted line
    codes = [conversion["code"] for conversion in conversions]
    errors = linearity.errors_lsb(SETTINGS, codes)
    positions = [conversion["position"] for conversion in conversions]
    analog_errors = readout.analog_errors_lsb(SETTINGS, positions, [result["offset"]] * len(SETTINGS))
    linearity_errors = readout.analog_errors_lsb(SETTINGS, positions, [result["analog_offset"]] * len(SETTINGS))

    calibration = " ".join(str(code) for code in result["calibration"])
    print(f"# calibration codes {calibration}, stored offset {result['offset']:+d}, "
          f"calibration level {result['analog_offset']:+.3f} LSB, first valid {result['first_valid_cycles']} cycles, {result['points']} points, {result['seconds']:.0f} s of CPU")
    for code, conversion, error, analog_error, linear in zip(SETTINGS, conversions, errors, analog_errors, linearity_errors):
        print(f"# setting {code}: code {conversion['code']}, vsh {conversion['vsh'] * 1e3:.3f} mV, "
              f"vdac {conversion['vdac'] * 1e3:.3f} mV, trial register {conversion['trial']}, "
              f"position {conversion['position']:.3f} LSB")
        print(f"code_{code} = {conversion['code']}")
        print(f"cal_error_{code} = {error:.4f}")
        print(f"analog_error_{code} = {analog_error:.4f}")
        print(f"analog_linearity_{code} = {linear:.4f}")
    for index, code in enumerate(result["calibration"]):
        print(f"calibration_code{index} = {code}")
    print(f"stored_offset = {result['offset']}")
    print(f"cal_error_lsb = {linearity.worst_error_lsb(SETTINGS, codes):.4f}")
    print(f"analog_error_lsb = {float(max(abs(error) for error in analog_errors)):.4f}")
    print(f"analog_linearity_lsb = {float(max(abs(error) for error in linearity_errors)):.4f}")
    print(f"first_valid_cycles = {result['first_valid_cycles']}")

    # Power-down before en
    currents, drift = standby(values, label)
    print(f"# standby over the {STANDBY_CYCLES} cycles before en, controller in d_cosim and not counted")
    print(f"standby_vdda_ua = {currents['vdda']:.5g}")
    print(f"standby_vccd_ua = {currents['vccd']:.5g}")
    print(f"standby_ua = {currents['vdda'] + currents['vccd']:.5g}")
    print(f"standby_vref_ua = {currents['vref']:.5g}")
    for name, value in drift.items():
        print(f"standby_drift_{name}_lsb = {value:.4f}")
    print(f"time_points = {result['points']}")
    print(f"run_cpu_seconds = {result['seconds']:.1f}")


if __name__ == "__main__":
    main()
