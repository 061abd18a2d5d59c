"""Hand model of the front-end's quiescent levels, from weak-inversion fits of the kit's devices."""

import argparse
import ast
import copy
import math
import operator
import re
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from . import block, coupling, figures, files, kit, netlist

DATA = Path(__file__).parent / "data"
DECK = DATA / "weak_inversion.spice"
TABLE = DATA / "weak_inversion.toml"
FRONT_END = block.Block.at()
LIMITS = str(FRONT_END.limits)
STUB = str(FRONT_END.stub)
COMMAND = "python3 -m cochargesizer.handmodel --characterise"
SHOWN = ("ss_cold", "tt", "ff_hot")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602177e-19
UNIT_CURRENT = 1e-9
LOW_E, HIGH_E = 20.0, 620.0
ROW = re.compile(r"([nph])(\d+(?:p\d+)?)x(\d+(?:p\d+)?)_lo_v")
KINDS = {"n": "nmos", "p": "pmos", "h": "hv_nmos"}
ROW_KEYS = ("w_um", "l_um", "n", "v0_v")


class HandModelError(Exception):
    pass


class SearchBound(HandModelError):
    """A threshold search that ended at one of its bounds; side is "upper" or "lower"."""

    def __init__(self, side, message):
        super().__init__(message)
        self.side = side


@dataclass(frozen=True)
class Bias:
    """Currents of the bias stub in amperes and its levels in volts. An ileak of None takes the corner's."""

    ibias: float = 4.2e-9
    idb: float = 1.4e-9
    ireset: float = 10e-12
    ileak: float | None = None
    vin_ref: float = 0.72
    vth_step: float = 0.14
    ibiasp: float = 12.6e-9
    ibiasn: float = 0.42e-9


STUB_PARAMS = ("ibias", "idb", "ireset", "vin_ref", "vth_step", "ibiasp", "ibiasn")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
SPICE_NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:e[+-]?\d+)?[a-z]*)", re.IGNORECASE)


def stub_bias(path=STUB, sizes=None):
    """The currents and levels that the bench's bias stub sets in its .param lines, as numbers or as
    expressions of its other parameters. A parameter that the stub does not set comes from the [bias] table of
    the sizes, a table or a file, by default the sizes.toml of the block whose benches hold the stub, as the
    stub's include of the rendered sizes gives it to ngspice."""
    path = Path(path)
    if not path.is_file():
        raise HandModelError(f"{path}: no such bias stub")
    text = " ".join(re.findall(r"(?im)^\.param\s+(.*)$", path.read_text()))
    params = {name.lower(): value for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)", text)}
    if sizes is None and (path.parent.parent / "sizes.toml").is_file():
        sizes = path.parent.parent / "sizes.toml"
    if sizes is not None:
        table = sizes if isinstance(sizes, dict) else netlist.read_sizes(sizes)
        for key, value in table.get("bias", {}).items():
            name, unit = netlist.BIAS_KEY.fullmatch(key).groups()
            params.setdefault(name.lower(), f"{value:g}{netlist.BIAS_SCALE[unit]}")
    missing = [name for name in STUB_PARAMS if name not in params]
    if missing:
        raise HandModelError(f"{path}: no .param {', '.join(missing)}")
    return Bias(**{name: stub_value(name, params, path) for name in STUB_PARAMS})


def stub_value(name, params, path, within=()):
    text = params[name]
    if not text.startswith("{"):
        return spice_number(text)
    if name in within:
        raise HandModelError(f"{path}: .param {name} depends on itself")
    refused = HandModelError(f"{path}: .param {name}={text} is not arithmetic on numbers and the stub's own parameters")

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id.lower() in params:
            return stub_value(node.id.lower(), params, path, (*within, name))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        raise refused

    try:
        tree = ast.parse(SPICE_NUMBER.sub(lambda match: repr(spice_number(match[1])), text[1:-1]), mode="eval")
        return value(tree.body)
    except (SyntaxError, ZeroDivisionError):
        raise refused from None


