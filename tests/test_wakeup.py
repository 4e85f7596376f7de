import numpy as np
import pytest

from conftest import figures, run_command
import wakeup
from table import InputError

VDD = 1.2
STEP = 10e-12
CARRIER = 2.5e9
T_EN, T_BIAS, T_CORE, T_SETTLE, T_READY = 10e-9, 20e-9, 50e-9, 112.5e-9, 300e-9
FINAL_VPP, FINAL_CURRENT = 0.8, 3e-3
WAKE_HEADER = "time vdiff en settle core_en ready icoil"
STEADY_HEADER = "time vdiff icoil"


def run_script(*args):
    return run_command("wakeup.py", *args)


def ripple(time):
    # coil current at twice the carrier, which whole periods must average out
    return 0.5e-3 * np.cos(4 * np.pi * CARRIER * time + 0.7)


def carrier(time, swing):
    # 2.5 GHz sampled 40 times a cycle, so every cycle sees the same sample phases
    return swing / 2 * np.sin(2 * np.pi * CARRIER * time + 0.3)


def tail_step(time, scale=1.0):
    return np.where(time > T_CORE, FINAL_CURRENT * scale, 0.0)


def record(swing, current=tail_step, stop=700e-9, t_core=T_CORE, t_settle=T_SETTLE, t_ready=T_READY):
    time = np.arange(round(stop / STEP)) * STEP
    en, core_en, ready = (np.where(time >= start, VDD, 0.0) for start in (T_EN, t_core, t_ready))
    settle = np.where((time >= T_BIAS) & (time < t_settle), VDD, 0.0)
    return {"time": time, "vdiff": carrier(time, swing(time)), "en": en, "settle": settle,
            "core_en": core_en, "ready": ready, "icoil": current(time) + ripple(time)}


def steady(final=FINAL_VPP, current=FINAL_CURRENT, stop=40e-9, growth=0.0):
    time = np.arange(round(stop / STEP)) * STEP
    swing = final * (1 + growth * time / stop)
    return {"time": time, "vdiff": carrier(time, swing), "icoil": current + ripple(time)}


def settling(time, final=FINAL_VPP, tau=20e-9):
    return np.where(time > T_CORE, final * (1 - np.exp(-(time - T_CORE) / tau)), 0.0)


def late(time, final=FINAL_VPP):
    # linear rise to 80 % of final at ready, then an exponential approach
    ramp = 0.8 * final * (time - T_CORE) / (T_READY - T_CORE)
    tail = final * (1 - 0.2 * np.exp(-(time - T_READY) / 40e-9))
    return np.where(time < T_CORE, 0.0, np.where(time < T_READY, ramp, tail))


def slow_decay(time, final=1.0, step=0.14, tau=8e-6):
    # a 14 % step at core_en that decays over 8 us, as a charge left on the tail filter would
    return np.where(time > T_CORE, final * (1 + step * np.exp(-(time - T_CORE) / tau)), 0.0)


def with_steps(steps):
    # settled swing scaled by a factor over each (start, factor) window of 5 ns
    def swing(time):
        scale = np.ones_like(time)
        for start, factor in steps:
            scale[(time >= start) & (time < start + 5e-9)] = factor
        return settling(time) * scale
    return swing


def write(path, data, header=WAKE_HEADER):
    with open(path, "w") as handle:
        handle.write(f"# wake-up record\n{header}\n")
        np.savetxt(handle, np.column_stack([data[name] for name in header.split()]), fmt="%.9g")
    return path


def measure(wake, steady_record=None, **options):
    return wakeup.wakeup(wake, steady() if steady_record is None else steady_record, VDD, **options)


# known answers

def test_settled_start():
    result = measure(record(settling))
    assert result["ready_ns"] == pytest.approx(290, abs=0.02)
    assert result["settle_fall_ns"] == pytest.approx(102.5, abs=0.02)
    assert result["amplitude_error_pct"] < 0.5
    assert result["tail_current_error_pct"] < 0.05
    assert result["final_vpp"] == pytest.approx(FINAL_VPP, rel=0.01)
    assert result["final_tail_ma"] == pytest.approx(3.0, rel=1e-3)
    assert result["ready_tail_ma"] == pytest.approx(3.0, rel=1e-3)
    # 0.4 V is half of 0.8 V, reached after 20 ns times ln 2
    assert result["start_ns"] == pytest.approx(20 * np.log(2), abs=0.6)


