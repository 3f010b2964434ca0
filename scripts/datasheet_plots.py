#!/usr/bin/env python3
# ==============================================================================
# datasheet_plots.py    generator of the datasheet's PNG plots in doc/
# ==============================================================================
"""Writes the datasheet's plots from the folders of one `signoff run`.

Usage: datasheet_plots.py RUN_FOLDER LABEL OUTPUT_FOLDER

RUN_FOLDER is the spec folder of a run (build/signoff/alars/spec), LABEL the
run's name in the README, printed on every plot with this script's name.
Each plot reads only what the run's benches wrote there:

  datasheet_spectrum.png  model/CORNER/sine_noise/sine_codes.txt
  datasheet_inl.png       model_inl/CORNER_sample_N/inl.txt
  datasheet_transfer.png  model/CORNER/blocks/front/front_curve.txt
  datasheet_corners.png   converter/CORNER/command.log
  datasheet_layout.png    doc/alars_ladder.png and doc/alars_comparator.png,
                          the renders of layout/pictures.py

A file that is missing or holds no figure stops the script with its name.
"""

import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT / "benches/model"))

import spectrum  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SAMPLES, CYCLES = 4096, 205
LSB = 1.2 / 1024
FIGURE = (6.4, 3.6)
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.IGNORECASE | re.MULTILINE)


def need(path):
    if not path.exists():
        sys.exit(f"missing {path}")
    return path


def printed(log, name):
    values = dict(MEASURE.findall(need(log).read_text()))
    if name not in values:
        sys.exit(f"{log}: {name} not printed")
    return float(values[name])


