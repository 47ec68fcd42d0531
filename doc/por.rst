..
   ==============================================================================
   por.rst  Datasheet of the POR cells
   ==============================================================================

POR cells
=========

1. Ring oscillator
------------------

``ring`` is the deglitch clock of the POR, a current-starved ring of five inverter stages biased from VREF. VREF drives a res_high_po resistor into an nfet_01v8 diode, and an NMOS mirror copies that current into a pfet_01v8 diode. Every stage is an inverter between a PMOS and an NMOS starve device that are copies of the two diodes, so each edge of the ring slews its load at the resistor current. Two inverters square the first stage's node onto ``clk``, which swings from rail to rail.

The resistor is built from the unit segment of the resistor array (``sky130_fd_pr__res_high_po_2p85``, 2.85 um by 15.81 um, 1944 ohm at 27 C), so the ring follows the array's unit if that unit changes. The bias current is the drop across the resistor, VREF less the diode's gate-source voltage, over its resistance. Because the core and the ring share VREF and the same resistor type, a slow core and a slow clock go together (TAPSOR architecture, section 3).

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
     - deglitch clock, rail to rail, about 3.9 MHz at tt, 27 C and 1.8 V

2. Devices
----------

The sizes are written to the design's ``[ring]`` table by the sizing code of the package (``tapsor.ring``), and ``make design`` rewrites them with the rest of the design. The resistor count is the whole number of units that carries 0.5 uA from a VREF of 1.2345 V to a diode at 0.685 V, the diode's gate-source voltage at that current at tt and 27 C. A unit test holds that voltage within 10 mV of an ngspice run of the diode.

The devices are listed below. Lengths and widths are in um.

.. list-table::
   :header-rows: 1

   * - device
     - count
     - W
     - L
   * - bias resistor, res_high_po_2p85 units in series
     - 565
     - 2.85
     - 15.81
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

The bias resistor is 1.10 Mohm, and its 565 unit bodies alone cover 25,458 um2. That is four times the area that the TAPSOR architecture, section 2.5, estimates for the POR and the ring together. The narrow unit of 1.41 um (1943 ohm) would need the same count at a quarter of the body area.

3. Frequency estimate
---------------------

Each stage slews its output across half the swing V at the starved current I before the next stage switches, and a period holds 2N such edges, so the period is N C V / I and

    f = I / (N C V)

where C is the load of one stage. C is taken as the gate capacitance of the next inverter, Cox (Wn + Wp) L, with Cox = 8.32 fF/um2, which gives 16.64 fF. The drain junctions are left out. In the simulated ring they are offset by the charge held on each starved source node, which is dumped onto the output as its inverter turns on.

The estimate and the simulation at tt, 27 C and 1.8 V are compared below. The simulated figure is the one of the run of section 4 (commit 43d80d2), with VREF from the ``bandgap`` cell.

.. list-table::
   :header-rows: 1

   * - quantity
     - estimate
     - simulated
   * - frequency (MHz)
     - 3.341
     - 3.885

The simulation runs 16 % faster than the estimate. The ring draws 1.200 uA from VDD there, against 1.0 uA for the PMOS diode branch and the stages at the bias current. The difference was not split further among the buffer and the stages. ``tests/test_ring.py`` holds the simulated frequency within 35 % of the estimate, so an error of a factor of 2 in either is caught.

4. Frequency and current over corners
-------------------------------------

The ``ring`` testbench instantiates ``bandgap`` with ``vdrv`` joined to ``vref`` and the ring on its output, and feeds the ring through a zero-volt source so that its own supply current is measured. The bandgap starts from VREF set near 1.23 V, and one ring node is held low in the operating point. The run stops on the 22nd rising edge of ``clk`` through 0.6 V, or at 40 us for a ring that does not run. The measure skips four rising edges of ``clk`` at VDD/2, counts the next 16 whole cycles, fails when fewer are found or when a counted cycle stays more than 10 % of VDD away from either rail, and averages the ring's current over the same cycles.

