#!/usr/bin/env python3
# ==============================================================================
# run_power.py    supply power of the chain and the controller
# ==============================================================================
"""Power bench in two parts.

The whole chain runs with the controller in d_cosim from power-down: reset is
released with en low, and en rises as in the chain mismatch bench. Its supply
currents are averaged in power-down before en and over one conversion after the
first valid code, and integrated from en to that code for the energy of one
reading. The synthesised controller then runs alone as sky130_fd_sc_hd cells on
transistors over one conversion, since the chain with the controller on
transistors takes too long, and then with en low and its clock stopped for its
leakage. Bridge and reference currents are left out, as the power row states.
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
sys.path.insert(0, str(ROOT / "benches/chain"))

import netlist  # noqa: E402
import run_chain  # noqa: E402
import run_converter  # noqa: E402

CONTROLLER = ROOT / "build/synth/alars_sar_ctrl.spice"
SETTING = 558
FAST_CYCLES = 24
CONVERT_CYCLES = 14
IDLE_CYCLES = 4
CLOCK_STOP = 20e-6

# The chain runs 15 cycles past its first valid code at 75 after en, so that one
# whole conversion of 12 cycles is averaged with room for a slow corner.
CHAIN_CYCLES = 90
CONVERSION_CYCLES = 12
READING_RATES = [1, 10]
CONTROLLER_CORNERS = {"tt"}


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
        f"let t_standby = t_en - {run_chain.STANDBY_CYCLES * tclk:.6e}",
        "let t_wake = t_en - 100n",
        "meas tran standby_i_vdda avg i(vdda) from=$&t_standby to=$&t_wake",
        "meas tran standby_i_vccd avg i(vccd) from=$&t_standby to=$&t_wake",
        "meas tran standby_p_vref avg p_vref from=$&t_standby to=$&t_wake",
        "meas tran reading_q_vdda integ i(vdda) from=t_en to=t_valid0",
        "meas tran reading_q_vccd integ i(vccd) from=t_en to=t_valid0",
    ])
    values = run_converter.run_setting(SETTING, work / "chain", header, cells, parents, vccd, extra,
                                       saves=["vref#branch", "inp", "inn"], cycles=CHAIN_CYCLES,
                                       en_cycles=run_chain.EN_CYCLES)
    for key in ("t_en", "t_valid0", "t_last", "chain_i_vdda", "chain_i_vccd", "chain_p_vref",
                "standby_i_vdda", "standby_i_vccd", "standby_p_vref", "reading_q_vdda", "reading_q_vccd"):
        if key not in values:
            raise RuntimeError(f"chain run gave no {key}, see {work / 'chain/run.log'}")
    values["window"] = power_window(values["t_valid0"], tclk, values["t_last"])

    # source currents flow out of the positive node, so they read negative
    return -values["chain_i_vdda"] * vdd, -values["chain_i_vccd"] * vccd, values["chain_p_vref"], values


def clock_pwl(vccd, fast_cycles, fast_period, slow_cycles, slow_period, edge, stop=0.0):
    """Fast cycles that walk the controller through start-up and calibration, then
    slow ones, then the clock held low for stop seconds."""
    points, time = [(0.0, 0.0)], 0.0
    for period in [fast_period] * fast_cycles + [slow_period] * slow_cycles:
        points += [(time + period / 2, 0.0), (time + period / 2 + edge, vccd),
                   (time + period - edge, vccd), (time + period, 0.0)]
        time += period
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points), time, time + stop


def level_pwl(vccd, changes, edge):
    """A level that starts low and toggles at each time in changes."""
    points, level = [(0.0, 0.0)], 0.0
    for time in changes:
        points += [(time, level), (time + edge, vccd - level)]
        level = vccd - level
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def controller_power(work, header, vccd):
    folder = work / "controller"
    folder.mkdir(parents=True, exist_ok=True)
    body = CONTROLLER.read_text()
    (folder / "cells.spice").write_text(netlist.kit_cells(netlist.used_kit_cells(body)) + body)
    ports = re.search(r"^\.subckt\s+alars_sar_ctrl\s+(.*?)(?=^[^+])", body, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    names = ports.group(1).replace("+", " ").split()
    outputs = [name for name in names if name not in ("clk", "rst_n", "en", "cmp", "vccd", "vss")]

    # Start-up count and calibration run on a fast clock so that CONVERT_CYCLES
    # cycles at 240 kHz fall in free-running conversions. en then falls, and after
    # IDLE_CYCLES the clock stops, so that the last part is leakage alone.
    tclk = run_converter.TCLK
    edge = 5e-9
    fast_period = 200e-9
    clock, t_clock, t_stop = clock_pwl(vccd, FAST_CYCLES, fast_period, CONVERT_CYCLES + IDLE_CYCLES, tclk, edge,
                                       CLOCK_STOP)
    t_slow = FAST_CYCLES * fast_period
    t_release = 1.5 * fast_period
    t_convert = t_slow + CONVERT_CYCLES * tclk
    t_en_low = t_convert + tclk / 4
    decisions = [t_slow + tclk / 4 + 2 * k * tclk for k in range(CONVERT_CYCLES // 2 + 1)]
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
        f"ven  en_src 0 pwl({level_pwl(vccd, [t_release, t_en_low], edge)})",
        "ren  en_src en 50",
        "* decisions that change every other bit cycle, then rest low",
        f"vcmp cmp_src 0 pwl({level_pwl(vccd, decisions, edge)})",
        "rcmp cmp_src cmp 50",
        f"xctrl {' '.join(names)} alars_sar_ctrl",
        *(f"cload_{name} {name} 0 5f" for name in outputs),
        ".options method=gear reltol=1e-3",
        f".tran 10n {t_stop:.6e} 0 {tclk / 20:.4e} uic",
        ".control",
        "set num_threads=1",
        "save vccd#branch",
        "run",
        f"meas tran controller_i_vccd avg i(vccd) from={t_slow + 2 * tclk:.6e} to={t_convert:.6e}",
        f"meas tran leakage_i_vccd avg i(vccd) from={t_clock + CLOCK_STOP / 2:.6e} to={t_stop:.6e}",
        "let points = length(time)",
        'echo "points = $&points"',
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "run.sp").write_text(deck)
    values = run_converter.run_deck(folder, "controller run")
    for key in ("controller_i_vccd", "leakage_i_vccd"):
        if key not in values:
            raise RuntimeError(f"controller run gave no {key}, see {folder / 'run.log'}")
    devices = netlist.device_count([(folder / "cells.spice").read_text()], "alars_sar_ctrl")
    return -values["controller_i_vccd"] * vccd, -values["leakage_i_vccd"] * vccd, devices, int(values.get("points", 0))


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/power"))
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vccd = float(os.environ["SIGNOFF_VCCD"])
    if not CONTROLLER.exists():
        sys.exit(f"missing {CONTROLLER}: run make synth")

    # The two parts share nothing, so they run side by side. The controller on
    # kit cells costs about 6 minutes of CPU a run in netlist expansion, so it is
    # simulated at the corner of the power row alone.
    with_controller = os.environ.get("SIGNOFF_CORNER", "tt") in CONTROLLER_CORNERS
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        chain_part = pool.submit(chain_power, work, header, cells, vdd, vccd)
        if with_controller:
            controller_part = pool.submit(controller_power, work, header, vccd)
        try:
            analog_uw, drivers_uw, vref_uw, chain = chain_part.result()
        except WindowError as error:
            sys.exit(f"power: {error}")
        if with_controller:
            controller_uw, leakage_uw, devices, points = controller_part.result()
    analog_uw, drivers_uw, vref_uw = (value * 1e6 for value in (analog_uw, drivers_uw, vref_uw))

    # Power-down and one reading from it; source currents read negative
    standby_uw = -(chain["standby_i_vdda"] * vdd + chain["standby_i_vccd"] * vccd) * 1e6
    standby_vref_uw = chain["standby_p_vref"] * 1e6
    reading_s = chain["t_valid0"] - chain["t_en"]
    chain_nj = -(chain["reading_q_vdda"] * vdd + chain["reading_q_vccd"] * vccd) * 1e9

    start, end = chain["window"]
    print(f"# chain averaged from {start * 1e6:.2f} to {end * 1e6:.2f} us, transient ends at {chain['t_last'] * 1e6:.2f} us")
    print("# reference load (ladder and subtractor divider), not part of total_uw")
    print(f"vref_uw = {vref_uw:.2f}")
    print(f"chain_points = {int(chain.get('points', 0))}")
    print(f"vdda_uw = {analog_uw:.2f}")
    print(f"vccd_chain_uw = {drivers_uw:.2f}")
    print("# both supplies less the controller, whose kit cells are simulated at tt alone")
    print(f"chain_uw = {analog_uw + drivers_uw:.2f}")
    print(f"# power-down over the {run_chain.STANDBY_CYCLES} cycles before en")
    print(f"standby_uw = {standby_uw:.4f}")
    print(f"standby_vref_uw = {standby_vref_uw:.4f}")
    print(f"reading_chain_nj = {chain_nj:.2f}")
    if not with_controller:
        return

    controller_uw, leakage_uw = controller_uw * 1e6, leakage_uw * 1e6
    controller_nj = controller_uw * reading_s * 1e3
    print(f"controller_devices = {devices}")
    print(f"controller_points = {points}")
    print(f"controller_uw = {controller_uw:.2f}")
    print(f"total_uw = {analog_uw + drivers_uw + controller_uw:.2f}")
    print("# controller with its clock stopped")
    print(f"controller_leakage_uw = {leakage_uw:.4f}")
    print(f"# one reading, en to the first valid code in {reading_s * 1e6:.1f} us; the controller's share is "
          f"its conversion power over that time")
    print(f"reading_controller_nj = {controller_nj:.2f}")
    print(f"reading_nj = {chain_nj + controller_nj:.2f}")
    for rate in READING_RATES:
        average_uw = (chain_nj + controller_nj) * 1e-3 * rate + standby_uw + leakage_uw
        print(f"average_{rate}_per_s_uw = {average_uw:.4f}")


if __name__ == "__main__":
    main()
