..
   ==============================================================================
   design_review.rst  Findings of the plan reviews and their cover
   ==============================================================================

Design review
=============

1. Findings of the first review
-------------------------------

The findings of the design review of the TAPSOR architecture are tracked below. Each row gives the failing case, the severity, the fix or the reason for none, and the test or run that covers it. Where the part is not built yet, the row names the build step of the architecture (section 9) that will add the cover, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 20 25 7 20 23

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The POR comparator cannot decide at the VREF common mode.
     - sf, -40 C, 200 us ramp: an NMOS pair with a pfet_01v8 mirror trips at 1.641 V, so the reset is never released.
     - high
     - Compare VREF divided to about 0.85 V with VDD k' (k' near 0.556), both dividers from one resistor unit.
     - Not built yet. Step 6 adds the row ``por_release`` at sf and -40 C and a DC sweep of the trip at every corner.
   * - R2
     - VREF does not hold below about 1.5 V when cold.
     - sf, -40 C, VDD = 1.45 V: a simple NMOS pair leaves saturation below 1.44 V to 1.51 V.
     - high
     - Folded-cascode first stage whose output reaches within 0.3 V of ground.
     - The row ``vref_line`` holds at every corner and temperature on the schematic and on the extracted ``bandgap`` (greatest 0.016 % and 0.015 %, both at ss and -40 C, the bandgap datasheet, section 4). The line bench powers up to 1.8 V and then lowers VDD to 1.45 V, and its guard prints a failing figure for a plateau outside 1.0 V to 1.4 V or one that still moves (``tests/test_measure.py::test_line_plateau_without_a_started_reference_fails_on_its_figure``).
   * - R3
     - A start-up that feeds the bias branch leaves a cold start to the offset.
     - -40 C: a start signal of 0.08 mV to 0.41 mV, so a part with an opposing offset of 1 to 2 sigma rests at 0.60 V.
     - high
     - The start-up device pulls the driver gate down.
     - The row ``mismatch_startup`` (20 samples at ss, -40 C and the 100 us ramp) holds on the extracted ``bandgap`` in ``signoff run``, every sample settling before VDD reaches 1.62 V. The bench ``startup_offset``, run with ``signoff sim`` at ss and -40 C with 0.96 mV in series with the op-amp input in both senses, settles before VDD reaches 1.62 V on the 100 us ramp and within 15.1 us on the 1 us ramp (the bandgap datasheet, section 5).
   * - R4
     - ``bg_ready`` means that the start-up is off, not that VREF is valid.
     - 1 us ramp at ss: the reset is released 2 us after ``bg_ready`` on a rising reference.
     - medium
     - A settle timer in the RTL, started by ``bg_ready``.
     - Not built yet. Step 6 adds the row ``por_vref_settled`` and an Icarus case in which the timer runs out after ``vdd_ok``. Case S1 below changes how the timer length is chosen.
   * - R5
     - The planned faults cannot turn a passing item into a failing one.
     - Every fault: the only renderer called sign-off, and ``pnp_ratio_one`` crashed inside its build.
     - high
     - ``make build`` renders netlists and layouts and judges nothing. The KLayout check is its own step of ``make check``.
     - ``tests/test_build.py`` (a dry run and a real ``make build`` with ``signoff``, ``klayout`` and the KLayout Python replaced by stubs that must not be called). The fault ``pnp_ratio_one_matching`` in signoff's faults check builds the one-unit array with ``make build`` and only ``make check`` fails.
   * - R6
     - CI cannot end within 60 minutes as planned.
     - 2-core CI: 72 minutes with a second sign-off, 147 with fault rebuilds.
     - high
     - One sign-off in CI and cheaper transients first.
     - The time of a whole ``.ci/run`` under ``taskset -c 0,1``, recorded in the closing note of each issue that adds benches.
   * - R7
     - A corner name means different circuits in the tool and in sign-off.
     - ``--corners ss`` with the PDK's ``.lib ss`` gives res_high_po 325 ohm/sq, sign-off's ss gives 370 ohm/sq.
     - medium
     - Corners come from the specification table, headers from the continuous parameter files.
     - ``tests/test_simulate.py::test_header_sheet_value_is_the_kit_one`` (the tool's ss header gives res_high_po 370 ohm/sq and its ff header 277 ohm/sq, the values of the kit's res-high and res-low parameter files) and ``tests/test_spec.py`` (corners read from the specification table, a specification that redefines a corner refused, ``ss2`` and ``nokit`` refused with exit status 1), and ``tests/test_size.py`` (``tapsor size --corners tt,nokit`` refused with exit status 2 before the run folder is made).
   * - R8
     - The offset reaches VREF with a gain of 14 to 15, not 10.
     - ``vref_spread`` with 0.5 mV offset sigma: 3 sigma over mean of 1.97 % to 2.05 %.
     - high
     - Gain 1/((1 - f) β) in the budget, offset sigma of 0.36 mV or less.
     - ``tests/test_prediction.py::test_offset_gain_against_ngspice`` (ideal-amplifier core, 14.40 against a predicted 14.38 at f = 0.174), ``tests/test_opamp.py::test_offset_gain_within_10_percent`` (the transistor-level op-amp, plus and minus 1 mV in series with its input, 14.42 against 14.38) and ``tests/test_opamp.py::test_offset_sigma_against_monte_carlo`` (predicted input sigma 0.293 mV against 0.285 mV from 40 samples). The figures of these three tests were measured before the op-amp was rescaled (section 4, L5). The row ``vref_spread`` holds on the extracted ``bandgap`` in ``signoff run`` (worst 3 sigma over mean 1.24 % at sf, against 0.85 % on the schematic, the bandgap datasheet, section 4). ``tapsor check --mc 40 --seed 7`` over every corner gave a worst 3 sigma spread of 1.22 % (sf) for the design before the rescaling (the sizing study report, section 4), and ``tests/test_check.py`` holds its tt figure within 15 % of the one of ``signoff sim``.
   * - R9
     - R2/R3 solved with the slope of VBE2 is 9 % low.
     - R2/R3 = 9.0 gives 129 to 132 ppm/K, against 21 to 23 ppm/K near 9.875.
     - medium
     - Solve with VBE1.
     - ``tests/test_prediction.py::test_ratio_and_tc_sign_against_ngspice`` at ss (res high) and ff (res low): the ratio solved with VBE1 lies within 0.11 % and 0.34 % of the ngspice ratio of least box TC, and the sign of the TC slope at 3 % above and below matches. The figures are in ``doc/core_sizing.rst``.
   * - R10
     - The loop probe cannot be placed in a flat extracted netlist.
     - ``loop`` on the extracted ``bandgap``: the driver drain and ``vref`` are one net.
     - medium
     - ``bandgap`` has the pins ``vdrv`` and ``vref``, joined in ``bg_por``.
     - ``bandgap`` has the pins ``vdrv`` and ``vref``, and every bench but loop joins them by node name. The loop bench places Tian's probe between them. ``tests/test_loop.py::test_probe_gives_the_hand_margin`` holds it against a two-pole macro model within 2° of the hand figure, ``test_reversed_probe_is_refused`` shows that the probe turned round fails, and ``test_core_margin_within_10_degrees_of_prediction`` holds the core's 68.1° at tt and 27 C against the 76.7° of ``tapsor.opamp``. The row ``phase_margin`` is printed on the extraction of the drawn ``bandgap``, with the probe between its two pins: least 62.9° at ff and -40 C, against 66.8° on the schematic (the bandgap datasheet, section 4).
   * - R11
     - The start-up figure goes negative on the slow ramp.
     - 100 us ramp: VREF settles before VDD reaches 1.62 V, so the figure is -5 us to -10 us.
     - medium
     - The larger of 0 and the last exit after VDD reaches 1.62 V, less that moment.
     - ``benches/measure.py`` with ``tests/test_measure.py``: fixed waveforms that settle before VDD reaches 1.62 V (0), 19 us and 21 us after it, that never settle (the span is printed), and missing and garbled files (no figure).
   * - R12
     - A DC analysis of the core can return the dead state.
     - The ideal-amplifier core converges to about 0.52 V at -40 C from node sets alone.
     - medium
     - Every DC bench starts from a started reference and fails outside 1.0 V to 1.4 V.
     - The ideal-amplifier test core (``tests/cases/ideal_core.py``) refuses VREF outside 1.0 V to 1.4 V (``tests/test_prediction.py::test_core_started_low_is_refused``). The tc guard prints a failing figure for a sweep that leaves the window (``tests/test_measure.py::test_tc_dead_operating_point_fails`` with 0.5 V at -40 C, and ``test_tc_flat_dead_sweep_fails`` with 0.52 V at every temperature), and the dc guard prints no figure for a dead or moving sample (``test_dc_valid_window``, ``test_dc_must_be_still``). The fault ``pnp_ratio_one`` left VREF near 0.89 V at -40 C and failed ``vref_tc/schematic`` through that guard before the layout existed. After extraction it leaves VREF between 0.87 V and 0.97 V at -40 C at four corners and gives no figure at ff, where ngspice finds no operating point above 30 C and prints an error, so sign-off counts no catch and the fault stands in ``signoff/pending`` (the bandgap datasheet, section 8.1). The line guard prints a failing figure for a plateau outside 1.0 V to 1.4 V (``tests/test_measure.py::test_line_plateau_without_a_started_reference_fails_on_its_figure``), and the psrr and loop guards do the same for an operating point more than 1 mV from the started transient (``test_psrr_without_a_started_reference_fails_on_its_figure``, ``test_loop_operating_point_off_the_started_value_fails``). The current guard comes with its bench.
   * - R13
     - Start-up runs began with VREF near 1.23 V.
     - uic took the node set as initial voltage: sf, 125 C extracted showed 16.21 us, 18.21 us from 0 V.
     - high
     - No start-up run holds a 1.23 V node set.
     - ``tests/test_startup_from_zero.py``

