# jamtank

jamtank is a 2.4 GHz LC VCO hard macro on IHP SG13G2 for the Bluetooth Low Energy radio of a wearable health-patch chip. A PMOS-only cross-coupled pair drives a tank whose coil centre tap sits at vss. The tank is tuned by band splitting: a 3-bit binary-weighted bank of cap_cmim capacitors switched by sg13_lv NMOS sets coarse steps of about 40 MHz, and a small sg13_lv PMOS varactor, coupled through series cap_cmim capacitors and biased through rppd from staggered taps, tunes within each band. The target is a KVCO of 25 to 125 MHz/V over 2.36 to 2.50 GHz at every corner, so that the synthesizer loop gain stays steady. A PMOS tail mirror with a ratio of 12, fed from a 275 uA bench reference, sets 3.3 mA in the core and has power-down. Its gate line and the varactor taps are low-passed by RC filters that are bypassed while the bias settles. A wake-up sequencer in SystemVerilog enables the bias with the filters bypassed, then the core, then makes the filters quiet, then asserts ready.

```
            vdd
             |
   iref --[ tail mirror, filtered gate line ]---- ibuf ---------+
  bias_en    |  core_en   settle    ivar --+                    |
             | tail                        |                    |
        [ core: PMOS pair ]                |                    |
          tankp       tankn                |                    |
     +-----+-----+-----+------+            |                    |
     |     |     |     |      |            |                    |
  [coil] [fixed] [bank]  [varactor, filtered taps]-- vtune   [buffer] -- lop, lon --> prescaler input
  ct=vss   MIM   b2 b1 b0                                   source followers         (bench load)

   en, clk_ref, rst_n --> [ sequencer ] --> bias_en, settle, core_en, ready
```

The oscillator group (core, tail, bank, varactor and fixed capacitor) is drawn in Magic from the kit's device generators by layout/jamtank_oscillator.tcl, around the coil pins: the core pair sits where the coil lands, and the fixed capacitors, the varactor segments and the bank branches follow along two 12 um tank lines of TopMetal2 over TopMetal1. Every row of the macro is simulated on its extracted netlist, with the tank's transistors in the kit's RF mode (rfmode=1) and the tank lines' series inductance and resistance, which no extraction holds, in the top level. The coil and the buffer are not drawn and stay schematic.

## Blocks

| Subcircuit | File | Contents |
|---|---|---|
| jamtank | spice/jamtank.sp | Top level: oscillator group, coil, buffer, wire loads of the coil and buffer feeds, and each tank line's series L and R from scripts/tank_wiring.py |
| jamtank_oscillator | spice/jamtank_oscillator.sp | Core, tail, bank, varactor and two fixed cap_cmim halves; the drawn group |
| jamtank_core | spice/jamtank_core.sp | Cross-coupled sg13_lv PMOS pair, 2 x 192/0.2 um in common-centroid halves with dummies, wells at the tail node |
| jamtank_tail | spice/jamtank_tail.sp | PMOS mirror from iref, ratio 12, 1200/1 um tail switched in its source, 0.3 MOhm and 20 pF gate-line filter with its settle bypass, 2 pF tail capacitor, bias legs for buffer and varactor taps |
| jamtank_bank | spice/jamtank_bank.sp | Seven LSB branches in three bits (1, 2, 4), off terminals held at about vdd/2 |
| jamtank_varactor | spice/jamtank_varactor.sp | Three PMOS varactor segments on taps at 0 V and about 0.33 and 0.66 V, each tap filtered by 1.5 MOhm and 6 pF with its settle bypass |
| jamtank_buffer | spice/jamtank_buffer.sp | AC-coupled NMOS source followers, 0.6 mA each |
| jamtank_coil | spice/jamtank_coil.sp | Lumped coil, 2 nH a side, Q of 10 at 2.4 GHz |
| jamtank_sequencer | rtl/jamtank_sequencer.sv | Wake-up sequencer |
| jamtank_model | rtl/jamtank_model.sv | Real-number model: frequency, KVCO, amplitude flag and wake-up time from parameters that the model bench extracts |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | 275 uA reference, sunk by the bench; opened in power-down |
| vtune | input | Tune voltage, 0.2 to 1.0 V; frequency falls as vtune rises |
| b2, b1, b0 | input | Band code; 000 is the highest band |
| bias_en | input | Bias legs, varactor taps and bank divider on |
| settle | input | High while the bias settles: shorts the filter resistors of the gate line and the taps |
| core_en | input | Core tail on |
| lop, lon | output | Buffered LO, AC-coupled into the prescaler |

