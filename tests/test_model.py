import math

import numpy as np
import pytest

import model_bench
import model_params
from table import InputError

FREQ = 2.45e9
OMEGA = 2 * math.pi * FREQ


def drive_file(path, capacitance, conductance, peak=0.5, periods=16, steps=200, **changes):
    """A drive record of a block that is C and G in parallel, as the deck writes it."""
    time = np.linspace(0, periods / FREQ, periods * steps + 1)
    voltage = peak * np.sin(OMEGA * time)
    block = capacitance * peak * OMEGA * np.cos(OMEGA * time) + conductance * voltage
    columns = {"time": time, "v(corep)": voltage, "i(vcorep)": -block, "v(varp)": voltage,
               "i(vvarp)": -2 * block}
    columns.update(changes)
    names = ["time", "v(corep)", "i(vcorep)", "v(varp)", "i(vvarp)"]
    data = np.column_stack([columns[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in data)
    path.write_text(text + "\n")
    return path


def tank_file(path, capacitance, inductance, conductance=1.7e-3):
    freq = np.linspace(1.9e9, 2.9e9, 81)
    omega = 2 * math.pi * freq
    susceptance = omega * capacitance - 1 / (omega * inductance)
    rows = "\n".join(f"{f:.10e} {conductance:.10e} {b:.10e}" for f, b in zip(freq, susceptance))
    path.write_text("frequency conductance susceptance\n" + rows + "\n")
    return path


# tank fit

def test_fit_tank_recovers_l_and_c():
    freq = np.linspace(2.0e9, 2.8e9, 41)
    omega = 2 * math.pi * freq
    capacitance, inductance = model_params.fit_tank(freq, omega * 0.9e-12 - 1 / (omega * 4.1e-9))
    assert capacitance == pytest.approx(0.9e-12, rel=1e-9)
    assert inductance == pytest.approx(4.1e-9, rel=1e-9)


def test_fit_tank_refuses_no_resonance():
    freq = np.linspace(2.0e9, 2.8e9, 41)
    with pytest.raises(InputError):
        model_params.fit_tank(freq, -2 * math.pi * freq * 1e-12)


def test_fit_tank_refuses_falling_frequency():
    freq = np.linspace(2.8e9, 2.0e9, 41)
    with pytest.raises(InputError):
        model_params.fit_tank(freq, np.ones(41))


# fundamental

def test_fundamental_amplitude_and_phase():
    time = np.linspace(0, 10 / FREQ, 2001)
    phasor = model_params.fundamental(time, 0.3 * np.cos(OMEGA * time + 0.4), FREQ, 6)
    assert abs(phasor) == pytest.approx(0.3, rel=1e-4)
    assert np.angle(phasor) == pytest.approx(0.4, abs=1e-4)


def test_fundamental_refuses_short_record():
    time = np.linspace(0, 4 / FREQ, 801)
    with pytest.raises(InputError):
        model_params.fundamental(time, np.sin(OMEGA * time), FREQ, 6)


def test_fundamental_refuses_sparse_samples():
    time = np.linspace(0, 10 / FREQ, 41)
    with pytest.raises(InputError):
        model_params.fundamental(time, np.sin(OMEGA * time), FREQ, 6)


# drive admittance: the sources' currents are the blocks' own with the sign turned

def test_drive_capacitance_and_conductance(tmp_path):
    result = model_params.drive_admittance(drive_file(tmp_path / "drive", 0.6e-12, -4e-3))
    assert result["core"]["capacitance"] == pytest.approx(0.6e-12, rel=1e-3)
    assert result["core"]["conductance"] == pytest.approx(-4e-3, rel=1e-3)
    assert result["var"]["capacitance"] == pytest.approx(1.2e-12, rel=1e-3)
    assert result["core"]["peak_v"] == pytest.approx(0.5, rel=1e-4)


def test_drive_inductive_block_reads_negative(tmp_path):
    result = model_params.drive_admittance(drive_file(tmp_path / "drive", -0.2e-12, 1e-3))
    assert result["core"]["capacitance"] == pytest.approx(-0.2e-12, rel=1e-3)


def test_drive_missing_column(tmp_path):
    path = tmp_path / "drive"
    drive_file(path, 0.6e-12, -4e-3)
    path.write_text(path.read_text().replace("i(vvarp)", "i(vvarn)", 1))
    with pytest.raises(InputError):
        model_params.drive_admittance(path)


def test_drive_garbled(tmp_path):
    path = tmp_path / "drive"
    drive_file(path, 0.6e-12, -4e-3)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(InputError):
        model_params.drive_admittance(path)


def test_tank_sweep_resonance(tmp_path):
    sweep = model_params.tank_sweep(tank_file(tmp_path / "tank", 1.0e-12, 4.0e-9))
    assert sweep["resonance"] == pytest.approx(1 / (2 * math.pi * math.sqrt(4e-21)), rel=1e-6)


# comparison and band figures

def grid(freqs):
    rows = [(code, tune, freq) for (code, tune), freq in freqs.items()]
    return {
        "band": np.array([row[0] for row in rows], dtype=float),
        "vtune": np.array([row[1] for row in rows]),
        "freq_hz": np.array([row[2] for row in rows]),
    }


def test_compare_takes_the_worst_in_both_orders():
    model = grid({(0, 0.2): 2.50e9, (0, 0.6): 2.45e9})
    assert model_bench.compare(model, {(0, 0.2): 2.49e9, (0, 0.6): 2.45e9 * 1.001}) == \
        pytest.approx(100 * (2.50 / 2.49 - 1), rel=1e-9)
    assert model_bench.compare(model, {(0, 0.2): 2.50e9 * 1.001, (0, 0.6): 2.44e9}) == \
        pytest.approx(100 * (2.45 / 2.44 - 1), rel=1e-9)


def test_pick_refuses_a_missing_point():
    with pytest.raises(InputError):
        model_bench.pick(grid({(0, 0.2): 2.5e9}), 1, 0.2)


def band_map(step_hz, span_hz, lsb_factor=1):
    freqs = {}
    for code in range(8):
        units = (code & 1) * lsb_factor + (code & 2) + (code & 4)
        top = 2.55e9 - units * step_hz
        freqs[(code, 0.2)] = top
        freqs[(code, 1.0)] = top - span_hz
    return grid(freqs)


def test_band_overlap_of_a_binary_bank():
    assert model_bench.band_overlap(band_map(40e6, 55e6)) == pytest.approx(15, abs=1e-6)


def test_band_overlap_of_a_fourfold_lsb():
    # code 001 then lies four steps down, and code 010 two steps above it
    assert model_bench.band_overlap(band_map(40e6, 55e6, lsb_factor=4)) == pytest.approx(55 - 160, abs=1e-6)


def test_band_overlap_takes_the_least_gap():
    narrow = band_map(40e6, 55e6)
    narrow["freq_hz"][(narrow["band"] == 6) & (narrow["vtune"] == 0.2)] -= 30e6
    narrow["freq_hz"][(narrow["band"] == 6) & (narrow["vtune"] == 1.0)] -= 30e6
    assert model_bench.band_overlap(narrow) == pytest.approx(15 - 30, abs=1e-6)


# band map record

def test_band_map_rows(tmp_path):
    import band_map
    vtune = np.round(np.arange(0.15, 1.0501, 0.01), 3)
    rows = []
    for code in range(8):
        for volts in vtune:
            rows.append(f"{code} {volts:.3f} {2.55e9 - code * 40e6 - 60e6 * volts:.6e} 6e7 2.1")
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_grid.txt").write_text("band vtune freq_hz kvco_hz_per_v amplitude_vpp\n" + "\n".join(rows) + "\n")
    table = band_map.read_table(folder / "model_grid.txt", band_map.COLUMNS)
    result = band_map.band_rows(table)
    assert result[3][1] == pytest.approx((2.55e9 - 120e6 - 12e6) / 1e9, rel=1e-9)
    assert result[3][2] == pytest.approx((2.55e9 - 120e6 - 60e6) / 1e9, rel=1e-9)
    assert result[3][3] == pytest.approx(60, rel=1e-6)


def test_band_map_refuses_a_missing_band(tmp_path):
    import band_map
    path = tmp_path / "grid"
    path.write_text("band vtune freq_hz kvco_hz_per_v amplitude_vpp\n0 0.15 2.5e9 6e7 2\n0 1.05 2.45e9 6e7 2\n")
    with pytest.raises(InputError):
        band_map.band_rows(band_map.read_table(path, band_map.COLUMNS))


# whole-macro drive: the coil's susceptance comes out, and the harmonic currents add a capacitance

def macro_file(path, capacitance, inductance, conductance, third=0.0, peak=1.1, periods=16, steps=400):
    """A floating drive across a parallel tank of C, L and G, plus a third-harmonic current of amplitude third."""
    time = np.linspace(0, periods / FREQ, periods * steps + 1)
    voltage = peak * np.sin(OMEGA * time)
    coil = -peak * np.cos(OMEGA * time) / (OMEGA * inductance)
    tank = capacitance * peak * OMEGA * np.cos(OMEGA * time) + conductance * voltage + coil
    tank = tank + third * np.sin(3 * OMEGA * time)
    rows = "\n".join(f"{t:.10e} {v / 2:.10e} {-v / 2:.10e} {-i:.10e}" for t, v, i in zip(time, voltage, tank))
    path.write_text("time v(xdut.tankp) v(xdut.tankn) i(vdrive)\n" + rows + "\n")
    return path


def test_macro_drive_takes_the_coil_out(tmp_path):
    result = model_params.macro_drive(macro_file(tmp_path / "macro", 0.97e-12, 4.09e-9, -0.2e-3), 4.09e-9)
    assert result["capacitance"] == pytest.approx(2 * 0.97e-12, rel=1e-3)
    assert result["conductance"] == pytest.approx(2 * -0.2e-3, rel=1e-2)
    assert result["peak_v"] == pytest.approx(0.55, rel=1e-4)
    assert result["harmonic_capacitance"] == pytest.approx(0, abs=1e-17)


def test_macro_drive_harmonic_capacitance(tmp_path):
    # one third harmonic of 1.5 mA: 2 (3 / 8) I^2 / (w^2 C V^2)
    result = model_params.macro_drive(macro_file(tmp_path / "macro", 0.97e-12, 4.09e-9, 0.0, third=1.5e-3), 4.09e-9)
    expected = 2 * 3 / 8 * 1.5e-3 ** 2 / (OMEGA ** 2 * 0.97e-12 * 1.1 ** 2)
    assert result["harmonic_capacitance"] == pytest.approx(expected, rel=1e-2)


def test_macro_drive_refuses_a_tank_with_no_capacitance_left(tmp_path):
    # the coil given to the bench is far larger than the one driven, so nothing capacitive is left
    with pytest.raises(InputError):
        model_params.macro_drive(macro_file(tmp_path / "macro", 0.1e-12, 4.09e-9, 0.0), 40e-9)


def test_macro_drive_missing_column(tmp_path):
    path = macro_file(tmp_path / "macro", 0.97e-12, 4.09e-9, 0.0)
    path.write_text(path.read_text().replace("i(vdrive)", "i(vother)", 1))
    with pytest.raises(InputError):
        model_params.macro_drive(path, 4.09e-9)


def test_checked_amplitude_refuses_another_drive():
    assert model_params.checked_amplitude({"peak_v": 0.5}, 2.0, "run")["peak_v"] == 0.5
    with pytest.raises(InputError):
        model_params.checked_amplitude({"peak_v": 0.25}, 2.0, "run")
