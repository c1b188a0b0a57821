"""Tests of the own layout check, on the generator's cells, on edited copies and on small drawn cases."""

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cases import layout_small as small
from cases.layout_cases import Gds, build_pair, fingers, islands, ring_frame
from rockbed.checks.layout import ARRAY_LINK, CONTACT_GAP, check, clusters
from rockbed.layout import tech
from rockbed.layout.cells import draw_c1
from rockbed.layout.draw import snap, write_gds

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ["inp", "inn"]
EVERYWHERE = db.DBox(-1000, -1000, 1000, 1000)


@pytest.fixture
def pair(tmp_path, sizing):
    return build_pair(tmp_path, sizing)


def faults(lines, rule):
    return [line for line in lines if line.startswith(f"FAIL {rule}:")]


def assert_fails(path, rule, *words, cell="preamp_pair", **options):
    options = options or {"pair": INPUTS}
    code, lines = check(path, **options)
    assert code == 1, lines
    found = faults(lines, rule)
    assert found, lines
    for word in words:
        assert any(word in line for line in found), found
    assert lines[-1].startswith(f"check-layout FAIL {cell}")
    return found


def assert_passes(path, *words, **options):
    code, lines = check(path, **options)
    assert code == 0, lines
    assert not [line for line in lines if line.startswith("FAIL")]
    for word in words:
        assert word in " ".join(lines), lines
    return lines


def middle(low, high):
    return snap((low + high) / 2)


def um(value):
    return f"{value:.3f}"


def spot(box):
    return f"({um(box.left)}, {um(box.bottom)}) to ({um(box.right)}, {um(box.top)}) um"


def bottom_licons(gds, frame):
    inner, outer = frame
    side = db.DBox(outer.left, outer.bottom, outer.right, inner.bottom)
    return sorted((shape.dbbox() for shape in gds.boxes(tech.LICON, side)), key=lambda box: box.left)