The drawn group has its coil pins tankp and tankn on TopMetal2 at the bottom end of the tank lines, over the middle of the core pair, where the coil lands.

## Wake-up

| Step | Condition | Time from en (worst) |
|---|---|---|
| bias_en and settle rise | en synchronized by two flip-flops | 62.5 ns |
| core_en rises | 8 clock cycles after bias_en | 312.5 ns |
| settle falls | 2 clock cycles after core_en | 375 ns |
| ready rises | 4 clock cycles after core_en | 437.5 ns |

The reference clock is 32 MHz. A low en forces every output low at once, with no clock. Settle stays high for two cycles after core_en because the tail's channel draws charge from the gate line when its source switch closes, and the reference diode must absorb it before the filter resistor is opened. Two cap_cmim from the gate line to the core_en inverter's output return most of that charge at the same moment.

The sequencer's testbench (tb/jamtank_sequencer_tb.sv, Icarus) checks every output edge against its count from en, with runts on en from 0.2 to 100 ns at every phase of the count, en dropping mid-sequence, the clock stopped while en is low, wake-up again after power-down and rst_n pulses. It also runs the real-number model beside the sequencer at band 111 and 1.0 V, and fails when ready rises before the model's tank has reached its flag amplitude and settled, or when the model's count from en disagrees with the sequencer's. The reset test (tb/jamtank_sequencer_reset_tb.sv) counts unknown outputs after reset in nine power-up cases, with inputs at x or z and the clock stopped or running. flow/run takes the sequencer through the kit's stock OpenROAD flow and times the routed design with OpenSTA at the slow and fast corners, one at a time, with a 5% derate.

## Model

rtl/jamtank_model.sv computes f = 1 / (2 pi sqrt(L (C_fixed + C_core(A) + C_bank(b) + C_var(vtune, A)))), the KVCO, the amplitude with its flag at 400 mVpp, and the envelope after core_en, from a parameter file that the model bench writes at each corner on the extracted group. doc/model.rst describes it. The bench compares it with transistor transients at bands 000, 011 and 111 and vtune 0.2, 0.6 and 1.0 V.

## Results

Figures are from the CI run of .ci/run in a clean clone on 2026-12-24 (build/signoff/jamtank/report.json and spec/values.csv) at commit af45ec4, which added the model, the sequencer's testbench, reset test and flow, and the last planted faults. Its circuits and layout are those of commit 3624d64, and every figure that both runs gave is the same. Every row ran on the extracted oscillator group, with the buffer, coil and bench parts as schematic, so the sign-off's own report calls them "on the schematic". The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C, wcs), slow_cold (ss, 1.08 V, -20 C, wcs), fast (ff, 1.32 V, 85 C, bcs) and fast_cold (ff, 1.32 V, -20 C, bcs).