def spice_number(text):
    value = figures.spice_value(text)
    if value is None:
        raise HandModelError(f"{text!r} is not a number")
    return value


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
    return KINDS[kind], row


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
            rows = {kind: [] for kind in KINDS.values()}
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
    files.replace(out_path, "\n\n".join(["\n".join(head), *blocks]) + "\n")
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
        # the thick-oxide rows are only needed by sizes that use the type
        for kind in [kind for kind in KINDS.values() if kind in entry or kind in ("nmos", "pmos")]:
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
    rows = [row for row in entry.get(size["type"], []) if math.isclose(row["l_um"], size["l"], rel_tol=1e-6)]
    if not rows:
        raise HandModelError(f"no {size['type']} fit at L = {size['l']:g} um for {name}; add it to {DECK.name} and rerun `{COMMAND}`")

    def distance(row):
        density = math.sqrt(row["i_a"][0] * row["i_a"][1]) / row["w_um"]
        return abs(math.log(row["w_um"] / size["w"])), abs(math.log(current / size["w"] / density))

    return Device(name, size["w"] / size["l"], min(rows, key=distance), ut, offset)


# levels

@dataclass(frozen=True)
class Context:
    """One corner of the fitted table, with the leakage that the bias asks for."""

    sizes: dict
    entry: dict
    offset: float
    ut: float
    ileak: float

    def part(self, name, current):
        return device(self.sizes, self.entry, name, current, self.ut, self.offset)


def context(sizes, corner, bias=Bias(), table=TABLE):
    table = read_table(table)
    entry = table["corner"].get(corner)
    if entry is None:
        raise HandModelError(f"no weak-inversion fit for corner {corner!r}; the table has {', '.join(table['corner'])}")
    ileak = entry["ileak_a"] if bias.ileak is None else bias.ileak
    return Context(sizes, entry, table["offset_v"], thermal_voltage(entry["temp_c"]), ileak)


def squares(sizes, name):
    size = sizes.get("device", {}).get(name)
    if not isinstance(size, dict) or not {"w", "l"} <= set(size):
        raise HandModelError(f"sizes have no device {name}")
    return size["w"] / size["l"]


def levels(sizes, corner, bias=Bias(), table=TABLE, where=None):
    """Quiescent levels in volts and currents in nA (pA in the reset loop) at the named corner, for sizes as
    netlist.read_sizes reads them."""
    where = where or context(sizes, corner, bias, table)
    vdd, ut, ileak, part = where.entry["vdd_v"], where.ut, where.ileak, where.part

    # bias lines
    # The stub's copies of M0 sit near n1, which the follower's replica sets, so every current taken from
    # IBIAS grows by M0's drain rise from its diode to there.
    shift = (bias.ibiasp - bias.ibiasn) * squares(sizes, "Md") / squares(sizes, "M2")
    m1, m0 = part("M1", bias.ibias + shift), part("M0", bias.ibias)
    vn1 = (bias.vin_ref - m1.law_gate(bias.ibias + shift)) / m1.fit["n"]
    scale = m0.current(m0.gate(bias.ibias), vn1) / bias.ibias
    sink, tail, cascode_sink = bias.ibias * scale, bias.ibiasp * scale, bias.ibiasn * scale
    folded = tail - cascode_sink

    # level shifter
    # n4 is taken 4 UT below VDD, where the VCASP replica holds it. M2's drain dependence at that voltage
    # leaves Md well below the current that the stub gives M3's replica.
    md, m2 = part("Md", shift), part("M2", folded)
    vgs2 = m2.gate(folded, vdd - 4 * ut)
    shifted = md.current(vgs2, vgs2)
    if shifted <= 0:
        raise HandModelError(f"Md carries no current at {corner}, with {vgs2:.3f} V on its gate")
    follower = sink + shifted

    # input level against the replicas
    # M1's bulk is at VSS, so a shift at its source costs n1 times as much at its gate. M3 carries Md's
    # current against the stub's, and M1 the same plus M0's.
    m3 = part("M3", shifted)
    source = m3.fit["n"] * ut * math.log(shifted / shift)
    vin = bias.vin_ref + m1.fit["n"] * (source + ut * math.log(follower / (sink + shift)))

    # trip, OUTD at VDD/2, and the baseline a threshold step below the stub's copy of M11 at IDB
    m11, m10 = part("M11", bias.idb), part("M10", bias.idb)
    vgs10 = m10.gate(bias.idb)
    vsg11 = m11.gate(m10.current(vgs10, vdd / 2), vdd / 2)
    vcasb = vdd - m11.gate(bias.idb) - bias.vth_step

    # steering pair and the compensation mirror
    # Mc copies a share beta of the dump current from Mf, so M5 carries the leakage and that share. beta is
    # found at a first guess of the dump current and again at the current that it gives.
    share = bias.ireset - ileak
    mf, mc = part("Mf", share), part("Mc", share * squares(sizes, "Mc") / squares(sizes, "Mf"))
    for _ in range(2):
        vnf = mf.gate(share)
        beta = mc.current(vnf, vin) / share
        share = (bias.ireset - ileak) / (1 + beta)
    dump, steer = share, bias.ireset - share
    m5, m7 = part("M5", steer), part("M7", dump)
    outa = vcasb + m5.law_gate(steer) - m7.law_gate(dump)

    # supply current
    # M10 holds OUTD low only through its own drain, so the standby is IDB times M10's drain rise at VDD
    standby = m10.current(vgs10, vdd)
    total = follower + tail + standby + bias.ireset
    return {"vdd_v": vdd, "vtrip_v": vdd - vsg11, "vdd_minus_trip_v": vsg11, "vcasb_v": vcasb,
            "outa_base_v": outa, "vin_v": vin, "vgd_m5_v": vcasb - vin, "vsat_mt_m4_v": 8 * ut,
            "trip_margin_v": vsg11 - 8 * ut, "nf_v": vnf, "beta": beta, "ibias_na": sink * 1e9,
            "shift_na": shifted * 1e9, "tail_na": tail * 1e9, "folded_na": folded * 1e9,
            "ibiasn_ratio": cascode_sink / sink, "steer_pa": steer * 1e12, "nf_charge_pa": dump * 1e12,
            "standby_na": standby * 1e9, "current_na": total * 1e9}


