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

The ports are listed below. Each is labelled on metal in the top cell. Every strap but that of ``y`` runs on past the guard ring to a pin at the cell's edge, where the label stands, so the bandgap top cell meets it on metal2.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - ``vref``
     - metal2, strap left of row 0, pin below the ring
     - start of R1a and R2a
   * - ``tap1``
     - metal2, strap at the end of the last row, pin above the ring
     - end of R1a and R1b
   * - ``e1``
     - metal2, strap left of row 0, pin below the ring
     - start of R1b
   * - ``tap2``
     - metal2, strap at the end of the last row, pin above the ring
     - end of R2a and R2b
   * - ``y``
     - metal2, strap left of row 0
     - start of R2b and R3
   * - ``e2``
     - metal2, strap at the end of the last row, widened to the edge of the lane band, pin above the ring
     - end of R3
   * - ``vss``
     - metal1, on the guard ring
     - dummies, resistor bodies and guard ring

The last row ends on the left when the array has an even number of rows and on the right otherwise.

2. Unit choice
--------------

The array's area is set by its unit, so the narrow unit of the kit was weighed against the present one before the array was packed. The narrow candidate is sky130_fd_pr__res_high_po_1p41 of the same resistance (7.23 um long, 1943 ohm at tt and 27 C against 1944 ohm for the 2.85 um unit, from ``tapsor.design.length_for``). A copy of the project with only ``[resistor]`` of ``designs/bg_por.toml`` changed was built, and both were run with ``signoff sim signoff/bg_por.toml dc --schematic --samples 40``, which draws the same 40 seeds at each corner. The first pair of runs was made at commit e06de5c. The second run of the narrow unit was made at commit 8c71f60, after the dummies of the op-amp and the bias string had entered the schematic, and its wide-unit partner is the spec stage of ``signoff run`` at commit cdce7fc, which has the same schematic. The dummies change no device that carries current, but each draws its own mismatch values, so every sample after them lands on other numbers. The 3-sigma spread of VREF over its mean is listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - 2.85 um, first (%)
     - 1.41 um, first (%)
     - 2.85 um, second (%)
     - 1.41 um, second (%)
   * - tt
     - 1.043
     - 1.485
     - 0.951
     - 1.375
   * - ss
     - 1.050
     - 1.503
     - 0.966
     - 1.389
   * - ff
     - 1.032
     - 1.464
     - 0.932
     - 1.362
   * - sf
     - 1.067
     - 1.460
     - 0.918
     - 1.356
   * - fs
     - 1.024
     - 1.486
     - 0.957
     - 1.381

The narrow unit gives 1.37 to 1.48 times the spread of the wide one in both pairs, and the 80 samples of its two runs together give 1.447 % at ss, the worst corner. Its array with the dense routing of sections 4 and 5, drawn by ``make build`` of the copy at commit 8c71f60 and not judged by drc, is 109.2 um by 90.7 um, 9,904 um2 against 26,366 um2. With it the drawn cells of the bandgap would add up to about 23,800 um2 before the top cell is routed (the bandgap datasheet, section 7), well inside 40,000 um2.

The narrow unit may be taken only if its spread stays at or below 1.5 % at every corner. The first run refused it at ss (1.503 %), the second passes it (1.389 %), and the pooled estimate lies 0.053 points below the bar, inside the 8 % uncertainty of an 80-sample estimate of sigma. The 2.85 um unit is kept, because the spread row binds and keeps 0.97 % with it against 1.39 % with the narrow unit, while the area row is a stretch row. The price is area. The dense 2.85 um array is 16,462 um2 larger than the narrow one, and the cells of the bandgap add up to 40,228 um2, so the block row of 0.04 mm2 will be printed as unmet. The sizing analysis of ``tapsor.size_bandgap`` still keeps the unit at 2 um wide or more and 8 um long or more, so taking the narrow unit later also means changing those bounds and re-solving the core.

3. Pattern
----------

The units stand in R rows of C active positions, with one dummy at each end of every row. The position (r, c) and its mirror (R-1-r, C-1-c) always hold the same resistor, so the centroid of each of R1a, R1b, R2a, R2b and R3 lies exactly on the centre of the array. The first half of the positions in row order is filled by a smooth weighted round-robin, in which each resistor is picked in proportion to its share of the units, and the second half is its mirror image. This spreads every resistor evenly over the rows.