2. Cases of the second review
-----------------------------

The second review read the plan and the specification and simulated nothing. Each case below held for the plan as written. The parts that they concern are not built yet, so each stands in ``signoff/pending`` with its rule, and the por bench must run it once the POR exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - case
     - rule for the design
     - pending row
   * - S1
     - The settle timer is sized on the slowest clock, but M cycles are shortest on the fastest one. With M = 61 and a clock of 3 MHz to 5 MHz the delay falls from 20.3 us to 12.2 us.
     - M over the fastest ``clk``, with mismatch and the VREF overshoot during start-up, must exceed the worst settle time. ``por_release`` is then checked with the slowest ``clk``.
     - ``unbuilt:case:settle_fastest_clock``
   * - S2
     - After a supply dip to 1.0 V with VREF still above the detector threshold, ``bg_ready`` stays high, the timer never restarts and the reset is released 2 us after ``vdd_ok`` returns, on an unsettled reference.
     - After a release, a fall of ``vdd_ok`` clears the settle timer and holds it cleared until ``vdd_ok`` returns. ``bg_ready`` low clears this memory. The por bench gets a 50 us dip to 1.0 V.
     - ``unbuilt:case:por_supply_dip``
   * - S3
     - On a 10 ms ramp at sf and -40 C, ``vdd_ok`` can rise near VDD = 1.1 V against a lagging VREF of 0.8 V, and the settle timer covers under 10 mV of the ramp.
     - The comparator low-supply hold lasts until VREF exceeds 0.805 VDD at every corner and temperature, shown by a 10 ms ramp in the por bench.
     - ``unbuilt:case:por_slow_cold_ramp``

