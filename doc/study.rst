..
   ==============================================================================
   study.rst  The sizing study over corners and temperatures
   ==============================================================================

Sizing study
============

1. Design
---------

``tapsor size`` refines the whole bandgap with an optuna study in which every trial is simulated at every corner and temperature it is given. A trial scores by its worst normalised margin, so a design that is good at tt and poor at ss scores by ss. The normalised margin of a figure is (max - figure)/max for a row with a maximum and (figure - min)/min for a row with a minimum, the lesser of the two where a row has both. The score is floored at -10, and a trial that cannot be drawn, fails to simulate or converge, or leaves a bench in a state that its guard refuses (a dead or moving reference) scores -100, the worst score. Such trials are counted in the summary and never skipped.

The study starts from the analysis (``tapsor.size_bandgap`` for the core, ``tapsor.opamp`` for the op-amp, the drawn sizes for the bias branch and start-up), or from a design file given with ``--start``. The start is the first trial. The sampler is optuna's TPE with the given seed and 8 random trials before it models the results. The study and every trial's figures are kept in SQLite in the run folder (``study.db``), so a run that is stopped resumes after its last stored trial. A trial that was running at the stop is closed as failed and a new one takes its place. ``--storage`` gives another optuna storage URL, such as a database that several machines share.

The search space is listed below. A scale multiplies the start value by a factor drawn on a log scale and rounds the result to 0.01 um (pair and driver widths per finger), clipped to the kit's MOS lengths of 0.15 um to 20 um and widths of at least 0.42 um. A step moves a count by whole steps.

.. list-table::
   :header-rows: 1

   * - parameter
     - range
   * - R3 units a
     - start - 2 to start + 4, in steps of 2, with the unit length scaled by a_start/a to keep R3
   * - ratio b/a
     - 0.98 to 1.02 of the start, b rounded to an even count
   * - tap units
     - start - 6 to start + 12, in steps of 2
   * - pair W and L, source W and L, mirror W and L, driver W and L
     - 0.5 to 2 of the start
   * - tail units
     - start - 1 to start + 1
   * - compensation units, zero resistor units
     - start - 4 to start + 4, start - 1 to start + 2
   * - bias resistor units
     - start - 20 to start + 20, in steps of 2
   * - start device and bias kick W and L
     - 0.5 to 2 of the start
   * - pull-up resistor units
     - start - 4 to start + 4

2. Trial runs
-------------

Each corner of a trial is one ngspice process, with ``option temp`` between the temperatures. Its main circuit is the bench copy ``bandgap_offset`` with its offset source at 0 V and the rows' load of 2 pF, and it carries the tc, psrr, line and current runs and the started references of the start-up runs, from a node set of 1.23 V on ``vref``. The start-up runs then source a circuit of their own that holds no node set, because they use uic and ngspice takes a node set for an initial voltage under uic, so that each starts from all nodes at 0 V. The loop runs source a circuit with the probe sources between ``vdrv`` and ``vref``, and the spread a circuit of 10 bandgap copies. The figures are taken by ``benches/measure.py`` from the data files of each run, as in sign-off. The rows and what the study runs for them are listed below.

.. list-table::
   :header-rows: 1

   * - row
     - study runs
   * - ``vref_tc``
     - the temperature sweep of the tc bench
   * - ``vref_spread``
     - 10 copies of the bandgap in one circuit, each its own mismatch sample of ngspice seed 1, at 27 C, in place of the 40 sign-off samples
   * - ``startup``
     - the startup bench at each ramp and temperature from all nodes at 0 V, with its started reference, at the bench's 20 ns step
   * - ``mismatch_startup``
     - the startup bench at ss, -40 C and the 100 us ramp with 1.08 mV (3 sigma of the 0.36 mV offset budget of the architecture) on either side of the op-amp input, in place of 20 mismatch samples
   * - ``psrr``
     - one power-up of 60 us, then the AC run of the psrr bench from its operating point
   * - ``phase_margin``
     - the same power-up and both AC runs of the loop bench, in the loop circuit
   * - ``vref_line``
     - the line bench at a 200 ns step in place of 50 ns, because its figure is taken from still plateaus
   * - ``total_current``
     - the supply current of the started bandgap at 1.8 V, with 5 uA added for the POR divider, comparator and ring of the current budget, because the POR is not built yet

The start-up time is sensitive to the integration. At tt, ss and sf and 27 C and -40 C, a 50 ns or 100 ns step moved it by -1.1 us to +1.5 us against the 20 ns of the bench, and the 0 V probe sources in the same circuit moved it by up to 0.8 us (11.72 us against 10.93 us at ss, 27 C), in runs that began with VREF near 1.23 V (section 3). The trial runs therefore step the start-up as the bench does and keep the probe out of the transient circuit.

``phase_margin`` is a stretch row, but it is scored, because a study that is free to cut the compensation would otherwise trade the margin away. ``por_release`` and ``por_vref_settled`` are not scored until the POR and its bench exist, ``noise_1k`` has no limit and ``area`` needs the layout. The summary of every run lists them.

