..
   ==============================================================================
   res_array.rst  Report of the interdigitated resistor array
   ==============================================================================

res_array
=========

1. Design
---------

``res_array`` holds the three resistors of the bandgap core, built from one res_high_po unit segment Ru so that their ratios are ratios of integers. R3 is a units, and R1 and R2 are b units each. R1 and R2 are split at the op-amp input taps, t units from the emitter end, which gives the five resistors below. Every count is even.

.. list-table::
   :header-rows: 1

   * - resistor
     - from
     - to
     - units
   * - R1a
     - ``vref``
     - ``tap1``
     - b - t
   * - R1b
     - ``tap1``
     - ``e1``
     - t
   * - R2a
     - ``vref``
     - ``tap2``
     - b - t
   * - R2b
     - ``tap2``
     - ``y``
     - t
   * - R3
     - ``y``
     - ``e2``
     - a

The unit is drawn by the PDK's generator for the device of ``[resistor]`` in the sized design (sky130_fd_pr__res_high_po_2p85, 2.85 um wide), with the length ``length_um`` and no guard ring of its own. One generated unit is instanced at every position of the array. A p+ substrate guard ring with li1 and metal1, tied to ``vss``, encloses the array. The resistor bodies sit on the substrate, so their third terminal is ``vss`` as well.

The schematic ``cells/res_array.spice`` and the layout parameters ``build/layout/res_array.params.tcl`` are written by ``tapsor.netlist`` from ``designs/bg_por.toml``, and ``layout/res_array.tcl`` draws the layout in Magic. Each unit is a separate instance without a multiplier, and the dummies have both terminals and the body on ``vss``. The renderer refuses a design with an odd count, t not below b, a width that is not one of the kit's five fixed widths, a device that does not match the width, or a length below 0.51 um or off the 0.005 um grid. The generator draws the body 0.16 um shorter than l, and rule P+ poly.1a needs 0.35 um.

The ports are listed below. Each is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - ``vref``
     - metal2, strap left of row 0
     - start of R1a and R2a
   * - ``tap1``
     - metal2, strap at the end of the last row
     - end of R1a and R1b
   * - ``e1``
     - metal2, strap left of row 0
     - start of R1b
   * - ``tap2``
     - metal2, strap at the end of the last row
     - end of R2a and R2b
   * - ``y``
     - metal2, strap left of row 0
     - start of R2b and R3
   * - ``e2``
     - metal2, strap at the end of the last row
     - end of R3
   * - ``vss``
     - metal1, on the guard ring
     - dummies, resistor bodies and guard ring

The last row ends on the left when the array has an even number of rows and on the right otherwise.

2. Pattern
----------

The units stand in R rows of C active positions, with one dummy at each end of every row. The position (r, c) and its mirror (R-1-r, C-1-c) always hold the same resistor, so the centroid of each of R1a, R1b, R2a, R2b and R3 lies exactly on the centre of the array. The first half of the positions in row order is filled by a smooth weighted round-robin, in which each resistor is picked in proportion to its share of the units, and the second half is its mirror image. This spreads every resistor evenly over the rows.

R and C are chosen for the array nearest to square, from the column pitch (unit width plus 0.48 um) and the row pitch (unit length plus two 2.16 um heads plus the routing channel). R x C may exceed the number of units. The spare positions then become dummies in mirrored pairs, placed next to the end dummies of their rows, so the active units of every row form one unbroken run between dummies.

3. Routing
----------

The chains run row by row, left to right in even rows and right to left in odd rows. Within a row, the units of one resistor are chained in that order. The first unit is entered at its bottom head and each unit is left at its other head, so the links of one resistor alternate between the channel above and the channel below the row, and the links on one side never overlap. Each head has a via1 array onto a 1 um metal2 stub that runs into the channel to a metal3 track of its resistor, one track per resistor, row and side. The top tracks of a row fill the lower half of the channel above it and the bottom tracks of the next row fill the upper half, so stubs from facing rows never meet.

The tracks of the sparse resistors are wider, because their links are longer. The track widths are listed below, with 0.4 um between tracks.

.. list-table::
   :header-rows: 1

   * - resistor
     - track width (um)
   * - R1a, R2a
     - 0.4
   * - R1b, R2b
     - 0.8
   * - R3
     - 1.2

A chain passes from one row to the next on a vertical metal2 lane beside the array, at the side where the row ends, one lane per resistor and side. The chain ends meet the port straps beyond the lanes, which join R1a with R2a (``vref``) and R2b with R3 (``y``) left of row 0, and R1a with R1b (``tap1``) and R2a with R2b (``tap2``) at the end of the last row. The dummies of each row end are joined by a metal1 strap over their heads that runs to the guard ring.