3. Cases of the review of the revised POR
-----------------------------------------

The review of the revised POR read the requirements and sections 1.2 and 3 of the TAPSOR architecture, and ran two small ngspice decks on the kit (diode voltages of both MOS types at every corner, and a stand-in current-starved ring swept over the supply). Its three cases held and changed sections 1.1, 1.2, 3, 6, 7 and 9 of the architecture. The figures in the cases are the review's and were not run again here. The POR, the ring and the RTL are not built yet, so each case stands in ``signoff/pending`` under the rows below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - case
     - rule for the design
     - pending row
   * - P1
     - At tt and 125 C, VDD stops at 1.50 V, inside the hysteresis below the 1.53 V trip, so there is no release and the dip memory is never set. A 50 us dip to 1.0 V with ``bg_ready`` still high then returns in 1 us, and ``por_n`` is released 2 us after ``vdd_ok`` with VREF still 0.28 V low.
     - The settle timer is also held cleared while the low-supply hold is asserted. M + 8 cycles at the slowest ``clk`` must still end before the 200 us ramp carries VDD from the hold release to 1.60 V (about 22 us at sf and -40 C). The plateau and dip are an Icarus case and a dip case of the por bench at tt and 125 C and at sf and -40 C.
     - ``unbuilt:case:por_dip_before_release``
   * - P2
     - ``clk`` comes from a ring biased by the bandgap and nearly stops while VREF is low. At ``bg_ready`` rising (ss, -40 C, 1 us ramp) the period is about 2.5 us and no edge samples ``bg_ready`` low, and a dip to 0.9 V at sf and -40 C gives one edge in 40 us. A timer that clears on edges still passes from a zero start state, which Verilator uses by default.
     - Every clear of ``settle_timer`` and ``power_good_sequencer`` is an asynchronous level. The Icarus tests start from all-X with ``clk`` held still, and the Verilator model in d_cosim runs with ``+verilator+rand+reset+2`` at two seeds.
     - ``unbuilt:case:rtl_async_clears``
   * - P3
     - No row of the specification has a 10 ms ramp, a dip or a clock corner, so sign-off never runs the cases S1 to S3. Run in CI with the ring, one 10 ms transient costs 17 to 25 minutes.
     - The slow-ramp hold is the row ``por_hold``, on a bench of ``bandgap`` and ``por`` without the ring (10 ms ramp, about 10 s a run), which holds the lowest VDD with ``vdd_ok`` high at 1.45 V or above at every corner and temperature. The timer cases are Icarus tests with a clock model, one d_cosim run of the dip is part of the por bench, and the ring is a cell of its own.
     - ``unbuilt:cell:ring`` and ``unbuilt:row:por_hold``

