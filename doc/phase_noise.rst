Phase-noise estimate
====================

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the phase noise of jamtank is an estimate from .noise and a Leeson fit. The phase_noise bench makes it at bands 000 and 111 and at tune voltages of 0.2, 0.6 and 1.0 V, with bias_en and core_en high and settle low, so that the bias filters are quiet as in normal operation. scripts/tail_noise.py splits the tail node noise into its sources, scripts/leeson.py sums the terms, and every term is printed beside the total (pn_tank and pn_fm_NAME, in dBc/Hz).

Tank term
---------

The carrier frequency f0 and the differential tank amplitude come from a transient at the point. The tank's parallel conductance G and its loaded Q come from .ac with the tail off, at f0 and 0.5% either side, with Q = (f0 / 2G) dB/df. The noise factor is F = i_n^2 / (4kT G), where i_n is the input-referred noise current across the tank from .noise of the running macro at its balanced operating point. The term is

    L_tank = (2 F k T / Ps) (f0 / (2 Q df))^2,   Ps = (Vpp / 2)^2 / (2 / G)

at an offset df of 1 MHz.

Noise factor
------------

The noise factor is taken at one point of the cycle, the balanced operating point, and stands for the whole cycle. That is fair where the pair's noise over the cycle, weighted by the tank's impulse sensitivity, comes out near its value at that point. The design review checked it at fast band 000 on the drawing of commit b2e3485, with 3.3 mA in the tail: the pair alone, its tank nodes held at plus and minus 0.443 V times the cosine of the phase in 10 degree steps and its common source at the oscillation's mean tail voltage of 0.485 V, gave a noise current into the shorted tank of 20.9 pA/rtHz at the swing's peak, 14.4 at the zero crossing and 18.2 at 50 degrees, where the pair's current peaks. Weighted by the impulse sensitivity of a sinusoidal tank (sin squared, normalised), the average was 16.8 pA/rtHz, against 16.7 at the balanced point. The swing's peak came within 0.04 V of the tail node, so the conducting device entered triode and stayed noisy where the tank is most sensitive.

A pair whose swing stays clear of the tail node approaches a noise factor of 1 + gamma (Rael and Abidi, Physical processes of phase noise in differential LC oscillators), and there the balanced point would overstate the noise. In this design the swing reaches the tail node, so the balanced point is kept as the row's figure. The check was not repeated on the design that stands, whose noise factor at the same point is 8.2 at 2.37 Vpp and 4.25 mA, against 7.3 at 1.77 Vpp and 3.3 mA before (phase_noise bench, extracted, CI run at commit 139e66b). doc/phase_noise_budget.rst splits the noise at the balanced point by source.

FM terms
--------

Each noise density at 1 MHz that moves the frequency is added as L = (K x)^2 / (2 df^2), with its own sensitivity K.

.. list-table::
   :header-rows: 1

   * - Term
     - Density
     - Sensitivity
   * - fm_tune
     - noise voltage on vtune, the 10 kOhm rppd tune source included
     - local KVCO, from transients at vtune - 50 mV and vtune + 50 mV
   * - fm_gatebias
     - largest noise voltage on the three varactor gate nodes (gate-bias rppd and the filtered taps)
     - the same local KVCO
   * - fm_tail_device
     - tail current noise from the tail device and its source switch
     - df/dI_tail, from a transient with 150 uA more current injected into the tail node
   * - fm_tail_reference
     - tail current noise from the reference branch (diode, its switches, the bench sink) left after the gate-line filter
     - the same df/dI_tail
   * - fm_tail_filter
     - tail current noise from the gate-line filter resistor
     - the same df/dI_tail
   * - fm_core
     - low-frequency noise current of the cross-coupled pair
     - df/dI_core, from a transient with 150 uA injected from the tail node into tankp

The tail and core densities come from one .noise run with the tail node as output and a summary of every device's part. scripts/tail_noise.py reads the deck and the cell netlists of the run, flattens them, and sorts each device by the nets it touches: the tail device and switch touch the net between them, the filter resistors form the chain from the filtered gate line back to the diode, the reference branch touches the diode or the diode's source, and the pair is every other transistor on the tail node. Each group's voltage at the tail node is divided by the tail node impedance from .ac. Because the sorting uses nets and not device names, it works on the extracted netlist as well, where the devices are renumbered. A group that is empty or makes no noise stops the bench, so a poly resistor that the model left silent cannot pass as quiet.

A noise current of the pair flows from the tail node into the tank beside the channel current, so at low frequency it takes current away from the switching pair exactly as a drop of the tail current would. The measured df/dI_core is accordingly close to -df/dI_tail. The pair's flicker noise at 1 MHz and the tune source are the largest FM terms of the macro, the first at low tune voltage and the second where KVCO peaks.

The gate-bias term uses the whole KVCO for the worst segment. Because the segments share KVCO and each has a non-negative slope, the sum of their weighted noise cannot exceed that, so the term is an upper bound. Flicker noise is included only as far as .noise at 1 MHz at the balanced point shows it, the point at which the noise factor is taken.

What is left out
----------------

Supply noise, the noise of the coil's substrate, and the upconversion of low-frequency noise other than through the measured sensitivities are not estimated.