| Row | Limit | tt | slow | slow_cold | fast | fast_cold | Bench |
|---|---|---|---|---|---|---|---|
| Whole macro oscillates, LO swing (mVpp) | at least 250 | 1120 | | | | | transient |
| Coverage margin inside the bands (MHz) | at least 0 | 8.3 | 5.0 | 7.1 | 8.6 | 10.6 | coverage |
| KVCO, lowest (MHz/V) | at least 25 | 43.6 | 38.4 | 38.4 | 31.7 | 37.8 | band |
| KVCO, highest (MHz/V) | at most 125 | 80.4 | 74.1 | 84.1 | 77.7 | 86.4 | band |
| Tank amplitude, lowest (mVpp) | at least 400 | 1989 | 1828 | 1876 | 2046 | 2119 | band |
| LO swing, lowest (mVpp) | at least 250 | 1062 | 983 | 1019 | 1023 | 1044 | band |
| Start-up margin, band 111 at 1.0 V | at least 2 | 3.37 | 2.79 | 3.27 | 3.44 | 4.01 | startup |
| Wake-up, enable to ready (ns) | at most 500 | 420.0 | 420.1 | 420.1 | 419.9 | 419.9 | wakeup |
| Amplitude error from ready on (%) | at most 10 | 0.83 | 0.40 | 0.42 | 1.72 | 1.20 | wakeup |
| Tail current error at ready (%) | at most 5 (own row) | 0.83 | 0.34 | 0.37 | 1.78 | 1.26 | wakeup |
| Phase noise at 1 MHz, estimate (dBc/Hz) | at most -112 | -113.2 | -113.1 | -112.9 | -113.5 | -113.5 | phase_noise |
| Supply current (mA) | at most 9 | 5.01 | | | | | supply |
| Power-down current (uA) | at most 2 | 0.005 | 0.015 | 0.0002 | 0.277 | 0.007 | powerdown |
| Largest terminal-pair voltage of core and LSB switch (V) | at most 1.5 (own row) | 1.23 | 1.11 | 1.12 | 1.36 | 1.36 | band |
| Prescaler copy tail above its saturation voltage (mV) | at least 0 (own row) | 175 | 28 | 32 | 317 | 315 | band |
| Model frequency against transistors, worst of 9 points (%) | at most 0.5 | 0.14 | 0.20 | 0.32 | 0.26 | 0.19 | model |
| Overlap of adjacent bands, model (MHz) | at least 0 (own row) | 15.1 | 8.9 | 11.8 | 17.6 | 20.8 | model |
| Sequencer testbench failures | 0 | 0 | | | | | sequencer |
| Unknown outputs after reset | 0 | 0 | | | | | sequencer |
| Routing and rule violations of the sequencer | 0 | 0 | | | | | flow |
| Setup slack at slow and fast, 5% derate (ns) | at least 0 | 14.11 | | | | | flow |
| Hold slack at slow and fast, 5% derate (ns) | at least 0 | 0.115 | | | | | flow |

With eight fixed-seed mismatch samples the same run gave a worst start-up margin of 2.76 at slow and a worst supply current of 5.05 mA at tt. The coverage bench puts the bands at 2.280 to 2.552 GHz at tt, 2.229 to 2.512 GHz at slow and 2.331 to 2.590 GHz at fast_cold. The phase-noise row is met at every corner and band, worst at band 000. There the pair's own flicker noise (pn_fm_core, -114.6 dBc/Hz at slow_cold and 0.2 V) and the tank term (-119.7) make most of the sum. The stretch limit of -118 dBc/Hz is missed everywhere, and power-down at the stretch limit of 0.2 uA is missed at fast (0.28 uA). Stretch rows gate nothing. The lumped coil gives 4.11 nH, a Q of 10.0 at 2.4 GHz and a self-resonance at 14.6 GHz (coil bench).

The drawn group is 303.9 by 510.1 um (155,004 um2 by the LVS figure of the same CI run) with 3.6 pF of extracted wiring capacitance in all, and its own configuration signoff/jamtank_oscillator.toml ended SIGNOFF PASS: DRC, LVS, its start-up row at every corner (worst 2.76, extracted) and the planted layout fault. The 25 mV grid and the crossing corners are recorded in doc/band_fine.rst and doc/crossings.rst. At the crossings every block keeps working, but the coverage row is missed where the passives sit at one extreme and the transistors at the other, and that case is listed in signoff/pending.

The model rows and the logic rows hold a single figure for the whole run where the table leaves corners empty: the sequencer's benches and the flow have no corners, and the flow times its own slow and fast corners. The flow placed the sequencer in 35.3 by 35.3 um with 64 cells, 21 of them filler, and its worst hold slack is between the two synchronizer flops at fast.

Four faults are planted, each as a patch to a copy. The core pair with half its fingers is caught by the coverage row (-141.0 MHz at fast_cold) and missed by the start-up row, which stays a listed miss in signoff/pending. The bank's LSB capacitor at four times its area, patched in the schematic and the layout and extracted again, is caught by the model's band overlap (-102.8 MHz at slow). ready counted with the bias count is caught by the sequencer testbench (1152 failures). The substrate tie strip left out beside the bank switches is caught by the DRC of signoff/jamtank_oscillator.toml.

`signoff run --release` was run on both configurations at commit af45ec4. signoff/jamtank_oscillator.toml printed SIGNOFF PASS (DRC, LVS, extraction, its start-up row and its planted fault). signoff/jamtank.toml printed SIGNOFF FAIL with every spec row met (27 of 27) and 3 of 4 faults caught, because a release allows no open item and the start-up row's miss of the half-finger core still stands. That fault is caught by the coverage row from the same patch, and the start-up row cannot catch it (doc/design_notes.rst), so it stays listed rather than out of reach.

