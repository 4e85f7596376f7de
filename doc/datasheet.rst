jamtank: 2.4 GHz LC VCO for Bluetooth Low Energy
=================================================

jamtank is an LC voltage-controlled oscillator hard macro on IHP SG13G2 for the synthesizer of a Bluetooth Low Energy radio. It covers 2.36 to 2.50 GHz at every corner with a KVCO between 25 and 125 MHz/V, so that the loop gain of the synthesizer stays steady. Coarse steps come from a 3-bit binary-weighted bank of cap_cmim capacitors switched by sg13_lv NMOS, and fine tuning from a small sg13_lv PMOS varactor coupled through series cap_cmim capacitors. A PMOS cross-coupled pair, fed from a PMOS tail mirror at vdd, drives a tank whose coil centre tap sits at vss. A differential source follower buffers the tank into the prescaler. The macro powers down to below 0.32 uA, and a wake-up sequencer brings it from enable to a settled oscillation in 437.5 ns or less.

Block diagram
-------------

.. code-block:: text

                vdd
                 |
      iref --[ tail mirror, filtered gate line ]---- ibuf ---------+
     bias_en     |  core_en   settle    ivar --+                   |
                 | tail                        |                   |
            [ core: PMOS pair ]                |                   |
              tankp       tankn                |                   |
         +-----+-----+-----+------+            |                   |
         |     |     |     |      |            |                   |
      [coil] [fixed] [bank]  [varactor, filtered taps]-- vtune  [buffer] -- lop, lon
      ct=vss   MIM   b2 b1 b0                                   source followers

       en, clk_ref, rst_n --> [ sequencer ] --> bias_en, settle, core_en, ready

The oscillator group (core, tail, bank, varactor and fixed capacitor) is the drawn layout, 496.4 by 198.9 um, with the core pair at the coil pins and two 12 um tank lines of TopMetal2 over TopMetal1. The coil and the buffer are not drawn. The sequencer is synthesised logic on the logic supply.

.. image:: jamtank_oscillator_layout.png
   :width: 300

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - iref
     - input
     - 275 uA reference current, sunk by the SoC's bias block. Opened in power-down
   * - vtune
     - input
     - Tune voltage, 0.2 to 1.0 V. The frequency falls as vtune rises
   * - b2, b1, b0
     - input
     - Band code. 000 is the highest band, 111 the lowest
   * - bias_en
     - input
     - Bias legs, varactor taps and bank divider on
   * - settle
     - input
     - High while the bias settles. It shorts the filter resistors of the tail gate line and the varactor taps
   * - core_en
     - input
     - Core tail on
   * - tankp, tankn
     - inout
     - Coil pins on TopMetal2, at the bottom end of the tank lines over the middle of the core pair
   * - lop, lon
     - output
     - Buffered LO, AC-coupled into the prescaler input

The sequencer (rtl/jamtank_sequencer.sv) has the ports clk_ref (32 MHz reference), rst_n, en, and the outputs bias_en, settle, core_en and ready. Every digital input swings between vss and vdd.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Reference current into iref
     -
     - 275
     -
     - uA
   * - Tune voltage
     - 0.2
     -
     - 1.0
     - V
   * - Reference clock clk_ref
     -
     - 32
     -
     - MHz
   * - Coil, differential inductance at 2.4 GHz
     -
     - 4.11
     -
     - nH
   * - Coil Q at 2.4 GHz
     -
     - 10
     -
     -

Electrical characteristics
--------------------------

Min and max are over the five corners, tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C, wcs), slow_cold (ss, 1.08 V, -20 C, wcs), fast (ff, 1.32 V, 85 C, bcs) and fast_cold (ff, 1.32 V, -20 C, bcs), and Typ is tt. Every figure is from transistors with the oscillator group extracted, except the two model rows, which compare the model with those transistors. Every figure is from the CI run of .ci/run in a clean clone at commit 675004a (spec/values.csv of signoff/jamtank.toml), with the tank's transistors in the kit's RF mode and the tank wiring's series L and R in the top level. Every row of the specification that the table holds is met. The band edges and the coverage margin are taken with the tune pin held by 20 pF behind the 10 kOhm source, as the integration notes ask.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Bench
   * - Lowest band edge, 0.2 to 1.0 V
     - 2.208
     - 2.260
     - 2.315
     - GHz
     - coverage
   * - Highest band edge, 0.2 to 1.0 V
     - 2.555
     - 2.594
     - 2.632
     - GHz
     - coverage
   * - Coverage margin inside 2.36 to 2.50 GHz
     - 7.6
     - 11.5
     - 15.3
     - MHz
     - coverage
   * - KVCO, every band, 0.2 to 1.0 V
     - 37.6
     - 48.7 to 103.6
     - 111.5
     - MHz/V
     - band
   * - Differential tank amplitude
     - 1903
     - 2078
     - 
     - mVpp
     - band
   * - LO swing at the prescaler input
     - 621
     - 673
     - 
     - mVpp
     - band
   * - Start-up margin, band 111 at 1.0 V
     - 2.38
     - 2.83
     - 3.36
     - 
     - startup
   * - Start-up margin with mismatch, slow
     - 2.35
     - 
     - 
     - 
     - startup, 8 samples
   * - Wake-up, en to ready
     - 419.9
     - 420.0
     - 420.1
     - ns
     - wakeup
   * - Amplitude error from ready on
     - 
     - 0.66
     - 1.61
     - %
     - wakeup
   * - Phase noise at 1 MHz, estimate
     - 
     - -114.9
     - -114.1
     - dBc/Hz
     - phase_noise
   * - Supply current, tt
     - 
     - 5.99
     - 6.08
     - mA
     - supply, max with mismatch
   * - Power-down current
     - 
     - 0.006
     - 0.31
     - uA
     - powerdown
   * - Tail current against 15.2 times iref, balanced point
     - -2.9
     - -1.5
     - -1.0
     - %
     - startup
   * - Largest terminal-pair voltage: core, bank switch, varactor gates, follower gates
     - 
     - 1.45
     - 1.46
     - V
     - band
   * - Model frequency against transistors, 9 points
     - 
     - 0.12
     - 0.31
     - %
     - model
   * - Overlap of adjacent bands, tune pin held
     - 11.5
     - 20.7
     - 28.8
     - MHz
     - coverage
   * - Overlap of adjacent bands, model
     - 15.2
     - 22.5
     - 29.8
     - MHz
     - model

