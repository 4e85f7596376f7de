import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from table import InputError, Parser, number, read_lines, read_values, run
from tail_noise import netlist_lines

TUNE_POINTS = (0.2, 0.6, 1.0)
BANDS = (0, 7)
TEST_SOURCE = "itest"
CORE_SOURCE = "vcore"
GROUP = "xdut.xosc."
AGREEMENT = 0.05

LOSS_BLOCKS = (
    ("coil", "Coil"),
    ("core", "Core pair"),
    ("varactor", "Varactor segments"),
    ("bank", "Bank"),
    ("fixed", "Fixed capacitors"),
    ("buffer", "Buffer and prescaler load"),
    ("wiring", "Tank wiring"),
    ("rest", "Tail, bias and bench"),
)
# the pair's noise in its parts, then the other blocks as in the loss table
NOISE_ROWS = (
    ("core_channel", "Core pair, channel (thermal and flicker)"),
    ("core_gate", "Core pair, gate resistance"),
    ("core_induced", "Core pair, induced gate noise"),
    ("core_substrate", "Core pair, substrate resistors"),
    ("core_other", "Core pair, other PSP sources"),
) + tuple(block for block in LOSS_BLOCKS if block[0] != "core")

# the noise sources of a PSP transistor by their names in the model, sorted into the pair's rows
PSP_SOURCES = {
    "idid": "core_channel", "ididedge": "core_channel", "flicker": "core_channel",
    "rgate": "core_gate",
    "igig": "core_induced",
    "rbulk": "core_substrate", "rwell": "core_substrate", "rjuns": "core_substrate", "rjund": "core_substrate",
    "ibd": "core_other", "ibs": "core_other", "igd": "core_other", "igs": "core_other",
    "rdrain": "core_other", "rsource": "core_other",
}

# net labels, first match wins, on names with every underscore written as a dot so that the
# extraction's xvar_gate0p and the schematic's xvar.gate0p read alike
NET_LABELS = (
    ("tank", r"xdut\.tank[pn]"),
    ("coil", r"xdut\.coil[pn]|xdut\.xcoil\..+"),
    ("wiring", r"xdut\.wire[pn]"),
    ("buffer", r"xdut\.xbuf\..+|lo[pn]|load\.tail|xload\..+"),
    ("tail", r"xdut\.xosc\.tail"),
    ("varactor", r"xdut\.xosc\.xvar\.gate\d[pn]"),
    ("bank", r"xdut\.xosc\.xbank\..+"),
    ("bias", r"xdut\.xosc\.(xtail\..+|xvar\..+|ivar)"),
    ("bench", r"bias\.en|settle|core\.en|b[0-2]|iref|vtune|\w+\.in"
              r"|(xd(bias|settle|core|b[0-2])|xsink|xtune|xnoise)\..+"),
)
HUBS = {"0", "vdd", "vbench", "xdut.ibuf"}
# labels that many blocks share, which never name an anonymous net
SHARED = {"tank", "bench"}


def normal(net):
    return net.lower().replace("_", ".")


def net_label(net):
    name = normal(net)
    if name in HUBS:
        return None
    for label, pattern in NET_LABELS:
        if re.fullmatch(pattern, name):
            return label
    if name.startswith(GROUP):
        return "anonymous"
    raise InputError(f"net {net} belongs to no block")


# netlists

@dataclass
class Element:
    name: str
    nodes: list
    model: str
    text: str

    @property
    def kind(self):
        return self.name[0]


@dataclass
class Leaf:
    path: str
    kind: str
    model: str
    nets: list
    text: str


def parse_element(words, where):
    name = words[0].lower()
    if name[0] in "rclvi":
        if len(words) < 4:
            raise InputError(f"{where}: {name} needs two nodes and a value")
        return Element(name, [word.lower() for word in words[1:3]], name[0], " ".join(words[3:]))
    if name[0] == "x":
        count = next((index for index, word in enumerate(words) if "=" in word), len(words))
        if count < 3:
            raise InputError(f"{where}: instance {name} has no subcircuit")
        return Element(name, [word.lower() for word in words[1:count - 1]], words[count - 1].lower(),
                       " ".join(words[count:]))
    raise InputError(f"{where}: {name} is of a kind whose terminal currents the budget cannot probe")


