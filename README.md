# jamtank

jamtank is a 2.4 GHz LC VCO hard macro on IHP SG13G2 for the Bluetooth Low Energy radio of a wearable health-patch chip. A PMOS-only cross-coupled pair drives a tank whose coil centre tap sits at vss. The tank is tuned by band splitting: a 3-bit binary-weighted bank of cap_cmim capacitors switched by sg13_lv NMOS sets coarse steps of about 40 MHz, and a small sg13_lv PMOS varactor, coupled through series cap_cmim capacitors and biased through rppd from staggered taps, tunes within each band. The target is a KVCO of 25 to 125 MHz/V over 2.36 to 2.50 GHz at every corner, so that the synthesizer loop gain stays steady. A PMOS tail mirror with a ratio of 15.2, fed from a 275 uA bench reference, sets about 4.0 mA in the core at tt and has power-down. Its gate line and the varactor taps are low-passed by RC filters that are bypassed while the bias settles. A wake-up sequencer in SystemVerilog enables the bias with the filters bypassed, then the core, then makes the filters quiet, then asserts ready.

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
| jamtank_core | spice/jamtank_core.sp | Cross-coupled sg13_lv PMOS pair, 2 x 144/0.2 um in common-centroid halves of 12 fingers with dummies, wells at the tail node |
| jamtank_tail | spice/jamtank_tail.sp | PMOS mirror from iref, ratio 15.2, 1520/1 um tail switched in its source, 0.3 MOhm and 20 pF gate-line filter with its settle bypass, 2 pF tail capacitor, bias legs for buffer and varactor taps |
| jamtank_bank | spice/jamtank_bank.sp | Seven LSB branches in three bits (1, 2, 4), off terminals held at about vdd/2 through about 100 kOhm of rhigh |
| jamtank_varactor | spice/jamtank_varactor.sp | Three PMOS varactor segments of about 5 um fingers on taps at 0 V and about 0.33 and 0.66 V, each tap filtered by 1.5 MOhm and 6 pF with its settle bypass |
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

Figures are from the CI run of .ci/run in a clean clone on 2026-12-26 at commit 675004a (build/signoff/jamtank/report.json and spec/values.csv). Every row ran on the extracted oscillator group (below), with the tank's transistors in the kit's RF mode and the tank lines' series inductance and resistance from scripts/tank_wiring.py in the top level. The buffer, coil and bench parts are schematic, so the sign-off's own report calls the runs "on the schematic". The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C, wcs), slow_cold (ss, 1.08 V, -20 C, wcs), fast (ff, 1.32 V, 85 C, bcs) and fast_cold (ff, 1.32 V, -20 C, bcs).

