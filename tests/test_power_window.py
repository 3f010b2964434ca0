# ==============================================================================
# test_power_window.py    averaging window of the power bench
# ==============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches" / "power"))
import run_power  # noqa: E402

TCLK = 1 / 240e3


def test_window_is_one_conversion_from_the_first_code():
    start, end = run_power.power_window(318.76e-6, TCLK, 370e-6)
    assert start == pytest.approx(318.76e-6, abs=1e-12)
    assert end - start == pytest.approx(50e-6, rel=1e-9)


def test_first_release_run_is_cut():
    # the converter deck stopped 76 cycles after release, at 331.7 us
    with pytest.raises(run_power.WindowError, match="passes the end"):
        run_power.power_window(318.76e-6, TCLK, 331.667e-6)


def test_window_may_end_exactly_at_the_last_point():
    run_power.power_window(318.76e-6, TCLK, 318.76e-6 + 12 * TCLK)
    with pytest.raises(run_power.WindowError):
        run_power.power_window(318.76e-6, TCLK, 318.76e-6 + 11.99 * TCLK)


@pytest.mark.parametrize("arguments", [(float("nan"), TCLK, 400e-6), (None, TCLK, 400e-6), (318.76e-6, 0, 400e-6),
                                       (318.76e-6, TCLK, float("inf")), (-1e-6, TCLK, 400e-6), (318.76e-6, TCLK, "400u")])
def test_missing_or_garbled_times_fail(arguments):
    with pytest.raises(run_power.WindowError):
        run_power.power_window(*arguments)
