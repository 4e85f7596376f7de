# jamtank

jamtank is a 2.4 GHz LC VCO hard macro on IHP SG13G2 for the Bluetooth Low Energy radio of a wearable health-patch chip. A PMOS-only cross-coupled pair drives a tank whose coil centre tap sits at vss. The tank is tuned by band splitting: a 3-bit binary-weighted bank of cap_cmim capacitors switched by sg13_lv NMOS sets coarse steps of about 50 MHz, and a small sg13_lv PMOS varactor, coupled through series cap_cmim capacitors and biased through rppd from staggered taps, tunes within each band. The target is a KVCO of 25 to 125 MHz/V over 2.36 to 2.50 GHz at every corner, so that the synthesizer loop gain stays steady. A PMOS tail mirror fed from a bench reference current sets 3 mA in the core and has power-down. A wake-up sequencer in SystemVerilog enables the bias, then the core, then asserts ready.

```
            vdd
             |
   iref --[ tail mirror ]------------- ibuf -------------------+
  bias_en    |  core_en      ivar --+                          |
             | tail                 |                          |
        [ core: PMOS pair ]         |                          |
          tankp       tankn         |                          |
     +-----+-----+-----+------+     |                          |
     |     |     |     |      |     |                          |
  [coil] [fixed] [bank]  [varactor]-+-- vtune            [buffer] -- lop, lon --> prescaler input
  ct=vss   MIM   b2 b1 b0                                 source followers         (bench load)

   en, clk_ref, rst_n --> [ sequencer ] --> bias_en, core_en, ready
```

This release is the first cut on transistors. Every block is a hand-written SPICE subcircuit on the kit's devices. Nothing is drawn yet, so every figure below comes from the schematic, with estimated wire loads and the junction areas that the kit's MOS subcircuits compute from the finger count.

## Blocks

| Subcircuit | File | Contents |
|---|---|---|
| jamtank | spice/jamtank.sp | Top level: oscillator group, coil, buffer, top-level wire loads |
| jamtank_oscillator | spice/jamtank.sp | Core, tail, bank, varactor, fixed cap_cmim and tank wiring; the group to be drawn |
| jamtank_core | spice/jamtank_core.sp | Cross-coupled sg13_lv PMOS pair, 2 x 192/0.2 um, wells at the tail node |
| jamtank_tail | spice/jamtank_tail.sp | PMOS mirror from iref, ratio 60, power-down switches, legs for buffer and varactor taps |
| jamtank_bank | spice/jamtank_bank.sp | Seven LSB branches in three bits (1, 2, 4), off terminals held at about vdd/2 |
| jamtank_varactor | spice/jamtank_varactor.sp | Three PMOS varactor segments on taps at 0, 0.25 and 0.5 V |
| jamtank_buffer | spice/jamtank_buffer.sp | AC-coupled NMOS source followers, 0.6 mA each |
| jamtank_coil | spice/jamtank_coil.sp | Lumped coil, 2 nH a side, Q of 10 at 2.4 GHz |
| jamtank_sequencer | rtl/jamtank_sequencer.sv | Wake-up sequencer |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 50 uA reference, sunk by the bench; opened in power-down |
| vtune | input | Tune voltage, 0.2 to 1.0 V; frequency falls as vtune rises |
| b2, b1, b0 | input | Band code; 000 is the highest band |
| bias_en | input | Bias legs, varactor taps and bank divider on |
| core_en | input | Core tail on |
| lop, lon | output | Buffered LO, AC-coupled into the prescaler |

## Results

Figures are from `signoff sim signoff/jamtank.toml BENCH --corner CORNER` on the schematic (no layout exists yet). The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C, wcs), slow_cold (ss, 1.08 V, -20 C, wcs), fast (ff, 1.32 V, 85 C, bcs) and fast_cold (ff, 1.32 V, -20 C, bcs). The whole set is run again by `signoff run` in CI, whose report is build/signoff/jamtank/report.json.

| Row | Limit | tt | slow | slow_cold | fast | fast_cold | Bench |
|---|---|---|---|---|---|---|---|
| Whole macro oscillates, LO swing (mVpp) | at least 250 | 945 | | | | | transient |
| Coverage margin inside the bands (MHz) | at least 0 | 8.8 | 5.6 | 8.3 | 8.8 | 11.3 | coverage |
| KVCO, lowest (MHz/V) | at least 25 | 38.0 | 30.1 | 31.0 | 41.4 | 46.9 | band |
| KVCO, highest (MHz/V) | at most 125 | 114.2 | 103.9 | 118.5 | 108.1 | 119.8 | band |
| Tank amplitude, lowest (mVpp) | at least 400 | 1884 | 1759 | 1841 | 1919 | 2003 | band |
| LO swing, lowest (mVpp) | at least 250 | 912 | 882 | 894 | 910 | 908 | band |
| Start-up margin, band 111 at 1.0 V | at least 2 | 3.14 | 2.57 | 2.97 | 3.26 | 3.79 | startup |
| Wake-up, enable to ready (ns) | at most 500 | 420.0 | 420.1 | 420.1 | 419.9 | 419.9 | wakeup |
| Amplitude error from ready on (%) | at most 10 | 0.05 | 0.05 | 0.05 | 0.04 | 0.04 | wakeup |
| Phase noise at 1 MHz, estimate (dBc/Hz) | at most -112 | -94.9 | -95.4 | -95.1 | -95.2 | -94.7 | phase_noise |
| Supply current (mA) | at most 9 | 4.12 | 3.84 | 3.77 | 4.47 | 4.42 | supply |
| Power-down current (uA) | at most 2 | 0.007 | 0.022 | 0.0002 | 0.391 | 0.007 | powerdown |
| Largest terminal-pair voltage of core and bank switches (V) | at most 1.5 (own row) | 1.22 | 1.15 | 1.21 | 1.34 | 1.34 | band |
| Prescaler copy tail above its saturation voltage (mV) | at least 0 (own row) | 167 | 34 | 39 | 296 | 295 | band |

