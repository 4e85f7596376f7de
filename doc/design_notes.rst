Design notes
============

Each note records a failure met while designing, its cause and its fix. Figures name the bench and corner that gave them, and come from the schematic unless they say extracted.

Bands too high, steps too large
-------------------------------

The first cut oscillated at 2.28 to 2.66 GHz at vtune 0.6 V across the eight band codes (band bench, tt), above the 2.62 GHz top of the frequency plan, with steps from 66 MHz down to 45 MHz. The step scales with f^3, and its size gave an LSB of about 93 fF (on minus off), because the off-state residual of each branch was smaller than planned. The LSB unit cap_cmim was reduced from 8.6 um to 8.15 um and later to 7.75 um, and the fixed cap_cmim was raised from 14 um to 15.85 um. The coverage bench now gives 2.257 to 2.610 GHz at tt.

KVCO peaked in the middle of the span
-------------------------------------

With taps at 0, 0.2 and 0.4 V and three equal segments, the segment transitions at about 0.4, 0.6 and 0.8 V overlapped. Band 011 at tt reached 148 MHz/V near 0.55 V against a span mean of about 109 MHz/V, and fell to about 40 MHz/V at both ends. Four changes followed, each run at the band bench's extreme cases (band 111 at slow and slow_cold for the lowest slope, band 000 at fast_cold for the highest).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - kvco_min, band 111
     - kvco_max, band 000
   * - 1
     - taps at 0, 0.25 and 0.5 V, outer segments 28 um and middle 20 um
     - 19.3 (slow), 17.8 (slow_cold)
     - 119.1 (slow_cold)
   * - 2
     - first segment with a 350 fF series cap for more gate swing, middle segment 12 um
     - 24.0 (slow_cold), 24.4 (fast)
     - 121.2 (fast_cold)
   * - 3
     - taps at 0.3 and 0.6 V, so that the top segment still tunes at 1.0 V at fast
     - 19.4 (slow), 20.9 (slow_cold)
     - 106.6 (fast_cold)
   * - 4
     - first segment 32 um with a 470 fF series cap
     - 30.0 (slow), 30.3 (slow_cold)
     - 118.8 (fast_cold)

At slow the varactor threshold is highest, so the low end of the span depends on the swing that the first segment's gate sees. At fast the threshold is lowest and the top segment saturates before 1.0 V unless its tap is high enough. The whole set of corners is in the README.

Prescaler copy tail in triode
-----------------------------

The first prescaler copy (8 um pair, 20 um tail) left its tail only 7 mV above its saturation voltage at tt (band bench). The pair was widened to 16 um and the tail to 40 um at the same current, which gives about 35 mV at slow and 170 mV at tt.

Phase noise far above the limit
-------------------------------

The first cut gave -94.7 to -95.4 dBc/Hz at 1 MHz at band 000 and -96.9 to -99.2 dBc/Hz at band 111 over the five corners (phase_noise bench, schematic), against the limit of -112 dBc/Hz. Two terms dominated, and both came from the 50 uA reference and its mirror of ratio 60. The tail term came from a 150 uA step of tail current moving the frequency by -27 to -42 MHz/mA, with about 0.59 nA/rtHz into the tail node at 1 MHz. The gate-bias term came from the taps, which were made by a mirror leg's current in an rppd string, so that their relative noise was that of the reference current. Moving the core wells from the tail node to vdd left the sensitivity at -30.5 MHz/mA (an analysis run at tt and band 111, not kept), so the cause is the amplitude dependence of the core and varactor capacitance, not the drain-to-well junctions.

