import math
import re

from table import InputError, Parser, number, read_lines, read_values, report, run

# oscillator-level nets, written as in the schematic
DEVICE_NETS = ("xtail.tailsource",)
CORE_NET = "tail"
FILTER_START = "xtail.gate"
FILTER_STOP = ("xtail.diode",)
FILTER_MODELS = ("rhigh",)
REFERENCE_NETS = ("xtail.diode", "xtail.refsource")
PARTS = ("device", "reference", "filter")


def normal(net):
    # extraction writes x1/n as x1_n, the schematic as x1.n
    return net.lower().replace("_", ".")


def logical_lines(path):
    lines = []
    for raw in read_lines(path):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise InputError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def netlist_lines(path):
    # logical lines outside .control blocks, each with its words and its first word in lower case
    control = False
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        elif not control:
            if keyword == ".subckt" and len(words) < 2:
                raise InputError(f"{path}: .subckt without a name")
            yield line, words, keyword


def parse_netlist(paths):
    subcircuits, top = {}, []
    for path in paths:
        current = None
        for line, words, keyword in netlist_lines(path):
            if keyword == ".subckt":
                current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
                subcircuits[current[0]] = current
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                nodes = [w.lower() for w in words[1:] if "=" not in w]
                if not nodes:
                    raise InputError(f"{path}: instance {words[0]} has no subcircuit")
                instance = (keyword, nodes[:-1], nodes[-1])
                (current[2] if current else top).append(instance)
    return subcircuits, top


def flatten(subcircuits, top):
    # leaves are instances of subcircuits that the netlists do not define (kit devices)
    leaves = []

    def expand(instances, prefix, netmap):
        for name, nodes, model in instances:
            path = f"{prefix}{name}"
            nets = [netmap.get(node, f"{prefix}{node}") for node in nodes]
            if model in subcircuits:
                _, ports, body = subcircuits[model]
                if len(ports) != len(nets):
                    raise InputError(f"{path}: {len(nets)} nodes for {model} with {len(ports)} ports")
                expand(body, f"{path}.", dict(zip(ports, nets)) | {"0": "0"})
            else:
                leaves.append((path, model, [normal(net) for net in nets]))

    expand(top, "", {"0": "0"})
    return leaves


def read_raw(path):
    lines = read_lines(path)
    try:
        start = lines.index("Variables:")
        stop = next(i for i, line in enumerate(lines) if line.startswith("Values:"))
    except (ValueError, StopIteration):
        raise InputError(f"{path}: not an ascii raw file")
    names = []
    for line in lines[start + 1:stop]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise InputError(f"{path}: bad variable line {line!r}")
        names.append(fields[2])
    values = " ".join(lines[stop + 1:]).split()
    if len(values) != len(names) + 1:
        raise InputError(f"{path}: {len(values) - 1} values for {len(names)} variables (one point expected)")
    return {name: number(value, path) for name, value in zip(names, values[1:])}


def leaf_noise(vectors, path):
    # onoise_<letter>.<path>.<element>, with element parts as <element>_<part>
    pattern = re.compile(r"onoise_\w\." + re.escape(path) + r"\.(.+)")
    elements = {}
    for name, value in vectors.items():
        match = pattern.fullmatch(name)
        if match:
            elements[match[1]] = value
    totals = [value for element, value in elements.items()
              if not any(element.startswith(other + "_") for other in elements if other != element)]
    return math.sqrt(sum(value ** 2 for value in totals))


def classify(leaves, oscillator):
    def net(name):
        return normal(f"{oscillator}.{name}")

    parts = {part: set() for part in PARTS}
    device_nets = {net(name) for name in DEVICE_NETS}
    for path, model, nets in leaves:
        if model.startswith("sg13_") and device_nets & set(nets):
            parts["device"].add(path)

    # filter resistors chained from the filtered line up to the diode
    reached, stop = {net(FILTER_START)}, {net(name) for name in FILTER_STOP}
    growing = True
    while growing:
        growing = False
        for path, model, nets in leaves:
            if model in FILTER_MODELS and path not in parts["filter"] and reached & set(nets):
                parts["filter"].add(path)
                reached |= set(nets) - stop
                growing = True

    reference_nets = {net(name) for name in REFERENCE_NETS}
    for path, model, nets in leaves:
        if reference_nets & set(nets) and not any(path in members for members in parts.values()):
            parts["reference"].add(path)

    # the pair: every other transistor on the tail node
    parts["core"] = {path for path, model, nets in leaves
                     if model.startswith("sg13_") and net(CORE_NET) in nets and path not in parts["device"]}
    return parts


def tail_noise(leaves, vectors, oscillator, impedance, gain, core_gain, reference_under=()):
    if not impedance > 0:
        raise InputError("tail impedance must be positive")
    parts = classify(leaves, oscillator)
    for prefix in reference_under:
        parts["reference"] |= {path for path, _, _ in leaves if path.startswith(prefix + ".")}

    # the tail's parts move the frequency through the tail current, the pair's own noise
    # through its own sensitivity, since it leaves the total current unchanged
    terms = [(f"tail_{part}", part, gain) for part in PARTS] + [("core", "core", core_gain)]
    figures = {}
    for name, part, sensitivity in terms:
        if not parts[part]:
            raise InputError(f"no device found for the part {part}")
        voltage = math.sqrt(sum(leaf_noise(vectors, path) ** 2 for path in parts[part]))
        if voltage <= 0:
            raise InputError(f"the part {part} makes no noise")
        figures[f"fm_{name}_gain"] = sensitivity
        figures[f"fm_{name}_density"] = voltage / impedance
    return figures


def main(argv):
    parser = Parser(prog="tail_noise.py", description="tail current noise in its parts")
    parser.add_argument("values", help="file with tail_impedance_ohm, tail_gain_hz_per_a and core_gain_hz_per_a")
    parser.add_argument("raw", help="ascii raw file of a .noise run at the tail node, with every part")
    parser.add_argument("netlists", nargs="+", help="the deck and the cell netlists it uses")
    parser.add_argument("--oscillator", default="xdut.xosc")
    parser.add_argument("--reference-under", action="append", default=[])
    args = parser.parse_args(argv)
    values = read_values(args.values)
    keys = ("tail_impedance_ohm", "tail_gain_hz_per_a", "core_gain_hz_per_a")
    missing = [key for key in keys if key not in values]
    if missing:
        raise InputError(f"{args.values}: missing {', '.join(missing)}")
    leaves = flatten(*parse_netlist(args.netlists))
    report(tail_noise(leaves, read_raw(args.raw), args.oscillator, values["tail_impedance_ohm"],
                      values["tail_gain_hz_per_a"], values["core_gain_hz_per_a"], args.reference_under))


if __name__ == "__main__":
    run(main)
