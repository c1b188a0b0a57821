"""Tests of the reset inverter's generator, read back from its GDS."""

from collections import Counter

import klayout.db as db
import pytest

from rockbed.checks.layout import Traced, interior, read_gds
from rockbed.layout import tech
from rockbed.layout.draw import write_gds
from rockbed.layout.inverter import PORTS, draw_inverter

SIDES = {"rst": "left", "swg": "left", "vdd": "top", "vss": "bottom"}
UPPER_LAYERS = {"via2": tech.VIA2, "met3": tech.MET3, "via3": tech.VIA3, "capm": tech.CAPM, "met4": tech.MET4}


def write(tmp_path, sizing):
    drawing, info = draw_inverter(sizing)
    path = tmp_path / f"{info['cell']}.gds"
    write_gds([drawing], path)
    return path, info


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return round(value * layout.dbu, 3)


def dbu_box(layout, box):
    return db.Box(*(round(value / layout.dbu) for value in box))


def drawn_gates(path):
    """(polarity, W, L) of every gate, W across the row and L along it."""
    layout, top = read_gds(path)
    nwell = region(layout, top, tech.NWELL)
    gates = region(layout, top, tech.POLY) & region(layout, top, tech.DIFF)
    found = Counter()
    for gate in gates.merged().each():
        assert gate.is_box()
        box = gate.bbox()
        polarity = "pfet" if not db.Region(gate).inside(nwell).is_empty() else "nfet"
        found[(polarity, um(layout, box.height()), um(layout, box.width()))] += 1
    return found


# the sizing's own, both lengths unequal in either order, the least, and wide long devices
SIZES = [
    (None, None),
    ({"width": 2.0, "length": 0.5}, {"width": 0.65, "length": 0.35}),
    ({"width": 0.6, "length": 0.35}, {"width": 1.5, "length": 0.8}),
    ({"width": 0.42, "length": 0.35}, {"width": 0.42, "length": 0.35}),
    ({"width": 5.0, "length": 1.0}, {"width": 3.0, "length": 2.0}),
]


def sized(sizing, pfet=None, nfet=None):
    for role, values in (("pfet", pfet), ("nfet", nfet)):
        sizing["inverter"][role].update(values or {})
    return sizing


# refusals

def test_draws_the_sizing_as_given(sizing):
    _, info = draw_inverter(sizing)
    assert info["kind"] == "inverter"
    assert info["cell"] == "preamp_inv"
    assert sorted(info["ports"]) == sorted(PORTS)


@pytest.mark.parametrize("change, message", [
    (lambda s: s.pop("inverter"), "inverter must be a table"),
    (lambda s: s.update(inverter=["pfet", "nfet"]), "inverter must be a table"),
    (lambda s: s["inverter"].pop("pfet"), "inverter.pfet must be a table"),
    (lambda s: s["inverter"]["nfet"].update(device="nfet_01v8"), "drawn for nfet_01v8_lvt"),
    (lambda s: s["inverter"]["pfet"].update(device="nfet_01v8_lvt"), "drawn for pfet_01v8_lvt"),
    (lambda s: s["inverter"]["pfet"].update(device="sky130_fd_pr__pfet_01v8_hvt"), "drawn for pfet_01v8_lvt"),
    (lambda s: s["inverter"]["pfet"].pop("width"), "inverter.pfet has no width"),
    (lambda s: s["inverter"]["nfet"].pop("length"), "inverter.nfet has no length"),
    (lambda s: s["inverter"]["nfet"].pop("device"), "inverter.nfet has no device"),
    (lambda s: s["inverter"]["pfet"].update(fingers=2), "must have 1 finger, not 2"),
    (lambda s: s["inverter"]["nfet"].update(fingers=0), "must have 1 finger, not 0"),
    (lambda s: s["inverter"]["nfet"].pop("fingers"), "must have 1 finger, not None"),
    (lambda s: s["inverter"]["nfet"].update(width=0.415), "outside"),
    (lambda s: s["inverter"]["pfet"].update(length=0.345), "under"),
])
def test_refuses_a_sizing_it_cannot_draw(sizing, change, message):
    change(sizing)
    with pytest.raises(ValueError, match=message):
        draw_inverter(sizing)


def test_takes_the_kit_prefix_and_the_least_sizes(tmp_path, sizing):
    sized(sizing, pfet={"device": "sky130_fd_pr__pfet_01v8_lvt", "width": 0.42, "length": 0.35},
          nfet={"width": 0.42, "length": 0.35})
    path, _ = write(tmp_path, sizing)
    assert drawn_gates(path) == Counter({("pfet", 0.42, 0.35): 1, ("nfet", 0.42, 0.35): 1})


# ports

@pytest.mark.parametrize("pfet, nfet", SIZES)
def test_ports_lie_on_their_sides_of_the_cell(sizing, pfet, nfet):
    _, info = draw_inverter(sized(sizing, pfet, nfet))
    x0, y0, x1, y1 = info["bbox"]
    for net, (px0, py0, px1, py1) in info["ports"].items():
        assert x0 <= px0 < px1 <= x1 and y0 <= py0 < py1 <= y1, net
        assert round(px1 - px0, 3) >= 0.5 and round(py1 - py0, 3) >= 0.5, net
        edge = {"left": px0 == x0, "top": py1 == y1, "bottom": py0 == y0}
        assert edge[SIDES[net]], net


