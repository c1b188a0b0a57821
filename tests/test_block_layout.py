"""The whole block's floorplan and wiring, checked on the drawing that make layout writes."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from rockbed.layout import tech
from rockbed.layout.__main__ import drawings
from rockbed.layout.block import BLOCK_PORTS, CLEARANCE, Wires, draw_block
from rockbed.layout.draw import Box, Drawing, write_gds

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "preamp" / "sizing.json"


@pytest.fixture(scope="module")
def parts():
    if not SIZING.is_file():
        pytest.fail(f"no sizing output at {SIZING}; run make tables size first")
    sizing = json.loads(SIZING.read_text())
    return {info["cell"]: (drawing, info) for drawing, info in drawings(sizing)}


@pytest.fixture(scope="module")
def block(parts, tmp_path_factory):
    drawing, info = draw_block(parts)
    path = tmp_path_factory.mktemp("block") / "preamp.gds"
    write_gds([drawing], path)
    layout = db.Layout()
    layout.read(str(path))
    return layout, info


def region(layout, layer, box=None):
    shapes = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*layer)))
    shapes.merge()
    if box is None:
        return shapes
    return shapes & db.Region(db.DBox(*box).to_itype(layout.dbu))


def labels(layout):
    found = {}
    for layer, label_layer in tech.LABEL.items():
        index = layout.layer(*label_layer)
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, []).append((layer, shape.text.x * layout.dbu,
                                                                shape.text.y * layout.dbu))
    return found


def test_every_port_is_labelled_on_metal_over_its_metal(block):
    layout, _ = block
    found = labels(layout)
    for net in BLOCK_PORTS:
        assert net in found, f"{net} has no label"
        layer, x, y = found[net][0]
        probe = db.DBox(x - 0.01, y - 0.01, x + 0.01, y + 0.01).to_itype(layout.dbu)
        assert not (region(layout, layer) & db.Region(probe)).is_empty(), f"{net}'s label is not on its metal"


def test_the_two_halves_mirror_about_the_input_lines(block):
    _, info = block
    placed = {name: Box(*box) for name, box in info["placed"].items()}
    axis = (placed["c2ref"].x1 + placed["c2"].x0) / 2
    for left, right in (("c2ref", "c2"), ("c1ref", "c1")):
        assert placed[left].y0 == pytest.approx(placed[right].y0)
        assert axis - placed[left].x1 == pytest.approx(placed[right].x0 - axis)
        assert placed[left].width == pytest.approx(placed[right].width)
    pair_axis = (info["ports"]["inp"][0] + info["ports"]["inn"][0]) / 2
    assert abs(pair_axis - axis) < 1.0


def input_corridor(info):
    placed = {name: Box(*box) for name, box in info["placed"].items()}
    return [placed["c2ref"].x1, placed["c1"].y1 - 20.0, placed["c2"].x0, placed["ota"].y0]


def test_only_the_input_nets_run_between_the_halves(block):
    layout, info = block
    corridor = input_corridor(info)
    for layer in (tech.MET1, tech.LI1, tech.MET3, tech.MET4):
        assert region(layout, layer, corridor).is_empty(), f"{layer} runs between the halves"
    # the two input nets stay apart, each one piece
    assert region(layout, tech.MET2, corridor).count() == 2


def test_input_lines_are_matched_in_length(block):
    layout, info = block
    corridor = input_corridor(info)
    lines = [polygon.bbox() for polygon in region(layout, tech.MET2, corridor).each()]
    heights = sorted(box.height() * layout.dbu for box in lines)
    assert heights[1] - heights[0] < 2.0


def test_no_other_wire_crosses_the_c2_arrays(parts, block):
    layout, info = block
    own = parts["preamp_c2"][1]
    cell_width = Box(*own["bbox"]).width
    for name in ("c2ref", "c2"):
        box = Box(*info["placed"][name])
        assert box.width == pytest.approx(cell_width)
        # inside the met3 frame, past the plate stubs at either side
        inside = box.grow(-4.0, -1.5).as_list()
        for layer in (tech.LI1, tech.MET1):
            assert region(layout, layer, inside).is_empty(), f"{layer} crosses {name}"
        # met2 inside the array is only the cell's own lower-plate stub
        assert region(layout, tech.MET2, inside).count() <= 1


def test_met3_and_met4_stay_on_the_capacitor_cells(block):
    layout, info = block
    cells = db.Region()
    for name, box in info["placed"].items():
        if name in ("c1ref", "c1", "c2ref", "c2", "ota"):
            cells.insert(db.DBox(*box).to_itype(layout.dbu))
    for layer in (tech.MET3, tech.MET4, tech.CAPM):
        assert (region(layout, layer) - cells).is_empty()


def test_refuses_an_ota_with_inn_above_inp(parts):
    drawing, info = parts["preamp_ota"]
    swapped = dict(info, ports=dict(info["ports"], inp=info["ports"]["inn"], inn=info["ports"]["inp"]))
    with pytest.raises(ValueError, match="inp exit above its inn"):
        draw_block(dict(parts, preamp_ota=(drawing, swapped)))


# the wire registry that keeps two nets apart on one metal

def test_wires_of_two_nets_just_clear_pass():
    wires = Wires(Drawing("t"))
    wires.h("a", 0.0, 5.0, 0.0)
    wires.h("b", 0.0, 5.0, 0.5 + CLEARANCE + 0.01)


def test_wires_of_two_nets_just_too_close_fail():
    wires = Wires(Drawing("t"))
    wires.h("a", 0.0, 5.0, 0.0)
    with pytest.raises(ValueError, match="met2 wire of b would touch a"):
        wires.h("b", 0.0, 5.0, 0.5 + CLEARANCE - 0.01)


def test_wires_cross_on_different_metals():
    wires = Wires(Drawing("t"))
    wires.h("a", 0.0, 5.0, 0.0)
    wires.v("b", 2.0, -3.0, 3.0)
    with pytest.raises(ValueError, match="met1 wire of c would touch b"):
        wires.via("c", 2.0, 2.0)


def test_wires_of_one_net_may_touch():
    wires = Wires(Drawing("t"))
    wires.h("a", 0.0, 5.0, 0.0)
    wires.v("a", 5.0, -3.0, 3.0)
    wires.via("a", 5.0, 0.0)
