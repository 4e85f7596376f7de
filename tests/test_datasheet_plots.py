import math
import struct
import zlib

import numpy as np
import pytest

from conftest import run_command
import datasheet_plots
import kvco
import leeson
from table import InputError

PLOTS = ("tuning.png", "kvco.png", "wakeup.png", "phase_noise.png")
VTUNE = np.round(np.arange(0.15, 1.0501, 0.05), 6)
VDD = 1.2
STEP = 20e-12
CARRIER = 2.5e9
T_EN, T_SETTLE_RISE, T_CORE, T_SETTLE, T_READY = 10e-9, 20e-9, 50e-9, 150e-9, 300e-9
LEESON = {
    "f0_hz": 2.45e9, "q_loaded": 8, "rp_ohm": 550, "vpp_v": 2.0, "inoise_a": 1.4e-11,
    "offset_hz": 1e6, "temp_c": 27, "fm_tune_gain": 4e7, "fm_tune_density": 1.3e-8,
    "fm_core_gain": 2.9e10, "fm_core_density": 8e-11,
}
# inoise scale at each tune point, so that the middle point is the noisiest
INOISE_SCALE = (1.0, 1.5, 1.2)


def run_script(*args):
    return run_command("datasheet_plots.py", *args)


def slope(corner, band):
    return 40 + 10 * band + {"tt": 0, "slow": -8, "fast": 8}[corner]


def write_cells(folder, extracted=True):
    folder.mkdir(parents=True)
    first = datasheet_plots.EXTRACTED if extracted else "* jamtank_oscillator"
    (folder / "cells.spice").write_text(f"* The cells of bench test\n{first}\n.subckt jamtank_oscillator a b\n.ends\n")


def write_table(path, columns):
    rows = np.column_stack(list(columns.values()))
    path.write_text(" ".join(columns) + "\n" + "".join(" ".join(f"{v:.10e}" for v in row) + "\n" for row in rows))


def wake_record():
    time = np.arange(round(400e-9 / STEP)) * STEP
    swing = np.where(time > T_CORE, 1.6 * (1 - np.exp(-(time - T_CORE) / 30e-9)), 0.0)
    levels = {name: np.where(time >= start, VDD, 0.0) for name, start in
              (("en", T_EN), ("core_en", T_CORE), ("ready", T_READY))}
    return {"time": time, "vdiff": swing / 2 * np.sin(2 * np.pi * CARRIER * time),
            "en": levels["en"], "settle": np.where((time >= T_SETTLE_RISE) & (time < T_SETTLE), VDD, 0.0),
            "core_en": levels["core_en"], "ready": levels["ready"], "icoil": np.full(time.size, 3e-3)}


def leeson_values(band, point):
    values = dict(LEESON, inoise_a=LEESON["inoise_a"] * INOISE_SCALE[point] * (1 + 0.1 * band))
    values["f0_hz"] -= band * 20e6
    return values


def make_run(root):
    spec = root / "spec"
    rows = []
    for corner in datasheet_plots.TUNE_CORNERS:
        for band in datasheet_plots.BANDS:
            folder = spec / "band" / f"{corner}_band_{band}"
            write_cells(folder)
            freq = 2.6e9 - band * 30e6 - slope(corner, band) * 1e6 * VTUNE
            write_table(folder / "points.txt", {"vtune": VTUNE, "freq_hz": freq, "tank_vpp": np.full(VTUNE.size, 2.0)})
            rows += [f"kvco_min,{corner} band={band},{slope(corner, band)},MHz/V,configured",
                     f"kvco_max,{corner} band={band},{slope(corner, band)},MHz/V,configured"]

    folder = spec / "wakeup" / "tt"
    write_cells(folder)
    (folder / "run.sp").write_text(f"* run at tt, {VDD} V, 27 C\n.param vdd={VDD}\n.include cells.spice\n"
                                   f".param steady_state=0\n.param vdd={VDD}\n")
    write_table(folder / "wake.txt", wake_record())
    rows.append(f"wakeup_time,tt,{(T_READY - T_EN) * 1e9!r},ns,configured")

    for corner in datasheet_plots.NOISE_CORNERS:
        for band in datasheet_plots.NOISE_BANDS:
            folder = spec / "phase_noise" / f"{corner}_band_{band}"
            write_cells(folder)
            (folder / "run.sp").write_text("* run\n.control\nforeach vt 0.2 0.6 1.0\nend\n.endc\n")
            for point in range(3):
                values = leeson_values(band, point)
                (folder / f"leeson_{point + 1}").write_text("".join(f"{k} = {v!r}\n" for k, v in values.items()))
                rows.append(f"phase_noise,{corner} band={band},{leeson.leeson(values)['pn_1mhz']!r},dBc/Hz,configured")

    # a neighbouring corner whose name starts like another must not be taken for it
    rows.append("kvco_min,slow_cold band=0,1.0,MHz/V,configured")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(rows) + "\n")
    return root


