import math
import os
import re
import sys

import klayout.db as db

from table import InputError, Parser, number, read_lines, report, run

NETS = ("tankp", "tankn")
BANDS = ("000", "111")
CARRIER_HZ = 2.4e9
MU0 = 4e-7 * math.pi

# kit gds numbers (layer, datatype)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
TEXTS = ((134, 25), (134, 2), (126, 25), (126, 2))
GATPOLY = (5, 0)
VMIM = (129, 0)
STACK = (("TopVia1", (125, 0)), ("Via4", (66, 0)), ("Via3", (49, 0)), ("Via2", (29, 0)),
         ("Via1", (19, 0)), ("Cont", (6, 0)))

BUDGETS = {"length_um": 150.0, "r_ohm": 0.3, "l_loop_nh": 0.15, "gate_via_ohm": 3.0}
TOLERANCE = 0.1
ELEMENTS = {"lwirep": ("tankp", "l_eq_nh", 1e9, "nH"), "rwirep": ("tankp", "r_eq_ohm", 1.0, "ohm"),
            "lwiren": ("tankn", "l_eq_nh", 1e9, "nH"), "rwiren": ("tankn", "r_eq_ohm", 1.0, "ohm")}

ITF_ENTRY = re.compile(r"(CONDUCTOR|DIELECTRIC|VIA)\s+(\w+)\s*\{([^}]*)\}")
TAP_NAME = re.compile(r"[A-Za-z_][\w.]*")
SPICE_VALUE = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, None: 1.0,
               "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def default_itf():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set, so the kit's interconnect data cannot be found")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "parasitics", "itf", "sg13g2_typ.itf")


def read_kit(path):
    entries = {}
    for line in read_lines(path):
        match = ITF_ENTRY.match(line.strip())
        if match:
            fields = dict(re.findall(r"(\w+)=([-+.\deE]+)", match[3]))
            entries[match[2]] = fields

    def field(name, key):
        if key not in entries.get(name, {}):
            raise InputError(f"{path}: no {key} for {name}")
        return number(entries[name][key], f"{path}: {name} {key}")

    # ac resistance per layer: rho / (w delta (1 - exp(-t / delta))), the series resistance of Physical
    # Modeling of Spiral Inductors on Silicon. It lets the current crowd to one face, so it errs high for a
    # strip fed from both faces.
    metals = {}
    for name in ("TopMetal1", "TopMetal2"):
        thickness = field(name, "THICKNESS") * 1e-6
        resistivity = field(name, "RPSQ") * thickness
        depth = math.sqrt(resistivity / (math.pi * CARRIER_HZ * MU0))
        metals[name] = {"thickness": thickness,
                        "sheet": resistivity / (depth * (1 - math.exp(-thickness / depth)))}

    # TopMetal1 sits at the foot of its oxide, so the stack spans that oxide and TopMetal2
    stack_height = (field("oxTopMetal1", "THICKNESS") + field("TopMetal2", "THICKNESS")) * 1e-6

    cut_ohm = {level: field(level, "RPV") for level, _ in STACK[:-1]}
    cut_ohm["Cont"] = field("Cont", "RPV")
    cut_ohm["ContActiv"] = field("ContIntActiv", "RPV")
    # a Vmim cut is a TopVia1 cut landing on the MIM plate, and the data has no entry of its own for it
    cut_ohm["Vmim"] = cut_ohm["TopVia1"]
    return {"metals": metals, "stack_height": stack_height, "cut_ohm": cut_ohm}


def read_taps(path):
    taps, seen = [], set()
    for index, line in enumerate(read_lines(path), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path}:{index}"
        fields = text.split()
        if len(fields) != 7 or fields[0] != "tap":
            raise InputError(f"{where}: expected tap NAME NET X1 Y1 X2 Y2")
        name, net = fields[1], fields[2]
        if not TAP_NAME.fullmatch(name):
            raise InputError(f"{where}: bad tap name {name!r}")
        if net not in NETS:
            raise InputError(f"{where}: net {net!r} is neither tankp nor tankn")
        x1, y1, x2, y2 = (number(field, where) for field in fields[3:])
        if x1 == x2 or y1 == y2:
            raise InputError(f"{where}: empty box")
        if (name, net) in seen:
            raise InputError(f"{where}: tap {name} on {net} given twice")
        seen.add((name, net))
        taps.append({"name": name, "net": net, "box": (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))})
    if not taps:
        raise InputError(f"{path}: no taps")
    return taps


