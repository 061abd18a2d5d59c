"""Runs a block's KLayout generator in batch on its sizes and netlist."""

import argparse
import os
import shutil
import subprocess
import sys

from . import block, kit


def arguments(parser):
    """The layout step's options, shared with the cochargesizer command."""
    parser.add_argument("--block", default=block.DEFAULT, help="the block's folder, which holds layout.py (default: %(default)s)")
    parser.add_argument("--sizes", help="the sizes file (default: sizes.toml in the block's folder)")
    parser.add_argument("--netlist", help="the LVS netlist that the layout must match (default: build/NAME/NAME.spice)")
    parser.add_argument("--out", help="the GDS file to write (default: build/NAME/NAME.gds)")
    parser.add_argument("--klayout", default="klayout", help="the KLayout program (default: %(default)s)")
    return parser


def main(argv=None, prog="python3 -m cochargesizer.layout"):
    parser = arguments(argparse.ArgumentParser(prog=prog, description="Draw the block's layout with its KLayout generator, "
                                               "from the kit's PCells under $PDK_ROOT."))
    args = parser.parse_args(argv)
    chosen = block.Block.at(args.block)
    outputs = chosen.outputs()
    try:
        kit.check_environment()
        root = kit.root()
    except kit.KitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if shutil.which(args.klayout) is None:
        print(f"error: {args.klayout} is not on PATH", file=sys.stderr)
        return 1
    command = [args.klayout, "-zz", "-r", str(chosen.generator), "-rd", f"sizes={args.sizes or chosen.sizes}",
               "-rd", f"netlist={args.netlist or outputs['netlist']}", "-rd", f"out={args.out or outputs['gds']}"]
    environment = dict(os.environ, KLAYOUT_PATH=str(root / "libs.tech" / "klayout"))
    return subprocess.run(command, env=environment).returncode


if __name__ == "__main__":
    sys.exit(main())
