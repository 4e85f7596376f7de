import numpy as np

from table import InputError, Parser, read_table, report, run

TOLERANCE = 1e-3
DUPLICATE = 1e-6


def kvco(vtune, freq, span=(0.2, 1.0)):
    low, high = span
    if not np.isfinite([low, high]).all() or not low < high:
        raise InputError(f"bad span {low:g} to {high:g} V")

    order = np.argsort(vtune, kind="stable")
    vtune, freq = vtune[order], freq[order]
    if np.any(np.diff(vtune) < DUPLICATE):
        raise InputError("duplicated vtune")
    if vtune[0] >= low - TOLERANCE or vtune[-1] <= high + TOLERANCE:
        raise InputError(f"no point outside both ends of the span {low:g} to {high:g} V, "
                         "so the end slopes cannot be evaluated")
    inside = (vtune >= low - TOLERANCE) & (vtune <= high + TOLERANCE)
    if not inside.any():
        raise InputError(f"no point inside the span {low:g} to {high:g} V")

    # frequency falls as vtune rises, so a reversal reads negative
    pairs = -np.diff(freq) / np.diff(vtune)
    central = -(freq[2:] - freq[:-2]) / (vtune[2:] - vtune[:-2])
    slopes = np.concatenate([pairs[inside[:-1] & inside[1:]], central[inside[1:-1]]]) / 1e6

    ends = np.interp([low, high], vtune, freq)
    return {
        "kvco_min": slopes.min(),
        "kvco_max": slopes.max(),
        "kvco_mean": -(ends[1] - ends[0]) / (high - low) / 1e6,
    }


def main(argv):
    parser = Parser(prog="kvco.py", description="KVCO in MHz/V over the tune span")
    parser.add_argument("file")
    parser.add_argument("--span", nargs=2, type=float, default=[0.2, 1.0], metavar=("LOW", "HIGH"))
    args = parser.parse_args(argv)
    table = read_table(args.file, ["vtune", "freq_hz"])
    report(kvco(table["vtune"], table["freq_hz"], args.span))


if __name__ == "__main__":
    run(main)
