"""Hand model of the front-end's quiescent levels, from weak-inversion fits of the kit's devices."""

import argparse
import copy
import math
import re
import sys
import tempfile
from dataclasses import dataclass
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
ROW = re.compile(r"([np])(\d+(?:p\d+)?)x(\d+(?:p\d+)?)_lo_v")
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


def levels(sizes, corner, bias=Bias(), table=TABLE, where=None):
    """Quiescent levels in volts and currents in nA at the named corner, for sizes as netlist.read_sizes reads them."""
    where = where or context(sizes, corner, bias, table)
    vdd, ut, ileak, part = where.entry["vdd_v"], where.ut, where.ileak, where.part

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


# response to a hit

# the operating-point oxide capacitance of the kit's lv devices (cox of a 0.15 um by 14 um pMOS over its area)
COX_FF_PER_UM2 = 16.4
# drain junction and overlap per um of width, a hand figure that puts M12 near its 0.28 fF at IN
EDGE_FF_PER_UM = 0.9
# gate overlap of an lv pMOS per um of width, from the model card's lov (25 nm) over toxovo (1.97 nm)
OVERLAP_FF_PER_UM = 0.44
SENSOR_FF, INJECTION_FF, OUTD_LOAD_FF = 2.0, 0.24, 3.0


def capacitances(sizes):
    """C_in, C_OUTA, C_OUTD and C_n5 in fF from their parts. Gates in weak inversion count a quarter of
    their oxide, M11 at rest half of it, and the follower's gate a third, because its source follows it.
    n5 sees no oxide of M5 or M7, whose channels are off or in weak inversion, only their junctions and
    M7's gate overlap, which couples it to OUTA."""
    needed = ("M1", "M4", "M5", "M6", "M7", "M9", "M10", "M11", "M12")
    if missing := [name for name in needed if name not in sizes.get("device", {})]:
        raise HandModelError(f"sizes have no device {', '.join(missing)}")

    def gate(name, share):
        size = sizes["device"][name]
        return share * COX_FF_PER_UM2 * size["w"] * size["l"]

    def edge(*names):
        return EDGE_FF_PER_UM * sum(sizes["device"][name]["w"] for name in names)

    cf = sizes["feedback"]["cf_ff"]
    c_in = SENSOR_FF + INJECTION_FF + sizes["wiring"]["in_ff"] + cf + gate("M1", 1 / 3) + edge("M5", "M12")
    c_outa = sizes["wiring"]["outa_ff"] + cf + gate("M11", 0.5) + gate("M7", 0.25) + edge("M4", "M9")
    c_outd = OUTD_LOAD_FF + edge("M11", "M10")
    c_n5 = edge("M5", "M6", "M7")
    c_n5_outa = OVERLAP_FF_PER_UM * sizes["device"]["M7"]["w"]
    return {"c_in_ff": c_in, "c_outa_ff": c_outa, "c_outd_ff": c_outd, "c_n5_ff": c_n5, "c_n5_outa_ff": c_n5_outa, "cf_ff": cf}


def amplifier(sizes, corner, bias, where):
    """The levels, and the amplifier's capacitances, transconductances and time constant at one corner."""
    found = levels(sizes, corner, bias, where=where)
    caps = {key: value * 1e-15 for key, value in capacitances(sizes).items()}
    branch = found["branch_na"] * 1e-9
    m1, m3 = where.part("M1", branch), where.part("M3", branch)
    devices = sizes["device"]
    mirror = devices["M2"]["w"] / devices["M2"]["l"] / (devices["M0"]["w"] / devices["M0"]["l"])

    # M1's source follows IN by 1/n1, and M3 turns n1 into the branch current that the mirror multiplies
    branch_gm = branch / (m1.fit["n"] * m3.fit["n"] * where.ut)
    tau = caps["c_outa_ff"] * (caps["c_in_ff"] + caps["cf_ff"]) / (mirror * branch_gm * caps["cf_ff"])
    return found, {"caps": caps, "branch_a": branch, "branch_gm": branch_gm, "mirror": mirror, "tau_s": tau,
                   "n_pair": where.part("M5", where.ileak).fit["n"]}


