import math

import pytest

from conftest import run_command
import pn_budget
from table import InputError

DECK = """* run at tt, 1.2 V, 27 C
.param vdd=1.2
.include cells.spice
.subckt jamtank vdd vss b0
xosc vdd vss b0 tankp tankn jamtank_oscillator
xcoil tankp tankn vss jamtank_coil
xbuf vdd vss tankp tankn jamtank_buffer
.ends jamtank
.subckt jamtank_coil p n ct
rp p mid {half}
rn mid n {half}
.ends jamtank_coil
xdut vdd 0 b0 jamtank
vsupply vdd 0 {vdd}
vcore core_in 0 {vdd}
itest xdut.tankn xdut.tankp dc 0 ac 1
.control
ac lin 1 1g 1g
.endc
.end
"""

# extraction names inner nets after the schematic or not at all
CELLS = """* cells
.subckt jamtank_oscillator vdd vss b0 tankp tankn
X0 tankp tankn tail tail sg13_lv_pmos w=192u l=0.2u rfmode=1
X1 tankp net_3_4 cap_cmim w=7.56u l=7.56u
X2 net_3_4 b0 net_5_6 vss sg13_lv_nmos w=28.8u l=0.13u
X3 net_5_6 xbank_bias0 vss rppd w=0.5u l=19u
Cw0 tankp tankn 2f
.ends jamtank_oscillator
.subckt jamtank_buffer vdd vss tankp tankn
rlp tankp mid {half}
rln mid tankn {half}
.ends jamtank_buffer
"""

FREQUENCY = 2.5e9


def leaves_of(tmp_path, coil, load):
    (tmp_path / "run.sp").write_text(DECK.replace("{half}", str(coil / 2)))
    (tmp_path / "cells.spice").write_text(CELLS.replace("{half}", str(load / 2)))
    subcircuits, top, _ = pn_budget.parse_netlist([tmp_path / "run.sp", tmp_path / "cells.spice"])
    return pn_budget.flatten(subcircuits, top)


