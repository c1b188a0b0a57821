"""The planned n-wells of the pseudoresistor and replica rows, against hand sums and the drawn GDS."""

import copy

import klayout.db as db
import pytest

from rockbed.layout import plan, tech
from rockbed.layout.draw import write_gds
from rockbed.layout.feedback_cells import draw_pseudo, draw_pseudo_ref, draw_reset

TOLERANCE = 0.01
ELEMENT = {"elements": 2, "width": 0.42, "length": 20.0}
REPLICA_GROUPS = {
    "replica": {"device": "pfet_01v8_lvt", "width": 0.42, "length": 20.0, "fingers": 10},
    "sink": {"device": "nfet_01v8_lvt", "width": 0.42, "length": 20.0, "fingers": 3},
    "tie": {"device": "nfet_01v8_lvt", "width": 0.42, "length": 1.0, "fingers": 1},
}


def near(planned, drawn):
    return abs(planned - drawn) <= TOLERANCE * abs(drawn)


def test_near_takes_one_percent_in_either_order():
    assert near(1.0099, 1.0) and near(0.9901, 1.0)
    assert not near(1.0101, 1.0) and not near(0.9899, 1.0)
    assert not near(1.0, 1.0102) and not near(1.0102, 1.0)


# hand sums: every row below is 0.42 um wide, so its well is one rectangle from 0.18 above the
# diffusion down to 0.18 below the tap strip (0.27 below the row, 0.29 high), 1.34 um across

def test_chain_well_by_hand():
    along = 2 * plan.CONTACTED_END + plan.INNER_NODE + 2 * 20.0 + 2 * 0.18
    assert along == pytest.approx(41.1)
    assert plan.chain_well(ELEMENT) == pytest.approx((along * 1.34, 2 * (along + 1.34)))
    assert plan.chain_well(ELEMENT) == pytest.approx((55.074, 84.88))


def test_reference_well_by_hand():
    # the 1 um switch after the elements; the input node between them is contacted, 0.325 um
    # long, and steps up to the switch's width 0.075 um after the last element, 0.25 um before
    # the switch
    low = 2 * plan.CONTACTED_END + plan.INNER_NODE + 0.325 + 2 * 20.0 + 1.5 + 2 * 0.18
    high = 0.25 + 1.5 + plan.CONTACTED_END + 2 * 0.18
    assert (low, high) == pytest.approx((42.925, 2.375))
    area = low * 1.34 + high * (1.0 - 0.42)
    perimeter = 2 * (low + 1.34 + 1.0 - 0.42)
    switch = {"width": 1.0, "length": 1.5}
    assert plan.chain_well(ELEMENT, switch) == pytest.approx((area, perimeter))
    assert plan.chain_well(ELEMENT, switch) == pytest.approx((58.897, 89.69))


def test_replica_well_of_an_even_count_by_hand():
    # a dummy, ten copies and a dummy share thirteen contacted nodes
    along = 2 * plan.CONTACTED_END + 11 * plan.CONTACTED_NODE + 12 * 20.0 + 2 * 0.18
    assert plan.replica_well(REPLICA_GROUPS) == pytest.approx((along * 1.34, 2 * (along + 1.34)))


def test_replica_well_of_an_odd_count_by_hand():
    # a dummy and one copy, then the second dummy on its own island 0.27 um to the right, whose
    # grown well overlaps the row's
    groups = copy.deepcopy(REPLICA_GROUPS)
    groups["replica"]["fingers"] = 1
    row = 2 * plan.CONTACTED_END + plan.CONTACTED_NODE + 2 * 20.0
    island = 2 * plan.CONTACTED_END + 20.0
    along = row + plan.TAP_SPACE + island + 2 * 0.18
    assert along == pytest.approx(61.97)
    assert plan.replica_well(groups) == pytest.approx((along * 1.34, 2 * (along + 1.34)))


# series rows and outlines

def test_step_sits_beside_the_wider_gate_in_either_order():
    narrow, wide = (0.42, 1.0), (1.0, 1.0)

    # node, channel, the middle node, its step, channel, node
    _, _, rising = plan.series_layout(0.0, 0.0, [narrow, wide], [True, True, True])
    _, _, falling = plan.series_layout(0.0, 0.0, [wide, narrow], [True, True, True])
    node, step = rising[2], rising[3]
    assert (step[0], step[2], step[3]) == pytest.approx((node[0] + plan.POLY_DIFF_SPACE, node[2], 1.0))
    node, step = falling[2], falling[3]
    assert (step[0], step[2], step[3]) == pytest.approx((node[0], node[2] - plan.POLY_DIFF_SPACE, 1.0))
    assert plan.outline(rising) == plan.outline(falling)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_step_reaches_poly7_beyond_the_wider_gate(order):
    narrow, wide = (0.42, 1.0), (1.0, 1.0)
    gates = [narrow, wide] if order == "rising" else [wide, narrow]
    nodes, channels, _ = plan.series_layout(0.0, 0.0, gates, [True, True, True])
    middle = nodes[1]
    assert middle[2] - middle[0] == pytest.approx(0.325)
    if order == "rising":
        assert channels[1][0] - (middle[0] + plan.POLY_DIFF_SPACE) == pytest.approx(0.25)
    else:
        assert (middle[2] - plan.POLY_DIFF_SPACE) - channels[0][2] == pytest.approx(0.25)


