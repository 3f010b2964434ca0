# ==============================================================================
# test_model_run.py    chain model runner on ideal and garbled parameters
# ==============================================================================
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNNER = ROOT / "build" / "model" / "alars_model_run.vvp"
LSB = 1.2 / 1024
SETTINGS = [1, 37, 192, 283, 375, 466, 512, 558, 649, 741, 832, 1000, 1022]


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
@pytest.fixture
def ideal(tmp_path):
    path = tmp_path / "ideal_params.txt"
    subprocess.run([sys.executable, str(ROOT / "model" / "ideal_params.py"), str(path)], check=True)
    return path


def edited(ideal, tmp_path, edit):
    lines = edit(ideal.read_text().splitlines())
    path = tmp_path / "edited_params.txt"
    path.write_text("".join(line + "\n" for line in lines))
    return path


def replaced(key, text):
    return lambda lines: [text if line.split()[0] == key else line for line in lines]


def run(params, tmp_path, inputs, *options):
    assert RUNNER.is_file(), f"{RUNNER} missing, build it with make model-sim"
    input_path = tmp_path / "inputs.txt"
    codes_path = tmp_path / "codes.txt"
    input_path.write_text("".join(f"{value!r}\n" for value in inputs))
    result = subprocess.run(["vvp", "-N", str(RUNNER), f"+params={params}", f"+input={input_path}",
                             f"+codes={codes_path}", *options],
                            capture_output=True, text=True, timeout=300)
    return result, codes_path


def codes_of(result, codes_path, count):
    assert result.returncode == 0, result.stdout + result.stderr
    rows = [line.split() for line in codes_path.read_text().splitlines()]
    assert [int(index) for index, _ in rows] == list(range(count))
    return [int(code) for _, code in rows]


def centre(code):
    return (code - 512) * LSB / 8


# ------------------------------------------------------------------------------
# Ideal chain
# ------------------------------------------------------------------------------
def test_ideal_chain_converts_code_centres(ideal, tmp_path):
    inputs = [centre(code) for code in SETTINGS] + [-0.1, 0.1]
    result, codes_path = run(ideal, tmp_path, inputs)
    assert codes_of(result, codes_path, len(inputs)) == SETTINGS + [1, 1023]
    summary = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert summary == {"stored_offset": "0", "cal_overflow": "0", "first_valid_cycles": "75",
                       "conversions": str(len(inputs))}


def test_ideal_front_keeps_only_the_ladder(ideal, tmp_path):
    def distorted(lines):
        lines = replaced("cmp", "cmp 0.6 0.005")(lines)
        lines = replaced("sub_cal", "sub_cal 0.63")(lines)
        return [f"sub {line.split()[1]} {0.6 + 7.0 * float(line.split()[1])!r}" if line.startswith("sub ")
                else line for line in lines]
    params = edited(ideal, tmp_path, distorted)
    inputs = [centre(code) for code in SETTINGS]
    result, codes_path = run(params, tmp_path, inputs)
    assert codes_of(result, codes_path, len(inputs)) != SETTINGS
    result, codes_path = run(params, tmp_path, inputs, "+ideal_front=1")
    assert codes_of(result, codes_path, len(inputs)) == SETTINGS


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
def test_noise_follows_the_seed(ideal, tmp_path):
    params = edited(ideal, tmp_path, replaced("noise_comparator", f"noise_comparator {2 * LSB!r}"))
    inputs = [centre(512) + 0.3 * LSB / 8 * (index % 7) for index in range(64)]
    first = codes_of(*run(params, tmp_path, inputs, "+seed=3"), len(inputs))
    again = codes_of(*run(params, tmp_path, inputs, "+seed=3"), len(inputs))
    other = codes_of(*run(params, tmp_path, inputs, "+seed=4"), len(inputs))
    quiet = codes_of(*run(params, tmp_path, inputs, "+noise=0"), len(inputs))
    assert first == again
    assert first != other
    assert quiet == codes_of(*run(ideal, tmp_path, inputs), len(inputs))


# ------------------------------------------------------------------------------
# Garbled parameters and inputs
# ------------------------------------------------------------------------------
GARBLED = {
    "unknown key": replaced("droop", "drop 0.0"),
    "missing key": lambda lines: [line for line in lines if not line.startswith("noise_ktc ")],
    "table out of order": lambda lines: [line for line in lines if line.startswith("sub ")][::-1]
                                        + [line for line in lines if not line.startswith("sub ")],
    "short ladder": lambda lines: [line for line in lines if line != lines[-6]],
    "ladder out of order": lambda lines: [line.replace("ladder 5 ", "ladder 6 ") for line in lines],
    "not a number": replaced("lsb", "lsb 0.0011x"),
    "extra number": replaced("droop", "droop 0.0 1.0"),
    "repeated key": lambda lines: lines + ["droop 1.0"],
    "blank line": lambda lines: lines[:3] + [""] + lines[3:],
    "one sub point": lambda lines: [line for line in lines if not line.startswith("sub ")] + ["sub 0.0 0.6"],
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_garbled_parameters_stop_the_run(ideal, tmp_path, name):
    params = edited(ideal, tmp_path, GARBLED[name])
    result, _ = run(params, tmp_path, [0.0])
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr


def test_missing_parameter_file_stops_the_run(tmp_path):
    result, _ = run(tmp_path / "absent.txt", tmp_path, [0.0])
    assert result.returncode != 0


def test_garbled_input_stops_the_run(ideal, tmp_path):
    input_path = tmp_path / "inputs.txt"
    input_path.write_text("0.001\n0.00x2\n")
    result = subprocess.run(["vvp", "-N", str(RUNNER), f"+params={ideal}", f"+input={input_path}",
                             f"+codes={tmp_path / 'codes.txt'}"], capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
