#!/usr/bin/env python3
# ==============================================================================
# run_model_inl.py    INL of the model with this sample's mismatched ladder
# ==============================================================================
"""Model INL bench: signoff runs it once for each mismatch sample and corner.

Only the ladder is simulated again, for its 1024 levels with the sample's
mismatch draw. The model converts a slow ramp with those levels and an ideal
front end (gain 8, unity buffer, no hold error, zero comparator threshold, no
noise), so its search sees the ladder alone.

The figures are taken from the exact transitions of the raw code, each at the
level that the search compares last, and the ramp is held to them: every code
of the ramp must be the one that the same search over the levels gives. A ramp
of eight steps a code alone would read each transition to within 1/8 LSB.
The raw code (register + 1) never reads 0, so the endpoint line runs through
the transitions to codes 2 and 1023 whatever offset the calibration stored.
"""

import os
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import ideal_params  # noqa: E402
import model_run  # noqa: E402
import ramp  # noqa: E402

# Ramp over codes -2 to 1026, eight steps a code, half a step off the code
# centres so that no input lands on an ideal level
STEPS_PER_CODE = 8
FIRST_CODE, LAST_CODE = -2, 1026
LOWEST_RAW = 1


def parameters(path, levels):
    """Ideal chain parameters with the simulated ladder levels in place of the ideal ones."""
    lines = [line for line in ideal_params.lines() if not line.startswith("ladder ")]
    lines += [f"ladder {register} {level:.9e}" for register, level in enumerate(levels)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def ramp_positions():
    steps = np.arange(FIRST_CODE * STEPS_PER_CODE, LAST_CODE * STEPS_PER_CODE) + 0.5
    return steps / STEPS_PER_CODE


def model_linearity(folder, levels):
    """Runs the model's ramp over these ladder levels (V) and returns its linearity and printed figures."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    levels_lsb = ramp.check_levels(levels) / model_run.LSB
    positions = ramp_positions()
    if not positions[0] < levels_lsb.min() <= levels_lsb.max() < positions[-1]:
        raise ramp.RecordError("a ladder level lies outside the ramp")

    params = folder / "model.params"
    parameters(params, levels)
    codes, values = model_run.convert(folder / "ramp", params, model_run.vdiff_of_code(positions),
                                      noise=False, ideal_front=True)

    # codes leave the controller as clamp(raw - offset, 0, 1023)
    offset = int(values["stored_offset"])
    expected = np.clip(ramp.raw_codes(levels_lsb, positions) - offset, 0, ramp.TOP)
    ramp.check_codes(positions, codes, expected)
    result = ramp.linearity(ramp.ladder_transitions(levels_lsb), first=LOWEST_RAW)

    # the ramp's own reading, for comparison, where its codes are the raw codes
    stepped = ramp.static_linearity(positions, codes, first=LOWEST_RAW) if offset == 0 else None
    return result, stepped, values


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model_inl"))
    header, cells = pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    ladder = characterise.ladder(work / "ladder", header, cells)
    try:
        result, stepped, values = model_linearity(work, ladder["ladder"])
    except ramp.RecordError as error:
        sys.exit(f"model_inl: {error}")

    worst = int(np.nanargmax(np.abs(result.inl)))
    np.savetxt(work / "inl.txt", np.column_stack([np.arange(1024), result.inl, result.dnl]), fmt="%.6g",
               header="raw_code inl_lsb dnl_lsb (model, ideal front, this sample's ladder)")
    print(f"# ladder: {ladder['seconds']:.1f} s of CPU; model: {len(ramp_positions())} conversions, "
          f"{values['seconds']:.1f} s of CPU; every ramp code matches the search over the levels")
    print(f"# worst INL at raw code {worst}; stored offset {values['stored_offset']:+.0f}")
    if stepped is not None:
        print(f"# the ramp alone, {STEPS_PER_CODE} steps a code, reads INL {stepped.max_inl_lsb:.4f} LSB")
    print(f"inl_lsb = {result.max_inl_lsb:.4f}")
    print(f"dnl_lsb = {result.max_dnl_lsb:.4f}")
    print(f"ramp_lsb_v = {result.lsb * model_run.LSB / model_run.GAIN:.6e}")


if __name__ == "__main__":
    main()