The specification's ranges also cross the passives against the transistors. With the tune pin held, the coverage margin there is at least 7.1 MHz over 1.08 to 1.32 V and -20 to 85 C, the least with ss transistors, bcs passives, 1.08 V and -20 C, where the lowest band stops at 2.3529 GHz. Over eight fixed-seed mismatch samples the lowest band at 1.0 V stays at or below 2.3557 GHz there, and the highest band at 0.2 V at or above 2.5047 GHz with ff transistors, wcs passives, 1.32 V and 85 C (make crossings of 2026-12-26 on the circuits of commit 52c7206, extracted group, doc/crossings.rst).

Frequency against vtune for every band at tt, slow and fast (extracted group, band bench, CI run at commit 675004a):

.. image:: plots/tuning.png

KVCO against vtune at tt, with the lowest and highest values at slow and fast (extracted group, band bench, CI run at commit 675004a):

.. image:: plots/kvco.png

Wake-up
-------

.. list-table::
   :header-rows: 1

   * - Step
     - Condition
     - Time from en, worst
   * - bias_en and settle rise
     - en synchronized by two flip-flops
     - 62.5 ns
   * - core_en rises
     - 8 clk_ref cycles after bias_en
     - 312.5 ns
   * - settle falls
     - 2 cycles after core_en
     - 375 ns
   * - ready rises
     - 4 cycles after core_en
     - 437.5 ns

A low en clears every output at once, with the clock stopped or running, and any low pulse on en that reaches the outputs restarts the whole count. The wakeup bench (CI run at commit 675004a), with the sequencer co-simulated through d_cosim and the oscillator group extracted, measures ready 420 ns after en and the tank amplitude within 1.6% of its final value from ready on (worst corner, fast).

.. image:: plots/wakeup.png

Phase noise
-----------

The phase noise at 1 MHz offset is an estimate from .noise of the running tank's operating points and a Leeson fit, because ngspice has no periodic noise analysis. The worst case is band 000, at vtune 0.2 V at tt, slow_cold and fast_cold and at 0.6 V at slow and fast, where KVCO peaks and the tune source's term rises. The terms of the worst point at tt and slow (extracted group, phase_noise bench, CI run at commit 675004a):

.. image:: plots/phase_noise.png

Band map
--------

The band map of every corner on a 10 mV grid comes from the real-number model (`make band-map`, records/band_map.csv). Its table of band edges and KVCO is in doc/band_map_table.rst. At tt the bands step by 48 MHz at the top and 35 MHz at the bottom (at 0.2 V), and each band tunes over 55 to 76 MHz between 0.2 and 1.0 V (model, make band-map of 2026-12-26 on the circuits of commit 52c7206, extracted group). The model's KVCO on its 10 mV grid peaks at 128.1 MHz/V at fast_cold band 000, where the transistors give 112.1 MHz/V on a 25 mV grid (doc/band_fine.rst) and 111.5 MHz/V on the band bench's 50 mV grid, so the map's KVCO figures are the model's and the table above holds the macro's.

Real-number model
-----------------

rtl/jamtank_model.sv gives the frequency, KVCO, amplitude and its flag, and the wake-up time, from a parameter file that the model bench extracts at each corner. doc/model.rst describes its equations, ports and parameters.

Integration notes
-----------------

- The tune line must be held at low impedance at twice the oscillation frequency, close to the pin. The varactors draw a common current at 2f from vtune, and a bare 10 kOhm line lets the pin follow it, which raises the frequency. The loop filter's last capacitor should sit next to the macro.
- The band code is the only selection, and must be set while the loop is open. With the tune pin held, adjacent bands overlap by at least 11.5 MHz over 0.2 to 1.0 V, the least being bands 110 and 111 at slow (band edges of the coverage bench, extracted group, CI run at commit 675004a). The model's overlap in the table is the model's and no bound on the macro, because the model is held to the transistors only within 0.5% of frequency, about 11 MHz at the lowest bands.
- iref must be a sink of 275 uA. In power-down the macro opens the reference branch, so the sink draws nothing through the macro.
- The coil connects to tankp and tankn on TopMetal2, at the core's end of the tank lines, with its centre tap on vss. The rows hold 4.6 and 4.9 pH and 0.053 and 0.063 ohm of tank line in series with each side (scripts/tank_wiring.py on the built layout), which a coil model should not count twice. The model and every row assume a coil of 4 nH differential with a Q of 10 at 2.4 GHz.
- lop and lon are AC-coupled into the prescaler, whose inputs should be biased near vdd - 0.3 V.
- The sequencer runs from the 32 MHz reference. Its counts are parameters of rtl/jamtank_sequencer.sv. The flow (flow/run) closes it at the slow and fast corners with a 5% derate.

Verification
------------

Every figure above names its bench and comes from the extracted oscillator group, with the coil, buffer and bench parts as schematic. The plots are made by scripts/datasheet_plots.py from the sign-off folder of the same CI run (build/signoff/jamtank). The specification's rows that are not met stand in signoff/pending, with their reasons, and are listed in the README.