@pytest.fixture
def run_root(tmp_path):
    return make_run(tmp_path / "run")


def png_facts(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    text, offset = {}, 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        body = data[offset + 8:offset + 8 + length]
        if kind == b"tEXt":
            key, _, value = body.partition(b"\0")
            text[key.decode()] = value.decode("latin-1")
        elif kind == b"zTXt":
            key, _, value = body.partition(b"\0")
            text[key.decode()] = zlib.decompress(value[1:]).decode("latin-1")
        offset += 12 + length
    return width, height, len(data), text


def failure(run_root, tmp_path):
    out = tmp_path / "plots"
    result = run_script(run_root, out)
    assert result.returncode == 1, result.stdout
    assert result.stderr.startswith("error: ")
    assert not out.exists()
    return result.stderr


# whole runs

def test_plots_written(run_root, tmp_path):
    out = tmp_path / "plots"
    result = run_script(run_root, out)
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        width, height, size, text = png_facts(out / name)
        assert (width, height) == (640, 400)
        assert size < 60_000
        assert text["Software"] == "scripts/datasheet_plots.py"
        assert "Generated by scripts/datasheet_plots.py" in text["Description"]
        assert "extracted oscillator group" in text["Title"]


def test_help_names_generator():
    result = run_script("--help")
    assert result.returncode == 0
    assert "generated by scripts/datasheet_plots.py" in " ".join(result.stdout.split())


def test_band_folder_with_float_value(run_root, tmp_path):
    folder = run_root / "spec" / "band" / "fast_band_3"
    folder.rename(folder.with_name("fast_band_3.0"))
    assert run_script(run_root, tmp_path / "plots").returncode == 0


# missing and garbled inputs

def test_missing_points_file(run_root, tmp_path):
    (run_root / "spec" / "band" / "slow_band_3" / "points.txt").unlink()
    assert "slow_band_3/points.txt" in failure(run_root, tmp_path)


def test_missing_corner(run_root, tmp_path):
    for band in datasheet_plots.BANDS:
        folder = run_root / "spec" / "band" / f"fast_band_{band}"
        for path in folder.iterdir():
            path.unlink()
        folder.rmdir()
    assert "no band run at fast band 0" in failure(run_root, tmp_path)


def test_missing_noise_corner(run_root, tmp_path):
    for band in datasheet_plots.NOISE_BANDS:
        folder = run_root / "spec" / "phase_noise" / f"slow_band_{band}"
        folder.rename(folder.with_name(f"slow_cold_band_{band}"))
    assert "no phase_noise run at slow band 0" in failure(run_root, tmp_path)


def test_garbled_points_file(run_root, tmp_path):
    path = run_root / "spec" / "band" / "tt_band_5" / "points.txt"
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e+09", "e+0x")
    path.write_text("\n".join(lines) + "\n")
    assert "not a finite number" in failure(run_root, tmp_path)


def test_short_row_in_wake_record(run_root, tmp_path):
    path = run_root / "spec" / "wakeup" / "tt" / "wake.txt"
    text = path.read_text()
    path.write_text(text + "1.0e-6 0.1 1.2\n")
    assert "fields where the header has" in failure(run_root, tmp_path)


def test_missing_wake_column(run_root, tmp_path):
    path = run_root / "spec" / "wakeup" / "tt" / "wake.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("ready", "readx")] + lines[1:]) + "\n")
    assert "missing column ready" in failure(run_root, tmp_path)


def test_missing_vdd(run_root, tmp_path):
    path = run_root / "spec" / "wakeup" / "tt" / "run.sp"
    path.write_text(path.read_text().replace(".param vdd", "* vdd"))
    assert ".param vdd" in failure(run_root, tmp_path)


def test_two_supplies(run_root, tmp_path):
    path = run_root / "spec" / "wakeup" / "tt" / "run.sp"
    path.write_text(path.read_text() + ".param vdd=1.08\n")
    assert ".param vdd is set to 1.08, 1.2" in failure(run_root, tmp_path)


def test_missing_leeson_file(run_root, tmp_path):
    (run_root / "spec" / "phase_noise" / "tt_band_7" / "leeson_2").unlink()
    assert "tt_band_7/leeson_2" in failure(run_root, tmp_path)


def test_garbled_leeson_file(run_root, tmp_path):
    path = run_root / "spec" / "phase_noise" / "slow_band_0" / "leeson_3"
    path.write_text(path.read_text().replace("rp_ohm = ", "rp_ohm "))
    assert "expected name = value" in failure(run_root, tmp_path)


def test_leeson_at_other_offset(run_root, tmp_path):
    path = run_root / "spec" / "phase_noise" / "slow_band_0" / "leeson_1"
    path.write_text(path.read_text().replace("offset_hz = 1000000.0", "offset_hz = 100000.0"))
    assert "offset_hz" in failure(run_root, tmp_path)


def test_schematic_run_is_refused(run_root, tmp_path):
    path = run_root / "spec" / "band" / "tt_band_2" / "cells.spice"
    path.write_text(path.read_text().replace(datasheet_plots.EXTRACTED, "* jamtank_oscillator"))
    assert "not the extracted netlist" in failure(run_root, tmp_path)


def test_missing_values_table(run_root, tmp_path):
    (run_root / "spec" / "values.csv").unlink()
    assert "values.csv" in failure(run_root, tmp_path)


def test_values_table_disagrees(run_root, tmp_path):
    path = run_root / "spec" / "values.csv"
    path.write_text(path.read_text().replace("kvco_max,fast band=6,108,", "kvco_max,fast band=6,107,"))
    assert "kvco_max at fast band=6" in failure(run_root, tmp_path)


def test_values_table_lacks_row(run_root, tmp_path):
    path = run_root / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("wakeup_time")))
    assert "no wakeup_time at tt" in failure(run_root, tmp_path)