def test_final_values_come_from_steady_record():
    result = measure(record(settling), steady(final=0.9, current=2.5e-3))
    assert result["final_vpp"] == pytest.approx(0.9, rel=0.01)
    assert result["amplitude_error_pct"] == pytest.approx(100 / 9, abs=0.3)
    assert result["tail_current_error_pct"] == pytest.approx(20, abs=0.05)


def test_still_low_at_ready():
    assert measure(record(late))["amplitude_error_pct"] == pytest.approx(20, abs=0.5)


def test_slow_amplitude_decay_reads_full_step():
    result = measure(record(slow_decay), steady(final=1.0))
    expected = 14 * np.exp(-(T_READY - T_CORE) / 8e-6)
    assert result["amplitude_error_pct"] == pytest.approx(expected, abs=0.2)


def test_slow_tail_current_decay_reads_full_step():
    current = lambda time: FINAL_CURRENT * slow_decay(time)
    result = measure(record(settling, current=current))
    expected = 14 * np.exp(-(T_READY - T_CORE) / 8e-6)
    assert result["tail_current_error_pct"] == pytest.approx(expected, abs=0.05)
    assert result["ready_tail_ma"] == pytest.approx(3 * (1 + expected / 100), rel=1e-3)


def test_tail_current_low_reads_magnitude():
    result = measure(record(settling, current=lambda time: tail_step(time, 0.92)))
    assert result["tail_current_error_pct"] == pytest.approx(8, abs=0.05)


def test_never_starts():
    rng = np.random.default_rng(7)
    wake = record(settling)
    wake["vdiff"] = rng.normal(0, 1e-3, wake["time"].size)
    result = measure(wake)
    assert result["amplitude_error_pct"] == 100
    assert result["tail_current_error_pct"] == 100
    assert "start_ns" not in result


def test_steady_state_never_starts():
    rng = np.random.default_rng(7)
    dead = steady()
    dead["vdiff"] = rng.normal(0, 1e-3, dead["time"].size)
    result = measure(record(settling), dead)
    assert result["amplitude_error_pct"] == 100
    assert result["tail_current_error_pct"] == 100
    assert "final_vpp" not in result


def test_steady_but_small_swing_reads_100():
    small = lambda time: settling(time, final=0.3)
    assert measure(record(small), steady(final=0.3))["amplitude_error_pct"] == 100


def test_min_vpp_option():
    small = lambda time: settling(time, final=0.3)
    result = measure(record(small), steady(final=0.3), min_vpp=0.25)
    assert result["amplitude_error_pct"] < 0.5


def test_too_few_cycles_after_core_en():
    result = measure(record(settling, t_core=696e-9, t_settle=696.5e-9, t_ready=697e-9))
    assert result["amplitude_error_pct"] == 100


def test_too_few_periods_after_ready():
    result = measure(record(settling, t_ready=699e-9))
    assert result["tail_current_error_pct"] == 100
    assert "ready_tail_ma" not in result


def test_worst_error_first():
    swing = with_steps([(350e-9, 0.85), (550e-9, 1.05)])
    assert measure(record(swing))["amplitude_error_pct"] == pytest.approx(15, abs=0.3)


def test_worst_error_last():
    swing = with_steps([(350e-9, 1.05), (550e-9, 0.85)])
    assert measure(record(swing))["amplitude_error_pct"] == pytest.approx(15, abs=0.3)


def test_error_before_ready_is_ignored():
    swing = with_steps([(200e-9, 0.5), (450e-9, 1.05)])
    assert measure(record(swing))["amplitude_error_pct"] == pytest.approx(5, abs=0.3)