def ac_raw(names, values):
    lines = ["Title: test", "Plotname: AC Analysis", "Flags: complex", f"No. Variables: {len(names)}",
             "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
              for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{values[0].real!r},{values[0].imag!r}"]
    lines += [f"\t{value.real!r},{value.imag!r}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def write_ac(tmp_path, coil=100.0, load=300.0, pair=2e-3, scale=None):
    """A differential test current of 1 A across the coil, the buffer's load and a pair that conducts pair S."""
    leaves = leaves_of(tmp_path, coil, load)
    across = 1 / (1 / coil + 1 / load + pair)
    voltages = {"xdut.tankp": across / 2, "xdut.tankn": -across / 2, "xdut.xcoil.mid": 0.0, "xdut.xbuf.mid": 0.0,
                "xdut.xosc.tail": 0.0, "xdut.xosc.net_3_4": 0.1, "xdut.xosc.net_5_6": 0.05, "b0": 0.0, "xdut.xosc.xbank_bias0": 0.0,
                "vdd": 0.0, "core_in": 0.0}
    currents = {"xdut.xcoil.rp": [across / coil, -across / coil],
                "xdut.xcoil.rn": [across / coil, -across / coil],
                "xdut.xbuf.rlp": [across / load, -across / load],
                "xdut.xbuf.rln": [across / load, -across / load],
                "xdut.xosc.x0": [pair * across, -pair * across, 0.0, 0.0],
                "xdut.xosc.x1": [1j * 1e-3, -1j * 1e-3],
                "xdut.xosc.x2": [1j * 1e-3, 0.0, -1j * 1e-3, 0.0],
                "xdut.xosc.x3": [1j * 1e-3, 0.0, -1j * 1e-3],
                "xdut.xosc.cw0": [1j * 1e-2, -1j * 1e-2],
                "vsupply": [0.0, 0.0], "vcore": [0.0, 0.0], "itest": [1.0, -1.0]}
    for path, factor in (scale or {}).items():
        currents[path] = [factor * flow for flow in currents[path]]
    names, values = ["frequency"], [complex(FREQUENCY)]
    for net, value in voltages.items():
        names.append(f"v({net})")
        values.append(complex(value))
    for index, leaf in enumerate(leaves):
        for terminal, flow in enumerate(currents[leaf.path], 1):
            names.append(pn_budget.probe_name(index, terminal))
            values.append(complex(flow))
    (tmp_path / "probe.raw").write_text(ac_raw(names, values))
    return leaves


def loss(tmp_path, **case):
    leaves = write_ac(tmp_path, **case)
    vectors = pn_budget.unique(pn_budget.read_raw(tmp_path / "probe.raw"), "probe.raw")
    return pn_budget.loss_budget(leaves, pn_budget.assign(leaves), vectors, [FREQUENCY])[0]


def noise_raw(vectors):
    names = ["frequency"] + [name for name, _ in vectors]
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines += ["Values:", f" 0\t{FREQUENCY!r}"] + [f"\t{value!r}" for _, value in vectors]
    return "\n".join(lines) + "\n"


def pair(path, parts):
    vectors = [(f"onoise_n.{path}.nsg13_lv_pmos", math.sqrt(sum(value ** 2 for _, value in parts)))]
    return vectors + [(f"onoise_n.{path}.nsg13_lv_pmos_{part}", value) for part, value in parts]


def resistor(path, value):
    return [(f"onoise_r.{path}", value), (f"onoise_r.{path}_thermal", value), (f"onoise_r.{path}_1overf", 0.0)]


# output noise in V/rtHz with a transimpedance of 100 ohm, so 1 nV is 10 pA across the tank; the powers of
# the parts are 36, 16, 9, 4, 25 and 10 of 100
NOISE = [("inoise_spectrum", 1e-11),
         *pair("xdut.xosc.x0", [("flicker", 0.0), ("flicker", 0.0), ("idid", 0.6e-9), ("rgate", 0.4e-9),
                                ("igig", 0.3e-9), ("rbulk", 0.2e-9)]),
         *resistor("xdut.xcoil.rp", math.sqrt(0.125) * 1e-9),
         *resistor("xdut.xcoil.rn", math.sqrt(0.125) * 1e-9),
         *resistor("xdut.xbuf.rlp", math.sqrt(0.05) * 1e-9),
         *resistor("xdut.xbuf.rln", math.sqrt(0.05) * 1e-9),
         ("onoise_spectrum", 1e-9)]


def noise(tmp_path, vectors=NOISE):
    leaves = leaves_of(tmp_path, 100, 300)
    (tmp_path / "noise.raw").write_text(noise_raw(vectors))
    return pn_budget.noise_budget(leaves, pn_budget.assign(leaves), pn_budget.read_raw(tmp_path / "noise.raw"))


def phase_noise_run(root, corner, band, points):
    folder = root / "spec" / "phase_noise" / f"{corner}_band_{band}.0"
    folder.mkdir(parents=True)
    text = "".join(f"noise_factor = {2 + index}\npn_tank = {value - 2}\npn_fm_core = -120\npn_1mhz = {value}\n"
                   for index, value in enumerate(points))
    (folder / "post.log").write_text(text)
    for index in range(len(points)):
        (folder / f"leeson_{index + 1}").write_text(
            f"f0_hz = {2.5e9 + band * 1e7 + index * 1e6}\nq_loaded = 6\nrp_ohm = 500\nvpp_v = 1.7\n"
            f"inoise_a = 1.8e-11\noffset_hz = 1e6\n")
    return folder


# known answers

def test_two_resistors_in_parallel(tmp_path):
    result = loss(tmp_path, pair=0.0)
    assert result["whole"] == pytest.approx(1 / 100 + 1 / 300, rel=1e-9)
    assert result["parts"]["coil"] == pytest.approx(0.01, rel=1e-9)
    assert result["parts"]["buffer"] == pytest.approx(1 / 300, rel=1e-9)
    assert result["parts"]["core"] == 0
    assert result["elements"]["xdut.xcoil.rp"] == pytest.approx(0.005, rel=1e-9)


def test_swapped_resistors_swap_blocks(tmp_path):
    result = loss(tmp_path, coil=300.0, load=100.0, pair=0.0)
    assert result["parts"]["coil"] == pytest.approx(1 / 300, rel=1e-9)
    assert result["parts"]["buffer"] == pytest.approx(0.01, rel=1e-9)


def test_blocks_by_nets(tmp_path):
    result = loss(tmp_path, pair=2e-3)
    assert result["parts"]["core"] == pytest.approx(2e-3, rel=1e-9)
    assert result["sum"] == pytest.approx(result["whole"], rel=1e-9)
    blocks = pn_budget.assign(leaves_of(tmp_path, 100, 300))
    # the switch and its resistor reach the bank through anonymous nets
    assert blocks["xdut.xosc.x2"] == blocks["xdut.xosc.x3"] == blocks["xdut.xosc.x1"] == "bank"
    assert blocks["xdut.xosc.cw0"] == "wiring"
    assert blocks["vcore"] == "rest"
    assert "itest" not in blocks


def test_doubled_current_fails(tmp_path):
    with pytest.raises(InputError, match="add up to"):
        loss(tmp_path, scale={"xdut.xbuf.rlp": 2.0, "xdut.xbuf.rln": 2.0})


def test_current_leaving_an_element_fails(tmp_path):
    leaves = write_ac(tmp_path)
    text = (tmp_path / "probe.raw").read_text()
    index = [leaf.path for leaf in leaves].index("xdut.xcoil.rp")
    names = [line.split("\t")[2] for line in text.splitlines() if line.startswith("\t") and line.count("\t") == 3]
    position = names.index(pn_budget.probe_name(index, 2))
    lines = text.splitlines()
    start = lines.index("Values:") + 1
    lines[start + position] = "\t0.0,0.0"
    (tmp_path / "probe.raw").write_text("\n".join(lines) + "\n")
    vectors = pn_budget.unique(pn_budget.read_raw(tmp_path / "probe.raw"), "probe.raw")
    with pytest.raises(InputError, match="xdut.xcoil.rp do not add up to zero"):
        pn_budget.loss_budget(leaves, pn_budget.assign(leaves), vectors, [FREQUENCY])


def test_noise_by_source(tmp_path):
    result = noise(tmp_path)
    rows = result["rows"]
    assert result["whole"] == pytest.approx(1e-11)
    assert rows["core_channel"] == pytest.approx(6e-12)
    assert rows["core_gate"] == pytest.approx(4e-12)
    assert rows["core_induced"] == pytest.approx(3e-12)
    assert rows["core_substrate"] == pytest.approx(2e-12)
    assert rows["coil"] == pytest.approx(5e-12)
    assert rows["buffer"] == pytest.approx(math.sqrt(10) * 1e-12)
    assert rows["varactor"] == 0


def test_swapped_pair_parts_swap_rows(tmp_path):
    vectors = [(name.replace("_rgate", "_x").replace("_igig", "_rgate").replace("_x", "_igig"), value)
               for name, value in NOISE]
    rows = noise(tmp_path, vectors)["rows"]
    assert rows["core_gate"] == pytest.approx(3e-12)
    assert rows["core_induced"] == pytest.approx(4e-12)


def test_budget_of_a_run_folder(tmp_path):
    write_ac(tmp_path, pair=0.0)
    (tmp_path / "tanknoise.raw").write_text(noise_raw(NOISE))
    (tmp_path / "resonance.txt").write_text(f"f0_hz = {FREQUENCY}\ninoise_a = 1e-11\nf_res_hz = {FREQUENCY}\n"
                                            f"g_tank_s = {1 / 75}\n")
    figures = pn_budget.budget(tmp_path, simulate=False)
    assert figures["g_res_coil_s"] == pytest.approx(0.01, rel=1e-9)
    assert figures["g_carrier_buffer_s"] == pytest.approx(1 / 300, rel=1e-9)
    assert figures["inoise_coil_a"] == pytest.approx(5e-12)
    written = pn_budget.read_values(tmp_path / "budget.txt")
    assert written["g_res_s"] == pytest.approx(1 / 75)
    log = (tmp_path / "assignment.log").read_text()
    assert "  xdut.xcoil.rp r xdut.tankp xdut.xcoil.mid  mS +5.0000e+00 +5.0000e+00" in log


def test_budget_of_another_circuit_fails(tmp_path):
    write_ac(tmp_path, pair=0.0)
    (tmp_path / "tanknoise.raw").write_text(noise_raw(NOISE))
    (tmp_path / "resonance.txt").write_text(f"f0_hz = {FREQUENCY}\ninoise_a = 1e-11\nf_res_hz = {FREQUENCY}\n"
                                            "g_tank_s = 0.0135\n")
    with pytest.raises(InputError, match="the probed copy has 13.333 mS"):
        pn_budget.budget(tmp_path, simulate=False)


def test_worst_point_in_either_band(tmp_path):
    phase_noise_run(tmp_path, "fast", 0, [-111.3, -112.3, -113.4])
    phase_noise_run(tmp_path, "fast", 7, [-112.0, -111.1, -112.5])
    band, tune, figures, inputs = pn_budget.worst(tmp_path, "fast")
    assert (band, tune) == (7, 0.6)
    assert figures["noise_factor"] == 3
    assert inputs["f0_hz"] == pytest.approx(2.571e9)

    phase_noise_run(tmp_path, "slow", 0, [-113.0, -111.0, -112.5])
    phase_noise_run(tmp_path, "slow", 7, [-112.0, -111.1, -112.5])
    assert pn_budget.worst(tmp_path, "slow")[:2] == (0, 0.6)


def test_worst_command(tmp_path):
    phase_noise_run(tmp_path, "tt", 0, [-111.3, -112.3, -113.4])
    phase_noise_run(tmp_path, "tt", 7, [-112.0, -111.9, -111.2])
    result = run_command("pn_budget.py", "worst", tmp_path, "tt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "7 1\n"


def test_probed_copy(tmp_path):
    leaves = leaves_of(tmp_path, 100, 300)
    _, _, directives = pn_budget.parse_netlist([tmp_path / "run.sp", tmp_path / "cells.spice"])
    deck = pn_budget.probe_deck("probed", directives, leaves, [2.6e9, 2.5e9])
    lines = deck.splitlines()
    terminals = sum(len(leaf.nets) for leaf in leaves)
    assert len([line for line in lines if line.startswith("vprobe")]) == terminals
    index = [leaf.path for leaf in leaves].index("vcore")
    assert f"alter v{index} dc = 0" in lines
    assert "ac lin 3 2500000000.0 2600000000.0" in lines
    assert ".include cells.spice" not in lines and ".param vdd=1.2" in lines


# bad input

@pytest.mark.parametrize("damage", [
    lambda text: text.rsplit("\n", 2)[0] + "\n",
    lambda text: text.replace("Values:", "Points:"),
    lambda text: text.replace("No. Points: 1", "No. Points: 2"),
    lambda text: text.replace(",0.0\n", ",zero\n", 1),
    lambda text: text.replace("Flags: complex", "Flags: real"),
    lambda text: "",
])
def test_garbled_ac_raw_fails(tmp_path, damage):
    write_ac(tmp_path)
    path = tmp_path / "probe.raw"
    path.write_text(damage(path.read_text()))
    with pytest.raises(InputError):
        pn_budget.read_raw(path)


def test_missing_terminal_current_fails(tmp_path):
    leaves = write_ac(tmp_path)
    text = (tmp_path / "probe.raw").read_text()
    index = [leaf.path for leaf in leaves].index("xdut.xbuf.rlp")
    (tmp_path / "probe.raw").write_text(text.replace(f"i(vprobe{index}_1)", "i(vother)"))
    vectors = pn_budget.unique(pn_budget.read_raw(tmp_path / "probe.raw"), "probe.raw")
    with pytest.raises(InputError, match="no terminal current of xdut.xbuf.rlp"):
        pn_budget.loss_budget(leaves, pn_budget.assign(leaves), vectors, [FREQUENCY])


def test_noise_of_a_missing_device_fails(tmp_path):
    vectors = NOISE[:-1] + resistor("xdut.xbuf.rother", 1e-12) + NOISE[-1:]
    with pytest.raises(InputError, match="rother belongs to no element"):
        noise(tmp_path, vectors)


def test_noise_parts_that_miss_the_total_fail(tmp_path):
    vectors = [(name, 1.2e-9 if name == "onoise_spectrum" else value) for name, value in NOISE]
    with pytest.raises(InputError, match="sources add up"):
        noise(tmp_path, vectors)


def test_device_parts_that_miss_its_total_fail(tmp_path):
    vectors = [(name, 0.9e-9 if name == "onoise_r.xdut.xcoil.rp_thermal" else value) for name, value in NOISE]
    with pytest.raises(InputError, match="parts of noise source xdut.xcoil.rp"):
        noise(tmp_path, vectors)


def test_unknown_pair_part_fails(tmp_path):
    vectors = [(name.replace("_rbulk", "_rnew"), value) for name, value in NOISE]
    with pytest.raises(InputError, match="unknown part rnew"):
        noise(tmp_path, vectors)


def test_noise_without_summary_fails(tmp_path):
    with pytest.raises(InputError, match="onoise_spectrum"):
        noise(tmp_path, NOISE[:-1])


def leaves_with(tmp_path, element):
    # the small group with its wiring capacitor replaced by the given element
    leaves_of(tmp_path, 100, 300)
    cells = CELLS.replace("{half}", "150").replace("Cw0 tankp tankn 2f", element)
    (tmp_path / "cells.spice").write_text(cells)
    return pn_budget.flatten(*pn_budget.parse_netlist([tmp_path / "run.sp", tmp_path / "cells.spice"])[:2])


def test_element_of_no_block_fails(tmp_path):
    leaves = leaves_with(tmp_path, "X9 tankp tankn tankn vss sg13_lv_nmos")
    with pytest.raises(InputError, match="xdut.xosc.x9 .* belongs to no block"):
        pn_budget.assign(leaves)


def test_anonymous_net_in_two_blocks_fails(tmp_path):
    leaves = leaves_with(tmp_path, "X9 net_5_6 xvar_gate0p vss rppd")
    with pytest.raises(InputError, match="reaches the blocks bank, varactor"):
        pn_budget.assign(leaves)


def test_unknown_net_fails():
    with pytest.raises(InputError, match="net xnew.n belongs to no block"):
        pn_budget.net_label("xnew.n")


def test_truncated_post_log_fails(tmp_path):
    phase_noise_run(tmp_path, "fast", 0, [-111.3, -112.3, -113.4])
    phase_noise_run(tmp_path, "fast", 7, [-112.0, -111.1])
    result = run_command("pn_budget.py", "worst", tmp_path, "fast")
    assert result.returncode == 1
    assert "2 points where the bench runs 3" in result.stderr


def test_missing_band_fails(tmp_path):
    phase_noise_run(tmp_path, "fast", 0, [-111.3, -112.3, -113.4])
    result = run_command("pn_budget.py", "worst", tmp_path, "fast")
    assert result.returncode == 1
    assert "at band 7" in result.stderr


def budget_run(root, corner, band, tune, f0, rp=500.0, inoise=1.8e-11):
    folder = root / corner / "spec" / "pn_budget" / f"{corner}_band_{band}.0_vt_{tune}"
    folder.mkdir(parents=True)
    blocks = [block for block, _ in pn_budget.LOSS_BLOCKS]
    shares = dict(zip(blocks, (0.6, 0.1, 0.2, 0.05, 0.01, 0.02, 0.015, 0.005)))
    values = {"f0_hz": f0, "f_res_hz": 1.05 * f0}
    for where, whole in (("res", 1.8e-3), ("carrier", 1 / rp)):
        values |= {f"g_{where}_s": whole, f"g_{where}_sum_s": whole, f"b_{where}_s": 0.0}
        values |= {f"g_{where}_{block}_s": share * whole for block, share in shares.items()}
    rows = [row for row, _ in pn_budget.NOISE_ROWS]
    powers = dict(zip(rows, (0.5, 0.15, 0.12, 0.1, 0.0, 0.09, 0.03, 0.01, 0.0, 0.0, 0.0, 0.0)))
    values["inoise_a"] = inoise
    values |= {f"inoise_{row}_a": math.sqrt(power) * inoise for row, power in powers.items()}
    (folder / "budget.txt").write_text("".join(f"{name} = {value!r}\n" for name, value in values.items()))
    (folder / "assignment.log").write_text(f"coil: Coil, 1 elements at {corner}\n")
    return folder


def test_report(tmp_path):
    phase_noise_run(tmp_path / "phase_noise", "fast", 0, [-111.3, -112.3, -113.4])
    phase_noise_run(tmp_path / "phase_noise", "fast", 7, [-112.0, -111.1, -112.5])
    budget_run(tmp_path, "fast", 7, 0.6, 2.571e9)
    document, log = tmp_path / "budget.rst", tmp_path / "assignment.log"
    result = run_command("pn_budget.py", "report", tmp_path, document, "fast", "--log", log)
    assert result.returncode == 0, result.stderr
    text = document.read_text()
    assert text.startswith(".. generated by make pn-budget from scripts/pn_budget.py")
    assert "fast, band 111 at vtune 0.6 V" in text
    # the coil's share at f0 of 1/rp = 2 mS, and the channel's 50% of 18 pA
    assert "     - 1.2000\n     - 60.0%" in text
    assert "     - 12.73\n     - 50.0%" in text
    assert "**-111.10** dBc/Hz" in text
    assert "at fast" in log.read_text()


@pytest.mark.parametrize("change", [{"f0": 2.6e9}, {"rp": 450.0}, {"inoise": 1.9e-11}])
def test_report_of_another_point_fails(tmp_path, change):
    phase_noise_run(tmp_path / "phase_noise", "fast", 0, [-111.3, -112.3, -113.4])
    phase_noise_run(tmp_path / "phase_noise", "fast", 7, [-112.0, -111.1, -112.5])
    budget_run(tmp_path, "fast", 7, 0.6, **({"f0": 2.571e9} | change))
    result = run_command("pn_budget.py", "report", tmp_path, tmp_path / "budget.rst", "fast",
                         "--log", tmp_path / "assignment.log")
    assert result.returncode == 1
    assert "fast: the budget" in result.stderr


def test_report_of_another_tune_voltage_fails(tmp_path):
    phase_noise_run(tmp_path / "phase_noise", "fast", 0, [-111.3, -112.3, -113.4])
    phase_noise_run(tmp_path / "phase_noise", "fast", 7, [-112.0, -111.1, -112.5])
    budget_run(tmp_path, "fast", 7, 0.2, 2.571e9)
    result = run_command("pn_budget.py", "report", tmp_path, tmp_path / "budget.rst", "fast",
                         "--log", tmp_path / "assignment.log")
    assert result.returncode == 1
    assert "vtune 0.6 V expected" in result.stderr