The frequency of ``clk`` in MHz is listed below, from ``signoff sim signoff/bg_por.toml ring --schematic --corner tt,ss,ff,sf,fs --at temp=-40,27,125 --at vdd=1.40,1.62,1.80,1.98 -j 5 --samples 0`` at commit 43d80d2. The corner's own supply is in the table for every corner (tt 1.80 V, ss, sf and fs 1.62 V, ff 1.98 V).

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
     - 5.096
     - 4.120
     - 3.855
     - 3.324
   * - tt
     - 27
     - 4.851
     - 4.502
     - 3.885
     - 3.226
   * - tt
     - 125
     - 5.346
     - 4.341
     - 3.530
     - 2.916
   * - ss
     - -40
     - 4.383
     - 3.559
     - 3.363
     - 2.925
   * - ss
     - 27
     - 4.206
     - 3.938
     - 3.426
     - 2.842
   * - ss
     - 125
     - 4.703
     - 3.839
     - 3.114
     - 2.564
   * - ff
     - -40
     - 6.034
     - 4.881
     - 4.522
     - 3.878
   * - ff
     - 27
     - 5.718
     - 5.263
     - 4.520
     - 3.765
   * - ff
     - 125
     - 6.221
     - 5.044
     - 4.115
     - 3.411
   * - sf
     - -40
     - 4.489
     - 3.728
     - 3.504
     - 3.051
   * - sf
     - 27
     - 4.364
     - 4.077
     - 3.548
     - 2.970
   * - sf
     - 125
     - 4.822
     - 3.961
     - 3.252
     - 2.716
   * - fs
     - -40
     - 4.788
     - 4.632
     - 4.317
     - 3.692
   * - fs
     - 27
     - 5.472
     - 5.060
     - 4.336
     - 3.575
   * - fs
     - 125
     - 6.015
     - 4.846
     - 3.902
     - 3.192

The clock spans 2.564 MHz (ss, 125 C, 1.98 V) to 6.221 MHz (ff, 125 C, 1.40 V), a ratio of 2.43. It slows as VDD rises because the stages swing from rail to rail at a current that VREF fixes. At -40 C and 1.40 V, VREF lies at 1.358 V to 1.367 V at tt, ss, ff and sf (read from the same runs' waveforms), outside its 1 % band, so those four figures are taken at that VREF. The cause was not looked into here.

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
     - 1.067
     - 0.975
     - 1.055
     - 1.155
   * - tt
     - 27
     - 0.990
     - 1.101
     - 1.200
     - 1.307
   * - tt
     - 125
     - 1.144
     - 1.270
     - 1.367
     - 1.477
   * - ss
     - -40
     - 0.915
     - 0.837
     - 0.903
     - 0.988
   * - ss
     - 27
     - 0.854
     - 0.947
     - 1.030
     - 1.118
   * - ss
     - 125
     - 0.988
     - 1.093
     - 1.172
     - 1.259
   * - ff
     - -40
     - 1.265
     - 1.161
     - 1.261
     - 1.384
   * - ff
     - 27
     - 1.174
     - 1.311
     - 1.434
     - 1.563
   * - ff
     - 125
     - 1.357
     - 1.509
     - 1.629
     - 1.761
   * - sf
     - -40
     - 0.935
     - 0.895
     - 0.966
     - 1.058
   * - sf
     - 27
     - 0.901
     - 1.005
     - 1.098
     - 1.201
   * - sf
     - 125
     - 1.041
     - 1.164
     - 1.260
     - 1.367
   * - fs
     - -40
     - 0.985
     - 1.083
     - 1.171
     - 1.280
   * - fs
     - 27
     - 1.107
     - 1.227
     - 1.333
     - 1.444
   * - fs
     - 125
     - 1.276
     - 1.408
     - 1.506
     - 1.617

The largest current is 1.761 uA (ff, 125 C, 1.98 V), within the 2 uA budget of the TAPSOR architecture, section 2.5.

5. Mismatch
-----------

The frequency and current over 20 mismatch samples at tt, 27 C and 1.8 V are listed below, from ``signoff sim signoff/bg_por.toml ring --schematic --corner tt --samples 20 --seed 1 -j 5`` at commit 43d80d2 (seeds 10001 to 10020).

.. list-table::
   :header-rows: 1

   * - figure
     - mean
     - sigma
     - least
     - greatest
   * - frequency (MHz)
     - 3.901
     - 0.120
     - 3.697
     - 4.110
   * - supply current (uA)
     - 1.204
     - 0.032
     - 1.157
     - 1.258

Sigma over mean of the frequency is 3.1 %. It adds to the spread over corners, temperatures and supply of section 4 when M of the settle timer is bounded.

6. Layout
---------

``ring`` has no layout yet. Its sign-off entry has an empty layout, so its drawn checks are only noted.
