# ==============================================================================
# spice_run.py    one ngspice run of a bench, and how many side by side
# ==============================================================================
import os
import re
import subprocess

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.IGNORECASE | re.MULTILINE)


# signoff starts a command bench at its three corners together
CORNERS_AT_ONCE = 3


def workers(runs):
    """Runs side by side at one corner: ALARS_WORKERS where set, else a third of the cores."""
    share = max(1, len(os.sched_getaffinity(0)) // CORNERS_AT_ONCE)
    return max(1, min(runs, int(os.environ.get("ALARS_WORKERS", share))))


def run_deck(folder, label):
    """Runs folder/run.sp in ngspice and returns its printed figures.

    The CPU time of the ngspice process alone goes in as 'seconds', since runs
    share the cores with others. No clock limit is set here: the run ends when
    its transient ends, and the bench's own time-out belongs to signoff.
    """
    with open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log_file,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
        _, status, usage = os.wait4(process.pid, 0)
    log = (folder / "run.log").read_text()
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"{label}: ngspice failed, see {folder / 'run.log'}")
    values = {name.lower(): float(number) for name, number in MEASURE.findall(log)}
    values["seconds"] = usage.ru_utime + usage.ru_stime
    return values
