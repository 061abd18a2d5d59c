"""Cell area of the front-end from its sizes, following the rows that its layout generator draws."""

import argparse
import sys

from . import block, kit, netlist

# activ beyond the channel on both sides, with a contact row on each diffusion
PADS_UM = 0.68
NARROW_PADS_UM = 0.74
LEAST_ACTIV_UM = 0.3
# each series repeat after the first adds the diffusion that it shares with the one before
SHARED_PAD_UM = 0.38

# gaps along a row, and what the rows leave around them, from the drawn layout at the committed sizes
ROW_GAP_UM = 0.21
SINK_GAP_UM = 0.27
LOAD_GAP_UM = 0.45
MARGIN_WIDTH_UM = 0.48
MARGIN_HEIGHT_UM = 5.44

# from the bottom row to the input row: the turned level shifter in its well, or Mf under Mc where that is taller
SHIFTER_STACK_UM = 1.76
PAIR_STACK_UM = 1.05

ROWS = {
    "sinks": ("Md", "M2", "M10"),
    "input": ("M1", "M1c", "M8", "M9"),
    "strips": ("M5", "M7", "M6"),
    "loads": ("Mt", "M4", "M11"),
    "follower sink": ("M0",),
}
PAIR = ("Mc", "Mf")


class AreaError(Exception):
    pass


def run_length(size):
    """Activ length of an unturned device along its row."""
    return size["l"] + (NARROW_PADS_UM if size["w"] < LEAST_ACTIV_UM else PADS_UM) + SHARED_PAD_UM * (size.get("repeats", 1) - 1)


def run_height(size):
    return max(size["w"], LEAST_ACTIV_UM)


def estimate(table):
    """(width, height, area) in um and um2 for sizes as netlist.read_sizes returns them."""
    devices = table["device"]
    missing = sorted(({name for row in ROWS.values() for name in row} | {"M3", *PAIR}) - set(devices))
    if missing:
        raise AreaError(f"sizes.toml has no size for {', '.join(missing)}")

    def row_length(names, gaps):
        return sum(run_length(devices[name]) for name in names) + sum(gaps)

    # the thick-oxide pair stands left of the follower, and the widest other row sets the rest
    lengths = {
        "sinks": row_length(ROWS["sinks"], (ROW_GAP_UM, ROW_GAP_UM)),
        "input": row_length(ROWS["input"], (ROW_GAP_UM, SINK_GAP_UM, ROW_GAP_UM)),
        "strips": max(run_length(devices[name]) for name in ROWS["strips"]),
        "loads": row_length(ROWS["loads"], (ROW_GAP_UM, LOAD_GAP_UM)),
        "follower sink": run_length(devices["M0"]),
        "shifter": devices["M3"]["w"],
    }
    pair = max(run_length(devices[name]) for name in PAIR)
    width = MARGIN_WIDTH_UM + pair + max(lengths.values())

    # the level shifter lies turned, so its length counts in height
    stack = max(SHIFTER_STACK_UM + run_length(devices["M3"]), PAIR_STACK_UM + run_height(devices["Mf"]))
    height = (MARGIN_HEIGHT_UM + stack
              + run_height(devices["M0"])
              + max(run_height(devices[name]) for name in ROWS["sinks"])
              + max(run_height(devices[name]) for name in ("Mc", *ROWS["input"]))
              + sum(run_height(devices[name]) for name in ROWS["strips"])
              + max(run_height(devices[name]) for name in ROWS["loads"]))
    return width, height, width * height


def main(argv=None, prog="python3 -m cochargesizer.area"):
    """The area estimate; prog is the program name that its help and errors show."""
    parser = argparse.ArgumentParser(prog=prog, description="Estimate the cell's width, height and area from its sizes, "
                                     "row by row as the layout generator draws them, without drawing it.")
    parser.add_argument("--sizes", default=str(block.Block.at().sizes), help="the sizes file (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        kit.check_environment()
        width, height, area = estimate(netlist.read_sizes(args.sizes))
    except (netlist.SizeError, kit.KitError, AreaError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"width_um = {width:.3f}")
    print(f"height_um = {height:.3f}")
    print(f"area_um2 = {area:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
