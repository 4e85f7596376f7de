import pytest

from conftest import figures, run_command

NETLIST = """* extracted
.subckt group tankp gate0p gate0n vss
X0 tankp gate0p cap_cmim w=19u l=19u
C0 gate0p vss 30f
C1 gate0p tankp 2.5e-15
C2 gate0n vss 0.04p
C3 tankp vss 100f
.ends
"""


def run_script(tmp_path, text, *nets):
    (tmp_path / "group.spice").write_text(text)
    return run_command("net_capacitance.py", tmp_path / "group.spice", *nets)


def test_known_sums_in_either_order(tmp_path):
    result = run_script(tmp_path, NETLIST, "gate0p", "gate0n")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == pytest.approx({"gate0p_ff": 32.5, "gate0n_ff": 40.0})
    result = run_script(tmp_path, NETLIST, "gate0n", "gate0p")
    assert figures(result.stdout) == pytest.approx({"gate0n_ff": 40.0, "gate0p_ff": 32.5})


def test_device_capacitors_are_not_wiring(tmp_path):
    # the cap_cmim instance X0 is a device, not an extracted capacitor
    result = run_script(tmp_path, NETLIST, "tankp")
    assert figures(result.stdout) == pytest.approx({"tankp_ff": 102.5})


def test_net_without_capacitor_fails(tmp_path):
    result = run_script(tmp_path, NETLIST, "gate1p")
    assert result.returncode == 1
    assert "no capacitor on gate1p" in result.stderr


def test_garbled_value_fails(tmp_path):
    result = run_script(tmp_path, NETLIST.replace("30f", "3x0f"), "gate0p")
    assert result.returncode == 1
    assert "not a finite number" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_command("net_capacitance.py", tmp_path / "none.spice", "gate0p")
    assert result.returncode == 1