Still listed in signoff/pending: the coverage at the passive crossings (doc/crossings.rst), the start-up row's miss of the half-finger core, and the own script for LU.b and the wide-line spacing, which is not written because the sign-off's DRC runs those rules.

![The drawn oscillator group](doc/jamtank_oscillator_layout.png)

## Verification

The sign-off command `signoff` is a tool that this project needs. It is installed on the machine and is not part of the project. `signoff run signoff/jamtank.toml` runs every bench of the configuration at every corner, with fixed-seed mismatch where a row asks for samples, holds each figure to the specification's limits in signoff/jamtank.limits.toml, and plants the faults listed in the configuration. `signoff run signoff/jamtank_oscillator.toml` checks the drawn group's DRC and LVS and its own start-up row on the extracted netlist, and plants the layout fault. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending with its reason.

The macro's runs simulate build/extracted/jamtank_oscillator_merged.spice, which `make extract` writes from Magic's extraction of the drawn group (capacitance only) with the fingers of each transistor merged into one device by scripts/merge_fingers.py. The merge carries each device's rfmode from the schematic, keeps every parasitic capacitor and every junction area, and makes the runs about ten times faster. The group's own configuration simulates the same merged netlist, because the kit's models give a transistor of ng fingers less fringe capacitance than ng single fingers. Before the merge, make's extract recipe runs scripts/tank_wiring.py on the built layout and stops unless the top level's series L and R of each tank line are within 10% of the script's figures at band 111 and the lines are within their budgets. The oscillating transients print every 2 ps and take steps of up to 8 ps, because from ngspice's first step of a hundredth of an 8 ps print step the rf-mode bank switches did not converge (doc/design_notes.rst). Every configuration runs with chgtol=3e-13, which keeps the rf-mode transistors' non-quasi-static charge from setting the time step.

| Bench | Deck | Figures |
|---|---|---|
| transient | benches/transient.sp | lo_vpp, freq_ghz, tank_vpp, from power-up at tt |
| coverage | benches/coverage.sp, scripts/coverage.py | margin_mhz, f_low_ghz, f_high_ghz |
| band | benches/band.sp, scripts/kvco.py | kvco_min, kvco_max, tank_vpp_min, lo_vpp_min, stress_v, load_tail_margin_mv |
| startup | benches/startup.sp | margin |
| wakeup | benches/wakeup.sp, scripts/wakeup.py | ready_ns, amplitude_error_pct, tail_current_error_pct |
| phase_noise | benches/phase_noise.sp, scripts/tail_noise.py, scripts/leeson.py | pn_1mhz and each of its terms |
| supply | benches/supply.sp | idd_ma |
| powerdown | benches/powerdown.sp | ipd_ua |
| coil | benches/coil.sp | l_nh, q, srf_ghz |
| model | scripts/model_bench.py with benches/model_tank.sp, model_drive.sp, model_group.sp and band.sp | freq_error_pct, band_overlap_mhz, model_kvco_min, model_kvco_max, model_margin_mhz |
| sequencer | tb/sequencer_bench with tb/jamtank_sequencer_tb.sv and tb/jamtank_sequencer_reset_tb.sv | failures, reset_unknowns |
| flow | flow/run with flow/config.mk and flow/constraint.sdc | violations, setup_slack_ns, hold_slack_ns |
| startup (drawn group) | benches/oscillator_startup.sp | margin, with the group alone and the lumped coil |

Every transient carries a fixed-sequence trrandom noise current across the tank, so the oscillation starts from noise in the transient and wakeup benches. The steady-state benches also give a 0.2 pC kick at 0.2 ns. Frequency points measure 20 periods. The band bench walks 0.15 to 1.05 V in 50 mV steps in one transient, each step settling for 2 ns, with the tune line driven through about 80 Ohm beside the 10 kOhm source. The wakeup bench takes its final amplitude and tail current from a second run that starts at the operating point with settle low. The tail current is the sum of the coil's two inductor currents, which is the only DC path of the core.

Nets inside the drawn group carry their extracted names in the decks (xdut.xosc.xvar_gate0p, not xdut.xosc.xvar.gate0p), so the stress and noise probes work on the extracted netlist, which is what the sign-off simulates. The device stress row probes the core pair and the LSB branch, because only the LSB branch is unique enough to keep its net names after extraction. The six other branches are copies of it.

