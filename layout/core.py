import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (  # noqa: E402
    RING_INSIDE, RING_OUTSIDE, TAP_WIDTH, Canvas, box, isolation, mim, mos, resistor, snap, tap)

# devices of ebesh_bootsw, ebesh_switches and ebesh_capsamp
# MOS: name, kind, drain, gate, source, body, W, L
TRANSISTORS = [
    ("MS1", "nfet_01v8", "a", "gate", "vin", "bottom", 10, 0.15),
    ("Minputn", "nfet_01v8_lvt", "bottom", "en", "vin", "vss", 3.5, 0.15),
    ("Minputp", "pfet_01v8_lvt", "bottom", "enb", "vin", "vdd", 5, 0.35),
    ("Mlift", "pfet_01v8_lvt", "enb", "vss", "vddl", "vdd", 0.42, 20),
    ("Mstart", "pfet_01v8_lvt", "start", "vss", "vddl", "vdd", 0.42, 20),
    ("Mready", "nfet_01v8_lvt", "start", "middle", "vss", "vss", 0.42, 2),
    ("Mkeep", "nfet_01v8_lvt", "bottom", "start", "vss", "vss", 0.42, 2),
    ("Mtop", "pfet_01v8", "gate", "steer", "top", "top", 1.5, 0.15),
    ("Mfollow", "nfet_01v8", "steer", "gate", "bottom", "vss", 0.42, 0.15),
    ("Mkick", "nfet_01v8", "steer", "track", "bottom", "vss", 0.42, 0.15),
    ("Mcharge", "pfet_01v8", "top", "gate", "vddl", "top", 2, 0.15),
    ("Mbottom", "nfet_01v8", "bottom", "clear", "vss", "vss", 6, 0.15),
    ("Mpull", "pfet_01v8", "steer", "track", "vddl", "top", 0.42, 0.15),
    ("Mguard", "nfet_01v8", "gate", "vddl", "stack", "vss", 2, 0.15),
    ("Moff", "nfet_01v8", "stack", "clear", "off_stack", "vss", 2, 0.15),
    ("Mrest", "nfet_01v8", "off_stack", "p1b", "vssh", "vss", 2, 0.15),
    ("Mlaten", "nfet_01v8", "late", "p1b", "vssh", "vss", 0.42, 0.15),
    ("Mlatep", "pfet_01v8", "late", "p1b", "vddl", "vdd", 0.42, 0.15),
    ("Mreqna", "nfet_01v8", "reqb", "p1", "mreq_stack", "vss", 0.42, 0.15),
    ("Mreqnb", "nfet_01v8", "mreq_stack", "late", "vssh", "vss", 0.42, 0.15),
    ("Mreqpa", "pfet_01v8", "reqb", "p1", "vddl", "vdd", 1, 0.15),
    ("Mreqpb", "pfet_01v8", "reqb", "late", "vddl", "vdd", 1, 0.15),
    ("Mclearna", "nfet_01v8", "clear", "p1", "mclear_nstack", "vss", 0.84, 0.15),
    ("Mclearnc", "nfet_01v8", "mclear_nstack", "late", "vssh", "vss", 0.84, 0.15),
    ("Mclearnb", "nfet_01v8", "clear", "en", "vssh", "vss", 0.42, 0.15),
    ("Mclearpa", "pfet_01v8", "mclear_stack", "p1", "vddl", "vdd", 2, 0.15),
    ("Mclearpc", "pfet_01v8", "mclear_stack", "late", "vddl", "vdd", 2, 0.15),
    ("Mclearpb", "pfet_01v8", "clear", "en", "mclear_stack", "vdd", 2, 0.15),
    ("Mclearbn", "nfet_01v8", "clearb", "clear", "vssh", "vss", 2, 0.15),
    ("Mclearbp", "pfet_01v8", "clearb", "clear", "vddl", "vdd", 0.42, 0.15),
    ("Menna", "nfet_01v8", "en", "reqb", "vssh", "vss", 2, 0.15),
    ("Mennb", "nfet_01v8", "en", "clear", "vssh", "vss", 0.42, 0.15),
    ("Menpa", "pfet_01v8", "men_stack", "reqb", "vddl", "vdd", 2, 0.15),
    ("Menpb", "pfet_01v8", "en", "clear", "men_stack", "vdd", 2, 0.15),
    ("Menbn", "nfet_01v8", "enb", "en", "vssh", "vss", 1, 0.15),
    ("Menbp", "pfet_01v8", "enb", "en", "vddl", "vdd", 1, 0.15),
    ("Mdischargena", "nfet_01v8", "discharge", "p1", "vssh", "vss", 0.42, 0.15),
    ("Mdischargenb", "nfet_01v8", "discharge", "clearb", "vssh", "vss", 0.42, 0.15),
    ("Mdischargepa", "pfet_01v8", "mdischarge_stack", "p1", "vddl", "vdd", 3, 0.15),
    ("Mdischargepb", "pfet_01v8", "discharge", "clearb", "mdischarge_stack", "vdd", 3, 0.15),
    ("Mtrackn", "nfet_01v8", "track", "discharge", "vssh", "vss", 0.42, 0.15),
    ("Mtrackp", "pfet_01v8", "track", "discharge", "vddl", "vdd", 0.84, 0.15),
    ("MS2", "nfet_01v8_lvt", "x", "p1e", "vcm", "vss", 10, 0.15),
    ("MS3", "nfet_01v8_lvt", "inn", "p1", "vout", "vss", 2, 0.15),
    ("MS4n", "nfet_01v8_lvt", "a", "p2", "vout", "vss", 9, 0.15),
    ("MS4p", "pfet_01v8_lvt", "a", "p2b", "vout", "vdd", 12, 0.35),
    ("MS5", "nfet_01v8_lvt", "x", "p2", "inn", "vss", 3.85, 0.15),
]
# fingers drawn for the wide switches, which keeps the row low; each finger is W / fingers wide
FINGERS = {"MS1": 4, "Mbottom": 2, "MS2": 2, "MS4n": 2, "MS4p": 2}
# MIM: name, top plate, bottom plate, W, L
CAPACITORS = [
    ("Cvddl", "vddl", "vss", 30, 30),
    ("Cvssh", "vssh", "vss", 30, 30),
    ("Cboost", "top", "bottom", 10.5, 10.5),
    ("Clate", "late", "vss", 4.5, 4.5),
    ("Ctrack", "track", "vss", 2, 2),
    ("Cdischarge", "discharge", "vss", 4, 4),
    ("Cclear", "clear", "vdd", 4, 4),
    ("Cstack", "stack", "vss", 2, 2),
    ("Csteer", "steer", "bottom", 3, 3),
    ("Cenb", "enb", "vdd", 3, 3),
    ("Cstart", "start", "vdd", 8, 8),
]
# res_high_po W=0.35: name, first end, second end, L, segments in series
# Every extra pair of heads adds about 960 ohm in the kit's model, so Rmid is drawn in two segments
# and comes out 1 % above one 98 um resistor.
RESISTORS = [
    ("Rtop", "vdd", "vddl", 3, 1),
    ("Rmid", "vddl", "vssh", 98, 2),
    ("Rbot", "vssh", "vss", 3, 1),
]
# the joint between a divider's two segments that is a net of its own
JOINTS = {"Rmid": "middle"}
# sampling capacitor: unit W = L, grid of columns by rows, units in the middle, dummies around
UNIT = 9.6
COLUMNS = 6
ROWS = 4
UNIT_GAP = 2.4