def test_command_output(tmp_path):
    wake = write(tmp_path / "wake.txt", record(settling, stop=400e-9))
    final = write(tmp_path / "steady.txt", steady(), STEADY_HEADER)
    result = run_script(wake, final, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ready_ns"] == pytest.approx(290, abs=0.02)
    assert values["settle_fall_ns"] == pytest.approx(102.5, abs=0.02)
    assert values["amplitude_error_pct"] < 0.5
    assert values["tail_current_error_pct"] < 0.05


# missing or misplaced edges

def test_missing_ready_fails(tmp_path):
    wake = record(settling, stop=400e-9)
    wake["ready"] = 0 * wake["ready"]
    result = run_script(write(tmp_path / "wake.txt", wake),
                        write(tmp_path / "steady.txt", steady(), STEADY_HEADER), "--vdd", VDD)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "ready" in result.stderr


def test_missing_core_en_fails():
    wake = record(settling, stop=400e-9)
    wake["core_en"] = 0 * wake["core_en"]
    with pytest.raises(InputError):
        measure(wake)


def test_settle_that_never_falls_fails():
    with pytest.raises(InputError, match="settle"):
        measure(record(settling, stop=400e-9, t_settle=1))


def test_settle_falling_before_core_en_fails():
    with pytest.raises(InputError, match="settle"):
        measure(record(settling, stop=400e-9, t_settle=40e-9))


def test_en_high_from_start_fails():
    wake = record(settling, stop=400e-9)
    wake["en"] = 0 * wake["en"] + VDD
    with pytest.raises(InputError):
        measure(wake)


def test_ready_before_en_fails():
    wake = record(settling, stop=400e-9)
    wake["ready"] = np.where(wake["time"] >= 5e-9, VDD, 0.0)
    with pytest.raises(InputError):
        measure(wake)


# steady-state record that can't serve

def test_drifting_steady_state_fails():
    with pytest.raises(InputError, match="not settled"):
        measure(record(settling), steady(growth=0.3))


def test_negative_coil_current_fails():
    with pytest.raises(InputError, match="coil current"):
        measure(record(settling), steady(current=-FINAL_CURRENT))


# bad input

WAKE_TEXTS = [
    "",
    WAKE_HEADER + "\n",
    WAKE_HEADER + "\n0 0 0 0 0 0 0\n1e-9 0.1 1.2 1.2 zero 0 0\n",
    WAKE_HEADER + "\n0 0 0 0 0 0 0\n1e-9 0.1 1.2 1.2 0 0\n",
    WAKE_HEADER + "\n0 0 0 0 0 0 0 0\n",
    WAKE_HEADER + "\n0 0 0 0 0 0 0\n1e-9 nan 1.2 1.2 0 0 0\n",
    "time vdiff en settle core_en ready\n0 0 0 0 0 0\n1e-9 0.1 1.2 1.2 0 0\n",
]

STEADY_TEXTS = [
    "",
    STEADY_HEADER + "\n",
    STEADY_HEADER + "\n0 0 3e-3\n1e-9 0.1 three\n",
    STEADY_HEADER + "\n0 0 3e-3\n1e-9 0.1\n",
    STEADY_HEADER + "\n0 0 3e-3\n1e-9 inf 3e-3\n",
    "time vdiff\n0 0\n1e-9 0.1\n",
]


@pytest.mark.parametrize("text", WAKE_TEXTS)
def test_garbled_wake_record_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    final = write(tmp_path / "steady.txt", steady(), STEADY_HEADER)
    result = run_script(path, final, "--vdd", VDD)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("text", STEADY_TEXTS)
def test_garbled_steady_record_fails(tmp_path, text):
    wake = write(tmp_path / "wake.txt", record(settling, stop=400e-9))
    path = tmp_path / "bad.txt"
    path.write_text(text)
    result = run_script(wake, path, "--vdd", VDD)
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_missing_files_fail(tmp_path):
    wake = write(tmp_path / "wake.txt", record(settling, stop=100e-9))
    final = write(tmp_path / "steady.txt", steady(), STEADY_HEADER)
    for args in ((tmp_path / "absent.txt", final), (wake, tmp_path / "absent.txt"), (wake,)):
        result = run_script(*args, "--vdd", VDD)
        assert result.returncode == 1
        assert result.stdout == ""
        assert len(result.stderr.strip().splitlines()) == 1


def test_missing_vdd_fails(tmp_path):
    wake = write(tmp_path / "wake.txt", record(settling, stop=100e-9))
    final = write(tmp_path / "steady.txt", steady(), STEADY_HEADER)
    result = run_script(wake, final)
    assert result.returncode == 1
    assert result.stdout == ""
