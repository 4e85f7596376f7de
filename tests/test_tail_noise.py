import math

import pytest

from conftest import figures, run_command
import tail_noise
from table import InputError

DECK = """jamtank phase noise deck, cut down
.subckt jamtank vdd vss iref
xosc vdd vss iref jamtank_oscillator
.ends jamtank
.subckt sink out
xout out ref 0 0 sg13_lv_nmos w=20u l=1u
xref ref ref 0 0 sg13_lv_nmos w=20u l=1u
.ends sink
xdut vdd 0 iref jamtank
xsink iref sink
.control
xdut is not an instance here
.endc
.end
"""

SCHEMATIC = """* cells
.subckt jamtank_oscillator vdd vss iref
xtail vdd vss iref tail jamtank_tail
xcore tankp tankn tail tail sg13_lv_pmos w=192u l=0.2u
.ends jamtank_oscillator
.subckt jamtank_tail vdd vss iref tail
xref diode diode refsource vdd sg13_lv_pmos w=100u l=1u
xrefrs refsource vss vdd vdd sg13_lv_pmos w=20u
+ l=0.13u
xrefsw diode bias_en iref vss sg13_lv_nmos w=10u l=0.13u
xrfilt diode gate vss rhigh w=0.5u l=44u
xcfilt gate vdd cap_cmim w=29u l=29u
xtailsw tailsource core_n vdd vdd sg13_lv_pmos w=240u l=0.13u
xtail tail gate tailsource vdd sg13_lv_pmos w=1200u l=1u
.ends jamtank_tail
"""

# extraction writes a flat cell with x1_n for x1/n and names its own devices
EXTRACTED = """* extracted
.subckt jamtank_oscillator vdd vss iref
X0 xtail_diode xtail_diode xtail_refsource vdd sg13_lv_pmos w=100u l=1u
X1 xtail_refsource vss vdd vdd sg13_lv_pmos w=20u l=0.13u
X2 xtail_diode a_10_20# vss rhigh w=0.5u l=22u
X3 a_10_20# xtail_gate vss rhigh w=0.5u l=22u
X4 xtail_tailsource xtail_core_n vdd vdd sg13_lv_pmos w=240u l=0.13u
X5 tail xtail_gate xtail_tailsource vdd sg13_lv_pmos w=600u l=1u
X6 tail xtail_gate xtail_tailsource vdd sg13_lv_pmos w=600u l=1u
X7 tankp tankn tail tail sg13_lv_pmos w=192u l=0.2u
C0 tail vss 12f
.ends jamtank_oscillator
"""

OSCILLATOR = "xdut.xosc"


def raw_text(vectors):
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines += ["Values:", " 0\t1e6"] + [f"\t{value!r}" for value in vectors.values()]
    return "\n".join(lines) + "\n"


def device(path, total, flicker=None, element="nsg13_lv_pmos"):
    vectors = {f"onoise_n.{path}.{element}": total}
    if flicker is not None:
        # a part of the total, never added again
        vectors[f"onoise_n.{path}.{element}_flicker"] = flicker
    return vectors


SCHEMATIC_NOISE = {
    **device("xdut.xosc.xtail.xtail", 3e-9, flicker=2.5e-9),
    **device("xdut.xosc.xtail.xtailsw", 4e-9),
    **device("xdut.xosc.xtail.xrfilt", 2e-9, element="nr1"),
    "onoise_n.xdut.xosc.xtail.xrfilt.nr1_body thermal noise": 1.9e-9,
    **device("xdut.xosc.xtail.xref", 0.6e-9),
    **device("xdut.xosc.xtail.xrefrs", 0.8e-9),
    **device("xdut.xosc.xtail.xrefsw", 0.1e-9, element="nsg13_lv_nmos"),
    **device("xsink.xout", 0.5e-9, element="nsg13_lv_nmos"),
    **device("xsink.xref", 0.5e-9, element="nsg13_lv_nmos"),
    "onoise_r.xdut.xosc.xtail.xcfilt.r1": 1e-12,
    # the core is no part of the tail
    **device("xdut.xosc.xcore", 9e-9),
}

EXTRACTED_NOISE = {
    **device("xdut.xosc.x0", 0.6e-9),
    **device("xdut.xosc.x1", 0.8e-9),
    **device("xdut.xosc.x2", 1.2e-9, element="nr1"),
    **device("xdut.xosc.x3", 1.6e-9, element="nr1"),
    **device("xdut.xosc.x4", 4e-9),
    **device("xdut.xosc.x5", 2.4e-9),
    **device("xdut.xosc.x6", 1.8e-9),
    **device("xdut.xosc.x7", 9e-9),
    **device("xsink.xout", 0.5e-9, element="nsg13_lv_nmos"),
    **device("xsink.xref", 0.5e-9, element="nsg13_lv_nmos"),
}