def test_node_between_equal_gates_keeps_the_contacted_length():
    nodes, _, _ = plan.series_layout(0.0, 0.0, [(1.0, 1.0), (1.0, 1.0)], [True, True, True])
    assert nodes[1][2] - nodes[1][0] == pytest.approx(plan.CONTACTED_NODE) == pytest.approx(0.28)


def test_uncontacted_node_between_unequal_gates_is_refused():
    with pytest.raises(ValueError, match="unequal width"):
        plan.series_layout(0.0, 0.0, [(0.42, 1.0), (1.0, 1.0)], [True, False, True])


def test_outline_counts_overlap_once_and_the_edges_of_a_hole():
    assert plan.outline([(0, 0, 2, 1), (1, 0, 3, 1)]) == (3.0, 8.0)
    frame = [(0, 0, 3, 1), (0, 2, 3, 3), (0, 0, 1, 3), (2, 0, 3, 3)]
    assert plan.outline(frame) == (8.0, 16.0)


@pytest.mark.parametrize("boxes", [[], [(0, 0, 1, 1), (2, 0, 3, 1)], [(0, 0, 0, 1)]])
def test_outline_refuses_no_box_or_two_pieces(boxes):
    with pytest.raises(ValueError):
        plan.outline(boxes)


@pytest.mark.parametrize("pseudo", [
    {"elements": 0, "width": 0.42, "length": 20.0},
    {"elements": 2.0, "width": 0.42, "length": 20.0},
    {"elements": True, "width": 0.42, "length": 20.0},
    {"elements": 2, "length": 20.0},
    {"elements": 2, "width": 0.42, "length": -4.0},
    {"elements": 2, "width": "0.42", "length": 20.0},
    None,
])
def test_garbled_chain_is_refused(pseudo):
    with pytest.raises(ValueError):
        plan.chain_well(pseudo)


@pytest.mark.parametrize("change", [
    lambda groups: groups["replica"].update(fingers=0),
    lambda groups: groups["replica"].pop("fingers"),
    lambda groups: groups["replica"].update(width=0.0),
    lambda groups: groups.pop("replica"),
])
def test_garbled_replica_is_refused(change):
    groups = copy.deepcopy(REPLICA_GROUPS)
    change(groups)
    with pytest.raises((ValueError, KeyError)):
        plan.replica_well(groups)


# the plan against the GDS, read back with KLayout

def drawn_wells(path):
    """(area um2, perimeter um, top um) of each merged n-well in a GDS."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    region = db.Region(top.begin_shapes_rec(layout.layer(*tech.NWELL)))
    region.merge()
    um = layout.dbu
    return [(well.area() * um ** 2, well.perimeter() * um, well.bbox().top * um) for well in region.each()]


def drawn(tmp_path, draw, sizing):
    drawing, info = draw(sizing)
    path = tmp_path / f"{info['cell']}.gds"
    write_gds([drawing], path)
    return drawn_wells(path)


def chain_variant(sizing, elements, length, switch):
    sizing["pseudoresistor"].update(elements=elements, length=length)
    sizing["groups"]["switch"]["width"] = switch
    return sizing


def assert_near(planned, well):
    area, perimeter = planned
    assert near(area, well[0]), f"planned area {area} um2, drawn {well[0]:.4f} um2"
    assert near(perimeter, well[1]), f"planned perimeter {perimeter} um, drawn {well[1]:.4f} um"


def test_sizing_wells_are_the_drawn_wells(tmp_path, sizing):
    chain, = drawn(tmp_path, draw_pseudo, sizing)
    reference, = drawn(tmp_path, draw_pseudo_ref, sizing)
    replica = max(drawn(tmp_path, draw_reset, sizing), key=lambda well: well[2])
    planned = [(well["area_um2"], well["perimeter_um"]) for well in sizing["wells"]]
    for plan_figures, well in zip(planned, (chain, reference, replica), strict=True):
        assert_near(plan_figures, well)


@pytest.mark.parametrize("elements", [2, 3, 4])
@pytest.mark.parametrize("length", [4.0, 20.0])
@pytest.mark.parametrize("switch", [0.42, 1.0, 5.0])
def test_chain_wells_are_the_drawn_wells(tmp_path, sizing, elements, length, switch):
    sizing = chain_variant(sizing, elements, length, switch)
    chain, = drawn(tmp_path, draw_pseudo, sizing)
    assert_near(plan.chain_well(sizing["pseudoresistor"]), chain)
    reference, = drawn(tmp_path, draw_pseudo_ref, sizing)
    assert_near(plan.chain_well(sizing["pseudoresistor"], sizing["groups"]["switch"]), reference)


@pytest.mark.parametrize("copies", [1, 2, 3, 4, 7, 10])
@pytest.mark.parametrize("length", [4.0, 20.0])
def test_replica_well_is_the_drawn_well(tmp_path, sizing, copies, length):
    groups = sizing["reset"]["groups"]
    groups["replica"].update(fingers=copies, length=length)
    wells = drawn(tmp_path, draw_reset, sizing)
    assert len(wells) == 2

    # the replica sits above the channel, the hold pfet's well on vdd beside the lower rows
    replica = max(wells, key=lambda well: well[2])
    assert_near(plan.replica_well(groups), replica)
