import math
import os
import sys
from pathlib import Path

import klayout.db as db

# KLayout's own python does not read PYTHONPATH, so the project's package is found beside this file
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from cochargesizer import files, kit, netlist as sizes_file  # noqa: E402

LIBRARY = "SG13_dev"  # the kit's PCell library, loaded by the macros of its KLayout technology folder
PYCELLS = Path("python") / "sg13g2_pycell_lib"
PCELLS = {"nmos": "nmos", "pmos": "pmos", "hv_nmos": "nmosHV"}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "metal5": (67, 0), "thickox": (44, 0),
}
LABELS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25), "metal5": (67, 25)}

CUT = 0.19            # via1 and via2
WIRE = 0.2            # metal2 straps, metal3 and metal5 lines
END = CUT / 2 + 0.05  # wire end past a via centre
RAIL = 0.38           # under 0.39, where the wide-metal spacing starts
TAP = 0.3             # tie diffusion with one row of contacts
ACTIV_GAP = 0.21
POLY_GAP = 0.18
WELL = 0.31           # nwell around p+ and to n+
WELL_GAP = 1.8        # nwell to nwell on another net
TIE_WELL = 0.24       # nwell around its own tie
PSD_TIE = 0.03        # psd to an n+ tie, and around a p+ tie
PSD_GATE = 0.3        # psd to an nmos gate
GATE_POLY = 0.38      # channel edge to the far side of a gate contact's poly
GATE_METAL = 0.45     # channel edge to the far side of its metal1 pad
BRIDGE_GAP = 0.07     # poly bridge of series repeats to their activ
BRIDGE = 0.3          # the bridge's height, enough to enclose a contact
BRIDGE_INSET = 0.3    # bridge contact centre to the gate's poly edge, clear of the shared pad's metal1
PITCH = 0.45          # metal3 tracks, counted from the VSS rail
RAIL_REACH = (RAIL - CUT) / 2 - 0.005  # rail centre to a tie's via2 centre
M2_AREA = 0.144       # metal2 minimum area, um2
METAL_GAP = 0.18      # metal1 spacing
OXIDE_ACTIV = 0.27    # thick oxide to thin activ
OXIDE_GATE = 0.34     # thick oxide to a thin gate
OXIDE_WELL = 0.62     # nwell to n+ activ inside thick oxide
OXIDE_GAP = 0.44      # between the thick-oxide pair, room for their shared gate contact
RISER_GAP = 0.51      # a metal2 riser's centre to a short jog's, whose metal2 is 0.4 wide
GRID = 0.005


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


def read_sizes(path):
    """The devices of a sizes file, checked whole by the same rules as the netlist step."""
    table = sizes_file.read_sizes(path)
    return {name: (entry["type"], float(entry["w"]), float(entry["l"]), int(entry.get("repeats", 1)))
            for name, entry in table["device"].items()}


def read_feedback(path):
    feedback = sizes_file.read_sizes(path)["feedback"]
    if feedback.get("layer") != "metal2" or abs(float(feedback["width_um"]) - WIRE) > 1e-9:
        raise LayoutError(f"{path}: Cf is drawn only as metal2 wires of the standard {WIRE:g} um width")
    return {key: float(feedback[key]) for key in ("length_um", "spacing_um")}


def read_netlist(path):
    devices = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words or not words[0].upper().startswith("XM"):
            continue
        try:
            values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            devices[words[0][1:]] = {
                "nets": dict(zip("dgsb", words[1:5])), "model": words[5],
                "w": float(values["w"].rstrip("u")), "l": float(values["l"].rstrip("u")),
            }
        except (IndexError, KeyError, ValueError):
            raise LayoutError(f"{path}: line {number}: {words[0]} is not a transistor with w= and l= in um") from None
    if not devices:
        raise LayoutError(f"{path} holds no transistors")
    return devices


def merged(sizes, netlist, sizes_path="the sizes", netlist_path="the netlist"):
    """Each device of the sizes with its netlist instances: one, or its series repeats NAME_1 to NAME_N."""
    expected = {name if repeats == 1 else f"{name}_{index}": name
                for name, (_, _, _, repeats) in sizes.items() for index in range(1, repeats + 1)}
    if set(expected) != set(netlist):
        raise LayoutError(f"{sizes_path} and {netlist_path} name different devices: {sorted(set(expected) ^ set(netlist))}")
    devices = {}
    for instance, name in expected.items():
        kind, width, length, repeats = sizes[name]
        found = netlist[instance]
        if kind not in PCELLS:
            raise LayoutError(f"{sizes_path}: {instance}: no PCell is known for the type {kind}")
        if found["model"] != kit.TYPES[kind][0] or abs(found["w"] - width) > 1e-6 or abs(found["l"] - length / repeats) > 1e-6:
            raise LayoutError(f"{sizes_path}: {instance} differs between {netlist_path} ({found['model']} {found['w']}/{found['l']}) "
                              f"and the sizes ({kind} {width}/{length} in {repeats}); rerun make netlist")
        devices.setdefault(name, []).append(dict(found, kind=kind, name=instance))
    return {name: sorted(segments, key=lambda segment: segment["name"]) for name, segments in devices.items()}


