Crossing corners
================

The specification's ranges allow corners that the sign-off's five do not reach: fast transistors and hot at the lowest supply, slow transistors and cold at the highest supply, and the passives at one extreme against the transistors at the other. `make crossings` runs the startup, supply, powerdown, coverage and band benches once at each of them, outside CI, on the extracted oscillator group (second drawing, tank transistors in the kit's RF mode, the tank wiring's series L and R in the top level) with the buffer and coil as schematic. The passive crossings are corners of records/crossings.toml, which includes signoff/jamtank.toml. The figures below come from the run of 2026-12-25 at commit bfeec42, whose circuits and layout are those of commit 13c898b (build/crossings/fast_low_supply.log, slow_cold_high_supply.log and passives.log; the band figures are the worst of the eight bands), and are extracted.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - fast at 1.08 V (ff, 85 C, bcs)
     - slow_cold at 1.32 V (ss, -20 C, wcs)
     - ff, 1.32 V, 85 C, res and cap wcs
     - ss, 1.08 V, 85 C, res and cap bcs
   * - Coverage margin (MHz)
     - at least 0
     - 12.6 (bands 2.326 to 2.616 GHz)
     - 9.0 (bands 2.229 to 2.562 GHz)
     - 8.5 (bands 2.200 to 2.509 GHz)
     - 0.9 (bands 2.359 to 2.666 GHz)
   * - KVCO, lowest (MHz/V)
     - at least 25
     - 34.3
     - 32.7
     - 35.2
     - 48.0
   * - KVCO, highest (MHz/V)
     - at most 125
     - 112.4
     - 99.3
     - 100.1
     - 110.5
   * - Tank amplitude, lowest (mVpp)
     - at least 400
     - 1579
     - 1713
     - 1558
     - 1629
   * - LO swing, lowest (mVpp)
     - at least 250
     - 794
     - 1039
     - 905
     - 826
   * - Start-up margin, band 111 at 1.0 V
     - at least 2
     - 2.69
     - 2.90
     - 2.53
     - 2.53
   * - Supply current (mA)
     - at most 9
     - 4.98
     - 5.21
     - 5.42
     - 4.59
   * - Power-down current (uA)
     - at most 2
     - 0.25
     - 0.0005
     - 0.28
     - 0.015
   * - Largest terminal-pair voltage (V)
     - at most 1.5
     - 1.10
     - 1.37
     - 1.35
     - 1.12
   * - Prescaler copy tail above saturation (mV)
     - at least 0
     - 129
     - 207
     - 302
     - 28

Every row is met at all four crossings, coverage too. The least margin is 0.9 MHz with slow transistors and fast passives, where the lowest band stops at 2.359 GHz at 1.0 V. The first drawing missed coverage at both passive crossings (-32.7 and -0.5 MHz); the larger varactor and the re-centred bank and fixed capacitor of the second drawing (doc/design_notes.rst) bring both in. Power-down at fast misses the stretch limit of 0.2 uA at the crossings as at the fast corner, and stretch rows gate nothing.
