# ==============================================================================
# test_ramp.py    known answers for INL and DNL from a ramp
# ==============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "model"))
import ramp  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CODES = np.arange(1, 1024)
FINE = 0.01


def transitions(errors=None):
    """Ideal levels k - 0.5 for k = 1..1023, moved by errors {code: LSB}."""
    levels = CODES - 0.5
    for code, error in (errors or {}).items():
        levels[code - 1] += error
    return levels


def convert(levels, step):
    inputs = -2.0 + step * np.arange(int(1028 / step))
    return inputs, np.searchsorted(levels, inputs, side="right")


# ------------------------------------------------------------------------------
# Ideal and gain
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("step", [0.3, 0.07])
def test_ideal_quantiser_within_the_step(step):
    result = ramp.static_linearity(*convert(transitions(), step))
    assert result.max_inl_lsb <= step
    assert result.max_dnl_lsb <= step
    assert result.lsb == pytest.approx(1.0, abs=step / 1022)
    assert np.isnan(result.inl[0]) and np.isnan(result.dnl[0]) and np.isnan(result.dnl[1023])
    assert result.inl[1] == 0 and result.inl[1023] == pytest.approx(0, abs=1e-9)


def test_gain_is_not_linearity_error():
    inputs = -2.0 + FINE * np.arange(102800)
    codes = np.clip(np.floor(1.02 * inputs + 0.5), 0, 1023)
    result = ramp.static_linearity(inputs, codes)
    assert result.lsb == pytest.approx(1 / 1.02, rel=1e-4)
    assert result.max_inl_lsb < 2 * FINE
    assert result.max_dnl_lsb < 3 * FINE


def test_converter_without_code_zero():
    """A ramp of a converter whose lowest code is 1, judged from T(2)."""
    levels = transitions({512: 0.3})
    inputs, codes = convert(levels, FINE)
    codes = np.maximum(codes, 1)
    with pytest.raises(ramp.RecordError, match="starts at code 1"):
        ramp.static_linearity(inputs, codes)
    result = ramp.static_linearity(inputs, codes, first=1)
    assert np.isnan(result.inl[1]) and np.isnan(result.dnl[1])
    assert result.inl[2] == 0
    assert result.inl[512] == pytest.approx(0.3, abs=2 * FINE)
    assert result.max_inl_lsb == pytest.approx(0.3, abs=2 * FINE)


# ------------------------------------------------------------------------------
# Known errors
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("height", [0.4, -0.4])
def test_parabolic_bow(height):
    bow = height * (1 - ((CODES - 512) / 511) ** 2)
    result = ramp.static_linearity(*convert(transitions(dict(zip(CODES, bow))), FINE))
    assert result.inl[512] == pytest.approx(height, abs=FINE)
    assert result.inl[256] == pytest.approx(height * (1 - (256 / 511) ** 2), abs=FINE)
    assert result.max_inl_lsb == pytest.approx(0.4, abs=FINE)
    assert result.max_dnl_lsb < 2 * FINE


def test_missing_code():
    # code 300 is never given, so code 299 is two LSB wide
    inputs, codes = convert(transitions({300: 1.0}), FINE)
    assert 300 not in codes
    result = ramp.static_linearity(inputs, codes)
    assert result.dnl[300] == pytest.approx(-1.0, abs=FINE)
    assert result.dnl[299] == pytest.approx(1.0, abs=FINE)
    assert int(np.nanargmin(result.dnl)) == 300
    assert result.inl[300] == pytest.approx(1.0, abs=FINE)
    assert result.max_dnl_lsb == pytest.approx(1.0, abs=FINE)


@pytest.mark.parametrize("first, second", [(0.7, -0.3), (-0.3, 0.7), (-0.7, 0.3), (0.3, -0.7)])
def test_worst_is_picked_in_both_orders(first, second):
    result = ramp.static_linearity(*convert(transitions({200: first, 700: second}), FINE))
    assert result.inl[200] == pytest.approx(first, abs=FINE)
    assert result.inl[700] == pytest.approx(second, abs=FINE)
    assert result.dnl[199] == pytest.approx(first, abs=FINE)
    assert result.dnl[200] == pytest.approx(-first, abs=FINE)
    assert result.max_inl_lsb == pytest.approx(0.7, abs=FINE)
    assert result.max_dnl_lsb == pytest.approx(0.7, abs=FINE)


@pytest.mark.parametrize("first, second", [(0.6, 0.3), (-0.6, -0.3), (0.3, 0.6), (-0.3, -0.6)])
def test_worst_width_is_picked_in_both_orders(first, second):
    # two neighbouring levels moved unequally give widths of unequal sign and size
    result = ramp.static_linearity(*convert(transitions({401: first, 402: second}), FINE))
    widths = [first, second - first, -second]
    assert list(result.dnl[400:403]) == pytest.approx(widths, abs=FINE)
    assert result.max_dnl_lsb == pytest.approx(0.6, abs=FINE)
    assert result.max_inl_lsb == pytest.approx(0.6, abs=FINE)


