import math
import re

from table import InputError, Parser, read_values, report, run

BOLTZMANN = 1.380649e-23
REQUIRED = ("f0_hz", "q_loaded", "rp_ohm", "vpp_v", "inoise_a", "temp_c", "offset_hz")
POSITIVE = ("f0_hz", "q_loaded", "rp_ohm", "vpp_v", "inoise_a", "offset_hz")
FM_KEY = re.compile(r"fm_(\w+)_(gain|density)")


def decibel(level):
    return 10 * math.log10(level)


def fm_terms(values):
    terms = {}
    for key, value in values.items():
        if key in REQUIRED:
            continue
        match = FM_KEY.fullmatch(key)
        if not match:
            raise InputError(f"unknown key {key}")
        terms.setdefault(match[1], {})[match[2]] = value

    for name, term in terms.items():
        if len(term) != 2:
            raise InputError(f"fm_{name} needs both fm_{name}_gain and fm_{name}_density")
        if term["gain"] == 0 or term["density"] <= 0:
            raise InputError(f"fm_{name} needs a non-zero gain and a positive density")
    return terms


def leeson(values):
    missing = [key for key in REQUIRED if key not in values]
    if missing:
        raise InputError(f"missing {', '.join(missing)}")
    terms = fm_terms(values)
    for key in POSITIVE:
        if values[key] <= 0:
            raise InputError(f"{key} must be positive")
    temperature = values["temp_c"] + 273.15
    if temperature <= 0:
        raise InputError("temp_c is below absolute zero")

    f0, q, rp, offset = values["f0_hz"], values["q_loaded"], values["rp_ohm"], values["offset_hz"]
    noise_factor = values["inoise_a"] ** 2 / (4 * BOLTZMANN * temperature / rp)
    signal = (values["vpp_v"] / 2) ** 2 / (2 * rp)
    tank = 2 * noise_factor * BOLTZMANN * temperature / signal * (f0 / (2 * q * offset)) ** 2
    fm = {name: (term["gain"] * term["density"]) ** 2 / (2 * offset ** 2)
          for name, term in sorted(terms.items())}

    figures = {"noise_factor": noise_factor, "pn_tank": decibel(tank)}
    figures.update({f"pn_fm_{name}": decibel(level) for name, level in fm.items()})
    figures["pn_1mhz"] = decibel(tank + sum(fm.values()))
    return figures


def main(argv):
    parser = Parser(prog="leeson.py", description="phase noise estimate from a Leeson fit")
    parser.add_argument("file")
    args = parser.parse_args(argv)
    report(leeson(read_values(args.file)))


if __name__ == "__main__":
    run(main)
