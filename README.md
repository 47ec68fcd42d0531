# TAPSOR

TAPSOR sizes bandgap references. It solves the balance of VBE and the PTAT term from the analysis of "The Bandgap Reference: A Circuit for All Seasons" (the amplified ΔVBE circuit of its Figure 5), refines the design over every corner and temperature at once, and proves start-up from the zero-current state. It is proved on `bg_por`, a SKY130 1.8 V bandgap with a power-on reset beside it, for a duty-cycled sensor chip that must be awake within microseconds.

## 1. Set-up and use

The two commands below do all the set-up on a fresh machine. Each makes a Python virtual environment in `.venv`, installs the package with its dependencies from PyPI, and builds into `build/`.

| command | work |
|---|---|
| `make run` | the main job on the embedded default specification `specs/bg_por.toml` and its sized design `designs/bg_por.toml`: renders every netlist and layout, runs the project's own layout checks and then `signoff run signoff/bg_por.toml` |
| `make test` | the unit tests, then the same build, checks and sign-off, then prints `signoff/pending` |

`.ci/run` calls `make test` and prints the time of each stage.

The package imports numpy, scipy, jinja2, spicelib and optuna at run time, and the tests import pytest and klayout. All of them, and setuptools to build the package, come from PyPI.

## 2. Tools

The flow needs the tools below on `PATH`, and the sky130A PDK under `PDK_ROOT` (default `/opt/pdk`).

| tool | use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification rows |
| Magic 8.3 | layouts from Tcl, GDS, the emitter resistance extraction |
| Netgen | LVS, called by `signoff` |
| KLayout Python module | the matching check (`$PYTHON_EXE`, or the module from PyPI) |
| ngspice 45 | benches, and the second simulation of the emitter resistance |

A design is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which is not a sign-off.

## 3. Commands

The sizing from the analysis is reached from Python or with `make design`, as listed below.

| call | work |
|---|---|
| `tapsor.size_bandgap(n=8, vdd=1.8)` | solves R2/R3, the unit counts, the unit segment, the tap and the offset gain from the analysis of the article (`doc/core_sizing.rst`), and returns them with `r_ratio` and `tc_pred_ppm`; `write="designs/bg_por.toml"` writes the design file |
| `python -m tapsor.design -o designs/bg_por.toml` | the same from the shell, printing every figure |
| `python -m tapsor.spec specs/bg_por.toml --corners tt,ss` | reads and checks a specification and prints the corners taken from its specification table |
| `python -m tapsor.opamp designs/bg_por.toml` | prints the op-amp's design equations for the sized design at tt and 27 C: currents, gains, poles, crossover, phase margin and offset sigma |
| `python -m tapsor.netlist designs/bg_por.toml build` | renders the cell schematics into `build/cells/` and the bench-only copy `bandgap_offset` into `build/benches/` |

The `tapsor` command has the four subcommands below. A subcommand that is not built yet exits with status 2 and says so.

| command | work | state |
|---|---|---|
| `tapsor size specs/bg_por.toml --corners tt,ss,ff,sf,fs --temps -40,27,125 -o build/bg` | analysis, then the optuna study over all corners and temperatures, which writes `build/bg/designs/bg_por.toml` and its netlists (`doc/study.rst`) | built |
| `tapsor check build/bg --mc 40 --seed 7` | characterisation of the sized schematic over the corners with 40 mismatch samples, a table of figures and margins per row and corner | built |
| `tapsor layout build/bg` | `make build` and `make check` on the run folder, then `signoff run signoff/bg_por.toml -D build=build/bg`, whose output and verdict line are passed on as printed | built |
| `tapsor views build/bg` | symbol, LEF, Verilog-A model, datasheet | not built yet |

