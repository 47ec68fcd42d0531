# ==============================================================================
# cli.py  The tapsor command
# ==============================================================================

import argparse
import sys

NOT_BUILT = 2


def not_built(name):
    def run(args):
        print(f"tapsor {name}: not built yet (see signoff/pending)", file=sys.stderr)
        return NOT_BUILT
    return run


def parser():
    top = argparse.ArgumentParser(prog="tapsor", description="Sizing tool for bandgap references")
    commands = top.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size the bandgap over corners and temperatures")
    size.add_argument("spec")
    size.add_argument("--corners", default="tt,ss,ff,sf,fs")
    size.add_argument("--temps", default="-40,27,125")
    size.add_argument("-o", "--out", default="build/bg")
    size.set_defaults(run=not_built("size"))

    check = commands.add_parser("check", help="characterise a sized design")
    check.add_argument("run_dir")
    check.add_argument("--mc", type=int, default=40)
    check.add_argument("--seed", type=int, default=7)
    check.set_defaults(run=not_built("check"))

    layout = commands.add_parser("layout", help="draw a sized design and call sign-off")
    layout.add_argument("run_dir")
    layout.set_defaults(run=not_built("layout"))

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
