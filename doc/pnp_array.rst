..
   ==============================================================================
   pnp_array.rst  Report of the common-centroid PNP array
   ==============================================================================

pnp_array
=========

1. Design
---------

``pnp_array`` holds the two bipolar devices of the bandgap core. Q1 is one sky130_fd_pr__pnp_05v5_W3p40L3p40 unit at the centre of a 5 x 5 grid, and Q2 is the eight units around it, so the centroid of Q2 lies on Q1. The 16 outer units are dummies with emitter, base and collector on ``vss``. A p+ substrate guard ring tied to ``vss`` encloses all 25 units. The units are placed by the PDK's device generator at its pitch of 6.44 um, where the collector rings of neighbouring units abut.

The ports are listed below. Each is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - ``e1``
     - metal2, on the Q1 landing at the centre of the Q2 ring
     - emitter of Q1
   * - ``e2``
     - metal2, on the plate just below the Q1 landing
     - the eight Q2 emitters
   * - ``vss``
     - metal1, on the guard ring
     - bases, collectors, dummies and guard ring

2. Emitter routing
------------------

Every active unit has the same spoke: a metal1 strap from its emitter pad to a landing half a pitch above the unit centre, and a via1 array onto metal2. The eight Q2 landings form a ring centred on the Q1 landing, and a metal2 plate joins them. The plate has a hole around the Q1 landing, which carries the ``e1`` label, and the ``e2`` label sits on the plate next to the hole. The wiring that differs between units is therefore a fraction of an ohm of metal2.

The schematic ``cells/pnp_array.spice`` is written by ``tapsor.netlist`` from the number of Q2 units in the design (``n``). A design with fewer Q2 units keeps the first units of a fixed ring order active (the four diagonal neighbours, then the units above and below Q1, then those to its sides), and the others become dummies, so the layout stays legal.

3. Own checks
-------------

``make check`` runs two checks on the built array, and both read ``n`` from the design. ``layout/check_matching.py pnp`` judges the items below.

.. list-table::
   :header-rows: 1

   * - item
     - rule
   * - unit count
     - exactly one unit on ``e1``, and as many units on ``e2`` as the design's ``n``
   * - centroid
     - the Q2 emitter centroid within 5 nm of the Q1 emitter in x and in y, with each unit placed by the centre of its emitter diffusion and not by its marker
   * - placement
     - every emitter centre within 50 nm of a position of the 5 x 5 grid around Q1, one unit at each position and a dummy at each outer one
   * - terminals
     - every dummy emitter, and every base and collector, on ``vss``, and an emitter on no port net reported where it lies
   * - emitters
     - every emitter diffusion of the same size and area
   * - guard ring
     - one closed p+ tap ring around every unit, tied to ``vss``, whose sides join along at least the width of the ring

``layout/emitter_resistance.py`` extracts the emitter nets (section 4), fails on a device whose emitter is on neither ``e1``, ``e2`` nor ``vss``, and compares the number of Q2 emitters with ``n``.

The arrays below were drawn by ``layout/pnp_array.tcl`` and checked in ``pytest tests/test_pnp_built.py`` on 2026-12-25 (22 passed). Each patched copy was made from the built array by a KLayout script (``tests/cases/pnp_patches.py``), and each passed both checks before this repair.

.. list-table::
   :header-rows: 1

   * - array
     - result
   * - via1 removed under the Q2 landings at (-1, 1) and (1, -1)
     - matching check fails (6 units on ``e2``, design n = 8, emitters on no port net at (1, -1) and (-1, 1)), emitter check fails (the two emitters named with their positions)
   * - the dummy at (1, -2) moved 1290 nm in x, and the same at (-1, 2)
     - fails (unit between grid positions, no dummy at the position it left)
   * - the emitter tie of the dummy at (2, 2) removed
     - fails (emitter on no port net at (2, 2))
   * - the top side of the guard ring tap shortened to meet the right side at one corner point
     - fails (guard ring is not one closed ring)
   * - the Q2 device at (1, 1) moved 45 nm in x with its marker left in place
     - fails (Q2 centroid off Q1 by 5.625 nm in x)
   * - n from 1 to 7 drawn, checked against the design's n = 8
     - every n fails both checks on the count, and the odd n also on the centroid
   * - n from 1 to 7 drawn, each checked against its own n
     - n = 1, 3, 5 and 7 fail on the centroid, and n = 2, 4 and 6 pass

