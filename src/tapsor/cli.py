# ==============================================================================
# cli.py  The tapsor command
# ==============================================================================

import argparse
import sys

NOT_BUILT = 2
BAD_INPUT = 2


def not_built(name):
    def run(args):
        print(f"tapsor {name}: not built yet (see signoff/pending)", file=sys.stderr)
        return NOT_BUILT
    return run


def run_size(args):
    import shutil

    from . import spec as specification

    def refuse(message):
        print(f"tapsor size: {message}", file=sys.stderr)
        return BAD_INPUT

    # Every input is checked before the run folder is touched
    try:
        spec = specification.load(args.spec)
        corners = spec.select(args.corners)
        temps = specification.temperatures(args.temps)
    except specification.SpecError as error:
        return refuse(error)
    trials = spec.trials if args.trials is None else args.trials
    seed = spec.seed if args.seed is None else args.seed
    if trials < 1:
        return refuse(f"--trials {trials} must be at least 1")
    if args.jobs is not None and args.jobs < 1:
        return refuse(f"--jobs {args.jobs} must be at least 1")
    if shutil.which("ngspice") is None:
        return refuse("ngspice is not on PATH")

    from . import optimise
    from .simulate import SimulationError
    if args.start is not None:
        try:
            optimise.file_start(args.start)
        except (optimise.StudyError, ValueError) as error:
            return refuse(error)

    try:
        optimise.size(spec, corners, temps, args.out, trials, seed, jobs=args.jobs, storage=args.storage,
                      start=args.start)
    except (optimise.StudyError, SimulationError, specification.SpecError, ValueError) as error:
        print(f"tapsor size: {error}", file=sys.stderr)
        return 1
    return 0


def parser():
    top = argparse.ArgumentParser(prog="tapsor", description="Sizing tool for bandgap references")
    commands = top.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size the bandgap over corners and temperatures")
    size.add_argument("spec")
    size.add_argument("--corners", default="tt,ss,ff,sf,fs")
    size.add_argument("--temps", default="-40,27,125")
    size.add_argument("-o", "--out", default="build/bg")
    size.add_argument("--trials", type=int, default=None, help="trials of the study (default: the spec's)")
    size.add_argument("--seed", type=int, default=None, help="seed of the sampler (default: the spec's)")
    size.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores given)")
    size.add_argument("--storage", default=None, help="optuna storage URL (default: SQLite in the run folder)")
    size.add_argument("--start", default=None, help="design file to start from (default: the analysis)")
    size.set_defaults(run=run_size)

    check = commands.add_parser("check", help="characterise a sized design")
    check.add_argument("run_dir")
    check.add_argument("--mc", type=int, default=40, help="mismatch samples of each row, corner and condition")
    check.add_argument("--seed", type=int, default=7, help="ngspice seed of the first sample")
    check.add_argument("--corners", default=None, help="corners, comma separated (default: the table's)")
    check.add_argument("--temps", default="-40,27,125")
    check.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores given)")

    def run_check(args):
        from .check import command
        return command(args)

    check.set_defaults(run=run_check)

    layout = commands.add_parser(
        "layout", help="draw a sized design, check it and call sign-off",
        description="Draws the layouts of the run folder's design with make build, runs make check on them, "
                    "then calls signoff run signoff/bg_por.toml -D build=RUN_DIR and passes on its output, "
                    "whose last line is the verdict. The exit status is signoff's. When make build fails, "
                    "sign-off is not run and the exit is 1. When make check fails, sign-off still runs so "
                    "that its verdict is seen, and the exit is 1 where signoff's would be 0. Bad input exits "
                    "2 before anything is written.")
    layout.add_argument("run_dir")
    layout.add_argument("--kit", default=None,
                        help="PDK under PDK_ROOT whose Magic rc file draws the layouts (default: $PDK, else sky130A)")

    def run_layout(args):
        from .layout import command
        return command(args)

    layout.set_defaults(run=run_layout)

    views = commands.add_parser("views", help="write symbol, LEF, Verilog-A and datasheet")
    views.add_argument("run_dir")
    views.set_defaults(run=not_built("views"))
    return top


def join_lists(argv):
    # A temperature list starting below zero reads as an option to argparse,
    # so "--temps -40,27,125" is passed on as "--temps=-40,27,125".
    joined = []
    for word in argv:
        if joined and joined[-1] == "--temps" and word.startswith("-"):
            joined[-1] = f"--temps={word}"
        else:
            joined.append(word)
    return joined


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    args = parser().parse_args(join_lists(argv))
    return args.run(args)


if __name__ == "__main__":
    sys.exit(main())
