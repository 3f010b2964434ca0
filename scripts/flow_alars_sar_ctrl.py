#!/usr/bin/env python3
# ==============================================================================
# flow_alars_sar_ctrl.py    controller through OpenROAD-flow-scripts, and its figures
# ==============================================================================
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "alars_sar_ctrl"
WORK = ROOT / "build" / "flow"
FLOW_PATH = Path("sky130hd") / "alars_sar_ctrl" / "base"
RESULTS = WORK / "results" / FLOW_PATH
REPORTS = WORK / "reports" / FLOW_PATH
LOGS = WORK / "logs" / FLOW_PATH

CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^(\w+) = (-?\d+(?:\.\d+)?)$")
TOOL_MESSAGE = re.compile(r"\[(WARNING|ERROR) [A-Z]+-\d+\]")

# comp_clk is a generated clock on its port, so it has no output delay
EXPECTED_SETUP_WARNINGS = {
    ("output port missing set_output_delay", "comp_clk"),
    ("unconstrained endpoint", "comp_clk"),
}


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(command, log, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=WORK, env=env, stdout=out,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"{command[0]} ended with status {status}, see {log}")


def figures(log, names):
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise FlowError(f"{log} gives {match.group(1)} twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"{log} gives no {', '.join(missing)}")
    return found


# A constraint that the timer can't apply is only a warning to it, and leaves the
# port unclocked, so every warning of the session fails the run
def clean_session(log):
    heading = None
    for line in Path(log).read_text(errors="replace").splitlines():
        if TOOL_MESSAGE.search(line):
            raise FlowError(f"{log}: {line.strip()}")
        match = re.match(r"Warning: There (?:is|are) \d+ (.+?)s?\.$", line)
        if match:
            heading = match.group(1)
            continue
        if heading and line.startswith("  "):
            if (heading, line.strip()) not in EXPECTED_SETUP_WARNINGS:
                raise FlowError(f"{log}: {heading}: {line.strip()}")
            continue
        if line.startswith(("Warning", "Error")):
            raise FlowError(f"{log}: {line.strip()}")
        heading = None


def require(*paths):
    for path in paths:
        if not path.is_file():
            raise FlowError(f"missing flow output {path}")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    return home


# ------------------------------------------------------------------------------
# Flow from RTL to the final report
# ------------------------------------------------------------------------------
def orfs(home, *targets):
    return ["make", "-f", f"{home}/Makefile", f"FLOW_HOME={home}",
            f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={WORK}", "NUM_CORES=1", *targets]


def run_flow(home):
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    run(orfs(home, "finish"), WORK / "flow.log")
    require(RESULTS / "5_route.odb", RESULTS / "6_final.odb", RESULTS / "6_final.spef",
            REPORTS / "5_route_drc.rpt", REPORTS / "6_finish.rpt", LOGS / "5_2_route.json")


# ------------------------------------------------------------------------------
# Routing markers and size
# ------------------------------------------------------------------------------
def layout_figures():
    env = dict(os.environ, ALARS_FLOW_RESULTS=str(RESULTS))
    log = WORK / "layout_figures.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(DESIGN / "layout_figures.tcl")], log, env)
    found = figures(log, ["violations", "die_area_um2", "cell_count", "cell_area_um2"])

    # The router's own count must agree with the markers it left
    metrics = json.loads((LOGS / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("5_2_route.json has no detailedroute__route__drc_errors")
    if metrics["detailedroute__route__drc_errors"] != found["violations"]:
        raise FlowError(f"router counted {metrics['detailedroute__route__drc_errors']} violations, "
                        f"5_route.odb holds {found['violations']:.0f} markers")
    return found


# ------------------------------------------------------------------------------
# Slack, one corner at a time
# ------------------------------------------------------------------------------
# The Liberty files are those that the flow repaired against, read from its settings
def corner_libraries(home):
    log = WORK / "corners.log"
    run(orfs(home, *(f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS)), log)
    libraries = {}
    for line in log.read_text().splitlines():
        for corner in CORNERS:
            prefix = f"{corner.upper()}_LIB_FILES:"
            if line.startswith(prefix):
                files = line[len(prefix):].split()
                if len(files) != 1:
                    raise FlowError(f"{prefix} names {len(files)} files, expected one")
                libraries[corner] = Path(files[0])
    missing = [corner for corner in CORNERS if corner not in libraries]
    if missing:
        raise FlowError(f"the flow names no Liberty file for {', '.join(missing)}")
    require(*libraries.values())
    return libraries


def corner_slack(corner, lib):
    env = dict(os.environ, ALARS_FLOW_RESULTS=str(RESULTS), ALARS_CORNER_LIB=str(lib),
               ALARS_FLOW_SDC=str(DESIGN / "alars_sar_ctrl.sdc"))
    log = WORK / f"timing_{corner}.log"
    run(["openroad", "-no_init", "-no_splash", "-exit", str(DESIGN / "corner_slack.tcl")], log, env)
    clean_session(log)
    found = figures(log, ["setup_slack_ns", "hold_slack_ns", "electrical_violations"])

    # An empty timing graph reports an infinite slack
    for name, value in found.items():
        if abs(value) > 1e6:
            raise FlowError(f"{log}: {name} {value:g} has no path behind it")
    return found


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    try:
        home = flow_home()
        run_flow(home)
        layout = layout_figures()
        slack = {corner: corner_slack(corner, lib) for corner, lib in corner_libraries(home).items()}
    except (FlowError, OSError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"violations = {layout['violations']:.0f}")
    print(f"setup_slack_ns = {min(s['setup_slack_ns'] for s in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(s['hold_slack_ns'] for s in slack.values()):.4f}")
    for corner, values in slack.items():
        print(f"setup_slack_{corner}_ns = {values['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {values['hold_slack_ns']:.4f}")
    print(f"electrical_violations = {max(s['electrical_violations'] for s in slack.values()):.0f}")
    print(f"die_area_um2 = {layout['die_area_um2']:.1f}")
    print(f"cell_area_um2 = {layout['cell_area_um2']:.1f}")
    print(f"cell_count = {layout['cell_count']:.0f}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