The study figures agree with the sign-off benches at one point each (``tests/test_characterise.py``, the committed design): the start-up within 0.1 us of the startup bench at ss and 27 C (at tt and 27 C the study gives 11.247 us against the bench's 11.499 us, a listed miss), the supply current within 0.2 % of the tc sweep's, the PSRR within 0.05 dB and the line figure within 0.002 % at tt and 27 C. The 10-copy spread lies within the 95 % band of a 10-sample sigma around the op-amp offset predicted by ``tapsor.opamp`` with 0.8 mV of core mismatch added, and the offset start-up moves VREF by 2 x 1.08 mV times the offset gain of 14.38 within 10 %. Because every trial draws the same 10 samples, the spread of one design against another is compared on equal samples, but a design can also be favoured by them. ``tapsor check`` repeats the spread and the mismatch start-up with 40 samples of their own benches.

3. tt alone against every corner
--------------------------------

Two studies of 40 trials with seed 7 were run from the analysis, one at tt alone and one over every corner, each at -40 C, 27 C and 125 C, with the commands below. Each was started with ``--trials 60`` and stopped after its 40th trial, and the same command with ``--trials 40`` then ran no further trial and wrote the design. That is what a run of 40 trials gives, because the sampler's draws do not depend on the trial count. The studies ran with the study code of commit a397ebd, from the working tree just before that commit, which differed from it only in when the progress line was printed. Its trial runs still stepped the start-up at 100 ns and held the probe sources in the transient circuit (section 2), so their start-up figures were off by up to 2.8 us and their scores are those of that version. Both designs were then characterised with ``tapsor check`` of the corrected tool, which steps as the benches do. The start-up runs of both studies and of those checks began with VREF near 1.23 V, because their circuits held a node set on ``vref`` that uic took for an initial voltage, and they were not run again from 0 V, so the start-up figures and scores of this section are those of that start.

.. code-block:: sh

   tapsor size specs/bg_por.toml --corners tt --temps -40,27,125 -o build/study_tt --trials 40
   tapsor size specs/bg_por.toml --corners tt,ss,ff,sf,fs --temps -40,27,125 -o build/study_all --trials 40
   tapsor check build/study_tt --mc 40 --seed 7
   tapsor check build/study_all --mc 40 --seed 7

The studies are summarised below.

.. list-table::
   :header-rows: 1

   * - study
     - failed trials
     - best trial
     - study score
     - worst row in the study
     - worst margin over every corner (``tapsor check``)
   * - tt alone
     - 9 of 40
     - 32
     - 0.331
     - ``vref_tc`` at tt, 33.4 ppm/K
     - 0.148, ``startup`` at sf, -40 C, 17.0 us
   * - every corner
     - 13 of 40
     - 17
     - 0.173
     - ``startup`` at sf, -40 C, 16.5 us
     - 0.182, ``psrr`` at ss, 125 C, 47.3 dB

The worst figure of each design at every corner, from ``tapsor check --mc 40 --seed 7`` (seeds 7 to 46), is listed below.

.. list-table::
   :header-rows: 1

   * - figure
     - design
     - tt
     - ss
     - ff
     - sf
     - fs
   * - box TC (ppm/K)
     - tt alone
     - 33.4
     - 33.0
     - 34.4
     - 35.4
     - 33.2
   * -
     - every corner
     - 33.0
     - 32.5
     - 33.9
     - 34.9
     - 32.7
   * - 3 sigma over mean (%)
     - tt alone
     - 1.53
     - 1.55
     - 1.52
     - 1.57
     - 1.51
   * -
     - every corner
     - 1.41
     - 1.41
     - 1.39
     - 1.43
     - 1.40
   * - start-up, 1 us ramp (us)
     - tt alone
     - 12.9
     - 15.8
     - 11.3
     - 17.0
     - 9.1
   * -
     - every corner
     - 11.4
     - 15.2
     - 10.4
     - 16.3
     - 8.6
   * - PSRR at 10 kHz (dB)
     - tt alone
     - 55.0
     - 48.3
     - 59.3
     - 49.8
     - 49.7
   * -
     - every corner
     - 53.7
     - 47.3
     - 57.8
     - 49.4
     - 48.2
   * - supply current with the POR budget (uA)
     - tt alone
     - 15.3
     - 14.2
     - 16.9
     - 14.3
     - 16.7
   * -
     - every corner
     - 14.6
     - 13.5
     - 16.1
     - 13.7
     - 15.9

The tt study scores its design at 0.331, but over every corner the same design has a worst margin of 0.148, because its start-up at sf and -40 C takes 17.0 us where it takes 12.9 us at tt. The margin that it reports is more than twice the margin that the design has. The box TC of both designs is near 33 ppm/K at every corner, because a ratio that fits the curvature at tt also fits it at the other corners within 2.5 ppm/K (the kit ties the PNP saturation current to the resistor corner). So the TC shows no sweet spot at tt that is lost at ss here, and what the tt study cannot see is the slow corners, where the start-up and the PSRR bind. The design of the study over every corner is better at every corner in spread and start-up, and its worst margin over every corner (0.182) is the larger.

4. The committed design
-----------------------

The worst figure of each row over every corner and temperature is listed below for the committed design (commit a397ebd) and for the design of the study over every corner, from ``tapsor check --mc 40 --seed 7`` of each.

.. list-table::
   :header-rows: 1

   * - row
     - committed design
     - design of the study over every corner
   * - ``vref_tc`` (ppm/K)
     - 24.0 at sf
     - 34.9 at sf
   * - ``vref_spread``, 3 sigma over mean (%)
     - 1.22 at sf
     - 1.43 at sf
   * - ``startup`` (us)
     - 13.0 at sf, -40 C, 1 us ramp
     - 16.3 at sf, -40 C, 1 us ramp
   * - ``mismatch_startup`` (us)
     - 0 at ss, -40 C, every sample
     - 0 at ss, -40 C, every sample
   * - ``psrr`` (dB)
     - 45.9 at ss, 125 C
     - 47.3 at ss, 125 C
   * - ``vref_line`` (%)
     - 0.013 at sf, -40 C
     - 0.020 at fs, 125 C
   * - ``total_current`` with the POR budget (uA)
     - 15.5 at ff, 125 C
     - 16.1 at ff, 125 C
   * - ``phase_margin`` (deg)
     - 60.4 at ff, -40 C
     - 67.3 at ff, -40 C
   * - worst margin
     - 0.098 (``phase_margin``), 0.147 of the binding rows (``psrr``)
     - 0.182 (``psrr``)

By ``tapsor check`` the design of the study has the larger worst margin. It trades the margins that were large (TC, spread and start-up) for the two that were the smallest (phase margin and PSRR at the slow hot corner), as its score asks, and its resistor array grows from 290 to 378 active units. It was not committed, because it fails the row ``vref_line`` in sign-off. The ``signoff run signoff/bg_por.toml`` of the working tree after commit a397ebd with that design in ``designs/bg_por.toml`` refused the 1.8 V plateau of the line bench at ff, -40 C and ff, 27 C, where VREF still moved by 0.121 mV and 0.119 mV over the last 12 us of the 59 us plateau (the bench allows 0.1 mV), so it printed the failing figure of 10^6 %. Read from that run's data file, VREF at ff, -40 C alternates between 1.234670 V and 1.234778 V at every 50 ns step of the plateau, which is the point-to-point ringing of an unloaded node under the trapezoidal rule or an oscillation at half the step rate (the run does not tell the two apart). The other items that the run reached (lock, rebuilt, drc, lvs, pex and the other rows on the schematic) passed, and it was stopped during its faults stage. The study's own line run and ``tapsor check`` gave 0.016 % there. The same bench deck with the 2 pF load of the other rows passes (0.0124 %), and the study circuit cut down to the line run alone passes with a negligible load, so why the study's circuit does not show the alternation is not found yet. It stays as a listed miss (``tests/test_characterise.py::test_study_line_run_refuses_the_study_design_at_ff``), and ``tests/test_characterise.py::test_line_bench_refuses_the_study_design_at_ff`` holds the bench's refusal.

A third study of 30 trials with seed 7 started from the committed design (``--start designs/bg_por.toml``, over every corner and temperature, at commit a397ebd) found no design with a larger score: its start trial scored 0.0985 (``phase_margin`` at ff, -40 C, 60.4 deg) and its best 0.139 (trial 29, ``phase_margin`` at ff, -40 C, 62.7 deg). ``designs/bg_por.toml`` therefore stays the design of the analysis with the circuit sizes of the bandgap datasheet.

5. Cost of a trial
------------------

``make bench-size`` times one trial of 5 corners at 3 temperatures, as the study runs it, against the same simulations run one ngspice process per condition with the kit's combined library file, both on one core in one run. One run of commit 0d03bf2 (``PYTHONPATH=src python benches/bench_size.py --build build --out build/bench_size`` under ``taskset -c 2,3``, while CI ran on two other cores) gave the figures below.

.. list-table::
   :header-rows: 1

   * - side
     - ngspice processes
     - time (s)
   * - one trial of the study, continuous model header
     - 5
     - 448.0
   * - one process per condition, combined library file
     - 102
     - 1542.6
   * - one header alone, continuous files (median of 5)
     - 1
     - 0.087
   * - one header alone, combined library file (median of 5)
     - 1
     - 5.64

The ratio is 3.44. The combined file's corner sections hold the kit's own resistor and capacitor corners (its ss loads res and cap nominal, where the specification table holds ss at res and cap high), so only the times of the second side are used, never its figures. An earlier run of the study code of commit a397ebd, with the start-up stepped at 100 ns and a load average near 9 on the machine, gave 395.8 s against 1636.9 s (4.14).