R and C are chosen for the array nearest to square, from the column pitch and the row pitch below. R x C may exceed the number of units. The spare positions then become dummies in mirrored pairs, placed next to the end dummies of their rows, so the active units of every row form one unbroken run between dummies.

The pitches are set by the unit and the routing, as listed below.

.. list-table::
   :header-rows: 1

   * - pitch
     - made of
     - reference design (um)
   * - column
     - unit width and 0.48 um between bodies
     - 3.33
   * - row
     - unit length, two 2.16 um heads and a 3.18 um channel
     - 23.31

The channel is twice the reach of the track bundle past the heads (1.44 um) plus 0.3 um between the bundles of facing rows. The layout script recomputes this from the generated unit and refuses a row pitch that leaves less, and a column pitch that leaves less than 0.48 um between units.

4. Routing
----------

The chains run row by row, left to right in even rows and right to left in odd rows. Within a row, the units of one resistor are chained in that order. The first unit is entered at its bottom head and each unit is left at its other head, so the links of one resistor alternate between its tracks above and below the row, and the links on one side never overlap.

Every row side holds one metal3 track per resistor. The bundle starts 0.2 um beyond the ends of the bodies and lies over the contact heads, and only its outer 1.44 um reaches into the channel. The top bundle of one row and the bottom bundle of the next face each other across 0.3 um, so stubs of facing rows never meet. No metal2, metal3 or metal4 of the array lies over a resistor body. The only metal over the bodies is the generator's own metal1 head pad, which overlaps each end of the body by 0.025 um.

Each head has a via1 array, 2 um wide and 1.5 um long, onto a metal2 stub that runs to the track of its resistor. The vias of the heads carry most of the wiring resistance of a chain, so the stubs are as wide as the head allows.

The sparse resistors have longer links, so their tracks carry metal4 in parallel with the metal3, joined by via3 at every via2. The metal4 of R3 also spans the slots of R1a and R2a, which have none of their own. The tracks are listed below in order from the body outwards, with 0.3 um between neighbours.

.. list-table::
   :header-rows: 1

   * - resistor
     - metal3 (um)
     - metal4 (um)
     - lane (um)
   * - R1b
     - 0.4
     - 0.4
     - 0.8, metal2
   * - R2b
     - 0.4
     - 0.4
     - 0.8, metal2
   * - R1a
     - 0.4
     - none
     - 0.4, metal2
   * - R2a
     - 0.4
     - none
     - 0.4, metal2
   * - R3
     - 0.6
     - 2.0, over R1a, R2a and R3
     - 1.2, metal3 and metal4

A chain passes from one row to the next on a vertical lane beside the array, at the side where the row ends, one lane per resistor and side, 0.5 um from the end dummies and 0.3 um apart. The lanes are metal2 with via2 to the tracks, except the outermost lane of R3. No other track reaches that lane, so it is drawn on metal3 and metal4 and joins the tracks of R3 without vias.

The chain ends meet the port straps, which are 0.8 um wide on metal2 and stand in the band of the lanes. No lane passes the first row at its start or the last row at its end, where the straps are placed. The straps join R1a with R2a (``vref``) and R2b with R3 (``y``) left of row 0, and R1a with R1b (``tap1``) and R2a with R2b (``tap2``) at the end of the last row. The dummies of each row end are joined by a metal1 strap over their heads that runs to the guard ring, which lies 0.5 um outside the lanes and the track bundles.

5. Results
----------

The figures below come from ``make build`` and ``make check`` of ``designs/bg_por.toml`` (a = 14, b = 138, t = 24, length 15.81 um) and from ``signoff run signoff/bg_por.toml --only drc,lvs,pex,rebuilt -v`` (signoff 1.6c), all run on 2026-12-26.

.. list-table::
   :header-rows: 1

   * - item
     - result
   * - array
     - 7 rows of 44 positions, 290 active units and 18 dummies (14 at the row ends and 4 spare)
   * - area
     - 26366 um2 (159.29 um x 165.52 um), against 37960 um2 (194.0 um x 195.7 um) for the earlier 6 rows of 51 positions, whose row pitch of 31.93 um held every track in an 11.8 um channel
   * - drc (PDK KLayout deck and Magic full rules)
     - no violation
   * - lvs
     - 308 devices and 7 ports match
   * - pex
     - ``parasitics = "rc"``, 1846 fF and 1933 resistors of wiring (1384 fF before)
   * - matching check
     - 308 units in 7 rows, 18 dummies, counts match the design, worst centroid offset 0.000 nm
   * - committed schematic
     - equals the built one

