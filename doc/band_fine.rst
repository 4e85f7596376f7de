KVCO on a fine tune grid
========================

The band bench samples the tune span in 50 mV steps. To check that this grid does not miss the peak of KVCO, `make band-fine` runs the same deck once on a 25 mV grid (0.15 to 1.05 V, 37 points) at the case where KVCO is highest, band 000 at fast_cold. It is not part of CI.

The run of 2026-12-24 (build/band_fine/run, extracted oscillator group) gives a highest KVCO of 88.2 MHz/V, between 0.4 and 0.425 V, and a lowest of 47.8 MHz/V over 0.2 to 1.0 V. The 50 mV grid of the band bench gives 86.4 and 48.4 MHz/V at the same case on the same netlist, so the coarser grid reads the peak 1.8 MHz/V low, against 36.8 MHz/V of room below the limit of 125 MHz/V.