The measurement scripts in scripts/ are product code with their own tests in tests/.

## Run time

The times below are the wall time of each run in the CI run of 2026-12-24 at commit 3624d64, on the extracted group, with one ngspice thread a run and up to eight runs sharing the 8 cores. For the first 25 minutes `make crossings` ran beside it, so they are higher than on an idle machine. The model's time is from `make band-map` (five corners side by side), and the flow's from its own runs on this machine (85 s alone, 230 s beside other runs). Before the fingers were merged and KLU was used, one band point took about 75 s and a wakeup transient at slow did not finish within 30 minutes (doc/design_notes.rst).

| Bench | Runs at one corner | Wall time a run (s) |
|---|---|---|
| transient | 1, 360 ns from power-up | 259 |
| coverage | 1, 16 points of 23 ns | 307 |
| band | 8, one 240 ns transient of 19 points each | 254 |
| startup | 1, two .ac sweeps | 2 |
| wakeup | 1, 700 ns with d_cosim and a 40 ns steady-state run | 744 |
| phase_noise | 2, 15 transients, 15 .noise and 6 .ac runs each | 267 |
| supply | 1, 23 ns | 19 |
| powerdown | 1, two 200 ns transients | 65 |
| coil | 1, .ac | 0.5 |
| model | 1, 27 .ac, 72 drive transients of 6.5 ns, 3 band transients of 48 ns, Icarus | about 320 |
| sequencer | 1, two Icarus runs, no corners | under 1 |
| flow | 1, OpenROAD flow and two OpenSTA runs, no corners | 85 to 230 |

In the CI run at commit af45ec4 the spec check of signoff/jamtank.toml took 34 minutes, its faults 13 minutes, and the whole of .ci/run 53 minutes, against an aim of 30. Both configurations ended as they should, signoff/jamtank.toml with SIGNOFF OPEN and every failure in signoff/pending, signoff/jamtank_oscillator.toml with SIGNOFF PASS. The band and wakeup benches take two thirds of the CPU time.

## Running

```
make              # co-simulation model of the sequencer, the typical transient and the layout
make test         # measurement tests, then signoff run on every configuration in signoff/
make layout-png   # doc/jamtank_oscillator_layout.png from the built layout
make crossings    # startup, supply, powerdown, coverage and band at the crossing corners, not in CI
make band-fine    # the band bench on a 25 mV grid at band 000 and fast_cold, not in CI
make band-map     # the model's band map on a 10 mV grid at every corner, not in CI
make rc-check     # the group's start-up row on capacitance, with the wiring estimate and on a resistance extraction, not in CI (doc/rc_check_table.rst)
make model-params # the model's tt parameters for the sequencer testbench (tb/jamtank_model_tt.params)
python3 scripts/datasheet_plots.py build/signoff/jamtank doc/plots   # the datasheet's plots
```

make test is what CI runs (.ci/run). It needs ngspice 45, Icarus Verilog, Magic, OpenROAD and Yosys with the OpenROAD flow scripts under $FLOW_HOME, Python 3 with numpy, pytest and matplotlib, the klayout Python module ($PYTHON_EXE), the IHP SG13G2 kit under $PDK_ROOT, and signoff.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | The release's reference manual: pins, operating conditions, electrical table, wake-up, plots, integration notes |
| doc/model.rst | The real-number model, its parameters and how the model bench extracts them |
| doc/band_map_table.rst, records/band_map.csv | The model's band map on a 10 mV grid at every corner (make band-map, generated) |
| doc/plots/ | The datasheet's plots, generated by scripts/datasheet_plots.py |
| doc/design_review.rst | Faults found in the plan, their fixes and the runs that cover them |
| doc/design_notes.rst | Design failures met so far, with cause and fix |
| doc/phase_noise.rst | How the phase-noise estimate is made, and what it leaves out |
| doc/crossings.rst | The crossing corners and what the blocks gave there |
| doc/band_fine.rst | The 25 mV tune grid at the worst case of KVCO |
| doc/rc_check_table.rst | The group's start-up row three ways, for the wiring estimate (make rc-check, generated) |
| doc/jamtank_oscillator_layout.png | The drawn group, made by scripts/layout_png.py |
| signoff/pending | Every row, part and fault of the specification that is not met or not built yet |
