..
   ==============================================================================
   por.rst  Datasheet of the POR cells
   ==============================================================================

POR cells
=========

1. Ring oscillator
------------------

``ring`` is the deglitch clock of the POR, a current-starved ring of five inverter stages biased from VREF. VREF drives a res_high_po resistor into an nfet_01v8 diode, and an NMOS mirror copies that current into a pfet_01v8 diode. Every stage is an inverter between a PMOS and an NMOS starve device that are copies of the two diodes, so each edge of the ring slews its load at the resistor current. Two inverters square the first stage's node onto ``clk``, which swings from rail to rail.

The resistor is a string of 48 narrow units (``sky130_fd_pr__res_high_po_0p35``, 0.35 um by 22 um, 22,852 ohm at tt and 27 C), 1.097 Mohm in all. The bias current is the drop across the resistor, VREF less the diode's gate-source voltage, over its resistance. Because the core and the ring share VREF and the same resistor type (res_high_po), a slow core and a slow clock go together (TAPSOR architecture, section 3).

The pins are listed below.

.. list-table::
   :header-rows: 1

   * - pin
     - description
   * - ``vdd``
     - supply, 1.40 V to 1.98 V in the tables below
   * - ``vss``
     - ground and substrate
   * - ``vref``
     - bias input, the bandgap output of about 1.23 V, loaded by about 0.5 uA
   * - ``clk``
     - deglitch clock, rail to rail, about 3.9 MHz at tt, 27 C and 1.8 V on the schematic; the drawn cell is markedly slower, because of the wiring capacitance of its stage nodes

2. Devices
----------

The sizes are written to the design's ``[ring]`` table by the sizing code of the package (``tapsor.ring``), and ``make design`` rewrites them with the rest of the design. The resistor count is the whole number of units that carries 0.5 uA from a VREF of 1.2345 V to a diode at 0.685 V, the diode's gate-source voltage at that current at tt and 27 C. The 48 units carry 0.501 uA. The unit resistance of 22,852 ohm is taken from an ngspice run of one unit at tt and 27 C. Unit tests hold the diode voltage within 10 mV of an ngspice run of the diode, and the unit resistance within 0.1 % of an ngspice run and within 1 % of a hand figure from the kit's model (325 ohm a square of body over the effective width of 0.326 um and length of l + 0.247 um, and 718 ohm of contact heads).

The unit length of 22 um is chosen so that the count comes out at 48, which can be folded into rows of 6, 8, 12 or 16 units like the ``bias`` string. The unit must be at least 0.51 um long, and the schematic is not rendered for a shorter one.

The devices are listed below. Lengths and widths are in um.

.. list-table::
   :header-rows: 1

   * - device
     - count
     - W
     - L
   * - bias resistor, res_high_po_0p35 units in series
     - 48
     - 0.35
     - 22
   * - NMOS bias diode and mirror, NMOS starve devices
     - 2 + 5
     - 1
     - 4
   * - PMOS bias diode and PMOS starve devices
     - 1 + 5
     - 2
     - 4
   * - stage inverters, NMOS and PMOS
     - 5 + 5
     - 1
     - 1
   * - output buffer, two inverters
     - 2 + 2
     - 0.42
     - 1

The device areas in um2 are listed below, computed by ``tapsor.ring`` (``resistor_area``, ``gate_area`` and ``device_area``) from the sizes above at commit f9dd91d. The device area counts the resistor bodies (W by L) and the MOS gates, and leaves out contact heads, spacing and wiring.

.. list-table::
   :header-rows: 1

   * - part
     - area (um2)
   * - resistor bodies, 48 units
     - 369.6
   * - MOS gates, 27 devices
     - 87.7
   * - ring devices in all
     - 457.3

When drawn like the ``bias`` string, with a 2.16 um contact head at each end of a unit and 0.48 um between bodies, the 48 units take about 48 x 0.83 um x 26.32 um = 1,049 um2 before dummies and wiring. The ring, with its string drawn this way, stays well inside the 6,000 um2 that the TAPSOR architecture, section 2.5, estimates for the POR and the ring together. The earlier string of 565 units of the resistor array's unit (``sky130_fd_pr__res_high_po_2p85``, 2.85 um by 15.81 um) had 25,458 um2 of bodies alone, four times that estimate.

3. Frequency estimate
---------------------

Each stage slews its output across half the swing V at the starved current I before the next stage switches, and a period holds 2N such edges, so the period is N C V / I and

    f = I / (N C V)

where C is the load of one stage. C is taken as the gate capacitance of the next inverter, Cox (Wn + Wp) L, with Cox = 8.32 fF/um2, which gives 16.64 fF. The drain junctions are left out. In the simulated ring they are offset by the charge held on each starved source node, which is dumped onto the output as its inverter turns on.

