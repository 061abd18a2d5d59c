"""Renders sizes.toml into the front-end's subcircuit."""

import argparse
import math
import re
import sys
from pathlib import Path

from . import block, coupling, files, kit

FIELD = re.compile(r"\{(\w+)\.(w|l|segment)\}")
INSTANCE = re.compile(r"(?im)^x(\w+)\s.*\s(sg13_\w+)\s")
REPEAT = re.compile(r"(\w+?)_(\d+)")

# Cf as the front-end's layout draws it: two parallel Metal2 wires of its standard width
CF_LAYER = "metal2"
CF_WIDTH_UM = 0.2
# cf_ff against the hand estimate of the drawn wires. The committed sizes are 0.06 % apart; the extracted Cf has
# sat 2.9 % above the hand estimate, and the sign-off allows 5 % between it and cf_ff, so 2 % keeps that goal in
# reach while leaving room for a length rounded to 0.01 um, which is at most 0.5 % at 1 um.
CF_TOLERANCE_PCT = 2.0

# a key of the [bias] table and the scale of its unit in a .param line
BIAS_KEY = re.compile(r"([a-z]\w*?)_(na|pa|v)")
BIAS_SCALE = {"na": "n", "pa": "p", "v": ""}


class SizeError(Exception):
    pass


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_sizes(path):
    """The whole sizes file, checked once before anything is written from it: every device, Cf as the layout
    draws it, with a drawn length that gives cf_ff, and the wiring estimate. Every error names the file."""
    table = kit.read_toml(path, SizeError)
    devices = table.get("device")
    if not isinstance(devices, dict) or not devices:
        raise SizeError(f"{path}: no [device.NAME] tables")
    for name, device in devices.items():
        if not isinstance(device, dict):
            raise SizeError(f"{path}: device.{name} must be a table")
        if device.get("type") not in kit.TYPES:
            raise SizeError(f"{path}: {name}: type must be one of {', '.join(kit.TYPES)}")
        _, least_w, least_l = kit.TYPES[device["type"]]
        for key, least in (("w", least_w), ("l", least_l)):
            value = device.get(key)
            if not number(value):
                raise SizeError(f"{path}: {name}: {key} must be a number of um")
            if value < least - 1e-9:
                raise SizeError(f"{path}: {name}: {key} = {value} um is below the kit's {least} um")
        repeats = device.get("repeats", 1)
        if not isinstance(repeats, int) or isinstance(repeats, bool) or repeats < 1:
            raise SizeError(f"{path}: {name}: repeats must be a whole number of at least 1")
        if device["l"] / repeats < least_l - 1e-9:
            raise SizeError(f"{path}: {name}: {repeats} repeats of {device['l']} um give segments below the kit's {least_l} um")
    for group, keys in (("feedback", ("cf_ff", "length_um", "spacing_um", "width_um")), ("wiring", ("in_ff", "outa_ff"))):
        entry = table.get(group)
        if not isinstance(entry, dict):
            raise SizeError(f"{path}: no [{group}] table")
        for key in keys:
            value = entry.get(key)
            if not number(value) or value <= 0:
                raise SizeError(f"{path}: {group}.{key} must be a positive number")
    check_feedback(table["feedback"], path)
    check_bias(table.get("bias"), path)
    return table


def check_bias(bias, path):
    """The optional [bias] table: each key a SPICE parameter name with its unit, NAME_na, NAME_pa or NAME_v, and a
    finite number, positive for a current."""
    if bias is None:
        return
    if not isinstance(bias, dict):
        raise SizeError(f"{path}: bias must be a table")
    for key, value in bias.items():
        match = BIAS_KEY.fullmatch(key)
        if not match:
            raise SizeError(f"{path}: bias.{key}: a key is a parameter name and its unit, NAME_na, NAME_pa or NAME_v")
        if not number(value) or (match[2] != "v" and value <= 0):
            raise SizeError(f"{path}: bias.{key} must be a {'positive ' if match[2] != 'v' else ''}number")


