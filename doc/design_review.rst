Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand, with no simulation. Each finding below was checked against the plan and the kit's model files before the plan was changed. A second reading of the plan gave the cases C1 to C3, which are entered at the end with what this release did with them.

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
     - sequencer bench with runts of several widths and phases (not built yet, listed); the d_cosim check deck tb/jamtank_wake_logic_check.sp shows one 3 ns runt
   * - R10
     - About 35 us of simulated time over five corners may take 15 to 45 minutes on 8 cores.
     - medium
     - CPU time of each bench is measured and recorded in the README. Frequency points settle for 12 ns and measure 20 periods.
     - README, bench CPU times and CI wall time
   * - C1
     - Tail-current noise, multiplied by the mirror ratio of 60, reaches the frequency through the amplitude-dependent capacitance and was not in the phase-noise sum.
     - high
     - The phase_noise bench measures the frequency change for a 5% step of the reference current and adds the mirror gate-line noise, reference device and bench sink included, as FM through it. The term turned out to dominate, because the varactor taps are fed from the same mirror.
     - phase_noise bench, term pn_fm_reference
   * - C2
     - Nine tune points give slopes centred on 0.25 to 0.95 V and never the slope at 0.2 or 1.0 V, where KVCO is lowest.
     - medium
     - The band bench has 13 points, with 0.15, 0.25, 0.95 and 1.05 V, and takes central-difference slopes exactly at 0.2 and 1.0 V as well as the slopes between points.
     - band bench, kvco_min and kvco_max, and tests/test_kvco.py
   * - C3
     - LU.b and the wide-line spacing rules are measured only by the stock DRC, which might not apply them.
     - medium
     - An own measuring script of both rules will come with the layout, and the planted tie fault will be caught by it as well.
     - not built yet, listed in signoff/pending
