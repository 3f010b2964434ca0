#!/usr/bin/env python3
# ==============================================================================
# ramp.py    INL and DNL from a slow-ramp record
# ==============================================================================
"""Static linearity from the codes of a slow ramp or from the ladder levels.

The transition level T(k) is the first input at which the code reaches k.
INL(k) is T(k) less the endpoint line through T(first + 1) and T(1023), in LSB
of that line, so it is positive where a transition comes late (the code reads
low). DNL(k) is the width T(k+1) - T(k) of code k less one LSB, and a missing
code reads -1. Arrays are indexed by code and hold NaN where a figure has no
meaning (INL of codes up to first, DNL of codes up to first and of 1023).

first is the lowest code of the converter, 0 unless told: the controller's
raw code (register + 1) never reads 0, so its ramps start at code 1 and have
no transition T(1).

A ramp reads each transition to within its step. The search over a known
ladder gives the transitions exactly, so ladder_transitions() takes them from
the levels, and check_codes() holds a ramp to the same search.
"""

import dataclasses
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "converter"))
from linearity import RecordError  # noqa: E402

FULL_SCALE = 1024
TOP = FULL_SCALE - 1


@dataclasses.dataclass
class Linearity:
    max_inl_lsb: float
    max_dnl_lsb: float
    lsb: float
    transitions: np.ndarray
    inl: np.ndarray
    dnl: np.ndarray


# ------------------------------------------------------------------------------
# Record checks
# ------------------------------------------------------------------------------
def check_ramp(inputs, codes, first=0):
    try:
        inputs = np.asarray(inputs, dtype=float)
        codes = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"ramp values are not numbers ({error})") from error
    if inputs.ndim != 1 or inputs.shape != codes.shape:
        raise RecordError(f"{inputs.size} inputs against {codes.size} codes")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise RecordError("an input or code is missing or not a number")
    if np.any(codes != np.round(codes)):
        raise RecordError("a code is not a whole number")
    if np.any(codes < 0) or np.any(codes > TOP):
        raise RecordError("a code lies outside 0 to 1023")
    if np.any(np.diff(inputs) <= 0):
        index = int(np.argmax(np.diff(inputs) <= 0)) + 1
        raise RecordError(f"the input does not rise at sample {index}")
    if codes[0] != first:
        raise RecordError(f"the ramp starts at code {int(codes[0])}, not {first}")
    if codes.max() != TOP:
        raise RecordError(f"the ramp stops at code {int(codes.max())}, short of 1023")
    return inputs, codes.astype(int)


# ------------------------------------------------------------------------------
# Transition levels, INL and DNL
# ------------------------------------------------------------------------------
def static_linearity(inputs, codes, first=0):
    inputs, codes = check_ramp(inputs, codes, first)
    low = first + 1

    # the running maximum makes T(k) the first input where the code reaches k
    reached = np.maximum.accumulate(codes)
    transitions = np.full(FULL_SCALE, np.nan)
    transitions[low:] = inputs[np.searchsorted(reached, np.arange(low, FULL_SCALE), side="left")]
    return linearity(transitions, first)


def linearity(transitions, first=0):
    """INL and DNL from the transition levels T(first + 1) to T(1023)."""
    low = first + 1
    transitions = np.asarray(transitions, dtype=float)
    if transitions.shape != (FULL_SCALE,) or not np.all(np.isfinite(transitions[low:])):
        raise RecordError(f"not one finite transition for each code from {low} to 1023")
    steps = np.arange(FULL_SCALE) - low
    lsb = (transitions[TOP] - transitions[low]) / (TOP - low)
    if lsb <= 0:
        raise RecordError(f"codes {low} and 1023 are reached at the same input")
    inl = np.full(FULL_SCALE, np.nan)
    inl[low:] = (transitions[low:] - transitions[low]) / lsb - steps[low:]
    dnl = np.full(FULL_SCALE, np.nan)
    dnl[low:TOP] = np.diff(transitions[low:]) / lsb - 1

    return Linearity(
        max_inl_lsb=float(np.nanmax(np.abs(inl))),
        max_dnl_lsb=float(np.nanmax(np.abs(dnl))),
        lsb=float(lsb),
        transitions=transitions,
        inl=inl,
        dnl=dnl,
    )


