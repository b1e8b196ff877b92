import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402
import devices  # noqa: E402


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.find_layer(*devices.LAYERS[layer]))).merged()


def test_cuts_are_centred_and_counted():
    # 2 um of diffusion holds six contacts at 0.34 um pitch, 0.065 um from each end
    cuts = devices.cut_row(0.0, 2.0, 0.17, 0.34, 0.04)
    assert len(cuts) == 6
    assert cuts[0] == pytest.approx(0.065)
    assert cuts[-1] + 0.17 == pytest.approx(2.0 - 0.065)


def test_cuts_keep_their_pitch_after_snapping():
    cuts = devices.cut_row(0.0, 1.0, 0.17, 0.36, 0.0)
    assert [round(b - a, 3) for a, b in zip(cuts, cuts[1:])] == [0.36] * (len(cuts) - 1)
    assert cuts[0] >= 0.0


def test_cut_without_room_fails():
    with pytest.raises(ValueError, match="no room"):
        devices.cut_row(0.0, 0.2, 0.17, 0.34, 0.04)


def test_box_takes_corners_in_either_order():
    assert devices.box(1.0, 2.0, 0.5, 0.25) == devices.box(0.5, 0.25, 1.0, 2.0)
    assert devices.box(0.5, 0.25, 1.0, 2.0).width() == pytest.approx(0.5)


def test_two_finger_gate_area():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    canvas = devices.Canvas(layout, cell)
    shapes = devices.mos(canvas, 0.0, 0.0, "nfet_01v8", 2.0, 0.15, fingers=2)
    gate = region(layout, cell, "poly") & region(layout, cell, "diff")
    # two fingers of 2 um by 0.15 um, source strips outside and one drain between them
    assert gate.count() == 2
    assert gate.area() * layout.dbu ** 2 == pytest.approx(0.6)
    assert len(shapes["sources"]) == 2 and len(shapes["drains"]) == 1


def test_router_refuses_a_net_without_track():
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = devices.Canvas(layout, layout.create_cell("probe"))
    router = core.Router(canvas, ["vss", "a"], -2.0, -0.8)
    with pytest.raises(KeyError, match="nosuchnet"):
        router.pin("nosuchnet", 0.0, 0.0, "met1")


def test_core_holds_every_device_and_port(tmp_path):
    path = tmp_path / "ebesh_core.gds"
    core.build(str(path))
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    assert cell.name == "ebesh_core"

    # the bootstrap's MIM and the 6 x 4 array
    assert region(layout, cell, "capm").count() == len(core.CAPACITORS) + 24

    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    fingers = sum(core.FINGERS.get(row[0], 1) for row in core.TRANSISTORS)
    assert gates.count() == fingers
    drawn = sum(row[6] * row[7] for row in core.TRANSISTORS)
    assert gates.area() * layout.dbu ** 2 == pytest.approx(drawn, rel=1e-3)

    labels = layout.layer(*devices.LABELS["met2"])
    texts = {shape.text_string for shape in cell.shapes(labels).each() if shape.is_text()}
    assert texts == {core.PORT_NAMES.get(net, net) for net in core.PORTS}


def test_row_missing_a_device_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(core, "ROW", [item for item in core.ROW if item != "MS3"])
    with pytest.raises(ValueError, match="MS3"):
        core.build(str(tmp_path / "ebesh_core.gds"))



def build_wells(path):
    core.build(str(path))
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    return layout, cell, region(layout, cell, "dnwell"), region(layout, cell, "nwell")


def nwell_clearance(deep, nwell, um):
    others = nwell.not_interacting(deep)
    return min(pair.distance() for pair in deep.separation_check(others, 10 * um).each()) / um


def test_switch_sits_alone_in_an_isolated_well(tmp_path):
    layout, cell, deep, nwell = build_wells(tmp_path / "ebesh_core.gds")
    um = round(1 / layout.dbu)
    assert deep.count() == 1

    # the ring covers 0.4 um outside the deep n-well and 1.03 um inside it, and leaves one hole
    band = deep.sized(round(0.4 * um)) - deep.sized(-round(1.03 * um))
    assert not band.is_empty()
    assert (band - nwell).is_empty()
    hole = deep - nwell
    assert hole.count() == 1
    assert nwell_clearance(deep, nwell, um) >= 4.5

    # every finger of S1 and no other gate lies in the hole
    gates = region(layout, cell, "poly") & region(layout, cell, "diff")
    assert gates.inside(hole).count() == core.FINGERS["MS1"]
    assert gates.overlapping(deep).count() == core.FINGERS["MS1"]
    assert (gates & hole).area() * layout.dbu ** 2 == pytest.approx(10 * 0.15, rel=1e-3)

    # p-taps in the hole, n-taps in the ring
    taps = region(layout, cell, "tap")
    inner = taps.inside(hole)
    assert inner.count() == 2
    assert (inner - region(layout, cell, "psdm")).is_empty()
    ring = taps.inside(nwell).overlapping(deep.sized(round(0.4 * um)))
    assert ring.count() == 2
    assert (ring - region(layout, cell, "nsdm")).is_empty()


def test_well_beside_the_deep_well_is_pushed_away(tmp_path, monkeypatch):
    # straight after the ring, WELL_GAP alone would leave 1.4 um
    pocket = next(item for item in core.ROW if item[0] == "pocket")
    well = next(item for item in core.ROW if item[0] == "well")
    rest = [item for item in core.ROW if item not in (pocket, well)]
    monkeypatch.setattr(core, "ROW", [pocket, well] + rest)
    layout, cell, deep, nwell = build_wells(tmp_path / "ebesh_core.gds")
    assert nwell_clearance(deep, nwell, round(1 / layout.dbu)) == pytest.approx(4.5)


def test_well_junction_matches_the_drawn_well(tmp_path):
    layout, cell, deep, nwell = build_wells(tmp_path / "ebesh_core.gds")
    hole = deep - nwell
    area = hole.area() * layout.dbu ** 2
    perimeter = hole.perimeter() * layout.dbu
    assert core.WELL["area"] == pytest.approx(area, abs=1e-3)
    assert core.WELL["perimeter"] == pytest.approx(perimeter, abs=1e-3)

    # the junction beside the core carries the same area and edge
    text = (ROOT / "cells" / "ebesh_th.spice").read_text()
    line = re.search(r"(?im)^xwell\s+well\s+vdd\s+ebesh_well_junction\s+(.*)$", text)
    assert line, "ebesh_sampling has no well junction"
    values = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line.group(1)))
    assert float(values["area"]) == pytest.approx(area, abs=1e-3)
    assert float(values["perim"]) == pytest.approx(perimeter, abs=1e-3)
