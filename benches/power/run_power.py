#!/usr/bin/env python3
# ==============================================================================
# run_power.py    supply power of the chain and the controller
# ==============================================================================
"""Power bench in two parts.

The whole chain runs with the controller in d_cosim, and its supply currents are
averaged over one conversion after the first valid code. The synthesised
controller then runs alone as sky130_fd_sc_hd cells on transistors over one
conversion, since the chain with the controller on transistors takes too long.
Bridge and reference currents are left out, as the power row states.
"""

import concurrent.futures
import math
import os
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches/converter"))

import netlist  # noqa: E402
import run_converter  # noqa: E402

CONTROLLER = ROOT / "build/synth/alars_sar_ctrl.spice"
SETTING = 558
FAST_CYCLES = 24
CONVERT_CYCLES = 14

# The chain runs 15 cycles past its first valid code at 73, so that one whole
# conversion of 12 cycles is averaged with room for a slow corner.
CHAIN_CYCLES = 88
CONVERSION_CYCLES = 12


class WindowError(RuntimeError):
    """An averaging window that the transient does not cover."""


def power_window(t_valid, tclk, t_last):
    """One conversion from the first valid code, inside the transient."""
    for name, value in (("first valid time", t_valid), ("clock period", tclk), ("end of the transient", t_last)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise WindowError(f"{name} {value!r} unusable")
    start, end = t_valid, t_valid + CONVERSION_CYCLES * tclk
    if end > t_last:
        raise WindowError(f"power window {start * 1e6:.1f} to {end * 1e6:.1f} us passes the end of the "
                          f"transient at {t_last * 1e6:.1f} us")
    return start, end


def chain_power(work, header, cells, vdd, vccd):
    parents = work / "parents.spice"
    parents.write_text(netlist.build(run_converter.PARENTS, cells))
    tclk = run_converter.TCLK
    delta = (SETTING - 512) / 8192
    rtop_p = run_converter.PARAMS["rsrc"] / (0.5 + delta)
    rtop_n = 2 * run_converter.PARAMS["rsrc"]

    # Reference load: the source's current less what the bridge's two top arms take
    extra = "\n".join([
        f"let t_end = t_valid0 + {CONVERSION_CYCLES * tclk:.6e}",
        "meas tran chain_i_vdda avg i(vdda) from=t_valid0 to=$&t_end",
        "meas tran chain_i_vccd avg i(vccd) from=t_valid0 to=$&t_end",
        f"let p_vref = v(vref) * (-i(vref) - (v(vref) - v(inp)) / {rtop_p:.6f} - (v(vref) - v(inn)) / {rtop_n:.6f})",
        "meas tran chain_p_vref avg p_vref from=t_valid0 to=$&t_end",
    ])
    values = run_converter.run_setting(SETTING, work / "chain", header, cells, parents, vccd, extra,
                                       saves=["vref#branch", "inp", "inn"], cycles=CHAIN_CYCLES)
    for key in ("t_valid0", "t_last", "chain_i_vdda", "chain_i_vccd", "chain_p_vref"):
        if key not in values:
            raise RuntimeError(f"chain run gave no {key}, see {work / 'chain/run.log'}")
    values["window"] = power_window(values["t_valid0"], tclk, values["t_last"])

    # source currents flow out of the positive node, so they read negative
    return -values["chain_i_vdda"] * vdd, -values["chain_i_vccd"] * vccd, values["chain_p_vref"], values


def clock_pwl(vccd, fast_cycles, fast_period, slow_cycles, slow_period, edge):
    """Fast cycles that walk the controller through start-up and calibration, then slow ones."""
    points, time = [(0.0, 0.0)], 0.0
    for period in [fast_period] * fast_cycles + [slow_period] * slow_cycles:
        points += [(time + period / 2, 0.0), (time + period / 2 + edge, vccd),
                   (time + period - edge, vccd), (time + period, 0.0)]
        time += period
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points), time