# order of the transistor row, left to right; wells are ("well", net, [members]) and the isolated
# p-well on deep n-well is ("pocket", ring net, body net, [members])
ROW = [
    ("pocket", "vdd", "bottom", ["MS1"]),
    "Mfollow", "Mkick", "ptap", "Mguard",
    ("well", "top", ["Mtop", "Mcharge", "Mpull"]),
    "ptap", "Minputn", "Mbottom", "Mkeep", "Moff", "Mrest", "Mlaten", "Mreqna", "Mreqnb", "Mclearna", "Mclearnc", "Mclearnb",
    "ptap", "Mclearbn", "Menna", "Mennb", "Menbn", "Mdischargena", "Mdischargenb", "Mtrackn", "ptap",
    ("well", "vdd", ["Minputp", "Mlatep", "Mreqpa", "Mreqpb", "Mclearpa", "Mclearpc", "Mclearpb", "Mclearbp"]),
    ("well", "vdd", ["Mlift"]),
    "ptap", "Mready", "ptap",
    ("well", "vdd", ["Mstart"]),
    ("well", "vdd", ["Menpa", "Menpb", "Menbp", "Mdischargepa", "Mdischargepb", "Mtrackp", "MS4p"]),
    "ptap", "MS4n", "MS3", "MS5", "MS2", "ptap",
]
# tracks below the row (source, drain, taps, small MIM) from the row down, and above it (gates, rails)
# x lies between two vss tracks, and vin is the track nearest the row, so that the input's strips
# run short and stay at the far end of the row from x. The bottom plate and steer come next: vin lifts
# them at each track start, and vin is the only neighbour that draws no charge from the source then.
LOWER = ["vin", "bottom", "steer", "vdd", "vout", "inn", "vcm", "vss", "x", "vss", "a",
         "vss", "vddl", "vssh", "stack", "late", "mreq_stack", "reqb", "clear", "mclear_nstack", "mclear_stack", "clearb",
         "men_stack", "en", "off_stack", "enb", "discharge", "mdischarge_stack", "track", "start"]