def test_garbled_values_table(run_root, tmp_path):
    path = run_root / "spec" / "values.csv"
    path.write_text(path.read_text().replace("phase_noise,tt band=0,", "phase_noise,tt band=0,x", 1))
    assert "not a finite number" in failure(run_root, tmp_path)


# computed numbers

def test_kvco_of_falling_line():
    points, slopes = datasheet_plots.kvco_curve(VTUNE, 2.5e9 - 75e6 * VTUNE)
    assert points[0] == pytest.approx(0.2) and points[-1] == pytest.approx(1.0)
    assert slopes == pytest.approx(np.full(points.size, 75.0), abs=1e-6)


def test_kvco_of_rising_line_reads_negative():
    points, slopes = datasheet_plots.kvco_curve(VTUNE, 2.3e9 + 60e6 * VTUNE)
    assert slopes == pytest.approx(np.full(points.size, -60.0), abs=1e-6)


def test_kvco_curve_is_centred():
    freq = 2.5e9 - 50e6 * VTUNE - 40e6 * VTUNE ** 2
    points, slopes = datasheet_plots.kvco_curve(VTUNE, freq)
    assert slopes == pytest.approx(50 + 80 * points, abs=1e-6)


@pytest.mark.parametrize("slopes, knots", [([30, 60, 100], [0.3, 0.8]), ([80, -20, 80], [0.5, 0.6]),
                                           ([300, 80, 300], [0.2, 1.0])])
