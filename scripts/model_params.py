import math

import numpy as np

from table import InputError, read_table

BOLTZMANN = 1.380649e-23
CELSIUS = 273.15

# the drive decks' grids, in the order their runs are numbered
DRIVE_AMPLITUDES_VPP = [1.2, 1.6, 2.0, 2.4, 2.8]
DRIVE_TUNES_V = [round(0.1 * (index + 1), 3) for index in range(11)]
DRIVE_FREQUENCY_HZ = 2.45e9
DRIVE_PERIODS = 6
REFERENCE_TUNE_V = 0.6
LOSS_FREQUENCIES_HZ = [2.2e9, 2.3e9, 2.4e9, 2.5e9, 2.6e9, 2.7e9]
CODES = range(8)


def fit_tank(freq, susceptance):
    """Differential C and L of a parallel tank from its susceptance, B = w C - 1 / (w L)."""
    if freq.size < 3 or np.any(np.diff(freq) <= 0):
        raise InputError("the tank sweep needs three or more rising frequencies")
    omega = 2 * math.pi * freq
    reference = 2 * math.pi * np.sqrt(freq[0] * freq[-1])
    basis = np.vstack([omega / reference, -reference / omega]).T
    (slope, inverse), *_ = np.linalg.lstsq(basis, susceptance, rcond=None)
    capacitance = slope / reference
    inductance = 1 / (inverse * reference)
    if not (capacitance > 0 and inductance > 0):
        raise InputError(f"no parallel resonance in the sweep (C {capacitance:.3g} F, L {inductance:.3g} H)")
    return capacitance, inductance


def value_at(x, y, at):
    if not x[0] <= at <= x[-1]:
        raise InputError(f"{at:.4g} lies outside the sweep {x[0]:.4g} to {x[-1]:.4g}")
    return float(np.interp(at, x, y))


def window(time, frequency, periods):
    """An even grid over the last whole periods of a record."""
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise InputError("the record's time does not rise")
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise InputError(f"the record is shorter than {periods} periods")
    if np.count_nonzero((time >= start) & (time <= stop)) < 16 * periods:
        raise InputError("fewer than 16 samples a period in the window")
    return np.linspace(start, stop, 64 * periods + 1)


def fundamental(time, signal, frequency, periods):
    """Complex amplitude at frequency over the last whole periods of a record."""
    grid = window(time, frequency, periods)
    phasor = np.interp(grid, time, signal) * np.exp(-2j * math.pi * frequency * grid)
    return 2 * np.trapezoid(phasor, grid) / (grid[-1] - grid[0])


DRIVE_BLOCKS = [("core", "v(corep)", "i(vcorep)"), ("var", "v(varp)", "i(vvarp)")]
HARMONICS = [3, 5]


def drive_admittance(path, blocks=DRIVE_BLOCKS, frequency=DRIVE_FREQUENCY_HZ, periods=DRIVE_PERIODS):
    """Capacitance, conductance and drive amplitude of each driven block, per side.

    The sources' currents flow out of the driven block, so the block's own current is their negative.
    """
    columns = ["time"] + [name for block in blocks for name in block[1:]]
    table = read_table(path, columns)
    omega = 2 * math.pi * frequency
    result = {}
    for block, voltage, current in blocks:
        volts = fundamental(table["time"], table[voltage], frequency, periods)
        amps = fundamental(table["time"], -table[current], frequency, periods)
        if abs(volts) == 0:
            raise InputError(f"{path}: no drive on {voltage}")
        admittance = amps / volts
        result[block] = {
            "capacitance": admittance.imag / omega,
            "conductance": admittance.real,
            "peak_v": abs(volts),
        }
    return result


def macro_drive(path, inductance, frequency=DRIVE_FREQUENCY_HZ, periods=DRIVE_PERIODS):
    """The whole macro under a floating differential drive, per side, with the coil's susceptance taken out.

    The harmonic currents that the drive absorbs would flow into the tank in the running oscillator. Their
    reactive power at each harmonic must be balanced at the fundamental (Groszkowski), which lowers the
    frequency as an added capacitance of sum(n / (n^2 - 1) |I_n|^2) / (w^2 C |V_1|^2), differential.
    """
    table = read_table(path, ["time", "v(xdut.tankp)", "v(xdut.tankn)", "i(vdrive)"])
    omega = 2 * math.pi * frequency
    voltage = table["v(xdut.tankp)"] - table["v(xdut.tankn)"]
    volts = fundamental(table["time"], voltage, frequency, periods)
    amps = fundamental(table["time"], -table["i(vdrive)"], frequency, periods)
    if abs(volts) == 0:
        raise InputError(f"{path}: no drive across the tank")
    admittance = amps / volts
    capacitance = (admittance.imag + 1 / (omega * inductance)) / omega
    if not capacitance > 0:
        raise InputError(f"{path}: no tank capacitance left without the coil")
    harmonic = sum(order / (order ** 2 - 1) *
                   abs(fundamental(table["time"], -table["i(vdrive)"], order * frequency, order * periods)) ** 2
                   for order in HARMONICS)
    return {
        "capacitance": 2 * capacitance,
        "harmonic_capacitance": 2 * harmonic / (omega ** 2 * capacitance * abs(volts) ** 2),
        "conductance": 2 * admittance.real,
        "peak_v": abs(volts) / 2,
    }