`tapsor size` takes `--trials` and `--seed` (by default the specification's 200 and 7), `--jobs` (ngspice runs at once, by default the cores the process may use), `--start` (a design file to start from in place of the analysis) and `--storage` (an optuna storage URL in place of the SQLite file `study.db` in the run folder). A stopped run resumes from its storage when it is given the same arguments. `tapsor check` takes `--corners`, `--temps` and `--jobs`, exits 0 when every row it characterises is met, 1 when a row is unmet or a run failed, and 2 for bad input. Neither command signs a design off.

`tapsor layout` draws the layouts of the design that `tapsor size` wrote into the run folder, with Magic's rc file of the kit given by `--kit` (by default `$PDK`, else `sky130A`, under `PDK_ROOT`). Its exit status is that of `signoff`. When `make build` fails, sign-off is not run and the exit status is 1. When `make check` fails, sign-off still runs so that its verdict is seen, and the exit status is 1 where that of `signoff` would be 0. A missing run folder, a run folder without `designs/bg_por.toml`, a design that the netlist renderer cannot read and a kit without a Magic rc file exit with status 2 before anything is written. The kit reaches Magic only, because the layout checks of `make check` and the sign-off take sky130A from their own settings.

## 4. Make targets

| target | work |
|---|---|
| `setup` | the virtual environment |
| `build` | renders every netlist and layout from the design into `build/`, with a copy of the design in `build/designs/` for `tapsor check` (a run folder's own design is left in place), and judges nothing |
| `check` | `layout/check_matching.py` on both arrays, `layout/emitter_resistance.py` on the PNP array and `layout/chain_resistance.py` on the resistor array and again on the bandgap top cell (with the wiring of `vref`, `e1` and `e2` between the cells), each holding the unit counts, and on the resistor array the dummies, to the design, and `layout/net_capacitance.py` on the op-amp and on the bandgap top cell (capacitance from `gate` and `cz` to `vss`) |
| `design` | rewrites `designs/bg_por.toml` from `specs/bg_por.toml` with `tapsor.size_bandgap` |
| `size` | `tapsor size` over every corner and temperature into `$(BUILD)/bg` |
| `mc-full` | `tapsor check` of the built design with 500 mismatch samples |
| `bench-size` | times one study trial against the same simulations run one ngspice process per condition with the PDK's combined library file, and prints the ratio |
| `signoff` | `signoff run signoff/bg_por.toml -D build=$(BUILD)` |
| `lock` | copies the locked specification into the project (never called by CI) |

`BUILD=folder` builds and judges another run folder, `DESIGN=file` renders another sized design, `SPEC=file` sizes another specification, and `PDK=kit` draws with the Magic rc file of another kit under `PDK_ROOT`.

## 5. Cells

The cells that exist are listed below. The state of every other part is kept in `signoff/pending`, one row each with its reason.

| cell | schematic | layout | report |
|---|---|---|---|
| `pnp_array` | `cells/pnp_array.spice`, written by `tapsor.netlist` | `layout/pnp_array.tcl` | `doc/pnp_array.rst` |
| `res_array` | `cells/res_array.spice`, written by `tapsor.netlist` | `layout/res_array.tcl` | `doc/res_array.rst` |
| `bias` | `cells/bias.spice`, written by `tapsor.netlist` | `layout/bias.tcl` | `doc/bandgap.rst` |
| `opamp` | `cells/opamp.spice`, written by `tapsor.netlist` | `layout/opamp.tcl` | `doc/bandgap.rst` |
| `startup` | `cells/startup.spice`, written by `tapsor.netlist` | `layout/startup.tcl` | `doc/bandgap.rst` |
| `ring` | `cells/ring.spice`, written by `tapsor.netlist` | `layout/ring.tcl` | `doc/por.rst` |
| `bandgap` | `cells/bandgap.spice`, written by `tapsor.netlist` | `layout/bandgap.tcl`, placed and wired from the pins of the cells above | `doc/bandgap.rst` |

## 6. Benches

The benches `tc`, `dc`, `startup`, `psrr` and `line` are judged by `signoff run` on the rows `vref_tc`, `vref_spread`, `startup`, `mismatch_startup`, `psrr` and `vref_line`, and `loop` and `noise` print the stretch rows `phase_margin` and `noise_1k`. Each row runs on the capacitance-only extraction of the drawn `bandgap` cell. Every sign-off simulation uses ngspice's KLU solver, which runs the extracted cell about three times faster than the default one with the same figures. The noise bench switches back to the default solver for its noise analysis, which KLU does not support. The benches below are run by hand with `signoff sim` for the datasheet and are judged by no row.

| bench | run |
|---|---|
| `op` | `signoff sim signoff/bg_por.toml op --schematic --corner tt` |
| `leakage` | `signoff sim signoff/bg_por.toml leakage --schematic --corner ff --at temp=125` |
| `startup_offset` | `make build`, then `signoff sim signoff/bg_por.toml startup_offset --schematic --corner ss --at temp=-40 --at ramp=100u,1u --at cload=2p --at vos=-0.96m,0.96m` |
| `noise` at three temperatures | `signoff sim signoff/bg_por.toml noise --schematic --at temp=-40,27,125` |
| `ramp` | `signoff sim signoff/bg_por.toml ramp --schematic --at temp=-40,27,125 --at vdd=1.98` |
| `ring`, the deglitch ring on the bandgap's VREF | `signoff sim signoff/bg_por.toml ring --schematic --corner tt,ss,ff,sf,fs --at temp=-40,27,125 --at vdd=1.40,1.62,1.80,1.98 -j 5 --samples 0` |

## 7. Repository

| path | contents |
|---|---|
| `src/tapsor/` | the package and its templates |
| `specs/bg_por.toml` | the specification as the user writes it |
| `designs/bg_por.toml` | the sized design, written by `tapsor.size_bandgap` with the circuit sizes of the bandgap datasheet (`doc/study.rst` gives why the design of the sizing study did not replace it) |
| `cells/` | schematics rendered from the design |
| `benches/` | ngspice decks for `signoff`, and `measure.py`, which prints the figures of the benches from their data files |
| `layout/` | Magic Tcl of every drawn cell, the matching check, the emitter and chain resistance checks, the node capacitance check and their shared design file reader |
| `signoff/` | sign-off configuration, the copy of the locked specification table, the pending list |
| `tests/` | pytest, with case builders, fixed waveforms and the ideal-amplifier test core in `tests/cases/` and fault patches in `tests/faults/` |
| `doc/` | the core sizing report, the sizing study, cell reports, the bandgap datasheet and the design review table |
