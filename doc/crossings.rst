Crossing corners
================

The specification's ranges allow corners that the sign-off's five do not reach: fast transistors and hot at the lowest supply, and the passives at one extreme against the transistors at the other. `make crossings` runs the startup, supply, powerdown, coverage and band benches once at each of them, outside CI, on the extracted oscillator group with the buffer and coil as schematic. The passive crossings are corners of records/crossings.toml, which includes signoff/jamtank.toml. The figures below come from the run of 2026-12-24 on the commit that introduced this page (build/crossings/fast_low_supply.log and build/crossings/passives.log, the band figures the worst of the eight bands), and are extracted.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - fast at 1.08 V (ff, 85 C, bcs)
     - ff, 1.32 V, 85 C, res and cap wcs
     - ss, 1.08 V, 85 C, res and cap bcs
   * - Coverage margin (MHz)
     - at least 0
     - 9.6
     - -32.7 (bands 2.203 to 2.467 GHz)
     - -0.5 (bands 2.361 to 2.631 GHz)
   * - KVCO, lowest (MHz/V)
     - at least 25
     - 30.4
     - 35.2
     - 43.4
   * - KVCO, highest (MHz/V)
     - at most 125
     - 82.7
     - 65.5
     - 86.4
   * - Tank amplitude, lowest (mVpp)
     - at least 400
     - 1939
     - 1897
     - 1975
   * - LO swing, lowest (mVpp)
     - at least 250
     - 927
     - 1076
     - 952
   * - Start-up margin, band 111 at 1.0 V
     - at least 2
     - 3.30
     - 3.07
     - 3.13
   * - Supply current (mA)
     - at most 9
     - 4.88
     - 5.34
     - 4.52
   * - Power-down current (uA)
     - at most 2
     - 0.25
     - 0.28
     - 0.015
   * - Largest terminal-pair voltage (V)
     - at most 1.5
     - 1.11
     - 1.36
     - 1.14
   * - Prescaler copy tail above saturation (mV)
     - at least 0
     - 136
     - 312
     - 32

Every block keeps working at the three crossings. The coverage row is missed at both passive crossings. With the caps at wcs and fast transistors the highest band reaches only 2.467 GHz at 0.2 V, and with the caps at bcs and slow transistors the lowest band stops at 2.361 GHz, so the bands would need about 35 MHz more range in all, which the 8 bands and the varactor's span do not give. The case is listed in signoff/pending and not kept as a row, because a fix needs a wider varactor or more band steps, and with them new layout.