# response to a hit

# the operating-point oxide capacitance of the kit's lv devices (cox of a 0.15 um by 14 um pMOS over its area)
COX_FF_PER_UM2 = 16.4
# drain junction and overlap per um of width, a hand figure (0.28 fF for a 0.3 um nMOS drain on IN)
EDGE_FF_PER_UM = 0.9
# gate overlap of an lv pMOS per um of width, from the model card's lov (25 nm) over toxovo (1.97 nm)
OVERLAP_FF_PER_UM = 0.44
# thick-oxide nMOS, from the model card's toxo (7.43 nm), and its lov (64 nm) over toxovo
HV_COX_FF_PER_UM2 = 4.65
HV_OVERLAP_FF_PER_UM = 0.30
SENSOR_FF, INJECTION_FF, OUTD_LOAD_FF = 2.0, 0.24, 3.0


def capacitances(sizes):
    """C_in, C_OUTA, C_OUTD, C_n5 and C_nf in fF from their parts. Gates in weak inversion count a quarter of
    their oxide, M11 at rest half of it, and the follower's gate a third, because its source follows it.
    n5 sees no oxide of M5 or M7, whose channels are off or in weak inversion, only their junctions and
    M7's gate overlap, which couples it to OUTA. nf sees the gates of Mf and Mc, the overlaps that do not
    tie it to itself, and the drains of M7 and Mf."""
    needed = ("M1", "M4", "M5", "M6", "M7", "M9", "M10", "M11", "Mf", "Mc")
    if missing := [name for name in needed if name not in sizes.get("device", {})]:
        raise HandModelError(f"sizes have no device {', '.join(missing)}")

    def gate(name, share, cox=COX_FF_PER_UM2):
        size = sizes["device"][name]
        return share * cox * size["w"] * size["l"]

    def edge(*names):
        return EDGE_FF_PER_UM * sum(sizes["device"][name]["w"] for name in names)

    cf = sizes["feedback"]["cf_ff"]
    c_in = SENSOR_FF + INJECTION_FF + sizes["wiring"]["in_ff"] + cf + gate("M1", 1 / 3) + edge("M5", "Mc")
    c_outa = sizes["wiring"]["outa_ff"] + cf + gate("M11", 0.5) + gate("M7", 0.25) + edge("M4", "M9")
    c_outd = OUTD_LOAD_FF + edge("M11", "M10")
    c_n5 = edge("M5", "M6", "M7")
    c_n5_outa = OVERLAP_FF_PER_UM * sizes["device"]["M7"]["w"]
    c_nf = (gate("Mf", 0.25, HV_COX_FF_PER_UM2) + gate("Mc", 0.25, HV_COX_FF_PER_UM2) + edge("M7", "Mf")
            + HV_OVERLAP_FF_PER_UM * (sizes["device"]["Mf"]["w"] + 2 * sizes["device"]["Mc"]["w"]))
    return {"c_in_ff": c_in, "c_outa_ff": c_outa, "c_outd_ff": c_outd, "c_n5_ff": c_n5, "c_n5_outa_ff": c_n5_outa,
            "c_nf_ff": c_nf, "cf_ff": cf}


