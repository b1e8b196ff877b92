import math

import klayout.db as db

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_res": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

GRID = 0.005

# source and drain strip: gate to contact, contact, contact to diffusion edge
SD = 0.29
TAP_WIDTH = 0.41

# n-well over the edge of the deep n-well, outside and inside it
RING_OUTSIDE = 0.4
RING_INSIDE = 1.03


def snap(value):
    return round(value / GRID) * GRID


def box(x1, y1, x2, y2):
    return db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def cut_row(start, end, size, pitch, margin):
    """Positions of cuts of one size between start and end, centred, at least margin from each end."""
    room = end - start - 2 * margin - size
    if room < -1e-9:
        raise ValueError(f"no room for a {size} um cut between {start} and {end}")
    count = int(math.floor(room / pitch + 1e-9)) + 1
    first = snap(start + (end - start - (count - 1) * pitch - size) / 2)
    if first < start + margin - 1e-9:
        first += GRID
        if count > 1 and first + (count - 1) * pitch + size > end - margin + 1e-9:
            count -= 1
    return [round(first + i * pitch, 3) for i in range(count)]


# cut: lower metal, its half pad, half cut, upper metal, its half pad
VIAS = {
    "mcon": ("li", 0.165, 0.085, "met1", 0.16),
    "via1": ("met1", 0.16, 0.075, "met2", 0.185),
    "via2": ("met2", 0.185, 0.1, "met3", 0.25),
    "via3": ("met3", 0.25, 0.1, "met4", 0.25),
}

class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        self.regions = {}

    def add(self, layer, shape):
        self.cell.shapes(self.index[layer]).insert(shape)

    def rect(self, layer, x1, y1, x2, y2):
        self.add(layer, box(x1, y1, x2, y2))

    def mark(self, layer, x1, y1, x2, y2):
        """Collects implant and well shapes, merged at the end so that small gaps close."""
        self.regions.setdefault(layer, []).append(box(x1, y1, x2, y2))

    def label(self, layer, text, x, y, size=0.3):
        label = self.layout.layer(*LABELS[layer])
        pin = self.layout.layer(*PINS[layer])
        self.cell.shapes(label).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
        self.cell.shapes(pin).insert(box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))

    def finish(self, close=0.2):
        dbu = self.layout.dbu
        for layer, boxes in self.regions.items():
            region = db.Region()
            for item in boxes:
                region.insert(item.to_itype(dbu))
            grow = int(round(close / dbu))
            region = region.sized(grow).sized(-grow)
            self.cell.shapes(self.index[layer]).insert(region.merged())

    # contacts and vias

    def licons(self, x1, y1, x2, y2, pitch=0.34):
        xs = cut_row(x1, x2, 0.17, pitch, 0.0)
        ys = cut_row(y1, y2, 0.17, pitch, 0.0)
        for x in xs:
            for y in ys:
                self.rect("licon", x, y, x + 0.17, y + 0.17)

    def mcons(self, x1, y1, x2, y2, pitch=0.36):
        for x in cut_row(x1, x2, 0.17, pitch, 0.0):
            for y in cut_row(y1, y2, 0.17, pitch, 0.0):
                self.rect("mcon", x, y, x + 0.17, y + 0.17)

    def via(self, kind, x, y):
        """One cut centred on (x, y) with landing pads on both metals."""
        if kind not in VIAS:
            raise ValueError(f"unknown via {kind}")
        lower, lower_half, cut_half, upper, upper_half = VIAS[kind]
        for layer, half in ((lower, lower_half), (kind, cut_half), (upper, upper_half)):
            self.rect(layer, x - half, y - half, x + half, y + half)

    def stack(self, x, y, bottom, top):
        order = ["li", "met1", "met2", "met3", "met4"]
        cuts = {"li": "mcon", "met1": "via1", "met2": "via2", "met3": "via3"}
        for layer in order[order.index(bottom):order.index(top)]:
            self.via(cuts[layer], x, y)