def checked_amplitude(block, amplitude, path):
    if abs(block["peak_v"] - amplitude / 4) > 0.01 * amplitude:
        raise InputError(f"{path}: side amplitude {block['peak_v']:.4g} V, not {amplitude / 4:.4g} V")
    return block


def tank_sweep(path):
    table = read_table(path, ["frequency", "conductance", "susceptance"])
    capacitance, inductance = fit_tank(table["frequency"], table["susceptance"])
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    return {
        "capacitance": capacitance,
        "inductance": inductance,
        "resonance": resonance,
        "frequency": table["frequency"],
        "conductance": table["conductance"],
    }


def parameters(folder, temp_c, tail_current):
    """The model's parameters, per side (half the differential inductance, twice the capacitance).

    The tank's capacitance and loss at the reference tune voltage are the whole macro's, with the drawn
    group extracted: small-signal with the tail off, plus what the running pair adds under drive at each
    amplitude. The schematic's varactor gives the change with vtune, scaled by the extracted group's own
    small-signal tuning, because the drawn varactor's gate nodes carry wiring that the schematic lacks.
    """
    tank_off = [tank_sweep(f"{folder}/tank/tank_off_{code}") for code in CODES]
    tank_on = [tank_sweep(f"{folder}/tank/tank_on_{code}") for code in CODES]
    tune_off = [tank_sweep(f"{folder}/tank/tune_off_{t}") for t in range(len(DRIVE_TUNES_V))]
    drive_off = drive_admittance(f"{folder}/drive/drive_off")
    small = [drive_admittance(f"{folder}/drive/drive_small_{t}")["var"] for t in range(len(DRIVE_TUNES_V))]
    reference = DRIVE_TUNES_V.index(REFERENCE_TUNE_V)

    differential = np.mean([sweep["inductance"] for sweep in tank_off])
    total = [2 * sweep["capacitance"] for sweep in tank_off]
    core_off = drive_off["core"]["capacitance"]
    var_small = small[reference]["capacitance"]
    fixed = total[0] - core_off - var_small
    if fixed <= 0:
        raise InputError(f"fixed capacitance {fixed:.3g} F is not positive")
    loss_off = 2 * value_at(tank_off[0]["frequency"], tank_off[0]["conductance"], DRIVE_FREQUENCY_HZ)

    extracted_swing = 2 * (tune_off[-1]["capacitance"] - tune_off[0]["capacitance"])
    schematic_swing = small[-1]["capacitance"] - small[0]["capacitance"]
    if not (schematic_swing > 0 and extracted_swing > 0):
        raise InputError("the varactor's capacitance does not rise with vtune")
    scale = extracted_swing / schematic_swing

    values = {
        "l_side_h": differential / 2,
        "c_fixed_f": fixed,
        "i_tail_a": tail_current,
    }
    for code in CODES:
        values[f"c_bank_f.{code}"] = total[code] - total[0]
        for index, frequency in enumerate(LOSS_FREQUENCIES_HZ):
            sweep = tank_off[code]
            values[f"g_tank_s.{code}.{index}"] = 2 * value_at(sweep["frequency"], sweep["conductance"], frequency)
        # small-signal growth with the core on: sigma = -G / 2C at the running resonance
        sweep = tank_on[code]
        conductance = value_at(sweep["frequency"], sweep["conductance"], sweep["resonance"])
        values[f"growth_per_s.{code}"] = -conductance / (2 * sweep["capacitance"])
    for index, frequency in enumerate(LOSS_FREQUENCIES_HZ):
        values[f"loss_frequency_hz.{index}"] = frequency

    for a, amplitude in enumerate(DRIVE_AMPLITUDES_VPP):
        values[f"amplitude_vpp.{a}"] = amplitude
        paths = [f"{folder}/drive/drive_{a * len(DRIVE_TUNES_V) + t}" for t in range(len(DRIVE_TUNES_V))]
        var = [checked_amplitude(drive_admittance(path)["var"], amplitude, path)["capacitance"] for path in paths]
        path = f"{folder}/macro/macro_{a}"
        macro = checked_amplitude(macro_drive(path, differential), amplitude, path)

        tuned = [var[reference] + scale * (value - var[reference]) for value in var]
        added = macro["capacitance"] + macro["harmonic_capacitance"] - total[0] - (var[reference] - var_small)
        values[f"c_core_f.{a}"] = core_off + added
        # the pair's fundamental current beyond the small-signal loss of the macro with its tail off
        values[f"i_core_a.{a}"] = -(macro["conductance"] - loss_off) * macro["peak_v"]
        for t, value in enumerate(tuned):
            values[f"c_var_f.{a}.{t}"] = value
    for t, tune in enumerate(DRIVE_TUNES_V):
        values[f"tune_v.{t}"] = tune

    # the bench's noise start: kT/C of the differential tank, as a peak-to-peak envelope
    values["start_vpp"] = 2 * math.sqrt(2) * math.sqrt(BOLTZMANN * (temp_c + CELSIUS) / tank_off[0]["capacitance"])
    return values


def write_parameters(path, values, note):
    with open(path, "w") as handle:
        handle.write(f"# {note}\n")
        for name, value in values.items():
            if not math.isfinite(value):
                raise InputError(f"{name} is not finite")
            handle.write(f"{name} {value:.9e}\n")
