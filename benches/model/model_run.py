# ==============================================================================
# model_run.py    inputs through the real-number model in Icarus
# ==============================================================================
import os
import pathlib
import re
import subprocess

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RUNNER = ROOT / "build/model/alars_model_run.vvp"

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE | re.MULTILINE)
LSB = 1.2 / 1024
GAIN = 8
MID_SCALE = 512


class ModelError(RuntimeError):
    pass


def vdiff_of_code(code):
    """Bridge difference that puts an ideal chain at the centre of a code."""
    return (np.asarray(code, dtype=float) - MID_SCALE) * LSB / GAIN


def convert(folder, params, inputs, seed=1, noise=True, ideal_front=False):
    """Converts one vdiff for each conversion after the calibration at enable.

    Returns the codes in input order and the runner's printed figures
    (stored_offset, cal_overflow, first_valid_cycles, conversions, seconds).
    """
    if not RUNNER.exists():
        raise ModelError(f"missing {RUNNER}: run make model-sim")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs = np.asarray(inputs, dtype=float)
    np.savetxt(folder / "input.txt", inputs, fmt="%.12e")
    codes_path = folder / "codes.txt"
    codes_path.unlink(missing_ok=True)
    command = ["vvp", "-N", str(RUNNER), f"+params={pathlib.Path(params).resolve()}",
               f"+input={(folder / 'input.txt').resolve()}", f"+codes={codes_path.resolve()}",
               f"+seed={seed}", f"+noise={int(noise)}"]
    if ideal_front:
        command.append("+ideal_front=1")
    with open(folder / "model.log", "w") as log_file:
        process = subprocess.Popen(command, cwd=folder, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    log = (folder / "model.log").read_text()
    if os.waitstatus_to_exitcode(status) != 0:
        raise ModelError(f"model run failed, see {folder / 'model.log'}")
    values = {name.lower(): float(number) for name, number in MEASURE.findall(log)}
    for name in ("stored_offset", "cal_overflow", "first_valid_cycles", "conversions"):
        if name not in values:
            raise ModelError(f"model run printed no {name}, see {folder / 'model.log'}")
    values["seconds"] = usage.ru_utime + usage.ru_stime
    return read_codes(codes_path, len(inputs)), values


def read_codes(path, count):
    """The runner's 'INDEX CODE' lines, checked for order and range."""
    if not path.exists():
        raise ModelError(f"{path} was not written")
    rows = [line.split() for line in path.read_text().splitlines()]
    if len(rows) != count or any(len(row) != 2 for row in rows):
        raise ModelError(f"{path}: expected {count} lines of INDEX CODE")
    try:
        table = np.array([[int(field) for field in row] for row in rows])
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from error
    if not np.array_equal(table[:, 0], np.arange(count)) or np.any((table[:, 1] < 0) | (table[:, 1] > 1023)):
        raise ModelError(f"{path}: indices out of order or codes outside 0 to 1023")
    return table[:, 1]
