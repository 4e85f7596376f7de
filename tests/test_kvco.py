import numpy as np
import pytest

from conftest import figures, run_command
import kvco
from table import InputError

VTUNE = np.round(np.arange(0.15, 1.0501, 0.05), 6)


def run_script(*args):
    return run_command("kvco.py", *args)


def write(path, text):
    path.write_text(text)
    return path


def table_text(vtune, freq, header="vtune freq_hz"):
    rows = "".join(f"{v:.6g} {f:.12g}\n" for v, f in zip(vtune, freq))
    return f"# kvco sweep\n{header}\n{rows}"



def piecewise(slopes, knots):
    # frequency from piecewise constant slopes in MHz/V, falling for positive slopes
    freq = [2.45e9]
    for low, high in zip(VTUNE[:-1], VTUNE[1:]):
        middle = (low + high) / 2
        slope = slopes[np.searchsorted(knots, middle)]
        freq.append(freq[-1] - slope * 1e6 * (high - low))
    return np.array(freq)


# known slopes

def test_linear_falling():
    result = kvco.kvco(VTUNE, 2.45e9 - 80e6 * VTUNE)
    assert result["kvco_min"] == pytest.approx(80, abs=1e-6)
    assert result["kvco_max"] == pytest.approx(80, abs=1e-6)
    assert result["kvco_mean"] == pytest.approx(80, abs=1e-6)


def test_linear_rising_reads_negative():
    result = kvco.kvco(VTUNE, 2.40e9 + 80e6 * VTUNE)
    assert result["kvco_min"] == pytest.approx(-80, abs=1e-6)
    assert result["kvco_max"] == pytest.approx(-80, abs=1e-6)
    assert result["kvco_mean"] == pytest.approx(-80, abs=1e-6)


def test_flat_below_low_end_shows_in_end_slope():
    # every pair inside the span is at 80, only the centred slope at 0.2 V sees the flat part
    freq = piecewise([0, 80], [0.2])
    result = kvco.kvco(VTUNE, freq)
    assert result["kvco_min"] == pytest.approx(40, abs=1e-6)
    assert result["kvco_max"] == pytest.approx(80, abs=1e-6)
    assert result["kvco_mean"] == pytest.approx(80, abs=1e-6)


def test_flat_above_high_end_shows_in_end_slope():
    freq = piecewise([80, 0], [1.0])
    result = kvco.kvco(VTUNE, freq)
    assert result["kvco_min"] == pytest.approx(40, abs=1e-6)
    assert result["kvco_max"] == pytest.approx(80, abs=1e-6)


def test_smallest_slope_at_low_end():
    freq = piecewise([30, 60, 100], [0.3, 0.8])
    result = kvco.kvco(VTUNE, freq)
    assert result["kvco_min"] == pytest.approx(30, abs=1e-6)
    assert result["kvco_max"] == pytest.approx(100, abs=1e-6)


def test_smallest_slope_at_high_end():
    freq = piecewise([100, 60, 30], [0.4, 0.9])
    result = kvco.kvco(VTUNE, freq)
    assert result["kvco_min"] == pytest.approx(30, abs=1e-6)
    assert result["kvco_max"] == pytest.approx(100, abs=1e-6)


def test_local_reversal_is_negative():
    freq = piecewise([80, -20, 80], [0.5, 0.6])
    result = kvco.kvco(VTUNE, freq)
    assert result["kvco_min"] == pytest.approx(-20, abs=1e-6)
    assert result["kvco_max"] == pytest.approx(80, abs=1e-6)


def test_steep_pair_outside_span_is_ignored():
    freq = piecewise([300, 80, 300], [0.2, 1.0])
    result = kvco.kvco(VTUNE, freq)
    assert result["kvco_min"] == pytest.approx(80, abs=1e-6)
    assert result["kvco_max"] == pytest.approx(190, abs=1e-6)


def test_mean_interpolates_span_ends():
    freq = 2.45e9 - 50e6 * VTUNE - 40e6 * VTUNE ** 2
    result = kvco.kvco(VTUNE, freq, (0.22, 0.97))
    low, high = np.interp([0.22, 0.97], VTUNE, freq)
    assert result["kvco_mean"] == pytest.approx(-(high - low) / 0.75 / 1e6, rel=1e-9)


def test_unsorted_input_with_extra_column(tmp_path):
    order = np.random.default_rng(1).permutation(VTUNE.size)
    freq = 2.45e9 - 80e6 * VTUNE
    rows = "".join(f"{VTUNE[i]:.6g} 0.5 {freq[i]:.12g}\n" for i in order)
    path = write(tmp_path / "sweep.txt", "vtune tank_vpp freq_hz\n" + rows)
    result = run_script(path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["kvco_min"] == pytest.approx(80, abs=1e-3)
    assert values["kvco_max"] == pytest.approx(80, abs=1e-3)


# span handling

def test_no_point_below_span():
    with pytest.raises(InputError):
        kvco.kvco(VTUNE[1:], 2.45e9 - 80e6 * VTUNE[1:])


def test_no_point_above_span():
    with pytest.raises(InputError):
        kvco.kvco(VTUNE[:-1], 2.45e9 - 80e6 * VTUNE[:-1])


def test_duplicated_vtune():
    vtune = np.append(VTUNE, 0.5)
    with pytest.raises(InputError):
        kvco.kvco(vtune, 2.45e9 - 80e6 * vtune)


def test_span_option(tmp_path):
    freq = piecewise([30, 80], [0.3])
    path = write(tmp_path / "sweep.txt", table_text(VTUNE, freq))
    result = run_script(path, "--span", 0.4, 0.9)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["kvco_min"] == pytest.approx(80, abs=1e-3)


# bad input

@pytest.mark.parametrize("text", [
    "",
    "# comment only\n",
    "vtune freq_hz\n",
    "vtune freq_hz\n0.2 2.4e9\n0.3 abc\n",
    "vtune freq_hz\n0.2 2.4e9\n0.3 2.39e9 1\n",
    "vtune freq_hz\n0.2 2.4e9\n0.3\n",
    "vtune freq_hz\n0.2 2.4e9\n0.3 nan\n",
    "vtune freq_hz\n0.2 2.4e9\n0.3 inf\n",
    "vtune freq\n0.2 2.4e9\n0.3 2.39e9\n",
])
def test_garbled_input_fails(tmp_path, text):
    result = run_script(write(tmp_path / "bad.txt", text))
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_outside_point_fails_as_command(tmp_path):
    path = write(tmp_path / "short.txt", table_text(VTUNE[1:], 2.45e9 - 80e6 * VTUNE[1:]))
    result = run_script(path)
    assert result.returncode == 1
    assert result.stdout == ""