def test_first_crossing_counts():
    # a code that falls back after its transition leaves the level unchanged
    inputs, codes = convert(transitions(), FINE)
    clean = ramp.static_linearity(inputs, codes)
    index = int(np.searchsorted(codes, 400)) + 3
    codes[index] = 399
    flicker = ramp.static_linearity(inputs, codes)
    assert np.array_equal(flicker.transitions[1:], clean.transitions[1:])


# ------------------------------------------------------------------------------
# Garbled ramps
# ------------------------------------------------------------------------------
def garbled(change):
    inputs, codes = convert(transitions(), 0.5)
    inputs, codes = list(inputs), list(codes)
    change(inputs, codes)
    return inputs, codes


@pytest.mark.parametrize("change, message", [
    (lambda inputs, codes: codes.pop(), "inputs against"),
    (lambda inputs, codes: inputs.__setitem__(40, inputs[38]), "does not rise at sample 40"),
    (lambda inputs, codes: inputs.__setitem__(40, inputs[39]), "does not rise at sample 40"),
    (lambda inputs, codes: inputs.__setitem__(9, float("nan")), "not a number"),
    (lambda inputs, codes: codes.__setitem__(9, "x"), "not numbers"),
    (lambda inputs, codes: codes.__setitem__(9, None), "not a number"),
    (lambda inputs, codes: codes.__setitem__(900, 449.5), "not a whole number"),
    (lambda inputs, codes: codes.__setitem__(-1, 1024), "outside 0 to 1023"),
    (lambda inputs, codes: codes.__setitem__(0, -1), "outside 0 to 1023"),
    (lambda inputs, codes: codes.__setitem__(slice(0, 6), [3] * 6), "starts at code 3"),
    (lambda inputs, codes: codes.__setitem__(slice(-8, None), [1020] * 8), "short of 1023"),
])
def test_garbled_ramp_fails(change, message):
    with pytest.raises(ramp.RecordError, match=message):
        ramp.static_linearity(*garbled(change))


def test_single_jump_fails():
    with pytest.raises(ramp.RecordError, match="same input"):
        ramp.static_linearity([0.0, 1.0, 2.0], [0, 1023, 1023])


def test_ramp_file_reads(tmp_path):
    inputs, codes = convert(transitions({300: 1.0}), 0.25)
    path = tmp_path / "ramp.txt"
    path.write_text("".join(f"{value:.2f} {code}\n" for value, code in zip(inputs, codes)))
    result = ramp.static_linearity(*ramp.read_ramp(path))
    assert result.dnl[300] == pytest.approx(-1.0, abs=0.25)


@pytest.mark.parametrize("name, message", [("ramp_garbled.txt", "line 4"), ("sine_codes_empty.txt", "empty"),
                                           ("ramp_absent.txt", "cannot be read")])
def test_garbled_ramp_file_fails(name, message):
    with pytest.raises(ramp.RecordError, match=message):
        ramp.read_ramp(CASES / name)


# ------------------------------------------------------------------------------
# Transitions from the ladder levels
# ------------------------------------------------------------------------------
REGISTERS = np.arange(1024)
TIGHT = 1e-6


def ladder(errors=None):
    """Ideal levels r + 0.5 LSB for r = 0..1023, moved by errors {register: LSB}."""
    levels = REGISTERS + 0.5
    for register, error in (errors or {}).items():
        levels[register] += error
    return levels


def test_ideal_ladder_transitions():
    transitions = ramp.ladder_transitions(ladder())
    assert np.all(np.isnan(transitions[:2]))
    assert np.array_equal(transitions[2:], np.arange(2, 1024) - 0.5)
    result = ramp.linearity(transitions, first=1)
    assert result.max_inl_lsb == pytest.approx(0, abs=1e-9)
    assert result.lsb == pytest.approx(1.0, abs=1e-12)


def test_known_inl_is_read_exactly():
    # register 299 sets the transition to raw code 300; a ramp of eight steps
    # a code, on the code grid, reads this 0.518 LSB as 0.500
    levels = ladder({299: -0.518})
    result = ramp.linearity(ramp.ladder_transitions(levels), first=1)
    assert result.inl[300] == pytest.approx(-0.518, abs=TIGHT)
    assert result.max_inl_lsb == pytest.approx(0.518, abs=TIGHT)
    inputs = np.arange(-16, 8208) / 8 + TIGHT
    stepped = ramp.static_linearity(inputs, ramp.raw_codes(levels, inputs), first=1)
    assert stepped.max_inl_lsb == pytest.approx(0.5, abs=TIGHT)