def check_feedback(feedback, path):
    """Cf as the front-end's layout draws it, two parallel wires of the standard width on CF_LAYER, whose hand
    estimate by Magic's sidewall rule is within CF_TOLERANCE_PCT of cf_ff."""
    if "layer" not in feedback:
        raise SizeError(f"{path}: no feedback.layer; the layout draws Cf only on {CF_LAYER}: add layer = \"{CF_LAYER}\"")
    if feedback["layer"] != CF_LAYER:
        raise SizeError(f"{path}: feedback.layer = {feedback['layer']!r}, but the layout draws Cf only on {CF_LAYER}")
    if abs(feedback["width_um"] - CF_WIDTH_UM) > 1e-9:
        raise SizeError(f"{path}: feedback.width_um = {feedback['width_um']:g} um, but the layout draws Cf only with its "
                        f"standard {CF_WIDTH_UM:g} um wire")
    try:
        drawn = coupling.hand_estimate(feedback)
        per_um = coupling.hand_estimate(dict(feedback, length_um=1.0))
    except coupling.CouplingError as error:
        raise SizeError(f"{path}: cannot check cf_ff against the drawn Cf: {error}") from None
    cf = feedback["cf_ff"]
    off = 100 * (drawn - cf) / cf
    if abs(off) > CF_TOLERANCE_PCT:
        raise SizeError(f"{path}: feedback.cf_ff = {cf:g} fF, but the drawn length_um = {feedback['length_um']:g} at "
                        f"spacing_um = {feedback['spacing_um']:g} gives {drawn:.4f} fF by Magic's sidewall rule, {off:+.1f} %, "
                        f"beyond {CF_TOLERANCE_PCT:g} %; {cf:g} fF needs length_um = {cf / per_um:.2f}")


def write_sizes(table, path, header):
    """A sizes table in the layout of sizes.toml, under a comment line."""
    lines = [f"# {header}"]
    for name, size in table["device"].items():
        lines += [f"[device.{name}]", f'type = "{size["type"]}"', f"w = {size['w']:g}", f"l = {size['l']:g}"]
        lines += [f"repeats = {size['repeats']}"] if size.get("repeats", 1) != 1 else []
        lines.append("")
    for group in ("feedback", "wiring", "bias"):
        if group not in table:
            continue
        lines.append(f"[{group}]")
        lines += [f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value:g}" for key, value in table[group].items()]
        lines.append("")
    return files.replace(path, "\n".join(lines))


def sizes_value(value):
    return f'"{value}"' if isinstance(value, str) else f"{value:g}"