def test_kvco_curve_holds_the_judged_extremes(slopes, knots):
    freq = [2.45e9]
    for low, high in zip(VTUNE[:-1], VTUNE[1:]):
        freq.append(freq[-1] - slopes[np.searchsorted(knots, (low + high) / 2)] * 1e6 * (high - low))
    _, curve = datasheet_plots.kvco_curve(VTUNE, np.array(freq))
    judged = kvco.kvco(VTUNE, np.array(freq))
    assert curve.min() == pytest.approx(judged["kvco_min"], abs=1e-6)
    assert curve.max() == pytest.approx(judged["kvco_max"], abs=1e-6)


def curves_with(slopes):
    return {("slow", band): (VTUNE, 2.5e9 - value * 1e6 * VTUNE) for band, value in enumerate(slopes)}


@pytest.mark.parametrize("slopes", [np.arange(8) * 10 + 30.0, np.arange(8)[::-1] * 10 + 30.0])
def test_kvco_extremes_either_order(slopes):
    (least, low_band), (most, high_band) = datasheet_plots.kvco_extremes(curves_with(slopes), "slow")
    assert least == pytest.approx(30, abs=1e-6) and low_band == int(np.argmin(slopes))
    assert most == pytest.approx(100, abs=1e-6) and high_band == int(np.argmax(slopes))


@pytest.mark.parametrize("totals", [(-118.0, -113.5, -116.0), (-113.5, -116.0, -118.0), (-118.0, -116.0, -113.5)])
def test_noisiest_point_either_order(totals):
    points = [(vtune, {"pn_1mhz": total}) for vtune, total in zip((0.2, 0.6, 1.0), totals)]
    assert datasheet_plots.noisiest(points)[1]["pn_1mhz"] == -113.5


def test_wake_edges():
    edges = datasheet_plots.wake_edges(wake_record(), VDD)
    assert edges["en rises"] == pytest.approx(T_EN, abs=STEP)
    assert edges["core_en rises"] == pytest.approx(T_CORE, abs=STEP)
    assert edges["settle falls"] == pytest.approx(T_SETTLE, abs=STEP)
    assert edges["ready rises"] == pytest.approx(T_READY, abs=STEP)


def test_wake_without_ready_edge():
    record = wake_record()
    record["ready"] = np.zeros(record["time"].size)
    with pytest.raises(InputError, match="ready"):
        datasheet_plots.wake_edges(record, VDD)


def test_envelope_of_steady_sine():
    # 20 samples a cycle, so a sampled peak is within 1 - cos(pi / 20) of the true one
    time = np.arange(20000) * STEP
    start, high, low = datasheet_plots.envelope(time, 0.7 * np.sin(2 * np.pi * CARRIER * time + 0.4))
    assert start.size == 400
    assert high == pytest.approx(np.full(high.size, 0.7), abs=0.01)
    assert low == pytest.approx(np.full(low.size, -0.7), abs=0.01)


def test_noise_worst_point_from_files(run_root):
    listed = datasheet_plots.read_listed(run_root / "spec" / "values.csv")
    worst = datasheet_plots.read_noise(run_root, listed)
    assert set(worst) == {(corner, band) for corner in ("tt", "slow") for band in (0, 7)}
    vtune, terms = worst["tt", 7]
    assert vtune == 0.6
    assert terms["pn_1mhz"] == pytest.approx(leeson.leeson(leeson_values(7, 1))["pn_1mhz"], abs=1e-9)
    tank, fm = 10 ** (terms["pn_tank"] / 10), sum(10 ** (terms[k] / 10) for k in terms if k.startswith("pn_fm_"))
    assert terms["pn_1mhz"] == pytest.approx(10 * math.log10(tank + fm), abs=1e-9)


def test_listed_values_keep_corners_apart(run_root):
    listed = datasheet_plots.read_listed(run_root / "spec" / "values.csv")
    assert datasheet_plots.listed_values(listed, "kvco_min", "slow", 0) == [32.0]
    assert datasheet_plots.listed_values(listed, "kvco_min", "slow_cold", 0.0) == [1.0]
    assert datasheet_plots.listed_values(listed, "wakeup_time", "tt") == [pytest.approx(290.0)]