def finish(figure, axes, label, path):
    figure.text(0.99, 0.01, f"scripts/datasheet_plots.py, {label}", ha="right", va="bottom", fontsize=7, color="0.4")
    for axis in np.atleast_1d(axes):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def spectrum_plot(run, label, output):
    """Power spectrum of the model's sine with noise, every corner, in dB of full scale."""
    figure, axes = plt.subplots(figsize=FIGURE)
    for corner in CORNERS:
        codes = spectrum.read_codes(need(run / "model" / corner / "sine_noise/sine_codes.txt"), SAMPLES)
        result = spectrum.sndr(codes, CYCLES)
        window = np.asarray(codes, dtype=float) - np.mean(codes)
        power = np.abs(np.fft.rfft(window)) ** 2 / SAMPLES**2
        power[1:] *= 2
        full_scale = 512.0**2 / 2
        frequency = np.arange(power.size) * 20e3 / SAMPLES
        axes.plot(frequency[1:] / 1e3, 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.5,
                  color=COLOURS[corner], label=f"{corner}: SNDR {result.sndr_db:.1f} dB")
    axes.set_xlabel("frequency (kHz), 20 kS/s")
    axes.set_ylabel("power (dBFS)")
    axes.set_ylim(-130, 5)
    axes.set_title("Model spectrum, 205/4096 x 20 kHz sine, codes 128 to 896, with noise", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    finish(figure, axes, label, output / "datasheet_spectrum.png")


def inl_plot(run, label, output):
    """INL of the model with each mismatch sample's ladder and an ideal front end."""
    figure, axes = plt.subplots(figsize=FIGURE)
    for corner in CORNERS:
        folders = sorted((run / "model_inl").glob(f"{corner}_sample_*"))
        if not folders:
            sys.exit(f"no model_inl samples of {corner} in {run / 'model_inl'}")
        tables = [np.loadtxt(need(folder / "inl.txt")) for folder in folders]
        worst = max(np.nanmax(np.abs(table[:, 1])) for table in tables)
        for index, table in enumerate(tables):
            axes.plot(table[:, 0], table[:, 1], linewidth=0.3, color=COLOURS[corner], alpha=0.6,
                      label=None if index else f"{corner}: {len(tables)} samples, worst {worst:.2f} LSB")
    axes.set_xlabel("code")
    axes.set_ylabel("INL (LSB)")
    axes.set_xlim(0, 1023)
    axes.set_title("INL, model with the mismatched ladder of each sample, ideal front end", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    finish(figure, axes, label, output / "datasheet_inl.png")


def transfer_plot(run, label, output):
    """Deviation of the subtractor and buffer DC curves from their fitted lines."""
    figure, axes = plt.subplots(1, 2, figsize=FIGURE)
    for corner in CORNERS:
        table = np.loadtxt(need(run / "model" / corner / "blocks/front/front_curve.txt"))
        vdiff, vamp, vsh = table[:, 1], table[:, 2], table[:, 3]
        span = (vamp > 0.15) & (vamp < 1.125)
        for axis, x, y in ((axes[0], vdiff, vamp), (axes[1], vamp, vsh)):
            fit = np.polyfit(x[span], y[span], 1)
            axis.plot(x[span] * 1e3, (y[span] - np.polyval(fit, x[span])) / LSB, linewidth=0.8, color=COLOURS[corner],
                      label=f"{corner}: gain {fit[0]:.4f}")
    axes[0].set_xlabel("vdiff (mV)")
    axes[0].set_title("subtractor vamp, less its line", fontsize=9)
    axes[1].set_xlabel("vamp (mV)")
    axes[1].set_title("hold buffer vsh, less its line", fontsize=9)
    axes[0].set_ylabel("deviation (LSB)")
    for axis in axes:
        axis.legend(fontsize=6)
    finish(figure, axes, label, output / "datasheet_transfer.png")


def corners_plot(run, label, output):
    """Analog supply power over a conversion and first valid code, each corner."""
    figure, axes = plt.subplots(1, 2, figsize=FIGURE)
    power = [printed(run / "converter" / corner / "command.log", "vdda_conversion_uw") for corner in CORNERS]
    first = [printed(run / "converter" / corner / "command.log", "first_valid_cycles") for corner in CORNERS]
    for axis, values, unit, limit in ((axes[0], power, "uW", None), (axes[1], first, "cycles", 80)):
        bars = axis.bar(CORNERS, values, color=[COLOURS[corner] for corner in CORNERS])
        axis.bar_label(bars, [f"{value:.1f}" if unit == "uW" else f"{value:.0f}" for value in values], fontsize=7)
        if limit:
            axis.axhline(limit, color="k", linewidth=0.8, linestyle="--")
            axis.text(-0.4, limit, f" limit {limit}", fontsize=7, va="bottom")
    axes[0].set_title("vdda power over one conversion", fontsize=9)
    axes[0].set_ylabel("uW")
    axes[1].set_title("enable to first valid code", fontsize=9)
    axes[1].set_ylabel("clock cycles")
    axes[1].set_ylim(0, 90)
    finish(figure, axes, label, output / "datasheet_corners.png")


def layout_plot(label, output):
    """The two drawn cells side by side, from the renders of layout/pictures.py."""
    figure, axes = plt.subplots(1, 2, figsize=FIGURE, gridspec_kw={"width_ratios": [1, 1.2]})
    for axis, cell in zip(axes, ("alars_ladder", "alars_comparator")):
        axis.imshow(plt.imread(need(ROOT / "doc" / f"{cell}.png")))
        axis.set_title(cell, fontsize=9)
        axis.set_xticks([])
        axis.set_yticks([])
    figure.text(0.01, 0.01, "renders of layout/pictures.py", fontsize=7, color="0.4")
    finish(figure, [], label, output / "datasheet_layout.png")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: datasheet_plots.py RUN_FOLDER LABEL OUTPUT_FOLDER")
    run, label, output = pathlib.Path(sys.argv[1]), sys.argv[2], pathlib.Path(sys.argv[3])
    output.mkdir(parents=True, exist_ok=True)
    spectrum_plot(run, label, output)
    inl_plot(run, label, output)
    transfer_plot(run, label, output)
    corners_plot(run, label, output)
    layout_plot(label, output)


if __name__ == "__main__":
    main()