def mos(canvas, x0, y0, kind, width, length, fingers=1):
    """MOS with vertical gates, diffusion from (x0, y0), strips alternating source and drain.

    width is the width of one finger. Returns the centres of the source and drain strips and
    of the gate contacts, with the top of the strips' met1 and the bottom of the gate met1.
    """
    channel_type = "n" if kind.startswith("nfet") else "p"
    lvt = kind.endswith("_lvt")
    # strips between fingers are wider, so that neighbouring poly pads keep their spacing
    inner = max(SD, 0.33 + 0.21 - length) if fingers > 1 else SD
    strips = [SD] + [inner] * (fingers - 1) + [SD]
    total = sum(strips) + fingers * length
    canvas.rect("diff", x0, y0, x0 + total, y0 + width)
    implant = "nsdm" if channel_type == "n" else "psdm"
    canvas.mark(implant, x0 - 0.125, y0 - 0.125, x0 + total + 0.125, y0 + width + 0.125)

    # gates and their contacts above the diffusion
    # the poly contact keeps 0.235 from the diffusion, which p+ needs
    contact = y0 + width + 0.235
    pad = max(0.165, length / 2)
    gates = []
    left = x0 + strips[0]
    for finger in range(fingers):
        gate_x = left + length / 2
        canvas.rect("poly", left, y0 - 0.13, left + length, contact - 0.08)
        canvas.rect("poly", gate_x - pad, contact - 0.08, gate_x + pad, contact + 0.25)
        canvas.rect("licon", gate_x - 0.085, contact, gate_x + 0.085, contact + 0.17)
        canvas.mark("npc", gate_x - 0.185, contact - 0.1, gate_x + 0.185, contact + 0.27)
        canvas.rect("li", gate_x - 0.165, contact, gate_x + 0.165, contact + 0.17)
        canvas.rect("mcon", gate_x - 0.085, contact, gate_x + 0.085, contact + 0.17)
        canvas.rect("met1", gate_x - 0.145, contact - 0.03, gate_x + 0.145, contact + 0.2)
        if lvt:
            canvas.mark("lvtn", left - 0.18, y0 - 0.18, left + length + 0.18, y0 + width + 0.18)
        gates.append(snap(gate_x))
        left += length + strips[finger + 1]

    # source and drain strips
    centres = []
    top = y0
    left = x0
    for index, strip in enumerate(strips):
        strip_x = left + strip / 2
        left += strip + length
        contacts = cut_row(y0, y0 + width, 0.17, 0.34, 0.04)
        for y in contacts:
            canvas.rect("licon", strip_x - 0.085, y, strip_x + 0.085, y + 0.17)
        li_bottom = contacts[0] - 0.08
        li_top = contacts[-1] + 0.17 + 0.08
        if li_top - li_bottom < 0.34:
            middle = (li_top + li_bottom) / 2
            li_bottom, li_top = middle - 0.17, middle + 0.17
        canvas.rect("li", strip_x - 0.085, li_bottom, strip_x + 0.085, li_top)
        cuts = cut_row(li_bottom, min(li_top, y0 + width), 0.17, 0.36, 0.0)
        for y in cuts:
            canvas.rect("mcon", strip_x - 0.085, y, strip_x + 0.085, y + 0.17)
        top = max(top, cuts[-1] + 0.17 + 0.06)
        centres.append(snap(strip_x))
    return {
        "sources": centres[0::2],
        "drains": centres[1::2],
        "gates": gates,
        "sd_top": snap(top),
        "gate_bottom": snap(contact - 0.03),
        "gate_top": snap(contact + 0.2),
        "right": snap(x0 + total),
    }


def tap(canvas, x0, y0, height, kind):
    """Substrate or well tap column with its contacts; kind 'p' or 'n'."""
    canvas.rect("tap", x0, y0, x0 + TAP_WIDTH, y0 + height)
    implant = "psdm" if kind == "p" else "nsdm"
    canvas.mark(implant, x0 - 0.125, y0 - 0.125, x0 + TAP_WIDTH + 0.125, y0 + height + 0.125)
    centre = x0 + TAP_WIDTH / 2
    contacts = cut_row(y0, y0 + height, 0.17, 0.34, 0.12)
    for y in contacts:
        canvas.rect("licon", centre - 0.085, y, centre + 0.085, y + 0.17)
    canvas.rect("li", centre - 0.085, y0, centre + 0.085, y0 + height)
    cuts = cut_row(y0, y0 + height, 0.17, 0.36, 0.0)
    for y in cuts:
        canvas.rect("mcon", centre - 0.085, y, centre + 0.085, y + 0.17)
    return {"centre": snap(centre), "top": snap(cuts[-1] + 0.17 + 0.06), "right": snap(x0 + TAP_WIDTH)}