| Row | Limit | tt | slow | slow_cold | fast | fast_cold | Bench |
|---|---|---|---|---|---|---|---|
| Whole macro oscillates, LO swing (mVpp) | at least 250 | 728 | | | | | transient |
| Coverage margin inside the bands, tune pin held (MHz) | at least 0 | 11.5 | 7.6 | 9.4 | 13.0 | 15.3 | coverage |
| KVCO, lowest (MHz/V) | at least 25 | 48.7 | 47.8 | 46.8 | 37.6 | 43.1 | band |
| KVCO, highest (MHz/V) | at most 125 | 103.6 | 96.1 | 103.3 | 106.1 | 111.5 | band |
| Tank amplitude, lowest (mVpp) | at least 400 | 2078 | 1903 | 1973 | 2121 | 2214 | band |
| LO swing, lowest (mVpp) | at least 250 | 673 | 638 | 676 | 621 | 651 | band |
| Start-up margin, band 111 at 1.0 V | at least 2 | 2.83 | 2.38 | 2.79 | 2.91 | 3.36 | startup |
| Wake-up, enable to ready (ns) | at most 500 | 420.0 | 420.1 | 420.1 | 419.9 | 419.9 | wakeup |
| Amplitude error from ready on (%) | at most 10 | 0.66 | 0.03 | 0.08 | 1.61 | 1.09 | wakeup |
| Tail current error at ready (%) | at most 5 (own row) | 0.72 | 0.06 | 0.03 | 1.80 | 1.26 | wakeup |
| Phase noise at 1 MHz, estimate (dBc/Hz) | at most -112 | -114.9 | -114.8 | -115.5 | -114.1 | -114.9 | phase_noise |
| Supply current (mA) | at most 9 | 5.99 | | | | | supply |
| Power-down current (uA) | at most 2 | 0.0058 | 0.017 | 0.0003 | 0.306 | 0.0080 | powerdown |
| Largest terminal-pair voltage of core, LSB switch, varactor gates and follower gates (V) | at most 1.5 (own row) | 1.45 | 1.44 | 1.44 | 1.45 | 1.46 | band |
| Prescaler copy tail above its saturation voltage (mV) | at least 0 (own row) | 182 | 40 | 47 | 318 | 321 | band |
| Tail current against 15.2 times the reference, balanced point (%) | within 5 (own row) | -1.5 | -2.5 | -2.9 | -1.4 | -1.0 | startup |
| Smallest band step over the mean step, small-signal | at least 0.5 (own row) | 0.86 | 0.85 | 0.85 | 0.86 | 0.87 | startup |
| Lowest band's small-signal resonance (GHz) | at most 2.36 (own row) | 2.255 | 2.204 | 2.198 | 2.314 | 2.305 | startup |
| Model frequency against transistors, worst of 9 points (%) | at most 0.5 | 0.12 | 0.17 | 0.17 | 0.31 | 0.26 | model |
| Overlap of adjacent bands, model (MHz) | at least 0 (own row) | 22.5 | 15.2 | 17.9 | 26.8 | 29.8 | model |
| Sequencer testbench failures | 0 | 0 | | | | | sequencer |
| Unknown outputs after reset | 0 | 0 | | | | | sequencer |
| Routing and rule violations of the sequencer | 0 | 0 | | | | | flow |
| Setup slack at slow and fast, 5% derate (ns) | at least 0 | 14.11 | | | | | flow |
| Hold slack at slow and fast, 5% derate (ns) | at least 0 | 0.115 | | | | | flow |

signoff/jamtank.toml ended SIGNOFF PASS: all 30 items met on the extracted group, and the four planted fault cases that CI runs caught. signoff/pending still lists what is not built or not met in the project's own aims (Open items, below). The phase noise meets -112 dBc/Hz at every corner and both bands, worst at fast band 000 and 0.6 V (-114.15 dBc/Hz), where the tank term is -117.3 and the tune source's term -119.1 at a local KVCO of 116.6 MHz/V. The tail runs at 15.2 times the 275 uA reference (4.05 mA at tt, 4.25 mA at fast), the pair has 12 fingers a half, the varactor's fingers are about 5 um wide, and the bank's bias resistors are rhigh; the attempts that led there are in doc/design_notes.rst (Phase noise from a budget), and doc/phase_noise_budget.rst splits each corner's worst point. The largest terminal-pair voltage is varactor segment 0's gate against vtune at 1.05 V in band 000 (1.46 V at fast_cold). The stretch limits of -118 dBc/Hz and of 0.2 uA in power-down are missed (-114.15 dBc/Hz, and 0.31 uA at fast). Stretch rows gate nothing.

With eight fixed-seed mismatch samples the same run gave a worst start-up margin of 2.35 at slow and a worst supply current of 6.08 mA at tt. The coverage bench holds the tune pin with 20 pF behind the 10 kOhm source, as the loop filter's last capacitor does in use, and puts the bands at 2.260 to 2.594 GHz at tt, 2.208 to 2.555 GHz at slow and 2.315 to 2.632 GHz at fast_cold. Adjacent bands overlap by at least 11.5 MHz there (bands 110 and 111 at slow, from the same runs' band edges). The coverage margin at slow, 7.6 MHz, misses this revision's aim of 10 MHz (the limit is 0), and signoff/pending lists that aim with its reason. Coverage also holds at the passive crossings over 1.08 to 1.32 V and -20 to 85 C, and at the band plan's two ends with mismatch there (make crossings, below). The lumped coil gives 4.11 nH, a Q of 10.0 at 2.4 GHz and a self-resonance at 14.5 GHz (coil bench).

The model rows and the logic rows hold a single figure for the whole run where the table leaves corners empty: the sequencer's benches and the flow have no corners, and the flow times its own slow and fast corners. The flow placed the sequencer in 35.3 by 35.3 um with 64 cells, 21 of them filler, and its worst hold slack is between the two synchronizer flops at fast.

### The drawn group

