import importlib.util

import numpy as np
import pytest

from conftest import ROOT, figures, run_command
from table import InputError

# load by path, because the coverage package of the same name may already be imported
spec = importlib.util.spec_from_file_location("band_coverage", ROOT / "scripts" / "coverage.py")
coverage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coverage)


def run_script(*args):
    return run_command("coverage.py", *args)



def bands(ranges_mhz):
    # two rows per band, the frequency falling from 0.2 to 1.0 V
    band, vtune, freq = [], [], []
    for code, (low, high) in enumerate(ranges_mhz):
        band += [code, code]
        vtune += [0.2, 1.0]
        freq += [high * 1e6, low * 1e6]
    return np.array(band, float), np.array(vtune), np.array(freq)


def table_text(band, vtune, freq):
    rows = "".join(f"{b:g} {v:g} {f:.12g}\n" for b, v, f in zip(band, vtune, freq))
    return "# coverage points\nband vtune freq_hz\n" + rows


def ladder(cut_2=0, cut_5=0):
    # eight bands of 30 MHz, 10 MHz overlap, the tops of bands 2 and 5 lowered (MHz) to open gaps
    ranges = [[2350 + 20 * code, 2380 + 20 * code] for code in range(8)]
    ranges[2][1] -= cut_2
    ranges[5][1] -= cut_5
    return ranges


def margin(ranges, target=(2.36e9, 2.50e9)):
    return coverage.coverage(*bands(ranges), target)["margin_mhz"]


# known margins

def test_overlapping_bands():
    result = coverage.coverage(*bands(ladder()))
    # worst point is the centre of each 10 MHz overlap
    assert result["margin_mhz"] == pytest.approx(5, abs=1e-9)
    assert result["f_low_ghz"] == pytest.approx(2.35, abs=1e-12)
    assert result["f_high_ghz"] == pytest.approx(2.52, abs=1e-12)
    assert result["band_count"] == 8


def test_gap_between_bands_2_and_3_is_worst():
    assert margin(ladder(20, 16)) == pytest.approx(-5, abs=1e-9)


def test_gap_between_bands_5_and_6_is_worst():
    assert margin(ladder(16, 20)) == pytest.approx(-5, abs=1e-9)


def test_target_low_end_not_reached():
    ranges = [(2365, 2420), (2400, 2460), (2440, 2510)]
    assert margin(ranges) == pytest.approx(-5, abs=1e-9)


def test_target_high_end_not_reached():
    ranges = [(2350, 2420), (2400, 2460), (2440, 2497)]
    assert margin(ranges) == pytest.approx(-3, abs=1e-9)


def test_end_margin_inside_band():
    ranges = [(2357, 2440), (2400, 2508)]
    # the low target end sits 3 MHz inside the lowest band, the overlap middle 20 MHz
    assert margin(ranges) == pytest.approx(3, abs=1e-9)


def test_narrow_band_inside_overlap_does_not_hide_the_dip():
    # the dip of the wide overlap (2428 MHz) is no midpoint of neighbouring edges,
    # which alone would read 25
    ranges = [(2330, 2450), (2406, 2540), (2420, 2425)]
    assert margin(ranges) == pytest.approx(22, abs=1e-9)


def test_band_rising_with_vtune():
    band, vtune, freq = bands([(2350, 2430), (2420, 2510)])
    rising = freq.reshape(-1, 2)[:, ::-1].ravel()
    result = coverage.coverage(band, vtune, rising)
    assert result["margin_mhz"] == pytest.approx(5, abs=1e-9)
    assert result["f_low_ghz"] == pytest.approx(2.35, abs=1e-12)
    assert result["f_high_ghz"] == pytest.approx(2.51, abs=1e-12)


def test_command_output(tmp_path):
    path = tmp_path / "coverage.txt"
    path.write_text(table_text(*bands(ladder(20, 16))))
    result = run_script(path, "--target", 2.36e9, 2.50e9)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["margin_mhz"] == pytest.approx(-5, abs=1e-6)
    assert values["band_count"] == 8


# band rows

def test_band_with_one_row():
    band, vtune, freq = bands(ladder())
    with pytest.raises(InputError):
        coverage.coverage(band[1:], vtune[1:], freq[1:])


def test_band_with_third_row():
    band, vtune, freq = bands(ladder())
    band, vtune, freq = np.append(band, 3), np.append(vtune, 0.6), np.append(freq, 2.41e9)
    with pytest.raises(InputError):
        coverage.coverage(band, vtune, freq)


def test_band_with_both_rows_at_one_end():
    band, vtune, freq = bands(ladder())
    vtune[1] = 0.2
    with pytest.raises(InputError):
        coverage.coverage(band, vtune, freq)


# bad input

@pytest.mark.parametrize("text", [
    "",
    "band vtune freq_hz\n",
    "band vtune freq_hz\n0 0.2 2.4e9\n0 1.0 x\n",
    "band vtune freq_hz\n0 0.2 2.4e9\n0 1.0\n",
    "band vtune freq_hz\n0 0.2 2.4e9 7\n0 1.0 2.3e9\n",
    "band freq_hz\n0 2.4e9\n0 2.3e9\n",
    "band vtune freq_hz\n0 0.2 2.4e9\n0 1.0 -inf\n",
    "band vtune freq_hz\n0 0.2 2.4e9\n",
])
def test_garbled_input_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    result = run_script(path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode == 1
    assert result.stdout == ""
