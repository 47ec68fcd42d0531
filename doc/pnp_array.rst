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

The schematic ``cells/pnp_array.spice`` is written by ``tapsor.netlist`` from the number of Q2 units in the specification. A design with fewer Q2 units keeps the first units of a fixed ring order active, and the others become dummies, so the layout stays legal and only the matching check fails.

3. Results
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
   * - dummy positions
     - all 16 hold a dummy
   * - guard ring
     - one closed p+ ring around every unit

The emitter wiring resistance of each active unit is listed below. It is the effective resistance from the unit's emitter terminal to its port in Magic's resistance extraction of the nets ``e1`` and ``e2`` (``layout/emitter_resistance.py``), with the other emitters open. Most of it lies inside the PDK's unit, between the emitter diffusion and its metal1 pad, and is the same for every unit. Q1 and Q2 units must agree within 1 % (0.25 ohm, which is 0.5 uV of VBE at 2 uA). Q1 and the Q2 unit at (+6.44, +6.44) were solved a second time by ngspice with 1 A injected, and both agree with the first solution within 0.001 %.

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

4. Limits of this report
------------------------

Sign-off extracts this cell with capacitance only (``parasitics = "c"``). Magic's resistance extraction of the whole cell leaves the emitters of two dummies on a node with no resistor to ``vss``, so the emitter nets are extracted apart with the other nets lumped. No bench simulates the array on its own, so no figure of ΔVBE after extraction exists yet.
