import pytest

from conftest import run_command
import rc_check
from table import InputError

CORNERS = ("tt", "slow")


def write_run(root, way, corner, margin, loss, fres=2.2):
    folder = root / way / "spec" / "startup" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(f"Circuit: startup\nmargin = {margin}\nfres_ghz = {fres}\n"
                                    f"tank_loss_ms = {loss}\n")


def write_runs(root, losses, margins=None):
    # losses and margins: {corner: (capacitance, estimate, resistance)}
    for corner, values in losses.items():
        for index, (way, _) in enumerate(rc_check.WAYS):
            margin = (margins or {}).get(corner, (3.0, 2.8, 2.6))[index]
            write_run(root, way, corner, margin, values[index])


def run_script(root, *extra):
    return run_command("rc_check.py", root, root / "table.rst", *CORNERS, "--estimate-ohm", "0.2", *extra)


# known answers

def test_agreeing_losses_pass(tmp_path):
    write_runs(tmp_path, {"tt": (1.0, 1.5, 1.6), "slow": (1.2, 1.9, 2.1)})
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "tt: estimate 0.5 mS, extraction 0.6 mS, -17%" in result.stdout
    assert "slow: estimate 0.7 mS, extraction 0.9 mS, -22%" in result.stdout
    text = (tmp_path / "table.rst").read_text()
    assert "* - slow" in text and "- 0.7000" in text and "- 0.9000" in text


def test_estimate_at_twice_the_extraction_fails(tmp_path):
    write_runs(tmp_path, {"tt": (1.0, 2.0, 1.5), "slow": (1.0, 1.5, 1.5)})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "fail: tt: the estimate adds 1 mS and the extraction 0.5 mS, +100%" in result.stdout
    assert "fail: slow" not in result.stdout


def test_estimate_at_half_the_extraction_fails_in_either_corner(tmp_path):
    write_runs(tmp_path, {"tt": (1.0, 1.5, 1.5), "slow": (1.0, 1.25, 1.5)})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "fail: slow: the estimate adds 0.25 mS and the extraction 0.5 mS, -50%" in result.stdout
    assert "fail: tt" not in result.stdout


def test_slow_margin_below_two_on_the_extraction_fails(tmp_path):
    write_runs(tmp_path, {"tt": (1.0, 1.5, 1.5), "slow": (1.0, 1.5, 1.5)},
               {"tt": (3.0, 1.5, 1.5), "slow": (3.0, 2.5, 1.9)})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "fail: slow: start-up margin 1.9 on the resistance extraction" in result.stdout
    # the estimate's own margin and the margin at tt do not count
    assert result.stdout.count("fail:") == 1


def test_swapped_estimate_and_extraction_change_the_sign(tmp_path):
    write_runs(tmp_path, {"tt": (1.0, 1.2, 1.1), "slow": (1.0, 1.1, 1.2)})
    result = run_script(tmp_path)
    assert "tt: estimate 0.2 mS, extraction 0.1 mS, +100%" in result.stdout
    assert "slow: estimate 0.1 mS, extraction 0.2 mS, -50%" in result.stdout


# bad input

def test_missing_run_fails(tmp_path):
    write_runs(tmp_path, {"tt": (1.0, 1.5, 1.5)})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "slow" in result.stderr and "No such file" in result.stderr


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, {"tt": (1.0, 1.5, 1.5), "slow": (1.0, 1.5, 1.5)})
    log = tmp_path / "resistance" / "spec" / "startup" / "slow" / "run.log"
    log.write_text(log.read_text().replace("tank_loss_ms", "tank_loss"))
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "no tank_loss_ms" in result.stderr


def test_garbled_figure_fails(tmp_path):
    write_runs(tmp_path, {"tt": (1.0, 1.5, "nan"), "slow": (1.0, 1.5, 1.5)})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "not a finite number" in result.stderr


def test_extraction_that_adds_nothing_fails(tmp_path):
    write_runs(tmp_path, {"tt": (1.0, 1.5, 1.0), "slow": (1.0, 1.5, 1.5)})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "adds no tank loss" in result.stderr


def test_repeated_figure_fails(tmp_path):
    write_run(tmp_path, "capacitance", "tt", 3.0, 1.0)
    log = tmp_path / "capacitance" / "spec" / "startup" / "tt" / "run.log"
    log.write_text(log.read_text() + "margin = 2.0\n")
    with pytest.raises(InputError, match="given twice"):
        rc_check.read_run(log)
