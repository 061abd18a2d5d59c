"""Renders sizes.toml into the front-end's subcircuit."""

import argparse
import math
import re
import sys
from pathlib import Path

from . import kit

FIELD = re.compile(r"\{(\w+)\.(w|l|segment)\}")
INSTANCE = re.compile(r"(?im)^x(\w+)\s.*\s(sg13_\w+)\s")
REPEAT = re.compile(r"(\w+?)_(\d+)")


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
        repeats = device.get("repeats", 1)
        if not isinstance(repeats, int) or isinstance(repeats, bool) or repeats < 1:
            raise SizeError(f"{name}: repeats must be a whole number of at least 1")
        if device["l"] / repeats < kit.MIN_LENGTH_UM - 1e-9:
            raise SizeError(f"{name}: {repeats} repeats of {device['l']} um give segments below the kit's {kit.MIN_LENGTH_UM} um")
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
        lines += [f"[device.{name}]", f'type = "{size["type"]}"', f"w = {size['w']:g}", f"l = {size['l']:g}"]
        lines += [f"repeats = {size['repeats']}"] if size.get("repeats", 1) != 1 else []
        lines.append("")
    for group in ("feedback", "wiring"):
        lines.append(f"[{group}]")
        lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:g}" for key, value in table[group].items()]
        lines.append("")
    Path(path).write_text("\n".join(lines))
    return Path(path)


def device_of(instance, devices):
    """The sizes entry that a template instance belongs to: M5_2 is the second series repeat of M5."""
    if instance in devices:
        return instance
    match = REPEAT.fullmatch(instance)
    return match[1] if match and match[1] in devices else instance


def render(template, table):
    """The template with every size filled in. A device of N repeats is N instances NAME_1 to NAME_N in
    series, each {NAME.segment} long, so that the netlist holds what the layout draws."""
    devices = table["device"]
    instances = INSTANCE.findall(template)
    used = {device_of(name, devices) for name, _ in instances}
    if missing := sorted(used - set(devices)):
        raise SizeError(f"sizes.toml has no size for {', '.join(missing)}")
    if unused := sorted(set(devices) - used):
        raise SizeError(f"the template has no device {', '.join(unused)}")
    for name, model in instances:
        owner = device_of(name, devices)
        if model != f"sg13_lv_{devices[owner]['type']}":
            raise SizeError(f"{name} is a {model} in the template and a {devices[owner]['type']} in sizes.toml")
        if model not in kit.MODELS:
            raise SizeError(f"{name}: {model} is not a kit device of this tool")
    for owner, device in devices.items():
        repeats = device.get("repeats", 1)
        names = sorted(name for name, _ in instances if device_of(name, devices) == owner)
        expected = [owner] if repeats == 1 else sorted(f"{owner}_{index}" for index in range(1, repeats + 1))
        if names != expected:
            raise SizeError(f"{owner} has {repeats} repeats in sizes.toml and the template instances {', '.join(names)}")

    for match in FIELD.finditer(template):
        if match[2] == "l" and devices[match[1]].get("repeats", 1) != 1:
            raise SizeError(f"{match[1]} has repeats, so its instances take {{{match[1]}.segment}} and not its whole length")

    def value(match):
        device = devices[match[1]]
        if match[2] == "segment":
            return f"{device['l'] / device.get('repeats', 1):g}"
        return f"{device[match[2]]:g}"

    return FIELD.sub(value, template)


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
        segment = device["l"] / device.get("repeats", 1)
        lines.append(f".param {name.lower()}_w={device['w']:g}u {name.lower()}_l={device['l']:g}u {name.lower()}_segment={segment:g}u")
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
