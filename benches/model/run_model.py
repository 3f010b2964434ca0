#!/usr/bin/env python3
# ==============================================================================
# run_model.py    SNDR of a 1 kHz sine through the model
# ==============================================================================
"""Model bench: the blocks are simulated at signoff's corner, their parameters
go into the real-number model, and a coherent sine goes through it with noise.

The noise is an estimate from .noise (the shares of the noise bench), drawn
in the model from a seeded generator.
"""

import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

import characterise  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402

SAMPLES = 4096
CYCLES = 205
AMPLITUDE_LSB = 384
SEED = 1


def bench_inputs():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model_bench"))
    return work, pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"])


def sine_inputs(amplitude=AMPLITUDE_LSB):
    """vdiff at each sampling instant; codes 128 to 896 on an ideal chain at 384 LSB."""
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    return model_run.vdiff_of_code(model_run.MID_SCALE + amplitude * np.sin(phase))


def amplitudes():
    """The sweep of make sine-amplitudes: ALARS_AMPLITUDES lists amplitudes in LSB."""
    text = os.environ.get("ALARS_AMPLITUDES", "")
    try:
        values = [float(field) for field in text.split()]
    except ValueError:
        sys.exit(f"ALARS_AMPLITUDES must list amplitudes in LSB, not {text!r}")
    if any(not 0 < value < 512 for value in values):
        sys.exit("ALARS_AMPLITUDES: every amplitude must lie between 0 and 512 LSB")
    return values


def main():
    work, header, cells = bench_inputs()
    blocks = list(characterise.BLOCKS)
    results = characterise.characterise(work / "blocks", header, cells, blocks)
    params = work / "model.params"
    characterise.write_parameters(params, results, with_noise=True)
    for name in blocks:
        print(f"# {name}: {results[name]['seconds']:.1f} s of CPU")
    for key in characterise.NOISE_SHARES:
        print(f"{key}_lsb = {results['noise'][key] / characterise.LSB:.4f}")

    # Sine with noise, then without, for the split of the two
    for label, noise, folder in (("", True, work / "sine_noise"), ("noiseless_", False, work / "sine_noiseless")):
        codes, values = model_run.convert(folder, params, sine_inputs(), seed=SEED, noise=noise)
        np.savetxt(folder / "sine_codes.txt", codes, fmt="%d")
        result = spectrum.sndr(codes, CYCLES)
        print(f"# sine {'with' if noise else 'without'} noise: stored offset {values['stored_offset']:+.0f}, "
              f"codes {codes.min()} to {codes.max()}, {values['seconds']:.1f} s of CPU")
        print(f"{label}sndr_db = {result.sndr_db:.3f}")
        print(f"{label}snr_db = {result.snr_db:.3f}")
        print(f"{label}thd_db = {result.thd_db:.3f}")
        print(f"{label}noise_lsb = {result.noise_lsb:.4f}")
        print(f"{label}distortion_lsb = {result.distortion_lsb:.4f}")
        print(f"{label}fundamental_lsb = {result.fundamental_lsb:.2f}")

    # Sweep of the amplitude, with noise, when asked for
    for amplitude in amplitudes():
        folder = work / f"sine_{amplitude:g}"
        codes, _ = model_run.convert(folder, params, sine_inputs(amplitude), seed=SEED, noise=True)
        result = spectrum.sndr(codes, CYCLES)
        tag = f"{amplitude:g}".replace(".", "p")
        print(f"# sine of {amplitude:g} LSB: codes {codes.min()} to {codes.max()}")
        print(f"sndr_db_a{tag} = {result.sndr_db:.3f}")
        print(f"thd_db_a{tag} = {result.thd_db:.3f}")


if __name__ == "__main__":
    main()