def write_case(tmp_path, cells, noise, impedance=10.0, gain=-3e10):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "noise.raw").write_text(raw_text(noise))
    (tmp_path / "tail.txt").write_text(f"tail_impedance_ohm = {impedance}\ntail_gain_hz_per_a = {gain}\n"
                                       "core_gain_hz_per_a = -4e9\n")
    return [tmp_path / name for name in ("tail.txt", "noise.raw", "run.sp", "cells.spice")]


def evaluate(tmp_path, cells, noise, impedance=10.0):
    values, raw, deck, netlist = write_case(tmp_path, cells, noise, impedance)
    leaves = tail_noise.flatten(*tail_noise.parse_netlist([deck, netlist]))
    return tail_noise.tail_noise(leaves, tail_noise.read_raw(raw), OSCILLATOR, impedance, -3e10, -4e9,
                                 ["xsink"])


# known answers

def test_schematic_parts(tmp_path):
    result = evaluate(tmp_path, SCHEMATIC, SCHEMATIC_NOISE)
    assert result["fm_tail_device_density"] == pytest.approx(5e-9 / 10)
    assert result["fm_tail_filter_density"] == pytest.approx(2e-9 / 10)
    reference = math.sqrt(0.6 ** 2 + 0.8 ** 2 + 0.1 ** 2 + 0.5 ** 2 + 0.5 ** 2) * 1e-9
    assert result["fm_tail_reference_density"] == pytest.approx(reference / 10)
    assert result["fm_tail_device_gain"] == -3e10
    assert result["fm_core_density"] == pytest.approx(9e-9 / 10)
    assert result["fm_core_gain"] == -4e9


def test_extracted_parts(tmp_path):
    result = evaluate(tmp_path, EXTRACTED, EXTRACTED_NOISE, impedance=20.0)
    assert result["fm_tail_device_density"] == pytest.approx(math.sqrt(4 ** 2 + 2.4 ** 2 + 1.8 ** 2) * 1e-9 / 20)
    assert result["fm_tail_filter_density"] == pytest.approx(2e-9 / 20)
    assert result["fm_tail_reference_density"] == pytest.approx(
        math.sqrt(0.6 ** 2 + 0.8 ** 2 + 0.5 ** 2 + 0.5 ** 2) * 1e-9 / 20)
    assert result["fm_core_density"] == pytest.approx(9e-9 / 20)


def test_impedance_divides(tmp_path):
    low = evaluate(tmp_path, SCHEMATIC, SCHEMATIC_NOISE, impedance=10.0)
    high = evaluate(tmp_path, SCHEMATIC, SCHEMATIC_NOISE, impedance=20.0)
    assert low["fm_tail_device_density"] == pytest.approx(2 * high["fm_tail_device_density"])


def test_command_output(tmp_path):
    result = run_command("tail_noise.py", *write_case(tmp_path, SCHEMATIC, SCHEMATIC_NOISE),
                         "--reference-under", "xsink")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["fm_tail_device_density"] == pytest.approx(5e-10)
    assert values["fm_tail_filter_gain"] == -3e10


# bad input

def test_silent_filter_fails(tmp_path):
    noise = dict(SCHEMATIC_NOISE)
    noise["onoise_n.xdut.xosc.xtail.xrfilt.nr1"] = 0.0
    noise["onoise_n.xdut.xosc.xtail.xrfilt.nr1_body thermal noise"] = 0.0
    with pytest.raises(InputError, match="filter makes no noise"):
        evaluate(tmp_path, SCHEMATIC, noise)


def test_missing_tail_device_fails(tmp_path):
    cells = SCHEMATIC.replace("xtail tail gate tailsource", "xtail tail gate other").replace(
        "xtailsw tailsource", "xtailsw other2")
    with pytest.raises(InputError, match="device"):
        evaluate(tmp_path, cells, SCHEMATIC_NOISE)


def test_zero_impedance_fails(tmp_path):
    with pytest.raises(InputError):
        evaluate(tmp_path, SCHEMATIC, SCHEMATIC_NOISE, impedance=0.0)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("Values:", "Points:"),
    lambda text: text.rsplit("\t", 1)[0] + "\n",
    lambda text: text.replace("1e-12", "noise"),
    lambda text: "",
])
def test_garbled_raw_fails(tmp_path, damage):
    paths = write_case(tmp_path, SCHEMATIC, SCHEMATIC_NOISE)
    paths[1].write_text(damage(paths[1].read_text()))
    result = run_command("tail_noise.py", *paths)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_missing_values_fail(tmp_path):
    paths = write_case(tmp_path, SCHEMATIC, SCHEMATIC_NOISE)
    paths[0].write_text("tail_impedance_ohm = 10\ntail_gain_hz_per_a = -3e10\n")
    result = run_command("tail_noise.py", *paths)
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_file_fails(tmp_path):
    paths = write_case(tmp_path, SCHEMATIC, SCHEMATIC_NOISE)
    paths[3].unlink()
    result = run_command("tail_noise.py", *paths)
    assert result.returncode == 1
    assert result.stdout == ""
