..
   ==============================================================================
   core_sizing.rst  Sizing of the bandgap core from the analysis
   ==============================================================================

Core sizing
===========

1. Design
---------

The core is the amplified ΔVBE circuit of Figure 5 of "The Bandgap Reference: A Circuit for All Seasons" (Razavi, Solid-State Circuits Magazine, Summer 2016), built from substrate PNPs with base and collector at ground. Q1 is one sky130_fd_pr__pnp_05v5_W3p40L3p40 unit and Q2 is n = 8 such units. R1 = R2 carry equal currents, so the branch current is ΔVBE/R3 and

   VREF = VBE1 + (R2/R3) ΔVBE = VBE2 + (1 + R2/R3) ΔVBE.

``tapsor.size_bandgap`` solves R2/R3 for the least box TC from -40 C to 125 C. VBE1 of one unit at the branch current and ΔVBE of one unit against eight are read from one ngspice temperature sweep at the tt corner. Q1 carries ΔVBE/R3 rather than the fixed sweep current, so VBE1 is moved by VT ln(I/I0), which is the PTAT collector-current correction of the article. The solve uses the slope of VBE1, the unit that carries the whole branch current. The box TC is (max - min) of VREF over the sweep, divided by the mean VREF and by 165 K.

R3 = a Ru and R1 = R2 = b Ru are whole numbers of one res_high_po unit segment Ru. The unit is the kit's narrowest fixed width of at least 2 um (2.85 um), because resistor mismatch at the op-amp taps reaches VREF through the offset gain. Every count is even, so that R1a, R1b, R2a, R2b and R3 can each be placed point-symmetric about the centre of the resistor array. The tool takes the fewest units whose box TC lies within 1 ppm/K of the least one, then sets the unit length so that R3 carries the branch current at 27 C.

The op-amp inputs sit at taps of R1 and R2, a fraction f of the way from the emitters to VREF. The first value of f lifts the common mode at fs, 125 C to the gate-source voltage of an nfet_01v8 of W/L 40/9 at 1 uA plus 150 mV for the tail. That pair stands in for the op-amp, which is not designed yet, so the op-amp design can move the tap. An offset at the op-amp input reaches VREF multiplied by 1/((1 - f) β), where β is the Y divider ratio less the X divider ratio with each emitter shown as VT/I.

2. Solved design
----------------

The values below are those of ``designs/bg_por.toml``, written by ``python -m tapsor.design -o designs/bg_por.toml`` on 2026-12-25 from ``specs/bg_por.toml`` (n = 8, branch current 2 uA, tt corner).

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - solved R2/R3 of least box TC
     - 9.8667
   * - a (R3 units), b (R1 = R2 units)
     - 14, 138
   * - b/a and its quantisation error
     - 9.8571, -0.097 %
   * - unit segment
     - sky130_fd_pr__res_high_po_2p85, 2.85 um by 15.81 um, 1944 ohm at 27 C
   * - R3, R1 = R2
     - 27.22 kohm, 268.3 kohm
   * - branch current at 27 C
     - 2.001 uA
   * - predicted VREF at 27 C
     - 1.2344 V
   * - predicted box TC at b/a, and at the solved ratio
     - 23.10 ppm/K, 22.36 ppm/K
   * - tap (R1b = R2b units), fraction needed
     - 24 units (f = 0.174), 0.164
   * - offset gain 1/((1 - f) β)
     - 14.38

3. Article figures
------------------

The figures of the article's section "Basic Idea" are recomputed by ``tapsor.theory`` and held by ``tests/test_theory.py``, each with its hand calculation. The article rounds k/q to 0.087 mV/K, which the table uses where it quotes the article.

.. list-table::
   :header-rows: 1

   * - figure
     - article
     - recomputed
   * - TC of VT ln n
     - 0.087 ln n mV/K
     - 0.0862 ln n mV/K
   * - ln n needed with no gain, VBE slope -1.5 mV/K
     - 17.2
     - 17.24 (17.41 with k/q unrounded)
   * - n that follows
     - 2.95e7
     - exp(17.2) = 2.95e7
   * - VREF at 0 K
     - Eg/q
     - 1.12 V, with VREF = 1.185 V at 300 K for m = -3/2
   * - ln n needed with a PTAT collector current
     - about 16 (the number is lost in the transcription)
     - 16.24, because VBE gains k/q on its slope

4. Prediction against ngspice
-----------------------------

``tests/test_prediction.py`` builds cores of the kit's PNPs and res_high_po units with an ideal amplifier, a test bench that no signed-off cell may hold. At every temperature of the sweep the amplifier output starts at 1.25 V, the core settles in a 200 us transient, and a VREF outside 1.0 V to 1.4 V or still moving by more than 1 uV fails the run. With R3 fixed the branch current does not depend on R1 = R2, so VREF is linear in b. Three cores (b = 132, 138 and 144) give VREF at every ratio between them, and the fit leaves less than 20 uV. The table below comes from ``pytest -s tests/test_prediction.py`` on 2026-12-25.

.. list-table::
   :header-rows: 1

   * - corner
     - predicted R2/R3
     - ngspice R2/R3 of least box TC
     - difference
     - VREF(125 C) - VREF(-40 C) at 0.97 and 1.03 of the prediction, ngspice against predicted
   * - ss (res high)
     - 9.8621 (21.89 ppm/K)
     - 9.8514 (21.27 ppm/K)
     - 0.11 %
     - -8.59 mV against -8.91 mV, +9.23 mV against +8.91 mV
   * - ff (res low)
     - 9.8689 (22.56 ppm/K)
     - 9.8355 (21.24 ppm/K)
     - 0.34 %
     - -7.93 mV against -8.92 mV, +9.94 mV against +8.92 mV

With 1 mV in series with the amplifier's X input, the tt core at 27 C moves VREF by 14.400 mV, against a predicted offset gain of 14.38.

5. Corners
----------

The tool reads its corners (process, res, cap, vdd) from the specification table, and builds each model header from the kit's continuous parameter files for that process, resistor and capacitor corner (``tapsor.simulate.header``). The ss header therefore gives res_high_po 370 ohm/sq and the ff header 277 ohm/sq, the values of the kit's res-high and res-low parameter files (``tests/test_simulate.py``). A corner name that the table does not hold, such as ``ss2``, is an error.

6. Limits of this analysis
--------------------------

The analysis holds VBE to VT ln(I/I0) about its swept value, and takes ΔVBE from the sweep at equal currents. It has no op-amp, no offset, no mismatch and no leakage, so the TC budget of the real core is met or missed by the benches of the bandgap cell, not by this prediction. The tap comes from a stand-in input pair.
