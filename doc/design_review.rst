Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand, with no simulation. Each finding below was checked against the plan and the kit's model files before the plan was changed. A second reading of the plan gave the cases C1 to C3. The first cut on transistors was then read as netlists, benches and waveforms, and the change that answers its phase noise was given to one more reviewer, which gave R11 to R19. A review of the drawn group and of the revised plan gave R20 to R31, and a review of the second drawing gave R32 to R37. R38 was met at a passive crossing once the tune pin was held, R39 in the datasheet, and R40 at the cold passive crossing with mismatch. All are entered with what was done with them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Varactor with its gate on vtune and its well on the coupled node. At slow_cold the well cannot rise above about 0.93 V, so from 0.6 to 1.0 V the varactor sits in depletion with a flat or reversed slope, and the tuning is squeezed into 0.35 V.
     - high
     - Gate on the coupled node behind the series cap_cmim, biased from staggered taps of 0 to 0.5 V. Source, drain and well are on vtune. Frequency falls as vtune rises, and KVCO is the slope magnitude in that direction, so a reversal counts negative.
     - band bench, kvco_min and kvco_max at five corners
   * - R2
     - Band 000 at fast, KVCO near 120 MHz/V. A bias generator with about 10 kOhm of output impedance and its mirror noise puts about 49 nV/rtHz on the varactor, which alone gives -107.7 dBc/Hz at 1 MHz.
     - high
     - Every noise voltage on the varactor's gate-to-well voltage is added as FM through the local KVCO. Gate-bias rppd of a few kOhm, the lowest tap on vss, the other taps bypassed to vss.
     - phase_noise bench, which prints each FM term
   * - R3
     - The model had no core capacitance. The pair adds 0.7 to 0.9 pF a side and moves with amplitude, which gives 16 to 38% frequency error, and 1.4% even at the DC point.
     - high
     - The model adds the large-signal core capacitance at the tank amplitude, extracted with the core driven by a differential sine.
     - model bench, model_agreement (not built yet, listed in signoff/pending)
   * - R4
     - A DC-coupled NMOS prescaler pair behind the followers at slow_cold leaves its tail at 0.01 to 0.07 V, in triode, while the LO rows still pass.
     - high
     - The prescaler input copy is AC-coupled and biases its gates near vdd - 0.3 V through rppd.
     - band bench, lo_vpp_min and the row prescaler_tail_saturation at five corners
   * - R5
     - Off bank terminals held at vdd reach 1.62 to 1.73 V against a gate at 0 V at fast_cold, above the 1.5 V rating of the thin oxide.
     - high
     - Off terminals are held at about vdd/2 from an rppd divider that bias_en cuts in power-down.
     - band bench, stress_v, row device_stress of at most 1.5 V
   * - R6
     - A band-switched varactor segment leaves spans of 43 to 51 MHz against steps of 47 to 53 MHz at slow, and has a dead zone at slow_cold.
     - high
     - No segment is switched with the band code. The whole varactor tunes in every band.
     - coverage bench (coverage_margin) and band bench (kvco_max)
   * - R7
     - Band 111 at 0.2 V at fast. An 80 fF LSB ends the typical range at 2.262 GHz, which moves to 2.355 GHz at bcs.
     - medium
     - Typical range of about 2.22 to 2.60 GHz, LSB near 85 fF, asymmetric corner shift in the frequency plan.
     - coverage bench, margin_mhz, f_low_ghz and f_high_ghz at five corners
   * - R8
     - A kick that lands before the tail has gain dies out, or core_en never reaches the tail, and the wake-up figures still read 437.5 ns and near 0%.
     - medium
     - Every transient carries a fixed-sequence trrandom noise current of kT/C size. The wake-up measure counts only an oscillation that reaches 400 mVpp after core_en, and prints 100% otherwise.
     - wakeup bench, and tests/test_wakeup.py with a signal that never starts
   * - R9
     - A runt on en clears the outputs but not the counter, so ready returns at the next edge while the tank restarts.
     - medium
     - A low en is the asynchronous clear of every flip-flop, counter included, and the outputs come straight from flip-flops.
     - sequencer bench with runts of several widths and phases; the d_cosim check deck tb/jamtank_wake_logic_check.sp shows one 3 ns runt
   * - R10
     - About 35 us of simulated time over five corners may take 15 to 45 minutes on 8 cores.
     - medium
     - CPU time of each bench is measured and recorded in the README. The measurement windows follow R35.
     - README, bench CPU times and CI wall time
   * - C1
     - Tail-current noise, multiplied by the mirror ratio of 60, reaches the frequency through the amplitude-dependent capacitance and was not in the phase-noise sum.
     - high
     - The phase_noise bench measures df/dI_tail with a 150 uA probe step into the tail node and adds the tail current noise through it. The term dominated the first cut, because the varactor taps were fed from the same mirror. The tail term is now printed in three parts (device, reference, filter), and the pair's own noise has a term of its own.
     - phase_noise bench, terms pn_fm_tail_device, pn_fm_tail_reference, pn_fm_tail_filter and pn_fm_core
   * - C2
     - Nine tune points give slopes centred on 0.25 to 0.95 V and never the slope at 0.2 or 1.0 V, where KVCO is lowest.
     - medium
     - The band bench samples 0.15 to 1.05 V in 50 mV steps and takes central-difference slopes exactly at 0.2 and 1.0 V as well as the slopes between points.
     - band bench, kvco_min and kvco_max, and tests/test_kvco.py
   * - C3
     - LU.b and the wide-line spacing rules are measured only by the stock DRC, which might not apply them.
     - medium
     - Taken for the wide-line rules. The kit's deck, which the sign-off's DRC runs, does not report a gap between two lines that are both wide, so scripts/wide_spacing.py measures M1.e, M1.f, Mn.e, Mn.f and TM2.bR on the built group as well. LU.b stays with the sign-off's DRC, where the planted tie fault shows that it is applied.
     - make wide-spacing in CI and tests/test_wide_spacing.py, drc of signoff/jamtank_oscillator.toml and its fault no_bank_tie_strip
   * - R11
     - Band 000 at fast_cold in the first cut: the tail and gate-bias terms, both the 50 uA reference times the mirror ratio of 60, give -94.7 dBc/Hz against -112.
     - high
     - RC filters on the mirror's gate line and on the taps, bypassed while settle is high, a 275 uA reference with a ratio of 12 (3.3 mA in the tail), and a 2 pF tail capacitor. The attempts are recorded in doc/design_notes.rst.
     - phase_noise bench at five corners and both bands, every term printed
   * - R12
     - A 25 mV grid at band 000 and fast_cold finds a KVCO peak of 123.0 MHz/V that the 13-point grid reads as 119.8.
     - medium
     - The band bench samples 50 mV steps with the points outside both ends kept. A 25 mV grid at the worst case is a make target (band-fine).
     - band bench, kvco_max, and the record of make band-fine
   * - R13
     - Coverage margin, KVCO peak, device stress and the prescaler copy's tail all have thin margins on the schematic, and drawn wiring moves the bands down.
     - medium
     - The bands are re-centred with the fixed cap_cmim on the extracted netlist, and every row of signoff/jamtank.toml runs on the extracted group.
     - every row of signoff/jamtank.toml on the extracted group
   * - R14
     - The drawn group shared its file with the top level, so LVS would read two subcircuits.
     - low
     - spice/jamtank_oscillator.sp holds the group alone, without estimated wire loads.
     - lvs of signoff/jamtank_oscillator.toml
   * - R15
     - Opening the filter bypass at core_en leaves the tail's own channel charge on the filter, and the tail current 11 to 24% high at ready.
     - high
     - The sequencer's settle output opens the bypass two clock cycles after core_en, so the reference diode absorbs the charge first.
     - wakeup bench, tail_current_error_pct with its own row of at most 5%
   * - R16
     - A final amplitude taken from the end of the 700 ns record cannot see an error that decays over microseconds, so 14% at ready reads 0.35%.
     - high
     - The final amplitude and tail current come from a separate steady-state run in the wakeup bench that starts at the operating point with the filters settled and settle low.
     - wakeup bench, and tests/test_wakeup.py with an envelope that steps by 14% and decays over 8 us
   * - R17
     - A filter resistor of 530 kOhm on 15 pF leaves 27 pA/rtHz in the tail, and a second-order filter 95 pA/rtHz.
     - high
     - First-order filters only. The gate-line rhigh is 0.3 MOhm, because the tail gate's leakage sets its offset, with 20 pF of cap_cmim beside the tail's own 9 pF (a corner near 18 kHz).
     - phase_noise bench, pn_fm_tail_filter
   * - R18
     - The specification asks for an own script that measures LU.b and the wide-line spacing.
     - high
     - Taken for the wide-line spacing, which scripts/wide_spacing.py measures because the kit's deck misses a gap between two wide lines (C3). The LU.b part is not written, because the sign-off's DRC runs the kit's LU.b, and signoff/pending says so.
     - make wide-spacing in CI, drc of signoff/jamtank_oscillator.toml and its fault no_bank_tie_strip
   * - R19
     - The first cut's 600/0.3 um tail gives 60 pA/rtHz at 1 MHz, mostly flicker, which fills the tail budget alone.
     - high
     - The tail is 1200/1 um, split in four for the layout, with its flicker noise at 1 MHz below its thermal noise.
     - phase_noise bench, pn_fm_tail_device
   * - R20
     - The first drawing ran tankp and tankn as 4 um TopMetal1 lines, 428 um from the coil pins at the bottom edge to the core at the top, with the varactor and the core (about 0.85 of the tank capacitance) at the far end: 1.9 ohm and 0.24 nH a side, which no run held. With a low estimate of it in the top level the coverage margin at slow fell from 5.0 to -16.5 MHz.
     - high
     - The group is redrawn around the coil pins with the core at the pins and TopMetal2 over TopMetal1 lines. scripts/tank_wiring.py computes each side's equivalent series L and R from the built layout, the top level carries them between the coil and the group, and the bands are re-centred with them in place.
     - the wiring figures and their check in make's extract recipe (tests/test_tank_wiring.py), every row of signoff/jamtank.toml, and the rc-check record, whose 25% agreement with the resistance extraction is not met and stands in signoff/pending
   * - R21
     - Each core gate hung on single-cut via stacks, about 40 ohm a side against a tank loss near 4 mS. The group's start-up margin at slow was 1.79 on a resistance extraction against 2.71 with capacitance only.
     - high
     - Via arrays on every RF joint, the gate strap contacted at both ends of the fingers, the cross-coupling wired at the pair.
     - the gate via figure of scripts/tank_wiring.py (budget 3 ohm) and make rc-check at five corners
   * - R22
     - The varactor gate nets ran out to Metal4 spines and crossed under tankp, with 24 to 47 fF of wiring, up to 7.6 fF between p and n, and 2.65 fF from gate0n to the tail's filtered gate line. The drawn varactor tuned 16% less than its schematic.
     - medium
     - Each segment's gate net is local (series cap, PMOS and bias resistor side by side), the n half is the mirror of the p half, and the tail's gate line runs away from RF nets.
     - the gate node capacitances, p against n, in the README, and the KVCO rows of the band bench
   * - R23
     - No p+ tie in the core and tail region, and the supply path sized for 3.0 mA where the tail runs 3.3 mA. The reference diode sat 400 um from the tail quarters.
     - medium
     - A p+ ring to vss around core and tail, the current path sized for the tail's current at fast, the reference diode beside the tail quarters in their orientation.
     - DRC of signoff/jamtank_oscillator.toml, and the layout script's comments
   * - R24
     - The layout script had grown to 976 lines with a size table that repeated the netlist, a row placer, a channel router and a spine allocator, whose generic rules made R20 to R22.
     - medium
     - A hand floorplan with explicit placements, wires and via arrays. Sizes are read from the netlists at run time and checked by LVS. The script is 958 lines, not the few hundred that the plan asks for.
     - DRC and LVS of signoff/jamtank_oscillator.toml
   * - R25
     - A runt that clears only some flip-flops of the sequencer can leave settle high while ready is high.
     - high
     - Taken by the next revision, which hardens the sequencer and draws the whole macro.
     - not covered in this revision
   * - R26
     - The sequencer testbench passes its counts as parameters, so a wrong default count passes.
     - medium
     - Taken by the next revision, which hardens the sequencer and draws the whole macro.
     - not covered in this revision
   * - R27
     - The model's envelope ignores bias_en, its flags can be unknown, and bad band codes or vtune read as good.
     - medium
     - Taken by the next revision, which hardens the sequencer and the model and draws the whole macro.
     - not covered in this revision
   * - R28
     - Coverage missed at the crossings of transistor and passive corners: -32.7 MHz with ff transistors and wcs passives, -0.5 MHz with ss and bcs. At the five corners the binding figure was the overlap of adjacent bands at slow.
     - medium
     - More tuning in each band from a larger varactor, a larger band step, and bands re-centred with the wiring in place.
     - make crossings (doc/crossings.rst) and the coverage and model_band_overlap rows
   * - R29
     - Comments and review rows gave 250 uA, 3.0 mA, a 50 kHz filter corner and 0.8 MOhm where the circuit has 275 uA, 3.3 mA, about 18 kHz and 0.3 MOhm, and the runt bench was called not built.
     - low
     - The tail netlist's comments and rows R9, R11 and R17 follow the circuit.
     - reading of spice/jamtank_tail.sp and this table
   * - R30
     - The kit's sg13_lv models bring gate resistance, a substrate network and non-quasi-static charge only with rfmode=1, which no netlist set.
     - high
     - rfmode=1 on the core pair, the bank switches and the varactor PMOS in their schematics. The sign-off's extraction copies it from each matched schematic device, and scripts/merge_fingers.py keeps it on the merged devices, adds it where a device lacks it, and sets the schematic's value where the extraction disagrees, with a note (the extraction gives it to the six bank bias switches that share a gate net with the bank switches). A charge tolerance of 3e-13 C cuts the rf-mode transients' run time by about two thirds against ngspice's default (one coverage point from 62 to 20 s, where it took 11 s without the RF mode), and the transients print every 2 ps so that their first step is small enough for the rf-mode switches.
     - every row of signoff/jamtank.toml, tests/test_merge_fingers.py, and the design note with the figures before and after
   * - R31
     - Parts of the revision that would make their own figures wrong: a wiring estimate lumped at the pins with the lines' whole inductance, a resistance extraction compared only with the capacitance-only netlist, a layout check run by pytest before the layout is built, a drawn buffer that moves the coil pins and the feed load, and an output-register count that looks at the flow's port buffers.
     - high
     - The estimate weights each segment by the square of the capacitance beyond it, and each via stack by its own branch. make rc-check runs the start-up row three ways. The netlist check runs in make's extract recipe. The buffer and flow parts are taken by the next revision, which draws the whole macro.
     - tests/test_tank_wiring.py, make rc-check, the extract recipe; the buffer and flow parts are not covered in this revision
   * - R32
     - The phase-noise row missed by 0.74 dB at fast band 000 (-111.26 dBc/Hz), and its three recorded attempts all changed the pair's geometry alone, with 3.9 mA of supply room and the tail's current untried.
     - high
     - The tail raised by its mirror ratio to 15.2 reference units at the same 275 uA (4.25 mA at fast), the pair narrowed to 12 fingers a half, the varactor on wider fingers and re-centred, the bank's bias resistors of rhigh, the buffer's coupling made smaller. Seven attempts from the budget are in doc/design_notes.rst.
     - the phase_noise row at every corner and both bands in the clean-clone CI run of 139e66b, and make pn-budget (doc/phase_noise_budget.rst)
   * - R33
     - A third of the tank's loss at band 000 was not the coil, and no record split it by block.
     - high
     - make pn-budget splits the loss at each corner's worst point by block, from the power that each element dissipates in one .ac, and the noise by source. Its shares must add up to the whole within 5%. The varactor's fingers went from about 2 to about 5 um, and the bank's bias resistors from 20 to about 100 kOhm.
     - make pn-budget, tests/test_pn_budget.py, and the start-up and phase_noise rows
   * - R34
     - The noise factor is taken at the balanced point for the whole cycle.
     - medium
     - None to the estimate. doc/phase_noise.rst says how the noise factor is taken and gives the review's frozen-point check, weighted by the impulse sensitivity, which agreed with the balanced point because the swing reached the tail node. The check was not repeated on the new pair.
     - reading of doc/phase_noise.rst; make pn-budget gives the noise by source at the balanced point
   * - R35
     - .ci/run took 65.7 minutes on an idle 8-core machine, of the 120 that CI allows. The spec check's runs added up to about 20,700 s, half of it in the band bench, and two planted faults ran the coverage and model benches again at every corner. The drawn macro will put the buffer into every extracted run.
     - high
     - Each window cut to what its bench resolves, with nothing dropped: the band bench settles 3.5 ns and measures 8 periods a step (0.05 MHz), the coverage, phase_noise and supply transients measure 10 periods from 10 ns, the wakeup record ends 550 ns after en, and only measured nodes are saved. The bank's LSB fault is caught by an own row on the band steps, and the half-finger core by an own row on the lowest band's resonance, both from the start-up bench's .ac. The model case of the one and the coverage case of the other run at release only.
     - the clean-clone CI run of commit 0923272, 33.0 minutes on an idle 8-core machine (the README's run-time table), and the old and new windows side by side in doc/design_notes.rst
   * - R36
     - make rc-check compares two small differences: the wiring estimate's and the resistance extraction's added loss are 1 to 3% of the tank's loss, so their ratio says little while the start-up margins agree within 1%.
     - low
     - None to the circuit. The rc-check row of signoff/pending gives both added losses beside the tank's whole loss.
     - make rc-check (doc/rc_check_table.rst)
   * - R37
     - Parts of the revision that would make their own figures wrong: a reference raised with the tail would move the varactor taps and the buffer, a cheaper fault catch could let the half-finger core escape, the stress figure missed the varactor gates and the follower gates, the gate-bias resistors offered as a loss lever cost more in noise, the tail had about 50 mV of room at slow_cold, and a loss split by removing blocks does not add up.
     - high
     - The tail is raised by its ratio at the same reference, and every attempt lists the tap voltages and the buffer's current. The half-finger core's coverage case stays at release, beside the resonance and start-up cases. The stress figure probes the varactor gates against vtune and the follower gates against vdd, vss and their sources. The gate-bias resistors are unchanged. An own row holds the tail's current at the balanced point within 5% of 15.2 times the reference. The budget sums the power of each element.
     - the device_stress and tail_saturation rows, the start-up bench's tap and buffer figures, the planted cases, and make pn-budget
   * - R38
     - Pin held by 20 pF behind 10 kOhm, ff transistors, wcs passives: band 000 reaches 2.479 GHz, margin -21 MHz.
     - high
     - Larger bank units and switches, fixed capacitors re-centred (design notes). The coverage bench holds the pin.
     - coverage rows, make crossings
   * - R39
     - Datasheet: a bare 10 kOhm tune line lowers frequency 0.3%, bands overlap at least 19.4 MHz (model). Transistors: +0.9%, 15.7 MHz.
     - medium
     - Sign corrected, figure dropped, overlap from transistors.
     - coverage bench with pin held, against make crossings
   * - R40
     - ss, bcs, 1.08 V, -20 C: band 111 at 1.0 V reaches 2.3598 GHz, and five of eight mismatch samples exceed 2.36 GHz.
     - low
     - Bank units 8.04 um, switches 32.64 um, fixed capacitors 11.05 um.
     - records/crossings.toml rows, make crossings