UPPER = ["p2b", "p2", "p1e", "p1", "p1b", "steer", "track", "late", "reqb", "clear", "clearb",
         "en", "discharge", "enb", "vddl", "vssh", "vss", "vdd", "start", "middle"]
# The boosted nodes have no tracks. They run on short bars of their own between the row and the
# tracks, which reach only the bootstrap's devices, under the boost capacitor's bottom plate.
NEAR_LOWER = ["gate", "top"]
NEAR_UPPER = ["gate"]
BOOST = "Cboost"
# small MIM below the lower tracks, left to right; rail dividers and decoupling above the upper tracks
LOWER_BAND = ["Csteer", "Clate", "Ctrack", "Cdischarge", "Cclear", "Cstack", "Cenb", "Cstart"]
# the short dividers sit above Rmid's bodies
UPPER_BAND = [("Rmid", ["Rtop", "Rbot"]), "Cvddl", "Cvssh"]
PORTS = ["vin", "vout", "vcm", "inn", "p1", "p1b", "p1e", "p2", "p2b", "vdd", "vss", "bottom"]
# the bottom plate leaves the core as its isolated p-well, whose junction to the deep n-well the level
# above adds, since Magic extracts no well junctions
PORT_NAMES = {"bottom": "well"}

# isolated p-well as drawn, for its junction to the deep n-well: area in um2, perimeter in um
WELL = {}

PITCH = 0.8
TRACK = 0.4
DEVICE_GAP = 0.6
WELL_GAP = 1.2
CLEAR = 3.0
LONG = 5.0
NEAR_PITCH = 0.6
# kit rules around the deep n-well: other n-wells, n-diffusion and p-taps to its ring
DNWELL_TO_NWELL = 4.5
NDIFF_TO_NWELL = 0.34
PTAP_TO_NWELL = 0.13