def reset_loop(caps, tau, ileak, ireset, n_pair, ut, ceiling=math.inf):
    """One time step of the charge at IN, OUTA and n5 under the steering pair, as a function of
    (charge, outa, n5, step). OUTA follows the charge with the amplifier's time constant up to its ceiling,
    and n5 carries the junctions and M7's overlap to OUTA."""
    coupled = caps["c_n5_outa_ff"]

    def step(charge, outa, n5, step_s):
        into_in = ileak * math.exp(n5 / (n_pair * ut))
        to_vss = (ireset - ileak) * math.exp((n5 - outa) / (n_pair * ut))
        rise = (min(charge / caps["cf_ff"], ceiling) - outa) / tau * step_s
        n5 += ((ireset - into_in - to_vss) * step_s + coupled * rise) / (caps["c_n5_ff"] + coupled)
        return charge - (into_in - ileak) * step_s, outa + rise, n5

    return step


def threshold(sizes, corner, bias=Bias(), table=TABLE, window_s=5e-6, step_s=2e-9, steps=10,
              offset_v=0.0, sink_scale=1.0, reset_scale=1.0):
    """Noiseless threshold in electrons from a behavioural model of the hit, bisected as the threshold bench does.

    OUTA follows the charge left at IN with the amplifier's time constant. The steering pair moves the
    tail current into IN only as fast as n5 can follow OUTA, and OUTD falls once M11 carries less than M10.
    offset_v moves the trip away from the baseline, and the scales change M10's current and IRESET, for the
    mismatch estimate.
    """
    where = context(sizes, corner, bias, table)
    found, amp = amplifier(sizes, corner, bias, where)
    ut, ileak, part, caps, tau = where.ut, where.ileak, where.part, amp["caps"], amp["tau_s"]
    n_pair = amp["n_pair"]
    m11, m10 = part("M11", bias.idb), part("M10", bias.idb)
    vgs10 = m10.gate(bias.idb)
    ireset = bias.ireset * reset_scale
    dv_th = found["vtrip_v"] - found["outa_base_v"] + offset_v + n_pair * ut * math.log((ireset - ileak) / (bias.ireset - ileak))
    vdd = found["vdd_v"]
    loop = reset_loop(caps, tau, ileak, ireset, n_pair, ut)

    def fires(electrons):
        charge, outa, n5, outd, time = electrons * CHARGE, 0.0, 0.0, vdd, 0.0
        while time < window_s:
            sink = m10.current(vgs10, max(outd, 1e-6))
            load = sink * math.exp(min((dv_th - outa) / (m11.fit["n"] * ut), 50.0))
            sink *= sink_scale
            charge, outa, n5 = loop(charge, outa, n5, step_s)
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
            "c_in_ff": caps["c_in_ff"] * 1e15, "c_outa_ff": caps["c_outa_ff"] * 1e15}


def recovery(sizes, corner, bias=Bias(), table=TABLE, electrons=600, span_s=200e-6, step_s=2e-9):
    """OUTA's undershoot below its baseline in mV after a big hit, from the loop of the behavioural threshold.

    OUTA follows the charge at IN up to its ceiling 3 UT below VDD, where Mt and M4 leave saturation. The
    steering pair then sends IRESET into IN until OUTA is back, and n5 lags it by its own capacitance, so
    IN is discharged past its baseline.
    """
    where = context(sizes, corner, bias, table)
    found, amp = amplifier(sizes, corner, bias, where)
    ut, ileak = where.ut, where.ileak
    ceiling = found["vdd_v"] - 3 * ut - found["outa_base_v"]
    loop = reset_loop(amp["caps"], amp["tau_s"], ileak, bias.ireset, amp["n_pair"], ut, ceiling)
    charge, outa, n5, peak, low = electrons * CHARGE, 0.0, 0.0, 0.0, 0.0
    for _ in range(round(span_s / step_s)):
        charge, outa, n5 = loop(charge, outa, n5, step_s)
        peak, low = max(peak, outa), min(low, outa)
    return {"undershoot_mv": -low * 1e3, "peak_mv": peak * 1e3}


