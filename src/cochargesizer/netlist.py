"""Renders sizes.toml into the front-end's subcircuit."""

import argparse
import math
import re
import sys
from pathlib import Path

from . import kit

FIELD = re.compile(r"\{(\w+)\.(w|l)\}")
INSTANCE = re.compile(r"(?im)^x(\w+)\s.*\s(sg13_\w+)\s")


class SizeError(Exception):
    pass


def read_sizes(path):
    table = kit.read_toml(path, SizeError)
    devices = table.get("device")
    if not isinstance(devices, dict) or not devices:
        raise SizeError(f"{path}: no [device.NAME] tables")
    for name, device in devices.items():
        if device.get("type") not in ("nmos", "pmos"):
            raise SizeError(f"{name}: type must be nmos or pmos")
        for key, least in (("w", kit.MIN_WIDTH_UM), ("l", kit.MIN_LENGTH_UM)):
            value = device.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise SizeError(f"{name}: {key} must be a number of um")
            if value < least - 1e-9:
                raise SizeError(f"{name}: {key} = {value} um is below the kit's {least} um")
    for group, keys in (("feedback", ("cf_ff", "length_um", "spacing_um", "width_um")), ("wiring", ("in_ff", "outa_ff"))):
        entry = table.get(group)
        if not isinstance(entry, dict):
            raise SizeError(f"{path}: no [{group}] table")
        for key in keys:
            value = entry.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
                raise SizeError(f"{group}.{key} must be a positive number")
    return table


def write_sizes(table, path, header):
    """A sizes table in the layout of sizes.toml, under a comment line."""
    lines = [f"# {header}"]
    for name, size in table["device"].items():
        lines += [f"[device.{name}]", f'type = "{size["type"]}"', f"w = {size['w']:g}", f"l = {size['l']:g}", ""]
    for group in ("feedback", "wiring"):
        lines.append(f"[{group}]")
        lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:g}" for key, value in table[group].items()]
        lines.append("")
    Path(path).write_text("\n".join(lines))
    return Path(path)


def render(template, table):
    devices = table["device"]
    used = {match[0] for match in INSTANCE.findall(template)}
    if missing := sorted(used - set(devices)):
        raise SizeError(f"sizes.toml has no size for {', '.join(missing)}")
    if unused := sorted(set(devices) - used):
        raise SizeError(f"the template has no device {', '.join(unused)}")
    for name, model in INSTANCE.findall(template):
        if model != f"sg13_lv_{devices[name]['type']}":
            raise SizeError(f"{name} is a {model} in the template and a {devices[name]['type']} in sizes.toml")
        if model not in kit.MODELS:
            raise SizeError(f"{name}: {model} is not a kit device of this tool")
    return FIELD.sub(lambda match: f"{devices[match[1]][match[2]]:g}", template)


def prelayout(text, table):
    """The schematic netlist with Cf and the estimated wiring, for the project's own runs before extraction."""
    feedback, wiring = table["feedback"], table["wiring"]
    extra = ["* drawn in the layout only: feedback capacitance and wiring estimate",
             f"Cf OUTA IN {feedback['cf_ff']:g}f",
             f"Cwire_in IN VSS {wiring['in_ff']:g}f",
             f"Cwire_outa OUTA VSS {wiring['outa_ff']:g}f"]
    head, end, tail = text.rpartition(".ends")
    if not end:
        raise SizeError("the template has no .ends")
    return head + "\n".join(extra) + "\n" + end + tail


def parameters(table):
    """The sizes as .param lines, for the bench's copies of the pixel's devices."""
    lines = ["* device sizes as parameters, rendered from sizes.toml by cochargesizer.netlist"]
    for name, device in table["device"].items():
        lines.append(f".param {name.lower()}_w={device['w']:g}u {name.lower()}_l={device['l']:g}u")
    lines.append(f".param cf_design={table['feedback']['cf_ff']:g}f")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cochargesizer-netlist")
    parser.add_argument("--sizes", default="design/pixel_fe/sizes.toml")
    parser.add_argument("--template", default="design/pixel_fe/pixel_fe.spice.in")
    parser.add_argument("--out", default="build/netlist/pixel_fe.spice")
    parser.add_argument("--params", default="build/netlist/pixel_fe_sizes.spice")
    parser.add_argument("--prelayout", default="build/netlist/pixel_fe_prelayout.spice")
    args = parser.parse_args(argv)
    try:
        table = read_sizes(args.sizes)
        text = render(Path(args.template).read_text(), table)
        outputs = ((args.out, text), (args.prelayout, prelayout(text, table)), (args.params, parameters(table)))
    except (SizeError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for path, content in outputs:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(content)
    return 0


if __name__ == "__main__":
    sys.exit(main())
