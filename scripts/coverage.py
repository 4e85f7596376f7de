import numpy as np

from table import InputError, Parser, read_table, report, run

TOLERANCE = 1e-3


def band_edges(band, vtune, freq):
    low, high = vtune.min(), vtune.max()
    if high - low <= TOLERANCE:
        raise InputError("every row is at the same vtune")

    edges = []
    for code in np.unique(band):
        rows = band == code
        ends = np.sort(vtune[rows])
        if ends.size != 2 or abs(ends[0] - low) > TOLERANCE or abs(ends[1] - high) > TOLERANCE:
            raise InputError(f"band {code:g} must have exactly two rows, at {low:g} and {high:g} V")
        edges.append((freq[rows].min(), freq[rows].max()))
    return np.array(edges)


def margin(edges, target):
    low, high = target

    # the margin is a maximum of tents, whose corners all lie at midpoints
    # of two edges, so every pair is tried and not only neighbours
    points = np.concatenate([[low, high], edges.ravel()])
    candidates = ((points[:, None] + points[None, :]) / 2).ravel()
    candidates = candidates[(candidates >= low) & (candidates <= high)]
    inside = np.minimum(candidates[:, None] - edges[:, 0], edges[:, 1] - candidates[:, None])
    return inside.max(axis=1).min()


def coverage(band, vtune, freq, target=(2.36e9, 2.50e9)):
    low, high = target
    if not np.isfinite([low, high]).all() or not low < high:
        raise InputError(f"bad target range {low:g} to {high:g} Hz")
    edges = band_edges(band, vtune, freq)
    return {
        "margin_mhz": margin(edges, target) / 1e6,
        "f_low_ghz": edges[:, 0].min() / 1e9,
        "f_high_ghz": edges[:, 1].max() / 1e9,
        "band_count": len(edges),
    }


def main(argv):
    parser = Parser(prog="coverage.py", description="frequency coverage of the bands")
    parser.add_argument("file")
    parser.add_argument("--target", nargs=2, type=float, default=[2.36e9, 2.50e9], metavar=("LOW", "HIGH"))
    args = parser.parse_args(argv)
    table = read_table(args.file, ["band", "vtune", "freq_hz"])
    report(coverage(table["band"], table["vtune"], table["freq_hz"], args.target))


if __name__ == "__main__":
    run(main)
