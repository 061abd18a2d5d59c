"""Hand model of the front-end's quiescent levels, from weak-inversion fits of the kit's devices."""

import argparse
import math
import re
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import figures, kit, netlist

DATA = Path(__file__).parent / "data"
DECK = DATA / "weak_inversion.spice"
TABLE = DATA / "weak_inversion.toml"
SIZES = "design/pixel_fe/sizes.toml"
LIMITS = "signoff/pixel_fe.limits.toml"
STUB = "benches/pixel_fe/bias_stub.spice"
COMMAND = "python3 -m cochargesizer.handmodel --characterise"
SHOWN = ("ss_cold", "tt", "ff_hot")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602177e-19
UNIT_CURRENT = 1e-9
ROW = re.compile(r"([np])(\d+(?:p\d+)?)x(\d+(?:p\d+)?)_lo_v")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
ROW_KEYS = ("w_um", "l_um", "n", "v0_v")


class HandModelError(Exception):
    pass


@dataclass(frozen=True)
class Bias:
    """Currents of the bias stub in amperes and its input reference in volts. An ileak of None takes the corner's."""

    idb: float = 1.4e-9
    k: float = 10
    ireset: float = 10e-12
    ileak: float | None = None
    vin_ref: float = 0.71
    ibiasp: float = 19e-9
    ibiasn: float = 1e-9


def stub_bias(path=STUB):
    """The currents and the input reference that the bench's bias stub sets in its .param lines."""
    path = Path(path)
    if not path.is_file():
        raise HandModelError(f"{path}: no such bias stub")
    text = path.read_text()
    params = dict(re.findall(r"(\w+)=([^\s{}]+)", " ".join(re.findall(r"(?im)^\.param\s+(.*)$", text))))
    keys = {"idb": "idb", "k": "k_db", "ireset": "ireset", "vin_ref": "vin_ref", "ibiasp": "ibiasp", "ibiasn": "ibiasn"}
    missing = [name for name in keys.values() if name not in params]
    if missing:
        raise HandModelError(f"{path}: no .param {', '.join(missing)}")
    return Bias(**{field: spice_number(params[name]) for field, name in keys.items()})


def spice_number(text):
    match = NUMBER.fullmatch(str(text).strip().lower())
    if not match:
        raise HandModelError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


@dataclass(frozen=True)
class Device:
    """One pixel device with the fit nearest to its width and current.

    The fit gives UNIT_CURRENT*W/L*exp((vgs - v0)/(n*UT)) with the drain offset volts beyond the gate.
    Any other drain scales that by 1 + drain_per_v*(vds - vgs - offset) and by 1 - exp(-vds/UT).
    """

    name: str
    squares: float
    fit: dict
    ut: float
    offset: float

    def law_gate(self, current):
        return self.fit["v0_v"] + self.fit["n"] * self.ut * math.log(current / (UNIT_CURRENT * self.squares))

    def current(self, vgs, vds):
        law = UNIT_CURRENT * self.squares * math.exp((vgs - self.fit["v0_v"]) / (self.fit["n"] * self.ut))
        drain = 1 + self.fit.get("drain_per_v", 0.0) * (vds - vgs - self.offset)
        return law * drain * (1 - math.exp(-vds / self.ut))

    def gate(self, current, vds=None):
        """Gate voltage that carries current with the drain at vds, or tied to the gate when vds is None."""
        low, high = -0.5, 1.5
        if not self.current(low, low if vds is None else vds) < current < self.current(high, high if vds is None else vds):
            raise HandModelError(f"{self.name}: no gate voltage from {low} to {high} V carries {current:.3g} A")
        for _ in range(60):
            middle = (low + high) / 2
            if self.current(middle, middle if vds is None else vds) < current:
                low = middle
            else:
                high = middle
        return (low + high) / 2


# characterisation