def kit_library():
    """The kit's PCell library, or a LayoutError that names the kit folder it would come from."""
    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        return library
    expected = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / kit.KIT / "libs.tech" / "klayout"
    folders = [Path(entry) for entry in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep) if entry]
    if not folders:
        raise LayoutError(f"no PCell library {LIBRARY}: KLAYOUT_PATH is not set; set it to the kit's KLayout technology "
                          f"folder {expected}, as make gds does")
    problems = []
    for folder in folders:
        if not folder.is_dir():
            problems.append(f"no KLayout technology folder {folder}")
        elif not (folder / PYCELLS).is_dir():
            problems.append(f"the KLayout technology folder {folder} has no {PYCELLS} library")
        else:
            raise LayoutError(f"no PCell library {LIBRARY}: {folder / PYCELLS} did not load it; KLayout's messages above say why")
    raise LayoutError(f"no PCell library {LIBRARY}: {'; '.join(problems)} (from KLAYOUT_PATH); "
                      f"is PDK_ROOT the folder that holds {kit.KIT}?")


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def box(self, layer, box):
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def rect(self, layer, left, bottom, right, top):
        self.box(layer, db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        x, y = snap(x), snap(y)
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def hull(self, layer, *boxes):
        whole = db.DBox()
        for box in boxes:
            whole += box
        self.box(layer, whole)

    def label(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(db.DText(name, x, y))

    def via1(self, x, y, across=False, landing=False):
        narrow, long = CUT + 0.02, CUT + 0.1
        self.square("via1", x, y, CUT)
        self.square("metal1", x, y, *((long, narrow) if across else (narrow, long)))
        if landing:
            self.square("metal1", x, y, 0.3)
        self.square("metal2", x, y, WIRE, long)

    def via2(self, x, y):
        self.square("via2", x, y, CUT)
        self.square("metal2", x, y, WIRE, CUT + 0.1)
        self.square("metal3", x, y, CUT + 0.1, WIRE)

    def stack(self, x, y):
        self.via1(x, y)
        self.via2(x, y)
        self.square("metal2", x, y, 0.4)

    def jog(self, x, low, high, landing=False):
        """via1 at low, via2 at high, and metal2 between them wide enough for its minimum area"""
        x, low, high = snap(x), snap(low), snap(high)
        self.via1(x, low, landing=landing)
        self.via2(x, high)
        bottom, top = min(low, high) - END, max(low, high) + END
        width = WIRE
        if WIRE * (top - bottom) < M2_AREA:
            width, top = 0.4, max(top, bottom + 0.4)
        self.rect("metal2", x - width / 2, bottom, x + width / 2, top)

    def strap(self, x, low, high):
        x, low, high = snap(x), snap(low), snap(high)
        self.rect("metal2", x - WIRE / 2, min(low, high) - END, x + WIRE / 2, max(low, high) + END)

    def line(self, y, left, right, width=WIRE, layer="metal3"):
        self.rect(layer, left, y - width / 2, right, y + width / 2)

    def tie(self, left, bottom, right, p_type):
        top = bottom + TAP
        self.rect("activ", left, bottom, right, top)
        self.rect("metal1", left, bottom, right, top)
        count = int((right - left - 0.14 + 0.18) // 0.34)
        start = snap((left + right) / 2 - (count * 0.34 - 0.18) / 2)
        for n in range(count):
            self.rect("cont", start + n * 0.34, bottom + 0.07, start + n * 0.34 + 0.16, top - 0.07)
        if p_type:
            self.rect("psd", left - PSD_TIE, bottom - PSD_TIE, right + PSD_TIE, top + PSD_TIE)
        return db.DBox(left, bottom, right, top)


class Device:
    """A kit transistor. Before place() its diffusion starts at the origin; the net named left takes the left (turned: lower) pad."""

    def __init__(self, drawing, name, spec, turned=False, left=None):
        layout = drawing.layout
        self.drawing, self.name, self.nets = drawing, name, spec["nets"]
        self.cell = layout.create_cell(PCELLS[spec["kind"]], LIBRARY, {"w": f"{spec['w']:g}u", "l": f"{spec['l']:g}u", "ng": "1"})
        if self.cell is None:
            raise LayoutError(f"the PCell library {LIBRARY} has no device {PCELLS[spec['kind']]}")
        self.turn = db.DCplxTrans(1, 90 if turned else 0, False, 0, 0)

        def region(layer):
            return db.Region(self.cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))

        def box(found):
            return self.turn * found.bbox().to_dtype(layout.dbu)

        start = box(region("activ")).p1
        self.turn = db.DCplxTrans(-start.x, -start.y) * self.turn
        self.activ, self.poly = box(region("activ")), box(region("poly"))
        self.diffusions = [box(db.Region(part)) for part in region("activ").each()]
        self.channel = box(region("activ") & region("poly"))
        oxide = region("thickox")
        self.oxide = None if oxide.is_empty() else box(oxide)
        pads = region("metal1").merged()

        # the PCell leaves out the contact of a diffusion narrower than 0.3 um when w is an odd multiple of 5 nm, so it
        # is drawn here, centred on the diffusion's own square and with metal1 for the endcaps
        contacts, activ = region("cont"), region("activ")
        grid = round(GRID / layout.dbu)
        self.contacts, endcaps = [], db.Region()
        for pad in pads.each():
            if not contacts.interacting(db.Region(pad)).is_empty():
                continue
            edges, whole = pad.bbox(), activ.bbox()
            column = (activ & db.Region(db.Box(edges.left, whole.bottom, edges.right, whole.top))).bbox()
            x = round(edges.center().x / grid) * grid
            y = round((column.bottom + column.top) / 2 / grid) * grid
            cont = db.Box(x - 80, y - 80, x + 80, y + 80)
            if not (db.Region(cont.enlarged(70, 70)) - activ).is_empty():
                raise LayoutError(f"{name}: a diffusion of w={spec['w']:g} um has no contact and no room for one")
            metal = db.Box(x - 80, y - 130, x + 80, y + 130)
            self.contacts.append((box(db.Region(cont)), box(db.Region(metal))))
            endcaps.insert(metal)
        pads = (pads + endcaps).merged()
        self.pads = sorted((box(db.Region(pad)) for pad in pads.each()), key=lambda pad: (pad.left, pad.bottom))
        first = "s" if left is None or self.nets["s"] == left else "d"
        self.order = (first, "d" if first == "s" else "s")

    def place(self, x, y):
        shift = db.DVector(snap(x), snap(y))
        self.drawing.top.insert(db.DCellInstArray(self.cell.cell_index(), db.DCplxTrans(shift) * self.turn))
        self.activ, self.poly, self.channel = (box.moved(shift) for box in (self.activ, self.poly, self.channel))
        self.pads = [pad.moved(shift) for pad in self.pads]
        self.diffusions = [part.moved(shift) for part in self.diffusions]
        for cont, metal in self.contacts:
            self.drawing.box("cont", cont.moved(shift))
            self.drawing.box("metal1", metal.moved(shift))
        if self.oxide is not None:
            self.oxide = self.oxide.moved(shift)
        return self

    def pad(self, net):
        found = [self.pads[n] for n, terminal in enumerate(self.order) if self.nets[terminal] == net]
        if len(found) != 1:
            raise ValueError(f"{self.name} has no single diffusion on {net}")
        return found[0]

    def at(self, net):
        centre = self.pad(net).center()
        return db.DPoint(snap(centre.x), snap(centre.y))

    def gate_top(self):
        return self.channel.top + GATE_POLY

    def gate(self, side, at, reach=0.0):
        """Poly contact on side n, s, e or w of the channel, centred at 'at' along it and 'reach' further out on
        a poly bridge. Returns its metal1 pad."""
        # a contact wider than a short gate overhangs it, so it steps out until it clears the diffusions and their pads
        reach = snap(reach)
        while True:
            cont, metal = self.gate_boxes(side, snap(at), reach)
            poly = cont.enlarged(0.07, 0.07)
            if (all(distance(poly, part) >= 0.07 - 1e-9 and distance(cont, part) >= 0.14 - 1e-9 for part in self.diffusions)
                    and all(distance(metal, pad) >= METAL_GAP - 1e-9 for pad in self.pads)):
                break
            reach += GRID
            if reach > 1.0:
                raise LayoutError(f"{self.name}: no room for a gate contact on its {side} side")
        self.drawing.box("cont", cont)
        self.drawing.box("poly", poly)
        if reach > 0:
            self.drawing.box("poly", bridge(self.channel, side, poly))
        self.drawing.box("metal1", metal)
        return metal.center()

    def gate_boxes(self, side, at, reach):
        channel, near, far = self.channel, 0.15 + reach, 0.31 + reach
        if side == "n":
            cont = db.DBox(at - 0.08, channel.top + near, at + 0.08, channel.top + far)
            metal = db.DBox(at - 0.15, cont.bottom, at + 0.15, cont.bottom + 0.3)
        elif side == "s":
            cont = db.DBox(at - 0.08, channel.bottom - far, at + 0.08, channel.bottom - near)
            metal = db.DBox(at - 0.15, cont.top - 0.3, at + 0.15, cont.top)
        elif side == "e":
            cont = db.DBox(channel.right + near, at - 0.08, channel.right + far, at + 0.08)
            metal = db.DBox(cont.left, at - 0.15, cont.left + 0.3, at + 0.15)
        else:
            cont = db.DBox(channel.left - far, at - 0.08, channel.left - near, at + 0.08)
            metal = db.DBox(cont.right - 0.3, at - 0.15, cont.right, at + 0.15)
        return cont, metal


class Series:
    """Series repeats of one device in a row, each sharing its inner diffusion with the next."""

    def __init__(self, drawing, name, segments, left=None):
        self.drawing, self.name = drawing, name
        terminals = [net for segment in segments for net in (segment["nets"]["d"], segment["nets"]["s"])]
        ends = sorted(net for net in set(terminals) if terminals.count(net) == 1)
        start = left if left in ends else ends[0]

        # chain the repeats from the left net
        order, net, pool = [], start, list(segments)
        while pool:
            segment = next(seg for seg in pool if net in (seg["nets"]["d"], seg["nets"]["s"]))
            pool.remove(segment)
            order.append(Device(drawing, segment["name"], segment, left=net))
            net = segment["nets"]["s"] if segment["nets"]["d"] == net else segment["nets"]["d"]
        self.parts = order
        self.nets = {"d": start, "s": net, "g": segments[0]["nets"]["g"]}
        self.bridged = False

        # each repeat starts where its pad lands on the previous one's far pad
        x = 0.0
        self.offsets = []
        for part in order:
            self.offsets.append(x)
            x += part.pads[-1].left - part.pads[0].left
        self.extent([db.DVector(offset, 0) for offset in self.offsets])

    def extent(self, shifts):
        def hull(name):
            whole = db.DBox()
            for part, shift in zip(self.parts, shifts):
                whole += getattr(part, name).moved(shift)
            return whole

        self.activ, self.poly, self.channel = hull("activ"), hull("poly"), hull("channel")

    def place(self, x, y):
        for part, offset in zip(self.parts, self.offsets):
            part.place(x + offset, y)
        self.extent([db.DVector(0, 0)] * len(self.parts))

        # a shared diffusion's own metal1 is below the minimum area on narrow repeats
        for part in self.parts[1:]:
            pad = part.pads[0]
            self.drawing.square("metal1", pad.center().x, pad.center().y, 0.3, max(pad.height(), 0.3))
        return self

    def pad(self, net):
        if net == self.nets["d"]:
            return self.parts[0].pads[0]
        if net == self.nets["s"]:
            return self.parts[-1].pads[-1]
        raise ValueError(f"{self.name} has no outer diffusion on {net}")

    def at(self, net):
        centre = self.pad(net).center()
        return db.DPoint(snap(centre.x), snap(centre.y))

    def gate(self, side, at):
        """One poly contact on a bridge beyond the activ that ties each repeat's gate to the next, since the
        activ is taller than a narrow channel at its contacts. The contact sits next to a shared diffusion,
        on the side nearest to at."""
        if side != "n":
            raise ValueError(f"{self.name}: series repeats take their gate contact on the n side, on the bridge")
        low = self.activ.top + BRIDGE_GAP
        if not self.bridged:
            self.bridged = True
            for before, after in zip(self.parts, self.parts[1:]):
                left, right = before.poly.right - 2 * BRIDGE_INSET, after.poly.left + 2 * BRIDGE_INSET
                self.drawing.rect("poly", left, low, right, low + BRIDGE)
                self.drawing.rect("poly", left, self.channel.top, before.poly.right, low)
                self.drawing.rect("poly", after.poly.left, self.channel.top, right, low)
        sides = [x for before, after in zip(self.parts, self.parts[1:])
                 for x in (before.poly.right - BRIDGE_INSET, after.poly.left + BRIDGE_INSET)]
        x, y = min(sides, key=lambda x: abs(x - at)), low + BRIDGE / 2
        self.drawing.square("cont", x, y, 0.16)
        self.drawing.square("metal1", x, y, 0.3)
        return db.DPoint(x, y)

    def gate_top(self):
        return self.activ.top + BRIDGE_GAP + BRIDGE


def assign_tracks(homes, outa_home, vss_y, vdd_track):
    """Metal3 track of each line. OUTA takes the track nearest the middle of M7, the device it steers, and keeps
    two free tracks on each side. The other lines, lowest gate first, take the free track nearest their gate, and IRESET, the pA
    line, takes the nearest one with another line between it and OUTA. The rails keep their neighbours free."""
    def nearest(y, free):
        return min(free, key=lambda track: (abs(vss_y + track * PITCH - y), track))

    tracks = {"VSS": 0, "VDD": vdd_track}
    usable = set(range(2, vdd_track - 1))
    tracks["OUTA"] = nearest(outa_home, usable)
    usable -= {tracks["OUTA"] + step for step in (-2, -1, 0, 1, 2)}
    for net in sorted(homes, key=lambda net: (net == "IRESET", homes[net].y, net)):
        free = usable - set(tracks.values())
        if net == "IRESET":
            outa = tracks["OUTA"]
            free = {track for track in free
                    if any(min(track, outa) < other < max(track, outa) for other in tracks.values())}
        if not free:
            raise ValueError(f"no metal3 track is left for {net}")
        tracks[net] = nearest(homes[net].y, free)
    return tracks


ARRANGEMENT = {
    "M0": {"left": "n1"},
    "Md": {"left": "VSS"},
    "M2": {"left": "VSS"},
    "M3": {"turned": True, "left": "n2"},
    "M1c": {"left": "n0"},
    "M5": {"left": "IN"},
    "M7": {"left": "nf"},
    "M11": {"left": "VDD"},
    "M10": {"left": "VSS"},
    "Mf": {"left": "VSS"},
    "Mc": {"left": "VSS"},
}


def distance(first, second):
    """Edge or corner distance between two boxes, 0 where they touch or overlap."""
    dx = max(first.left - second.right, second.left - first.right, 0.0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0.0)
    return math.hypot(dx, dy)


def bridge(channel, side, poly):
    """Gate poly from the channel's side n, s, e or w out to a contact's poly, no wider than the gate."""
    low, high = max(channel.left, poly.left), min(channel.right, poly.right)
    if side == "n":
        return db.DBox(low, channel.top, high, poly.bottom)
    if side == "s":
        return db.DBox(low, poly.top, high, channel.bottom)
    low, high = max(channel.bottom, poly.bottom), min(channel.top, poly.top)
    if side == "e":
        return db.DBox(channel.right, low, poly.left, high)
    return db.DBox(poly.right, low, channel.left, high)


def clear_of(low, high, preferred, others, gap):
    """The point from low to high nearest to preferred that keeps gap from every other, or preferred when none does."""
    spots = [preferred] + [other + side * gap for other in others for side in (-1, 1)]
    fits = [x for x in spots if low <= x <= high and all(abs(x - other) >= gap - 1e-9 for other in others)]
    return min(fits, key=lambda x: abs(x - preferred)) if fits else preferred


def build(devices, feedback):
    draw = Drawing("pixel_fe")
    part = {name: Device(draw, name, segments[0], **ARRANGEMENT.get(name, {})) if len(segments) == 1 else
            Series(draw, name, segments, **ARRANGEMENT.get(name, {})) for name, segments in devices.items()}
    m0, md, m2, m10, m3 = (part[name] for name in ("M0", "Md", "M2", "M10", "M3"))
    m1, m1c, m8, m9 = (part[name] for name in ("M1", "M1c", "M8", "M9"))
    m5, m7, m6 = (part[name] for name in ("M5", "M7", "M6"))
    mt, m4, m11 = (part[name] for name in ("Mt", "M4", "M11"))
    mf, mc = part["Mf"], part["Mc"]

    # the follower gate sits under the steering drain, so IN is one short riser
    in_x = m5.pad("IN").center().x
    m1_x = snap(in_x - m1.poly.center().x)
    shift_left = m1_x + m1.pad("n1").left - 0.07

    # substrate tie and the bottom row's height, gates up
    tie_bottom = 0.0
    row2_top = tie_bottom + TAP + PSD_TIE + PSD_GATE + max(device.activ.height() for device in (md, m2, m10))

    # level shifter in its own well, tied to its source from above
    shift_well = row2_top + WELL
    m3.place(shift_left, shift_well + WELL)
    shift_tie = m3.activ.top + POLY_GAP + PSD_TIE
    shift_top = shift_tie + TAP + TIE_WELL

    # input row, high enough for Mf under Mc to clear the bottom row
    mc_offset = snap((m1.activ.height() - mc.activ.height()) / 2)
    mf_drop = OXIDE_GAP + mf.activ.height() + (mf.activ.bottom - mf.oxide.bottom)
    row1 = max(shift_top + WELL, shift_tie + TAP + POLY_GAP + GATE_METAL, row2_top + OXIDE_GATE + mf_drop - mc_offset)
    m1.place(m1_x, row1)
    m1c.place(m1.activ.right + ACTIV_GAP, row1)
    m8.place(m1c.activ.right + 0.27, row1)
    m9.place(m8.activ.right + ACTIV_GAP, row1)
    row1_top = max(device.activ.top for device in (m1, m1c, m8, m9))

    # thick-oxide pair left of the follower: Mc beside it, Mf under Mc, both flush right
    reach = mc.oxide.right - mc.activ.right
    pair_right = min(m3.activ.left - WELL - OXIDE_WELL, m1.activ.left - OXIDE_ACTIV - reach, m1.channel.left - OXIDE_GATE - reach)
    mc.place(pair_right - mc.activ.width(), row1 + mc_offset)
    mf.place(pair_right - mf.activ.width(), mc.activ.bottom - OXIDE_GAP - mf.activ.height())
    oxide = mf.oxide + mc.oxide
    draw.box("thickox", oxide)

    # reset strips, each with its gate contact on top
    well_bottom = max(row1_top + WELL, shift_top + WELL_GAP, mc.activ.top + OXIDE_WELL)
    # each strip is spaced by its own poly, which reaches further below its activ when w is 0.3 um or more
    strips, y = db.DBox(), well_bottom + WELL
    for strip in (m5, m7, m6):
        if not strips.empty():
            y += strip.activ.bottom - strip.poly.bottom
        strip.place(0.0, y)
        strips += strip.activ
        y = strip.gate_top() + POLY_GAP

    # tail, cascode and discriminator load
    row4 = m6.gate_top() + POLY_GAP + GATE_POLY
    m11.place(strips.right - m11.activ.width(), row4)
    m4.place(m11.activ.left - 0.45 - m4.activ.width(), row4)
    mt.place(m4.activ.left - ACTIV_GAP - mt.activ.width(), row4)
    vdd_tie = max(max(device.activ.top for device in (m11, m4)) + POLY_GAP, mt.gate_top() + POLY_GAP + 0.1) + PSD_TIE

    # bottom row under the tail: the n4 riser of M2 lands straight on the Mt pad it feeds
    m2.place(mt.pad("n4").center().x - m2.pad("n4").center().x, row2_top - m2.activ.height())
    md.place(m2.activ.left - ACTIV_GAP - md.activ.width(), row2_top - md.activ.height())
    # M10 reaches past the strips, so the OUTD riser passes beside them and M11's gate, not over them, and
    # past the OUTA drop at the end of the input row
    outd_x = max(strips.right + 0.2, m9.at("OUTA").x + RISER_GAP)
    m10.place(max(m2.activ.right + ACTIV_GAP, outd_x - m10.pad("OUTD").center().x), row2_top - m10.activ.height())

    # follower sink below the tie, its gate bridges facing the tie
    m0_top = tie_bottom - METAL_GAP - BRIDGE - BRIDGE_GAP
    m0.place(m3.activ.left, m0_top - m0.activ.height())

    # the VDD rail takes the first track within reach of its tie, raising the tie when none is
    vss_y = tie_bottom + TAP / 2
    vdd_track = math.ceil((vdd_tie + TAP / 2 - RAIL_REACH - vss_y) / PITCH - 1e-6)
    vdd_y = vss_y + vdd_track * PITCH
    vdd_tie = max(vdd_tie, vdd_y - RAIL_REACH - TAP / 2)
    well_top = vdd_tie + TAP + TIE_WELL

    left = min(m3.activ.left - WELL, oxide.left, md.activ.left, m0.activ.left)
    right = max(strips.right, m10.activ.right, m0.activ.right) + WELL

    # wells and implants
    draw.rect("nwell", left, well_bottom, right, well_top)
    draw.rect("psd", strips.left - 0.18, m5.channel.bottom - PSD_GATE, strips.right + 0.18, vdd_tie - PSD_TIE)
    draw.rect("nwell", m3.activ.left - WELL, shift_well, m3.activ.right + WELL, shift_top)

    # ties
    vss_tie = draw.tie(left + 0.05, tie_bottom, right - WELL, p_type=True)
    shift_tie_box = draw.tie(m3.activ.left, shift_tie, m3.activ.right, p_type=False)
    vdd_tie_box = draw.tie(strips.left, vdd_tie, strips.right, p_type=False)
    draw.hull("metal1", m3.pad("n1"), shift_tie_box)
    pad = m11.pad("VDD")
    draw.rect("metal1", pad.left, pad.bottom, pad.right, vdd_tie_box.top)
    for device in (md, m2, m10, mf):
        pad = device.pad("VSS")
        draw.rect("metal1", pad.left, vss_tie.top, pad.right, pad.bottom)
    pad = m0.pad("VSS")
    draw.rect("metal1", pad.left, pad.top, pad.right, vss_tie.bottom)
    for pad in (m6.pad("VDD"), mt.pad("VDD")):
        draw.rect("metal1", pad.left, pad.top, pad.right, vdd_tie_box.bottom)

    # gate contacts, those between the bottom row and the tail kept clear of the n4 riser, which lands where M2 lies
    riser = m2.at("n4").x

    def beside(device, preferred):
        return clear_of(device.poly.left + 0.3, device.poly.right - 0.3, preferred, (riser,), RISER_GAP)

    # the level shifter's contact moves out along a poly bridge instead
    shift_gate = m3.channel.right + 0.3
    if abs(shift_gate - riser) < RISER_GAP:
        shift_gate = riser + RISER_GAP
    gates = {
        "M0": m0.gate("n", m0.poly.center().x),
        "Md": md.gate("n", md.poly.right - 0.5),
        "M2": m2.gate("n", m2.poly.left + 1.1),
        "M10": m10.gate("n", m10.poly.center().x),
        "M3": m3.gate("e", m3.channel.center().y, shift_gate - m3.channel.right - 0.3),
        "M1": m1.gate("n", m1.poly.center().x),
        "M1c": m1c.gate("s", beside(m1c, m1c.poly.center().x)),
        "M8": m8.gate("n", beside(m8, m8.poly.left + 1.0)),
        "M9": m9.gate("n", beside(m9, m9.poly.center().x)),
        "M5": m5.gate("n", beside(m5, m5.poly.left + 3.6)),
        "M7": m7.gate("n", beside(m7, min(m5.poly.left + 3.6, m7.poly.right - 0.4))),
        "Mt": mt.gate("n", beside(mt, mt.poly.left + 1.5)),
        "M4": m4.gate("s", m4.poly.left + 0.25),
    }
    # M11's drop onto the OUTA line keeps clear of the drops from M4 and M9
    drops = (m4.at("OUTA").x, m9.at("OUTA").x, riser)
    spot = clear_of(m11.poly.left + 0.3, m11.poly.right - 0.3, m11.poly.left + 0.3, drops, 0.6)
    gates["M11"] = m11.gate("s", spot)
    # the IRESET riser runs down between the M8 source strap and the M5 and M7 gate risers
    risers = (m8.at("VSS").x, gates["M5"].x, gates["M7"].x, riser)
    middle = snap((m8.at("VSS").x + min(gates["M5"].x, gates["M7"].x)) / 2)
    gates["M6"] = m6.gate("n", clear_of(m6.poly.left + 0.3, m6.poly.right - 0.3, middle, risers, RISER_GAP))

    # Mf and Mc share one poly contact in the gap between them
    span = (max(mf.channel.left, mc.channel.left), min(mf.channel.right, mc.channel.right))
    shared = db.DPoint(snap(sum(span) / 2), (mf.activ.top + mc.activ.bottom) / 2)
    draw.rect("poly", span[0], mf.activ.top, span[1], mc.activ.bottom)
    draw.square("cont", shared.x, shared.y, 0.16)
    draw.square("metal1", shared.x, shared.y, 0.3)

    # bias lines on metal3 tracks
    homes = {part[name].nets["g"]: gates[name] for name in ("M3", "M1c", "M8", "M5", "M6", "Mt", "M10", "M9", "M4")}
    # OUTA is sought far enough over the M5 gate that the VCASB riser below it and the OUTA riser keep apart
    outa_home = max(m7.channel.center().y, gates["M5"].y + 2 * END + 0.21 + PITCH / 2)
    tracks = assign_tracks(homes, outa_home, vss_y, vdd_track)
    for net, point in homes.items():
        y = vss_y + tracks[net] * PITCH
        draw.jog(point.x, point.y, y)
        draw.line(y, left, right)
        draw.label("metal3", net, left + 0.3, y)
    outa_y = vss_y + tracks["OUTA"] * PITCH

    # IBIAS runs over M0, two tracks below the VSS rail
    ibias_y = vss_y - 2 * PITCH
    draw.jog(gates["M0"].x, gates["M0"].y, ibias_y)
    draw.line(ibias_y, left, right)
    draw.label("metal3", "IBIAS", left + 0.3, ibias_y)

    # n1
    pad = m1.pad("n1")
    draw.rect("metal1", pad.left, shift_tie_box.bottom, pad.right, pad.bottom)
    pad = m0.pad("n1")
    riser = pad.center().x
    draw.via1(riser, pad.center().y, landing=True)
    draw.via1(riser, shift_tie_box.center().y)
    draw.strap(riser, pad.center().y, shift_tie_box.center().y)

    # n0 and n8
    pad = m1.pad("n0")
    draw.hull("metal1", pad, db.DBox(m1c.pad("n0").left, pad.bottom, m1c.pad("n0").right, pad.top))
    draw.hull("metal1", m8.pad("n8"), m9.pad("n8"))

    # n2
    drain = m3.pad("n2")
    pad = md.pad("n2")
    draw.rect("metal1", pad.left, pad.top, pad.right, drain.bottom + 0.1)
    point = gates["M2"]
    draw.rect("metal1", point.x - 0.15, point.y, point.x + 0.15, drain.bottom + 0.1)
    point = gates["Md"]
    draw.rect("metal1", point.x - 0.15, point.y - 0.15, pad.right, point.y + 0.15)

    # n5 on a bar at the furthest strip end, clear of the M7 gate contact
    ends = [strip.pad("n5") for strip in (m5, m7, m6)]
    bar = max(ends, key=lambda pad: pad.right)
    draw.rect("metal1", bar.left, min(pad.bottom for pad in ends), bar.right, max(pad.top for pad in ends))
    for pad in ends:
        if pad.right < bar.right:
            draw.rect("metal1", pad.left, pad.bottom, bar.right, pad.top)

    # IN
    point, pad = gates["M1"], m5.pad("IN")
    draw.rect("metal1", pad.left, point.y, pad.right, pad.bottom)
    draw.label("metal1", "IN", pad.center().x, (point.y + pad.bottom) / 2)

    # Mc's drain joins the follower's gate pad on a metal1 bridge above the input row
    drain = mc.pad("IN")
    bridge = db.DBox(drain.left, point.y - 0.1, point.x, point.y + 0.15)
    draw.box("metal1", bridge)
    draw.rect("metal1", drain.left, drain.top - 0.05, drain.right, bridge.top)

    # nf: the M7 drain comes down on metal2 to the shared gate, which a strap over Mf's channel ties to its drain
    drain = m7.pad("nf")
    draw.rect("metal1", shared.x - 0.105, drain.bottom, drain.right, drain.top)
    draw.via1(shared.x, drain.center().y)
    draw.via1(shared.x, shared.y)
    draw.strap(shared.x, shared.y, drain.center().y)
    draw.rect("metal1", shared.x - 0.15, mf.activ.top - 0.2, mf.pad("nf").right, mf.activ.top + 0.1)

    # sources of the pair
    draw.hull("metal1", mf.pad("VSS"), mc.pad("VSS"))

    # n4
    sink, joint = m2.at("n4"), mt.pad("n4")
    draw.rect("metal1", min(joint.left, sink.x - 0.105), joint.bottom, max(m4.pad("n4").right, sink.x + 0.105), joint.top)
    draw.via1(sink.x, sink.y, landing=True)
    draw.via1(sink.x, m4.at("n4").y)
    draw.strap(sink.x, sink.y, m4.at("n4").y)

    # OUTA on its metal3 track over M7, every load dropping a strap onto it
    steer = gates["M7"]
    draw.jog(steer.x, steer.y, outa_y)
    ends = [steer.x]
    for point in (gates["M11"], m4.at("OUTA"), m9.at("OUTA")):
        draw.jog(point.x, point.y, outa_y, landing=True)
        ends.append(point.x)
    cascode = m9.at("OUTA")

    # Cf: an IN finger on the riser and an OUTA finger hanging from the OUTA line beside it
    inner = m5.pad("IN").center().x
    outer = inner + WIRE + feedback["spacing_um"]
    bottom = gates["M1"].y + 0.45
    draw.square("via1", inner, bottom + END, CUT)
    draw.square("metal1", inner, bottom + END, 0.3)
    draw.rect("metal2", inner - WIRE / 2, bottom, inner + WIRE / 2, bottom + feedback["length_um"])
    # the OUTA finger runs at least as far as the IN finger, past the OUTA line where the cell is low, so that
    # every um of length_um faces OUTA
    draw.rect("metal2", outer - WIRE / 2, bottom, outer + WIRE / 2, max(outa_y + END, snap(bottom + feedback["length_um"])))
    draw.via2(outer, outa_y)
    ends.append(outer)
    draw.line(outa_y, min(ends) - END, max(ends) + END)
    draw.label("metal3", "OUTA", (steer.x + cascode.x) / 2, outa_y)

    # OUTD
    load, sink = m11.pad("OUTD"), m10.at("OUTD")
    draw.rect("metal1", min(load.left, sink.x - 0.105), load.bottom, max(load.right, sink.x + 0.105), load.top)
    draw.via1(sink.x, sink.y, landing=True)
    draw.via1(sink.x, load.center().y, across=True)
    draw.strap(sink.x, sink.y, load.center().y)
    draw.label("metal2", "OUTD", sink.x, (sink.y + load.center().y) / 2)

    # supplies
    draw.line(vss_y, left, right, RAIL)
    draw.line(vdd_y, left, right, RAIL)
    draw.label("metal3", "VSS", left + 0.3, vss_y)
    draw.label("metal3", "VDD", left + 0.3, vdd_y)
    point = m8.at("VSS")
    draw.via1(point.x, point.y, landing=True)
    draw.stack(point.x, vss_y)
    draw.strap(point.x, vss_y, point.y)
    pad = m1c.pad("VDD")
    draw.via1(pad.center().x, pad.top - 0.17, landing=True)
    draw.stack(pad.center().x, vdd_y)
    draw.strap(pad.center().x, pad.top - 0.17, vdd_y)
    for tie, taken in ((vss_tie, (point.x, riser, gates["M0"].x)), (vdd_tie_box, (pad.center().x, gates["Mt"].x))):
        x = tie.left + 0.3
        while x < tie.right - 0.3:
            if all(abs(x - other) > 0.8 for other in taken):
                draw.stack(x, tie.center().y)
            x += 2.5

    # PULSE crosses on metal5 and touches nothing
    pulse_y = (shift_well + shift_top) / 2
    draw.line(pulse_y, left, right, layer="metal5")
    draw.label("metal5", "PULSE", left + 0.3, pulse_y)

    origin = draw.top.dbbox().p1
    draw.top.transform(db.DCplxTrans(-origin.x, -origin.y))
    return draw


def draw_cell(paths):
    kit.check_environment()
    if not str(paths["out"]) or paths["out"] == Path(""):
        raise LayoutError("no output file (pass it with -rd out=PATH)")
    for key in ("sizes", "netlist"):
        if not paths[key].is_file():
            raise LayoutError(f"cannot read the {key} file '{paths[key]}' (pass it with -rd {key}=PATH)")
    kit_library()
    devices = merged(read_sizes(paths["sizes"]), read_netlist(paths["netlist"]), paths["sizes"], paths["netlist"])
    draw = build(devices, read_feedback(paths["sizes"]))
    # written under a temporary name and renamed whole, so that a failed run leaves the previous GDS as it was
    files.replace_by(paths["out"], lambda temporary: draw.layout.write(str(temporary)))
    return draw


def main():
    paths = {key: Path(globals().get(key) or "") for key in ("sizes", "netlist", "out")}
    try:
        draw = draw_cell(paths)
    except (LayoutError, sizes_file.SizeError, kit.KitError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    box = draw.top.dbbox()
    print(f"pixel_fe: {box.width():.2f} x {box.height():.2f} um, {box.area():.1f} um2, written to {paths['out']}")


if __name__ == "__main__":
    main()
