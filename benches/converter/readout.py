# ==============================================================================
# readout.py    stored offset and analog position of a conversion
# ==============================================================================
import math

import linearity
from linearity import RecordError

MID_SCALE = 512
FULL_SCALE = 1024
OFFSET_LIMIT = 64
CALIBRATION_CODES = 4


# ------------------------------------------------------------------------------
# Stored offset
# ------------------------------------------------------------------------------
def whole_code(value, what):
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value != int(value):
        raise RecordError(f"{what} {value!r} is not a whole code")
    if not 0 <= value <= FULL_SCALE - 1:
        raise RecordError(f"{what} {value} lies outside 0 to 1023")
    return int(value)


def stored_offset(calibration_codes):
    """Offset that the controller keeps: round(sum/4) - 512, halves up, clamped to 64 LSB."""
    codes = [whole_code(value, "calibration code") for value in calibration_codes]
    if len(codes) != CALIBRATION_CODES:
        raise RecordError(f"{len(codes)} calibration codes, expected {CALIBRATION_CODES}")
    offset = (sum(codes) + 2) // 4 - MID_SCALE
    return max(-OFFSET_LIMIT, min(OFFSET_LIMIT, offset))


def check_offset(offset, raw, code):
    """Raw less code gives the offset back wherever the code is not clamped."""
    raw = whole_code(raw, "raw code")
    code = whole_code(code, "code")
    if 0 < code < FULL_SCALE - 1 and raw - code != offset:
        raise RecordError(f"stored offset {offset:+d} disagrees with raw {raw} less code {code}")


# ------------------------------------------------------------------------------
# Analog position at the bit-0 decision
# ------------------------------------------------------------------------------
def analog_position(trial_register, vsh, vdac, lsb):
    """Held level in LSB against the ladder.

    With bit 0 on trial the ladder sits at (r + 0.5) LSB, so the held level lies
    (vsh - vdac)/LSB beyond that. Code c covers positions c - 0.5 to c + 0.5.
    """
    register = whole_code(trial_register, "ladder register")
    if register % 2 != 1:
        raise RecordError(f"ladder register {register} does not have bit 0 on trial")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (vsh, vdac, lsb)) or lsb <= 0:
        raise RecordError(f"held level {vsh!r}, ladder level {vdac!r} or LSB {lsb!r} unusable")
    return register + 0.5 + (vsh - vdac) / lsb


def analog_offset(calibration_positions):
    """Mean analog position of the calibration conversions less mid-scale.

    vsh - vdac leaves out the comparator's own offset, which the stored offset
    carries. Positions referred to this level instead leave out both that offset
    and the rounding of the stored offset.
    """
    positions = list(calibration_positions)
    if len(positions) != CALIBRATION_CODES:
        raise RecordError(f"{len(positions)} calibration positions, expected {CALIBRATION_CODES}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in positions):
        raise RecordError("a calibration position is missing or not a number")
    return sum(positions) / len(positions) - MID_SCALE


def analog_errors_lsb(ideal, positions, offsets):
    """Positions less their stored offsets, against the line through 512 with fitted slope."""
    if len(positions) != len(offsets):
        raise RecordError("one stored offset is needed for each position")
    calibrated = [position - offset for position, offset in zip(positions, offsets)]
    return linearity.errors_lsb(ideal, calibrated)
