import numpy as np

from table import InputError, Parser, read_table, report, run

FINAL_CYCLES = 5
MIN_CYCLES = 10


def rising(time, signal, threshold):
    index = np.flatnonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))
    step = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return index, time[index] + step * (time[index + 1] - time[index])


def first_edge(time, signal, threshold, name, after=-np.inf):
    edges = rising(time, signal, threshold)[1]
    edges = edges[edges >= after]
    if edges.size == 0:
        raise InputError(f"no rising edge of {name}")
    return edges[0]


def envelope(time, vdiff):
    index, starts = rising(time, vdiff, 0.0)
    if index.size < 2:
        return np.empty(0), np.empty(0)
    peak = np.maximum.reduceat(vdiff, index + 1)[:-1]
    trough = np.minimum.reduceat(vdiff, index + 1)[:-1]
    return starts[:-1], peak - trough


def wakeup(time, vdiff, en, core_en, ready, vdd, min_vpp=0.4):
    if not np.isfinite([vdd, min_vpp]).all() or vdd <= 0 or min_vpp <= 0:
        raise InputError("vdd and min-vpp must be positive")
    if np.any(np.diff(time) < 0):
        raise InputError("time runs backwards")

    threshold = vdd / 2
    t_en = first_edge(time, en, threshold, "en")
    t_core = first_edge(time, core_en, threshold, "core_en", t_en)
    t_ready = first_edge(time, ready, threshold, "ready", t_en)
    starts, swing = envelope(time, vdiff)

    figures = {"ready_ns": (t_ready - t_en) * 1e9}
    final = swing[-FINAL_CYCLES:].mean() if swing.size >= FINAL_CYCLES else 0.0
    after_core = starts >= t_core
    settled = starts >= t_ready
    started = np.flatnonzero(after_core & (swing >= min_vpp))

    # a record that never starts, or is too short to judge, reads as a full miss
    if started.size == 0 or after_core.sum() < MIN_CYCLES or not settled.any() or final <= 0:
        figures["amplitude_error_pct"] = 100.0
    else:
        figures["amplitude_error_pct"] = 100 * np.abs(swing[settled] - final).max() / final

    if final > 0:
        figures["final_vpp"] = final
    if started.size:
        figures["start_ns"] = (starts[started[0]] - t_core) * 1e9
    return figures


def main(argv):
    parser = Parser(prog="wakeup.py", description="wake-up time and tank amplitude settling")
    parser.add_argument("file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--min-vpp", type=float, default=0.4)
    args = parser.parse_args(argv)
    table = read_table(args.file, ["time", "vdiff", "en", "core_en", "ready"])
    report(wakeup(table["time"], table["vdiff"], table["en"], table["core_en"], table["ready"],
                  args.vdd, args.min_vpp))


if __name__ == "__main__":
    run(main)