# ------------------------------------------------------------------------------
# Search over a known ladder
# ------------------------------------------------------------------------------
def check_levels(levels):
    try:
        levels = np.asarray(levels, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"ladder levels are not numbers ({error})") from error
    if levels.shape != (FULL_SCALE,):
        raise RecordError(f"{levels.size} ladder levels, not one for each of the 1024 registers")
    if not np.all(np.isfinite(levels)):
        raise RecordError(f"ladder level of register {int(np.argmin(np.isfinite(levels)))} is missing or not a number")
    return levels


def raw_codes(levels, inputs):
    """Raw codes of the search with an exact comparator: a bit stays set where the input lies above its trial level."""
    levels = check_levels(levels)
    inputs = np.asarray(inputs, dtype=float)
    register = np.zeros(inputs.shape, dtype=int)
    for bit in reversed(range(10)):
        trial = register | (1 << bit)
        register = np.where(inputs > levels[trial], trial, register)
    return np.minimum(register + 1, TOP)


def ladder_transitions(levels):
    """Exact transitions T(2) to T(1023) of the raw code, in the unit of the levels.

    The code can change only at a level, so it is found once between each pair
    of neighbouring levels; T(k) is the level that opens the first interval
    whose code reaches k. This holds for a ladder that is not monotonic too.
    """
    levels = check_levels(levels)
    edges = np.unique(levels)
    probes = np.concatenate([[edges[0] - 1], (edges[:-1] + edges[1:]) / 2, [edges[-1] + 1]])
    reached = np.maximum.accumulate(raw_codes(levels, probes))
    transitions = np.full(FULL_SCALE, np.nan)
    interval = np.searchsorted(reached, np.arange(2, FULL_SCALE), side="left")
    transitions[2:] = edges[interval - 1]
    return transitions


def check_codes(inputs, codes, expected):
    """Fails unless a ramp's codes are exactly those expected at every input."""
    inputs, codes, expected = (np.asarray(values) for values in (inputs, codes, expected))
    if not (inputs.shape == codes.shape == expected.shape) or inputs.ndim != 1:
        raise RecordError(f"{codes.size} codes against {expected.size} expected for {inputs.size} inputs")
    wrong = np.flatnonzero(codes != expected)
    if wrong.size:
        index = int(wrong[0])
        raise RecordError(f"{wrong.size} of {codes.size} ramp codes differ from the search over the levels, "
                          f"first at input {inputs[index]:.6g}: {int(codes[index])} against {int(expected[index])}")


def read_ramp(path):
    """Reads 'input code' pairs, one a line, input in LSB."""
    path = pathlib.Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from error
    inputs, codes = [], []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != 2:
            raise RecordError(f"{path} line {number}: expected an input and a code")
        try:
            value, code = float(fields[0]), int(fields[1])
        except ValueError as error:
            raise RecordError(f"{path} line {number}: {error}") from error
        if not math.isfinite(value):
            raise RecordError(f"{path} line {number}: input is not a finite number")
        inputs.append(value)
        codes.append(code)
    if not inputs:
        raise RecordError(f"{path}: the record is empty")
    return inputs, codes


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main():
    if len(sys.argv) != 2:
        sys.exit("usage: ramp.py RECORD")
    try:
        result = static_linearity(*read_ramp(sys.argv[1]))
    except RecordError as error:
        sys.exit(str(error))
    print(f"max_inl_lsb = {result.max_inl_lsb:.4f}")
    print(f"max_dnl_lsb = {result.max_dnl_lsb:.4f}")


if __name__ == "__main__":
    main()
