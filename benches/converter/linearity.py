# ==============================================================================
# linearity.py    eight-point error and gain error of the converter
# ==============================================================================
"""Error of measured codes from a line through the ideal zero code.

The line passes through code 512 at zero input and takes its slope from a
least-squares fit, so gain error and linearity error are reported apart.
"""

import math

import numpy as np

ZERO_CODE = 512
FULL_SCALE = 1024


class RecordError(ValueError):
    """A record that cannot be judged."""


def check_record(ideal, measured):
    ideal = np.asarray(ideal, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if ideal.ndim != 1 or ideal.shape != measured.shape:
        raise RecordError("ideal and measured codes differ in shape")
    if ideal.size < 2:
        raise RecordError("at least two settings are needed")
    if not (np.all(np.isfinite(ideal)) and np.all(np.isfinite(measured))):
        raise RecordError("a code is missing or not a number")
    if np.any(measured < 0) or np.any(measured > FULL_SCALE - 1):
        raise RecordError("a code lies outside 0 to 1023")
    if not np.any(ideal != ZERO_CODE):
        raise RecordError("every setting sits at the zero code")
    return ideal, measured


def fitted_slope(ideal, measured):
    ideal, measured = check_record(ideal, measured)
    x = ideal - ZERO_CODE
    y = measured - ZERO_CODE
    return float(np.dot(x, y) / np.dot(x, x))


def gain_error_pct(ideal, measured):
    return 100.0 * (fitted_slope(ideal, measured) - 1.0)


def errors_lsb(ideal, measured):
    slope = fitted_slope(ideal, measured)
    ideal, measured = check_record(ideal, measured)
    return measured - (ZERO_CODE + slope * (ideal - ZERO_CODE))


def worst_error_lsb(ideal, measured):
    return float(np.max(np.abs(errors_lsb(ideal, measured))))


def eight_point_error_lsb(ideal, measured):
    return worst_error_lsb(ideal, measured)


def parse_codes(text):
    """Reads 'ideal measured' pairs, one a line; '#' starts a comment."""
    pairs = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise RecordError(f"line {number}: expected two fields")
        try:
            pair = (float(fields[0]), float(fields[1]))
        except ValueError as error:
            raise RecordError(f"line {number}: {error}") from error
        if not all(math.isfinite(value) for value in pair):
            raise RecordError(f"line {number}: not a finite number")
        pairs.append(pair)
    if not pairs:
        raise RecordError("no codes in the record")
    ideal, measured = zip(*pairs)
    return list(ideal), list(measured)