The drawn group is 496.4 by 198.9 um (98,758 um2 by the LVS figure of the same CI run), with 2.8 pF of extracted wiring capacitance in all, where the first drawing was 303.9 by 510.1 um with 3.6 pF (CI run at commit af45ec4). It grew from 450.0 by 191.1 um with the longer tail row of the previous revision, and by 2.4 um in height with the larger bank branches of this one. The core pair sits at the coil pins, and the fixed capacitors, the varactor segments and the bank branches follow along the two tank lines, each n half mirrored from its p half. Its own configuration, signoff/jamtank_oscillator.toml, ended SIGNOFF PASS: DRC, LVS, its start-up row at every corner (worst 2.43 at slow, extracted, fingers merged, the group alone with the lumped coil) and its planted tie-strip fault. In the same run make wide-spacing counted no gap beside a wide line below the kit's spaces of M1.e, M1.f, Mn.e, Mn.f and TM2.bR on the built group.

The tank lines, by scripts/tank_wiring.py on the built layout of the same CI run (make extract), against the budgets of the revised plan:

| Figure, per side | Budget | tankp | tankn |
|---|---|---|---|
| Length from the coil pin to the farthest element (um) | at most about 150 | 141.2 | 141.2 |
| Resistance over that length, at 2.4 GHz (ohm) | at most 0.3 | 0.145 | 0.147 |
| Loop inductance over that length (nH) | at most 0.15 | 0.083 | 0.084 |
| Via path to the core's gates (ohm) | at most 3 | 0.49 | 0.56 |
| Equivalent series inductance, band 000 / 111 (pH) | | 1.70 / 4.64 | 1.92 / 4.92 |
| Equivalent series resistance, band 000 / 111 (ohm) | | 0.066 / 0.053 | 0.082 / 0.063 |

The top level (spice/jamtank.sp) carries the band 111 equivalents between the coil and the group, and make's extract recipe held them to the script's within 10% in the same run. By the design review's figures (review R20 to R24), the first drawing's lines were 428 um of 4 um TopMetal1 with 1.9 ohm and 0.24 nH a side, and its single-cut via stacks put about 40 ohm in each side's gate path.

Each varactor gate node's extracted capacitance to every other net, p side against n side, by scripts/net_capacitance.py on the capacitance extraction (build/extracted/jamtank_oscillator.spice) of each drawing:

| Varactor gate node | First drawing, p / n (fF) | Second drawing, p / n (fF) |
|---|---|---|
| gate0, biased from vss | 39.08 / 46.73 | 32.95 / 32.96 |
| gate1, middle tap | 23.73 / 26.90 | 15.21 / 15.16 |
| gate2, top tap | 32.57 / 35.89 | 26.92 / 26.85 |

The first drawing is the layout script of commit af45ec4, extracted again on 2026-12-25 with that commit's make extract; the second is the extraction of the CI run at commit e9ea81f. On the first drawing the n nodes held 3.2 to 7.7 fF more than the p nodes; on the second the two sides differ by at most 0.07 fF.

`make rc-check` (doc/rc_check_table.rst, run of 2026-12-26 on the circuits of commit 52c7206) gives a start-up margin of 2.53 at slow on the sign-off's resistance extraction, 2.53 on the capacitance extraction and 2.49 with the wiring estimate's resistance added, all on single fingers. The tank loss that the estimate adds (0.033 to 0.037 mS) and the loss that the extraction adds (0.015 to 0.073 mS) differ by -55 to +124%, against the 25% that the plan asks, but both are small beside the group's loss of 2.09 to 2.33 mS, and they differ by at most 1.9% of it. The wiring script is not mended in this revision: the extraction also holds the bank switches' drain and source wiring, which the script does not model, its resistance is the kit's sheet resistance at DC where the script's is at 2.4 GHz, and the difference of two runs moves with the two extractions' capacitance. signoff/pending lists it (rc-check).

`make crossings` (doc/crossings.rst, run of 2026-12-26 on the circuits of commit 52c7206, extracted) meets every row it runs at the four crossing corners, and records/crossings.toml holds the coverage row at both passive crossings over 1.08 to 1.32 V and -20 to 85 C and the band plan's two ends with eight fixed-seed mismatch samples. With the tune pin held, the coverage margin is 13.6 MHz at fast and 1.08 V, 8.8 at slow_cold and 1.32 V, and at least 7.1 at the passive crossings (slow transistors, fast passives, 1.08 V, -20 C). Band 111 at 1.0 V there stays at or below 2.3557 GHz over the eight samples, and band 000 at 0.2 V with fast transistors, slow passives, 1.32 V and 85 C at or above 2.5047 GHz. KVCO stays within 37.7 to 112.2 MHz/V at the crossings, and the largest terminal-pair voltage is 1.47 V.

