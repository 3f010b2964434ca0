# ==============================================================================
# characterise.py    block parameters of the model from transistor runs
# ==============================================================================
"""Runs the block benches at the corner that signoff hands over and writes the
model's parameter file.

Every run includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the blocks are
those of the corner being judged, drawn cells extracted. Nothing is cached:
each bench that needs the model simulates its blocks again.
"""

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "benches/converter"))

import netlist  # noqa: E402
import spice_run  # noqa: E402

LSB = 1.2 / 1024
REGISTERS = 1024

# Comparator thresholds of comparator_offset, at its three common levels
COMPARATOR_LEVELS = {"offset_lo_lsb": 0.225, "offset_lsb": 0.6, "offset_hi_lsb": 0.975}

# Noise shares of the noise bench, in the order of the parameter file
NOISE_SHARES = {
    "noise_sub": "sub_held_lsb",
    "noise_ktc": "hold_ktc_lsb",
    "noise_buffer": "buffer_lsb",
    "noise_ladder": "ladder_lsb",
    "noise_comparator": "comparator_lsb",
}

# sh_track: vamp levels of its six conversions, and its hold span of sh_droop
TRACK_LEVELS = [0.6, 0.15, 1.125, 0.3, 0.9, 0.15]
DROOP_SECONDS = 9.5 / 240e3 - 1.01e-6


class CharacterisationError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def bench_deck(deck, header, cells):
    """A bench deck as signoff runs it: title, corner header, cells, then the
    deck with its leaf-cell includes dropped and the rest inlined."""
    leaf_names = netlist.subckt_names(pathlib.Path(cells).read_text())
    title, *body = pathlib.Path(deck).read_text().replace("$ROOT", str(ROOT)).splitlines()
    lines = [title, f".include {header}", f".include {cells}"]
    for line in body:
        match = netlist.INCLUDE.match(line)
        lines.append(netlist.inline(pathlib.Path(match.group(1)), leaf_names) if match else line)
    return "\n".join(lines) + "\n"


