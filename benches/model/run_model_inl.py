#!/usr/bin/env python3
# ==============================================================================
# run_model_inl.py    INL of the model with this sample's mismatched ladder
# ==============================================================================
"""Model INL bench: signoff runs it once for each mismatch sample and corner.

Only the ladder is simulated again, for its 1024 levels with the sample's
mismatch draw. The model converts a slow ramp with those levels and an ideal
front end (gain 8, unity buffer, no hold error, zero comparator threshold, no
noise), so the INL is the ladder's as the converter's search sees it. With a
stored offset of zero the lowest code is 1, so the endpoint line runs through
the transitions to codes 2 and 1023.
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

# Ramp over codes -2 to 1026 on an ideal chain, eight steps a code
STEPS_PER_CODE = 8
FIRST_CODE, LAST_CODE = -2, 1026


def parameters(path, levels):
    """Ideal chain parameters with the simulated ladder levels in place of the ideal ones."""
    lines = [line for line in ideal_params.lines() if not line.startswith("ladder ")]
    lines += [f"ladder {register} {level:.9e}" for register, level in enumerate(levels)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/model_inl"))
    header, cells = pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    ladder = characterise.ladder(work / "ladder", header, cells)
    params = work / "model.params"
    parameters(params, ladder["ladder"])

    positions = np.arange(FIRST_CODE * STEPS_PER_CODE, LAST_CODE * STEPS_PER_CODE + 1) / STEPS_PER_CODE
    codes, values = model_run.convert(work / "ramp", params, model_run.vdiff_of_code(positions), noise=False, ideal_front=True)
    result = ramp.static_linearity(positions, codes, first=1)
    worst = int(np.nanargmax(np.abs(result.inl)))
    np.savetxt(work / "inl.txt", np.column_stack([np.arange(1024), result.inl, result.dnl]), fmt="%.6g",
               header="code inl_lsb dnl_lsb (model, ideal front, this sample's ladder)")
    print(f"# ladder: {ladder['seconds']:.1f} s of CPU; model: {len(positions)} conversions, {values['seconds']:.1f} s of CPU")
    print(f"# worst INL at code {worst}; stored offset {values['stored_offset']:+.0f}")
    print(f"inl_lsb = {result.max_inl_lsb:.4f}")
    print(f"dnl_lsb = {result.max_dnl_lsb:.4f}")
    print(f"ramp_lsb_v = {result.lsb * model_run.LSB / model_run.GAIN:.6e}")


if __name__ == "__main__":
    main()
