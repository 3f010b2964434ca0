#!/usr/bin/env python3
# ==============================================================================
# spectrum.py    SNDR, SNR and THD of a coherent sine record
# ==============================================================================
"""Dynamic figures of a code record from a coherently sampled sine.

The record is taken whole, without a window, so the fundamental falls in
exactly one bin and every harmonic in one other. Powers are in LSB squared,
one-sided, and the sum over the non-DC bins equals the variance of the record.
"""

import dataclasses
import math
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "converter"))
from linearity import RecordError  # noqa: E402

FULL_SCALE = 1024
HARMONICS = range(2, 10)
WHOLE = re.compile(r"[+-]?[0-9]+")


@dataclasses.dataclass
class Spectrum:
    sndr_db: float
    snr_db: float
    thd_db: float
    noise_lsb: float
    distortion_lsb: float
    fundamental_lsb: float


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
def read_codes(path, length):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from error
    if not text.strip():
        raise RecordError(f"{path}: the record is empty")

    codes = []
    for number, line in enumerate(text.splitlines(), 1):
        field = line.strip()
        if not field:
            raise RecordError(f"{path} line {number}: blank line")
        if not WHOLE.fullmatch(field):
            raise RecordError(f"{path} line {number}: {field!r} is not a whole code")
        code = int(field)
        if not 0 <= code <= FULL_SCALE - 1:
            raise RecordError(f"{path} line {number}: code {code} lies outside 0 to 1023")
        codes.append(code)

    if len(codes) != length:
        raise RecordError(f"{path}: {len(codes)} codes, expected {length}")
    return np.array(codes, dtype=int)


# ------------------------------------------------------------------------------
# Power sums
# ------------------------------------------------------------------------------
def decibels(power, reference):
    with np.errstate(divide="ignore"):
        return float(10 * np.log10(power / reference))


def harmonic_bins(cycles, length):
    """Bins of harmonics 2 to 9 folded into the first Nyquist zone."""
    bins = set()
    for order in HARMONICS:
        index = order * cycles % length
        bins.add(min(index, length - index))
    return sorted(bins - {0, cycles})


def sndr(codes, cycles):
    try:
        record = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"codes are not numbers ({error})") from error
    length = record.size
    if record.ndim != 1 or length < 8:
        raise RecordError(f"a record of at least 8 codes is needed, got shape {record.shape}")
    if not np.all(np.isfinite(record)):
        raise RecordError("a code is missing or not a number")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise RecordError(f"cycles {cycles!r} is not a whole number")
    if not 0 < cycles < length / 2 or math.gcd(int(cycles), length) != 1:
        raise RecordError(f"{cycles} cycles in {length} samples is not coherent (coprime and below half the length)")
    if np.ptp(record) == 0:
        raise RecordError("the record is constant")

    # |X(k)|^2 / N^2, doubled for the bins that stand for two, DC left out
    power = np.abs(np.fft.rfft(record)) ** 2 / length**2
    power[1:] *= 2
    if length % 2 == 0:
        power[-1] /= 2
    power[0] = 0

    largest = int(np.argmax(power))
    if largest != cycles:
        raise RecordError(f"the largest bin is {largest}, not the fundamental at {cycles}")

    others = np.ones(power.size, dtype=bool)
    others[[0, cycles]] = False
    harmonics = harmonic_bins(cycles, length)
    others[harmonics] = False

    signal = power[cycles]
    distortion = float(np.sum(power[harmonics]))
    noise = float(np.sum(power[others]))
    return Spectrum(
        sndr_db=decibels(signal, noise + distortion),
        snr_db=decibels(signal, noise),
        thd_db=decibels(distortion, signal),
        noise_lsb=math.sqrt(noise),
        distortion_lsb=math.sqrt(distortion),
        fundamental_lsb=math.sqrt(2 * signal),
    )


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: spectrum.py RECORD CYCLES [LENGTH]")
    try:
        cycles = int(sys.argv[2])
        length = int(sys.argv[3]) if len(sys.argv) == 4 else 4096
    except ValueError:
        sys.exit("CYCLES and LENGTH must be whole numbers")
    try:
        result = sndr(read_codes(sys.argv[1], length), cycles)
    except RecordError as error:
        sys.exit(str(error))
    for name, value in dataclasses.asdict(result).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
