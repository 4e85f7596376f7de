import re
import sys

from table import InputError, Parser, read_lines, run

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([fpnum]?)")
SUMMED = ("w", "ad", "as", "pd", "ps")


def value(text, where):
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise InputError(f"{where}: not a number: {text!r}")
    return float(match[1]) * SUFFIX[match[2]]


def merge(lines, where="netlist"):
    # fingers of one transistor, which extraction writes one by one, become one device with ng fingers
    out, devices, order = [], {}, []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6 or not MOS.fullmatch(words[5]):
            out.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        params = {}
        for word in words[6:]:
            name, equals, text = word.partition("=")
            if not equals:
                raise InputError(f"{where}:{number}: bad parameter {word!r}")
            params[name.lower()] = text
        for name in SUMMED + ("l",):
            if name not in params:
                raise InputError(f"{where}:{number}: transistor without {name}")
        numbers = {name: value(params[name], f"{where}:{number}") for name in SUMMED + ("l",)}
        fingers = int(value(params.get("ng", "1"), f"{where}:{number}"))
        key = (model, gate, bulk, frozenset((drain, source)), round(numbers["l"] * 1e9))
        if key not in devices:
            devices[key] = {"name": words[0], "pins": (drain, gate, source, bulk), "sums": dict.fromkeys(SUMMED, 0.0),
                            "ng": 0, "rest": {k: v for k, v in params.items() if k not in SUMMED + ("l", "ng")},
                            "l": numbers["l"]}
            order.append(key)
            out.append(key)
        device = devices[key]
        swapped = drain != device["pins"][0] and drain != source
        for name in SUMMED:
            # a finger drawn the other way round gives its drain area to the source
            target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
            device["sums"][target] += numbers[name]
        device["ng"] += fingers

    text = []
    for item in out:
        if isinstance(item, tuple):
            device = devices[item]
            sums = device["sums"]
            fields = [device["name"], *device["pins"], item[0]]
            fields += [f"{name}={sums[name]:.6g}" for name in SUMMED]
            fields += [f"l={device['l']:.6g}", f"ng={device['ng']}"]
            fields += [f"{name}={text}" for name, text in device["rest"].items()]
            text.append(" ".join(fields))
        else:
            text.append(item)
    return text


def subcircuits(lines, where):
    # .subckt name ports ... .ends, as {name: (ports, [(number, words)])}
    found, current = {}, None
    for number, line in enumerate(lines, 1):
        words = line.split("*", 1)[0].split() if not line.lstrip().startswith("*") else []
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current or len(words) < 2:
                raise InputError(f"{where}:{number}: bad .subckt")
            current = (words[1], words[2:], [])
        elif head == ".ends":
            if not current:
                raise InputError(f"{where}:{number}: .ends without .subckt")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current and head.startswith("x"):
            current[2].append((number, words))
    if current:
        raise InputError(f"{where}: .subckt {current[0]} has no .ends")
    return found


def flatten(cells, top, where):
    # transistors of the top cell with flat net names (x1/n becomes x1_n), as extraction names them
    devices = []

    def walk(name, nets, prefix):
        ports, body = cells[name]
        for number, words in body:
            pins = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if not pins:
                raise InputError(f"{where}: {name}:{number}: instance without pins")
            model, pins = pins[-1], pins[:-1]
            local = [nets.get(pin, prefix + pin) for pin in pins]
            if MOS.fullmatch(model):
                if len(local) != 4 or not {"w", "l"} <= set(params):
                    raise InputError(f"{where}: {name}:{number}: transistor without four pins, w and l")
                devices.append((model, local, value(params["w"], where), value(params["l"], where),
                                params.get("rfmode", "0") == "1"))
            elif model in cells:
                inner = cells[model][0]
                if len(inner) != len(local):
                    raise InputError(f"{where}: {name}:{number}: {model} takes {len(inner)} pins")
                walk(model, dict(zip(inner, local)), prefix + words[0].lower() + "_")

    if top not in cells:
        raise InputError(f"{where}: no .subckt {top}")
    walk(top, {port: port for port in cells[top][0]}, "")
    return devices


def rf_devices(schematic, top):
    # the schematic's transistors after the same merge as the extraction's, with their rfmode
    lines = [line for path in schematic for line in read_lines(path)]
    merged = {}
    for model, (drain, gate, source, bulk), width, length, rf in flatten(subcircuits(lines, schematic[0]), top,
                                                                         schematic[0]):
        key = (model, gate, bulk, frozenset((drain, source)), round(length * 1e9))
        total, flags = merged.get(key, (0.0, set()))
        merged[key] = (total + width, flags | {rf})
    if any(len(flags) > 1 for _, flags in merged.values()):
        raise InputError(f"{schematic[0]}: fingers of one transistor differ in rfmode")
    return [(key[0], key[1], key[4], width, flags == {True}) for key, (width, flags) in merged.items()]


def carry_rfmode(text, schematic, top):
    # each device takes rfmode from its schematic twin, found by model, gate net, length and width; every rf
    # device of the schematic must find its twin
    wanted = rf_devices(schematic, top)
    out = []
    for line in text:
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 5 and MOS.fullmatch(words[5]):
            params = dict(word.split("=", 1) for word in words[6:])
            width, length = value(params["w"], words[0]), value(params["l"], words[0])
            for index, (model, gate, nanometres, total, rf) in enumerate(wanted):
                if (model, gate, nanometres) == (words[5], words[2], round(length * 1e9)) \
                        and abs(total - width) <= 0.01 * total:
                    del wanted[index]
                    if "rfmode" in params and (params["rfmode"] == "1") != rf:
                        # the sign-off's extraction gives rfmode to the small bias switches that share the
                        # bank switches' gate nets, so the schematic's value wins
                        print(f"note: {words[0]} rfmode={params['rfmode']} set to the schematic's {int(rf)}",
                              file=sys.stderr)
                        line = re.sub(r"\s+rfmode=\S+", "", line) + (" rfmode=1" if rf else "")
                    elif "rfmode" not in params and rf:
                        line = line + " rfmode=1"
                    break
        out.append(line)
    missing = [f"{model} on gate {gate}" for model, gate, _, _, rf in wanted if rf]
    if missing:
        raise InputError(f"no extracted twin for the rf devices: {', '.join(missing)}")
    return out


def main(argv):
    parser = Parser(prog="merge_fingers.py", description="merge the fingers of extracted transistors")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--schematic", nargs="+", default=[], help="spice files that give each device's rfmode")
    parser.add_argument("--top", help="the extracted cell's subcircuit in the schematic")
    args = parser.parse_args(argv)
    if bool(args.schematic) != bool(args.top):
        raise InputError("--schematic and --top go together")
    lines = read_lines(args.netlist)
    if any(line.startswith("+") for line in lines):
        raise InputError(f"{args.netlist}: continuation lines are not read")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise InputError(f"{args.netlist}: no .subckt")
    merged = merge(lines, args.netlist)
    if args.schematic:
        merged = carry_rfmode(merged, args.schematic, args.top)
    with open(args.output, "w") as handle:
        handle.write("* generated by scripts/merge_fingers.py from " + args.netlist + "\n")
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    run(main)