# Pelgrom coefficients of the kit's mismatch models (mV*um for the threshold, um for the width)
AVT_MV_UM = {"nmos": 3.9, "pmos": 2.2}
WIDTH_SIGMA_UM = 0.004
GAIN_FLOOR_MV_PER_E = 0.45


def dispersion(sizes, corner, bias=Bias(), table=TABLE):
    """Sigma of the noiseless threshold in electrons over mismatch, from the behavioural threshold's slopes.

    Each pixel device that sets the threshold is paired with its copy in the periphery: the steering pair
    (M5, M7) and M11 against the VCASB copy move the trip from the baseline, M10 against the IDB copy
    scales M10's current, and M6 against the IRESET copy scales IRESET.
    """
    ut = context(sizes, corner, bias, table).ut
    devices = sizes["device"]

    def sigma_vt(name):
        size = devices[name]
        return AVT_MV_UM[size["type"]] * 1e-3 / math.sqrt(size["w"] * size["l"])

    def sigma_width(name):
        return WIDTH_SIGMA_UM / devices[name]["w"]

    n = 1.3
    offset = math.sqrt(sigma_vt("M5") ** 2 + sigma_vt("M7") ** 2 + 2 * sigma_vt("M11") ** 2
                       + (n * ut) ** 2 * (sigma_width("M5") ** 2 + sigma_width("M7") ** 2 + 2 * sigma_width("M11") ** 2))
    sink = math.hypot(math.sqrt(2) * sigma_vt("M10") / (n * ut), math.sqrt(2) * sigma_width("M10"))
    reset = math.hypot(math.sqrt(2) * sigma_vt("M6") / (n * ut), math.sqrt(2) * sigma_width("M6"))

    def at(**change):
        return threshold(sizes, corner, bias, table, steps=16, **change)["threshold_e"]

    base = at()
    slopes = {"offset": (at(offset_v=5e-3) - base) / 5e-3, "sink": (at(sink_scale=1.1) - base) / 0.1,
              "reset": (at(reset_scale=1.1) - base) / 0.1}
    parts = {"offset": slopes["offset"] * offset, "sink": slopes["sink"] * sink, "reset": slopes["reset"] * reset}
    total = math.sqrt(sum(part ** 2 for part in parts.values()))

    # the plan quotes the estimate at the budget's gain floor, where a millivolt costs more electrons
    floor = total * CHARGE / (sizes["feedback"]["cf_ff"] * 1e-15) * 1e3 / GAIN_FLOOR_MV_PER_E
    return {"dispersion_e": total, "dispersion_floor_e": floor, "offset_mv": offset * 1e3,
            **{f"{name}_e": abs(part) for name, part in parts.items()}}


# noise

# gate-referred 1/f noise of the kit's lv devices in weak inversion, S_vg*W*L*f in V^2*um^2, read as sfl/gm^2
# at the operating point; it holds within 15 % from 0.3 um by 0.3 um to 2 um by 4 um at ss, tt and ff
FLICKER_V2_UM2 = {"nmos": 2.0e-10, "pmos": 5.7e-10}