def controller_power(work, header, vccd):
    folder = work / "controller"
    folder.mkdir(parents=True, exist_ok=True)
    body = CONTROLLER.read_text()
    (folder / "cells.spice").write_text(netlist.kit_cells(netlist.used_kit_cells(body)) + body)
    ports = re.search(r"^\.subckt\s+alars_sar_ctrl\s+(.*?)(?=^[^+])", body, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    names = ports.group(1).replace("+", " ").split()
    outputs = [name for name in names if name not in ("clk", "rst_n", "en", "cmp", "vccd", "vss")]

    # Start-up count and calibration run on a fast clock so that the last
    # CONVERT_CYCLES cycles at 240 kHz fall in free-running conversions.
    tclk = run_converter.TCLK
    edge = 5e-9
    fast_period = 200e-9
    clock, t_stop = clock_pwl(vccd, FAST_CYCLES, fast_period, CONVERT_CYCLES, tclk, edge)
    t_slow = FAST_CYCLES * fast_period
    t_release = 1.5 * fast_period
    deck = "\n".join([
        "ALARS controller alone on kit cells",
        f".include {header}",
        ".include cells.spice",
        "* supply ramp with uic, so that no operating point of the flip-flops is solved",
        f"vccd vccd 0 pwl(0 0 {fast_period:.3e} {vccd})",
        "vss  vss  0 0",
        f"vclk clk_src 0 pwl({clock})",
        "rclk clk_src clk 50",
        f"vrst rst_src 0 pwl(0 0 {t_release:.4e} 0 {t_release + edge:.4e} {vccd})",
        "rrst rst_src rst_n 50",
        f"ven  en_src 0 pwl(0 0 {t_release:.4e} 0 {t_release + edge:.4e} {vccd})",
        "ren  en_src en 50",
        "* decisions that change every other bit cycle",
        f"vcmp cmp_src 0 pulse(0 {vccd} {t_slow + tclk / 4:.4e} {edge} {edge} {2 * tclk:.4e} {4 * tclk:.4e})",
        "rcmp cmp_src cmp 50",
        f"xctrl {' '.join(names)} alars_sar_ctrl",
        *(f"cload_{name} {name} 0 5f" for name in outputs),
        ".options method=gear reltol=1e-3",
        f".tran 10n {t_stop:.6e} 0 {tclk / 20:.4e} uic",
        ".control",
        "set num_threads=1",
        "save vccd#branch",
        "run",
        f"meas tran controller_i_vccd avg i(vccd) from={t_slow + 2 * tclk:.6e} to={t_stop:.6e}",
        "let points = length(time)",
        'echo "points = $&points"',
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "run.sp").write_text(deck)
    values = run_converter.run_deck(folder, "controller run")
    if "controller_i_vccd" not in values:
        raise RuntimeError(f"controller run gave no controller_i_vccd, see {folder / 'run.log'}")
    devices = netlist.device_count([(folder / "cells.spice").read_text()], "alars_sar_ctrl")
    return -values["controller_i_vccd"] * vccd, devices, int(values.get("points", 0))


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/power"))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vccd = float(os.environ["SIGNOFF_VCCD"])
    if not CONTROLLER.exists():
        sys.exit(f"missing {CONTROLLER}: run make synth")

    # the two parts share nothing, so they run side by side
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        chain_part = pool.submit(chain_power, work, header, cells, vdd, vccd)
        controller_part = pool.submit(controller_power, work, header, vccd)
        try:
            analog_uw, drivers_uw, vref_uw, chain = chain_part.result()
        except WindowError as error:
            sys.exit(f"power: {error}")
        controller_uw, devices, points = controller_part.result()
    analog_uw, drivers_uw, vref_uw, controller_uw = (value * 1e6 for value in (analog_uw, drivers_uw, vref_uw, controller_uw))

    start, end = chain["window"]
    print(f"# chain averaged from {start * 1e6:.2f} to {end * 1e6:.2f} us, transient ends at {chain['t_last'] * 1e6:.2f} us")
    print("# reference load (ladder and subtractor divider), not part of total_uw")
    print(f"vref_uw = {vref_uw:.2f}")
    print(f"chain_points = {int(chain.get('points', 0))}")
    print(f"controller_devices = {devices}")
    print(f"controller_points = {points}")
    print(f"vdda_uw = {analog_uw:.2f}")
    print(f"vccd_chain_uw = {drivers_uw:.2f}")
    print(f"controller_uw = {controller_uw:.2f}")
    print(f"total_uw = {analog_uw + drivers_uw + controller_uw:.2f}")


if __name__ == "__main__":
    main()
