import csv
import inspect
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

import kvco
import leeson
import wakeup
from table import NUMBER, InputError, Parser, number, read_lines, read_table, read_values, run

GENERATOR = "scripts/datasheet_plots.py"
EXTRACTED = "* jamtank_oscillator, extracted by the project"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

BANDS = tuple(range(8))
TUNE_CORNERS = ("tt", "slow", "fast")
KVCO_CORNER = "tt"
EXTREME_CORNERS = ("slow", "fast")
WAKE_CORNER = "tt"
WAKE_COLUMNS = ["time", "vdiff", "en", "settle", "core_en", "ready"]
NOISE_CORNERS = ("tt", "slow")
NOISE_BANDS = (0, 7)
OFFSET_HZ = 1e6

SPAN = inspect.signature(kvco.kvco).parameters["span"].default
AGREEMENT = 1e-6
ENVELOPE_WINDOW = 1e-9
SIZE = (6.4, 4.0)
DPI = 100
MAX_BYTES = 60_000
COLOURS = 256


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def parsed(text):
    return float(text) if NUMBER.fullmatch(text) else None


# run folders

def run_folder(root, bench, corner, band=None):
    folder = root / "spec" / bench
    if band is None:
        found = [folder / corner] if (folder / corner).is_dir() else []
        where = corner
    else:
        prefix = f"{corner}_band_"
        found = [path for path in sorted(folder.glob(prefix + "*"))
                 if path.is_dir() and parsed(path.name[len(prefix):]) == band]
        where = f"{corner} band {band}"
    if not found:
        raise InputError(f"{folder}: no {bench} run at {where}")
    if len(found) > 1:
        raise InputError(f"{folder}: more than one {bench} run at {where}: {', '.join(p.name for p in found)}")

    # the captions name the extracted group, so a schematic run must not pass
    cells = found[0] / "cells.spice"
    if EXTRACTED not in (line.strip() for line in read_lines(cells)):
        raise InputError(f"{cells}: the oscillator group is not the extracted netlist")
    return found[0]


def deck_lines(path, pattern, what):
    matches = re.findall(pattern, "\n".join(read_lines(path)), re.MULTILINE | re.IGNORECASE)
    if not matches:
        raise InputError(f"{path}: no line with {what}")
    return matches


def supply(path):
    # signoff sets the corner's vdd ahead of the deck and again at its end
    values = {number(text, str(path)) for text in deck_lines(path, r"^\.param\s+vdd\s*=\s*(\S+)\s*$", ".param vdd")}
    if len(values) != 1:
        raise InputError(f"{path}: .param vdd is set to {', '.join(f'{v:g}' for v in sorted(values))}")
    return values.pop()


def tune_points(path):
    lines = deck_lines(path, r"^\s*foreach\s+vt\s+(.+?)\s*$", "foreach vt")
    if len(lines) != 1:
        raise InputError(f"{path}: {len(lines)} lines with foreach vt, one expected")
    return [number(word, str(path)) for word in lines[0].split()]


# values.csv of the same run