def amplifier(sizes, corner, bias, where):
    """The levels, and the amplifier's capacitances, transconductances and time constant at one corner."""
    found = levels(sizes, corner, bias, where=where)
    caps = {key: value * 1e-15 for key, value in capacitances(sizes).items()}
    part, ut = where.part, where.ut
    sink, shifted, folded = (found[key] * 1e-9 for key in ("ibias_na", "shift_na", "folded_na"))
    steer, dump = found["steer_pa"] * 1e-12, found["nf_charge_pa"] * 1e-12

    # M1's source follows IN by 1/n1 less what M3 draws from it, and M3 turns n1 into Md's current
    follower_gm = (sink + shifted) / (part("M1", sink + shifted).fit["n"] * ut)
    source_g = (sink + shifted) / ut
    shifter_gm = shifted / (part("M3", shifted).fit["n"] * ut)
    branch_gm = shifter_gm * follower_gm / (source_g + shifter_gm)

    # the mirror gains the ratio of the currents that it carries, not of its squares, because M2's drain sits
    # far above Md's
    mirror = folded / part("M2", folded).fit["n"] / (shifted / part("Md", shifted).fit["n"])
    tau = caps["c_outa_ff"] * (caps["c_in_ff"] + caps["cf_ff"]) / (mirror * branch_gm * caps["cf_ff"])
    n_mirror = (part("Mf", dump).fit["n"], part("Mc", found["beta"] * dump).fit["n"])
    return found, {"caps": caps, "sink_a": sink, "shift_a": shifted, "follower_gm": follower_gm, "source_g": source_g,
                   "shifter_gm": shifter_gm, "branch_gm": branch_gm, "mirror": mirror, "tau_s": tau, "steer_a": steer,
                   "dump_a": dump, "n_pair": part("M5", steer).fit["n"], "beta": found["beta"], "n_mirror": n_mirror}


def reset_loop(caps, tau, ileak, ireset, n_pair, ut, ceiling=math.inf, beta=0.0, n_mirror=(1.0, 1.0)):
    """One time step of the charge at IN and of OUTA, n5 and nf, each from its rest, under the steering pair,
    as a function of (charge, outa, n5, nf, step). OUTA follows the charge with the amplifier's time constant
    up to its ceiling, and n5 carries the junctions and M7's overlap to OUTA. Mc sinks beta times the dump
    current from IN, but only as fast as nf follows the dump current into Mf."""
    coupled = caps["c_n5_outa_ff"]
    dump = (ireset - ileak) / (1 + beta)
    steer = ireset - dump
    n_mf, n_mc = n_mirror

    def step(charge, outa, n5, nf, step_s):
        into_in = steer * math.exp(n5 / (n_pair * ut))
        to_nf = dump * math.exp((n5 - outa) / (n_pair * ut))
        sunk = beta * dump * math.exp(nf / (n_mc * ut))
        rise = (min(charge / caps["cf_ff"], ceiling) - outa) / tau * step_s
        n5 += ((ireset - into_in - to_nf) * step_s + coupled * rise) / (caps["c_n5_ff"] + coupled)
        nf += (to_nf - dump * math.exp(nf / (n_mf * ut))) * step_s / caps["c_nf_ff"]
        return charge - (into_in - ileak - sunk) * step_s, outa + rise, n5, nf

    return step