With eight fixed-seed mismatch samples, the CI run of .ci/run on 2026-12-23 gave a worst start-up margin of 2.51 at slow and a worst supply current of 4.29 mA at tt (schematic). The coverage bench puts the bands at 2.257 to 2.610 GHz at tt, 2.216 to 2.579 GHz at slow and 2.296 to 2.632 GHz at fast_cold. The lumped coil gives 4.11 nH, a Q of 10.0 at 2.4 GHz and a self-resonance at 14.5 GHz (coil bench). Power-down at the stretch limit of 0.2 uA is missed at fast (0.39 uA), and the phase-noise stretch limit of -118 dBc/Hz is missed everywhere. Stretch rows gate nothing.

Not yet met or not yet built, and listed in signoff/pending: the phase-noise row, the model's agreement with the transistors (no model yet), the sequencer testbench, reset test and flow rows (not built yet), and the layout with every extracted re-run.

Phase noise is an estimate from .noise and a Leeson fit, because ngspice has no periodic noise analysis. The tank term uses the input-referred noise current of the running core at its balanced operating point, the loaded Q and parallel resistance of the tank from .ac with the tail off, and the transient amplitude. Every noise voltage on the varactor controls (the tune line and the worst segment gate) and the noise current into the tail node are added as FM through sensitivities measured by transients. The method and its bounds are described in doc/phase_noise.rst.

## Verification

The sign-off command `signoff` is a tool that this project needs. It is installed on the machine and is not part of the project. `signoff run signoff/jamtank.toml` runs every bench of the configuration at every corner, with fixed-seed mismatch where a row asks for samples, holds each figure to the specification's limits in signoff/jamtank.limits.toml, and plants the faults listed in the configuration. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending with its reason.

| Bench | Deck | Figures |
|---|---|---|
| transient | benches/transient.sp | lo_vpp, freq_ghz, tank_vpp, from power-up at tt |
| coverage | benches/coverage.sp, scripts/coverage.py | margin_mhz, f_low_ghz, f_high_ghz |
| band | benches/band.sp, scripts/kvco.py | kvco_min, kvco_max, tank_vpp_min, lo_vpp_min, stress_v, load_tail_margin_mv |
| startup | benches/startup.sp | margin |
| wakeup | benches/wakeup.sp, scripts/wakeup.py | ready_ns, amplitude_error_pct |
| phase_noise | benches/phase_noise.sp, scripts/leeson.py | pn_1mhz and each of its terms |
| supply | benches/supply.sp | idd_ma |
| powerdown | benches/powerdown.sp | ipd_ua |

Every transient carries a fixed-sequence trrandom noise current across the tank, so the oscillation starts from noise in the transient and wakeup benches. The steady-state benches also give a 0.2 pC kick at 0.2 ns. Frequency points settle for 12 ns and are measured over 20 periods.

The measurement scripts in scripts/ are product code with their own tests in tests/.

## Run time

The CPU time of each bench at tt was taken from single-bench runs of `signoff sim` with no mismatch samples, one ngspice thread a run. Simulated time runs at about 100 to 350 ns per CPU-minute for the schematic macro, most of it in the PSP models of the kit.

| Bench | Runs at one corner | CPU time at tt (s) |
|---|---|---|
| transient | 1, 120 ns | 25 |
| coverage | 1, 16 points of 23 ns | 86 |
| band | 8, 13 points of 23 ns each | 616 |
| startup | 1, two .ac sweeps | 1.5 |
| wakeup | 1, 700 ns with d_cosim | 311 |
| phase_noise | 2, 12 transients, 18 .noise and 6 .ac runs each | 155 |
| supply | 1, 23 ns | 7 |
| powerdown | 1, two 200 ns transients | 27 |
| coil | 1, .ac | 1.5 |

The whole `signoff run` of signoff/jamtank.toml, faults included, took 20 minutes of wall time (116 CPU-minutes) on 8 cores in a clean clone by .ci/run on 2026-12-23, and ended SIGNOFF OPEN with every failure in signoff/pending.

## Running

```
make            # builds the co-simulation model of the sequencer and runs the typical transient
make test       # measurement tests, then signoff run on every configuration in signoff/
```

make test is what CI runs (.ci/run). It needs ngspice 45, Icarus Verilog, Python 3 with numpy and pytest, the IHP SG13G2 kit under $PDK_ROOT, and signoff.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | Faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.rst | Design failures met so far, with cause and fix |
| doc/phase_noise.rst | How the phase-noise estimate is made, and what it leaves out |
| signoff/pending | Every row, part and fault of the specification that is not met or not built yet |