One R3 unit shorted by a metal2 strap (``tests/faults/r3_segment_shorted.patch``) passes drc and fails lvs, because R3 is 13 units long in the layout against 14 in the schematic. The matching check reports the unit count of R3 off the design.

Lvs cannot see a missing dummy, because netgen drops every device with all its terminals on ``vss`` on both sides. The matching check therefore draws the pattern from the design as the build does, rows numbered from the bottom, and places every unit on it. A dummy position without a dummy, an active unit at a dummy position, a dummy at an active position or outside the pattern, and a unit more than 0.05 um off its column each fail with the row, the column and the dummy count against the design. ``tests/test_res_array_cases.py`` builds the array with one dummy left out in each of the two ways below, where the row still ends on a dummy and both cases passed the check before. The chain check passes both. The lines below were printed by the steps of that test, run by hand at commit 8eb8f68.

.. list-table::
   :header-rows: 1

   * - array
     - matching check
   * - as built
     - PASS 308 units in 7 rows, 18 dummies, counts and dummies match the design
   * - spare dummy next to the left end of row 0 left out
     - FAIL dummies off the design, 17 (design 18): row 0 at y 9.985 um has no dummy at column 1 (2 in the row, design 3)
   * - outer dummy at the right end of row 5 left out
     - FAIL dummies off the design, 17 (design 18): row 5 at y 126.535 um has no dummy at column 43 (2 in the row, design 3)

6. Wiring resistance
--------------------

The wiring of each chain adds resistance in series with its units, and the sparse resistors have longer links. ``layout/chain_resistance.py`` bounds it on the built array, because the bandgap rows are meant to run on an extraction without resistance. It extracts every net of the flattened array with Magic's resistance extraction and finds each chain by walking from a port through nets that join exactly two unit terminals. An open chain, a branch, a unit joined to ``vss``, a unit on no chain, a missing port or a unit count off the design fails the check, as does any file, tool or netlist line that cannot be read. The wiring of a chain is the effective resistance between its two ports with its own units shorted and every other unit removed.

The units' own resistance is ``unit_ohm`` of the design times their count, with R1 = R1a + R1b and R2 = R2a + R2b. The wiring w changes the ratios by the errors below, and each must lie within 0.1 %.

.. math::

   e_{23} = \frac{(R_2 + w_2) / (R_3 + w_3)}{R_2 / R_3} - 1, \qquad
   e_{12} = \frac{(R_1 + w_1) / (R_2 + w_2)}{R_1 / R_2} - 1

Magic puts no resistance in the poly contacts of a unit, which the model's end resistance already holds. With three of the four licon slots of every head removed from a copy of the array, the extracted resistance of a link net stayed at 11.69 ohm. The wiring therefore starts at the li1 of each head.

Magic extracts each unit as a device on its ``xhrpoly`` body between two ``xpc`` heads. The ``xpc`` layer is the head poly grown 0.08 um into the body, so the extracted body is 15.65 um long and the device is written with l = 15.81 um. Each terminal node is placed at the middle of the body's end, and the head above it (the li1, the mcon to metal1 and the via1 array up to the metal2 stub) stays in the link net as parasitic resistance in series with the wiring. That part is the same for every unit and cancels in the ratios. The node is placed on the body's end only where the body meets a head of its own width, however. Where the body is narrower than its heads, Magic puts the node at the middle of the head instead, and a few ohms of head drop out of each link. The check therefore extracts a flat copy of the array in which every body (``poly.res``, 66/13, and the poly under it) is as wide as the heads it meets. On the drawn array the copy equals the layout, and a body that meets no pair of heads fails the check.

The table below gives the wiring of R2a for two patched copies of the built array, each with the R2a unit in row 3, column 3 changed (``tests/cases/res_patches.py``). The figures before come from ``layout/chain_resistance.py`` at commit e4f626b and those after from commit df095f5, each on the build of commit e4f626b. Every other chain stays within 0.001 ohm of the drawn array in all four runs.

