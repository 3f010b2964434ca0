#!/usr/bin/env python3
# ==============================================================================
# ideal_params.py    ideal chain parameter file for the logic testbench
# ==============================================================================
"""Writes the parameter file of an ideal chain.

Gain exactly 8 about 0.6 V, unity buffer, no hold error, zero comparator
threshold, ladder at (r + 0.5) LSB and no noise.
"""

import pathlib
import sys

VREF = 1.2
LSB = VREF / 1024
MID = VREF / 2
GAIN = 8.0
SPAN = 0.08
LADDER_SIZE = 1024


def lines():
    yield f"lsb {LSB!r}"
    for vdiff in (-SPAN, 0.0, SPAN):
        yield f"sub {vdiff!r} {MID + GAIN * vdiff!r}"
    yield f"sub_cal {MID!r}"
    for vamp in (-1.0, 2.0):
        yield f"buf {vamp!r} {vamp!r}"
    yield f"hold {MID!r} 0.0 0.0"
    yield "droop 0.0"
    yield f"cmp {MID!r} 0.0"
    for register in range(LADDER_SIZE):
        yield f"ladder {register} {(register + 0.5) * LSB!r}"
    for name in ("sub", "ktc", "buffer", "ladder", "comparator"):
        yield f"noise_{name} 0.0"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ideal_params.py OUTPUT")
    output = pathlib.Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines()) + "\n")


if __name__ == "__main__":
    main()
