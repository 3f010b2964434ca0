# ==============================================================================
# test_spectrum.py    known answers for the SNDR routine
# ==============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "model"))
import spectrum  # noqa: E402

LENGTH = 4096
CYCLES = 205
AMPLITUDE = 384.0
CASES = pathlib.Path(__file__).resolve().parent / "cases"

# Signal power of the 384 LSB sine, in LSB squared
SIGNAL = AMPLITUDE**2 / 2


def sine(cycles=CYCLES, harmonics=None, phase=0.3):
    """512 + 384 sin, with harmonics given as {order: level in dBc}."""
    angle = 2 * np.pi * cycles * np.arange(LENGTH) / LENGTH + phase
    record = 512 + AMPLITUDE * np.sin(angle)
    for order, level in (harmonics or {}).items():
        record += AMPLITUDE * 10 ** (level / 20) * np.sin(order * angle)
    return record


def quantise(record):
    return np.clip(np.floor(record + 0.5), 0, 1023).astype(int)


# ------------------------------------------------------------------------------
# Ideal quantiser
# ------------------------------------------------------------------------------
def test_ideal_quantiser_meets_theory():
    # 6.02 N + 1.76 dB at full scale, less 2.50 dB for 384 of 512 LSB. The
    # quantisation error of 4096 samples scatters by about 1.4 % in power
    # (0.06 dB), so 0.3 dB is wide enough and still a tenth of a factor of 2.
    theory = 6.02 * 10 + 1.76 + 20 * math.log10(AMPLITUDE / 512)
    result = spectrum.sndr(quantise(sine()), CYCLES)
    assert theory == pytest.approx(59.46, abs=0.005)
    assert result.sndr_db == pytest.approx(theory, abs=0.3)
    assert result.noise_lsb == pytest.approx(1 / math.sqrt(12), rel=0.02)
    assert result.fundamental_lsb == pytest.approx(AMPLITUDE, abs=0.05)
    assert result.thd_db < -75
    assert result.snr_db >= result.sndr_db


def test_record_file_gives_the_same_figures(tmp_path):
    codes = quantise(sine())
    path = tmp_path / "sine.txt"
    path.write_text("".join(f"{code}\n" for code in codes))
    read = spectrum.read_codes(path, LENGTH)
    assert read.dtype.kind == "i"
    assert np.array_equal(read, codes)
    assert spectrum.sndr(read, CYCLES) == spectrum.sndr(codes, CYCLES)


# ------------------------------------------------------------------------------
# Distortion and noise
# ------------------------------------------------------------------------------
DISTORTION = {2: -50.0, 3: -40.0}
THD = 10 * math.log10(10**-5 + 10**-4)    # -39.59 dB


def test_known_distortion_unquantised():
    result = spectrum.sndr(sine(harmonics=DISTORTION), CYCLES)
    assert result.thd_db == pytest.approx(THD, abs=0.01)
    assert result.sndr_db == pytest.approx(-THD, abs=0.01)
    assert result.distortion_lsb == pytest.approx(math.sqrt(SIGNAL * 1.1e-4), rel=1e-6)
    assert result.fundamental_lsb == pytest.approx(AMPLITUDE, rel=1e-9)
    assert result.snr_db > 150


def test_known_distortion_quantised():
    # quantisation noise of 1/12 LSB squared adds to the distortion power
    expected = -10 * math.log10(10 ** (THD / 10) + (1 / 12) / SIGNAL)
    result = spectrum.sndr(quantise(sine(harmonics=DISTORTION)), CYCLES)
    assert result.thd_db == pytest.approx(THD, abs=0.1)
    assert result.sndr_db == pytest.approx(expected, abs=0.1)
    assert result.snr_db == pytest.approx(59.46, abs=0.3)


def test_harmonics_fold_into_the_first_zone():
    # 1001 cycles puts harmonic 3 at 3003, folded to 1093, and harmonic 5 at 909
    bins = spectrum.harmonic_bins(1001, LENGTH)
    assert 1093 in bins and 909 in bins and len(bins) == 8
    result = spectrum.sndr(sine(cycles=1001, harmonics={3: -40.0, 5: -50.0}), 1001)
    assert result.thd_db == pytest.approx(THD, abs=0.01)


def test_known_noise():
    rng = np.random.default_rng(1241)
    sigma = 2.0
    record = sine() + rng.normal(0.0, sigma, LENGTH)
    result = spectrum.sndr(record, CYCLES)
    # 4096 samples estimate the noise power to 2.2 % (0.1 dB) at one sigma
    assert result.snr_db == pytest.approx(10 * math.log10(SIGNAL / sigma**2), abs=0.3)
    assert result.noise_lsb == pytest.approx(sigma, rel=0.05)
    assert result.sndr_db <= result.snr_db


# ------------------------------------------------------------------------------
# Refused analyses
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cycles", [204, 1024, 0, 2048, 2049, -205, 205.0])
def test_incoherent_cycles_fail(cycles):
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr(quantise(sine()), cycles)


@pytest.mark.parametrize("cycles", [203, 207, 615])
def test_wrong_fundamental_bin_fails(cycles):
    with pytest.raises(spectrum.RecordError, match="largest bin is 205"):
        spectrum.sndr(quantise(sine()), cycles)


def test_constant_record_fails():
    with pytest.raises(spectrum.RecordError, match="constant"):
        spectrum.sndr(np.full(LENGTH, 512), CYCLES)


def test_broken_codes_fail():
    record = sine()
    record[100] = np.nan
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr(record, CYCLES)
    with pytest.raises(spectrum.RecordError):
        spectrum.sndr(["512"] * 7 + ["x"], 3)


# ------------------------------------------------------------------------------
# Garbled records
# ------------------------------------------------------------------------------
def test_short_record_file_reads():
    codes = spectrum.read_codes(CASES / "sine_codes_good.txt", 8)
    assert list(codes) == [512, 784, 128, 784, 512, 240, 896, 240]
    assert spectrum.sndr(codes, 3).fundamental_lsb == pytest.approx(384, abs=0.5)


@pytest.mark.parametrize("name, length, message", [
    ("sine_codes_short.txt", 8, "7 codes, expected 8"),
    ("sine_codes_good.txt", 7, "8 codes, expected 7"),
    ("sine_codes_text.txt", 8, "line 5: '5l2' is not a whole code"),
    ("sine_codes_fraction.txt", 8, "line 4: '784.5' is not a whole code"),
    ("sine_codes_1024.txt", 8, "line 7: code 1024 lies outside 0 to 1023"),
    ("sine_codes_minus_one.txt", 8, "line 3: code -1 lies outside 0 to 1023"),
    ("sine_codes_blank_line.txt", 8, "line 5: blank line"),
    ("sine_codes_empty.txt", 8, "empty"),
    ("sine_codes_absent.txt", 8, "cannot be read"),
])
def test_garbled_record_fails(name, length, message):
    with pytest.raises(spectrum.RecordError, match=message):
        spectrum.read_codes(CASES / name, length)
