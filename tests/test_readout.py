# ==============================================================================
# test_readout.py    stored offset, analog position and calibrated error
# ==============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "converter"))
import linearity  # noqa: E402
import readout  # noqa: E402

SETTINGS = [192, 283, 375, 466, 558, 649, 741, 832]
CHAIN = [192, 512, 832]
CASES = pathlib.Path(__file__).resolve().parent / "cases"
LSB = 1.2 / 1024


# ------------------------------------------------------------------------------
# Stored offset
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("codes, offset", [
    ([512, 512, 512, 512], 0),
    ([519, 519, 519, 520], 7),       # mean 519.25
    ([519, 520, 519, 520], 8),       # mean 519.5 rounds up
    ([505, 505, 504, 505], -7),      # mean 504.75
    ([503, 504, 503, 504], -8),      # mean 503.5 rounds up
    ([576, 576, 576, 576], 64),
    ([448, 448, 448, 448], -64),
])
def test_stored_offset_known_answers(codes, offset):
    assert readout.stored_offset(codes) == offset


@pytest.mark.parametrize("codes, offset", [([600, 601, 600, 600], 64), ([400, 401, 400, 400], -64),
                                           ([1023] * 4, 64), ([0] * 4, -64)])
def test_stored_offset_clamps(codes, offset):
    assert readout.stored_offset(codes) == offset


@pytest.mark.parametrize("codes", [[512, 512, 512], [512] * 5, [512, 512, 512, 512.5], [512, 512, 512, float("nan")],
                                   [512, 512, 512, 1024], [512, 512, 512, -1], [512, 512, 512, "512"]])
def test_garbled_calibration_codes_fail(codes):
    with pytest.raises(readout.RecordError):
        readout.stored_offset(codes)


def test_offset_agrees_with_raw_less_code():
    readout.check_offset(-7, 551, 558)
    readout.check_offset(7, 565, 558)
    with pytest.raises(readout.RecordError):
        readout.check_offset(-7, 558, 551)    # sign swapped
    with pytest.raises(readout.RecordError):
        readout.check_offset(-7, 551, 565)    # twice the offset


def test_clamped_code_is_not_compared():
    # raw 30 less an offset of 40 clamps at 0; raw 1023 less -5 clamps at 1023
    readout.check_offset(40, 30, 0)
    readout.check_offset(-5, 1023, 1023)
    # a code off the rails must agree again
    with pytest.raises(readout.RecordError):
        readout.check_offset(40, 30, 1)


# ------------------------------------------------------------------------------
# Analog position
# ------------------------------------------------------------------------------
def test_position_known_answer():
    # ladder at 551.5 LSB, held level 1.12 LSB above it
    vdac = 551.5 * LSB
    assert readout.analog_position(551, vdac + 1.12 * LSB, vdac, LSB) == pytest.approx(552.62, abs=1e-9)
    assert readout.analog_position(551, vdac - 0.3 * LSB, vdac, LSB) == pytest.approx(551.2, abs=1e-9)


def test_position_scales_with_lsb():
    # the same voltage difference counts twice as many LSB at half the LSB
    vdac = 0.6
    assert readout.analog_position(511, vdac + 1e-3, vdac, 1e-3) == pytest.approx(512.5, abs=1e-9)
    assert readout.analog_position(511, vdac + 1e-3, vdac, 0.5e-3) == pytest.approx(513.5, abs=1e-9)


@pytest.mark.parametrize("arguments", [(550, 0.6, 0.6, LSB), (1025, 0.6, 0.6, LSB), (551.0001, 0.6, 0.6, LSB),
                                       (551, float("nan"), 0.6, LSB), (551, 0.6, None, LSB), (551, 0.6, 0.6, 0),
                                       (551, 0.6, 0.6, -LSB)])
def test_garbled_levels_fail(arguments):
    with pytest.raises(readout.RecordError):
        readout.analog_position(*arguments)


def test_analog_errors_on_a_line_are_zero():
    positions = [512 + 1.004 * (k - 512) + 3.0 for k in SETTINGS]
    errors = readout.analog_errors_lsb(SETTINGS, positions, [3] * 8)
    assert max(abs(error) for error in errors) == pytest.approx(0, abs=1e-9)