def read_listed(path):
    rows = list(csv.reader(read_lines(path)))
    if not rows or rows[0] != VALUES_HEADER:
        raise InputError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    listed = {}
    for index, fields in enumerate(rows[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise InputError(f"{path}:{index}: {len(fields)} fields where the header has {len(VALUES_HEADER)}")
        row, where, value = fields[:3]
        listed.setdefault(row, []).append((where.split(), number(value, f"{path}:{index}")))
    return listed


def listed_values(listed, row, corner, band=None):
    wanted = [corner] if band is None else [corner, "band"]
    values = []
    for words, value in listed.get(row, []):
        if [word.split("=")[0] for word in words] != wanted:
            continue
        if band is None or parsed(words[1].partition("=")[2]) == band:
            values.append(value)
    return values


def agree(listed, row, corner, band, measured):
    where = corner if band is None else f"{corner} band={band}"
    expected = sorted(listed_values(listed, row, corner, band))
    if not expected:
        raise InputError(f"values.csv has no {row} at {where}")
    measured = sorted(measured)
    if len(expected) != len(measured) or not np.allclose(measured, expected, rtol=AGREEMENT, atol=0):
        raise InputError(f"{row} at {where}: the run files give {', '.join(f'{v:.6g}' for v in measured)}, "
                         f"values.csv lists {', '.join(f'{v:.6g}' for v in expected)}")


# tuning and kvco

def read_tuning(root, listed):
    curves = {}
    for corner in TUNE_CORNERS:
        for band in BANDS:
            path = run_folder(root, "band", corner, band) / "points.txt"
            table = read_table(path, ["vtune", "freq_hz"])
            curves[corner, band] = table["vtune"], table["freq_hz"]
            try:
                figures = kvco.kvco(*curves[corner, band])
            except InputError as error:
                raise InputError(f"{path}: {error}")
            for name in ("kvco_min", "kvco_max"):
                agree(listed, name, corner, band, [figures[name]])
    return curves


def kvco_curve(vtune, freq):
    # kvco_mean over one step is the slope of that pair, and over the half steps on either side of
    # a point it is the centred slope there, so the curve holds exactly the slopes kvco.py judges
    order = np.argsort(vtune, kind="stable")
    vtune, freq = vtune[order], freq[order]
    low, high = SPAN
    inside = (vtune >= low - kvco.TOLERANCE) & (vtune <= high + kvco.TOLERANCE)
    spans = []
    for index in range(1, vtune.size - 1):
        if inside[index]:
            spans.append((vtune[index], ((vtune[index - 1] + vtune[index]) / 2, (vtune[index] + vtune[index + 1]) / 2)))
        if inside[index] and inside[index + 1]:
            spans.append(((vtune[index] + vtune[index + 1]) / 2, (vtune[index], vtune[index + 1])))
    if not spans:
        raise InputError(f"no tune point inside {low:g} to {high:g} V with neighbours on both sides")
    spans.sort(key=lambda span: span[0])
    points = np.array([point for point, _ in spans])
    return points, np.array([kvco.kvco(vtune, freq, around)["kvco_mean"] for _, around in spans])


def kvco_extremes(curves, corner):
    figures = {band: kvco.kvco(*curves[corner, band]) for band in BANDS}
    least = min(BANDS, key=lambda band: figures[band]["kvco_min"])
    most = max(BANDS, key=lambda band: figures[band]["kvco_max"])
    return (figures[least]["kvco_min"], least), (figures[most]["kvco_max"], most)


# wake-up

def wake_edges(record, vdd):
    wakeup.check_time(record, "wake-up")
    time, threshold = record["time"], vdd / 2
    t_en = wakeup.first_edge(time, record["en"], threshold, "en")
    t_core = wakeup.first_edge(time, record["core_en"], threshold, "core_en", t_en)
    t_settle = wakeup.first_edge(time, record["settle"], threshold, "settle after core_en", t_core, falling=True)
    t_ready = wakeup.first_edge(time, record["ready"], threshold, "ready", t_en)
    return {"en rises": t_en, "core_en rises": t_core, "settle falls": t_settle, "ready rises": t_ready}


def envelope(time, signal, window=ENVELOPE_WINDOW):
    starts = np.unique(np.searchsorted(time, np.arange(time[0], time[-1], window)))
    return time[starts], np.maximum.reduceat(signal, starts), np.minimum.reduceat(signal, starts)


def read_wake(root, listed):
    folder = run_folder(root, "wakeup", WAKE_CORNER)
    path = folder / "wake.txt"
    record = read_table(path, WAKE_COLUMNS)
    try:
        edges = wake_edges(record, supply(folder / "run.sp"))
    except InputError as error:
        raise InputError(f"{path}: {error}")
    agree(listed, "wakeup_time", WAKE_CORNER, None, [(edges["ready rises"] - edges["en rises"]) * 1e9])
    return record, edges


# phase noise

def noisiest(points):
    return max(points, key=lambda point: point[1]["pn_1mhz"])


def read_noise(root, listed):
    worst = {}
    for corner in NOISE_CORNERS:
        for band in NOISE_BANDS:
            folder = run_folder(root, "phase_noise", corner, band)
            points = []
            for index, vtune in enumerate(tune_points(folder / "run.sp"), 1):
                path = folder / f"leeson_{index}"
                values = read_values(path)
                try:
                    terms = leeson.leeson(values)
                except InputError as error:
                    raise InputError(f"{path}: {error}")
                if values["offset_hz"] != OFFSET_HZ:
                    raise InputError(f"{path}: offset_hz is {values['offset_hz']:g}, not {OFFSET_HZ:g}")
                points.append((vtune, terms))
            agree(listed, "phase_noise", corner, band, [figures["pn_1mhz"] for _, figures in points])
            worst[corner, band] = noisiest(points)

    keys = {tuple(terms) for _, terms in worst.values()}
    if len(keys) != 1:
        raise InputError("the leeson files do not all hold the same terms")
    return worst


def term_label(key):
    if key == "pn_1mhz":
        return "total"
    return key.removeprefix("pn_").removeprefix("fm_").replace("_", " ")


# drawing

def save(figure, path, title, root):
    figure.suptitle(title, fontsize=9)
    metadata = {"Title": title, "Software": GENERATOR, "Source": str(root),
                "Description": f"Generated by {GENERATOR} from {root}"}

    # a palette image is a third of the size of matplotlib's RGBA one and looks the same
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB").quantize(COLOURS)
    plt.close(figure)
    info = PngImagePlugin.PngInfo()
    for key, value in metadata.items():
        info.add_text(key, value)
    image.save(path, pnginfo=info, dpi=(DPI, DPI), optimize=True)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise InputError(f"{path}: {size} bytes, over the {MAX_BYTES} allowed for a datasheet plot")
    print(f"{path}: {size} bytes")


def band_colour(band):
    return plt.get_cmap("viridis")(band / (len(BANDS) - 1) * 0.9)


def plot_tuning(curves, path, root):
    figure, axes = plt.subplots(1, len(TUNE_CORNERS), sharey=True, figsize=SIZE, dpi=DPI, layout="constrained")
    for axis, corner in zip(axes, TUNE_CORNERS):
        for band in BANDS:
            vtune, freq = curves[corner, band]
            order = np.argsort(vtune, kind="stable")
            axis.plot(vtune[order], freq[order] / 1e9, color=band_colour(band), linewidth=1.2, label=f"band {band}")
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vtune (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    figure.legend(*axes[0].get_legend_handles_labels(), loc="outside right center", fontsize=8)
    save(figure, path, f"Tuning curves of the extracted oscillator group at {listing(TUNE_CORNERS)}", root)


def plot_kvco(curves, path, root):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    for band in BANDS:
        axis.plot(*kvco_curve(*curves[KVCO_CORNER, band]), color=band_colour(band), linewidth=1.2,
                  marker=".", markersize=3, label=f"band {band}")
    for corner, style, colour in zip(EXTREME_CORNERS, ("--", ":"), ("black", "tab:red")):
        for word, (value, band) in zip(("lowest", "highest"), kvco_extremes(curves, corner)):
            axis.axhline(value, color=colour, linestyle=style, linewidth=1.2,
                         label=f"{corner} {word}, band {band}, {value:.1f} MHz/V")
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("KVCO (MHz/V)")
    axis.grid(alpha=0.3)
    figure.legend(loc="outside right center", fontsize=7)
    save(figure, path, f"KVCO of the extracted oscillator group at {KVCO_CORNER}, "
                       f"with the extremes at {listing(EXTREME_CORNERS)}", root)


def plot_wake(record, edges, path, root):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    time, high, low = envelope(record["time"], record["vdiff"])
    axis.fill_between(time * 1e9, low, high, step="post", color="tab:blue", alpha=0.6, linewidth=0,
                      label=f"tank differential voltage, {ENVELOPE_WINDOW * 1e9:g} ns envelope")
    for (name, moment), colour in zip(edges.items(), ("tab:gray", "tab:orange", "tab:green", "tab:red")):
        axis.axvline(moment * 1e9, color=colour, linestyle="--", linewidth=1, label=f"{name}, {moment * 1e9:.1f} ns")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("vdiff (V)")
    axis.set_xlim(record["time"][0] * 1e9, record["time"][-1] * 1e9)
    axis.grid(alpha=0.3)
    axis.legend(loc="center left", fontsize=7)
    save(figure, path, f"Wake-up from en of the extracted oscillator group at {WAKE_CORNER}", root)


def plot_noise(worst, path, root):
    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    keys = list(next(iter(worst.values()))[1])
    keys = [key for key in keys if key.startswith("pn_")]
    levels = np.array([[terms[key] for key in keys] for _, terms in worst.values()])
    floor = 10 * np.floor(levels.min() / 10 - 0.5)
    width = 0.8 / len(worst)
    positions = np.arange(len(keys))
    for index, ((corner, band), (vtune, terms)) in enumerate(worst.items()):
        axis.bar(positions + (index - (len(worst) - 1) / 2) * width, levels[index] - floor, width, bottom=floor,
                 label=f"{corner}, band {band}, vtune {vtune:g} V")
    axis.set_xticks(positions, [term_label(key) for key in keys], rotation=30, ha="right", fontsize=8)
    axis.set_ylabel("phase noise at 1 MHz (dBc/Hz)")
    axis.set_ylim(floor, 10 * np.ceil(levels.max() / 10 + 0.5))
    axis.grid(axis="y", alpha=0.3)
    axis.legend(fontsize=7, title="noisiest tune point", title_fontsize=7)
    save(figure, path, f"Phase-noise terms at 1 MHz of the extracted oscillator group at {listing(NOISE_CORNERS)}",
         root)


def main(argv):
    parser = Parser(prog="datasheet_plots.py",
                    description="Datasheet plots of the jamtank oscillator group from a signoff sim folder or a "
                                f"whole sign-off folder. Every PNG is generated by {GENERATOR} and says so in its "
                                "metadata.")
    parser.add_argument("run", help="run folder, such as build/plots/run or build/signoff/jamtank")
    parser.add_argument("out", help="folder for the PNG files, such as doc/plots")
    args = parser.parse_args(argv)
    root, out = Path(args.run), Path(args.out)

    # read and check every input before the first plot is written
    listed = read_listed(root / "spec" / "values.csv")
    curves = read_tuning(root, listed)
    record, edges = read_wake(root, listed)
    worst = read_noise(root, listed)

    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise InputError(f"{out}: {error.strerror}")
    plot_tuning(curves, out / "tuning.png", root)
    plot_kvco(curves, out / "kvco.png", root)
    plot_wake(record, edges, out / "wakeup.png", root)
    plot_noise(worst, out / "phase_noise.png", root)


if __name__ == "__main__":
    run(main)
