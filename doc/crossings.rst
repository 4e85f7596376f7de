Crossing corners
================

The specification's ranges allow corners that the sign-off's five do not reach: fast transistors and hot at the lowest supply, slow transistors and cold at the highest supply, and the passives at one extreme against the transistors at the other. `make crossings` runs the startup, supply, powerdown, coverage and band benches once at each of them, outside CI, on the extracted oscillator group (tank transistors in the kit's RF mode, the tank wiring's series L and R in the top level) with the buffer and coil as schematic. The passive crossings are corners of records/crossings.toml, which includes signoff/jamtank.toml and holds the coverage row at both of them. The coverage bench holds the tune pin with 20 pF behind the 10 kOhm source. The figures below come from the run of 2026-12-26 on the circuits of commit 0b5831f (build/crossings/fast_low_supply.log, slow_cold_high_supply.log and passives.log; the band figures are the worst of the eight bands), and are extracted.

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
     - 13.3 (bands 2.321 to 2.627 GHz)
     - 9.6 (bands 2.217 to 2.555 GHz)
     - 5.1 (bands 2.185 to 2.505 GHz)
     - 5.5 (bands 2.355 to 2.676 GHz)
   * - KVCO, lowest (MHz/V)
     - at least 25
     - 37.2
     - 49.4
     - 45.5
     - 48.6
   * - KVCO, highest (MHz/V)
     - at most 125
     - 110.2
     - 96.7
     - 91.5
     - 111.4
   * - Tank amplitude, lowest (mVpp)
     - at least 400
     - 2013
     - 2130
     - 1968
     - 2058
   * - LO swing, lowest (mVpp)
     - at least 250
     - 558
     - 787
     - 683
     - 583
   * - Start-up margin, band 111 at 1.0 V
     - at least 2
     - 2.81
     - 2.97
     - 2.61
     - 2.62
   * - Supply current (mA)
     - at most 9
     - 5.85
     - 6.09
     - 6.30
     - 5.44
   * - Power-down current (uA)
     - at most 2
     - 0.28
     - 0.0008
     - 0.31
     - 0.017
   * - Largest terminal-pair voltage (V)
     - at most 1.5
     - 1.43
     - 1.47
     - 1.45
     - 1.44
   * - Prescaler copy tail above saturation (mV)
     - at least 0
     - 141
     - 224
     - 313
     - 43
   * - Tail current against 15.2 times the reference (%)
     - within 5
     - -2.4
     - -1.0
     - -2.6
     - -2.3
   * - Lowest band's small-signal resonance (GHz)
     - at most 2.36
     - 2.322
     - 2.203
     - 2.188
     - 2.346

Every row is met at all four crossings. The least coverage margins are at the two passive crossings: 5.1 MHz with fast transistors and slow passives, whose highest band reaches 2.505 GHz at 0.2 V, and 5.5 MHz with slow transistors and fast passives, whose lowest band stops at 2.355 GHz at 1.0 V. The bank's unit capacitors and the fixed capacitors are sized to leave about the same margin at both (doc/design_notes.rst). The largest terminal-pair voltage is varactor segment 0's gate against vtune at 1.05 V in band 000, 1.47 V at slow_cold and 1.32 V. Power-down at fast misses the stretch limit of 0.2 uA at the crossings as at the fast corner, and stretch rows gate nothing.
