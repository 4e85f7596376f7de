Phase-noise estimate
====================

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the phase noise of jamtank is an estimate from .noise and a Leeson fit. The phase_noise bench makes it at bands 000 and 111 and at tune voltages of 0.2, 0.6 and 1.0 V. scripts/leeson.py sums the terms, and every term is printed beside the total (pn_tank and pn_fm_NAME, in dBc/Hz).

Tank term
---------

The carrier frequency f0 and the differential tank amplitude come from a transient at the point. The tank's parallel conductance G and its loaded Q come from .ac with the tail off, at f0 and 0.5% either side, with Q = (f0 / 2G) dB/df. The noise factor is F = i_n^2 / (4kT G), where i_n is the input-referred noise current across the tank from .noise of the running macro at its balanced operating point. Note that the balanced point has the full small-signal gm of the pair, which makes F higher than its cycle average, so the tank term is pessimistic. The term is

    L_tank = (2 F k T / Ps) (f0 / (2 Q df))^2,   Ps = (Vpp / 2)^2 / (2 / G)

at an offset df of 1 MHz.

FM terms
--------

Each noise density at 1 MHz that moves the frequency is added as L = (K v)^2 / (2 df^2), with its own sensitivity K.

.. list-table::
   :header-rows: 1

   * - Term
     - Density
     - Sensitivity
   * - fm_tune
     - noise voltage on vtune, the 10 kOhm rppd tune source included
     - local KVCO, from transients at vtune - 50 mV and vtune + 50 mV
   * - fm_gatebias
     - largest noise voltage on the three varactor gate nodes (gate-bias rppd, tap string, the mirror current that feeds the taps)
     - the same local KVCO
   * - fm_tail
     - noise current into the tail node, from its noise voltage over the tail node impedance at 1 MHz (mirror, reference device and bench sink included)
     - df/dI from a transient with 150 uA more current injected into the tail node by a bench probe

The gate-bias term uses the whole KVCO for the worst segment. Because the segments share KVCO and each has a non-negative slope, the sum of their weighted noise cannot exceed that, so the term is an upper bound. The mirror noise that reaches the taps is counted in fm_gatebias, and the tail-node term is taken with the tap voltages free to move, so it is counted partly twice. The tail device's own noise and the core's common-mode noise are in fm_tail. Flicker noise is included only as far as .noise at 1 MHz shows it.

What is left out
----------------

Supply noise, the noise of the coil's substrate and the upconversion of low-frequency noise by the core's nonlinearity other than through the measured sensitivities are not estimated. The estimate is made on the schematic.