def fit_row(values, tag):
    kind, width, length = ROW.fullmatch(f"{tag}_lo_v").groups()
    width, length = (float(text.replace("p", ".")) for text in (width, length))
    low, high = values[f"{tag}_lo_v"], values[f"{tag}_hi_v"]
    i_low, i_high = values[f"{tag}_lo_a"], values[f"{tag}_hi_a"]
    ut = values["ut_v"]
    slope = (high - low) / (ut * math.log(i_high / i_low))
    row = {"w_um": width, "l_um": length, "i_a": [i_low, i_high], "n": slope,
           "v0_v": low - slope * ut * math.log(i_low / (UNIT_CURRENT * width / length))}
    if f"{tag}_copy" in values:
        row["drain_per_v"] = (values[f"{tag}_copy"] - 1) / (values["copy_v"] - low - values["offset_v"])
    return "nmos" if kind == "n" else "pmos", row


def toml_value(value):
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, str):
        return f'"{value}"'
    return f"{value:.6g}"


def characterise(out_path=TABLE, limits=LIMITS, folder=None):
    """Run the deck at every corner of the limits file and write the fitted table."""
    blocks, offset = [], None
    with tempfile.TemporaryDirectory() as scratch:
        for corner in kit.corners(limits):
            code, text = kit.run_deck(DECK, Path(folder or scratch) / corner.name, corner)
            values = figures.parse(text, ["offset_v", "copy_v"])
            if code != 0:
                raise HandModelError(f"{DECK.name} failed at {corner.name}")
            values["ut_v"] = thermal_voltage(corner.temp)
            offset = values["offset_v"]
            rows = {"nmos": [], "pmos": []}
            for name in values:
                if ROW.fullmatch(name):
                    kind, row = fit_row(values, name.removesuffix("_lo_v"))
                    rows[kind].append(row)
            ileak = spice_number(dict(corner.params).get("ileak", "0"))
            block = [f"[corner.{corner.name}]", f'process = "{corner.process}"', f"vdd_v = {corner.vdd:g}",
                     f"temp_c = {corner.temp:g}", f"ileak_a = {ileak:g}"]
            for kind, found in rows.items():
                block.append(f"{kind} = [")
                block += ["  {" + ", ".join(f"{key} = {toml_value(value)}" for key, value in row.items()) + "},"
                          for row in sorted(found, key=lambda row: (row["l_um"], row["w_um"]))]
                block.append("]")
            blocks.append("\n".join(block))
    head = [f"# generated by `{COMMAND}` from {DECK.name}; do not edit",
            "# gate voltage v0_v + n*UT*ln(I/(1 nA*W/L)) with the drain offset_v beyond the gate",
            "# drain_per_v is the relative rise of the current per volt of drain beyond that",
            "", f"offset_v = {offset:.6g}"]
    Path(out_path).write_text("\n\n".join(["\n".join(head), *blocks]) + "\n")
    return Path(out_path)


# table

def read_table(path=TABLE):
    table = kit.read_toml(path, HandModelError, f", made by `{COMMAND}`")
    corners = table.get("corner")
    if not isinstance(table.get("offset_v"), (int, float)) or not isinstance(corners, dict) or not corners:
        raise HandModelError(f"{path}: no offset_v or no [corner.NAME] tables")
    for name, entry in corners.items():
        for key in ("vdd_v", "temp_c", "ileak_a"):
            if not isinstance(entry.get(key), (int, float)):
                raise HandModelError(f"{path}: corner {name} has no {key}")
        for kind in ("nmos", "pmos"):
            rows = entry.get(kind)
            if not isinstance(rows, list) or not rows:
                raise HandModelError(f"{path}: corner {name} has no {kind} rows")
            for row in rows:
                if not isinstance(row, dict) or not all(isinstance(row.get(key), (int, float)) for key in ROW_KEYS):
                    raise HandModelError(f"{path}: corner {name} has a {kind} row without {', '.join(ROW_KEYS)}")
                if not isinstance(row.get("i_a"), list) or len(row["i_a"]) != 2:
                    raise HandModelError(f"{path}: corner {name} has a {kind} row without its two currents")
    return table


def device(sizes, entry, name, current, ut, offset):
    """The size of one device and the fit at its length, nearest in width and then in current density."""
    size = sizes.get("device", {}).get(name)
    if not isinstance(size, dict) or not {"type", "w", "l"} <= set(size):
        raise HandModelError(f"sizes have no device {name}")
    rows = [row for row in entry[size["type"]] if math.isclose(row["l_um"], size["l"], rel_tol=1e-6)]
    if not rows:
        raise HandModelError(f"no {size['type']} fit at L = {size['l']:g} um for {name}; add it to {DECK.name} and rerun `{COMMAND}`")

    def distance(row):
        density = math.sqrt(row["i_a"][0] * row["i_a"][1]) / row["w_um"]
        return abs(math.log(row["w_um"] / size["w"])), abs(math.log(current / size["w"] / density))

    return Device(name, size["w"] / size["l"], min(rows, key=distance), ut, offset)