def gap(first, second):
    dx = max(second[0] - first[2], first[0] - second[2])
    dy = max(second[1] - first[3], first[1] - second[3])
    return max(dx, dy)


def test_gap_of_boxes():
    assert gap([0, 0, 1, 1], [1.2, 0, 2, 1]) == pytest.approx(0.2)
    assert gap([1.2, 0, 2, 1], [0, 0, 1, 1]) == pytest.approx(0.2)
    assert gap([0, 0, 1, 1], [0.5, 0.5, 2, 2]) < 0


@pytest.mark.parametrize("pfet, nfet", SIZES)
def test_ports_stand_apart(sizing, pfet, nfet):
    _, info = draw_inverter(sized(sizing, pfet, nfet))
    ports = info["ports"]
    for first in PORTS:
        for second in PORTS:
            if first < second:
                assert round(gap(ports[first], ports[second]), 3) >= tech.MET2_SPACE, (first, second)


@pytest.mark.parametrize("pfet, nfet", SIZES)
def test_ports_are_met2_over_via1_with_their_labels(tmp_path, sizing, pfet, nfet):
    path, info = write(tmp_path, sized(sizing, pfet, nfet))
    layout, top = read_gds(path)
    met2, via1 = region(layout, top, tech.MET2), region(layout, top, tech.VIA1)
    assert dbu_box(layout, info["bbox"]) == top.bbox()

    labels = {}
    index = layout.find_layer(*tech.LABEL[tech.MET2])
    for shape in top.shapes(index).each():
        labels[shape.dtext.string] = (shape.dtext.x, shape.dtext.y)
    assert sorted(labels) == sorted(PORTS)

    for net, box in info["ports"].items():
        port = db.Region(dbu_box(layout, box))
        assert (port - met2).is_empty(), net
        assert not (via1 & port).is_empty(), net
        assert db.DBox(*box).contains(db.DPoint(*labels[net])), net


@pytest.mark.parametrize("pfet, nfet", SIZES)
def test_ports_reach_the_right_terminals(tmp_path, sizing, pfet, nfet):
    path, _ = write(tmp_path, sized(sizing, pfet, nfet))
    cell = Traced(*read_gds(path))
    nwell = cell.flat["nwell"].merged()
    found = Counter()
    for gate in cell.gates.each():
        box = gate.bbox()
        sides = [cell.labels_at("sd", db.Point(x, box.center().y)) for x in (box.left - 1, box.right + 1)]
        polarity, body = "nfet", cell.labels_at("ptap", interior(next(cell.flat["ptap"].each())))
        if not (nwell & db.Region(gate)).is_empty():
            taps = cell.flat["ntap"] & cell.flat["licon"]
            polarity, body = "pfet", cell.labels_at("ntap", interior(next(taps.each())))
        ends = tuple(sorted(tuple(side or ()) for side in sides))
        found[(polarity, tuple(cell.labels_at("poly", interior(gate))), ends, tuple(body))] += 1
    assert found == Counter({
        ("pfet", ("rst",), (("swg",), ("vdd",)), ("vdd",)): 1,
        ("nfet", ("rst",), (("swg",), ("vss",)), ("vss",)): 1,
    })


# gates

@pytest.mark.parametrize("pfet, nfet", SIZES)
def test_gates_are_drawn_at_the_sizing(tmp_path, sizing, pfet, nfet):
    sized(sizing, pfet, nfet)
    path, _ = write(tmp_path, sizing)
    wanted = Counter({(role, sizing["inverter"][role]["width"], sizing["inverter"][role]["length"]): 1
                      for role in ("pfet", "nfet")})
    assert drawn_gates(path) == wanted


def test_both_gates_lie_under_lvtn(tmp_path, sizing):
    path, _ = write(tmp_path, sizing)
    layout, top = read_gds(path)
    gates = region(layout, top, tech.POLY) & region(layout, top, tech.DIFF)
    lvtn = region(layout, top, tech.LVTN)
    assert gates.count() == 2
    assert (gates.sized(round(tech.LVTN_ENCLOSE_GATE / layout.dbu)) - lvtn).is_empty()


# metals

def test_nothing_is_drawn_above_met2(tmp_path, sizing):
    path, _ = write(tmp_path, sizing)
    layout, top = read_gds(path)
    drawn = {name: region(layout, top, layer).count() for name, layer in UPPER_LAYERS.items()}
    assert drawn == dict.fromkeys(UPPER_LAYERS, 0)
    assert region(layout, top, tech.MET2).count() > 0


def test_a_met3_shape_would_be_seen(tmp_path, sizing):
    drawing, info = draw_inverter(sizing)
    drawing.rect(tech.MET3, drawing.extent)
    path = tmp_path / "with_met3.gds"
    write_gds([drawing], path)
    layout, top = read_gds(path)
    assert region(layout, top, tech.MET3).count() == 1