4. Findings of the layout plan review
-------------------------------------

The review of the layout plan read the layout, area and extraction parts of the architecture against the built schematic of the core, and ran ngspice on copies that carried the resistor array as sign-off extracts it. Its figures are the review's unless a run of this project is named. Every finding is covered by the drawn bandgap top cell and the runs named below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - finding
     - fix
     - covered by
   * - L1
     - A floorplan that joins ``vdrv`` to ``vref`` inside ``bandgap`` fails LVS against a schematic that keeps them apart, and leaves the loop bench nothing to break.
     - ``vdrv`` is a pin of its own that ends beside ``vref`` at the top of R1 and R2, and the join stays in ``bg_por``.
     - ``layout/bandgap.tcl`` ends ``vdrv`` 0.7 um beside the ``vref`` port below the resistor array, where both are labelled on metal2. The lvs item of ``bandgap`` matches 442 devices and the five ports in order (``signoff run --only drc,lvs,pex,rebuilt`` at commit f12126f), so the two stay apart. The loop bench breaks the loop between them on the extracted cell and gives a least phase margin of 62.9° at ff and -40 C (``signoff run --only spec`` at commit 69f4d66).
   * - L2
     - The rows run on the flat extraction of ``bandgap``, which has one parasitics setting. An "rc" extraction fails there on the PNP array's dummy emitters, and the resistor array's own "rc" item feeds no row.
     - ``bandgap`` is extracted with capacitance only, and the project's own check bounds the DC wiring of the resistor chains.
     - ``layout/chain_resistance.py`` in ``make check``: from Magic's resistance extraction of ``res_array``, the wiring in series with each of R1a, R1b, R2a, R2b and R3 with that chain's units shorted, and the error it puts on R2/R3 and on R1/R2, each held to 0.1 %. The figures are in the resistor array report, section 6. The check is held against ngspice on its own extraction and, once, on the "rc" extraction that ``signoff extract`` writes (within 0.51 % for every chain). Its cases are in ``tests/test_chain_resistance.py``. The same check on the top cell (``--top bandgap``) measures each path from the ``vref`` port to the emitters and adds the wiring of ``vref``, ``e1`` and ``e2`` between the cells: -0.0750 % on R2/R3 and +0.0338 % on R1/R2 (``make check`` at commit f12126f, the bandgap datasheet, section 7.3). ngspice drives the three whole paths with 1 uA on the check's own resistance extraction of the top cell and agrees within 0.08 ohm. Its cases are in ``tests/test_chain_resistance_top.py``.
   * - L3
     - With the resistor array as "rc", one dc run took 29.8 s against 4.6 s on the schematic and one 1 us start-up 171 s against 13.6 s, on 2 cores. The dc Monte Carlo and the start-up rows alone would take about two hours.
     - Capacitance-only extraction of ``bandgap``, with the chain wiring bounded apart as in L2.
     - The same check as L2. ngspice alone on the extracted top cell under ``taskset -c 0,1`` (commit 69f4d66): one dc run 1.70 s against 0.84 s on the schematic, and one 1 us start-up at tt and 27 C 7.84 s against 3.57 s with the KLU solver. With ngspice's default solver that start-up took 34.9 s against 5.7 s, so every bench runs with KLU (``[spice] options`` in ``signoff/bg_por.toml``), which gave the same start-up figures (8.0891 us, 1.234495 V). The whole ``.ci/run`` on a clean clone at commit 6c10897, under ``taskset -c 0,1`` with an empty HOME, took 37.6 minutes with every bandgap row on the extraction (the table after this list, whose sign-off checks overlap in time, so that their seconds add up to more than the whole).
   * - L4
     - The area table put the 1.41 um unit at a third of the array. The kit's 1.41 um unit of the same resistance gives about 46 % of it, at a 3-sigma spread near 1.37 %.
     - The narrow unit is taken only if the spread stays at or below 1.5 % at every corner and the whole bandgap comes to 40,000 um2 or less.
     - The unit study of the resistor array report, section 2: ``signoff sim signoff/bg_por.toml dc --schematic --samples 40`` of both units. The 1.41 um unit (7.23 um long) reached 1.503 % at ss before the dummies of the op-amp and the bias string entered the schematic and 1.389 % after them, 1.447 % over the 80 samples of both. The 2.85 um unit stays for the spread row's margin (0.97 % against 1.39 %), and its array is packed from 37,960 um2 to 26,366 um2 (26,867 um2 with the pins of the top cell). The drawn bandgap is 62,135 um2, and its cells add up to 44,551 um2 since the op-amp was rescaled (L5). The unit is chosen again on 200 samples when ``bg_por`` is assembled.
   * - L5
     - Capacitance from the driver gate or from ``cz`` to ``vss`` costs PSRR (at ss and 125 C, 100 fF from the gate takes the 10 kHz figure from 45.9 dB to 37.5 dB in the runs of the bandgap datasheet, section 6).
     - The layout keeps the extracted capacitance of ``gate`` to ``vss`` below 30 fF and of ``cz`` to ``vss`` below 1 pF.
     - ``layout/net_capacitance.py`` in ``make check``, on capacitance-only Magic extractions of ``opamp`` and of the flat ``bandgap``: 24.39 fF and 174.32 fF on the top cell (``make check`` at commit f12126f). Its cases are in ``tests/test_net_capacitance.py``. The budget was not enough. With 23.2 fF on ``gate`` the first extracted bandgap gave 38.99 dB at ss and 125 C, because ``cz`` follows ``vdd`` at 10 kHz and couples to the NMOS side of the op-amp, and its nodes couple to each other. The op-amp's bias current and capacitor were scaled up together (30 bias units instead of 60, 12 MIM units instead of 8), and the psrr row now holds after extraction with 41.79 dB at ss and 125 C (``signoff run --only spec`` at commit 69f4d66). The analysis and the attempts are in the bandgap datasheet, section 8.

.. list-table:: Time of a whole ``.ci/run`` at commit 6c10897, every bandgap row extracted
   :header-rows: 1

   * - stage
     - runs
     - seconds
   * - set-up
     -
     - 31
   * - unit tests
     - 1,284 tests
     - 729
   * - ``make build``
     - 6 cells
     - 5
   * - ``make check``
     - the project's own layout checks
     - 54
   * - sign-off as a whole
     - lock, rebuilt, DRC, LVS, extraction, spec rows, faults
     - 1,435
   * - of which DRC, LVS, extraction
     - 6 cells
     - 85
   * - of which spec rows
     - tc 5, dc 200, startup 30, mismatch_startup 20, psrr 15, line 15, loop 15, noise 5, all on the extraction
     - 859
   * - of which faults
     - 5
     - 576
   * - total
     -
     - 2,254
