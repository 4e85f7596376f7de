import numpy as np
import pytest

from conftest import figures, run_command
import wakeup
from table import InputError

VDD = 1.2
STEP = 10e-12
T_EN, T_CORE, T_READY = 10e-9, 50e-9, 300e-9
HEADER = "time vdiff en core_en ready"


def run_script(*args):
    return run_command("wakeup.py", *args)



def record(swing, stop=700e-9, t_core=T_CORE, t_ready=T_READY):
    # 2.5 GHz carrier sampled 40 times a cycle, so every cycle sees the same sample phases
    time = np.arange(round(stop / STEP)) * STEP
    vdiff = swing(time) / 2 * np.sin(2 * np.pi * 2.5e9 * time + 0.3)
    en, core_en, ready = (np.where(time >= start, VDD, 0.0) for start in (T_EN, t_core, t_ready))
    return time, vdiff, en, core_en, ready


def settling(time, final=0.8, tau=20e-9):
    return np.where(time > T_CORE, final * (1 - np.exp(-(time - T_CORE) / tau)), 0.0)


def late(time, final=0.8):
    # linear rise to 80 % of final at ready, then an exponential approach
    ramp = 0.8 * final * (time - T_CORE) / (T_READY - T_CORE)
    tail = final * (1 - 0.2 * np.exp(-(time - T_READY) / 40e-9))
    return np.where(time < T_CORE, 0.0, np.where(time < T_READY, ramp, tail))


def with_steps(steps):
    # settled swing scaled by a factor over each (start, factor) window of 5 ns
    def swing(time):
        scale = np.ones_like(time)
        for start, factor in steps:
            scale[(time >= start) & (time < start + 5e-9)] = factor
        return settling(time) * scale
    return swing


def write(path, columns, header=HEADER):
    with open(path, "w") as handle:
        handle.write(f"# wake-up record\n{header}\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.9g")
    return path


# known answers

def test_settled_start():
    result = wakeup.wakeup(*record(settling), VDD)
    assert result["ready_ns"] == pytest.approx(290, abs=0.02)
    assert result["amplitude_error_pct"] < 0.5
    assert result["final_vpp"] == pytest.approx(0.8, rel=0.01)
    # 0.4 V is half of 0.8 V, reached after 20 ns times ln 2
    assert result["start_ns"] == pytest.approx(20 * np.log(2), abs=0.6)


def test_still_low_at_ready():
    result = wakeup.wakeup(*record(late), VDD)
    assert result["amplitude_error_pct"] == pytest.approx(20, abs=0.5)


def test_never_starts():
    rng = np.random.default_rng(7)
    time, _, en, core_en, ready = record(settling)
    vdiff = rng.normal(0, 1e-3, time.size)
    result = wakeup.wakeup(time, vdiff, en, core_en, ready, VDD)
    assert result["amplitude_error_pct"] == 100
    assert "start_ns" not in result


def test_steady_but_small_swing_reads_100():
    result = wakeup.wakeup(*record(lambda time: settling(time, final=0.3)), VDD)
    assert result["amplitude_error_pct"] == 100


def test_min_vpp_option():
    result = wakeup.wakeup(*record(lambda time: settling(time, final=0.3)), VDD, min_vpp=0.25)
    assert result["amplitude_error_pct"] < 0.5


def test_too_few_cycles_after_core_en():
    result = wakeup.wakeup(*record(settling, t_core=696e-9, t_ready=697e-9), VDD)
    assert result["amplitude_error_pct"] == 100


def test_worst_error_first():
    swing = with_steps([(350e-9, 0.85), (550e-9, 1.05)])
    assert wakeup.wakeup(*record(swing), VDD)["amplitude_error_pct"] == pytest.approx(15, abs=0.3)


def test_worst_error_last():
    swing = with_steps([(350e-9, 1.05), (550e-9, 0.85)])
    assert wakeup.wakeup(*record(swing), VDD)["amplitude_error_pct"] == pytest.approx(15, abs=0.3)


def test_error_before_ready_is_ignored():
    swing = with_steps([(200e-9, 0.5), (450e-9, 1.05)])
    assert wakeup.wakeup(*record(swing), VDD)["amplitude_error_pct"] == pytest.approx(5, abs=0.3)


def test_command_output(tmp_path):
    path = write(tmp_path / "wakeup.txt", record(settling, stop=400e-9))
    result = run_script(path, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ready_ns"] == pytest.approx(290, abs=0.02)
    assert values["amplitude_error_pct"] < 0.5


# missing edges

def test_missing_ready_fails(tmp_path):
    time, vdiff, en, core_en, ready = record(settling, stop=400e-9)
    path = write(tmp_path / "wakeup.txt", (time, vdiff, en, core_en, 0 * ready))
    result = run_script(path, "--vdd", VDD)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "ready" in result.stderr


def test_missing_core_en_fails():
    time, vdiff, en, core_en, ready = record(settling, stop=400e-9)
    with pytest.raises(InputError):
        wakeup.wakeup(time, vdiff, en, 0 * core_en, ready, VDD)


def test_en_high_from_start_fails():
    time, vdiff, en, core_en, ready = record(settling, stop=400e-9)
    with pytest.raises(InputError):
        wakeup.wakeup(time, vdiff, 0 * en + VDD, core_en, ready, VDD)


def test_ready_before_en_fails():
    time, vdiff, en, core_en, ready = record(settling, stop=400e-9)
    early = np.where(time >= 5e-9, VDD, 0.0)
    with pytest.raises(InputError):
        wakeup.wakeup(time, vdiff, en, core_en, early, VDD)


# bad input

@pytest.mark.parametrize("text", [
    "",
    HEADER + "\n",
    HEADER + "\n0 0 0 0 0\n1e-9 0.1 1.2 zero 0\n",
    HEADER + "\n0 0 0 0 0\n1e-9 0.1 1.2 0\n",
    HEADER + "\n0 0 0 0 0 0\n",
    HEADER + "\n0 0 0 0 0\n1e-9 nan 1.2 0 0\n",
    "time vdiff en ready\n0 0 0 0\n1e-9 0.1 1.2 0\n",
])
def test_garbled_input_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    result = run_script(path, "--vdd", VDD)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.txt", "--vdd", VDD)
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_vdd_fails(tmp_path):
    path = write(tmp_path / "wakeup.txt", record(settling, stop=100e-9))
    result = run_script(path)
    assert result.returncode == 1
    assert result.stdout == ""
