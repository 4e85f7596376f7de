import math

import pytest

from conftest import figures, run_command
import leeson
from table import InputError, read_values

K = 1.380649e-23

# round numbers: 300 K, F = 2, Ps = 0.25 mW, f0/(2 Q offset) = 100
CASE = {
    "f0_hz": 2e9,
    "q_loaded": 10,
    "rp_ohm": 500,
    "vpp_v": 1.0,
    "inoise_a": math.sqrt(2 * 4 * K * 300 / 500),
    "temp_c": 26.85,
    "offset_hz": 1e6,
}
FM = {"fm_tune_gain": 50e6, "fm_tune_density": 10e-9}


def run_script(*args):
    return run_command("leeson.py", *args)



def write(path, values):
    path.write_text("# leeson fit\n" + "".join(f"{key} = {value!r}\n" for key, value in values.items()))
    return path


# known answers

def test_tank_term_by_hand():
    result = leeson.leeson(CASE)
    # 2 F k T / Ps = 6.6271152e-17, times 100 squared
    assert result["noise_factor"] == pytest.approx(2, rel=1e-9)
    assert result["pn_tank"] == pytest.approx(10 * math.log10(6.6271152e-13), abs=0.01)
    assert result["pn_tank"] == pytest.approx(-121.787, abs=0.01)
    assert result["pn_1mhz"] == pytest.approx(result["pn_tank"], abs=1e-12)


def test_fm_term_adds_in_power():
    result = leeson.leeson({**CASE, **FM})
    # (50 MHz/V x 10 nV/rtHz) squared over 2 offset squared = 1.25e-13
    assert result["pn_fm_tune"] == pytest.approx(-129.031, abs=0.01)
    assert result["pn_1mhz"] == pytest.approx(10 * math.log10(6.6271152e-13 + 1.25e-13), abs=0.01)
    assert result["pn_1mhz"] == pytest.approx(-121.036, abs=0.01)


def test_two_fm_terms():
    values = {**CASE, **FM, "fm_rppd_gain": 25e6, "fm_rppd_density": 20e-9}
    result = leeson.leeson(values)
    assert result["pn_fm_rppd"] == pytest.approx(result["pn_fm_tune"], abs=1e-9)
    assert result["pn_1mhz"] == pytest.approx(10 * math.log10(6.6271152e-13 + 2.5e-13), abs=0.01)


def test_double_swing_lowers_tank_term_by_6_02_db():
    base = leeson.leeson(CASE)["pn_tank"]
    double = leeson.leeson({**CASE, "vpp_v": 2.0})["pn_tank"]
    assert base - double == pytest.approx(6.0206, abs=1e-3)


def test_double_q_lowers_tank_term_by_6_02_db():
    base = leeson.leeson(CASE)["pn_tank"]
    assert base - leeson.leeson({**CASE, "q_loaded": 20})["pn_tank"] == pytest.approx(6.0206, abs=1e-3)


def test_other_offset_keeps_name():
    result = leeson.leeson({**CASE, "offset_hz": 3e6})
    assert result["pn_1mhz"] == pytest.approx(-121.787 - 20 * math.log10(3), abs=0.01)


def test_command_output(tmp_path):
    result = run_script(write(tmp_path / "fit.txt", {**CASE, **FM}))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pn_1mhz"] == pytest.approx(-121.036, abs=0.01)
    assert values["noise_factor"] == pytest.approx(2, rel=1e-6)
    assert set(values) == {"noise_factor", "pn_tank", "pn_fm_tune", "pn_1mhz"}


def test_comments_and_blank_lines(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text("# fit\n\n" + "".join(f"{key} = {value!r}  # note\n" for key, value in CASE.items()))
    assert leeson.leeson(read_values(path))["pn_tank"] == pytest.approx(-121.787, abs=0.01)


# rejected values

@pytest.mark.parametrize("key", ["f0_hz", "q_loaded", "rp_ohm", "vpp_v", "inoise_a", "temp_c", "offset_hz"])
def test_missing_key(key):
    values = {name: value for name, value in CASE.items() if name != key}
    with pytest.raises(InputError):
        leeson.leeson(values)


@pytest.mark.parametrize("key", ["f0_hz", "q_loaded", "rp_ohm", "vpp_v", "inoise_a", "offset_hz"])
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_non_positive_value(key, value):
    with pytest.raises(InputError):
        leeson.leeson({**CASE, key: value})


@pytest.mark.parametrize("extra", [
    {"fm_tune_gain": 50e6},
    {"fm_tune_density": 10e-9},
    {"fm_tune_gain": 50e6, "fm_tune_density": 0.0},
    {"fm_tune_gian": 50e6, "fm_tune_density": 10e-9},
])
def test_bad_fm_term(extra):
    with pytest.raises(InputError):
        leeson.leeson({**CASE, **extra})


# bad input

def test_duplicate_key_fails(tmp_path):
    path = write(tmp_path / "fit.txt", CASE)
    path.write_text(path.read_text() + "q_loaded = 12\n")
    result = run_script(path)
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("line", [
    "q_loaded = ten", "q_loaded 10", "q_loaded = nan", "q_loaded = 1e999", "= 10", "q_loaded = 1 2",
])
def test_garbled_line_fails(tmp_path, line):
    path = write(tmp_path / "fit.txt", CASE)
    path.write_text(path.read_text().replace("q_loaded = 10\n", line + "\n"))
    with pytest.raises(InputError):
        read_values(path)
    result = run_script(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_missing_key_fails_as_command(tmp_path):
    result = run_script(write(tmp_path / "fit.txt", {k: v for k, v in CASE.items() if k != "rp_ohm"}))
    assert result.returncode == 1
    assert result.stdout == ""


def test_empty_file_fails(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text("")
    result = run_script(path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode == 1
    assert result.stdout == ""