def read_capacitance(path):
    values = {}
    for index, line in enumerate(read_lines(path), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        where = f"{path}:{index}"
        fields = text.split()
        if len(fields) != 3 or not TAP_NAME.fullmatch(fields[0]):
            raise InputError(f"{where}: expected NAME C000 C111 (fF)")
        if fields[0] in values:
            raise InputError(f"{where}: {fields[0]} given twice")
        farads = [number(field, where) * 1e-15 for field in fields[1:]]
        if min(farads) < 0:
            raise InputError(f"{where}: negative capacitance")
        values[fields[0]] = dict(zip(BANDS, farads))
    if not values:
        raise InputError(f"{path}: no capacitances")
    return values


class Drawing:
    def __init__(self, path, cell):
        if not os.path.isfile(path):
            raise InputError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise InputError(f"{path}: {error}")
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise InputError(f"{path}: no cell {cell}")
        self.metres = self.layout.dbu * 1e-6
        self.regions = {}

    def region(self, layer):
        if layer not in self.regions:
            index = self.layout.find_layer(*layer)
            shapes = db.Region() if index is None else db.Region(self.top.begin_shapes_rec(index))
            self.regions[layer] = shapes.merged()
        return self.regions[layer]

    def labels(self, text):
        points = set()
        for layer in TEXTS:
            index = self.layout.find_layer(*layer)
            if index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape = shapes.shape()
                if shape.is_text() and shape.text_string == text:
                    placed = shape.text.transformed(shapes.trans())
                    points.add((placed.x, placed.y))
                shapes.next()
        return points

    def box(self, x1, y1, x2, y2):
        return db.Box(*(round(value / self.layout.dbu) for value in (x1, y1, x2, y2)))


class Line:
    def __init__(self, drawing, net, kit):
        self.net = net
        self.drawing = drawing
        self.kit = kit
        points = drawing.labels(net)
        if not points:
            raise InputError(f"no label {net} on TopMetal1 or TopMetal2")
        if len(points) > 1:
            um = drawing.layout.dbu
            places = ", ".join(f"({x * um:g}, {y * um:g})" for x, y in sorted(points))
            raise InputError(f"label {net} at {len(points)} places: {places}")
        self.pin = points.pop()

        metal = (drawing.region(TOPMETAL1) + drawing.region(TOPMETAL2)).merged()
        x, y = self.pin
        if not metal.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count():
            raise InputError(f"label {net} is not on TopMetal1 or TopMetal2")

        # the line runs the way its metal reaches farther through the pin
        self.span = metal.bbox()
        runs = {axis: self.run(metal, axis) for axis in ("x", "y")}
        if runs["x"][1] - runs["x"][0] == runs["y"][1] - runs["y"][0]:
            raise InputError(f"{net}: cannot tell which way the line runs at its pin")
        self.axis = "y" if runs["y"][1] - runs["y"][0] > runs["x"][1] - runs["x"][0] else "x"
        self.across = runs["x" if self.axis == "y" else "y"]
        self.s_pin = y if self.axis == "y" else x
        self.centre = 0.5 * (self.across[0] + self.across[1]) * drawing.metres
        corridor = db.Region(self.frame(*self.reach()))
        self.layers = [(drawing.region(layer) & corridor).merged() for layer in (TOPMETAL1, TOPMETAL2)]

    def reach(self):
        return (self.span.bottom, self.span.top) if self.axis == "y" else (self.span.left, self.span.right)

    def frame(self, s1, s2):
        # from s1 to s2 along the line, across its whole width
        t1, t2 = self.across
        return db.Box(t1, s1, t2, s2) if self.axis == "y" else db.Box(s1, t1, s2, t2)

    def run(self, metal, axis):
        x, y = self.pin
        probe = db.Box(x - 1, self.span.bottom, x + 1, self.span.top) if axis == "y" else \
            db.Box(self.span.left, y - 1, self.span.right, y + 1)
        along = y if axis == "y" else x
        for polygon in (metal & db.Region(probe)).merged().each():
            box = polygon.bbox()
            low, high = (box.bottom, box.top) if axis == "y" else (box.left, box.right)
            if low <= along <= high:
                return low, high
        raise InputError(f"label {self.net} is not on TopMetal1 or TopMetal2")

    def along(self, box):
        return 0.5 * (box.bottom + box.top) if self.axis == "y" else 0.5 * (box.left + box.right)

    def holds(self, box):
        corridor = db.Region(box) & db.Region(self.frame(*self.reach()))
        return any((layer & corridor).area() > 0 for layer in self.layers)

    def segment(self, start, end):
        # slices of constant section between the edges of the metal
        low, high = sorted((start, end))
        edges = {low, high}
        for layer in self.layers:
            for polygon in layer.each():
                for point in polygon.each_point_hull():
                    along = point.y if self.axis == "y" else point.x
                    if low < along < high:
                        edges.add(along)
        edges = sorted(edges)

        metals = self.kit["metals"]
        metres = self.drawing.metres
        resistance, section = 0.0, 0.0
        for left, right in zip(edges, edges[1:]):
            middle = round(0.5 * (left + right))
            probe = db.Region(self.frame(middle - 1, middle + 1))
            lower, upper = ((layer & probe).area() / 2 * metres for layer in self.layers)
            if lower <= 0 and upper <= 0:
                raise InputError(f"{self.net}: gap in the line at {self.axis} = {middle * metres * 1e6:.3f} um")
            step = (right - left) * metres
            resistance += step / (lower / metals["TopMetal1"]["sheet"] + upper / metals["TopMetal2"]["sheet"])
            if lower > 0 and upper > 0:
                height = self.kit["stack_height"]
            else:
                height = metals["TopMetal1" if lower > 0 else "TopMetal2"]["thickness"]
            section += step * (max(lower, upper) + height)
        length = (high - low) * metres
        return {"start": low * metres, "end": high * metres, "direction": 1 if end > start else -1,
                "resistance": resistance, "section": section / length, "centre": self.centre}


def partial(first, second, distance):
    # mutual inductance of parallel filaments at any offset along their axis (Inductance Calculations,
    # parallel filaments), the double integral of 1e-7 / r over both lengths
    def primitive(u):
        return u * math.asinh(u / distance) - math.hypot(u, distance)

    a1, b1, a2, b2 = first["start"], first["end"], second["start"], second["end"]
    return 1e-7 * (primitive(b1 - a2) - primitive(b1 - b2) - primitive(a1 - a2) + primitive(a1 - b2))


def inductance(own, other, own_weights, other_weights):
    # Every pair of segments is summed, not only each segment with itself, because the segments of one
    # line couple nearly as strongly as a segment with itself. Within a line the filaments sit at the
    # section's geometric mean distance 0.2235 (w + t) (Inductance Calculations), which gives one segment alone
    # 0.2 l [ln(2 l / (w + t)) + 0.5] nH with l in mm, and the other line, with the opposite current,
    # sits at the distance of the line centres.
    total = 0.0
    for first, a in zip(own, own_weights):
        for second, b in zip(own, own_weights):
            distance = 0.2235 * 0.5 * (first["section"] + second["section"])
            total += a * b * first["direction"] * second["direction"] * partial(first, second, distance)
        for second, b in zip(other, other_weights):
            distance = abs(first["centre"] - second["centre"])
            total -= a * b * first["direction"] * second["direction"] * partial(first, second, distance)
    return total


def joint_resistance(drawing, tap, kit):
    box = drawing.box(*tap["box"])

    def cuts(layer):
        return [polygon for polygon in drawing.region(layer).interacting(db.Region(box)).each()
                if box.contains(polygon.bbox().center())]

    where = f"tap {tap['name']} on {tap['net']}"
    ohm = kit["cut_ohm"]
    plate = cuts(VMIM)
    counts = {level: cuts(layer) for level, layer in STACK}
    if plate and counts["TopVia1"]:
        raise InputError(f"{where}: Vmim and TopVia1 cuts in one box")
    # the path ends on the MIM plate, so lower cuts in a Vmim box belong to other nets
    if plate:
        return ohm["Vmim"] / len(plate)
    if not counts["TopVia1"]:
        raise InputError(f"{where}: zero Vmim or TopVia1 cuts in its box")

    levels = [level for level, _ in STACK]
    present = [level for level in levels if counts[level]]
    if present != levels[:len(present)]:
        missing = next(level for level in levels if not counts[level])
        raise InputError(f"{where}: no {missing} cuts below the levels above it, so the box misses part of "
                         f"the stack")

    resistance = sum(ohm[level] / len(counts[level]) for level in present if level != "Cont")
    if counts["Cont"]:
        poly = drawing.region(GATPOLY)
        on_poly = sum(1 for cut in counts["Cont"] if poly.interacting(db.Region(cut)).count())
        on_active = len(counts["Cont"]) - on_poly
        resistance += 1.0 / (on_poly / ohm["Cont"] + on_active / ohm["ContActiv"])
    return resistance


def side(line, taps, capacitance, drawing, kit):
    joints = []
    for tap in taps:
        box = drawing.box(*tap["box"])
        if not line.holds(box):
            raise InputError(f"tap {tap['name']} on {line.net} is off the line")
        joints.append({"name": tap["name"], "s": line.along(box), "capacitance": capacitance[tap["name"]],
                       "ohm": joint_resistance(drawing, tap, kit)})

    # each branch runs outward from the pin, and a segment carries what lies beyond it
    segments, reach = [], {}
    for sign in (1, -1):
        branch = sorted((joint for joint in joints if sign * (joint["s"] - line.s_pin) > 0),
                        key=lambda joint: sign * (joint["s"] - line.s_pin))
        start = line.s_pin
        for index, joint in enumerate(branch):
            if joint["s"] == start:
                continue
            segment = line.segment(start, joint["s"])
            segment["branch"] = sign
            segment["beyond"] = {band: sum(outer["capacitance"][band] for outer in branch[index:])
                                 for band in BANDS}
            segments.append(segment)
            start = joint["s"]
        reach[sign] = abs(start - line.s_pin) * drawing.metres
    farthest = max(reach, key=reach.get)
    return {"joints": joints, "segments": segments, "length": reach[farthest],
            "path": [1.0 if segment["branch"] == farthest else 0.0 for segment in segments]}


def figures(gds, taps, capacitance, kit, cell):
    drawing = Drawing(gds, cell)
    names = {tap["name"] for tap in taps}
    unknown = sorted(names - set(capacitance))
    if unknown:
        raise InputError(f"no capacitance for tap {', '.join(unknown)}")
    unused = sorted(set(capacitance) - names)
    if unused:
        raise InputError(f"no tap for capacitance {', '.join(unused)}")

    lines = {net: Line(drawing, net, kit) for net in NETS}
    positive, negative = lines["tankp"], lines["tankn"]
    if positive.axis != negative.axis:
        raise InputError("tankp and tankn do not run the same way")
    if positive.across[1] > negative.across[0] and negative.across[1] > positive.across[0]:
        raise InputError("tankp and tankn overlap across their width")
    sides = {}
    for net in NETS:
        own = [tap for tap in taps if tap["net"] == net]
        if not own:
            raise InputError(f"no taps on {net}")
        sides[net] = side(lines[net], own, capacitance, drawing, kit)

    results = {}
    for net, other in zip(NETS, reversed(NETS)):
        this, that = sides[net], sides[other]
        for band in BANDS:
            total = sum(joint["capacitance"][band] for joint in this["joints"])
            total_other = sum(joint["capacitance"][band] for joint in that["joints"])
            if total <= 0 or total_other <= 0:
                raise InputError(f"no capacitance at band {band}")
            weights = [segment["beyond"][band] / total for segment in this["segments"]]
            weights_other = [segment["beyond"][band] / total_other for segment in that["segments"]]
            results[f"{net}_l_eq_nh_{band}"] = 1e9 * inductance(this["segments"], that["segments"],
                                                                weights, weights_other)
            wiring = sum(a * a * segment["resistance"] for a, segment in zip(weights, this["segments"]))
            vias = sum((joint["capacitance"][band] / total) ** 2 * joint["ohm"] for joint in this["joints"])
            results[f"{net}_r_eq_ohm_{band}"] = wiring + vias

        gates = [joint["ohm"] for joint in this["joints"]
                 if joint["name"].startswith("core.") and "gate" in joint["name"][5:]]
        if not gates:
            raise InputError(f"no core gate tap on {net}")
        results[f"{net}_length_um"] = this["length"] * 1e6
        results[f"{net}_r_ohm"] = sum(on * segment["resistance"]
                                      for on, segment in zip(this["path"], this["segments"]))
        results[f"{net}_l_loop_nh"] = 2e9 * inductance(this["segments"], that["segments"],
                                                       this["path"], that["path"])
        results[f"{net}_gate_via_ohm"] = 1.0 / sum(1.0 / ohm for ohm in gates)
    return results


def spice_value(text, where):
    match = SPICE_VALUE.fullmatch(text.lower())
    if not match:
        raise InputError(f"{where}: not a value: {text!r}")
    return float(match[1]) * SPICE_SCALE[match[2]]


def read_netlist(path):
    lines = read_lines(path)
    values, first = {}, None
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() not in ELEMENTS:
            continue
        name, where = words[0].lower(), f"{path}:{index + 1}"
        if name in values:
            raise InputError(f"{where}: {name} given twice")
        if len(words) < 4:
            raise InputError(f"{where}: {name} without a value")
        values[name] = spice_value(words[3], where)
        first = index if first is None else first
    if first is None:
        return values, None

    # the comment right above the wiring names the band its values are for
    bands = set()
    index = first - 1
    while index >= 0 and lines[index].lstrip().startswith("*"):
        bands.update(re.findall(r"\bband\s+([01]{3})\b", lines[index]))
        index -= 1
    if len(bands) != 1 or not bands <= set(BANDS):
        raise InputError(f"{path}:{first + 1}: the comment above the tank wiring must name one band of "
                         f"{' or '.join(BANDS)}")
    return values, bands.pop()


def check(results, path):
    values, band = read_netlist(path)
    failures = []
    for name, (net, kind, scale, unit) in ELEMENTS.items():
        if name not in values:
            failures.append(f"{path}: no {name}")
            continue
        figure = results[f"{net}_{kind}_{band}"]
        value = values[name] * scale
        if abs(value - figure) > TOLERANCE * abs(figure):
            failures.append(f"{path}: {name} is {value:.4g} {unit} where the layout gives {figure:.4g} {unit} "
                            f"at band {band}")
    for net in NETS:
        for kind, limit in BUDGETS.items():
            figure = results[f"{net}_{kind}"]
            if figure > limit:
                failures.append(f"{net}_{kind} = {figure:.4g} is over its budget of {limit:g}")
    return failures


def main(argv):
    parser = Parser(prog="tank_wiring.py", description="series R and L of the tank lines from the built layout")
    parser.add_argument("gds")
    parser.add_argument("taps")
    parser.add_argument("capacitance")
    parser.add_argument("--cell", default="jamtank_oscillator")
    parser.add_argument("--itf", help="the kit's interconnect data (default: from PDK_ROOT)")
    parser.add_argument("--check", metavar="NETLIST",
                        help="hold the netlist's wiring and the budgets to the layout")
    args = parser.parse_args(argv)

    kit = read_kit(args.itf or default_itf())
    taps = read_taps(args.taps)
    capacitance = read_capacitance(args.capacitance)
    results = figures(args.gds, taps, capacitance, kit, args.cell)
    failures = check(results, args.check) if args.check else []
    report(results)
    if failures:
        for failure in failures:
            print(f"fail: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main)
