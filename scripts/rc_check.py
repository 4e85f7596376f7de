import os
import re

from table import InputError, Parser, number, read_lines, run

WAYS = (("capacitance", "capacitance only"), ("estimate", "capacitance only with the estimate's R"),
        ("resistance", "resistance extraction"))
FIGURES = ("margin", "tank_loss_ms", "fres_ghz")
AGREEMENT = 0.25
SLOW_MARGIN = 2.0
LINE = re.compile(r"(\w+) = (\S+)")


def read_run(path):
    values = {}
    for index, text in enumerate(read_lines(path), 1):
        match = LINE.fullmatch(text.strip())
        if match and match[1] in FIGURES:
            if match[1] in values:
                raise InputError(f"{path}:{index}: {match[1]} given twice")
            values[match[1]] = number(match[2], f"{path}:{index}")
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return values


def compare(results, slow):
    rows, failures = [], []
    for corner, ways in results.items():
        base = ways["capacitance"]["tank_loss_ms"]
        by_estimate = ways["estimate"]["tank_loss_ms"] - base
        by_extraction = ways["resistance"]["tank_loss_ms"] - base
        if by_extraction <= 0:
            raise InputError(f"{corner}: the resistance extraction adds no tank loss ({by_extraction:.4g} mS)")
        error = (by_estimate - by_extraction) / by_extraction
        if abs(error) > AGREEMENT:
            failures.append(f"{corner}: the estimate adds {by_estimate:.4g} mS and the extraction "
                            f"{by_extraction:.4g} mS, {100 * error:+.0f}%")
        rows.append((corner, ways, by_estimate, by_extraction, error))
    if slow not in results:
        raise InputError(f"no corner {slow}")
    margin = results[slow]["resistance"]["margin"]
    if margin < SLOW_MARGIN:
        failures.append(f"{slow}: start-up margin {margin:.3g} on the resistance extraction, below {SLOW_MARGIN:g}")
    return rows, failures


def table(rows, ohm):
    header = ["Corner"] + [f"Margin, {label}" for _, label in WAYS] + \
        [f"Tank loss (mS), {label}" for _, label in WAYS] + \
        [f"Added by the estimate ({ohm:.3g} ohm a side) (mS)", "Added by the extraction (mS)", "Difference"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    body = []
    for corner, ways, by_estimate, by_extraction, error in rows:
        body.append([corner] + [f"{ways[way]['margin']:.3f}" for way, _ in WAYS] +
                    [f"{ways[way]['tank_loss_ms']:.4f}" for way, _ in WAYS] +
                    [f"{by_estimate:.4f}", f"{by_extraction:.4f}", f"{100 * error:+.0f}%"])
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines) + "\n"


def main(argv):
    parser = Parser(description="the group's start-up row three ways, from the runs of make rc-check")
    parser.add_argument("runs", help="folder with capacitance/, estimate/ and resistance/ signoff sim outputs")
    parser.add_argument("table", help="list-table to write")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--estimate-ohm", required=True, help="series resistance a side of the estimate run")
    parser.add_argument("--slow", default="slow")
    args = parser.parse_args(argv)
    ohm = number(args.estimate_ohm, "--estimate-ohm")

    results = {}
    for corner in args.corners:
        results[corner] = {way: read_run(os.path.join(args.runs, way, "spec", "startup", corner, "run.log"))
                           for way, _ in WAYS}
    rows, failures = compare(results, args.slow)
    with open(args.table, "w") as handle:
        handle.write(table(rows, ohm))
    for corner, _, by_estimate, by_extraction, error in rows:
        print(f"{corner}: estimate {by_estimate:.4g} mS, extraction {by_extraction:.4g} mS, {100 * error:+.0f}%")
    for failure in failures:
        print(f"fail: {failure}")
    if failures:
        raise SystemExit(1)


if __name__ == "__main__":
    run(main)
