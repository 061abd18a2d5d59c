"""The cochargesizer command: one subcommand for every step, each the main of its module under the name
`cochargesizer NAME`. Every module keeps its own `python3 -m cochargesizer.X`, and the n2 study its
`python3 study/n2_stage.py`."""

import argparse
import importlib
import importlib.util
import sys
from pathlib import Path

PROG = "cochargesizer"
# the checkout that holds src/cochargesizer, where the study scripts lie
ROOT = Path(__file__).resolve().parents[2]
STUDY = ROOT / "study" / "n2_stage.py"

# name: (the module whose main runs it, or a script of the checkout, and what it does)
COMMANDS = {
    "netlist": ("cochargesizer.netlist", "render the block's sizes into its LVS netlist, its pre-layout netlist and its size parameters"),
    "layout": ("cochargesizer.layout", "draw the block's GDS with its KLayout generator"),
    "handmodel": ("cochargesizer.handmodel", "print the hand model's levels, threshold, dispersion and ENC; write seed sizes or refit the devices"),
    "area": ("cochargesizer.area", "estimate the cell's width, height and area from its sizes"),
    "scurve": ("cochargesizer.noise", "run the S-curve: the short form at one corner, as the sign-off runs it, or the long form "
                                      "over the corners with --every-corner"),
    "scurve-fit": ("cochargesizer.scurve", "fit an S-curve to a file of 'charge hits trials' lines"),
    "mc": ("cochargesizer.mc", "run the threshold bench over mismatch samples at one corner; write the thresholds, their "
                               "mean and sigma, a histogram and the S-curve over pixels"),
    "static-noise": ("cochargesizer.static_noise", "compare OUTA's noise at rest in the noisy transient with .noise at one corner"),
    "coupling": ("cochargesizer.coupling", "check the extracted IN to OUTA coupling against Cf of the sizes file"),
    "size": ("cochargesizer.optimise", "size a block by an Optuna study over its search.toml, seeded from its hand model; "
                                      "--apply N copies trial N's point into its sizes.toml"),
    "study": (STUDY, "rerun the study of the n2 node and rewrite its table"),
}


class CommandError(Exception):
    pass


def parser():
    listing = "\n".join(f"  {name:<14}{about}" for name, (_, about) in COMMANDS.items())
    top = argparse.ArgumentParser(prog=PROG, usage=f"{PROG} SUBCOMMAND [OPTIONS]", formatter_class=argparse.RawDescriptionHelpFormatter,
                                  description="Sizing of nano-amp in-pixel analog blocks on IHP SG13G2 with batch ngspice.",
                                  epilog=f"subcommands:\n{listing}\n\n`{PROG} SUBCOMMAND --help` describes the options of each.")
    top.add_argument("subcommand", metavar="SUBCOMMAND", choices=list(COMMANDS), help="the step to run, one of the subcommands below")
    return top


def load(name):
    """The main of a subcommand: its module's, or the study script's, loaded by path as it is no package."""
    where = COMMANDS[name][0]
    if isinstance(where, str):
        return importlib.import_module(where).main
    if not where.is_file():
        raise CommandError(f"no {where}: {PROG} {name} runs from a checkout of the project")
    spec = importlib.util.spec_from_file_location(where.stem, where)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.main


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    top = parser()
    if not argv or argv[0].startswith("-"):
        # --help prints the subcommands and exits 0; no subcommand or an option before it is an error
        top.parse_args(argv[:1])
        top.error("the first argument is a subcommand")
    name, rest = argv[0], argv[1:]
    if name not in COMMANDS:
        top.error(f"unknown subcommand {name!r}; choose from {', '.join(COMMANDS)}")
    try:
        run = load(name)
    except CommandError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return run(rest, prog=f"{PROG} {name}")


if __name__ == "__main__":
    sys.exit(main())