def threshold(sizes, corner, bias=Bias(), table=TABLE, window_s=5e-6, step_s=2e-9, steps=10,
              offset_v=0.0, sink_scale=1.0, reset_scale=1.0):
    """Noiseless threshold in electrons from a behavioural model of the hit, bisected as the threshold bench does.

    OUTA follows the charge left at IN with the amplifier's time constant. The steering pair moves the
    tail current into IN only as fast as n5 can follow OUTA, and OUTD falls once M11 carries less than M10.
    offset_v moves the trip away from the baseline, and the scales change M10's current and the pixel's
    IRESET against their copies in the stub, for the mismatch estimate.
    """
    where = context(sizes, corner, bias, table)
    pixel = replace(bias, ireset=bias.ireset * reset_scale)
    found, amp = amplifier(sizes, corner, pixel, where)
    ut, ileak, part, caps, tau = where.ut, where.ileak, where.part, amp["caps"], amp["tau_s"]
    m11, m10 = part("M11", bias.idb), part("M10", bias.idb)
    vgs10 = m10.gate(bias.idb)
    dv_th = found["vtrip_v"] - found["outa_base_v"] + offset_v
    vdd = found["vdd_v"]
    loop = reset_loop(caps, tau, ileak, pixel.ireset, amp["n_pair"], ut, beta=amp["beta"], n_mirror=amp["n_mirror"])

    def fires(electrons):
        charge, outa, n5, nf, outd, time = electrons * CHARGE, 0.0, 0.0, 0.0, vdd, 0.0
        while time < window_s:
            sink = m10.current(vgs10, max(outd, 1e-6))
            load = sink * math.exp(min((dv_th - outa) / (m11.fit["n"] * ut), 50.0))
            sink *= sink_scale
            charge, outa, n5, nf = loop(charge, outa, n5, nf, step_s)
            outd = min(max(outd + (min(load, 1e-6) - sink) / caps["c_outd_ff"] * step_s, 0.0), vdd)
            if outd < vdd / 2:
                return True
            time += step_s
        return False

    low, high = LOW_E, HIGH_E
    outcomes = set()
    for _ in range(steps):
        middle = (low + high) / 2
        fired = fires(middle)
        outcomes.add(fired)
        if fired:
            high = middle
        else:
            low = middle
    if True not in outcomes:
        raise SearchBound("upper", f"{corner}: no charge up to {HIGH_E:g} e- fires within {window_s * 1e6:g} us")
    if False not in outcomes:
        raise SearchBound("lower", f"{corner}: every charge down to {LOW_E:g} e- fires within {window_s * 1e6:g} us")
    return {"threshold_e": (low + high) / 2, "dv_th_v": dv_th, "tau_us": tau * 1e6, "gain_mv_per_e": CHARGE / caps["cf_ff"] * 1e3,
            "c_in_ff": caps["c_in_ff"] * 1e15, "c_outa_ff": caps["c_outa_ff"] * 1e15, "c_nf_ff": caps["c_nf_ff"] * 1e15}


def recovery(sizes, corner, bias=Bias(), table=TABLE, electrons=600, span_s=200e-6, step_s=2e-9):
    """OUTA's undershoot below its baseline in mV after a big hit, from the loop of the behavioural threshold.

    OUTA follows the charge at IN up to its ceiling 3 UT below VDD, where Mt and M4 leave saturation. The
    steering pair then sends IRESET into IN until OUTA is back. n5 lags it by its own capacitance, and Mc's
    sink, which fell with nf while M7 was off, comes back only as fast as nf recharges, so IN is discharged
    past its baseline.
    """
    where = context(sizes, corner, bias, table)
    found, amp = amplifier(sizes, corner, bias, where)
    ut, ileak = where.ut, where.ileak
    ceiling = found["vdd_v"] - 3 * ut - found["outa_base_v"]
    loop = reset_loop(amp["caps"], amp["tau_s"], ileak, bias.ireset, amp["n_pair"], ut, ceiling,
                      amp["beta"], amp["n_mirror"])
    charge, outa, n5, nf, peak, low = electrons * CHARGE, 0.0, 0.0, 0.0, 0.0, 0.0
    for _ in range(round(span_s / step_s)):
        charge, outa, n5, nf = loop(charge, outa, n5, nf, step_s)
        peak, low = max(peak, outa), min(low, outa)
    return {"undershoot_mv": -low * 1e3, "peak_mv": peak * 1e3}


# Pelgrom coefficients of the kit's mismatch models (mV*um for the threshold, um for the width)
AVT_MV_UM = {"nmos": 3.9, "pmos": 2.2, "hv_nmos": 7.0}
WIDTH_SIGMA_UM = 0.004
GAIN_FLOOR_MV_PER_E = 0.45


