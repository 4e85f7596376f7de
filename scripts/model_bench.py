"""Model bench: extracts the real-number model's parameters from block runs at one corner, runs the model
in Icarus, and compares it with transistor transients of the macro at three band codes by three tune
voltages. Run by the sign-off as a command bench, with its header and cells in SIGNOFF_DIR.

usage: model_bench.py
"""
import glob
import os
import re
import subprocess

import numpy as np

from coverage import coverage
from kvco import kvco
from model_params import parameters, write_parameters
from table import InputError, read_table, report, run

CODES = [0, 3, 7]
TUNES = [0.2, 0.6, 1.0]
ERROR_LINE = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Simulation interrupted")


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise InputError(f"{name} is not set")
    return value


def spiceinit(folder, root, pdk_root):
    osdi = sorted(glob.glob(f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi"))
    if not osdi:
        raise InputError(f"no OSDI models under {pdk_root}/ihp-sg13g2")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    with open(f"{folder}/.spiceinit", "w") as handle:
        handle.write("\n".join(lines) + "\n")


def replace_once(text, old, new, deck):
    if text.count(old) != 1:
        raise InputError(f"{deck}: expected exactly one {old!r}")
    return text.replace(old, new)


def simulate(name, deck, folder, root, header, cells, changes=()):
    """Runs one deck in its own folder, with the sign-off's header and cells after its title line."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder, root, environment("PDK_ROOT"))
    with open(f"{root}/{deck}") as handle:
        title, body = handle.read().split("\n", 1)
    for old, new in changes:
        body = replace_once(body, old, new, deck)
    with open(f"{folder}/{name}.sp", "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {cells}\n{body}")
    with open(f"{folder}/{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(f"{folder}/{name}.log") as log:
        text = log.read()
    errors = [line for line in text.splitlines() if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        raise InputError(f"{folder}/{name}.log: ngspice failed: {(errors or ['exit status'])[0]}")
    return text


def logged_value(text, name, where):
    values = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise InputError(f"{where}: expected one line {name} = ...")
    return float(values[0])


def model_grid(root, folder, parameter_file):
    binary = f"{folder}/model_grid.vvp"
    grid = f"{folder}/model_grid.txt"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, "-s", "jamtank_model_grid",
                               f"{root}/rtl/jamtank_model.sv", f"{root}/tb/jamtank_model_grid.sv"],
                              capture_output=True, text=True)
    if compiled.returncode != 0 or compiled.stderr.strip():
        raise InputError(f"iverilog: {compiled.stderr.strip() or 'exit status'}")
    ran = subprocess.run(["vvp", "-n", binary, f"+jamtank_parameters={parameter_file}", f"+grid={grid}"],
                         capture_output=True, text=True)
    if ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr or "ERROR" in ran.stdout + ran.stderr:
        raise InputError(f"vvp: {(ran.stdout + ran.stderr).strip() or 'exit status'}")
    return read_table(grid, ["band", "vtune", "freq_hz", "kvco_hz_per_v", "amplitude_vpp"])


def pick(table, code, tune, column="freq_hz"):
    rows = (np.abs(table["band"] - code) < 1e-6) & (np.abs(table["vtune"] - tune) < 1e-6)
    if np.count_nonzero(rows) != 1:
        raise InputError(f"no single row at band {code}, vtune {tune:g} V")
    return float(table[column][rows][0])


def compare(model, transistor):
    """Worst frequency error of the model in percent, over the points that both hold."""
    errors = [abs(pick(model, code, tune) / freq - 1) * 100 for (code, tune), freq in transistor.items()]
    return max(errors)


def band_overlap(model, low=0.2, high=1.0):
    """Least overlap, in MHz, of each band's tune range with the next band's."""
    edges = []
    for code in range(8):
        ends = [pick(model, code, low), pick(model, code, high)]
        edges.append((min(ends), max(ends)))
    return min(edges[code][1] - edges[code - 1][0] for code in range(1, 8)) / 1e6


def model_figures(model):
    on_grid = (np.abs(np.round(model["vtune"] / 0.05) * 0.05 - model["vtune"]) < 1e-6)
    slopes = [kvco(model["vtune"][on_grid & (model["band"] == code)],
                   model["freq_hz"][on_grid & (model["band"] == code)]) for code in range(8)]
    ends = (np.abs(model["vtune"] - 0.2) < 1e-6) | (np.abs(model["vtune"] - 1.0) < 1e-6)
    cover = coverage(model["band"][ends], model["vtune"][ends], model["freq_hz"][ends])
    return {
        "model_kvco_min": min(slope["kvco_min"] for slope in slopes),
        "model_kvco_max": max(slope["kvco_max"] for slope in slopes),
        "model_margin_mhz": cover["margin_mhz"],
        "band_overlap_mhz": band_overlap(model),
    }


def main(argv):
    if argv:
        raise InputError("model_bench.py takes no arguments")
    root = os.getcwd()
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")
    temp_c = float(environment("SIGNOFF_TEMP"))

    # block runs
    simulate("model_tank", "benches/model_tank.sp", f"{folder}/tank", root, header, cells)
    drive_log = simulate("model_drive", "benches/model_drive.sp", f"{folder}/drive", root, header, cells)
    tail_current = logged_value(drive_log, "tail_current_a", f"{folder}/drive/model_drive.log")
    simulate("model_macro", "benches/model_macro.sp", f"{folder}/macro", root, header, cells)
    values = parameters(folder, temp_c, tail_current)
    parameter_file = f"{folder}/jamtank_model.params"
    write_parameters(parameter_file, values,
                     f"generated by scripts/model_bench.py at {environment('SIGNOFF_CORNER')}, per side of the tank")

    # model
    model = model_grid(root, folder, parameter_file)

    # transistors: the band deck on a three-point tune grid
    transistor = {}
    for code in CODES:
        band_folder = f"{folder}/transient_{code}"
        os.makedirs(band_folder, exist_ok=True)
        with open(f"{root}/benches/jamtank_band_code.sp") as handle:
            text = replace_once(handle.read(), ".param band = 3", f".param band = {code}", "jamtank_band_code.sp")
        with open(f"{band_folder}/band_code.sp", "w") as handle:
            handle.write(text)
        simulate("band", "benches/band.sp", band_folder, root, header, cells, [
            (".include benches/jamtank_band_code.sp", f".include {band_folder}/band_code.sp"),
            ("let first = 0.15", f"let first = {TUNES[0]}"),
            ("let last = 1.05", f"let last = {TUNES[-1]}"),
            ("let step = 0.05", f"let step = {TUNES[1] - TUNES[0]}"),
        ])
        points = read_table(f"{band_folder}/points.txt", ["vtune", "freq_hz"])
        if points["vtune"].size != len(TUNES) or np.any(np.abs(points["vtune"] - TUNES) > 1e-6):
            raise InputError(f"{band_folder}/points.txt: not the tune points {TUNES}")
        for tune, freq in zip(points["vtune"], points["freq_hz"]):
            transistor[(code, round(float(tune), 3))] = float(freq)

    with open(f"{folder}/model_points.txt", "w") as handle:
        handle.write("band vtune transistor_hz model_hz\n")
        for (code, tune), freq in transistor.items():
            handle.write(f"{code} {tune:.3f} {freq:.6e} {pick(model, code, tune):.6e}\n")

    report({"freq_error_pct": compare(model, transistor), **model_figures(model)})


if __name__ == "__main__":
    run(main)