def mim(canvas, x0, y0, width, length):
    """cap_mim_m3_1: met3 bottom plate, capm, via3 array and met4 top plate over capm."""
    canvas.rect("capm", x0, y0, x0 + width, y0 + length)
    canvas.rect("met4", x0 + 0.195, y0 + 0.195, x0 + width - 0.195, y0 + length - 0.195)
    for x in cut_row(x0, x0 + width, 0.2, 0.4, 0.3):
        for y in cut_row(y0, y0 + length, 0.2, 0.4, 0.3):
            canvas.rect("via3", x, y, x + 0.2, y + 0.2)


def resistor(canvas, x0, y0, segments, body):
    """res_high_po of width 0.35 as horizontal segments in series, stacked upwards from (x0, y0).

    x0 is the left end of the bodies and y0 the bottom edge of the first segment. Heads of
    neighbouring segments are joined in li1, alternately at the right and the left. Returns
    the li1 head centres of the two ends.
    """
    width = 0.35
    pitch = 1.2
    head = 2.0
    for index in range(segments):
        y = y0 + index * pitch
        canvas.rect("poly", x0 - head - 0.08, y, x0 + body + head + 0.08, y + width)
        canvas.rect("poly_res", x0, y, x0 + body, y + width)
        canvas.rect("npc", x0 - head - 0.175, y + width / 2 - 0.27, x0 + body + head + 0.175, y + width / 2 + 0.27)
        for left in (x0 - head, x0 + body):
            canvas.rect("licon", left, y + width / 2 - 0.095, left + head, y + width / 2 + 0.095)
            canvas.rect("li", left - (0.08 if left < x0 else 0), y, left + head + (0.08 if left > x0 else 0), y + width)
    top = y0 + (segments - 1) * pitch + width
    canvas.rect("rpm", x0 - head - 0.28, y0 - 0.46, x0 + body + head + 0.28, top + 0.46)
    canvas.mark("psdm", x0 - head - 0.4, y0 - 0.6, x0 + body + head + 0.4, top + 0.6)

    # links between heads
    for index in range(segments - 1):
        y = y0 + index * pitch
        left = x0 + body if index % 2 == 0 else x0 - head
        canvas.rect("li", left, y, left + head, y + pitch + width)
    ends = [(x0 - head / 2, y0 + width / 2)]
    last_y = y0 + (segments - 1) * pitch + width / 2
    ends.append((x0 + body + head / 2 if segments % 2 == 1 else x0 - head / 2, last_y))
    return [(snap(x), snap(y)) for x, y in ends]


def isolation(canvas, x1, y1, x2, y2):
    """Deep n-well under the box (x1, y1, x2, y2) and an n-well ring around it with a tap column on each side.

    The box is the isolated p-well left open inside the ring. Returns the two taps and the ring's outer box.
    """
    inner = box(x1, y1, x2, y2)
    deep = inner.enlarged(RING_INSIDE, RING_INSIDE)
    outer = deep.enlarged(RING_OUTSIDE, RING_OUTSIDE)
    canvas.add("dnwell", deep)
    canvas.mark("nwell", outer.left, outer.bottom, inner.left, outer.top)
    canvas.mark("nwell", inner.right, outer.bottom, outer.right, outer.top)
    canvas.mark("nwell", inner.left, outer.bottom, inner.right, inner.bottom)
    canvas.mark("nwell", inner.left, inner.top, inner.right, outer.top)
    side = RING_INSIDE + RING_OUTSIDE
    taps = [tap(canvas, left + (side - TAP_WIDTH) / 2, inner.bottom, inner.height(), "n")
            for left in (outer.left, inner.right)]
    return {"taps": taps, "outer": outer}