def dispersion(sizes, corner, bias=Bias(), table=TABLE):
    """Sigma of the noiseless threshold in electrons over mismatch, from the behavioural threshold's slopes.

    Each pixel device that sets the threshold is paired with its copy in the periphery: the steering pair
    (M5, M7) and M11 against the stub's copy of M11 move the trip from the baseline. Mf and Mc move the
    baseline too, through the part of M5's current that Mc's sink makes up. M10 against the IDB copy scales
    M10's current, and M6 against the IRESET copy scales IRESET.
    """
    where = context(sizes, corner, bias, table)
    found = levels(sizes, corner, bias, where=where)
    # Mc's sink, a part of M5's current, moves by 1/(n_mc*UT) per volt of Mc against Mf, and the baseline
    # by n_pair*UT per unit of M5's current
    steer = found["steer_pa"] * 1e-12
    covered = found["beta"] * found["nf_charge_pa"] * 1e-12 / steer
    n_ratio = where.part("M5", steer).fit["n"] / where.part("Mc", covered * steer).fit["n"]
    sigmas = mismatch(sizes, where.ut, covered, n_ratio)
    offset, mirror, sink, reset = sigmas["offset_v"], sigmas["mirror_v"], sigmas["sink"], sigmas["reset"]

    def at(**change):
        return threshold(sizes, corner, bias, table, steps=16, **change)["threshold_e"]

    base = at()
    slopes = {"offset": (at(offset_v=5e-3) - base) / 5e-3, "sink": (at(sink_scale=1.1) - base) / 0.1,
              "reset": (at(reset_scale=1.1) - base) / 0.1}
    parts = {"offset": slopes["offset"] * offset, "mirror": slopes["offset"] * mirror, "sink": slopes["sink"] * sink,
             "reset": slopes["reset"] * reset}
    total = math.sqrt(sum(part ** 2 for part in parts.values()))

    # the plan quotes the estimate at the budget's gain floor, where a millivolt costs more electrons
    floor = total * CHARGE / (sizes["feedback"]["cf_ff"] * 1e-15) * 1e3 / GAIN_FLOOR_MV_PER_E
    return {"dispersion_e": total, "dispersion_floor_e": floor, "offset_mv": offset * 1e3, "mirror_mv": mirror * 1e3,
            **{f"{name}_e": abs(part) for name, part in parts.items()}}


def mismatch(sizes, ut, covered, n_ratio=1.0):
    """The Pelgrom sigmas behind the threshold's dispersion: the trip's offset in volts from the steering pair and
    M11 against its copy, the baseline's offset in volts from Mf and Mc, and the relative mismatch of M10's
    current against its copy (sink) and of M6's against IRESET's (reset). covered is the part of M5's current
    that Mc's sink makes up, and n_ratio M5's slope factor over Mc's."""
    devices = sizes["device"]

    def sigma_vt(name):
        size = devices[name]
        return AVT_MV_UM[size["type"]] * 1e-3 / math.sqrt(size["w"] * size["l"])

    def sigma_width(name):
        return WIDTH_SIGMA_UM / devices[name]["w"]

    n = 1.3
    offset = math.sqrt(sigma_vt("M5") ** 2 + sigma_vt("M7") ** 2 + 2 * sigma_vt("M11") ** 2
                       + (n * ut) ** 2 * (sigma_width("M5") ** 2 + sigma_width("M7") ** 2 + 2 * sigma_width("M11") ** 2))

    mirror = covered * math.hypot(n_ratio * math.hypot(sigma_vt("Mf"), sigma_vt("Mc")),
                                  n * ut * math.hypot(sigma_width("Mf"), sigma_width("Mc")))
    sink = math.hypot(math.sqrt(2) * sigma_vt("M10") / (n * ut), math.sqrt(2) * sigma_width("M10"))
    reset = math.hypot(math.sqrt(2) * sigma_vt("M6") / (n * ut), math.sqrt(2) * sigma_width("M6"))
    return {"offset_v": offset, "mirror_v": mirror, "sink": sink, "reset": reset}


# noise

# gate-referred 1/f noise of the kit's lv devices in weak inversion, S_vg*W*L*f in V^2*um^2, read as sfl/gm^2
# at the operating point; it holds within 15 % from 0.3 um by 0.3 um to 2 um by 4 um at ss, tt and ff
FLICKER_V2_UM2 = {"nmos": 2.0e-10, "pmos": 5.7e-10}