def test_analog_error_known_answer_and_sign():
    # 0.4 LSB high at 558 (x = 46): the slope moves by 0.4*46/sum(x^2)
    x = [k - 512 for k in SETTINGS]
    squares = sum(value * value for value in x)
    positions = [float(k) for k in SETTINGS]
    positions[4] += 0.4
    expected = 0.4 * (1 - 46 * 46 / squares)
    errors = readout.analog_errors_lsb(SETTINGS, [p - 5 for p in positions], [-5] * 8)
    assert errors[4] == pytest.approx(expected, rel=1e-9)
    positions[4] -= 0.8
    errors = readout.analog_errors_lsb(SETTINGS, positions, [0] * 8)
    assert errors[4] == pytest.approx(-expected, rel=1e-9)


def test_offset_is_subtracted_not_added():
    positions = [k + 2.0 for k in SETTINGS]
    assert max(abs(e) for e in readout.analog_errors_lsb(SETTINGS, positions, [2] * 8)) == pytest.approx(0, abs=1e-9)
    assert max(abs(e) for e in readout.analog_errors_lsb(SETTINGS, positions, [-2] * 8)) == pytest.approx(4, abs=1e-2)


def test_analog_errors_need_one_offset_each():
    with pytest.raises(readout.RecordError):
        readout.analog_errors_lsb(SETTINGS, [float(k) for k in SETTINGS], [0] * 7)


# ------------------------------------------------------------------------------
# Calibrated error of the chain's three codes
# ------------------------------------------------------------------------------
def test_chain_error_at_mid_scale_is_the_code_error():
    # the line passes through 512, so the middle setting keeps its whole error
    assert linearity.worst_error_lsb(CHAIN, [192, 513, 832]) == pytest.approx(1.0, abs=1e-12)
    assert linearity.errors_lsb(CHAIN, [192, 511, 832])[1] == pytest.approx(-1.0, abs=1e-12)


def test_chain_gain_is_fitted_away():
    assert linearity.worst_error_lsb(CHAIN, [190, 512, 834]) == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("codes, expected", [([193, 512, 832], [0.5, 0, 0.5]), ([191, 512, 832], [-0.5, 0, -0.5]),
                                             ([192, 512, 833], [0.5, 0, 0.5]), ([192, 512, 831], [-0.5, 0, -0.5])])
def test_chain_end_error_splits_between_the_ends(codes, expected):
    assert list(linearity.errors_lsb(CHAIN, codes)) == pytest.approx(expected, abs=1e-12)
    assert linearity.worst_error_lsb(CHAIN, codes) == pytest.approx(0.5, abs=1e-12)


@pytest.mark.parametrize("codes, worst", [([193, 513, 832], 1.0), ([191, 511, 832], 1.0),
                                          ([195, 513, 832], 1.5), ([189, 511, 832], 1.5)])
def test_chain_worst_in_both_orders(codes, worst):
    # the middle setting is worst in the first two, the ends in the last two
    assert linearity.worst_error_lsb(CHAIN, codes) == pytest.approx(worst, abs=1e-12)


def test_chain_garbled_record_fails():
    with pytest.raises(linearity.RecordError):
        linearity.worst_error_lsb(CHAIN, [192, 512])
    with pytest.raises(linearity.RecordError):
        linearity.worst_error_lsb(CHAIN, [192, float("nan"), 832])
    with pytest.raises(linearity.RecordError):
        linearity.parse_codes((CASES / "chain_codes_garbled.txt").read_text())


# ------------------------------------------------------------------------------
# Calibration level
# ------------------------------------------------------------------------------
def test_calibration_level_known_answer():
    assert readout.analog_offset([506.6, 506.7, 506.6, 506.7]) == pytest.approx(-5.35, abs=1e-9)
    assert readout.analog_offset([520.0, 521.0, 520.0, 521.0]) == pytest.approx(8.5, abs=1e-9)


def test_positions_referred_to_the_calibration_level():
    # a comparator offset moves calibration and conversion alike, so it cancels here
    level = readout.analog_offset([505.0 + 1.6] * 4)
    positions = [k - 7.0 + 1.6 for k in CHAIN]
    assert max(abs(e) for e in readout.analog_errors_lsb(CHAIN, positions, [level] * 3)) == pytest.approx(0, abs=1e-9)
    assert readout.analog_errors_lsb(CHAIN, positions, [-7] * 3)[1] == pytest.approx(1.6, abs=1e-9)


@pytest.mark.parametrize("positions", [[512.0] * 3, [512.0] * 5, [512.0, 512.0, 512.0, float("nan")], [512.0, None, 512.0, 512.0]])
def test_garbled_calibration_positions_fail(positions):
    with pytest.raises(readout.RecordError):
        readout.analog_offset(positions)