@pytest.mark.parametrize("first, second", [(0.7, -0.3), (-0.3, 0.7), (-0.7, 0.3), (0.3, -0.7)])
def test_worst_level_is_picked_in_both_orders(first, second):
    result = ramp.linearity(ramp.ladder_transitions(ladder({200: first, 700: second})), first=1)
    assert result.inl[201] == pytest.approx(first, abs=TIGHT)
    assert result.inl[701] == pytest.approx(second, abs=TIGHT)
    assert result.dnl[200] == pytest.approx(first, abs=TIGHT)
    assert result.dnl[201] == pytest.approx(-first, abs=TIGHT)
    assert result.max_inl_lsb == pytest.approx(0.7, abs=TIGHT)
    assert result.max_dnl_lsb == pytest.approx(0.7, abs=TIGHT)


def test_non_monotonic_ladder_agrees_with_a_fine_ramp():
    # register 300 below register 299: the search skips codes, and the first
    # crossing of each code is still exact
    levels = ladder({300: -1.6, 600: 1.3})
    exact = ramp.ladder_transitions(levels)
    inputs = -2.0 + 0.001 * (np.arange(1028000) + 0.5)
    fine = ramp.static_linearity(inputs, ramp.raw_codes(levels, inputs), first=1)
    assert np.nanmax(np.abs(fine.transitions[2:] - exact[2:])) < 0.001
    assert ramp.linearity(exact, first=1).max_inl_lsb == pytest.approx(fine.max_inl_lsb, abs=0.002)


@pytest.mark.parametrize("change, message", [
    (lambda levels: levels[:-1], "1023 ladder levels"),
    (lambda levels: np.append(levels, 1024.5), "1025 ladder levels"),
    (lambda levels: np.where(REGISTERS == 17, np.nan, levels), "register 17 is missing"),
    (lambda levels: [str(level) for level in levels[:-1]] + ["x"], "not numbers"),
])
def test_garbled_levels_fail(change, message):
    with pytest.raises(ramp.RecordError, match=message):
        ramp.ladder_transitions(change(ladder()))


def test_ramp_codes_must_match_the_search():
    levels = ladder({450: 0.3})
    inputs = np.arange(-16, 8208) / 8 + 1 / 16
    codes = ramp.raw_codes(levels, inputs)
    ramp.check_codes(inputs, codes, codes.copy())
    moved = codes.copy()
    moved[int(np.searchsorted(codes, 451))] -= 1
    with pytest.raises(ramp.RecordError, match="1 of 8224 ramp codes differ"):
        ramp.check_codes(inputs, moved, codes)
    with pytest.raises(ramp.RecordError, match="8223 codes against 8224"):
        ramp.check_codes(inputs, codes[:-1], codes)


# ------------------------------------------------------------------------------
# Through the model
# ------------------------------------------------------------------------------
@pytest.fixture
def model_inl():
    import model_run
    import run_model_inl
    assert model_run.RUNNER.is_file(), f"{model_run.RUNNER} missing, build it with make model-sim"
    return run_model_inl, model_run.LSB


def test_model_reads_known_inl(model_inl, tmp_path):
    bench, lsb = model_inl
    result, stepped, values = bench.model_linearity(tmp_path, ladder({299: -0.518}) * lsb)
    assert values["stored_offset"] == 0
    assert result.max_inl_lsb == pytest.approx(0.518, abs=TIGHT)
    assert stepped.max_inl_lsb == pytest.approx(0.5, abs=TIGHT)


@pytest.mark.parametrize("shift, offset", [(0.6, -1), (-0.6, 1)])
def test_model_judges_raw_codes_whatever_the_offset(model_inl, tmp_path, shift, offset):
    # a ladder moved as a whole changes the stored offset and no INL
    bench, lsb = model_inl
    result, stepped, values = bench.model_linearity(tmp_path, (ladder({200: 0.25}) + shift) * lsb)
    assert values["stored_offset"] == offset
    assert stepped is None
    assert result.inl[201] == pytest.approx(0.25, abs=TIGHT)
    assert result.max_inl_lsb == pytest.approx(0.25, abs=TIGHT)


@pytest.mark.parametrize("change, message", [
    (lambda levels: np.where(REGISTERS == 1023, 1026.5, levels), "outside the ramp"),
    (lambda levels: levels[:1000], "1000 ladder levels"),
])
def test_model_ramp_with_a_bad_ladder_fails(model_inl, tmp_path, change, message):
    bench, lsb = model_inl
    with pytest.raises(ramp.RecordError, match=message):
        bench.model_linearity(tmp_path, change(ladder()) * lsb)