def enc(sizes, corner, bias=Bias(), table=TABLE, window_s=5e-6):
    """Equivalent noise charge in electrons from the shot and 1/f noise of the amplifier and the shot noise of
    the currents on IN.

    The shaping is taken as CR-RC with the amplifier's time constant as peaking time, so that
    ENC^2 = (e^2/8)*(C^2*S_v/tau + S_i*tau)/q^2 + (e^2/2)*C^2*A_f/q^2 for S_v = A_f/f of 1/f noise.
    Two terms stand apart, since a trial of the hit window does not build them itself: the reset loop's
    N*C_in*n*UT/(2*A*q), and the 1/f noise between the loop's corner and 1/window. N is the shot noise on IN
    over 2q times the loop's conductance times n*UT.
    """
    where = context(sizes, corner, bias, table)
    found, amp = amplifier(sizes, corner, bias, where)
    ut, ileak, mirror = where.ut, where.ileak, amp["mirror"]
    sink, shifted, steer, dump = amp["sink_a"], amp["shift_a"], amp["steer_a"], amp["dump_a"]
    devices = sizes["device"]
    tail, folded, cascode_sink = found["tail_na"] * 1e-9, found["folded_na"] * 1e-9, found["ibiasn_ratio"] * sink

    # M0 and M1 reach Md through the divider at n1, M3 and Md carry it, and M2, Mt and M8 add theirs after the mirror
    transconductance = amp["branch_gm"]
    source_g, shifter_gm = amp["source_g"], amp["shifter_gm"]
    divided = shifter_gm / (source_g + shifter_gm)
    s_shift = 2 * CHARGE * ((2 * sink + shifted) * divided ** 2 + shifted * (1 - divided) ** 2 + shifted)
    s_v = (s_shift + 2 * CHARGE * (folded + tail + cascode_sink) / mirror ** 2) / transconductance ** 2
    sunk = amp["beta"] * dump
    s_i = 2 * CHARGE * (ileak + steer + sunk)

    # 1/f: each gate's noise times its transconductance over the one that IN sees at the same node
    def flicker(name, current, share):
        size = devices[name]
        gm = current / (where.part(name, current).fit["n"] * ut)
        return (gm / share) ** 2 * FLICKER_V2_UM2[size["type"]] / (size["w"] * size["l"])

    output_gm = mirror * transconductance
    a_f = (FLICKER_V2_UM2[devices["M1"]["type"]] / (devices["M1"]["w"] * devices["M1"]["l"])
           + flicker("M0", sink, amp["follower_gm"]) + flicker("M3", shifted, transconductance / (1 - divided))
           + flicker("Md", shifted, transconductance) + flicker("M2", folded, output_gm)
           + flicker("Mt", tail, output_gm) + flicker("M8", cascode_sink, output_gm))

    tau = amp["tau_s"]
    c_in = amp["caps"]["c_in_ff"]
    c_total = c_in + amp["caps"]["cf_ff"]
    series = math.e ** 2 / 8 * c_total ** 2 * s_v / tau / CHARGE ** 2
    parallel = math.e ** 2 / 8 * s_i * tau / CHARGE ** 2
    flicker_band = math.e ** 2 / 2 * c_total ** 2 * a_f / CHARGE ** 2

    # the loop acts through the steering pair's split, M5*M7/IRESET over n*UT, and its gain through Cf is C/Cf
    loop_gain = c_total / amp["caps"]["cf_ff"]
    conductance = steer * dump / bias.ireset / (amp["n_pair"] * ut)
    shots = s_i / (2 * CHARGE * conductance * amp["n_pair"] * ut)
    reset = shots * c_in * amp["n_pair"] * ut / (2 * loop_gain * CHARGE)
    corner_hz = conductance / (2 * math.pi * amp["caps"]["cf_ff"])
    slow = c_total ** 2 * a_f * math.log(max(1 / window_s / corner_hz, 1.0)) / CHARGE ** 2
    return {"enc_e": math.sqrt(series + parallel + flicker_band), "enc_series_e": math.sqrt(series),
            "enc_parallel_e": math.sqrt(parallel), "enc_flicker_e": math.sqrt(flicker_band),
            "enc_reset_e": math.sqrt(reset), "enc_flicker_slow_e": math.sqrt(slow), "loop_corner_khz": corner_hz * 1e-3,
            "flicker_uv2": a_f * 1e12, "signal_uv_per_e": CHARGE / c_total * 1e6, "gm_in_us": transconductance * 1e6}


# seed sizes

CF_RANGE_FF = (0.11, 0.145)
THRESHOLD_AIM_E = 170.0
DISPERSION_LIMIT_E = 30.0

# the devices behind each part of the dispersion
MATCHED = {"offset": ("M5", "M7", "M11"), "mirror": ("Mf", "Mc"), "sink": ("M10",), "reset": ("M6",)}


