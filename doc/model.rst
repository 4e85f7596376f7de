Real-number model
=================

rtl/jamtank_model.sv is a SystemVerilog real-number model of the macro for system simulation. It gives the oscillation frequency from the band code and the tune voltage, the KVCO, the tank amplitude with its flag at 400 mVpp, and the wake-up behaviour of the tank under the sequencer's outputs. Every number comes from a parameter file that the model bench writes at each corner, and none is typed into the model.

Equations
---------

All capacitances are per side of the tank, and L is half the differential inductance.

.. code-block:: text

   f     = 1 / (2 pi sqrt(L (C_fixed + C_core(A) + C_bank(b) + C_var(vtune, A))))
   A     = 2 (2 / pi) I_tail Rp(f), limited to the swing the headroom allows   (peak-to-peak)
   KVCO  = -df / dvtune                                                          (positive when f falls)
   flag  = A >= 400 mVpp

Rp = 2 / G(f) is the differential parallel resistance of the tank, with G its loss per side. The pair delivers less than (2 / pi) I_tail at its fundamental once its headroom runs out, so the model takes the pair's fundamental current i_core(A) measured under drive, and A is where i_core(A) = G A / 4, or (8 / pi) I_tail / G if that is smaller. A is found by iteration, because C_core and C_var depend on it and G depends on f. After core_en rises, the envelope grows from the tank's kT/C noise at the small-signal rate sigma = -G_on / (2 C) of its band, and stops at the steady amplitude. The flag falls at once when core_en or en falls. The model also counts clk_ref edges from en with the sequencer's counts (two synchronizer stages, 8 bias cycles, 4 core cycles) and reports the time from en to ready, so that the sequencer testbench can compare the two.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref, en
     - input
     - Reference clock and enable, as the sequencer sees them
   * - bias_en, settle, core_en
     - input
     - The sequencer's outputs
   * - band[2:0], vtune
     - input
     - Band code and tune voltage (real)
   * - freq_hz, kvco_hz_per_v
     - output
     - Steady-state frequency and KVCO at the band code and tune voltage
   * - amplitude_vpp, amplitude_ok
     - output
     - Envelope of the differential tank voltage and its flag
   * - settled
     - output
     - Envelope within 10% of its final value, with bias_en high and settle low
   * - ready_ns
     - output
     - Time from en to ready by the sequencer's counts

The parameter file is named by the parameter PARAMETERS or by the plusarg +jamtank_parameters=FILE. Its lines are a name and a value, with indices after dots (c_var_f.2.5), because Icarus reads an underscore as part of a number. The model stops with $fatal on a missing file, an unreadable line, an unknown name, an index out of range, a wrong count or an uneven grid.

Parameter extraction
--------------------

The model bench (scripts/model_bench.py, a command bench of signoff/jamtank.toml) runs at every corner on the sign-off's header and cells, with the drawn group as its extracted netlist and its children as schematics. Its decks are run by ngspice with the sign-off's header and cells inserted after the title line.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - benches/model_tank.sp
     - Whole macro, tail off, .ac of the differential tank admittance at every band code (vtune 0.6 V) and at eleven tune voltages (band 000), then with the tail on
     - L and the tank capacitance from a fit of B = w C - 1 / (w L), C_bank per code, the loss G per code at 2.2 to 2.7 GHz, the growth rate per code
   * - benches/model_drive.sp
     - Schematic core with its tail, and the schematic varactor, each driven by a differential sine at 2.45 GHz of 1.2 to 2.8 Vpp and at 0.1 to 1.1 V of vtune
     - C_var(vtune, A), the small-signal varactor, the core's capacitance with the tail off, and I_tail from the operating point
   * - benches/model_macro.sp
     - Whole macro, band 000, vtune 0.6 V held as in the band deck, with a floating differential sine across the tank at 1.2 to 2.8 Vpp
     - C_core(A), as what the running pair adds beyond the small-signal tank, and the pair's fundamental current i_core(A)

Four choices need a word, because each moved the error by 0.2 to 0.8% (doc/design_notes.rst gives the runs).

- C_core(A) and i_core(A) come from the whole macro with the drawn group, and not from the schematic core. The schematic core gave frequencies 0.4 to 0.8% low at tt.
- The drive is floating, so that the coil's centre tap sets the tank's common mode at twice the frequency as in the running oscillator. With each side driven from ground, the amplitude came out 4% low at tt and 8% low at fast.
- The harmonic currents that the drive absorbs flow into the tank in the running oscillator, and their reactive power lowers the frequency (Groszkowski). Their share, sum(n / (n^2 - 1) |I_n|^2) / (w^2 C |V_1|^2) for n = 3 and 5, is added to C_core(A). It is about 0.25% of the tank capacitance at tt (drive at 2.5222 GHz and 2.22 Vpp, extracted group).
- The tune line is held through about 80 Ohm, as in the band deck, because the varactors draw a common current at 2f from vtune, and a bare 10 kOhm line lets the pin follow it, which raises the frequency.

The varactor's change with vtune comes from the schematic under drive, scaled by the ratio of the extracted group's small-signal tuning to the schematic's (0.94 at tt on the second drawing, make model-params of 2026-12-25; 0.84 on the first), because the drawn varactor's gate nodes carry wiring that the schematic lacks. On the second drawing the balance sets the amplitude at every band and loss point at tt, slow, fast and fast_cold, and the current-limited bound (8 / pi) I_tail / G sets it at every point at slow_cold (the parameter sets that the model bench wrote in the CI run at commit e9ea81f, extracted group, each band's loss at 2.2 to 2.7 GHz put through both bounds by a one-off script outside the project). On the first drawing the bound set it at some band codes and tune voltages at tt and slow (CI run at commit af45ec4).

Comparison
----------

The bench runs the model in Icarus (tb/jamtank_model_grid.sv) on a 10 mV grid from 0.15 to 1.05 V at every band code, and the macro's band deck (benches/band.sp) at bands 000, 011 and 111 on a grid of 0.2, 0.6 and 1.0 V. It prints the worst error of the nine points as freq_error_pct, the least overlap of adjacent bands over 0.2 to 1.0 V as band_overlap_mhz, and the model's own KVCO and coverage margin. The row model_agreement holds the error to 0.5% at every corner. In the CI run at commit e9ea81f the worst error was 0.31% (slow_cold), and every model figure ran against the extracted group of the second drawing. The own row model_band_overlap holds the overlap above 0 MHz, and catches the planted fault of an LSB capacitor at four times its area.

`make band-map` runs the model bench at every corner and records the whole 10 mV band map in records/band_map.csv and its table in doc/band_map_table.rst. `make model-params` writes the tt parameters used by the sequencer testbench into tb/jamtank_model_tt.params.
