# ==============================================================================
# test_linearity.py    known answers for the eight-point error routine
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "converter"))
import linearity  # noqa: E402

SETTINGS = [192, 283, 375, 466, 558, 649, 741, 832]
CASES = pathlib.Path(__file__).resolve().parent / "cases"


def codes(slope, bumps=None):
    measured = [512 + slope * (k - 512) for k in SETTINGS]
    for index, value in (bumps or {}).items():
        measured[index] += value
    return measured


# Gain
def test_ideal_record_has_no_error():
    assert linearity.eight_point_error_lsb(SETTINGS, SETTINGS) == pytest.approx(0, abs=1e-12)
    assert linearity.gain_error_pct(SETTINGS, SETTINGS) == pytest.approx(0, abs=1e-12)


def test_gain_error_sign_and_size():
    assert linearity.gain_error_pct(SETTINGS, codes(1.008)) == pytest.approx(0.8, abs=1e-9)
    assert linearity.gain_error_pct(SETTINGS, codes(0.992)) == pytest.approx(-0.8, abs=1e-9)


def test_pure_gain_error_is_not_linearity_error():
    assert linearity.eight_point_error_lsb(SETTINGS, codes(1.009)) == pytest.approx(0, abs=1e-9)


def test_offset_is_not_fitted_away():
    shifted = [c + 1.0 for c in SETTINGS]
    # symmetric settings about 512, so the fitted slope stays 1 and every point is 1 LSB off
    assert linearity.fitted_slope(SETTINGS, shifted) == pytest.approx(1.0, abs=1e-3)
    assert linearity.eight_point_error_lsb(SETTINGS, shifted) == pytest.approx(1.0, abs=2e-3)


# Linearity
def test_single_bump_known_answer():
    # A bump e at x0 moves the slope by e x0 / sum(x^2); the point keeps e (1 - x0^2 / sum(x^2)).
    x = np.array(SETTINGS, dtype=float) - 512
    bump = 1.0
    expected = bump * (1 - x[7] ** 2 / np.dot(x, x))
    measured = codes(1.0, {7: bump})
    assert linearity.eight_point_error_lsb(SETTINGS, measured) == pytest.approx(expected, rel=1e-9)
    assert linearity.gain_error_pct(SETTINGS, measured) == pytest.approx(100 * bump * x[7] / np.dot(x, x), rel=1e-9)


def test_swapped_ideal_and_measured_differ():
    measured = codes(1.0, {2: 1.2})
    forward = linearity.errors_lsb(SETTINGS, measured)
    assert forward[2] > 1.0
    backward = linearity.errors_lsb(measured, SETTINGS)
    assert backward[2] < 0


@pytest.mark.parametrize("order", [(1.3, -0.6), (-0.6, 1.3), (-1.3, 0.6), (0.6, -1.3)])
def test_worst_is_picked_in_both_orders(order):
    # bumps at settings symmetric about 512 leave the slope where the odd part puts it
    measured = codes(1.0, {3: order[0], 4: order[1]})
    errors = linearity.errors_lsb(SETTINGS, measured)
    assert linearity.eight_point_error_lsb(SETTINGS, measured) == pytest.approx(np.max(np.abs(errors)))
    assert linearity.eight_point_error_lsb(SETTINGS, measured) > 0.9


# Records
def test_parse_and_judge_a_record():
    text = "\n".join(f"{k} {c}" for k, c in zip(SETTINGS, codes(1.0, {0: 0.5})))
    ideal, measured = linearity.parse_codes(text)
    assert ideal == SETTINGS
    x = np.array(SETTINGS, dtype=float) - 512
    expected = 0.5 * (1 - x[0] ** 2 / np.dot(x, x))
    assert linearity.eight_point_error_lsb(ideal, measured) == pytest.approx(expected, rel=1e-9)


def test_garbled_record_fails():
    with pytest.raises(linearity.RecordError):
        linearity.parse_codes((CASES / "codes_garbled.txt").read_text())


@pytest.mark.parametrize("text", ["", "# nothing\n", "192 nan\n283 283\n", "192\n"])
def test_empty_or_broken_record_fails(text):
    with pytest.raises(linearity.RecordError):
        linearity.parse_codes(text)


def test_missing_code_fails():
    with pytest.raises(linearity.RecordError):
        linearity.eight_point_error_lsb(SETTINGS, SETTINGS[:7])
    with pytest.raises(linearity.RecordError):
        linearity.eight_point_error_lsb(SETTINGS, SETTINGS[:7] + [float("nan")])


def test_code_out_of_range_fails():
    with pytest.raises(linearity.RecordError):
        linearity.eight_point_error_lsb(SETTINGS, SETTINGS[:7] + [1024])