# levels

def levels(sizes, corner, bias=Bias(), table=TABLE):
    """Quiescent levels in volts and currents in nA at the named corner, for sizes as netlist.read_sizes reads them."""
    table = read_table(table)
    entry = table["corner"].get(corner)
    if entry is None:
        raise HandModelError(f"no weak-inversion fit for corner {corner!r}; the table has {', '.join(table['corner'])}")
    vdd, ut = entry["vdd_v"], thermal_voltage(entry["temp_c"])
    ileak = entry["ileak_a"] if bias.ileak is None else bias.ileak

    def part(name, current):
        return device(sizes, entry, name, current, ut, table["offset_v"])

    # input branch
    # n4 is taken 4 UT below VDD, where the VCASP replica holds it. M2's drain dependence at that voltage
    # keeps the branch well below the stub's replica current.
    folded = bias.ibiasp - bias.ibiasn
    m0, m2 = part("M0", folded), part("M2", folded)
    replica = folded * m0.squares / m2.squares
    vgs2 = m2.gate(folded, vdd - 4 * ut)
    branch = m0.current(vgs2, vgs2)
    if branch <= 0:
        raise HandModelError(f"M0 carries no current at {corner}, with {vgs2:.3f} V on its gate")

    # input level against the replicas
    # M1's bulk is at VSS, so the shift of M3 at its source costs n1 times as much at its gate.
    m1, m3 = part("M1", branch), part("M3", branch)
    vin = bias.vin_ref + m1.fit["n"] * (1 + m3.fit["n"]) * ut * math.log(branch / replica)

    # baseline replica and trip, OUTD at VDD/2
    m11, m10 = part("M11", bias.k * bias.idb), part("M10", bias.idb)
    vcasb = vdd - m11.gate(bias.k * bias.idb)
    vgs10 = m10.gate(bias.idb)
    vsg11 = m11.gate(m10.current(vgs10, vdd / 2), vdd / 2)

    # steering pair
    m5, m7 = part("M5", ileak), part("M7", bias.ireset - ileak)
    outa = vcasb + m5.law_gate(ileak) - m7.law_gate(bias.ireset - ileak)

    # supply current
    # M10 holds OUTD low only through its own drain, so the standby is IDB times M10's drain rise at VDD
    standby = m10.current(vgs10, vdd)
    total = branch + bias.ibiasp + standby + bias.ireset
    return {"vdd_v": vdd, "vtrip_v": vdd - vsg11, "vdd_minus_trip_v": vsg11, "vcasb_v": vcasb,
            "outa_base_v": outa, "vin_v": vin, "vgd_m5_v": vcasb - vin, "vsat_mt_m4_v": 8 * ut,
            "trip_margin_v": vsg11 - 8 * ut, "branch_na": branch * 1e9, "standby_na": standby * 1e9, "current_na": total * 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="cochargesizer-handmodel")
    parser.add_argument("--characterise", action="store_true", help=f"rerun {DECK.name} at every corner and rewrite the table")
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--stub", default=STUB, help="the bias stub whose currents and input reference the model takes")
    args = parser.parse_args(argv)
    try:
        if args.characterise:
            print(f"wrote {characterise(args.table, args.limits)}")
            return 0
        sizes = netlist.read_sizes(args.sizes)
        bias = stub_bias(args.stub)
        found = {name: levels(sizes, name, bias, table=args.table) for name in SHOWN}
    except (HandModelError, kit.KitError, netlist.SizeError, figures.FigureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':<18}" + "".join(f"{name:>10}" for name in SHOWN))
    for key in found[SHOWN[0]]:
        print(f"{key:<18}" + "".join(f"{found[name][key]:>10.3f}" for name in SHOWN))
    return 0


if __name__ == "__main__":
    sys.exit(main())