4. Results
----------

The figures below come from ``signoff run signoff/bg_por.toml --only drc,lvs,pex,rebuilt`` on 2026-12-25, after ``make build`` of ``designs/bg_por.toml`` (a = 14, b = 138, t = 24, length 15.81 um).

.. list-table::
   :header-rows: 1

   * - item
     - result
   * - array
     - 6 rows of 51 positions, 290 active units and 16 dummies (12 at the row ends and 4 spare)
   * - drc (PDK KLayout deck and Magic full rules)
     - no violation
   * - lvs
     - 306 devices and 7 ports match
   * - pex
     - ``parasitics = "rc"``, 1384 fF and 2304 resistors of wiring
   * - area
     - 37960 um2 (194.0 um x 195.7 um)
   * - committed schematic
     - equals the built one

One R3 unit shorted by a metal2 strap (``tests/faults/r3_segment_shorted.patch``) passes drc and fails lvs, because R3 is 13 units long in the layout against 14 in the schematic.

5. Wiring resistance
--------------------

The wiring of each chain adds resistance in series with its units, and the sparse resistors have longer links. ``layout/chain_resistance.py`` bounds it on the built array, because the bandgap rows are meant to run on an extraction without resistance. It extracts every net of the flattened array with Magic's resistance extraction and finds each chain by walking from a port through nets that join exactly two unit terminals. An open chain, a branch, a unit joined to ``vss``, a unit on no chain, a missing port or a unit count off the design fails the check, as does any file, tool or netlist line that cannot be read. The wiring of a chain is the effective resistance between its two ports with its own units shorted and every other unit removed.

The units' own resistance is ``unit_ohm`` of the design times their count, with R1 = R1a + R1b and R2 = R2a + R2b. The wiring w changes the ratios by the errors below, and each must lie within 0.1 %.

.. math::

   e_{23} = \frac{(R_2 + w_2) / (R_3 + w_3)}{R_2 / R_3} - 1, \qquad
   e_{12} = \frac{(R_1 + w_1) / (R_2 + w_2)}{R_1 / R_2} - 1

Magic puts no resistance in the poly contacts of a unit, which the model's end resistance already holds. With three of the four licon slots of every head removed from a copy of the array, the extracted resistance of a link net stayed at 11.69 ohm. The wiring therefore starts at the li1 of each head.

The figures below come from ``make check`` on 2026-12-26, after ``make build`` of ``designs/bg_por.toml``. The share is the wiring as a fraction of the chain's units.

.. list-table::
   :header-rows: 1

   * - chain
     - units
     - wiring (ohm)
     - share (%)
   * - R1a
     - 114
     - 1641.07
     - 0.741
   * - R1b
     - 24
     - 375.29
     - 0.804
   * - R2a
     - 114
     - 1726.34
     - 0.779
   * - R2b
     - 24
     - 388.83
     - 0.833
   * - R3
     - 14
     - 230.58
     - 0.847

The error is -0.058 % on R2/R3 and -0.037 % on R1/R2. Every chain carries 14.4 to 16.5 ohm of wiring per unit, so most of the wiring cancels in the ratios.

With ``--cross-check`` each chain is simulated a second time in ngspice at tt and 27 C. A current of 1 uA is forced from one port of the chain to the other, and the wiring is V/I of the extraction less V/I of the schematic. The result must agree with the check's figure within 10 %. ``make check`` simulates the check's own extraction, and ``--extracted`` takes another one. The table below gives both for the same build, the second with the netlist of ``signoff extract signoff/bg_por.toml res_array`` (``parasitics = "rc"``).

.. list-table::
   :header-rows: 1

   * - chain
     - check (ohm)
     - ngspice, own extraction (ohm)
     - ngspice, sign-off extraction (ohm)
   * - R1a
     - 1641.07
     - 1641.07
     - 1639.09
   * - R1b
     - 375.29
     - 375.29
     - 376.87
   * - R2a
     - 1726.34
     - 1726.34
     - 1724.35
   * - R2b
     - 388.83
     - 388.83
     - 390.62
   * - R3
     - 230.58
     - 230.58
     - 230.56

6. Limits of this report
------------------------

No bench simulates the array on its own. The wiring check uses the extraction's sheet resistances at their nominal values, and the metal's temperature coefficient differs from that of the units. The tap fractions R1b/R1 and R2b/R2 are not judged. The rows hold no dummy row above or below the array, so the top and bottom rows see a different neighbourhood from the inner ones. The point symmetry cancels that gradient in the centroids but not in the spread of each resistor.
