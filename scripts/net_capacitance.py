import re

from table import InputError, Parser, number, read_lines, report, run

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
VALUE = re.compile(r"(.*?)([fpnu]?)")


def farads(text, where):
    match = VALUE.fullmatch(text.lower())
    return number(match[1], where) * SCALE[match[2]]


def net_capacitance(path, nets):
    # the extracted capacitors that touch each net, to any other net
    totals = dict.fromkeys(nets, 0.0)
    seen = set()
    for index, line in enumerate(read_lines(path), 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) != 4:
            raise InputError(f"{path}:{index}: expected NAME NET NET VALUE")
        value = farads(words[3], f"{path}:{index}")
        for net in {words[1], words[2]}:
            seen.add(net)
            if net in totals:
                totals[net] += value
    missing = [net for net in nets if net not in seen]
    if missing:
        raise InputError(f"{path}: no capacitor on {', '.join(missing)}")
    return totals


def main(argv):
    parser = Parser(description="extracted capacitance of nets")
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="+")
    args = parser.parse_args(argv)
    totals = net_capacitance(args.netlist, args.nets)
    report({f"{net}_ff": value * 1e15 for net, value in totals.items()})


if __name__ == "__main__":
    run(main)
