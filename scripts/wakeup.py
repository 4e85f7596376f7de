import numpy as np

from table import InputError, Parser, read_table, report, run

MIN_CYCLES = 10
FINAL_CYCLES = 20
READY_CYCLES = 10
SETTLED_PCT = 1.0
WAKE_COLUMNS = ["time", "vdiff", "en", "settle", "core_en", "ready", "icoil"]
STEADY_COLUMNS = ["time", "vdiff", "icoil"]


def rising(time, signal, threshold):
    index = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))
    step = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return index, time[index] + step * (time[index + 1] - time[index])


def first_edge(time, signal, threshold, name, after=-np.inf, falling=False):
    sign = -1 if falling else 1
    edges = rising(time, sign * signal, sign * threshold)[1]
    edges = edges[edges >= after]
    if edges.size == 0:
        raise InputError(f"no {'falling' if falling else 'rising'} edge of {name}")
    return edges[0]


def cycles(time, vdiff):
    # cycle k runs from bounds[k] to bounds[k + 1]
    index, bounds = rising(time, vdiff, 0.0)
    if index.size < 2:
        return bounds, np.empty(0)
    peak = np.maximum.reduceat(vdiff, index + 1)[:-1]
    trough = np.minimum.reduceat(vdiff, index + 1)[:-1]
    return bounds, peak - trough


def average(time, signal, start, stop):
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start)


def check_time(record, name):
    if np.any(np.diff(record["time"]) < 0):
        raise InputError(f"{name} record: time runs backwards")


def steady_state(steady, min_vpp):
    # returns the final swing and tail current, or None when the tank is not oscillating
    check_time(steady, "steady-state")
    time, icoil = steady["time"], steady["icoil"]
    bounds, swing = cycles(time, steady["vdiff"])
    if swing.size < FINAL_CYCLES or np.any(swing[-FINAL_CYCLES:] < min_vpp):
        return None

    half = FINAL_CYCLES // 2
    window = bounds[-FINAL_CYCLES - 1:]
    swings = swing[-FINAL_CYCLES:-half].mean(), swing[-half:].mean()
    currents = (average(time, icoil, window[0], window[half]),
                average(time, icoil, window[half], window[-1]))
    if currents[1] <= 0:
        raise InputError("steady-state coil current is not positive")

    # a record still drifting has no final value to compare with
    for name, (first, last) in (("amplitude", swings), ("coil current", currents)):
        if abs(last / first - 1) * 100 > SETTLED_PCT:
            raise InputError(f"steady-state {name} has not settled")
    return swing[-FINAL_CYCLES:].mean(), average(time, icoil, window[0], window[-1])


def ready_current(time, icoil, bounds, t_ready):
    current = np.searchsorted(bounds, t_ready, side="right") - 1
    first, last = current - READY_CYCLES // 2, current + READY_CYCLES - READY_CYCLES // 2
    if first < 0 or last >= bounds.size:
        return None
    return average(time, icoil, bounds[first], bounds[last])


def wakeup(wake, steady, vdd, min_vpp=0.4):
    if not np.isfinite([vdd, min_vpp]).all() or vdd <= 0 or min_vpp <= 0:
        raise InputError("vdd and min-vpp must be positive")
    check_time(wake, "wake-up")
    final = steady_state(steady, min_vpp)

    time = wake["time"]
    threshold = vdd / 2
    t_en = first_edge(time, wake["en"], threshold, "en")
    t_core = first_edge(time, wake["core_en"], threshold, "core_en", t_en)
    t_settle = first_edge(time, wake["settle"], threshold, "settle after core_en", t_core, falling=True)
    t_ready = first_edge(time, wake["ready"], threshold, "ready", t_en)
    bounds, swing = cycles(time, wake["vdiff"])
    starts = bounds[:-1]

    figures = {"ready_ns": (t_ready - t_en) * 1e9, "settle_fall_ns": (t_settle - t_en) * 1e9}
    after_core = starts >= t_core
    settled = starts >= t_ready
    started = np.flatnonzero(after_core & (swing >= min_vpp))
    at_ready = ready_current(time, wake["icoil"], bounds, t_ready)

    # a record that never starts, or is too short to judge, reads as a full miss
    if final is None or started.size == 0 or after_core.sum() < MIN_CYCLES or not settled.any():
        figures["amplitude_error_pct"] = 100.0
    else:
        figures["amplitude_error_pct"] = 100 * np.abs(swing[settled] - final[0]).max() / final[0]

    if final is None or started.size == 0 or at_ready is None:
        figures["tail_current_error_pct"] = 100.0
    else:
        figures["tail_current_error_pct"] = 100 * abs(at_ready - final[1]) / final[1]

    if final is not None:
        figures["final_vpp"] = final[0]
        figures["final_tail_ma"] = final[1] * 1e3
    if at_ready is not None:
        figures["ready_tail_ma"] = at_ready * 1e3
    if started.size:
        figures["start_ns"] = (starts[started[0]] - t_core) * 1e9
    return figures


def main(argv):
    parser = Parser(prog="wakeup.py",
                    description="wake-up time, amplitude and tail current against a steady-state run")
    parser.add_argument("wake")
    parser.add_argument("steady")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--min-vpp", type=float, default=0.4)
    args = parser.parse_args(argv)
    wake = read_table(args.wake, WAKE_COLUMNS)
    steady = read_table(args.steady, STEADY_COLUMNS)
    report(wakeup(wake, steady, args.vdd, args.min_vpp))


if __name__ == "__main__":
    run(main)