A design whose own ``n`` is 2, 4 or 6 passes both layout checks, because its Q2 units form a symmetric part of the ring around Q1 and its count matches the design. Such a design is legal but gives a smaller ΔVBE, so only the TC row of the specification can judge it. The fault ``pnp_ratio_one`` sets n = 1, whose single Q2 unit fails the centroid.

4. Results
----------

The figures below come from ``make test`` on 2026-12-25 (``make check`` and ``signoff run signoff/bg_por.toml`` on the build of ``specs/bg_por.toml``).

.. list-table::
   :header-rows: 1

   * - item
     - result
   * - drc (PDK KLayout deck and Magic full rules)
     - no violation
   * - lvs
     - 25 devices and 3 ports match
   * - area
     - 1214.5 um2 (34.85 um square)
   * - Q2 centroid against Q1
     - dx 0.000 nm, dy 0.000 nm, limit 5 nm
   * - placement
     - all 25 emitter centres on the grid, a dummy at each of the 16 outer positions
   * - terminals
     - every dummy emitter, base and collector on ``vss``
   * - guard ring
     - one closed p+ ring around every unit, tied to ``vss``

The emitter wiring resistance of each active unit is listed below. It is the effective resistance from the unit's emitter terminal to its port in Magic's resistance extraction of the nets ``e1`` and ``e2`` (``layout/emitter_resistance.py``), with the other emitters open. Most of it lies inside the PDK's unit, between the emitter diffusion and its metal1 pad. In ``pytest tests/test_pnp_unit_resistance.py`` on 2026-12-25 (3 passed), one unit placed alone by ``tests/cases/pnp_unit.tcl``, with ``e1`` labelled on the pad where the array's strap lands, measured 23.892 ohm from the emitter terminal to the pad. That is 94.5 % of the 25.283 ohm of Q1 in a fresh build of the array in the same test, so the strap, via and metal2 add about 1.4 ohm. Every unit is the same kit cell, so the part inside the unit is the same for all nine. Q1 and Q2 units must agree within 1 % (0.25 ohm, which is 0.5 uV of VBE at 2 uA). Q1 and the Q2 unit at (+6.44, +6.44) were solved a second time by ngspice with 1 A injected, and both agree with the first solution within 0.001 %.

.. list-table::
   :header-rows: 1

   * - unit
     - dx (um)
     - dy (um)
     - resistance (ohm)
     - against Q1 (%)
   * - Q1
     - 0.00
     - 0.00
     - 25.283
     - 0.000
   * - Q2
     - -6.44
     - -6.44
     - 25.334
     - 0.200
   * - Q2
     - 0.00
     - -6.44
     - 25.234
     - -0.196
   * - Q2
     - 6.44
     - -6.44
     - 25.350
     - 0.263
   * - Q2
     - -6.44
     - 0.00
     - 25.300
     - 0.067
   * - Q2
     - 6.44
     - 0.00
     - 25.313
     - 0.119
   * - Q2
     - -6.44
     - 6.44
     - 25.363
     - 0.315
   * - Q2
     - 0.00
     - 6.44
     - 25.336
     - 0.206
   * - Q2
     - 6.44
     - 6.44
     - 25.373
     - 0.355

5. Limits of this report
------------------------

Sign-off extracts this cell with capacitance only (``parasitics = "c"``). On 2026-12-25, after a fresh ``make build``, ``signoff run signoff/bg_por_pnp_rc.toml --only pex -v`` (signoff 1.6c) was run in a copy of the project, where that configuration is ``signoff/bg_por.toml`` with ``parasitics = "rc"`` added to the cell ``pnp_array``. The item ``pnp_array`` failed with the message below, while ``res_array`` passed::

   error pnp_array: the resistance extraction of pnp_array failed (parasitics = "c" in its [[cell]] does without): Magic changed the circuit: pnp_05v5_w3p40l3p40: 3 in the layout, 2 in the schematic (parallel ones as one), 4 nets in the layout, 3 in the schematic and 2 more

In the resistance-extracted netlist of that run (``cells/pnp_array/rc/flat.spice`` in its log folder), the emitters of the two dummies at the ends of the row below Q1, at (-12.88, -6.44) um and (+12.88, -6.44) um from it, share a node with no resistor, so they are cut off from ``vss`` and counted as a fourth net. ``signoff run signoff/bg_por.toml --only pex -v`` on the unchanged configuration passed right after, with 15.84 fF and no resistors of wiring in ``pnp_array``. The emitter nets are therefore extracted apart, with the other nets lumped. No bench simulates the array on its own, so no figure of ΔVBE after extraction exists yet.