class Router:
    """Pins on vertical wires that reach horizontal met2 tracks of their net."""

    def __init__(self, canvas, order, first_y, step):
        self.canvas = canvas
        self.y = {}
        for index, net in enumerate(order):
            self.y.setdefault(net, []).append(snap(first_y + step * index))
        self.spans = {}

    def reach(self, net, x, y=None):
        for track in self.y[net] if y is None else [y]:
            low, high = self.spans.get((net, track), (x, x))
            self.spans[(net, track)] = (min(low, x), max(high, x))

    def pin(self, net, x, start, layer, width=None):
        """A vertical wire from start on met1, met3 or met4 to the nearest track of net."""
        if net not in self.y:
            raise KeyError(f"net {net} has no track")
        end = min(self.y[net], key=lambda y: abs(y - start))
        half = (width or 0.26) / 2 if layer == "met1" else 0.25
        far = end - 0.19 if end < start else end + 0.19
        self.canvas.rect(layer, x - half, start, x + half, far)
        if layer == "met1":
            self.canvas.via("via1", x, end)
        elif layer == "met3":
            self.canvas.via("via2", x, end)
        else:
            self.canvas.stack(x, end, "met2", "met4")
        self.reach(net, x, end)

    def span(self, net):
        spans = [value for key, value in self.spans.items() if key[0] == net]
        return min(low for low, _ in spans), max(high for _, high in spans)

    def draw(self):
        for (net, y), (low, high) in self.spans.items():
            self.canvas.rect("met2", low - 0.3, y - TRACK / 2, high + 0.3, y + TRACK / 2)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ebesh_core")
    canvas = Canvas(layout, cell)
    devices = {row[0]: row for row in TRANSISTORS}
    capacitors = {row[0]: row for row in CAPACITORS}
    resistors = {row[0]: row for row in RESISTORS}

    # transistor row
    placed = {}
    taps = []
    x = 0.0
    previous = None
    tallest = 0.0
    nwell_right = None
    dnwell_right = None

    def place(x, names):
        height = 0.0
        for name in names:
            _, kind, drain, gate, source, body, width, length = devices[name]
            fingers = FINGERS.get(name, 1)
            placed[name] = mos(canvas, x, 0, kind, width / fingers, length, fingers)
            height = max(height, width / fingers)
            x = placed[name]["right"] + DEVICE_GAP
        return x, height

    for item in ROW:
        if isinstance(item, tuple) and item[0] == "pocket":
            _, ring_net, body_net, members = item
            if previous is not None:
                x += NDIFF_TO_NWELL
            if nwell_right is not None:
                x = max(x, nwell_right + DNWELL_TO_NWELL - RING_OUTSIDE)
            inner_left = x + RING_OUTSIDE + RING_INSIDE
            height = max(devices[name][6] / FINGERS.get(name, 1) for name in members)
            x = inner_left + PTAP_TO_NWELL
            taps.append((body_net, tap(canvas, x, 0, height, "p")))
            x, _ = place(x + TAP_WIDTH + DEVICE_GAP, members)
            taps.append((body_net, tap(canvas, x, 0, height, "p")))
            x += TAP_WIDTH + PTAP_TO_NWELL
            shapes = isolation(canvas, inner_left, -NDIFF_TO_NWELL, x, height + NDIFF_TO_NWELL)
            pocket = box(inner_left, -NDIFF_TO_NWELL, x, height + NDIFF_TO_NWELL)
            WELL["area"] = round(pocket.width() * pocket.height(), 3)
            WELL["perimeter"] = round(2 * (pocket.width() + pocket.height()), 3)
            taps += [(ring_net, shape) for shape in shapes["taps"]]
            dnwell_right = shapes["outer"].right - RING_OUTSIDE
            x = shapes["outer"].right
            tallest = max(tallest, height)
            previous = "pocket"
            continue
        if isinstance(item, tuple):
            _, well_net, members = item
            x += WELL_GAP if previous != "well" else 2.0
            if dnwell_right is not None:
                x = max(x, dnwell_right + DNWELL_TO_NWELL + 0.18)
            left = x
            # a long channel puts the far end of its well past the kit's 15 um from a tap, so it gets one each side
            if any(devices[name][7] > LONG for name in members):
                height = max(devices[name][6] / FINGERS.get(name, 1) for name in members)
                taps.append((well_net, tap(canvas, x, 0, max(height, 1.0), "n")))
                x += TAP_WIDTH + DEVICE_GAP
            x, height = place(x, members)
            taps.append((well_net, tap(canvas, x, 0, max(height, 1.0), "n")))
            x += TAP_WIDTH
            canvas.mark("nwell", left - 0.18, -0.18, x + 0.18, max(height, 1.0) + 0.18)
            nwell_right = x + 0.18
            tallest = max(tallest, height)
            previous = "well"
            continue
        if previous == "well":
            x += WELL_GAP
        elif previous == "pocket":
            x += NDIFF_TO_NWELL
        elif previous is not None:
            x += DEVICE_GAP
        if item == "ptap":
            taps.append(("vss", tap(canvas, x, 0, max(row[6] / FINGERS.get(row[0], 1) for row in TRANSISTORS), "p")))
            x += TAP_WIDTH
        else:
            x, height = place(x, [item])
            x -= DEVICE_GAP
            tallest = max(tallest, height)
        previous = item
    row_right = x
    if set(placed) != set(devices):
        raise ValueError(f"row misses {sorted(set(devices) - set(placed))}")

    lower = Router(canvas, LOWER, -2.0, -PITCH)
    upper_first = tallest + 0.44 + 2.0
    upper = Router(canvas, UPPER, upper_first, PITCH)
    near_lower = Router(canvas, NEAR_LOWER, -2.0 + PITCH + NEAR_PITCH, -NEAR_PITCH)
    boosted_gates = [placed[row[0]]["gate_top"] for row in TRANSISTORS if row[3] in NEAR_UPPER]
    near_upper = Router(canvas, NEAR_UPPER, max(boosted_gates) + 0.4, NEAR_PITCH)

    def below(net):
        return near_lower if net in NEAR_LOWER else lower

    def above(net):
        return near_upper if net in NEAR_UPPER else upper

    for name, shapes in placed.items():
        _, kind, drain, gate, source, body, width, length = devices[name]
        for strip in shapes["sources"]:
            below(source).pin(source, strip, shapes["sd_top"], "met1", 0.23)
        for strip in shapes["drains"]:
            below(drain).pin(drain, strip, shapes["sd_top"], "met1", 0.23)
        for finger in shapes["gates"]:
            above(gate).pin(gate, finger, shapes["gate_bottom"], "met1", 0.29)
    for net, shapes in taps:
        below(net).pin(net, shapes["centre"], shapes["top"], "met1", 0.23)

    # a boosted net on both sides climbs on met2 at its rightmost lower pin
    for net in NEAR_UPPER:
        if net in NEAR_LOWER:
            riser = near_lower.span(net)[1]
            low = near_lower.y[net][0]
            high = near_upper.y[net][0]
            canvas.rect("met2", riser - TRACK / 2, low, riser + TRACK / 2, high)
            near_upper.reach(net, riser)

    # boost capacitor over the bars, its top plate dropped to the top bar right of it
    # The drop keeps the 1.34 um that the kit asks between a MIM and unrelated met3.
    _, top_net, bottom_net, width, length = capacitors[BOOST]
    drop = near_lower.span(top_net)[1]
    bar = near_lower.y[top_net][0]
    boost_x = snap(drop - 1.6 - width)
    boost_y = snap(bar - 0.5)
    mim(canvas, boost_x, boost_y, width, length)
    canvas.rect("met3", boost_x - 0.2, boost_y - 0.2, boost_x + width + 0.2, boost_y + length + 0.2)
    canvas.rect("met4", boost_x + width - 1.0, bar - 0.25, drop, bar + 0.25)
    canvas.stack(drop, bar, "met2", "met4")
    lower.pin(bottom_net, boost_x + 0.45, boost_y - 0.2, "met3")
    boost_left = min(0.0, boost_x - 0.2)
    boost_right = boost_x + width + 0.2

    # nets on both sides of the row join left of it
    joined = [net for net in UPPER if net in lower.y]
    for index, net in enumerate(joined):
        riser = snap(boost_left - 2.0 - index * 1.0)
        top = max(upper.y[net])
        bottom = min(lower.y[net])
        canvas.rect("met3", riser - 0.25, bottom - 0.25, riser + 0.25, top + 0.25)
        # the deepest track of a net carries the joint, so shields stay local
        y = min(lower.y[net])
        canvas.via("via2", riser, y)
        lower.reach(net, riser, y)
        for y in upper.y[net]:
            canvas.via("via2", riser, y)
            upper.reach(net, riser)

    # small MIM below the lower tracks
    lowest = min(min(ys) for ys in lower.y.values())
    band_top = lowest - 0.2 - CLEAR
    x = boost_right + CLEAR
    band_right = x
    for name in LOWER_BAND:
        _, top_net, bottom_net, width, length = capacitors[name]
        y0 = band_top - length
        mim(canvas, x, y0, width, length)
        canvas.rect("met3", x - 0.2, y0 - 0.2, x + width + 0.9, y0 + length + 0.2)
        top_x = x + min(width / 2, 1.0)
        canvas.rect("met4", top_x - 0.25, y0 + length - 0.5, top_x + 0.25, y0 + length)
        lower.pin(top_net, top_x, y0 + length - 0.5, "met4")
        lower.pin(bottom_net, x + width + 0.45, y0 + length, "met3")
        band_right = x + width + 0.9
        x = band_right + CLEAR

    # dividers and decoupling above the upper tracks
    highest = max(max(ys) for ys in upper.y.values())
    band_bottom = highest + 0.2 + CLEAR
    def divider(name, x0, y0):
        _, first, second, length, segments = resistors[name]
        body = length / segments
        ends = resistor(canvas, x0, y0, segments, body)
        offsets = (-0.5, 0.5) if ends[0][0] == ends[1][0] else (0.0, 0.0)
        for net, (end_x, end_y), offset in zip((first, second), ends, offsets):
            canvas.rect("li", end_x + offset - 0.165, end_y - 0.165, end_x + offset + 0.165, end_y + 0.165)
            canvas.stack(end_x + offset, end_y, "li", "met3")
            upper.pin(net, end_x + offset, end_y, "met3")
        if name in JOINTS:
            if segments != 2:
                raise ValueError(f"{name} needs two segments for its joint")
            joint_x = x0 + body + 1.0
            joint_y = y0 + (1.2 + 0.35) / 2
            canvas.stack(joint_x, joint_y, "li", "met3")
            upper.pin(JOINTS[name], joint_x, joint_y, "met3")
        return body, y0 + (segments - 1) * 1.2 + 0.35

    x = 2.5
    for item in UPPER_BAND:
        if isinstance(item, tuple):
            base, above = item
            body, top = divider(base, x, band_bottom + 0.5)
            over = x + 3.0
            for name in above:
                over += divider(name, over, top + CLEAR)[0] + 4.0 + CLEAR
            x += body + 4.0 + CLEAR + 2.5
        else:
            _, top_net, bottom_net, width, length = capacitors[item]
            y0 = band_bottom
            mim(canvas, x, y0, width, length)
            canvas.rect("met3", x - 0.2, y0 - 0.2, x + width + 0.9, y0 + length + 0.2)
            top_x = x + 1.0
            canvas.rect("met4", top_x - 0.25, y0, top_x + 0.25, y0 + 0.5)
            upper.pin(top_net, top_x, y0 + 0.5, "met4")
            upper.pin(bottom_net, x + width + 0.45, y0, "met3")
            x += width + 0.9 + CLEAR

    # sampling capacitor beside the switches
    pitch = UNIT + UNIT_GAP
    x_track = lower.y["x"][0]
    a_track = lower.y["a"][0]
    left = max(row_right, band_right) + 6.0
    array_x = snap(left + 4.0)
    array_y = snap(a_track - (pitch + UNIT + UNIT_GAP / 2))
    ring = db.Region(box(array_x - 1.5, array_y - 1.5,
                         array_x + (COLUMNS - 1) * pitch + UNIT + 1.5,
                         array_y + (ROWS - 1) * pitch + UNIT + 1.5).to_itype(layout.dbu))
    inner_box = box(array_x + pitch - 0.2, array_y + pitch - 0.2,
                    array_x + (COLUMNS - 2) * pitch + UNIT + 0.2, array_y + (ROWS - 2) * pitch + UNIT + 0.2)
    hole = db.Region(inner_box.to_itype(layout.dbu)).sized(1200)
    cell.shapes(canvas.index["met3"]).insert(ring - hole)
    canvas.add("met3", inner_box)
    gap_y = a_track
    for column in range(COLUMNS):
        for row in range(ROWS):
            ux = array_x + column * pitch
            uy = array_y + row * pitch
            mim(canvas, ux, uy, UNIT, UNIT)
            inner = 0 < column < COLUMNS - 1 and 0 < row < ROWS - 1
            if inner:
                # top plate reaches the x bar in the middle gap
                if uy < gap_y:
                    canvas.rect("met4", ux + 0.195, uy + UNIT - 0.5, ux + UNIT - 0.195, gap_y)
                else:
                    canvas.rect("met4", ux + 0.195, gap_y, ux + UNIT - 0.195, uy + 0.5)
                continue
            # dummy: top plate tied to the ring on its outer side
            if column == 0:
                reach = box(ux - 1.0, uy + 0.195, ux + 0.5, uy + UNIT - 0.195)
            elif column == COLUMNS - 1:
                reach = box(ux + UNIT - 0.5, uy + 0.195, ux + UNIT + 1.0, uy + UNIT - 0.195)
            elif row == 0:
                reach = box(ux + 0.195, uy - 1.0, ux + UNIT - 0.195, uy + 0.5)
            else:
                reach = box(ux + 0.195, uy + UNIT - 0.5, ux + UNIT - 0.195, uy + UNIT + 1.0)
            canvas.add("met4", reach)
            if column in (0, COLUMNS - 1):
                via_x = reach.left + 0.2 if column == 0 else reach.right - 0.4
                for via_y in [uy + 1.0 + 0.6 * k for k in range(int((UNIT - 2.0) / 0.6) + 1)]:
                    canvas.rect("via3", via_x, via_y, via_x + 0.2, via_y + 0.2)
            else:
                via_y = reach.bottom + 0.2 if row == 0 else reach.top - 0.4
                for via_x in [ux + 1.0 + 0.6 * k for k in range(int((UNIT - 2.0) / 0.6) + 1)]:
                    canvas.rect("via3", via_x, via_y, via_x + 0.2, via_y + 0.2)

    # x enters on met4 through the middle gap of the left dummies
    entry = snap(array_x - 1.5 - 1.25)
    canvas.stack(entry, x_track, "met2", "met4")
    canvas.rect("met4", entry - 0.5, min(x_track, gap_y) - 0.5, entry + 0.5, max(x_track, gap_y) + 0.5)
    canvas.rect("met4", entry - 0.5, gap_y - 0.5, array_x + (COLUMNS - 2) * pitch + UNIT - 0.195, gap_y + 0.5)
    lower.reach("x", entry)

    # a runs under the ring and climbs into the bottom plates in the middle gap
    a_end = array_x + (COLUMNS - 2) * pitch + UNIT
    canvas.rect("met2", entry, a_track - TRACK / 2, a_end, a_track + TRACK / 2)
    for column in range(1, COLUMNS - 1):
        for k in range(3):
            canvas.via("via2", array_x + column * pitch + 2.0 + 2.5 * k, a_track)
    lower.reach("a", entry)

    # vss ties the ring on its left side
    vss_y = [y for y in lower.y["vss"] if array_y < y < array_y + (ROWS - 1) * pitch + UNIT]
    for y in vss_y:
        canvas.rect("met2", entry, y - TRACK / 2, array_x - 0.75, y + TRACK / 2)
        canvas.via("via2", array_x - 0.75, y)
        lower.reach("vss", array_x - 0.75, y)

    # shields beside x
    shields = [y for y in lower.y["vss"] if abs(y - x_track) < 1.5 * PITCH]
    x_low = min(lower.span("x")[0], entry) - 0.8
    for y in shields:
        lower.reach("vss", x_low, y)
        lower.reach("vss", entry + 0.5, y)

    lower.draw()
    upper.draw()
    near_lower.draw()
    near_upper.draw()

    # ports on their tracks
    for net in PORTS:
        router = lower if net in lower.y else upper
        y = router.y[net][0]
        low, _ = router.spans[(net, y)]
        canvas.label("met2", PORT_NAMES.get(net, net), low - 0.15, y)

    canvas.finish()
    layout.write(path)
    return cell.dbbox()


def main():
    parser = argparse.ArgumentParser(description="draws ebesh_core")
    parser.add_argument("output", nargs="?", default="build/layout/ebesh_core.gds")
    args = parser.parse_args()
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    bbox = build(args.output)
    fingers = sum(FINGERS.get(row[0], 1) for row in TRANSISTORS)
    segments = sum(row[4] for row in RESISTORS)
    print(f"ebesh_core: {bbox.width():.2f} x {bbox.height():.2f} um, {len(TRANSISTORS)} MOS in {fingers} fingers, "
          f"{len(CAPACITORS) + COLUMNS * ROWS} MIM, {len(RESISTORS)} resistors in {segments} segments, {args.output}")
    print(f"isolated p-well: {WELL['area']:g} um2, {WELL['perimeter']:g} um")


if __name__ == "__main__":
    main()