def seed(sizes, bias=Bias(), table=TABLE, corner="tt"):
    """The sizes with the matched devices grown and Cf chosen for a behavioural threshold of 170 e- at tt.

    Each part of the dispersion is held to the limit over the square root of their number at the gain floor.
    A device behind a larger part is lengthened to the next length that the fitted table holds, at the
    same W/L, so that its weak-inversion current stays put. Devices are never shrunk.
    """
    chosen = copy.deepcopy(sizes)
    found = dispersion(chosen, corner, bias, table)
    lengths = {kind: sorted({row["l_um"] for row in rows}) for kind, rows in context(sizes, corner, bias, table).entry.items()
               if kind in KINDS.values()}
    share = DISPERSION_LIMIT_E / math.sqrt(len(MATCHED)) / (found["dispersion_floor_e"] / found["dispersion_e"])
    for part, names in MATCHED.items():
        ratio = found[f"{part}_e"] / share
        if ratio <= 1:
            continue
        for name in names:
            size = chosen["device"][name]
            longer = [length for length in lengths[size["type"]] if length >= size["l"] * ratio]
            if not longer:
                raise HandModelError(f"no {size['type']} fit at {size['l'] * ratio:.3g} um or longer to grow {name}; "
                                     f"add one to {DECK.name} and rerun `{COMMAND}`")
            size["w"], size["l"] = round(size["w"] * longer[0] / size["l"], 3), longer[0]

    low, high = CF_RANGE_FF
    for _ in range(12):
        middle = (low + high) / 2
        chosen["feedback"]["cf_ff"] = middle
        try:
            below = threshold(chosen, corner, bias, table)["threshold_e"] < THRESHOLD_AIM_E
        except SearchBound as bound:
            below = bound.side == "lower"
        if below:
            low = middle
        else:
            high = middle
    chosen["feedback"]["cf_ff"] = round((low + high) / 2, 4)

    # the finger length that gives that Cf by the extraction rule of the coupling check
    per_um = coupling.hand_estimate(dict(chosen["feedback"], length_um=1.0))
    chosen["feedback"]["length_um"] = round(chosen["feedback"]["cf_ff"] / per_um, 2)
    return chosen


def main(argv=None, prog="python3 -m cochargesizer.handmodel"):
    """The hand model; prog is the program name that its help and errors show."""
    parser = argparse.ArgumentParser(prog=prog, description="Print the hand model's quiescent levels, threshold, dispersion "
                                     f"and ENC of the block's sizes at {', '.join(SHOWN)}, from the weak-inversion fits "
                                     "of the kit's devices; optionally write seed sizes or refit the devices.")
    parser.add_argument("--characterise", action="store_true",
                        help=f"rerun {DECK.name} at every corner of the limits file and rewrite the table of fits, instead of printing the model")
    parser.add_argument("--block", default=block.DEFAULT, help="the block's folder (default: %(default)s)")
    parser.add_argument("--sizes", help="the sizes file (default: sizes.toml in the block's folder)")
    parser.add_argument("--limits", help="the locked limits file (default: signoff/NAME.limits.toml)")
    parser.add_argument("--table", default=str(TABLE), help="the table of weak-inversion fits that the model reads and "
                                                           "--characterise writes (default: %(default)s)")
    parser.add_argument("--stub", help="the bias stub whose currents and input reference the model takes "
                                       "(default: benches/bias_stub.spice in the block's folder)")
    parser.add_argument("--seed-out", help="write seed sizes, with Cf chosen for 170 e- at tt, to this file")
    args = parser.parse_args(argv)
    chosen = block.Block.at(args.block)
    args.sizes, args.limits, args.stub = args.sizes or chosen.sizes, args.limits or chosen.limits, args.stub or chosen.stub
    try:
        kit.check_environment()
        if args.characterise:
            print(f"wrote {characterise(args.table, args.limits)}")
            return 0
        sizes = netlist.read_sizes(args.sizes)
        bias = stub_bias(args.stub, sizes)
        found = {}
        for name in SHOWN:
            found[name] = levels(sizes, name, bias, table=args.table)
            found[name].update(threshold(sizes, name, bias, table=args.table))
            found[name].update(dispersion(sizes, name, bias, table=args.table))
            found[name].update(enc(sizes, name, bias, table=args.table))
        if args.seed_out:
            netlist.write_sizes(seed(sizes, bias, args.table), args.seed_out, f"seed sizes written by cochargesizer.handmodel from {args.sizes}")
    except (HandModelError, kit.KitError, netlist.SizeError, figures.FigureError, coupling.CouplingError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':<18}" + "".join(f"{name:>10}" for name in SHOWN))
    for key in found[SHOWN[0]]:
        print(f"{key:<18}" + "".join(f"{found[name][key]:>10.3f}" for name in SHOWN))
    if args.seed_out:
        print(f"wrote {args.seed_out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