def enc(sizes, corner, bias=Bias(), table=TABLE, window_s=5e-6):
    """Equivalent noise charge in electrons from the shot and 1/f noise of the amplifier and the shot noise of the leakage.

    The shaping is taken as CR-RC with the amplifier's time constant as peaking time, so that
    ENC^2 = (e^2/8)*(C^2*S_v/tau + S_i*tau)/q^2 + (e^2/2)*C^2*A_f/q^2 for S_v = A_f/f of 1/f noise.
    Two terms stand apart, since a trial of the hit window does not build them itself: the reset loop's
    N*C_in*n*UT/(2*A*q) with N = 2, and the 1/f noise between the loop's corner and 1/window.
    """
    where = context(sizes, corner, bias, table)
    _, amp = amplifier(sizes, corner, bias, where)
    ut, ileak, branch, mirror = where.ut, where.ileak, amp["branch_a"], amp["mirror"]
    devices = sizes["device"]

    # M3 and M0 carry the branch current into the mirror; M2 and Mt add theirs after it
    transconductance = amp["branch_gm"]
    folded = bias.ibiasp - bias.ibiasn
    s_v = (2 * CHARGE * 2 * branch + 2 * CHARGE * (folded + bias.ibiasp) / mirror ** 2) / transconductance ** 2
    s_i = 2 * CHARGE * ileak

    # 1/f: each gate's noise times its transconductance over the one that IN sees at the same node
    def flicker(name, current, share):
        size = devices[name]
        gm = current / (where.part(name, current).fit["n"] * ut)
        return (gm / share) ** 2 * FLICKER_V2_UM2[size["type"]] / (size["w"] * size["l"])

    output_gm = mirror * transconductance
    a_f = (FLICKER_V2_UM2[devices["M1"]["type"]] / (devices["M1"]["w"] * devices["M1"]["l"])
           + flicker("M3", branch, transconductance) + flicker("M0", branch, transconductance)
           + flicker("M2", folded, output_gm) + flicker("Mt", bias.ibiasp, output_gm) + flicker("M8", bias.ibiasn, output_gm))

    tau = amp["tau_s"]
    c_in = amp["caps"]["c_in_ff"]
    c_total = c_in + amp["caps"]["cf_ff"]
    series = math.e ** 2 / 8 * c_total ** 2 * s_v / tau / CHARGE ** 2
    parallel = math.e ** 2 / 8 * s_i * tau / CHARGE ** 2
    flicker_band = math.e ** 2 / 2 * c_total ** 2 * a_f / CHARGE ** 2

    # below the loop's corner the leakage and M5 carry the same current, and the loop's gain through Cf is C/Cf
    loop_gain = c_total / amp["caps"]["cf_ff"]
    reset = 2 * c_in * amp["n_pair"] * ut / (2 * loop_gain * CHARGE)
    corner_hz = ileak / (amp["n_pair"] * ut) / (2 * math.pi * amp["caps"]["cf_ff"])
    slow = c_total ** 2 * a_f * math.log(max(1 / window_s / corner_hz, 1.0)) / CHARGE ** 2
    return {"enc_e": math.sqrt(series + parallel + flicker_band), "enc_series_e": math.sqrt(series),
            "enc_parallel_e": math.sqrt(parallel), "enc_flicker_e": math.sqrt(flicker_band),
            "enc_reset_e": math.sqrt(reset), "enc_flicker_slow_e": math.sqrt(slow), "loop_corner_khz": corner_hz * 1e-3,
            "flicker_uv2": a_f * 1e12, "signal_uv_per_e": CHARGE / c_total * 1e6, "gm_in_us": transconductance * 1e6}


# seed sizes

CF_RANGE_FF = (0.11, 0.145)
THRESHOLD_AIM_E = 170.0
DISPERSION_LIMIT_E = 30.0

# the devices behind each part of the dispersion; the offset part is shared by the steering pair and M11
MATCHED = {"offset": ("M5", "M7", "M11"), "sink": ("M10",), "reset": ("M6",)}


def seed(sizes, bias=Bias(), table=TABLE, corner="tt"):
    """The sizes with the matched devices grown and Cf chosen for a behavioural threshold of 170 e- at tt.

    Each part of the dispersion is held to the limit over the square root of three at the gain floor.
    A device behind a larger part is lengthened to the next length that the fitted table holds, at the
    same W/L, so that its weak-inversion current stays put. Devices are never shrunk.
    """
    chosen = copy.deepcopy(sizes)
    found = dispersion(chosen, corner, bias, table)
    lengths = {kind: sorted({row["l_um"] for row in rows}) for kind, rows in context(sizes, corner, bias, table).entry.items()
               if kind in ("nmos", "pmos")}
    share = DISPERSION_LIMIT_E / math.sqrt(3) / (found["dispersion_floor_e"] / found["dispersion_e"])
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
        bias = stub_bias(args.stub)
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