Three attempts followed, each run with the phase_noise bench on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst pn_1mhz (dBc/Hz)
   * - 1
     - Reference raised to 250 uA with a mirror ratio of 12, tail 1200/1 um switched in its source, 20 kHz RC filter on the mirror's gate line and 18 kHz filters on the taps, all bypassed while settle is high. The bench split the tail node noise by device and found that most of it was the pair's own flicker noise, which the first cut had counted as tail current. That part was given its own term, pn_fm_core, with its own measured sensitivity (about +30 MHz/mA, nearly the tail's with the sign reversed).
     - -111.8 at fast, band 000, 0.2 V (missed). Without the core term -115.1.
   * - 2
     - Core pair 192/0.24 um in place of 192/0.2 um, fixed cap_cmim reduced to keep the bands (an analysis run, not kept)
     - -111.5 at fast, band 000 (no gain)
   * - 3
     - A 2 pF cap_cmim tail capacitor from the tail node to vss. In transients at fast, band 000, it lowers df/dI from 32.9 to 18.6 MHz/mA and raises the amplitude by 5%, while 6 pF gives 20.4 MHz/mA and an ideal tail source 48.8 MHz/mA.
     - -113.3 at tt, band 000 (met)
   * - 4
     - On the extracted group the same design gave -112.2 dBc/Hz at tt, band 000, because df/dI_core rose to 34 MHz/mA at 0.2 V. The reference was raised from 250 to 275 uA (3.3 mA in the tail), which lowers df/dI to 24.5 MHz/mA and raises the amplitude by 8% (transients at tt).
     - -112.9 at slow_cold, band 000 (met, extracted)

The tail capacitor and the larger tail current lower every FM term that passes through the tail current, the pair's flicker noise above all. On the extracted group the pair's term (-114.6 to -127.3 dBc/Hz) and the tank term (-118.4 to -121.0) are the largest parts of the sum, and the tune source's term at the steepest point is -121.9. The whole set of corners is in the README.

Tail gate leakage limits the filter resistor
--------------------------------------------

At fast the 1200/1 um tail gate leaks about 8 nA (an operating-point run of the device alone), so the gate-line filter resistor shifts the tail gate by the leakage times its value once settle opens, and the tail current settles to a value a few percent away from the one the bypassed mirror set. With 0.8 MOhm the offset was 6.1 mV at fast (operating point with settle low, schematic), about 5% of the tail current. The rhigh is therefore 0.3 MOhm and not the several MOhm that noise alone would prefer, and 20 pF of cap_cmim make up the filter capacitance. The tail current error at ready is held by its own row.

Tail switch in the source
-------------------------

A 240/0.13 um switch in the tail's drain path dropped 211 mV at slow_cold (operating point of tail and switch alone), because its gate-source voltage is only the tail's drain voltage. The switch sits in the tail's source instead, where it sees the whole supply and drops 33 mV. The reference diode has a copy of the switch, always on, in its own source, so that the mirror ratio holds to 0.5%.

Planted fault missed by the start-up margin
-------------------------------------------

The core pair with half its fingers loses gm but also about half its capacitance, so every band moves up by 170 to 280 MHz (coverage bench, tt) and the coil's parallel resistance rises with the frequency at the lowest band. The start-up margin at slow falls only from about 2.5 to 2.08, and to 2.04 in the worst of the eight fixed-seed mismatch samples, which still meets the limit of 2. The plan expected the start-up row to catch this fault, so that case (core_half_fingers_startup) stays in the configuration as a listed miss in signoff/pending. The same patch is caught by the coverage row (core_half_fingers_coverage), whose margin falls to -64 MHz at tt, because the lowest band no longer reaches 2.36 GHz.

Tail current low at ready
-------------------------

The first wakeup bench with the sequencer's settle output read a tail current 6.4% low at ready at tt and 8.4% at slow (schematic), against the own limit of 5%. When core_en closes the tail's source switch, the tail's channel forms and draws its charge from the gate line, which rose by 30 to 60 mV. With the bypass closed, the line and the diode recovered with a time constant of about 30 ns, so 62.5 ns later, when settle fell, the line was still 8 to 16 mV off and stayed there. The bypass switches were made four times wider, and two 0.87 pF cap_cmim from the gate line to core_n return the charge, since core_n falls at the same moment. In a 100 ns transient from core_en at each of the five corners (schematic), the line then sits within 0.6 mV of its settled value after settle falls, where it sat 3.8 to 8.2 mV off before. The wakeup bench now gives 0.5 to 1.7% (extracted, tt, slow and fast).

Bank switch nodes on the first layout
-------------------------------------

The first extracted group spanned only 2.26 to 2.51 GHz at tt (coverage bench), where the schematic gave 2.26 to 2.61 GHz. Each bank switch had 10.9 fF of wiring between its drain and source, across the open switch, and about 25 fF from each switch node to other nets, so the off branches kept much of their capacitance and the steps shrank. The branches were redrawn with the drain and source straps on opposite sides of the switch and nothing routed over the switch nodes, which leaves 0.4 fF across the switch and about 5 fF on each node. The steps then grew past the varactor's span at slow (coverage margin -0.8 MHz). The bank unit cap_cmim went from 7.75 to 6.9 um, the varactor was made 15% larger (series caps and devices), and the fixed cap_cmim halves went from 11.2 to 11.55 um. The coverage bench then gives a margin of 5.0 MHz at slow and 8.3 MHz at tt (extracted).

Extracted runs too slow for the sign-off
----------------------------------------

Magic writes each finger of a transistor as a device of its own, so the extracted group had 345 PMOS and 70 NMOS instances where the schematic has about 40. A wakeup transient at slow did not finish within the 30 minutes that a run is allowed, and one band point took about 75 s against about 10 s on the schematic. scripts/merge_fingers.py merges the fingers of each transistor back into one device with its ng, widths and junction areas summed, and keeps every parasitic capacitor. The sign-off simulates that netlist, and the decks use the KLU solver for their transients. With both, the band bench takes about 2.5 CPU-minutes a band and the wakeup bench about 11 minutes a corner. The band bench also walks its tune grid in one transient, with the tune line driven through about 80 Ohm beside the 10 kOhm source, and its first version stopped with a too small timestep at a 20 ps tune step at band 110 (tt). The steps now ramp over 500 ps.


Model frequency error
---------------------

The model must give the transistors' frequency within 0.5% at three band codes by three tune voltages. Three parameter extractions missed it before the fourth met it. The first three were compared with the band bench's 50 mV grid on the extracted group (8 ps steps), the fourth with the model bench's own transients.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Extraction
     - Error
   * - 1
     - C_core(A) and C_var(vtune, A) from the schematic core and varactor under a sine drive, C_fixed from the extracted tank's .ac
     - -0.41 to -0.81% at tt, growing with vtune, because the drawn varactor tunes 16% less than the schematic one
   * - 2
     - C_core(A) from the extracted group under a sine drive from each side to ground, varactor tuning scaled by the extracted small-signal tuning, amplitude where the pair's fundamental current meets the loss
     - +0.36 to +0.65% at tt, with the amplitude 4% low
   * - 3
     - as 2, with the amplitude (8 / pi) I_tail / G
     - +0.06 to +0.42% at tt, +0.39 to +0.58% at slow, -0.24 to -0.67% at fast, where that amplitude is 8% high. The model bench read 0.53% at slow and 0.67% at fast
   * - 4
     - the whole macro under a floating drive, tune line through 80 Ohm as in the band deck, harmonic currents counted as a capacitance, amplitude from the balance, bounded by (8 / pi) I_tail / G
     - 0.14% at tt, 0.20% at slow, 0.26% at fast (model bench)

Two effects were found by driving the whole macro at the running oscillator's own frequency and amplitude (tt, band 000, 0.6 V, 2.5222 GHz and 2.22 Vpp). A sine drive there still read a tank admittance of -j0.135 mS, 0.88% of the tank capacitance. Adding the oscillator's third and fifth harmonic voltages to the drive removed 0.23% of it, which Groszkowski's reactive-power balance also predicts from the drive's harmonic currents. Holding the tune line through 80 Ohm instead of 10 kOhm removed the rest (+0.03% left). The varactors draw a common current at twice the frequency from vtune, and 10 kOhm lets the line follow it, which the datasheet's integration notes now warn about. The drive from each side to ground also held the tank's common mode at 2f to zero, where the coil's centre tap lets it move in the running oscillator. With the floating drive, the amplitude balance came within 0.5% of the transistors' fundamental amplitude at tt.

Model bench transients at 4 ps
------------------------------

The model bench first ran its three band transients at 4 ps, because the trapezoidal rule lowers a 2.5 GHz tone by about 0.09% at the band deck's 8 ps (band 000 at 0.6 V, tt: 2.5200 GHz at 8 ps, 2.5222 GHz at 4 ps). At slow and fast the 4 ps runs stopped with a too small timestep at the 0.4 V tune steps, where the 50 mV steps of the band deck never did. The bench now keeps the band deck's 8 ps, so it is compared with exactly what the band rows measure, and the model reads up to about 0.1% high against it for that reason.

Stock power grid on the sequencer's small core
----------------------------------------------

The kit's stock grid of the OpenROAD flow stopped with PDN-0185 on the sequencer, whose core is about 31 um on a side, because its straps do not fit. flow/pdn.tcl replaces it with Metal1 rails and TopMetal1 straps that reach the die edge and carry the VDD and VSS pins. A utilisation of 75% also failed, in clock-tree synthesis, so the flow places at 65%.

RF mode of the tank's transistors
---------------------------------

The kit's sg13_lv models bring gate resistance, a substrate network and non-quasi-static channel charge only with rfmode=1, which no netlist had set (review R30). The core pair, the bank switches and the varactor PMOS now carry it. On the schematic the group's start-up row (benches/oscillator_startup.sp, band 111 at 1.0 V) fell with it, and its tank loss rose:

.. list-table::
   :header-rows: 1

   * - Corner
     - Margin, rfmode=0
     - Margin, rfmode=1
     - Resonance (GHz), 0 / 1
     - Tank loss (mS), 0 / 1
   * - tt
     - 3.92
     - 3.07
     - 2.3244 / 2.2725
     - 1.71 / 2.12
   * - slow
     - 3.33
     - 2.51
     - 2.2797 / 2.2353
     - 1.76 / 2.26
   * - slow_cold
     - 3.91
     - 3.01
     - 2.2768 / 2.2252
     - 1.76 / 2.22
   * - fast
     - 4.17
     - 3.05
     - 2.3769 / 2.3209
     - 1.56 / 2.07
   * - fast_cold
     - 4.90
     - 3.57
     - 2.3694 / 2.3067
     - 1.55 / 2.07

The non-quasi-static charge made the transients slow. One coverage point (band 000 at 0.2 V, tt, a 23 ns transient on the first drawing's merged netlist) took 11 s with rfmode=0, 25 s with it on the core pair, 13 s on the varactors, 112 s on the bank switches and 62 s on all three, with 4336 and 26076 time steps for none and all. The cost comes from the switches that are off, whose channel charge is nearly zero: at band 111, with every switch on, all three cost no more than core and varactors (20 s). The whole coverage bench at tt took 12 minutes, against 5 before. A charge tolerance of 3e-13 C (ngspice's default is 1e-14 C) brings the point with rfmode on all three down to 20 s and moves its frequency by 0.026 MHz (1e-13 C gave 36 s and 0.007 MHz, 1e-12 C 19 s and 0.036 MHz). The tank holds about 1 pC a side, so the tolerance stays far below its charge. A larger trtol (10) saved a third, Gear integration was three times slower, and rshunt changed nothing. Every configuration now runs with chgtol=3e-13.

The frequency moved up with rfmode in the same point, by 4.5 MHz for the core pair, 1.4 MHz for the switches and 18.6 MHz for the varactors, because the RF mode's charge width (dwq) is smaller, which matters most for the varactor's 2 um fingers.

Single fingers and multi-finger transistors
-------------------------------------------

The sign-off's extraction writes every finger as a transistor of its own. The kit's models divide the outer fringe capacitance by ng, so 32 single fingers of 6/0.2 um give 292 fF of gate capacitance where one transistor of 32 fingers gives 255 fF (an .ac run of the device at 0.6 V, tt). The group's start-up row on the first drawing at tt, without rfmode, gave 2.2601 GHz and 2.54 mS of tank loss on single fingers against 2.3078 GHz and 1.63 mS on the merged netlist. Replacing only the core pair's fingers by its merged transistors accounts for the whole difference. With rfmode, single fingers gave a margin of 6.45 and 1.07 mS at tt, where the merged netlist gave 3.36 and 1.94 mS. That single-finger figure is withdrawn: it came from the group's harness with a wiring resistor of 0 Ohm, which ngspice sets to 1e-12 Ohm, and which halved the .ac's tank loss (the note on it below). Whether the figures without rfmode came from the same harness is not recorded. The substrate network and gate resistance of the RF mode scale with ng and w, which a single finger does not describe. The merged netlist describes each transistor as drawn and as the schematic gives it, so the group's own configuration now takes it too, as the macro's runs did. make rc-check compares its three runs on single fingers, because a resistance extraction cannot be merged, and its table says so.

Tank wiring of the first drawing
--------------------------------

The first drawing ran tankp and tankn as 4 um TopMetal1 lines, 428 um from the coil pins at its bottom edge to the core at its top, and fed each core gate through single-cut via stacks. The extraction holds capacitance only, so no run saw the lines' 1.9 ohm and 0.24 nH a side or the gates' 40 ohm. The group was redrawn around the coil pins: the core pair sits at the pins, the fixed capacitors, the varactor segments and the seven bank branches follow along two 12 um lines of TopMetal2 over TopMetal1, and every joint is a via array. scripts/tank_wiring.py gives, on the built layout of the sizes that stand (make extract in the CI run at commit e9ea81f), 133.6 um from the pin to the farthest branch, 0.137 and 0.139 ohm and 0.079 nH of loop inductance a side over that length, 0.49 and 0.68 ohm of via path to the core's gates, and an equivalent series 4.07 and 4.35 pH with 0.057 and 0.065 ohm at band 111, which the top level carries. The pins first lay at the lines' end, 152 um from the farthest branch, over the budget of 150 um; the coil now lands over the middle of the pair, with the core's gate bus just behind it.

The layout script takes every size from the schematic. A core pair narrower than the two lines, as the planted half-finger fault draws, put the tail's exits and the tail capacitors' TopMetal1 strap on the lines, and LVS found tankp and tankn shorted. The tail's exits now start outside the lines for any pair, bridged on Metal3 from the pair's end, which leaves the drawn pair of the product unchanged (an XOR of the two GDS found no difference).

The first step of the rf-mode switches
--------------------------------------

With rfmode=1 on the bank switches, the coverage bench at slow stopped at band 110 at 1.0 V and band 111 at 0.2 V with "Timestep too small; time = 8e-14" on the new extraction, and every point from band 010 on at slow_cold and 1.32 V. The first step of ngspice is a hundredth of the print step, 0.08 ps for a print step of 8 ps, and from there the non-quasi-static charge of the switches did not converge. A larger iteration limit, a tighter or looser charge tolerance, gmin, rshunt, Gear integration and xmu changed nothing, and a reltol of 1e-5 or removing rfmode from the switches passed. A print step of 2 ps (0.5 ps gave the same) passes with the largest step kept at 8 ps: at band 111 and 0.2 V at slow, the frequency is 2.2502 GHz against 2.2499 GHz without rfmode on the switches, and the two points of band 111 take 20 s against 14 s. Every oscillating transient now prints every 2 ps (the wakeup's first run every 4 ps).

A resistor of 0 Ohm in the group's harness
------------------------------------------

The group's harness held the wiring resistance as a parameter, 0 by default, for make rc-check. ngspice sets a resistor of 0 Ohm to 1e-12 Ohm, and the .ac on the single-finger netlist then gave 1.11 mS of tank loss and a margin of 6.21 at tt, where 1e-6 Ohm gave 2.32 mS and 2.88. The harness now puts a 0 V source in the resistor's place when the parameter is 0, which gives 2.32 mS.

Re-centring with the wiring and the crossings
---------------------------------------------

Each attempt below is on the new drawing's merged extraction with the wiring estimate in the top level (coverage bench for the margins and bands, band bench at fast_cold for KVCO, the passive crossings from records/crossings.toml).

1. Varactor segments of 22, 8 and 19 fingers with series cap_cmim of 21, 8 and 12.65 um, bank capacitors of 7.56 um, fixed capacitors of 10.6 um. Coverage margin 23.6 MHz at slow (2.180 to 2.524 GHz), 28.8 at fast and 1.08 V, 25.1 at slow_cold and 1.32 V, -24.3 with fast transistors and slow passives (2.151 to 2.476 GHz) and 27.8 with slow transistors and fast passives. KVCO was not run.
2. Fixed capacitors of 10.05 um. Coverage margin 25.1 at slow, 24.6 and 23.0 at the two passive crossings, but a KVCO of up to 175.0 MHz/V at fast_cold band 000, over the limit of 125. The varactor had 1.2 times the fingers of the first drawing, whose KVCO peaked at 86.4. The rest of the rise was not split between the rf-mode varactor model and the new drawing's smaller gate nets.
3. Varactor at 14, 5 and 12 fingers with series capacitors of 16.75, 6.3 and 10.05 um, bank capacitors of 7.2 um, fixed capacitors of 11.1 um. KVCO 39.2 to 101.1 MHz/V at fast_cold, coverage margin 7.7 at slow, -16.1 and -5.9 at the passive crossings: the bands span about 280 MHz, and the two passive crossings need about 300.
4. Varactor at 15, 6 and 13 fingers with series capacitors of 17.35, 6.9 and 10.45 um, bank capacitors of 7.56 um again, fixed capacitors of 10.25 um. KVCO 44.7 to 116.9 MHz/V, coverage margin 8.4 at slow, 8.4 with fast transistors and slow passives (2.222 to 2.541 GHz) and -21.5 with slow transistors and fast passives (2.382 to 2.699 GHz): about 320 MHz of range, centred 30 MHz too high.
5. Fixed capacitors of 11.0 um. KVCO 41.4 to 108.7 MHz/V, coverage margin 9.1 at slow (2.201 to 2.517 GHz), -25.4 with fast transistors and slow passives (2.176 to 2.475 GHz) and 12.8 with slow transistors and fast passives (2.335 to 2.632 GHz). The larger fixed capacitance took range as well: about 300 MHz, where the crossings need 298.
6. Fixed capacitors of 10.6 um, the sizes that stand. KVCO 43.1 to 113.3 MHz/V at fast_cold, coverage margin 8.9 at slow (2.227 to 2.555 GHz), 8.7 with fast transistors and slow passives (2.200 to 2.510 GHz) and 0.4 with slow transistors and fast passives (2.360 to 2.668 GHz).

Coverage then held at all four crossings, and KVCO stayed under the aim of 115 MHz/V. The aim of 10 MHz of coverage margin at slow was missed by 1.1 MHz: the margin there is set by the overlap of adjacent bands, and more overlap needs more varactor, which KVCO at fast_cold band 000 does not leave room for, or smaller steps, which the crossings' range does not leave room for.

`make crossings` on that drawing, with the varactor's vtune straps below, met coverage at all four crossings too.

The varactor's vtune return
---------------------------

The first make rc-check on the new drawing gave a start-up margin of 2.42 at slow on the resistance extraction, and the extraction added 0.17 to 0.23 mS of tank loss at the five corners, where the wiring estimate added 0.035 to 0.038 mS. A diagnostic .ac at the resonance of the resistance extraction (slow, core off), with the power in each extracted resistor summed by net, put 0.139 of the 0.200 mS on vtune: each segment's p and n PMOS carry opposite channel currents, and their vtune bars were joined only through the trunks outside both halves and the bias row's track below them. The diagnostic deck and its script were run outside the project and are not part of it. Each segment's two vtune bars are now joined straight across on Metal3 under the series capacitors. On the same diagnostic the resistors then hold 0.060 to 0.068 mS at tt, slow and fast: 0.022 to 0.030 mS in the bank switches' drain and source wiring, 0.023 to 0.024 mS in the two tank lines, 0.005 mS on vtune and about 0.004 mS on the varactor gate nets. The start-up margin on the resistance extraction is 2.56 at slow.

make rc-check takes the extraction's part as the difference of two runs, the resistance extraction less the capacitance extraction, which also differ in capacitance. That difference gave 0.026 to 0.072 mS and disagrees with the estimate's 0.035 to 0.038 mS by -51 to +41%, against the 25% asked. The script does not model the bank branches' inner wiring, which holds about 40% of the extraction's loss. It is not mended in this revision, and signoff/pending says so.

Phase noise with the RF mode
----------------------------

The CI run of this revision missed the phase-noise row at four corners: -111.26 dBc/Hz at fast band 000 and 0.2 V, -111.7 to -111.8 at tt, slow and fast_cold, and -112.4 at slow_cold, against -112 (phase_noise bench, extracted). At fast band 000 the tank term is -114.5 (loaded Q 6.3, 458 ohm, 1.77 Vpp, noise factor 7.3) and the pair's flicker term -116.2. The first drawing, without rfmode, had -119.7 and -114.6 for the same two terms at slow_cold. The phase_noise deck of that point was run again with the CI run's merged netlist edited, one change at a time:

.. list-table::
   :header-rows: 1

   * - Change
     - Total (dBc/Hz)
     - Tank term
     - Pair's flicker term
   * - none
     - -111.26
     - -114.47
     - -116.16
   * - rfmode off on the bank switches
     - -111.25
     - -114.48
     - -116.13
   * - rfmode off on the varactor PMOS
     - -112.37
     - -115.42
     - -116.84
   * - rfmode off on the core pair
     - -112.88
     - -117.12
     - -116.97
   * - attempt 1: core pair at l = 0.26 um
     - -110.11
     - -113.69
     - -114.70
   * - attempt 2: core pair of 64 fingers a side
     - -110.91
     - -114.13
     - -115.66
   * - attempt 3: core pair of 16 fingers a side
     - -111.30
     - -114.53
     - -116.24

The three attempts edit the devices of the extracted netlist and were not drawn. None comes closer, so the row stands in signoff/pending with its best figure, -111.26 dBc/Hz. Turning the RF mode off on the pair and on the varactors, one at a time, gained 1.6 and 1.1 dB at this point; the RF mode is the kit's description of these devices and stays on.

Measurement windows and CI time
-------------------------------

.ci/run took 65.7 minutes at commit e9ea81f, where the revision aims at 45. The spec check's runs added up to about 20,700 s, and the band bench's 40 runs were about half of that. Each oscillating transient had settled for 12 ns before its first window and measured 20 periods, and each band bench step had a 12 ns hold. The windows now follow what each bench must resolve. The integration settings are unchanged (2 ps print step, 8 ps largest step), so each frequency keeps the trapezoidal rule's small offset described above.

The band bench's KVCO is the difference of two frequencies 50 mV apart. At the limits of 25 and 125 MHz/V that difference is 1.25 and 6.25 MHz, so each frequency must be resolved to about 0.05 MHz, 4% of the smallest step. A diagnostic run of the band deck that wrote the tank waveform (extracted group, fast_cold, band 000, the largest steps) gave the frequency of every period. After each 50 mV step the frequency settles with a time constant of about 1.3 ns, which is the varactor gates' 3 kOhm bias against the series capacitors, and single periods scatter by about 0.04 MHz. Each step now settles for 3.5 ns and measures 8 periods, the hold is 8 ns and the first window starts at 10 ns, so one band takes 162 ns instead of 240 ns. Six periods in a 7 ns hold moved single frequencies by up to 0.054 MHz at fast_cold band 000 and 0.067 MHz at slow band 111, over the aim, and were not kept. The same case with the old and the new window (band bench, extracted, fast_cold, band 000):

.. list-table::
   :header-rows: 1

   * - vtune (V)
     - Old window (MHz)
     - New window (MHz)
     - Difference (MHz)
   * - 0.15
     - 2620.940
     - 2620.931
     - -0.009
   * - 0.20
     - 2615.730
     - 2615.704
     - -0.026
   * - 0.25
     - 2610.278
     - 2610.276
     - -0.002
   * - 0.30
     - 2604.784
     - 2604.811
     - +0.027
   * - 0.35
     - 2599.269
     - 2599.285
     - +0.015
   * - 0.40
     - 2593.677
     - 2593.689
     - +0.012
   * - 0.45
     - 2588.042
     - 2588.042
     - +0.000
   * - 0.50
     - 2582.625
     - 2582.611
     - -0.013
   * - 0.55
     - 2577.585
     - 2577.577
     - -0.008
   * - 0.60
     - 2573.009
     - 2572.993
     - -0.017
   * - 0.65
     - 2568.746
     - 2568.721
     - -0.025
   * - 0.70
     - 2564.629
     - 2564.653
     - +0.025
   * - 0.75
     - 2560.688
     - 2560.656
     - -0.033
   * - 0.80
     - 2556.825
     - 2556.809
     - -0.016
   * - 0.85
     - 2553.105
     - 2553.137
     - +0.033
   * - 0.90
     - 2549.622
     - 2549.638
     - +0.016
   * - 0.95
     - 2546.408
     - 2546.392
     - -0.016
   * - 1.00
     - 2543.397
     - 2543.397
     - +0.000
   * - 1.05
     - 2540.650
     - 2540.650
     - +0.000

KVCO came out at 57.42 to 112.94 MHz/V with the new window, against 57.58 to 112.70 with the old, and the tank amplitude, LO swing, stress and prescaler tail figures did not change within 0.3 mV. The model bench runs the band deck at 0.2, 0.6 and 1.0 V, so its transients became shorter too, and its frequency error at slow was 0.258% against 0.26% in the CI run of e9ea81f.

The CI run of commit 9c2d046 gave the lowest KVCO of all, 30.21 MHz/V at slow_cold band 111 near 0.8 V, where the CI run of commit e9ea81f had 31.7. A band run with the old window at that corner (extracted) put every frequency within 0.050 MHz of the new run's, but its two points at 0.80 and 0.85 V lay 0.038 MHz on either side, and a slope over 50 mV carries both errors. So the slopes read about 1.5 MHz/V apart at the flattest point, against a limit 5.2 MHz/V below it.

The coverage, phase_noise and supply benches start each transient from the operating point with the tune line behind its 10 kOhm source. The oscillation settles within about 7 ns of the kick, but the tune line follows the varactors' rectified current for longer, and the frequency of band 111 at 1.0 V (slow) still fell by about 0.08 MHz between 10 ns and the end of a 23 ns run. The coverage margin needs no finer resolution than 0.1 MHz against its 8.8 MHz at slow, and the phase-noise terms take differences of runs that settle alike. These benches now measure 10 periods from 10 ns in a 15 ns transient. At slow the coverage margin came out at 8.7872 MHz against 8.7866 MHz before. At fast band 000 the phase-noise estimate came out at -113.44 to -111.29 dBc/Hz against -113.46 to -111.26 dBc/Hz, and no term moved by more than 0.1 dB. At tt the supply current came out at 5.1027 mA against 5.1029 mA. The phase-noise deck now saves only the tank nodes in its transients.

The wakeup record now ends at 600 ns, 550 ns after en, which is 50 ns past the wake-up limit and more than 100 ns past ready at its latest (487.5 ns). Its steady-state run is 25 ns long, and its last 20 periods still agree within 1% between their halves. At slow the bench gave ready at 420.06 ns as before, an amplitude error of 0.035% against 0.029% and a tail current error of 0.080% against 0.079%, in 390 s instead of 480 s.

The bench time that remains is mostly time steps. The trapezoidal rule with reltol=1e-4 takes steps of about 2.3 ps while the tank oscillates, and the fixed-sequence tank noise source, whose value changes every 50 ps, restarts the step at each change, which adds about 15% of the steps. Both are kept, because the step size sets the frequency's accuracy and the noise source gives every transient its start from noise.

The bank's LSB at four times its area was caught by the model's band overlap, which ran the whole model bench again at every corner. The start-up bench now also takes the small-signal resonance of every band at 0.6 V with the core running, and its own row holds the smallest step between adjacent codes to at least half the mean step. The design gives 0.86 to 0.88 at the five corners, and the planted fault gives -2.07 at fast_cold and -2.00 at slow, because code 001 then lands below code 010. The model case stays in the configuration for release runs.

The core pair with half its fingers was caught by the coverage row and, by 0.003 to 0.018 in every sample, by the start-up row with mismatch. The sign-off runs a fault case's corners on one core, and in the CI run of commit 9c2d046 the coverage case took 16.3 minutes of the faults' 16.5 and the whole run 44.5 minutes. A second own row of the start-up bench holds the small-signal resonance of the lowest band, 111 at 1.0 V with the core running, below the lowest channel at 2.36 GHz. The design gives 2.207 to 2.313 GHz at the five corners (CI run of commit 9c2d046), and the half-finger patch gives 2.381 to 2.516 GHz, above the limit at every corner (startup bench on a patched copy, extracted). That case now runs in CI, with the start-up case, and the coverage case runs at release only.

Phase noise from a budget
-------------------------

make pn-budget (doc/phase_noise_budget.rst) split the phase-noise point of fast band 000 at 0.2 V on the drawing of commit aa0418a before any change. With the tail off, the tank lost 2.185 mS at the carrier (2.6131 GHz): the coil 1.344 mS, the varactor segments 0.519 mS, the core pair 0.194 mS, the bank 0.092 mS, the tank wiring 0.025 mS and the buffer with the prescaler load 0.010 mS. The noise across the tank at the balanced point, 17.75 pA/rtHz, was the pair's channel 49.5%, its gate resistance 15.3%, its induced gate noise 11.6%, its substrate resistors 9.7%, the coil 8.4% and the varactors 4.5%. So the varactors held the largest loss after the coil, the pair the largest noise, and the tail current set the swing that both are divided by.

Each attempt below is one change on the extracted group, taken from `signoff sim` runs of the phase_noise bench at fast band 000 (the worst corner before and after), the band bench at fast_cold band 000 (KVCO and stress, where the swing is largest) and the coverage bench at slow. The pn_1mhz column is the worst of the three tune points, and the tank and pair-flicker terms are those at 0.2 V. The tail is raised by its mirror ratio at the 275 uA reference, with the source switch (20 um per reference unit, as the reference's own) and the charge-return capacitors scaled with it, so the varactor taps stayed at 0.715 and 0.358 V at slow and 0.605 and 0.303 V at fast, and the buffer at 1.05 mA at slow and 1.50 mA at fast, in every attempt (start-up bench).

.. list-table::
   :header-rows: 1

   * - Attempt
     - pn_1mhz (dBc/Hz)
     - Tank, pair flicker (dBc/Hz)
     - Tank (Vpp)
     - Stress (V)
     - KVCO (MHz/V)
     - Coverage at slow (MHz)
     - Start-up at slow
   * - none (commit aa0418a)
     - -111.29
     - -114.47, -116.18
     - 1.77
     - 1.01
     - 57.4 to 112.9
     - 8.79
     - 2.33
   * - A: mirror ratio 16.8, varactor fingers halved at the same widths
     - -113.45
     - -116.11, -118.46
     - 2.37
     - 1.489
     - 43.0 to 86.5
     - not run
     - 2.84
   * - B: ratio 15.6, halved fingers, buffer coupling 8.5 um
     - -113.08
     - not kept
     - not kept
     - 1.462
     - 45.7 to 88.7
     - not run
     - not run
   * - C: ratio 16, varactor widths 1.2 times A's, buffer coupling 7.5 um
     - -113.19
     - not kept
     - 2.27
     - 1.446
     - 47.5 to 94.4
     - 6.36
     - 2.74
   * - D: C with the varactor 1.15 times larger (series caps too), fixed capacitors 10.0 um
     - -112.55
     - -115.62, -117.44
     - 2.26
     - 1.439
     - 57.1 to 112.2
     - 10.18
     - 2.74
   * - E: D with ratio 16.8 and rhigh bank bias
     - -113.09
     - -116.07, -118.08
     - 2.41
     - 1.467
     - 54.5 to 107.9
     - 9.66
     - 2.82
   * - F: E with the pair at 12 fingers a half, fixed capacitors 11.2 um
     - -114.55
     - -117.23, -120.78
     - 2.60
     - 1.497
     - 52.4 to 110.5
     - 9.03
     - 2.55
   * - G: F with ratio 15.2, kept
     - -114.15
     - -116.77, -120.29
     - 2.39
     - 1.461
     - 55.9 to 110.8
     - 9.76
     - 2.42

The stress column of the first row is the old figure, of the core pair and the LSB switch alone. From A on it also holds the varactor gates against vtune and the buffer followers' gates, and its largest pair is the gate of varactor segment 0 against vtune at 1.05 V. That gate sits at vss and follows the swing through its series capacitor, so the swing that phase noise asks for is bounded here and not by the core, whose own figure was 1.30 V in G.

Halving the varactor's finger count at the same width (A) cut its rf-mode substrate loss, but with the larger swing each segment's transition is smeared over about 0.5 V, so KVCO and the tuning of each band fell, and the coverage margin at slow with it (C). The varactor was made larger again with its wide fingers (C, D), which brought the coverage margin back and lowered the coupling of segment 0, but raised KVCO at 0.6 V and with it the tune source's term (-119.5 dBc/Hz in D). The bank's bias resistors of rppd (about 20 kOhm a side) became rhigh of the same size (about 100 kOhm), and the Rp of the point rose from 462 to 476 ohm (E). The largest step was the pair: 12 fingers a half where 16 stood gave less capacitance and less rf-mode loss in the pair, so the fixed capacitors took its place in the tank, and the noise factor fell from 9.5 to 8.8 at a larger swing (F). That swing took the stress figure to 1.497 V, so the tail came back to 15.2 reference units (G, 4.25 mA at fast). A pair of 10 fingers a half at ratio 14 gave a start-up margin of only 2.15 at slow and was not kept.

In G the worst point is band 000 at 0.6 V at fast, -114.15 dBc/Hz, where the tune source's term is -119.2 at a local KVCO of 116 MHz/V. At 0.2 V the tank term is -116.8 with a noise factor of 8.2, a loaded Q of 6.9, 502 ohm and 2.39 Vpp, and the pair's flicker term -120.3. The tail's current at the balanced point is 2.9% below 15.2 times the reference at slow_cold, with 333 mV across it (start-up bench, tail_saturation row).

The crossing of slow transistors with fast passives then missed coverage by 16.7 MHz, with its lowest band stopping at 2.377 GHz, where fast transistors with slow passives kept 29.7 MHz above 2.50 GHz (coverage bench, records/crossings.toml). The wider pair spread had moved the bands up more at fast than at slow. The fixed capacitors went from 11.2 to 11.5 um, which lowered the bands by about 24 MHz and left 1.1 and 3.5 MHz at the two passive crossings, and lengthened the tank lines from 133.7 to 139.0 um, whose figures the top level now carries.

make pn-budget on the final circuit (fixed capacitors of 11.53 um, buffer coupling of 3.5 um, below) puts the worst point of tt and fast_cold at band 000 and 0.2 V, and of slow, slow_cold and fast at band 000 and 0.6 V, with -114.44 dBc/Hz at fast as the worst of all. There the tank loses 1.999 mS at the carrier with the tail off, where it lost 2.185 mS before: the coil 1.370 mS (68.5%), the varactor segments 0.462 mS, the core pair 0.109 mS, the bank 0.027 mS, the tank wiring 0.026 mS and the buffer 0.003 mS. The varactors are still the largest loss after the coil, and the tune source's term (-119.4 dBc/Hz at a local KVCO of 113 MHz/V) is now the largest term after the tank's (-117.4).

Follower gates at slow_cold and 1.32 V
--------------------------------------

make crossings on the new circuit gave a stress figure of 1.615 V at slow_cold and 1.32 V, band 000, where the five corners stayed below 1.47 V. It was the buffer followers' gates against vss: their bias from the sink diode and its 8 kOhm reaches 1.108 V there (0.94 V at slow), and the 7.5 um coupling capacitors passed about 0.85 of each side's swing to the gates, whose input capacitance the follower bootstraps. The prescaler copy's tail, 26 mV above its saturation voltage at slow, leaves no room to lower the bias. The coupling capacitors are now 3.5 um, which pass about 0.57 of the swing: 1.449 V at that crossing and 0.65 Vpp of LO at slow band 111 (band bench, extracted; 4 um gave 1.486 V).

The same run's coverage bench at fast transistors and slow passives found no eleventh rise of band 111 at 1.0 V inside its 15 ns record, because that band oscillates at 2.193 GHz there. The record now runs to 16 ns, so that 11 rises from 10 ns fit down to about 2.0 GHz.

Power-down transient at slow_cold and 1.32 V
--------------------------------------------

The power-down bench stopped at 7.75 ns at slow_cold and 1.32 V with a time step of 1e-22 s, at a breakpoint of the tank's trrandom noise source, with the tank passive and its rf-mode devices off. A largest step of 0.1 ns did not help, Gear integration stopped at 87.6 ns instead, and Gear with a relative tolerance of 1e-3 passed there but stopped at slow_cold and 1.08 V. A shunt of 1e12 ohm on every node passed but moved the figure. The power-down bench needs no oscillation, so it now sets the noise source's amplitude to zero and its step to 1 us, and keeps the trapezoidal rule. The five corners then give the same current within 1.1 nA (0.308 uA at fast), and slow_cold at 1.32 V gives 0.0013 uA.

Coverage with the tune pin held
-------------------------------

The coverage bench drove vtune through the 10 kOhm source alone. The varactors draw a common current at twice the oscillation frequency from vtune, and the bare line let the pin follow it, which raised every band edge: with fast transistors and slow passives band 000 at 0.2 V ran at 2.502 GHz on the bare line (make crossings of 2026-12-25) and at 2.4787 GHz with the pin held, 0.9% lower. In use the loop filter's last capacitor holds the pin, so the bench now has 20 pF of cap_cmim there. With the pin held, band 000 at 0.2 V reached only 2.4787 GHz with fast transistors and slow passives, a coverage margin of -21.3 MHz, and the lowest band stopped at 2.3543 GHz with slow transistors and fast passives, 5.7 MHz inside (coverage bench, extracted, signoff sim of records/crossings.toml at all seven corners on the circuits of commit 3a1ffef). The five sign-off corners kept 10.6 to 16.3 MHz, and the least overlap of adjacent bands was 15.7 MHz (bands 110 and 111 at slow). The two crossings need about 15 MHz more range than the bands had, so a shift of the fixed capacitance alone could not mend both.

The range from the top band at 0.2 V to the bottom band at 1.0 V grows with the switched capacitance against the fixed. The bank's unit capacitors went from 7.56 to 7.89 um (8.9% more area), each switch from 28.8 to 31.4 um so that the on-branch keeps its RC and its Q, and the fixed capacitors from 11.53 to 11.12 um to re-centre the bands. The varactor was left as it stood, because more of it raises KVCO at fast_cold band 000 and the tune source's phase-noise term with it. That first attempt met the row, with the tank wiring's series L and R of the previous layout still in the top level (signoff sim of the coverage bench at four corners, the band bench at fast_cold band 000, the start-up bench at five corners with eight samples and the phase_noise bench at fast band 000, extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - 7.89 um bank, 11.12 um fixed
   * - Coverage margin, ff transistors with wcs passives (MHz)
     - -21.3 (2.1846 to 2.4787 GHz)
     - 6.1 (2.1854 to 2.5061 GHz)
   * - Coverage margin, ss transistors with bcs passives (MHz)
     - 5.7 (2.3543 to 2.6509 GHz)
     - 4.8 (2.3552 to 2.6769 GHz)
   * - Coverage margin at slow (MHz)
     - 10.6
     - 8.4
   * - Coverage margin at fast_cold (MHz)
     - 16.3
     - 15.2
   * - KVCO at fast_cold band 000, highest (MHz/V)
     - 107.8
     - 111.0
   * - Start-up margin at slow, worst with mismatch
     - 2.39, 2.38
     - 2.39, 2.37
   * - Phase noise at fast band 000, worst of three tune points (dBc/Hz)
     - -114.4
     - -114.2

The before column gives the coverage bench with the pin held for the margins, and the CI run of 139e66b for the other rows. Fixed capacitors of 11.13 um then balanced the two passive crossings, and the wiring script's capacitance estimate took the new bank and fixed capacitors, which gave 4.49 and 4.78 pH and 0.0528 and 0.0631 ohm of series tank line at band 111. make crossings on that circuit met every row at the four crossings it then ran, and the CI run of commit a1bf21f met every row at the five corners, with a coverage margin of 8.4 MHz at slow, under the aim of 10 MHz that signoff/pending keeps. The larger steps take about 3.6 MHz from each overlap of adjacent bands, and KVCO at band 000 rises with the band's frequency, as f cubed.

Coverage at the cold passive crossing with mismatch
---------------------------------------------------

The band plan above was centred between the two passive crossings at 85 C, and no run took the band edges with mismatch. With slow transistors, fast passives, 1.08 V and -20 C, band 111 at 1.0 V ran at 2.3598 GHz, a coverage margin of 0.23 MHz, and with eight fixed-seed mismatch samples at 2.3576 to 2.3617 GHz, five of them above 2.36 GHz. Band 000 at 0.2 V with fast transistors, slow passives, 1.32 V and 85 C ran at 2.5051 GHz, and at 2.5016 GHz at its lowest sample. Cooling from 85 to -20 C raises band 111 by about 5 MHz with slow transistors and fast passives (coverage bench at both passive crossings at 1.08 and 1.32 V and -20 and 85 C, band edge bench (benches/band_edge.sp) of records/crossings.toml with eight samples, extracted, tune pin held, circuits of commit be2c854). The two worst samples left the plan about 0.1 MHz short of the range, so a shift of the fixed capacitance alone could not mend it.

The range grows with the bank's switched capacitance. Each attempt scales the switch with its capacitors so that the on-branch keeps its RC, and leaves the varactor as it stands, because more of it raises KVCO at fast_cold band 000. The tank's two fixed capacitors hold 740 to 750 fF per side together, where the estimates for attempts 1 and 3 took one of them, so their fixed-capacitor steps moved the bands about twice as far as planned. The figures are band 111 at 1.0 V at the cold crossing and band 000 at 0.2 V at the hot one, extracted, tune pin held:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Bank unit, switch, fixed capacitor (um)
     - Lowest band, bottom edge (GHz)
     - Highest band, top edge (GHz)
   * - Before
     - 7.89, 31.4, 11.13
     - 2.3598; 2.3576 to 2.3617
     - 2.5051; 2.5016 to 2.5080
   * - 1
     - 7.98, 32.16, 11.05
     - 2.3558 to 2.3588
     - 2.5072 to 2.5111
   * - 2
     - 7.98, 32.16, 11.13
     - 2.3527; 2.3502 to 2.3564
     - 2.5022; 2.4984 to 2.5077
   * - 3
     - 8.04, 32.64, 10.98
     - 2.3573
     - 2.5139
   * - 4, which stands
     - 8.04, 32.64, 11.05
     - 2.3529; 2.3510 to 2.3557
     - 2.5076; 2.5047 to 2.5118

A single figure is the run without mismatch, and a range the eight samples. Attempt 1 met both ends with 1.2 and 7.2 MHz to spare, off centre. Attempt 2 missed at the top by 1.6 MHz at one sample. Attempt 3 moved both ends up more than the estimate and was not run with mismatch. The spread of the eight samples differed from one extraction to the next, from 3.9 to 9.3 MHz at the top edge, so attempt 4 keeps about 7 MHz at each end without mismatch and 4.3 and 4.7 MHz at the worst samples. On attempt 4 the coverage margin is at least 7.09 MHz at both passive crossings over both supplies and both temperatures (7.09 with slow transistors and fast passives at 1.08 V and -20 C, 7.56 with fast transistors and slow passives at 1.32 V and 85 C), and 7.58 to 15.33 MHz at the five corners. The larger steps take about 1.6 MHz from the overlap of bands 011 and 100 at slow, which sets the coverage margin there: it falls from 8.39 MHz (the coverage bench on the circuits of be2c854, run again) to 7.58 MHz, 9.7% of that listed miss. KVCO at fast_cold band 000 rises from 111.0 to 111.4 MHz/V (band bench), the start-up margin at slow is 2.376 and 2.349 at its worst sample (was 2.386 and 2.371), phase noise at fast band 000 is -114.16 dBc/Hz at its worst tune point (was -114.18), and power-down at fast 0.307 uA (was 0.306), each by signoff sim of signoff/jamtank.toml on attempt 4, extracted. make crossings on attempt 4 (commit 52c7206) met every row at the four crossings but the power-down stretch, which the fast corner misses too, and met the three rows of records/crossings.toml; the clean-clone CI run of commit 01314d0 gave the same figures for the rows above.

Gate straps beside the bank switches' bands
-------------------------------------------

Each bank switch has its gate strapped on Metal3 at both ends, beside the Metal3 drain and source bands that carry the branch's current. Strap (0.695 um) and band (1.387 um) are both wider than 0.39 um and run side by side for 6.7 um, so the kit's M3.e asks 0.24 um between them, and they stood 0.225 um apart, 14 places in the seven branches. The sign-off's DRC passed them, because the kit's deck does not report a gap between two wide lines. The straps now end 0.25 um from the bands, with 0.02 um of Metal3 left beyond the Via2 bars, and make wide-spacing measures the wide-line rules on the built group in CI (README, Verification). The bands and the group's outline are unchanged, and the README gives the rows of the CI run at commit 675004a.