The estimate and the simulation at tt, 27 C and 1.8 V are compared below. The estimate is ``tapsor.ring`` at the design's sizes, and the simulated figure is the one of the run of section 4 (commit 4d42126), with VREF from the ``bandgap`` cell. Both are of the schematic; the drawn cell runs markedly slower.

.. list-table::
   :header-rows: 1

   * - quantity
     - estimate
     - simulated
   * - frequency (MHz)
     - 3.345
     - 3.891

The simulation runs 16 % faster than the estimate, as it did with the 2.85 um unit (3.341 MHz against 3.885 MHz). The ring draws 1.202 uA from VDD there, against 1.0 uA for the PMOS diode branch and the stages at the bias current. The difference was not split further among the buffer and the stages. ``tests/test_ring.py`` holds the simulated frequency within 35 % of the estimate, so an error of a factor of 2 in either is caught.

4. Frequency and current over corners
-------------------------------------

The figures of this section are of the schematic ring; the drawn cell runs markedly slower. The ``ring`` testbench instantiates ``bandgap`` with ``vdrv`` joined to ``vref`` and the ring on its output, and feeds the ring through a zero-volt source so that its own supply current is measured. The bandgap starts from VREF set near 1.23 V, and one ring node is held low in the operating point. The run stops on the 22nd rising edge of ``clk`` through 0.6 V, or at 40 us for a ring that does not run. The measure skips four rising edges of ``clk`` at VDD/2, counts the next 16 whole cycles, fails when fewer are found or when a counted cycle stays more than 10 % of VDD away from either rail, and averages the ring's current over the same cycles.

The frequency of ``clk`` in MHz is listed below, from ``signoff sim signoff/bg_por.toml ring --schematic --corner tt,ss,ff,sf,fs --at temp=-40,27,125 --at vdd=1.40,1.62,1.80,1.98 -j 5 --samples 0`` at commit 4d42126. The corner's own supply is in the table for every corner (tt 1.80 V, ss, sf and fs 1.62 V, ff 1.98 V).

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - 1.40 V
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - tt
     - -40
     - 5.115
     - 4.128
     - 3.863
     - 3.332
   * - tt
     - 27
     - 4.857
     - 4.508
     - 3.891
     - 3.231
   * - tt
     - 125
     - 5.347
     - 4.341
     - 3.529
     - 2.916
   * - ss
     - -40
     - 4.498
     - 3.650
     - 3.454
     - 3.010
   * - ss
     - 27
     - 4.308
     - 4.040
     - 3.521
     - 2.923
   * - ss
     - 125
     - 4.813
     - 3.941
     - 3.201
     - 2.635
   * - ff
     - -40
     - 5.917
     - 4.771
     - 4.418
     - 3.783
   * - ff
     - 27
     - 5.595
     - 5.142
     - 4.408
     - 3.667
   * - ff
     - 125
     - 6.079
     - 4.908
     - 4.000
     - 3.317
   * - sf
     - -40
     - 4.505
     - 3.735
     - 3.510
     - 3.056
   * - sf
     - 27
     - 4.369
     - 4.080
     - 3.552
     - 2.973
   * - sf
     - 125
     - 4.822
     - 3.959
     - 3.250
     - 2.714
   * - fs
     - -40
     - 4.804
     - 4.646
     - 4.329
     - 3.704
   * - fs
     - 27
     - 5.483
     - 5.070
     - 4.348
     - 3.583
   * - fs
     - 125
     - 6.017
     - 4.849
     - 3.904
     - 3.194