.. list-table::
   :header-rows: 1

   * - R2a unit
     - R2a wiring at e4f626b (ohm)
     - R2a wiring at df095f5 (ohm)
     - R2/R3 error at e4f626b
   * - as drawn
     - 1311.53
     - 1311.53
     - -0.0550 %
   * - body 2 % narrower (2.79 um)
     - 1301.85
     - 1311.53
     - -0.0586 %
   * - body 2 % longer (16.13 um)
     - 1311.54
     - 1311.54
     - -0.0550 %

The size of a unit is judged by the matching check, which fails both copies with ``units differ in size``. The ngspice cross-check does not judge it. The longer body adds about 36 ohm to R2a in ngspice, which lies within the 10 % agreement on 1311 ohm of wiring, and the narrower body is evened before extraction. Lvs was not run on the patched copies.

The figures below come from ``make check`` on 2026-12-26 at commit cdce7fc, after ``make build`` of ``designs/bg_por.toml``. The share is the wiring as a fraction of the chain's units.

.. list-table::
   :header-rows: 1

   * - chain
     - units
     - wiring (ohm)
     - share (%)
   * - R1a
     - 114
     - 1307.93
     - 0.590
   * - R1b
     - 24
     - 335.97
     - 0.720
   * - R2a
     - 114
     - 1307.29
     - 0.590
   * - R2b
     - 24
     - 347.45
     - 0.745
   * - R3
     - 14
     - 181.99
     - 0.669

The error is -0.052 % on R2/R3 and -0.004 % on R1/R2. Every chain carries 11.5 to 14.5 ohm of wiring per unit, so most of the wiring cancels in the ratios. The earlier array of 37,960 um2 (commit e06de5c) gave -0.058 % and -0.037 % in the same check. Metal4 on the tracks of R3 alone left R2/R3 at -0.19 % in a trial build of the dense array (not kept), so R3 also has its lane on metal3 and metal4 and every head has its wide via array.

Since the straps run on to pins at the cell's edge (commit 85c76d9), the wiring is measured from the pins. ``make check`` at commit f12126f gives 1312.06, 340.00, 1311.53, 345.04 and 183.14 ohm for R1a, R1b, R2a, R2b and R3, and an error of -0.0550 % on R2/R3 and -0.0017 % on R1/R2. The extraction with evened bodies gives the same figures to the last digit printed, for the array and for the top cell (the two ``chain_resistance.py`` steps of ``make check`` at commit df095f5 on the build of commit e4f626b). The ``e2`` pin, widened to the edge of the lane band, adds about 1 ohm to R3. The check sums R1a and R1b, and R2a and R2b, each measured from its own pair of ports, so the strap of a tap enters both halves of its resistor although no current runs in it. The check on the top cell measures whole paths from the ``vref`` port to the emitters instead (the bandgap datasheet, section 7.3).

With ``--cross-check`` each chain is simulated a second time in ngspice at tt and 27 C. A current of 1 uA is forced from one port of the chain to the other, and the wiring is V/I of the extraction less V/I of the schematic. The result must agree with the check's figure within 10 %. ``make check`` simulates the check's own extraction, and ``--extracted`` takes another one. The table below gives both for the build of section 5, the second with the netlist of ``signoff extract signoff/bg_por.toml res_array`` (``parasitics = "rc"``).

.. list-table::
   :header-rows: 1

   * - chain
     - check (ohm)
     - ngspice, own extraction (ohm)
     - ngspice, sign-off extraction (ohm)
   * - R1a
     - 1307.93
     - 1307.93
     - 1307.91
   * - R1b
     - 335.97
     - 335.97
     - 335.81
   * - R2a
     - 1307.29
     - 1307.29
     - 1308.79
   * - R2b
     - 347.45
     - 347.45
     - 345.69
   * - R3
     - 181.99
     - 181.99
     - 182.09

The largest difference against the sign-off extraction is 0.51 % (R2b).

7. Limits of this report
------------------------

No bench simulates the array on its own. The wiring check uses the extraction's sheet resistances at their nominal values, and the metal's temperature coefficient differs from that of the units. The tap fractions R1b/R1 and R2b/R2 are not judged. The tracks over the heads and the metal4 of R3 raise the wiring capacitance from 1384 fF to 1846 fF, which the bandgap benches will see only once the bandgap layout is drawn. The rows hold no dummy row above or below the array, so the top and bottom rows see a different neighbourhood from the inner ones. The point symmetry cancels that gradient in the centroids but not in the spread of each resistor.