`make pn-budget` (doc/phase_noise_budget.rst, run of 2026-12-26 on the circuits of commit 52c7206, extracted) splits the tank's loss by block and its noise by source at each corner's worst phase-noise point. At fast, band 000 and 0.6 V, the tank loses 1.978 mS at the carrier with the tail off, 67.9% of it in the coil and 23.6% in the varactor segments, and the pair makes 88% of the noise power across the tank.

### Planted faults

Four patches are planted, each on a copy. CI runs five cases, and all were caught in the CI run of commit 675004a. The core pair with half its fingers moves every band up, and is caught by the lowest band's small-signal resonance (2.328 to 2.469 GHz at the five corners, over 2.36 at three of them) and by the start-up row with mismatch (1.853 to 1.875 at slow in the eight samples). The bank's LSB capacitor at four times its area, patched in the schematic and the layout and extracted again, is caught by the band step row (-2.08 to -2.01 against at least 0.5), because code 001 lands below code 010. ready counted from bias_en rather than from core_en is caught by the sequencer testbench (1152 failures). The substrate tie strip left out beside the bank switches is caught by the DRC of signoff/jamtank_oscillator.toml.

Two more cases run only with `signoff run --release`, because the sign-off gives a fault case one core and each would run a long bench at five corners in turn: the half-finger core against the coverage row (-163.4 MHz at fast_cold in the CI run of commit 9c2d046, where that case took 16.3 of the run's 44.5 minutes) and the LSB fault against the model's band overlap (-126.8 MHz at slow in the CI run of commit e9ea81f). signoff/pending lists both (fault-cases-at-release).

### Open items

`signoff run --release` was not run in this revision. A release allows no open item. Still listed in signoff/pending, each with its reason:

- rc-check, the 25% agreement of the wiring estimate with the resistance extraction (above);
- coverage-margin-aim, 7.6 MHz at slow against an aim of 10;
- tank-wiring, extraction-rfmode and wide-line-spacing, which start with 'tool:': the sign-off's extraction holds no inductance and the macro's runs no wiring resistance, so the script's figures stand in; the sign-off's extracted netlist gives the bank's six bias switches an rfmode that the schematic has not; and the kit's deck that the sign-off's DRC runs does not report a gap between two wide lines, so scripts/wide_spacing.py measures the wide-line spacing (Verification, below);
- jamtank_macro, the whole macro drawn with its LEF, which the next revision draws;
- fault-cases-at-release, the two planted cases above that CI does not run;
- layout-script-length, the layout script's 960 lines against the few hundred asked (below);
- layout-rule-script, the own script's LU.b part, which is not written because the sign-off's DRC runs the kit's LU.b.

layout/jamtank_oscillator.tcl is a hand floorplan with explicit placements, wires and via arrays, and no router or second table of sizes, but at 960 lines it is not the short script of a few hundred lines that the plan asks for.

![The drawn oscillator group](doc/jamtank_oscillator_layout.png)

## Verification

The sign-off command `signoff` is a tool that this project needs. It is installed on the machine and is not part of the project. `signoff run signoff/jamtank.toml` runs every bench of the configuration at every corner, with fixed-seed mismatch where a row asks for samples, holds each figure to the specification's limits in signoff/jamtank.limits.toml, and plants the faults listed in the configuration. `signoff run signoff/jamtank_oscillator.toml` checks the drawn group's DRC and LVS and its own start-up row on the extracted netlist, and plants the layout fault. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in signoff/pending with its reason.

The macro's runs simulate build/extracted/jamtank_oscillator_merged.spice, which `make extract` writes from Magic's extraction of the drawn group (capacitance only) with the fingers of each transistor merged into one device by scripts/merge_fingers.py. The merge carries each device's rfmode from the schematic, keeps every parasitic capacitor and every junction area, and makes the runs about ten times faster. The group's own configuration simulates the same merged netlist, because the kit's models give a transistor of ng fingers less fringe capacitance than ng single fingers. Before the merge, make's extract recipe runs scripts/tank_wiring.py on the built layout and stops unless the top level's series L and R of each tank line are within 10% of the script's figures at band 111 and the lines are within their budgets. The oscillating transients print every 2 ps and take steps of up to 8 ps, because from ngspice's first step of a hundredth of an 8 ps print step the rf-mode bank switches did not converge (doc/design_notes.rst). Every configuration runs with chgtol=3e-13, which keeps the rf-mode transistors' non-quasi-static charge from setting the time step.

| Bench | Deck | Figures |
|---|---|---|
| transient | benches/transient.sp | lo_vpp, freq_ghz, tank_vpp, from power-up at tt |
| coverage | benches/coverage.sp, scripts/coverage.py | margin_mhz, f_low_ghz, f_high_ghz |
| lowest_edge, highest_edge | benches/band_edge.sp, in records/crossings.toml (make crossings) | edge_ghz, one band code at one tune voltage with the pin held |
| band | benches/band.sp, scripts/kvco.py | kvco_min, kvco_max, tank_vpp_min, lo_vpp_min, stress_v (and its worst by group), load_tail_margin_mv |
| startup | benches/startup.sp | margin, fres_ghz, band_step_ratio, tail_current_error_pct, tap_hi_v, tap_mid_v, buffer_ma |
| wakeup | benches/wakeup.sp, scripts/wakeup.py | ready_ns, amplitude_error_pct, tail_current_error_pct |
| phase_noise | benches/phase_noise.sp, scripts/tail_noise.py, scripts/leeson.py | pn_1mhz and each of its terms |
| supply | benches/supply.sp | idd_ma |
| powerdown | benches/powerdown.sp | ipd_ua |
| coil | benches/coil.sp | l_nh, q, srf_ghz |
| model | scripts/model_bench.py with benches/model_tank.sp, model_drive.sp, model_group.sp and band.sp | freq_error_pct, band_overlap_mhz, model_kvco_min, model_kvco_max, model_margin_mhz |
| sequencer | tb/sequencer_bench with tb/jamtank_sequencer_tb.sv and tb/jamtank_sequencer_reset_tb.sv | failures, reset_unknowns |
| flow | flow/run with flow/config.mk and flow/constraint.sdc | violations, setup_slack_ns, hold_slack_ns |
| startup (drawn group) | benches/oscillator_startup.sp | margin, with the group alone and the lumped coil |

Every transient but the power-down bench's carries a fixed-sequence trrandom noise current across the tank, so the oscillation starts from noise in the transient and wakeup benches. The power-down bench needs no oscillation and sets that source to zero, because its 50 ps breakpoints stopped the passive tank at slow_cold. The steady-state benches also give a 0.2 pC kick at 0.2 ns. The band bench walks 0.15 to 1.05 V in 50 mV steps in one transient, with the tune line driven through about 80 Ohm beside the 10 kOhm source, and each step settles for 3.5 ns and measures 8 periods, which resolves a frequency to 0.05 MHz. The coverage bench holds the tune pin with 20 pF of cap_cmim behind the 10 kOhm source, because a bare line lets the pin follow the varactors' common current at 2f and raises the band edges. The coverage, phase_noise and supply benches measure 10 periods from 10 ns of a 16, 15 and 15 ns transient, and the wakeup bench records 550 ns from en (doc/design_notes.rst, Measurement windows and CI time). The start-up bench also takes the small-signal resonance of every band at 0.6 V, and two own rows hold the smallest step between adjacent band codes to at least half the mean step and the lowest band's resonance at 1.0 V below 2.36 GHz. The wakeup bench takes its final amplitude and tail current from a second run that starts at the operating point with settle low. The tail current is the sum of the coil's two inductor currents, which is the only DC path of the core.

Nets inside the drawn group carry their extracted names in the decks (xdut.xosc.xvar_gate0p, not xdut.xosc.xvar.gate0p), so the stress and noise probes work on the extracted netlist, which is what the sign-off simulates. The device stress row probes the core pair, the LSB branch, the six varactor gate nodes against vtune and the buffer followers' gates against vdd, vss and their sources. Only the LSB branch is unique enough to keep its net names after extraction, and the six other branches are copies of it. The start-up bench also prints the varactor tap voltages, the buffer's current and the tail's current at the balanced point, where the tail node is highest, and an own row holds the tail's current within 5% of 15.2 times the reference, which a tail out of saturation would miss.

The kit's deck, which the sign-off's DRC runs, takes the spaces beside wide lines (M1.e, M1.f, Mn.e, Mn.f and TM2.bR) as a shielded separation of a layer from its own wide part, and does not report a gap between two lines that are both wide. `make wide-spacing` measures the same rules unshielded on the built group with scripts/wide_spacing.py, and make test runs it before the sign-off. It prints the count for each rule and fails on any.

The measurement scripts in scripts/ are product code with their own tests in tests/.

## Run time

The times below are the wall time of each run in the CI run of 2026-12-26 at commit 675004a, on an idle machine, read from the file times of each run folder under build/signoff/jamtank/spec, on the extracted group with the tank's transistors in the kit's RF mode. Each run has one ngspice thread, and up to eight runs shared the 8 cores. The range is over the corners.

| Bench | Runs at one corner | Wall time a run (s) |
|---|---|---|
| transient | 1, 360 ns from power-up, tt only | 180 |
| coverage | 1, 16 points of 16 ns | 268 to 323 |
| band | 8, one 162 ns transient of 19 points each | 138 to 228 |
| startup | 1, ten .ac sweeps and two operating points, and 8 mismatch samples at slow | 2 to 4 |
| wakeup | 1, 600 ns with d_cosim and a 25 ns steady-state run | 503 to 682 |
| phase_noise | 2, 15 transients of 15 ns, 15 .noise and 6 .ac runs each | 196 to 341 |
| supply | 1 at tt, and 8 mismatch samples | 16 to 22 |
| powerdown | 1, two 200 ns transients | 8 |
| coil | 1, .ac, tt only | under 1 |
| model | 1, 27 .ac, 72 drive transients of 6.5 ns, 3 band transients of 34 ns, Icarus | 293 to 385 |
| sequencer | 1, two Icarus runs, no corners | under 1 |
| flow | 1, OpenROAD flow and two OpenSTA runs, no corners | 60 |

The whole of .ci/run took 40.2 minutes (18:51 to 19:31 UTC), within the 45 minutes that the revision allows. The tests, the wide-line spacing and the build took about a minute, the spec check of signoff/jamtank.toml 2266 s, its four planted fault cases that CI runs 41 s, and signoff/jamtank_oscillator.toml about 33 s. The spec check's runs add up to about 16,700 s. The CI run of commit 01314d0 took 34.4 minutes, with 1929 s in the spec check and about 14,500 s in its runs. This revision moves the edges of 14 Metal3 gate straps by 0.025 um and adds the wide-line spacing measurement, which takes under a second. The longest runs of the coverage, band, wakeup, phase_noise and model benches took 8 to 28% longer than in that run, and the transient 2% less. That run was not repeated on this machine, so how much of the difference comes from the machine's speed was not measured.

## Running

```
make              # co-simulation model of the sequencer, the typical transient and the layout
make test         # measurement tests, the built group's wide-line spacing, then signoff run on every configuration in signoff/
make layout-png   # doc/jamtank_oscillator_layout.png from the built layout
make crossings    # startup, supply, powerdown, coverage and band at the crossing corners, and the band plan's ends with mismatch, not in CI
make band-fine    # the band bench on a 25 mV grid at band 000 and fast_cold, not in CI
make band-map     # the model's band map on a 10 mV grid at every corner, not in CI
make rc-check     # the group's start-up row on capacitance, with the wiring estimate and on a resistance extraction, not in CI (doc/rc_check_table.rst)
make pn-budget    # the tank's loss by block and its noise by source at each corner's worst phase-noise point, not in CI (doc/phase_noise_budget.rst)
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
| doc/phase_noise.rst | How the phase-noise estimate is made, how its noise factor is taken, and what it leaves out |
| doc/phase_noise_budget.rst | The tank's loss by block and its noise by source at each corner's worst point (make pn-budget, generated) |
| doc/crossings.rst | The crossing corners and what the blocks gave there |
| doc/band_fine.rst | The 25 mV tune grid at the worst case of KVCO |
| doc/rc_check_table.rst | The group's start-up row three ways, for the wiring estimate (make rc-check, generated) |
| doc/jamtank_oscillator_layout.png | The drawn group, made by scripts/layout_png.py |
| signoff/pending | Every row, part and fault of the specification that is not met or not built yet |
