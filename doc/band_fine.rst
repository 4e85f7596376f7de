KVCO on a fine tune grid
========================

The band bench samples the tune span in 50 mV steps. To check that this grid does not miss the peak of KVCO, `make band-fine` runs the same deck once on a 25 mV grid (0.15 to 1.05 V, 37 points) at the case where KVCO is highest, band 000 at fast_cold. It is not part of CI.

The run of 2026-12-26 on the circuits of commit 52c7206 (build/band_fine/run, extracted oscillator group) gives a highest KVCO of 112.1 MHz/V, between 0.525 and 0.55 V, and a lowest of 54.3 MHz/V over 0.2 to 1.0 V. The 50 mV grid of the band bench gives 111.4 and 56.0 MHz/V at the same case on the same circuits (CI run at commit 01314d0). The finer grid reads 0.7 MHz/V more at the peak, where 25 mV steps resolve a slope to about 2 MHz/V, and leaves 12.9 MHz/V of room below the limit of 125 MHz/V. The model's own band map, on a 10 mV grid, peaks at 128.1 MHz/V at the same case (doc/band_map_table.rst), so its KVCO figures are the model's and not a bound on the transistors.
