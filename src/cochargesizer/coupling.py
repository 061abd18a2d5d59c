"""The feedback capacitance Cf between IN and OUTA, from the extracted netlist, against sizes.toml and a hand estimate."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from . import block, figures, kit

LAYER = re.compile(r"metal(\d)")
GEOMETRY = ("length_um", "spacing_um", "width_um")


class CouplingError(Exception):
    pass


def farads(text):
    return figures.spice_value(text, unit="f")


def statements(text):
    """(line number, fields) of every element and dot line, with continuations joined and comments dropped."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[$;]", " " + line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if found:
                found[-1][1].extend(line[1:].split())
            continue
        found.append((number, line.split()))
    return found


def read_coupling(netlist_path, first="IN", second="OUTA"):
    """The sum in fF of every capacitor between the two nets, in either order."""
    try:
        text = Path(netlist_path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CouplingError(f"{netlist_path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"{netlist_path}: {error}") from None

    total = 0.0
    nets = set()
    control = False
    for number, fields in statements(text):
        keyword = fields[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        if control:
            continue
        nets.update(fields[1:])
        if not keyword.startswith("c"):
            continue
        if len(fields) < 4:
            raise CouplingError(f"{netlist_path}: line {number}: capacitor {fields[0]} has too few fields")
        value = farads(fields[3])
        if value is None:
            raise CouplingError(f"{netlist_path}: line {number}: capacitor {fields[0]} has no readable value {fields[3]!r}")
        if {fields[1], fields[2]} == {first, second} and first != second:
            total += value * 1e15

    if missing := [net for net in (first, second) if net not in nets]:
        raise CouplingError(f"{netlist_path}: no net {' or '.join(missing)}")
    return total


def extraction_rules():
    kit.check_environment()
    base = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    return base / kit.KIT / "libs.tech" / "magic" / f"{kit.KIT}-extract.tech"


def sidewall_coefficient(layer="metal2"):
    """(aF*um/um, um) of the nominal defaultsidewall rule of a metal layer."""
    match = LAYER.fullmatch(str(layer))
    if not match:
        raise CouplingError(f"unknown layer {layer!r}: expected metal1 to metal7")
    path = extraction_rules()
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise CouplingError(f"{path}: {error}") from None

    # the file repeats the rule for every corner variant, so read only the nominal one
    nominal = True
    for line in text.splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] == "variants":
            names = "".join(fields[1:]).split(",")
            nominal = "()" in names or "*" in names
        elif nominal and fields[:3] == ["defaultsidewall", f"allm{match[1]}", layer] and len(fields) == 5:
            try:
                return float(fields[3]), float(fields[4])
            except ValueError:
                raise CouplingError(f"{path}: unreadable sidewall rule for {layer}: {line.strip()}") from None
    raise CouplingError(f"{path}: no nominal sidewall rule for {layer}")


def positive(table, key):
    value = table.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise CouplingError(f"[feedback] {key} must be a positive number")
    return float(value)


def hand_estimate(feedback):
    """The sidewall coupling of two parallel wires in fF, by Magic's own rule."""
    length, spacing = (positive(feedback, key) for key in GEOMETRY[:2])
    cap, offset = sidewall_coefficient(feedback.get("layer", "metal2"))
    if spacing + offset <= 0:
        raise CouplingError(f"[feedback] spacing_um = {spacing} is below the rule's offset of {-offset} um")
    return length * cap / (spacing + offset) / 1000


def read_feedback(sizes_path):
    table = kit.read_toml(sizes_path, CouplingError)
    feedback = table.get("feedback")
    if not isinstance(feedback, dict):
        raise CouplingError(f"{sizes_path}: no [feedback] table")
    if not isinstance(feedback.get("layer"), str):
        raise CouplingError(f"{sizes_path}: [feedback] layer must be a layer name such as metal2")
    for key in ("cf_ff", *GEOMETRY):
        positive(feedback, key)
    return feedback


def measure(sizes_path, netlist_path):
    feedback = read_feedback(sizes_path)
    design = float(feedback["cf_ff"])
    hand = hand_estimate(feedback)
    extracted = read_coupling(netlist_path)
    return {
        "cf_ff": extracted,
        "cf_design_ff": design,
        "cf_error_pct": 100 * (extracted - design) / design,
        "cf_hand_ff": hand,
        "cf_hand_error_pct": 100 * (extracted - hand) / hand,
    }


def judge(figures, tolerance_pct):
    if not math.isfinite(tolerance_pct) or tolerance_pct < 0:
        raise CouplingError(f"tolerance {tolerance_pct} % must be a number of at least 0")
    if abs(figures["cf_error_pct"]) > tolerance_pct:
        raise CouplingError(f"Cf is {figures['cf_ff']:.4f} fF, {figures['cf_error_pct']:+.2f} % from the design value "
                            f"of {figures['cf_design_ff']:g} fF, beyond {tolerance_pct:g} %")


def check(sizes_path, netlist_path, tolerance_pct=5.0):
    figures = measure(sizes_path, netlist_path)
    judge(figures, tolerance_pct)
    return figures


def main(argv=None, prog="python3 -m cochargesizer.coupling"):
    """The Cf check; prog is the program name that its help and errors show."""
    parser = argparse.ArgumentParser(prog=prog, description="Check Cf, the IN to OUTA coupling of the extracted netlist, "
                                     "against cf_ff of the sizes file and against the hand estimate of the drawn wires; "
                                     "signoff runs it as the coupling bench.")
    parser.add_argument("--sizes", default=str(block.Block.at().sizes), help="the sizes file whose [feedback] gives Cf (default: %(default)s)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="the extracted netlist (default: $SIGNOFF_NETLIST, which signoff sets for its benches)")
    parser.add_argument("--tolerance", type=float, default=5.0,
                        help="the largest distance of the extracted Cf from cf_ff, in %% (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        kit.check_environment()
        if not args.netlist:
            raise CouplingError("no netlist: give --netlist or set SIGNOFF_NETLIST")
        figures = measure(args.sizes, args.netlist)

        # print the figures before judging them, so that a failed check still shows its values
        for name, value in figures.items():
            print(f"{name} = {value:.6f}")
        judge(figures, args.tolerance)
    except (CouplingError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
