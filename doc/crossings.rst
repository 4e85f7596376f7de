Crossing corners
================

The specification's ranges allow corners that the sign-off's five do not reach: fast transistors and hot at the lowest supply, slow transistors and cold at the highest supply, and the passives at one extreme against the transistors at the other, over the whole supply and temperature ranges. `make crossings` runs the startup, supply, powerdown, coverage and band benches once at each of them, outside CI, on the extracted oscillator group (tank transistors in the kit's RF mode, the tank wiring's series L and R in the top level) with the buffer and coil as schematic. The passive crossings are corners of records/crossings.toml, which includes signoff/jamtank.toml and holds three rows of its own: the coverage margin at both passive crossings at 1.08 and 1.32 V and -20 and 85 C, and the band plan's two ends with eight fixed-seed mismatch samples, each where it has the least room. The coverage and band edge benches hold the tune pin with 20 pF behind the 10 kOhm source. The figures below come from the run of 2026-12-26 on the circuits of commit 52c7206 (build/crossings/fast_low_supply.log, slow_cold_high_supply.log, passives.log, lowest_edge.log and highest_edge.log; the band figures are the worst of the eight bands), and are extracted. At the passive crossings every bench but coverage runs at the corner's own supply and temperature.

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
     - 13.6 (bands 2.315 to 2.628 GHz)
     - 8.8 (bands 2.210 to 2.558 GHz)
     - 7.6 (bands 2.178 to 2.508 GHz)
     - 12.3 (bands 2.348 to 2.678 GHz)
   * - KVCO, lowest (MHz/V)
     - at least 25
     - 37.7
     - 46.7
     - 44.6
     - 49.7
   * - KVCO, highest (MHz/V)
     - at most 125
     - 110.5
     - 97.2
     - 91.5
     - 112.2
   * - Tank amplitude, lowest (mVpp)
     - at least 400
     - 2007
     - 2122
     - 1961
     - 2051
   * - LO swing, lowest (mVpp)
     - at least 250
     - 557
     - 784
     - 680
     - 582
   * - Start-up margin, band 111 at 1.0 V
     - at least 2
     - 2.80
     - 2.95
     - 2.59
     - 2.60
   * - Supply current (mA)
     - at most 9
     - 5.85
     - 6.09
     - 6.30
     - 5.44
   * - Power-down current (uA)
     - at most 2
     - 0.28
     - 0.0010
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
     - 2.316
     - 2.196
     - 2.181
     - 2.339

Every row but the power-down stretch is met at all four crossings. The powerdown_current_stretch row of 0.2 uA is missed with fast transistors at 85 C, 0.28 and 0.31 uA, as at the fast corner, and stretch rows gate nothing. The largest terminal-pair voltage is varactor segment 0's gate against vtune in band 000, 1.47 V at slow_cold and 1.32 V.

The coverage margin at the passive crossings over the supply and temperature ranges (MHz, coverage_margin_passive_crossings, coverage bench, with the band plan's lowest and highest frequency):

.. list-table::
   :header-rows: 1

   * - Passives against transistors
     - 1.08 V, -20 C
     - 1.32 V, -20 C
     - 1.08 V, 85 C
     - 1.32 V, 85 C
   * - ff transistors, res, cap and hbt wcs
     - 11.6 (2.184 to 2.522 GHz)
     - 10.6 (2.182 to 2.516 GHz)
     - 9.4 (2.179 to 2.512 GHz)
     - 7.6 (2.178 to 2.508 GHz)
   * - ss transistors, res, cap and hbt bcs
     - 7.1 (2.353 to 2.689 GHz)
     - 11.9 (2.348 to 2.680 GHz)
     - 12.3 (2.348 to 2.678 GHz)
     - 12.4 (2.344 to 2.670 GHz)

The least room is with slow transistors and fast passives at 1.08 V and -20 C, where the lowest band stops at 2.3529 GHz, and with fast transistors and slow passives at 1.32 V and 85 C, where the highest band reaches 2.5076 GHz. Cooling raises the bands with slow transistors and fast passives by about 5 MHz at 1.08 V.

The band plan's two ends at those two crossings, with eight fixed-seed mismatch samples:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Condition
     - Without mismatch (coverage bench)
     - Eight mismatch samples (band edge bench)
   * - lowest_edge_mismatch: band 111 at 1.0 V (GHz)
     - at most 2.36
     - ss, res, cap and hbt bcs, 1.08 V, -20 C
     - 2.3529
     - 2.3510 to 2.3557
   * - highest_edge_mismatch: band 000 at 0.2 V (GHz)
     - at least 2.50
     - ff, res, cap and hbt wcs, 1.32 V, 85 C
     - 2.5076
     - 2.5047 to 2.5118

Both rows hold at every sample, with 4.3 MHz to spare at the bottom and 4.7 MHz at the top. The bank's unit capacitors and the fixed capacitors are sized to leave about the same room at both ends.