def parse_netlist(paths):
    subcircuits, top, directives = {}, [], []
    names = {Path(path).name for path in paths}
    for path in paths:
        current = None
        for line, words, keyword in netlist_lines(path):
            if keyword == ".subckt":
                if any("=" in word or word.lower() == "params:" for word in words[2:]):
                    raise InputError(f"{path}: subcircuit {words[1]} has parameters, which a flat copy cannot hold")
                current = ([word.lower() for word in words[2:]], [])
                subcircuits[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("."):
                if current is not None:
                    raise InputError(f"{path}: {keyword} inside a subcircuit, which a flat copy cannot hold")
                if keyword == ".include" and Path(words[-1].strip("'\"")).name in names:
                    continue
                if keyword != ".end":
                    directives.append(line)
            else:
                element = parse_element(words, path)
                (current[1] if current else top).append(element)
    return subcircuits, top, directives


def flatten(subcircuits, top):
    leaves = []

    def expand(elements, prefix, netmap):
        for element in elements:
            path = prefix + element.name
            nets = [netmap.get(node, node if node == "0" else prefix + node) for node in element.nodes]
            if element.kind == "x" and element.model in subcircuits:
                ports, body = subcircuits[element.model]
                if len(ports) != len(nets):
                    raise InputError(f"{path}: {len(nets)} nodes for {element.model} with {len(ports)} ports")
                if element.text:
                    raise InputError(f"{path}: parameters on {element.model}, which a flat copy cannot hold")
                expand(body, path + ".", dict(zip(ports, nets)))
            else:
                leaves.append(Leaf(path, element.kind, element.model, nets, element.text))

    expand(top, "", {})
    paths = [leaf.path for leaf in leaves]
    if len(set(paths)) != len(paths):
        raise InputError("two elements have the same flat name")
    return leaves


# blocks

def resolve_labels(leaves):
    labels = {net: net_label(net) for leaf in leaves for net in leaf.nets}

    # an anonymous net of the group takes the one block that the kit devices around it reach,
    # through other anonymous nets; extraction parasitics join everything, so they are left out
    parent = {net: net for net, label in labels.items() if label == "anonymous"}

    def root(net):
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    devices = [leaf for leaf in leaves if leaf.kind == "x"]
    for leaf in devices:
        anonymous = [net for net in leaf.nets if net in parent]
        for net in anonymous[1:]:
            parent[root(net)] = root(anonymous[0])
    reached = {}
    for leaf in devices:
        anonymous = [net for net in leaf.nets if net in parent]
        if anonymous:
            found = {labels[net] for net in leaf.nets if labels[net] not in (None, "anonymous", *SHARED)}
            reached.setdefault(root(anonymous[0]), set()).update(found)
    for net in parent:
        found = reached.get(root(net), set())
        if len(found) > 1:
            raise InputError(f"net {net} reaches the blocks {', '.join(sorted(found))}")
        labels[net] = next(iter(found)) if found else "anonymous"
    return labels


def block_of(leaf, labels):
    found = {labels[net] for net in leaf.nets} - {None}
    if leaf.kind in "vi":
        return "rest"
    if leaf.path.startswith(GROUP) and leaf.kind in "rcl":
        return "wiring"
    if "anonymous" in found:
        raise InputError(f"{leaf.path} ({leaf.model}) touches a net of no block: {' '.join(leaf.nets)}")
    if leaf.model == "cparasitic" and found and found <= {"coil", "wiring"}:
        return "wiring"
    rules = (
        ("coil", lambda: "coil" in found and found <= {"coil", "tank"}),
        ("wiring", lambda: "wiring" in found and found <= {"coil", "wiring", "tank"}),
        ("buffer", lambda: "buffer" in found and found <= {"buffer", "tank"}),
        ("core", lambda: leaf.model == "sg13_lv_pmos" and "tail" in found and found <= {"tail", "tank"}),
        ("varactor", lambda: "varactor" in found and found <= {"varactor", "tank", "bias", "bench"}),
        ("bank", lambda: "bank" in found and found <= {"bank", "tank", "bench"}),
        ("fixed", lambda: leaf.model == "cap_cmim" and found == {"tank"}),
        ("rest", lambda: found and found <= {"bias", "tail", "bench"}),
    )
    for block, rule in rules:
        if rule():
            return block
    raise InputError(f"{leaf.path} ({leaf.model}, on {' '.join(leaf.nets)}) belongs to no block")


def assign(leaves, test=TEST_SOURCE):
    labels = resolve_labels(leaves)
    if not any(leaf.path == test for leaf in leaves):
        raise InputError(f"no test source {test}")
    return {leaf.path: block_of(leaf, labels) for leaf in leaves if leaf.path != test}


# the probed copy

def probe_deck(title, directives, leaves, frequencies, core=CORE_SOURCE):
    names, lines = {}, [title]
    lines += [line for line in directives if not line.lower().startswith(".option klu")]
    for index, leaf in enumerate(leaves):
        names[leaf.path] = name = f"{leaf.kind}{index}"
        nodes = []
        for terminal, net in enumerate(leaf.nets, 1):
            node = f"probe{index}_{terminal}"
            lines.append(f"vprobe{index}_{terminal} {net} {node} 0")
            nodes.append(node)
        model = [leaf.model] if leaf.kind == "x" else []
        lines.append(" ".join([name, *nodes, *model, leaf.text]).rstrip())
    if core not in names:
        raise InputError(f"no source {core} to turn the tail off")
    low, high = min(frequencies), max(frequencies)
    # ngspice 45 gives only the first point of a two-point lin sweep, so both ends come from three
    lines += [".control", "set filetype = ascii", "option sparse", f"alter {names[core]} dc = 0",
              f"ac lin 3 {low!r} {high!r}", "write probe.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def probe_name(index, terminal):
    return f"i(vprobe{index}_{terminal})"


# ascii raw files

def read_raw(path):
    lines = read_lines(path)
    header = {}
    try:
        start = lines.index("Variables:")
        stop = lines.index("Values:")
    except ValueError:
        raise InputError(f"{path}: not an ascii raw file")
    for line in lines[:start]:
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    if sum(line.startswith("Title:") for line in lines) != 1:
        raise InputError(f"{path}: one plot expected")
    flags = header.get("Flags", "")
    if flags not in ("real", "complex"):
        raise InputError(f"{path}: flags {flags!r}")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise InputError(f"{path}: no variable or point count")

    names = []
    for line in lines[start + 1:stop]:
        fields = line.split("\t")
        if len(fields) < 4 or fields[1] != str(len(names)):
            raise InputError(f"{path}: bad variable line {line!r}")
        names.append(fields[2].lower())
    if len(names) != count or points < 1:
        raise InputError(f"{path}: {len(names)} variables where the header says {count}")

    words = " ".join(lines[stop + 1:]).split()
    if len(words) != points * (count + 1):
        raise InputError(f"{path}: {len(words)} values for {points} points of {count} variables")
    columns = [[] for _ in names]
    for point in range(points):
        row = words[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise InputError(f"{path}: point {point} is numbered {row[0]}")
        for column, word in zip(columns, row[1:]):
            parts = word.split(",")
            if len(parts) != (2 if flags == "complex" else 1):
                raise InputError(f"{path}: value {word!r} is not {flags}")
            values = [number(part, path) for part in parts]
            column.append(complex(*values) if flags == "complex" else values[0])
    return list(zip(names, columns))


def unique(vectors, path):
    found = {}
    for name, values in vectors:
        if name in found:
            raise InputError(f"{path}: {name} twice")
        found[name] = values
    return found


# loss by block

def voltage(vectors, net, point):
    if net == "0":
        return 0
    try:
        return vectors[f"v({net})"][point]
    except KeyError:
        raise InputError(f"no voltage of net {net}")


def loss_budget(leaves, blocks, vectors, frequencies, test=TEST_SOURCE, tank=("xdut.tankp", "xdut.tankn")):
    scale = vectors.get("frequency")
    if scale is None:
        raise InputError("no frequency vector")
    results = []
    for frequency in frequencies:
        matches = [point for point, value in enumerate(scale) if abs(value.real / frequency - 1) < 1e-6]
        if not matches:
            raise InputError(f"no point at {frequency:.6g} Hz")
        point = matches[0]

        power, currents = {}, {}
        for index, leaf in enumerate(leaves):
            flows = []
            for terminal, net in enumerate(leaf.nets, 1):
                try:
                    flows.append(vectors[probe_name(index, terminal)][point])
                except KeyError:
                    raise InputError(f"no terminal current of {leaf.path} at terminal {terminal}")
            currents[leaf.path] = flows
            power[leaf.path] = 0.5 * sum((voltage(vectors, net, point) * flow.conjugate()).real
                                         for net, flow in zip(leaf.nets, flows))

        drive = currents.get(test)
        if drive is None:
            raise InputError(f"no test source {test}")
        across = voltage(vectors, tank[0], point) - voltage(vectors, tank[1], point)
        # a current source takes its current from its first node and drives it into its second
        injected = drive[0]
        if abs(across) == 0 or abs(injected) == 0:
            raise InputError("no test current across the tank")
        for path, flows in currents.items():
            if abs(sum(flows)) > 1e-6 * abs(injected) + 1e-3 * max(abs(flow) for flow in flows):
                raise InputError(f"the terminal currents of {path} do not add up to zero")

        whole = (injected / across).real
        conductance = {path: 2 * power[path] / abs(across) ** 2 for path in blocks}
        parts = {block: 0.0 for block, _ in LOSS_BLOCKS}
        for path, block in blocks.items():
            parts[block] += conductance[path]
        total = sum(parts.values())
        if whole <= 0 or abs(total / whole - 1) > AGREEMENT:
            raise InputError(f"at {frequency:.6g} Hz the blocks add up to {1e3 * total:.4g} mS "
                             f"and the tank's conductance is {1e3 * whole:.4g} mS")
        results.append({"frequency": frequency, "whole": whole, "sum": total, "parts": parts,
                        "susceptance": (injected / across).imag, "elements": conductance})
    return results


# noise by source

def leaf_of(name, paths):
    # longest flat path that the source name starts with, at a dot (kit device) or an underscore (primitive part)
    for path in paths:
        rest = name[len(path):]
        if name.startswith(path) and (rest == "" or rest[0] in "._"):
            return path, rest
    return None, None


def noise_budget(leaves, blocks, vectors, test=TEST_SOURCE):
    totals = dict(vectors)
    for key in ("inoise_spectrum", "onoise_spectrum"):
        if key not in totals or len(totals[key]) != 1 or not totals[key][0] > 0:
            raise InputError(f"noise summary without a positive {key}")
    referred = totals["inoise_spectrum"][0] / totals["onoise_spectrum"][0]
    kinds = {leaf.path: leaf.kind for leaf in leaves}
    paths = sorted(kinds, key=len, reverse=True)

    sources = {}
    for name, values in vectors:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        match = re.fullmatch(r"onoise_\w\.(.+)", name)
        path, rest = leaf_of(match[1], paths) if match else (None, None)
        if path is None or path == test:
            raise InputError(f"noise source {name} belongs to no element of the netlist")
        if kinds[path] == "x" and not rest.startswith("."):
            raise InputError(f"noise source {name} names no element inside {path}")
        sources.setdefault(path, []).append((rest.lstrip("."), values[0]))

    rows = {row: 0.0 for row, _ in NOISE_ROWS}
    elements = {}
    for path, entries in sources.items():
        names = [entry for entry, _ in entries]
        heads = [entry for entry in names
                 if not any(entry.startswith(other + "_") for other in names if other != entry)]
        for head in sorted(set(heads)):
            label = f"{path} {head}".rstrip()
            total = [value for entry, value in entries if entry == head]
            parts = [(entry[len(head) + 1:], value) for entry, value in entries if entry.startswith(head + "_")]
            if len(total) != 1:
                raise InputError(f"noise source {label} has {len(total)} totals")
            if parts and abs(math.sqrt(sum(value ** 2 for _, value in parts)) - total[0]) > 1e-3 * total[0]:
                raise InputError(f"the parts of noise source {label} do not add up to its total")
            block = blocks[path]
            if block == "core":
                if not parts:
                    raise InputError(f"noise source {label} of the pair has no parts")
                for part, value in parts:
                    if part not in PSP_SOURCES:
                        raise InputError(f"noise source {label} has an unknown part {part}")
                    rows[PSP_SOURCES[part]] += (value * referred) ** 2
                    elements[f"{label} {part}"] = value * referred
            else:
                rows[block] += (total[0] * referred) ** 2
            elements[label] = total[0] * referred

    whole = totals["inoise_spectrum"][0]
    total = math.sqrt(sum(rows.values()))
    if abs(total ** 2 / whole ** 2 - 1) > AGREEMENT:
        raise InputError(f"the sources add up to {1e12 * total:.4g} pA/rtHz and the total is {1e12 * whole:.4g}")
    return {"whole": whole, "rows": {row: math.sqrt(value) for row, value in rows.items()}, "elements": elements}


# one operating point: the probed copy, its run and both budgets

def assignment_log(leaves, blocks, losses, noise):
    frequencies = " and ".join(f"{loss['frequency'] / 1e9:.5g} GHz" for loss in losses)
    lines = [f"every element by block: flat name, model, nets, and its conductance across the tank in mS "
             f"at {frequencies}"]
    for block, label in LOSS_BLOCKS:
        members = [leaf for leaf in leaves if blocks.get(leaf.path) == block]
        lines.append(f"{block}: {label}, {len(members)} elements")
        for leaf in members:
            shares = " ".join(f"{1e3 * loss['elements'][leaf.path]:+.4e}" for loss in losses)
            lines.append(f"  {leaf.path} {leaf.model} {' '.join(leaf.nets)}  mS {shares}")
    lines.append("every noise source, largest first: flat name, element, part of a pair device, block, "
                 "and its input-referred density in A/rtHz")
    for name, value in sorted(noise["elements"].items(), key=lambda item: -item[1]):
        lines.append(f"  {name} {blocks[name.split()[0]]} {value:.4e}")
    return "\n".join(lines) + "\n"


def budget(folder, simulate=True):
    folder = Path(folder)
    point = read_values(folder / "resonance.txt")
    missing = [key for key in ("f0_hz", "f_res_hz", "g_tank_s", "inoise_a") if key not in point]
    if missing:
        raise InputError(f"{folder / 'resonance.txt'}: no {', '.join(missing)}")
    subcircuits, top, directives = parse_netlist([folder / "run.sp", folder / "cells.spice"])
    leaves = flatten(subcircuits, top)
    blocks = assign(leaves)
    frequencies = (point["f_res_hz"], point["f0_hz"])

    if simulate:
        (folder / "probe.sp").write_text(probe_deck("jamtank pn_budget: every terminal current, tail off",
                                                    directives, leaves, frequencies))
        with open(folder / "probe.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL)
        text = (folder / "probe.log").read_text(errors="replace")
        if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", text):
            raise InputError(f"ngspice failed on {folder / 'probe.sp'}, see probe.log")
    vectors = unique(read_raw(folder / "probe.raw"), folder / "probe.raw")
    losses = loss_budget(leaves, blocks, vectors, frequencies)
    if abs(losses[0]["whole"] / point["g_tank_s"] - 1) > 1e-3:
        raise InputError(f"the probed copy has {1e3 * losses[0]['whole']:.5g} mS at resonance and the deck "
                         f"{1e3 * point['g_tank_s']:.5g} mS")
    noise = noise_budget(leaves, blocks, read_raw(folder / "tanknoise.raw"))
    if abs(noise["whole"] / point["inoise_a"] - 1) > 1e-3:
        raise InputError("the noise summary and the deck disagree on the total")

    (folder / "assignment.log").write_text(assignment_log(leaves, blocks, losses, noise))
    figures = {"f0_hz": point["f0_hz"], "f_res_hz": point["f_res_hz"]}
    for loss, where in zip(losses, ("res", "carrier")):
        figures[f"g_{where}_s"] = loss["whole"]
        figures[f"g_{where}_sum_s"] = loss["sum"]
        figures[f"b_{where}_s"] = loss["susceptance"]
        figures.update({f"g_{where}_{block}_s": value for block, value in loss["parts"].items()})
    figures["inoise_a"] = noise["whole"]
    figures.update({f"inoise_{row}_a": value for row, value in noise["rows"].items()})
    with open(folder / "budget.txt", "w") as handle:
        for name, value in figures.items():
            handle.write(f"{name} = {value:.10g}\n")
    return figures


# the worst point of a corner from the phase-noise bench

def leeson_points(path):
    points, current = [], {}
    for index, text in enumerate(read_lines(path), 1):
        match = re.fullmatch(r"(\w+) = (\S+)", text.strip())
        if not match:
            continue
        if match[1] in current:
            raise InputError(f"{path}:{index}: {match[1]} again before pn_1mhz")
        current[match[1]] = number(match[2], f"{path}:{index}")
        if match[1] == "pn_1mhz":
            points.append(current)
            current = {}
    if current or len(points) != len(TUNE_POINTS):
        raise InputError(f"{path}: {len(points)} points where the bench runs {len(TUNE_POINTS)}")
    return points


def band_folders(root, bench, corner):
    found = {}
    for path in sorted(Path(root, "spec", bench).glob(f"{corner}_band_*")):
        match = re.fullmatch(re.escape(corner) + r"_band_([\d.]+)(?:_vt_([\d.]+))?", path.name)
        if match:
            tune = float(match[2]) if match[2] else None
            found[(round(float(match[1])), tune)] = path
    return found


def worst(root, corner):
    folders = {band: path for (band, _), path in band_folders(root, "phase_noise", corner).items()}
    missing = [band for band in BANDS if band not in folders]
    if missing:
        raise InputError(f"{root}: no phase_noise run of {corner} at band {', '.join(map(str, missing))}")
    best = None
    for band in BANDS:
        for index, figures in enumerate(leeson_points(folders[band] / "post.log")):
            if best is None or figures["pn_1mhz"] > best[0]:
                best = (figures["pn_1mhz"], band, index, figures)
    _, band, index, figures = best
    inputs = read_values(folders[band] / f"leeson_{index + 1}")
    return band, TUNE_POINTS[index], figures, inputs


# the document

def table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}".rstrip() for cell in cells[1:])
    return lines + [""]


def leeson_rows(figures, inputs):
    rows = [["Carrier (f0_hz)", f"{inputs['f0_hz'] / 1e9:.4f} GHz"],
            ["Loaded Q (q_loaded)", f"{inputs['q_loaded']:.2f}"],
            ["Tank resistance at f0 with the tail off (rp_ohm)", f"{inputs['rp_ohm']:.1f} ohm"],
            ["Tank amplitude (vpp_v)", f"{1e3 * inputs['vpp_v']:.0f} mVpp"],
            ["Noise current across the tank (inoise_a)", f"{1e12 * inputs['inoise_a']:.2f} pA/rtHz"],
            ["Noise factor (noise_factor)", f"{figures['noise_factor']:.2f}"],
            ["Tank term (pn_tank)", f"{figures['pn_tank']:.1f} dBc/Hz"]]
    for name in sorted(key for key in figures if key.startswith("pn_fm_")):
        rows.append([f"FM term, {name[6:].replace('_', ' ')} ({name})", f"{figures[name]:.1f} dBc/Hz"])
    rows.append(["Phase noise at 1 MHz (pn_1mhz)", f"**{figures['pn_1mhz']:.2f}** dBc/Hz"])
    return rows


def summary_rows(points):
    rows = []
    for corner, band, tune, figures, inputs, values in points:
        pair = sum(values[f"inoise_{row}_a"] ** 2 for row, _ in NOISE_ROWS if row.startswith("core_"))
        rows.append([corner, f"{band:03b}", f"{tune:g}", f"{values['f0_hz'] / 1e9:.4f}",
                     f"{values['f_res_hz'] / 1e9:.4f}", f"{1e3 * values['g_carrier_s']:.4f}",
                     f"{100 * values['g_carrier_coil_s'] / values['g_carrier_s']:.1f}%",
                     f"{1e12 * values['inoise_a']:.2f}", f"{100 * pair / values['inoise_a'] ** 2:.1f}%",
                     f"{figures['pn_1mhz']:.2f}"])
    return rows


def corner_section(corner, band, tune, figures, inputs, values):
    title = f"{corner}, band {band:03b} at vtune {tune:g} V"
    lines = [title, "-" * len(title), ""]
    g_res, g_carrier = values["g_res_s"], values["g_carrier_s"]
    lines += [f"Resonance with the tail off is at {values['f_res_hz'] / 1e9:.4f} GHz, "
              f"{100 * (values['f_res_hz'] / values['f0_hz'] - 1):+.1f}% from the carrier.", ""]
    lines += table(["Leeson figure", "Value"], leeson_rows(figures, inputs), [60, 40])
    rows = []
    for block, label in LOSS_BLOCKS:
        at_res, at_carrier = values[f"g_res_{block}_s"], values[f"g_carrier_{block}_s"]
        rows.append([label, f"{1e3 * at_res:.4f}", f"{100 * at_res / g_res:.1f}%",
                     f"{1e3 * at_carrier:.4f}", f"{100 * at_carrier / g_carrier:.1f}%"])
    rows.append(["Sum of the blocks", f"{1e3 * values['g_res_sum_s']:.4f}", "",
                 f"{1e3 * values['g_carrier_sum_s']:.4f}", ""])
    rows.append(["Re(Y) across the tank", f"**{1e3 * g_res:.4f}**", "100%", f"**{1e3 * g_carrier:.4f}**", "100%"])
    lines += table(["Loss by block, tail off", "At f_res (mS)", "Share", "At f0 (mS)", "Share"], rows,
                   [40, 15, 15, 15, 15])
    rows = []
    whole = values["inoise_a"]
    for row, label in NOISE_ROWS:
        value = values[f"inoise_{row}_a"]
        rows.append([label, f"{1e12 * value:.2f}", f"{100 * (value / whole) ** 2:.1f}%"])
    rows.append(["Total across the tank", f"**{1e12 * whole:.2f}**", "100%"])
    lines += table(["Noise by source, running core", "pA/rtHz", "Share of power"], rows, [60, 20, 20])
    return lines


def check_point(corner, inputs, values):
    if abs(values["f0_hz"] / inputs["f0_hz"] - 1) > 1e-4:
        raise InputError(f"{corner}: the budget ran at {values['f0_hz']:.6g} Hz and the phase-noise bench "
                         f"at {inputs['f0_hz']:.6g} Hz")
    if abs(values["inoise_a"] / inputs["inoise_a"] - 1) > 1e-3:
        raise InputError(f"{corner}: the budget's noise current is not the phase-noise bench's")
    if abs(values["g_carrier_s"] * inputs["rp_ohm"] - 1) > 0.01:
        raise InputError(f"{corner}: the budget's conductance at f0 is not 1/rp of the phase-noise bench")


INTRODUCTION = """\
Phase-noise budget
==================

The tank of jamtank sets the phase noise through two figures, its loss conductance and the noise current
across it. This budget splits both at the worst phase-noise point of every corner, so that the block which
dominates each term can be read directly. The worst point is the band (000 or 111) and tune voltage (0.2, 0.6
or 1.0 V) with the highest pn_1mhz in the phase_noise bench, and the Leeson figures of that point are given
beside its budget. The netlist is the extracted oscillator group (build/extracted/jamtank_oscillator_merged.spice)
in the macro's top level and the bench harness, as in the phase_noise bench. Every run is of the nominal
devices, without mismatch.

Loss
----

The loss comes from one .ac of the netlist of the pn_budget bench (benches/pn_budget.sp) with the tail off
(vcore at 0 V), driven by the differential test current across the tank, at the resonance with the tail off (where Im(Y) crosses zero) and
at the carrier f0. ngspice's .probe alli only probes elements at the top level of a deck, and every tank device
sits inside subcircuits, so scripts/pn_budget.py flattens the deck and its cells into a copy with a 0 V source
in series with every terminal of every element. The real power that each element takes is summed by block and
divided by half the squared tank voltage, which gives each block's share of Re(Y) across the tank. The shares
must add up to Re(Y) within 5%, and the terminal currents of every element must add up to zero.

Note that the resonance with the tail off lies above the carrier, because the pair adds less capacitance with
its channel gone than it does while it runs. The coil's loss conductance falls with frequency, so the Leeson
fit, which takes G at f0, sees more loss than the column at the resonance shows. The buffer's followers and
the prescaler's input pair return power at these frequencies, so single elements of that block can show a
negative share in the log.

Noise
-----

The noise is the input-referred noise current across the tank from .noise of the running core at its balanced
operating point and at f0, as in the phase_noise bench, split with ngspice's summary of every device's part.
The core pair's PSP sources are named in the model: idid, ididedge and flicker form the channel, rgate the gate
resistance, igig the induced gate noise, rbulk, rwell, rjuns and rjund the substrate resistors, and ibd, ibs,
igd, igs, rsource and rdrain the rest of the pair. Each row is given as a density and as its share of the noise
power. The rows must add up to the total within 5%.

Blocks
------

Every element of the flat netlist is placed in a block by its model and by the nets it touches. The
extraction names most inner nets after the schematic (xvar_gate0p, xtail_gate, xbank_xu0_drain), and an
anonymous net takes the block that the kit devices around it reach. An element or noise source that fits no
block stops the script. build/pn_budget/assignment.log lists every element with its block and its share.
"""

BLOCK_TABLE = [
    ["Coil", "lumped coil, its series resistors and winding capacitance"],
    ["Core pair", "cross-coupled PMOS pair and its dummies, each a kit rf-mode device with gate resistance and "
                  "substrate resistors"],
    ["Varactor segments", "PMOS varactors, their series cap_cmim and their gate-bias rppd"],
    ["Bank", "cap_cmim, switches, bias resistors, bias switches and the off-state divider"],
    ["Fixed capacitors", "the two cap_cmim across the tank"],
    ["Buffer and prescaler load", "source followers with their coupling and bias, and the bench's prescaler "
                                  "copy"],
    ["Tank wiring", "series R and L of the tank lines, the coil feed loads, and every extracted parasitic"],
    ["Tail, bias and bench", "tail mirror, gate-line and tap filters, enable logic, bench drivers and sources"],
]


def report(root, document, corners, log):
    root = Path(root)
    points = []
    for corner in corners:
        band, tune, figures, inputs = worst(root / "phase_noise", corner)
        folders = band_folders(root / corner, "pn_budget", corner)
        if list(folders) != [(band, tune)]:
            raise InputError(f"{root / corner}: one pn_budget run at band {band} and vtune {tune:g} V expected")
        folder = folders[(band, tune)]
        values = read_values(folder / "budget.txt")
        check_point(corner, inputs, values)
        points.append((corner, band, tune, figures, inputs, values, folder))

    lines = [".. generated by make pn-budget from scripts/pn_budget.py, on the extracted oscillator group "
             f"(build/extracted/jamtank_oscillator_merged.spice), from the runs in {root}/phase_noise and "
             f"{root}/<corner>", ""]
    lines += INTRODUCTION.split("\n")
    lines += table(["Block", "Contents"], BLOCK_TABLE, [30, 70])
    lines += ["Worst points", "------------", "",
              "The shares in this table are of the loss at f0 and of the noise power.", ""]
    lines += table(["Corner", "Band", "vtune (V)", "f0 (GHz)", "f_res, tail off (GHz)", "Re(Y) at f0 (mS)",
                    "Coil's share of the loss", "Noise current (pA/rtHz)", "Pair's share of the noise",
                    "pn_1mhz (dBc/Hz)"], summary_rows([point[:6] for point in points]))
    for point in points:
        lines += corner_section(*point[:6])

    Path(document).write_text("\n".join(lines).rstrip() + "\n")
    with open(log, "w") as handle:
        for corner, *_, folder in points:
            handle.write(f"# {corner}: {folder / 'assignment.log'}\n")
            handle.write("\n".join(read_lines(folder / "assignment.log")) + "\n")


def main(argv):
    parser = Parser(prog="pn_budget.py", description="the tank's loss and noise split by block")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("budget", help="probe one run of the pn_budget bench and split it")
    one.add_argument("folder")
    pick = commands.add_parser("worst", help="band and tune voltage of a corner's highest pn_1mhz")
    pick.add_argument("runs", help="output folder of the phase_noise bench")
    pick.add_argument("corner")
    whole = commands.add_parser("report", help="write the budget document")
    whole.add_argument("root", help="folder with phase_noise/ and one folder a corner")
    whole.add_argument("document")
    whole.add_argument("corners", nargs="+")
    whole.add_argument("--log", required=True)
    args = parser.parse_args(argv)

    if args.command == "budget":
        figures = budget(args.folder)
        for name in ("f_res_hz", "g_res_s", "g_carrier_s", "inoise_a"):
            print(f"{name} = {figures[name]:.10g}")
    elif args.command == "worst":
        band, tune, _, _ = worst(args.runs, args.corner)
        print(band, f"{tune:g}")
    else:
        report(args.root, args.document, args.corners, args.log)


if __name__ == "__main__":
    run(main)