def update_sizes(text, table, header):
    """The text of a sizes file with the table's values in place of its own and its first comment line replaced by
    the header, every other comment and the order kept. A key that the table lacks, or one that the text lacks,
    raises, so that the text and the table say the same."""
    section, seen, lines = None, set(), text.splitlines()
    if lines and lines[0].startswith("#"):
        lines[0] = f"# {header}"
    else:
        lines.insert(0, f"# {header}")
    for index, line in enumerate(lines):
        head = re.fullmatch(r"\s*\[([\w.]+)\]\s*(#.*)?", line)
        if head:
            section = head[1].split(".")
            continue
        entry = re.fullmatch(r"(\s*)(\w+)(\s*=\s*)([^#]*?)(\s*#.*)?", line)
        if not entry or section is None:
            continue
        where = table
        for part in section + [entry[2]]:
            if not isinstance(where, dict) or part not in where:
                raise SizeError(f"{'.'.join(section + [entry[2]])} is in the sizes file but not in the sizes to write")
            where = where[part]
        lines[index] = f"{entry[1]}{entry[2]}{entry[3]}{sizes_value(where)}{entry[5] or ''}"
        seen.add(".".join(section + [entry[2]]))

    def keys(node, prefix):
        for key, value in node.items():
            if isinstance(value, dict):
                yield from keys(value, prefix + [key])
            else:
                yield ".".join(prefix + [key])

    if missing := sorted(set(keys(table, [])) - seen):
        raise SizeError(f"the sizes file has no line for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def device_of(instance, devices):
    """The sizes entry that a template instance belongs to: M5_2 is the second series repeat of M5."""
    if instance in devices:
        return instance
    match = REPEAT.fullmatch(instance)
    return match[1] if match and match[1] in devices else instance


def render(template, table, sizes="sizes.toml", source="the template"):
    """The template with every size filled in. A device of N repeats is N instances NAME_1 to NAME_N in
    series, each {NAME.segment} long, so that the netlist holds what the layout draws. sizes and source
    name the sizes file and the template in the errors."""
    devices = table["device"]
    instances = INSTANCE.findall(template)
    used = {device_of(name, devices) for name, _ in instances}
    if missing := sorted(used - set(devices)):
        raise SizeError(f"{sizes}: no size for {', '.join(missing)}, which {source} draws")
    if unused := sorted(set(devices) - used):
        raise SizeError(f"{sizes}: {', '.join(unused)}: {source} has no such device")
    for name, model in instances:
        owner = device_of(name, devices)
        if model != kit.TYPES[devices[owner]["type"]][0]:
            raise SizeError(f"{sizes}: {owner}: a {devices[owner]['type']} here, but {name} is a {model} in {source}")
        if model not in kit.MODELS:
            raise SizeError(f"{source}: {name}: {model} is not a kit device of this tool")
    for owner, device in devices.items():
        repeats = device.get("repeats", 1)
        names = sorted(name for name, _ in instances if device_of(name, devices) == owner)
        expected = [owner] if repeats == 1 else sorted(f"{owner}_{index}" for index in range(1, repeats + 1))
        if names != expected:
            raise SizeError(f"{sizes}: {owner} has {repeats} repeats, and {source} the instances {', '.join(names)}")

    for match in FIELD.finditer(template):
        if match[2] == "l" and devices[match[1]].get("repeats", 1) != 1:
            raise SizeError(f"{source}: {match[1]} has repeats in {sizes}, so its instances take {{{match[1]}.segment}} "
                            "and not its whole length")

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
    bias = table.get("bias", {})
    if bias:
        lines.append("* currents and levels of the bias stub, from the [bias] table")
        lines.append(".param " + " ".join(f"{BIAS_KEY.fullmatch(key)[1]}={value:g}{BIAS_SCALE[BIAS_KEY.fullmatch(key)[2]]}"
                                          for key, value in bias.items()))
    return "\n".join(lines) + "\n"


def arguments(parser):
    """The netlist step's options, shared with the cochargesizer command."""
    parser.add_argument("--block", default=block.DEFAULT, help="the block's folder (default: %(default)s)")
    parser.add_argument("--sizes", help="the sizes file (default: sizes.toml in the block's folder)")
    parser.add_argument("--template", help="the netlist template (default: NAME.spice.in in the block's folder)")
    parser.add_argument("--out", help="the folder for the three netlists NAME.spice, NAME_prelayout.spice and "
                                      "NAME_sizes.spice (default: build/NAME)")
    return parser


def main(argv=None, prog="python3 -m cochargesizer.netlist"):
    """The netlist step; prog is the program name that its help and errors show."""
    parser = arguments(argparse.ArgumentParser(prog=prog, description="Render the block's sizes into its LVS netlist, "
                                               "its pre-layout netlist with Cf and the wiring estimate, and the sizes as .param lines."))
    args = parser.parse_args(argv)
    chosen = block.Block.at(args.block)
    sizes, template = args.sizes or chosen.sizes, args.template or chosen.template
    outputs = chosen.outputs()
    if args.out:
        outputs = {key: Path(args.out) / path.name for key, path in outputs.items()}
    try:
        kit.check_environment()
        table = read_sizes(sizes)
        text = render(Path(template).read_text(), table, sizes, template)
        # every output is made before any is written, and each is renamed into place whole
        made = {"netlist": text, "prelayout": prelayout(text, table), "params": parameters(table)}
        for key, content in made.items():
            files.replace(outputs[key], content)
    except (SizeError, kit.KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for key in made:
        print(f"wrote {outputs[key]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
