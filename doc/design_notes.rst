Design notes
============

Each note records a failure met while designing, its cause and its fix. Figures name the bench and corner that gave them, and all come from the schematic.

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

The phase_noise bench gives -94.7 to -95.4 dBc/Hz at 1 MHz at band 000 and -96.9 to -99.2 dBc/Hz at band 111 over the five corners, against the limit of -112 dBc/Hz. The tank term is -117.2 to -120.6 dBc/Hz and is not the cause. Two terms dominate, and both come from the 50 uA reference and its mirror of ratio 60.

- The tail term. A 150 uA step of tail current moves the frequency by -27 to -42 MHz/mA at tt, and the noise current into the tail node at 1 MHz is about 0.59 nA/rtHz, which alone gives -95.0 to -100.4 dBc/Hz. Moving the core wells from the tail node to vdd left the sensitivity at -30.5 MHz/mA (an analysis run at tt and band 111, not kept), so the cause is the amplitude dependence of the core and varactor capacitance, not the drain-to-well junctions.
- The gate-bias term. The taps are made by the mirror current in an rppd string, so their relative noise is that of the reference current, whatever the string resistance. Their 3.75 pF bypass corners at several MHz and does not help at 1 MHz. The term is -100.3 to -111.8 dBc/Hz, worst at vtune 0.6 V. With the taps made quiet (an analysis run with 10 nF ideal bypass, not kept), it fell below -128 dBc/Hz.

Filtering either path at 1 MHz needs a time constant of several hundred ns, which does not fit the 125 ns that the wake-up sequence gives the bias. The fix that is planned is a filter on the mirror gate line that is bypassed until core_en rises, a series switch in the tail drain in place of pulling the tail gate to vdd, and a larger reference current with a lower mirror ratio. None of these is built yet, so the row stays in signoff/pending.

Planted fault missed by the start-up margin
-------------------------------------------

The core pair with half its fingers loses gm but also about half its capacitance, so every band moves up by 170 to 280 MHz (coverage bench, tt) and the coil's parallel resistance rises with the frequency at the lowest band. The start-up margin at slow falls only from about 2.5 to 2.08, and to 2.04 in the worst of the eight fixed-seed mismatch samples, which still meets the limit of 2. The plan expected the start-up row to catch this fault, so that case (core_half_fingers_startup) stays in the configuration as a listed miss in signoff/pending. The same patch is caught by the coverage row (core_half_fingers_coverage), whose margin falls to -64 MHz at tt, because the lowest band no longer reaches 2.36 GHz.