The clock spans 2.635 MHz (ss, 125 C, 1.98 V) to 6.079 MHz (ff, 125 C, 1.40 V), a ratio of 2.31. It slows as VDD rises because the stages swing from rail to rail at a current that VREF fixes. At -40 C and 1.40 V, VREF lies at 1.358 V to 1.367 V at tt, ss, ff and sf (read from the same runs' waveforms), outside its 1 % band, so those four figures are taken at that VREF. The cause was not looked into here.

With the 2.85 um unit the clock spanned 2.564 MHz to 6.221 MHz (ratio 2.43) at the same points. The tt, sf and fs figures moved by less than 0.4 %, while ss became faster by 2.3 % to 2.9 % and ff slower by 1.9 % to 2.8 %. In the kit's model the body width of res_high_po follows the poly width of the FET corner (11 nm wider at ss and narrower at ff), which changes the 0.326 um effective width of the narrow unit by about 3 % and the 2.85 um unit's by about 0.4 %. A lower resistance at ss partly offsets its slow devices. This reading of the model was not simulated apart.

The supply current of the ring alone in uA is listed below, from the same run. It includes the PMOS diode branch and the buffer, and not the bias current, which VREF supplies.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - 1.40 V
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - tt
     - -40
     - 1.069
     - 0.977
     - 1.058
     - 1.156
   * - tt
     - 27
     - 0.991
     - 1.103
     - 1.202
     - 1.308
   * - tt
     - 125
     - 1.144
     - 1.270
     - 1.367
     - 1.475
   * - ss
     - -40
     - 0.939
     - 0.860
     - 0.927
     - 1.012
   * - ss
     - 27
     - 0.876
     - 0.971
     - 1.054
     - 1.149
   * - ss
     - 125
     - 1.011
     - 1.118
     - 1.198
     - 1.286
   * - ff
     - -40
     - 1.238
     - 1.137
     - 1.233
     - 1.353
   * - ff
     - 27
     - 1.149
     - 1.282
     - 1.400
     - 1.531
   * - ff
     - 125
     - 1.324
     - 1.475
     - 1.604
     - 1.720
   * - sf
     - -40
     - 0.940
     - 0.895
     - 0.967
     - 1.060
   * - sf
     - 27
     - 0.902
     - 1.006
     - 1.099
     - 1.201
   * - sf
     - 125
     - 1.040
     - 1.163
     - 1.258
     - 1.365
   * - fs
     - -40
     - 0.988
     - 1.084
     - 1.175
     - 1.282
   * - fs
     - 27
     - 1.109
     - 1.230
     - 1.334
     - 1.447
   * - fs
     - 125
     - 1.277
     - 1.408
     - 1.507
     - 1.618

The largest current is 1.720 uA (ff, 125 C, 1.98 V, against 1.761 uA with the 2.85 um unit), within the 2 uA budget of the TAPSOR architecture, section 2.5.

5. Mismatch
-----------

The figures of this section are of the schematic ring; the drawn cell runs markedly slower. The frequency and current over 20 mismatch samples at tt, 27 C and 1.8 V are listed below, from ``signoff sim signoff/bg_por.toml ring --schematic --corner tt --samples 20 --seed 1 -j 5`` at commit 4d42126 (seeds 10001 to 10020).

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - least
     - greatest
   * - frequency (MHz)
     - 3.919
     - 0.127
     - 3.719
     - 4.253
   * - supply current (uA)
     - 1.213
     - 0.038
     - 1.140
     - 1.304

Sigma over mean of the frequency is 3.2 %, against 0.120 MHz (3.1 %) with the 2.85 um unit. The sigma is the sample standard deviation of the 20 runs. By hand from the kit's mismatch figures (2.06 % of body over the square root of the area, 6.3 % of head over the square root of the width), the string of 48 units spreads by about 0.1 % of its resistance, so the MOS devices still set the sigma. The change from 0.120 MHz lies within what 20 samples can resolve. It adds to the spread over corners, temperatures and supply of section 4 when M of the settle timer is bounded.

6. Layout
---------

``ring`` is drawn by ``layout/ring.tcl`` from the parameters that ``tapsor.netlist`` renders from the design's ``[ring]`` table, with the kit's device generators. The MOS devices stand in two rows at the bottom of the cell, the NMOS row over a metal2 ``nbias`` bus and the PMOS row in an n-well under a metal2 ``pbias`` bus. From the left, each row holds the bias diode, the mirror under the PMOS diode, the five stages (starve device linked to its inverter) and the two buffer inverters. Each inverter's gates join on a metal2 column and its drains on another, and two metal1 tracks between the rows carry every stage node to the next gate, with the last stage's output running back to stage 1 on the second track.

The resistor string lies above the n-well. Its rows are chosen as for the ``bias`` string, the divisor of the unit count whose block is nearest to square, which is one row of 48 units here, with a dummy at each end whose heads are tied to the p+ ring. The schematic carries the same dummies with every terminal on ``vss``. ``vref`` enters the string at its right end and ``nbias`` leaves at its left end, straight down to the bus.

A p+ ring on ``vss`` surrounds the cell, and the n-well holds an n+ ring on ``vdd``. ``vref`` leaves on metal2 across the top of the p+ ring, ``clk`` and ``vdd`` across its bottom, and ``vss`` is labelled on the ring's metal1. The cell measures 68.1 um by 45.6 um with its pins, 3103 um2. About a quarter of it, right of the string and above the n-well, is left empty, because the MOS rows are wider than the string.

The checks below come from ``taskset -c 2-7 make build BUILD=build`` and ``taskset -c 2-7 signoff run signoff/bg_por.toml --only drc,lvs,pex,rebuilt -v`` at commit 968c919. Every other cell of the library passed the same checks in that run.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - drc
     - pass, no violation
   * - lvs
     - pass, 77 devices and 4 ports match, in the configuration's port order
   * - pex
     - pass, 153 fF of wiring capacitance and no wiring resistors (capacitance-only extraction)