def run(deck, folder, header, cells):
    """Runs one bench deck in its own folder; returns its printed figures and log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(bench_deck(deck, header, cells))
    try:
        values = spice_run.run_deck(folder, deck.name)
    except RuntimeError as error:
        raise CharacterisationError(str(error)) from error
    return values, (folder / "run.log").read_text()


def figure(values, name, deck):
    if name not in values or not np.isfinite(values[name]):
        raise CharacterisationError(f"{deck}: {name} not printed")
    return values[name]


def columns(path, count):
    """Columns of a wrdata file written with wr_singlescale."""
    if not path.exists():
        raise CharacterisationError(f"{path} was not written")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != count or not np.all(np.isfinite(table)):
        raise CharacterisationError(f"{path}: expected {count} finite columns, found {table.shape[1]}")
    return table.T


def printed_vector(log, name, length):
    """Values of one vector from an ngspice print table (Index name ...)."""
    values = {}
    header = None
    for line in log.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0] == "Index":
            header = [field.lower() for field in fields]
            continue
        if header and name in header and len(fields) == len(header) and fields[0].isdigit():
            values[int(fields[0])] = float(fields[header.index(name)])
    if sorted(values) != list(range(length)):
        raise CharacterisationError(f"vector {name} not printed with {length} values")
    return np.array([values[index] for index in range(length)])


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------
def front(folder, header, cells):
    deck = HERE / "front_curve.sp"
    values, _ = run(deck, folder, header, cells)
    vdiff, vamp, vsh = columns(folder / "front_curve.txt", 4)[1:]
    if len(vdiff) != int(figure(values, "curve_points", deck.name)) or np.any(np.diff(vdiff) <= 0):
        raise CharacterisationError("front_curve: the sweep is not complete and ascending")
    return {"sub": (vdiff, vamp), "buf": (vamp, vsh), "sub_cal": figure(values, "sub_cal_v", deck.name),
            "seconds": values["seconds"]}


def ladder(folder, header, cells):
    deck = HERE / "ladder_levels.sp"
    values, _ = run(deck, folder, header, cells)
    registers, vdac = columns(folder / "ladder_levels.txt", 3)[:2]
    if len(vdac) != REGISTERS or not np.allclose(registers, np.arange(REGISTERS)):
        raise CharacterisationError("ladder_levels: not one level for each of the 1024 registers")
    return {"ladder": vdac, "seconds": values["seconds"]}


def hold(folder, header, cells):
    """Track error and pedestal at the six levels of sh_track."""
    deck = ROOT / "benches/sh_track.sp"
    values, log = run(deck, folder, header, cells)
    count = len(TRACK_LEVELS)
    return {"track_error": printed_vector(log, "errs", count), "pedestal": printed_vector(log, "peds", count),
            "seconds": values["seconds"]}


def droop(folder, header, cells):
    deck = ROOT / "benches/sh_droop.sp"
    values, _ = run(deck, folder, header, cells)
    low = figure(values, "droop_low_lsb", deck.name)
    high = figure(values, "droop_high_lsb", deck.name)
    return {"droop": (low + high) / 2 * LSB / DROOP_SECONDS, "seconds": values["seconds"]}


def comparator(folder, header, cells):
    deck = ROOT / "benches/comparator_offset.sp"
    values, _ = run(deck, folder, header, cells)
    levels = sorted((level, figure(values, name, deck.name) * LSB) for name, level in COMPARATOR_LEVELS.items())
    return {"cmp": levels, "seconds": values["seconds"]}


def noise(folder, header, cells):
    deck = ROOT / "benches/noise.sp"
    values, _ = run(deck, folder, header, cells)
    shares = {key: figure(values, name, deck.name) * LSB for key, name in NOISE_SHARES.items()}
    if not all(value > 0 for value in shares.values()) or "total_lsb" not in values:
        raise CharacterisationError("noise: a share is missing, zero or negative")
    return shares | {"seconds": values["seconds"]}


BLOCKS = {"front": front, "ladder": ladder, "hold": hold, "droop": droop, "comparator": comparator, "noise": noise}


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
def hold_table(front_result, hold_result):
    """Residual track error beyond the DC buffer curve, and the pedestal, by level.

    sh_track's error is vsh at the end of track less vamp at its start, so the
    buffer's DC error at that level is taken out here, where the model adds it
    from the buffer curve. Levels met twice are averaged.
    """
    vamp, vsh = front_result["buf"]
    rows = {}
    for level, error, pedestal in zip(TRACK_LEVELS, hold_result["track_error"], hold_result["pedestal"]):
        residual = error - (np.interp(level, vamp, vsh) - level)
        rows.setdefault(level, []).append((residual, pedestal))
    return [(level, *np.mean(rows[level], axis=0)) for level in sorted(rows)]


def write_parameters(path, results, with_noise):
    lines = [f"lsb {LSB:.9e}"]
    lines += [f"sub {x:.9e} {y:.9e}" for x, y in zip(*results["front"]["sub"])]
    lines.append(f"sub_cal {results['front']['sub_cal']:.9e}")
    vamp, vsh = results["front"]["buf"]
    order = np.argsort(vamp)
    keep = np.concatenate([[True], np.diff(vamp[order]) > 0])
    lines += [f"buf {x:.9e} {y:.9e}" for x, y in zip(vamp[order][keep], vsh[order][keep])]
    lines += [f"hold {level:.9e} {residual:.9e} {pedestal:.9e}"
              for level, residual, pedestal in hold_table(results["front"], results["hold"])]
    lines.append(f"droop {results['droop']['droop']:.9e}")
    lines += [f"cmp {level:.9e} {threshold:.9e}" for level, threshold in results["comparator"]["cmp"]]
    lines += [f"ladder {register} {level:.9e}" for register, level in enumerate(results["ladder"]["ladder"])]
    for key in NOISE_SHARES:
        lines.append(f"{key} {results['noise'][key] if with_noise else 0.0:.9e}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def characterise(folder, header, cells, blocks):
    """Runs the named blocks side by side; returns their results by name."""
    folder.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(spice_run.workers(len(blocks))) as pool:
        futures = {name: pool.submit(BLOCKS[name], folder / name, header, cells) for name in blocks}
        return {name: future.result() for name, future in futures.items()}