def licon_stretch(path, frame, length, out):
    """Leave exactly length um free of licons on the ring's bottom side, from a licon mid-side."""
    gds = Gds(path)
    licons = bottom_licons(gds, frame)
    start = licons[len(licons) // 2]
    size = start.width()
    stop = start.right + length
    for box in licons:
        if box.right > start.right and box.left < stop + size:
            gds.remove(tech.LICON, box)
    gds.add(tech.LICON, db.DBox(stop, start.bottom, stop + size, start.top))
    return gds.write(out)


def drop_end_finger(path, end, out):
    """Remove the poly of the outermost finger at one end of the row, head included."""
    gds = Gds(path)
    row = gds.boxes(tech.DIFF, EVERYWHERE)[0].dbbox()
    found = [shape.dbbox() for shape in gds.shapes(tech.POLY).each()
             if shape.dbbox().bottom < row.bottom and shape.dbbox().top > row.top]
    if end == "left":
        finger = min(found, key=lambda box: box.left)
    else:
        finger = max(found, key=lambda box: box.right)
    column = db.DBox(finger.left, EVERYWHERE.bottom, finger.right, EVERYWHERE.top)
    assert gds.remove(tech.POLY, column) == 2
    return gds.write(out)


def li1_below(gds, finger):
    """The li1 shape nearest under a finger, the strap along its heads."""
    column = db.DBox(finger.left, EVERYWHERE.bottom, finger.right, finger.bottom)
    found = [shape.dbbox() for shape in gds.shapes(tech.LI1).each()
             if shape.dbbox().overlaps(column) and shape.dbbox().top <= finger.bottom]
    assert found, f"no li1 below the finger at {finger}"
    return max(found, key=lambda box: box.top)


# the generator's pair

def test_real_cell_passes(pair, sizing):
    path, info = pair
    per_side = sizing["pair"]["fingers_per_side"]
    row = db.DBox()
    for island in islands(path):
        row += island
    lines = assert_passes(path, "dummies left on vss and right on vss", pair=INPUTS)
    assert f"row at {spot(row)}: {2 * per_side + 2} fingers" in " ".join(lines)
    assert lines[-1] == "check-layout PASS preamp_pair"


def test_real_cell_passes_with_its_well_ring(pair):
    path, _ = pair
    assert_passes(path, "n-well at", "tied to vdd", pair=INPUTS, wells=["vdd"], rows=3)


def test_command_line(pair, tmp_path):
    path, _ = pair
    command = [sys.executable, "-m", "rockbed.checks.layout", "--pair", "inp,inn"]
    passed = subprocess.run(command + [str(path)], cwd=ROOT, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines()[-1] == "check-layout PASS preamp_pair"

    broken = drop_end_finger(path, "left", tmp_path / "preamp_pair_left.gds")
    failed = subprocess.run(command + [str(broken)], cwd=ROOT, capture_output=True, text=True)
    assert failed.returncode == 1
    assert "FAIL row.dummy" in failed.stdout
    assert failed.stdout.splitlines()[-1] == "check-layout FAIL preamp_pair, 1 fault"

    missing = subprocess.run(command + [str(tmp_path / "none.gds")], cwd=ROOT, capture_output=True, text=True)
    assert missing.returncode == 2
    assert "check-layout ERROR no GDS file" in missing.stderr


@pytest.mark.parametrize("arguments, words", [
    ([], "no rule asked for"),
    (["--inputs", "inp,inn"], "--inputs needs --pseudo"),
    (["--pair", "inp"], "--pair names two nets"),
    (["--pair", ","], "names no net"),
    (["--rows", "0"], "--rows needs a gate count of 1 or more"),
    (["--well", "vdd", "--rows", "3"], "need --pair"),
])
def test_command_line_usage_errors(pair, arguments, words):
    path, _ = pair
    command = [sys.executable, "-m", "rockbed.checks.layout"] + arguments + [str(path)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 2, run.stdout + run.stderr
    assert run.stdout == ""
    assert "check-layout ERROR" in run.stderr and words in run.stderr, run.stderr


# open rings

def test_gap_in_substrate_ring_tap_fails(pair, tmp_path):
    path, info = pair
    inner, outer = ring_frame(info, "vss")
    x = middle(inner.left, inner.right)
    gds = Gds(path)
    gds.cut(tech.TAP, db.DBox(x, outer.bottom - 0.1, x + 0.005, inner.bottom + 0.1))
    broken = gds.write(tmp_path / "cut.gds")
    assert_fails(broken, "ring.closed", "p+ ring tap on vss is open", "0.005 um wide",
                 spot(db.DBox(x, outer.bottom, x + 0.005, inner.bottom)))


def test_gap_in_well_ring_tap_fails(pair, tmp_path):
    path, info = pair
    inner, outer = ring_frame(info, "vdd")
    y = middle(inner.bottom, inner.top)
    gds = Gds(path)
    gds.cut(tech.TAP, db.DBox(inner.right - 0.1, y, outer.right + 0.1, y + 0.005))
    broken = gds.write(tmp_path / "cut.gds")
    assert_fails(broken, "ring.closed", "n-well ring tap on vdd is open", "0.005 um wide")


def test_gap_in_nwell_only_fails(pair, tmp_path):
    path, info = pair
    inner, outer = ring_frame(info, "vdd")
    x = middle(inner.left, inner.right)
    gds = Gds(path)
    # the slot also takes the n+ tap out of the well there, so the tap opens as well
    gds.cut(tech.NWELL, db.DBox(x, outer.top - 2.0, x + 0.005, outer.top + 1.0))
    broken = gds.write(tmp_path / "cut.gds")
    assert_fails(broken, "ring.closed", "n-well ring nwell on vdd is open", f"({um(x)}, ")


def test_ring_without_a_side_fails(pair, tmp_path, sizing):
    path, info = pair
    inner, outer = ring_frame(info, "vss")
    gds = Gds(path)
    assert gds.remove(tech.TAP, db.DBox(inner.right, inner.bottom, outer.right, inner.top)) == 1
    broken = gds.write(tmp_path / "three_sides.gds")
    count = 2 * sizing["pair"]["fingers_per_side"]
    assert_fails(broken, "ring.closed", "p+ ring tap on vss at", f"does not close around {count} input gates")


def test_rings_shorted_together_fail(pair, tmp_path):
    path, info = pair
    substrate, _ = ring_frame(info, "vss")
    well, _ = ring_frame(info, "vdd")
    y = middle(substrate.bottom, substrate.top)
    gds = Gds(path)
    # li1 across the gap between the two rings' li1
    gds.add(tech.LI1, db.DBox(well.left - 0.3, y, substrate.left - 0.3, y + 0.5))
    broken = gds.write(tmp_path / "short.gds")
    assert_fails(broken, "ring.net", "the p+ ring net vss is also vdd", "the n-well ring net vdd is also vss")


def test_unlabelled_ring_fails(pair, tmp_path):
    path, info = pair
    _, outer = ring_frame(info, "vss")
    gds = Gds(path)
    labels = gds.shapes(tech.LABEL[tech.MET1])
    for shape in [shape for shape in labels.each() if shape.is_text() and shape.text_string == "vss"]:
        labels.erase(shape)
    broken = gds.write(tmp_path / "no_vss.gds")
    assert_fails(broken, "ring.net", "no label vss in the top cell preamp_pair",
                 f"the p+ ring tap at {spot(outer)} is not on vss")


def test_ring_joined_at_a_corner_point_fails(pair, tmp_path):
    path, info = pair
    inner, outer = ring_frame(info, "vss")
    x = middle(inner.left, inner.right)
    level = (inner.bottom + outer.bottom) / 2
    gds = Gds(path)
    gds.cut(tech.TAP, db.DBox(x - 0.1, level, x, inner.bottom + 0.1),
            db.DBox(x, outer.bottom - 0.1, x + 0.1, level))
    broken = gds.write(tmp_path / "kiss.gds")
    assert_fails(broken, "ring.closed", "p+ ring tap on vss is open")


def test_ring_with_a_neck_fails(pair, tmp_path):
    path, info = pair
    inner, outer = ring_frame(info, "vss")
    x = middle(inner.left, inner.right)
    gds = Gds(path)
    gds.cut(tech.TAP, db.DBox(x, outer.bottom + 0.005, x + 0.1, inner.bottom + 0.1))
    broken = gds.write(tmp_path / "neck.gds")
    assert_fails(broken, "ring.width", "p+ ring tap on vss is narrower")


# missing rings

def test_substrate_ring_deleted_fails(pair, tmp_path):
    path, info = pair
    _, outer = ring_frame(info, "vss")
    gds = Gds(path)
    assert gds.remove(tech.TAP, outer) == 4
    assert gds.remove(tech.PSDM, outer.enlarged(0.13, 0.13)) == 4
    broken = gds.write(tmp_path / "no_ring.gds")
    assert_fails(broken, "ring.missing", "no p+ ring tap on vss")


def test_well_ring_nwell_deleted_fails(pair, tmp_path):
    path, info = pair
    _, outer = ring_frame(info, "vdd")
    gds = Gds(path)
    assert gds.remove(tech.NWELL, outer.enlarged(0.5, 0.5)) == 4
    broken = gds.write(tmp_path / "no_well.gds")
    assert_fails(broken, "ring.missing", "no n-well ring nwell on vdd")


# contact runs

@pytest.mark.parametrize("net, title", [("vss", "p+ ring tap"), ("vdd", "n-well ring tap")])
def test_ring_without_licons_fails(pair, tmp_path, net, title):
    path, info = pair
    inner, outer = ring_frame(info, net)
    gds = Gds(path)
    assert gds.remove(tech.LICON, outer, clear_of=inner) > 400
    broken = gds.write(tmp_path / "bare.gds")
    assert_fails(broken, "ring.contacts", f"the {title} has no licon")
    assert_fails(broken, "ring.net", f"{title} at")


def test_licon_stretch_past_limit_fails(pair, tmp_path):
    path, info = pair
    broken = licon_stretch(path, ring_frame(info, "vss"), CONTACT_GAP + 0.005, tmp_path / "past.gds")
    assert_fails(broken, "ring.contacts", "p+ ring tap on vss has no licon within 0.5 um")


def test_licon_stretch_at_limit_passes(pair, tmp_path):
    path, info = pair
    edited = licon_stretch(path, ring_frame(info, "vss"), CONTACT_GAP, tmp_path / "at.gds")
    assert_passes(edited, pair=INPUTS)


# the pair's dummies

@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_dummy_fails(pair, tmp_path, end):
    path, _ = pair
    broken = drop_end_finger(path, end, tmp_path / f"no_{end}_dummy.gds")
    code, lines = check(broken, INPUTS)
    assert code == 1, lines
    found = faults(lines, "row.dummy")
    assert len(found) == 1, lines
    assert f"the {end} end of the row" in found[0] and "gated by inp" in found[0]


def test_dummy_strapped_to_an_input_fails(pair, tmp_path):
    path, info = pair
    gates = fingers(path)
    inn = gates[info["rows"][0]["gates"].index("inn")]
    gds = Gds(path)
    dummy_strap = li1_below(gds, gates[0])
    inn_strap = li1_below(gds, inn)
    # li1 from the left dummy's gate strap along the bottom heads to the inn strap
    bottom = max(dummy_strap.bottom, inn_strap.bottom)
    top = min(dummy_strap.top, inn_strap.top)
    assert bottom < top
    gds.add(tech.LI1, db.DBox(dummy_strap.right - 0.1, bottom, inn_strap.left + 0.1, top))
    broken = gds.write(tmp_path / "strapped.gds")
    code, lines = check(broken, INPUTS)
    assert code == 1, lines
    found = faults(lines, "row.dummy")
    assert len(found) == 2 and all("gated by inn" in line for line in found), lines


def test_short_poly_at_the_end_is_no_dummy(pair, tmp_path):
    path, _ = pair
    stub = drop_end_finger(path, "left", tmp_path / "stub.gds")
    island = islands(stub)[0]
    gds = Gds(stub)
    # poly that stops on the diffusion, at the end where the dummy was
    gds.add(tech.POLY, db.DBox(island.left + 0.1, island.bottom - 0.13,
                               island.left + 0.3, island.bottom + island.height() / 4))
    broken = gds.write(tmp_path / "stub_on_edge.gds")
    assert_fails(broken, "row.dummy", "the left end of the row")


def test_floating_dummy_fails(pair, tmp_path):
    path, _ = pair
    gds = Gds(path)
    # cut the left dummy's li1 strap from the p+ ring
    gds.cut(tech.LI1, db.DBox(0.0, -0.7, 0.3, -0.2))
    broken = gds.write(tmp_path / "floating.gds")
    code, lines = check(broken, INPUTS)
    assert code == 1, lines


# rows of the small cases

@pytest.mark.parametrize("gap", [0.27, 1.0])
def test_dummy_islands_within_reach_join_the_row(tmp_path, gap):
    path = small.row_cell(tmp_path, gap=gap)
    assert_passes(path, "6 fingers, dummies left on vss and right on vss", rows=3)


@pytest.mark.parametrize("gap", [1.005, 1.1])
def test_dummy_islands_past_reach_fail(tmp_path, gap):
    path = small.row_cell(tmp_path, gap=gap)
    found = assert_fails(path, "row.dummy", "the left end of the row at (0.000, 0.000)", "gated by a",
                         cell="row", rows=3)
    assert len(found) == 2


def test_rows_along_y_are_judged(tmp_path):
    joined = small.rotated(small.row_cell(tmp_path, gap=1.0), tmp_path / "turned.gds")
    assert_passes(joined, "dummies bottom on vss and top on vss", rows=3)
    apart = small.rotated(small.row_cell(tmp_path, name="apart", gap=1.1), tmp_path / "turned_apart.gds")
    assert_fails(apart, "row.dummy", "the bottom end of the row", "the top end of the row",
                 cell="apart", rows=3)


@pytest.mark.parametrize("end", ["left", "right"])
def test_missing_small_dummy_fails(tmp_path, end):
    path = small.row_cell(tmp_path, left=end != "left", right=end != "right")
    found = assert_fails(path, "row.dummy", f"the {end} end of the row", "gated by a", cell="row", rows=3)
    assert len(found) == 1


@pytest.mark.parametrize("end", ["left", "right"])
def test_floating_small_dummy_fails(tmp_path, end):
    path = small.row_cell(tmp_path, float_gate=end)
    found = assert_fails(path, "row.dummy", f"the {end} end", "has its gate on no labelled net",
                         cell="row", rows=3)
    assert len(found) == 1


@pytest.mark.parametrize("end", ["left", "right"])
def test_dummy_diffusion_off_supply_fails(tmp_path, end):
    path = small.row_cell(tmp_path, diffusion=(end, "tail"))
    found = assert_fails(path, "row.dummy", f"the {end} end", "has its right diffusion on tail",
                         cell="row", rows=3)
    assert len(found) == 1


def test_narrower_dummy_island_is_no_part_of_the_row(tmp_path):
    path = small.row_cell(tmp_path, dummy_width=0.9)
    found = assert_fails(path, "row.dummy", "gated by a", cell="row", rows=3)
    assert len(found) == 2


def test_rows_option_counts_gates(tmp_path):
    path = small.row_cell(tmp_path, left=False)
    assert_fails(path, "row.dummy", "the left end", cell="row", rows=5)
    assert_passes(path, "no row of 6 or more gates", rows=6)


def test_supplies_option_names_the_dummy_nets(tmp_path):
    path = small.row_cell(tmp_path, left=False)
    assert_passes(path, "dummies left on a and right on vss", rows=5, supplies=["vss", "a", "s", "d"])
    assert_fails(path, "row.dummy", "the right end", "is gated by vss", cell="row",
                 rows=5, supplies=["a", "s", "d"])


# wells

def test_chain_well_passes(tmp_path):
    path = small.chain_cell(tmp_path)
    assert_passes(path, "pseudoresistor n-well at", "tied to driven", "2 gates in pseudoresistor wells",
                  pseudo=["driven"], inputs=["input"])


def test_open_well_tie_fails(tmp_path):
    path = small.chain_cell(tmp_path, tie="open")
    assert_fails(path, "well.tie", "is tied to no labelled net", "0 n-wells tied to driven, where --pseudo lists 1",
                 cell="chain", pseudo=["driven"])


def test_well_without_tap_fails(tmp_path):
    path = small.chain_cell(tmp_path, tie=None)
    assert_fails(path, "well.tie", "has no contacted n+ tap", cell="chain", pseudo=["driven"])


def test_well_tap_without_licons_fails(tmp_path):
    path = small.chain_cell(tmp_path)
    gds = Gds(path)
    tap = [shape.dbbox() for shape in gds.shapes(tech.TAP).each()][0]
    assert gds.remove(tech.LICON, tap) > 0
    bare = gds.write(tmp_path / "bare_tap.gds")
    assert_fails(bare, "well.tie", "has no contacted n+ tap", cell="chain", pseudo=["driven"])


def test_well_on_vdd_fails(tmp_path):
    path = small.chain_cell(tmp_path, tie="vdd")
    assert_fails(path, "well.tie", "is tied to vdd, which is neither", "0 n-wells tied to driven",
                 cell="chain", pseudo=["driven"])
    assert_fails(path, "well.tie", "0 n-wells tied to driven", cell="chain", pseudo=["driven"], wells=["vdd"])


def test_well_tied_to_two_labels_fails(tmp_path):
    path = small.chain_cell(tmp_path, extra_tie="vdd")
    assert_fails(path, "well.net", "tied to a net labelled driven and vdd", cell="chain",
                 pseudo=["driven"], wells=["vdd"])


def test_pseudo_gate_on_input_fails(tmp_path):
    path = small.chain_cell(tmp_path, gate_on_input=True)
    found = assert_fails(path, "well.gate", "in the pseudoresistor n-well on driven has its poly on input",
                         cell="chain", pseudo=["driven"], inputs=["input"])
    assert len(found) == 2


BLOCK = [("inn", "out", "driven"), ("inp", "vref", "driven"), ("sink", "vref", "driven")]


def test_wells_counted_per_net_pass(tmp_path):
    path = small.chains_cell(tmp_path, BLOCK)
    lines = assert_passes(path, pseudo=["out", "vref", "vref"])
    assert len([line for line in lines if line.startswith("pseudoresistor n-well")]) == 3


@pytest.mark.parametrize("listed, words", [
    (["out", "vref"], "2 n-wells tied to vref, where --pseudo lists 1"),
    (["out", "out", "vref"], "1 n-wells tied to out, where --pseudo lists 2"),
    (["out", "vref", "vref", "vref"], "2 n-wells tied to vref, where --pseudo lists 3"),
])
def test_wells_counted_per_net_fail(tmp_path, listed, words):
    path = small.chains_cell(tmp_path, BLOCK)
    assert_fails(path, "well.tie", words, cell="chains", pseudo=listed)


def test_swapped_well_ties_fail(tmp_path):
    swapped = [("inn", "out", "vref"), ("inp", "vref", "out"), ("sink", "vref", "driven")]
    path = small.chains_cell(tmp_path, swapped)
    found = assert_fails(path, "well.tie", "is tied to vref, which no diffusion inside it carries",
                         "is tied to out, which no diffusion inside it carries",
                         cell="chains", pseudo=["out", "vref", "vref"])
    assert len(found) == 2


# capacitor arrays

def assert_array_fails(path, *words):
    return assert_fails(path, "array.ring", *words, cell="array", arrays=True)


def unit_box(box):
    return db.DBox(box.x0, box.y0, box.x1, box.y1)


def test_array_with_full_ring_passes(tmp_path):
    path, _ = small.array_cell(tmp_path)
    assert_passes(path, "array of 5 x 5 units of 2.000 x 2.000 um", "16 dummies in the ring, 9 units",
                  arrays=True)


def test_two_arrays_are_judged_apart(tmp_path):
    path, _ = small.array_cell(tmp_path, second_at=24.0)
    lines = assert_passes(path, arrays=True)
    assert len([line for line in lines if line.startswith("array of 5 x 5 units")]) == 2


@pytest.mark.parametrize("step, groups", [(0, 1), (1, 2)])
def test_units_join_an_array_up_to_the_link_limit(step, groups):
    # three units in a row 2000 dbu apart, and a fourth at 1.5 times that or one dbu more
    units = [db.Box(x, 0, x + 1000, 1000) for x in (0, 3000, 6000)]
    x = 7000 + round(2000 * ARRAY_LINK) + step
    found = clusters(units + [db.Box(x, 0, x + 1000, 1000)])
    assert len(found) == groups
    assert len(found[0]) == (4 if groups == 1 else 3)


def test_generator_c1_passes(tmp_path, sizing):
    c1 = sizing["c1"]
    drawing, _ = draw_c1(c1)
    path = tmp_path / "preamp_c1.gds"
    write_gds([drawing], path)
    ring = 2 * (c1["rows"] + c1["cols"]) + 4
    assert_passes(path, f"array of {c1['rows'] + 2} x {c1['cols'] + 2} units",
                  f"{ring} dummies in the ring, {c1['units']} units", arrays=True)


def test_missing_ring_unit_fails(tmp_path):
    path, array = small.array_cell(tmp_path)
    _, _, capm = next(unit for unit in array.dummies if unit[:2] == (0, 1))
    gds = Gds(path)
    assert gds.remove(tech.CAPM, unit_box(capm)) == 1
    broken = gds.write(tmp_path / "gap_in_ring.gds")
    assert_array_fails(broken, "has a hole at row 1, column 2, (4.000, 0.000) to (6.000, 2.000) um")


def test_ring_dummy_with_floating_top_plate_fails(tmp_path):
    path, array = small.array_cell(tmp_path)
    _, _, capm = next(unit for unit in array.dummies if unit[:2] == (2, 0))
    gds = Gds(path)
    # the via3 beside the unit is the only join of its top plate to the frame
    assert gds.remove(tech.VIA3, db.DBox(capm.x0 - 0.7, capm.cy - 0.6, capm.x0, capm.cy + 0.6)) > 0
    broken = gds.write(tmp_path / "floating_top.gds")
    found = assert_array_fails(broken, "the ring unit at row 3, column 1, (0.000, 8.000) to (2.000, 10.000) um",
                               "its top plate is on no labelled net and its bottom plate on vss")
    assert len(found) == 1


def test_hole_inside_the_ring_fails(tmp_path):
    path, array = small.array_cell(tmp_path)
    _, _, capm = next(unit for unit in array.units if unit[:2] == (2, 2))
    gds = Gds(path)
    assert gds.remove(tech.CAPM, unit_box(capm)) == 1
    broken = gds.write(tmp_path / "hole.gds")
    assert_array_fails(broken, "has a hole at row 3, column 3, (8.000, 8.000) to (10.000, 10.000) um")


def test_unit_off_the_grid_fails(tmp_path):
    path, array = small.array_cell(tmp_path)
    _, _, capm = next(unit for unit in array.units if unit[:2] == (2, 2))
    gds = Gds(path)
    assert gds.remove(tech.CAPM, unit_box(capm)) == 1
    gds.add(tech.CAPM, unit_box(capm).moved(0.0, 0.005))
    broken = gds.write(tmp_path / "moved.gds")
    assert_array_fails(broken, "the unit at (8.000, 8.005) to (10.000, 10.005) um is off the grid")


def test_spare_dummy_inside_the_ring_passes(tmp_path):
    path, array = small.array_cell(tmp_path, spares=1)
    assert len(array.spares) == 1
    assert_passes(path, "16 dummies in the ring, 8 units and 1 more dummies inside it", arrays=True)


def test_ring_shorted_to_the_bottom_plate_fails(tmp_path):
    path, array = small.array_cell(tmp_path, spares=1)
    _, _, spare = array.spares[0]
    _, _, neighbour = next(unit for unit in array.units if unit[:2] == (3, 2))
    gds = Gds(path)
    # met3 from the spare's plate, which the ring holds on vss, onto the shared bottom plate
    gds.add(tech.MET3, db.DBox(neighbour.cx, spare.cy - 0.5, spare.cx, spare.cy + 0.5))
    broken = gds.write(tmp_path / "spare_on_bot.gds")
    found = assert_array_fails(broken, "the ring unit at row 5, column 4", "its bottom plate on bot, vss")
    assert len(found) == 16


def test_arrays_without_capm_is_an_error(tmp_path):
    path = small.row_cell(tmp_path)
    code, lines = check(path, arrays=True)
    assert code == 2
    assert lines == ["check-layout ERROR no capm (cap_mim_m3_1) shape in row"]


# inputs that cannot be judged

def test_exception_fails(pair, monkeypatch):
    path, _ = pair

    def broken(layout, top):
        raise ValueError("planted")

    monkeypatch.setattr("rockbed.checks.layout.Traced", broken)
    code, lines = check(path, INPUTS)
    assert code == 2
    assert lines == ["check-layout ERROR ValueError: planted"]


def test_missing_file_fails(tmp_path):
    code, lines = check(tmp_path / "preamp_pair.gds", INPUTS)
    assert code == 2
    assert "no GDS file" in lines[-1]


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "preamp_pair.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    code, lines = check(path, INPUTS)
    assert code == 2
    assert "cannot read" in lines[-1]


def test_truncated_gds_fails(pair, tmp_path):
    path, _ = pair
    data = path.read_bytes()
    cut = tmp_path / "preamp_pair.gds"
    cut.write_bytes(data[: len(data) // 2])
    code, lines = check(cut, INPUTS)
    assert code == 2
    assert "cannot read" in lines[-1]


def test_empty_library_fails(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    code, lines = check(path, INPUTS)
    assert code == 2
    assert "no top cell" in lines[-1]


def test_no_rule_fails(pair):
    path, _ = pair
    code, lines = check(path)
    assert code == 2
    assert lines == ["check-layout ERROR no rule asked for: give --pair, --rows, --wells, --pseudo, --arrays "
                     "or --extension"]


@pytest.mark.parametrize("options, option", [
    ({"pair": ["nope", "inn"]}, "--pair"),
    ({"pair": INPUTS, "supplies": ["vss", "nope"]}, "--supplies"),
    ({"wells": ["nope"]}, "--wells"),
    ({"pseudo": ["vdd", "nope"]}, "--pseudo"),
    ({"pseudo": ["vdd"], "inputs": ["inp", "nope"]}, "--inputs"),
])
def test_unknown_net_fails(pair, options, option):
    path, _ = pair
    code, lines = check(path, **options)
    assert code == 2, lines
    assert lines == [f"check-layout ERROR no label nope in the top cell preamp_pair ({option})"]


def test_inputs_without_pseudo_fails(tmp_path):
    path = small.chain_cell(tmp_path)
    code, lines = check(path, inputs=["input"], wells=["driven"])
    assert code == 2
    assert "--inputs needs --pseudo" in lines[-1]


def test_wells_in_a_cell_without_nwell_fail(tmp_path):
    path = small.row_cell(tmp_path)
    code, lines = check(path, wells=["vss"])
    assert code == 2
    assert lines == ["check-layout ERROR no n-well in row"]


def test_rows_without_transistors_fail(tmp_path):
    path, _ = small.array_cell(tmp_path)
    code, lines = check(path, rows=3)
    assert code == 2
    assert "no transistor gate in array" in lines[-1]


def test_rows_without_supply_labels_fail(tmp_path):
    path = small.chain_cell(tmp_path)
    code, lines = check(path, rows=2)
    assert code == 2
    assert "no supply net (vdd, vss) is labelled in chain" in lines[-1]


def test_input_label_off_metal_fails(pair, tmp_path):
    path, _ = pair
    gds = Gds(path)
    labels = gds.shapes(tech.LABEL[tech.MET2])
    for shape in [shape for shape in labels.each() if shape.is_text() and shape.text_string == "inp"]:
        labels.erase(shape)
    labels.insert(db.DText("inp", -20.0, -20.0))
    moved = gds.write(tmp_path / "stray_label.gds")
    code, lines = check(moved, INPUTS)
    assert code == 2
    assert "label inp in preamp_pair sits on no shape of its metal, at (-20.000, -20.000) um" in lines[-1]


def test_pseudo_label_off_metal_fails(tmp_path):
    path = small.chain_cell(tmp_path)
    gds = Gds(path)
    labels = gds.shapes(tech.LABEL[tech.MET1])
    for shape in [shape for shape in labels.each() if shape.is_text() and shape.text_string == "driven"]:
        labels.erase(shape)
    labels.insert(db.DText("driven", -20.0, -20.0))
    moved = gds.write(tmp_path / "stray_label.gds")
    code, lines = check(moved, pseudo=["driven"])
    assert code == 2
    assert "label driven in chain sits on no shape of its metal" in lines[-1]


def test_input_without_gates_fails(pair):
    path, _ = pair
    code, lines = check(path, ["dp", "inn"])
    assert code == 2
    assert "no transistor gate" in lines[-1]


# diffusion beyond the gates (poly.7)

@pytest.mark.parametrize("turned", [False, True])
def test_step_reaching_poly7_beyond_the_wider_gate_passes(tmp_path, turned):
    path = small.stepped_cell(tmp_path, 0.25)
    if turned:
        path = small.rotated(path, tmp_path / "stepped_turned.gds")
    assert_passes(path, "2 gates: the diffusion reaches at least 0.25 um beyond each (poly.7)", extension=True)


@pytest.mark.parametrize("turned", [False, True])
def test_step_just_short_of_poly7_fails(tmp_path, turned):
    path = small.stepped_cell(tmp_path, 0.245)
    if turned:
        path = small.rotated(path, tmp_path / "stepped_turned.gds")
    found = assert_fails(path, "gate.extension", "reaches 0.245 um beyond the gate", "under poly.7's 0.25 um",
                         cell="stepped", extension=True)
    assert len(found) == 1


def test_step_fault_names_its_place(tmp_path):
    # the step of 0.245 um stands beside the wide gate, whose left edge is at
    # 0.3 + 1.0 + 0.075 + 0.245 = 1.62 um, and covers the wide gate's height above the narrow one
    path = small.stepped_cell(tmp_path, 0.245)
    assert_fails(path, "gate.extension", "at (1.375, 0.420) to (1.620, 1.000) um", cell="stepped", extension=True)


@pytest.mark.parametrize("end, passes", [(0.25, True), (0.245, False)])
def test_end_diffusion_is_held_to_poly7(tmp_path, end, passes):
    path = small.stepped_cell(tmp_path, 0.25, end=end)
    if passes:
        assert_passes(path, extension=True)
    else:
        found = assert_fails(path, "gate.extension", "reaches 0.245 um beyond the gate", cell="stepped",
                             extension=True)
        assert len(found) == 2


@pytest.mark.parametrize("side", ["left", "right"])
def test_diffusion_ending_at_the_gate_fails(tmp_path, side):
    path = small.stepped_cell(tmp_path, 0.25, flush=side)
    found = assert_fails(path, "gate.extension", "ends at the gate's edge", cell="stepped", extension=True)
    assert len(found) == 1


def test_extension_without_gates_fails(tmp_path, sizing):
    drawing, _ = draw_c1(sizing["c1"])
    path = tmp_path / "preamp_c1.gds"
    write_gds([drawing], path)
    code, lines = check(path, extension=True)
    assert code == 2
    assert lines == ["check-layout ERROR no transistor gate in preamp_c1"]


def test_extension_on_the_command_line(tmp_path):
    command = [sys.executable, "-m", "rockbed.checks.layout", "--extension"]
    passed = subprocess.run(command + [str(small.stepped_cell(tmp_path, 0.25, name="near"))],
                            cwd=ROOT, capture_output=True, text=True)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines()[-1] == "check-layout PASS near"
    failed = subprocess.run(command + [str(small.stepped_cell(tmp_path, 0.245, name="short"))],
                            cwd=ROOT, capture_output=True, text=True)
    assert failed.returncode == 1
    assert failed.stdout.splitlines()[-1] == "check-layout FAIL short, 1 fault"
