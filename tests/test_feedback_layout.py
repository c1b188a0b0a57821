"""Tests of the pseudoresistor chains' and reset cell's generators, read back from their GDS."""

import json
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from rockbed.checks.layout import Traced, check, interior, read_gds
from rockbed.layout import tech
from rockbed.layout.draw import Drawing, write_gds
from rockbed.layout.feedback_cells import (RESET_PORTS, PSEUDO_PORTS, REFERENCE_PORTS, draw_pseudo,
                                           draw_pseudo_ref, draw_reset, free_x)
from rockbed.layout.narrow import Gate, column, contact_spot, series_row, tap_strip
from rockbed.layout.plan import CONTACTED_END, CONTACTED_NODE, INNER_NODE, POLY_DIFF_SPACE, replica_well
from rockbed.netlist import render_pseudo, render_pseudo_ref, render_reset

ROOT = Path(__file__).resolve().parents[1]
NWELL_SPACE = 1.27  # nwell.2a

# least width and spacing in um, as the kit's rules give them, of the layers that the generators draw
WIDTH_SPACE = {
    "diff and tap": ((tech.DIFF, tech.TAP), 0.15, 0.27),
    "poly": ((tech.POLY,), 0.15, 0.21),
    "li1": ((tech.LI1,), 0.17, 0.17),
    "met1": ((tech.MET1,), 0.14, 0.14),
    "met2": ((tech.MET2,), 0.14, 0.14),
    "npc": ((tech.NPC,), 0.27, 0.27),
    "nwell": ((tech.NWELL,), 0.84, NWELL_SPACE),
    "lvtn": ((tech.LVTN,), 0.38, 0.38),
    "nsdm": ((tech.NSDM,), 0.38, 0.38),
    "psdm": ((tech.PSDM,), 0.38, 0.38),
}
METAL_LABELS = {tech.LABEL[tech.MET1]: tech.MET1, tech.LABEL[tech.MET2]: tech.MET2}

CELLS = {
    "preamp_pseudo": (draw_pseudo, render_pseudo, PSEUDO_PORTS),
    "preamp_pseudo_ref": (draw_pseudo_ref, render_pseudo_ref, REFERENCE_PORTS),
    "preamp_reset": (draw_reset, render_reset, RESET_PORTS),
}

def write(tmp_path, name, sizing):
    draw = CELLS[name][0]
    drawing, info = draw(sizing)
    path = tmp_path / f"{name}.gds"
    write_gds([drawing], path)
    return path, info


class Readback:
    """The flattened top cell of a written GDS, layer by layer."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        tops = list(self.layout.top_cells())
        assert len(tops) == 1
        self.top = tops[0]
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def um(self, value):
        return round(value * self.dbu, 3)

    def transistors(self):
        """(polarity, W, L, lvt) of every gate, W across the row and L along it."""
        poly, diff = self.region(tech.POLY), self.region(tech.DIFF)
        nwell, lvtn = self.region(tech.NWELL), self.region(tech.LVTN)
        found = []
        for gate in (poly & diff).merged().each():
            assert gate.is_box()
            box = gate.bbox()
            piece = db.Region(gate)
            polarity = "pfet" if not piece.inside(nwell).is_empty() else "nfet"
            lvt = not piece.inside(lvtn).is_empty()
            found.append((polarity, self.um(box.height()), self.um(box.width()), lvt))
        return Counter(found)


def schematic_devices(text):
    found = Counter()
    for line in text.splitlines():
        match = re.match(r"^X\S+ .* sky130_fd_pr__(\w)fet_01v8_lvt W=(\S+) L=(\S+)", line)
        if match:
            found[(match.group(1) + "fet", float(match.group(2)), float(match.group(3)), True)] += 1
    return found


def schematic_terminals(text, ports):
    """(polarity, gate, diffusions, body) of every device, nets that are no port as None, and
    the number of nets that the devices touch."""
    found, nets = Counter(), set()
    for line in text.splitlines():
        match = re.match(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w)fet_01v8_lvt ", line)
        if not match:
            continue
        drain, gate, source, body, polarity = match.groups()
        nets |= {drain, gate, source} | ({body} if polarity == "p" else set())
        body = port(body, ports) if polarity == "p" else "substrate"
        ends = tuple(sorted((port(drain, ports), port(source, ports)), key=str))
        found[(polarity + "fet", port(gate, ports), ends, body)] += 1
    return found, len(nets)


def port(net, ports):
    return net if net in ports else None


def drawn_terminals(path, ports):
    """The same, traced from the GDS by KLayout's extractor from the labels of the top cell."""
    layout, top = read_gds(path)
    cell = Traced(layout, top)
    nwell = cell.flat["nwell"].merged()
    found, nets = Counter(), set()

    def name(net):
        labels = sorted(cell.names.get(net, ()))
        assert len(labels) <= 1, labels
        return labels[0] if labels else None

    for gate in cell.gates.each():
        box = gate.bbox()
        gate_net = cell.net_at("poly", interior(gate))
        sides = [cell.net_at("sd", db.Point(x, box.center().y)) for x in (box.left - 1, box.right + 1)]
        assert None not in sides and gate_net is not None
        nets |= {gate_net, *sides}
        polarity, body = "nfet", "substrate"
        wells = [well for well in nwell.each() if not db.Region(well).interacting(db.Region(gate)).is_empty()]
        if wells:
            polarity = "pfet"
            taps = cell.flat["ntap"] & db.Region(wells[0]) & cell.flat["licon"]
            well_net = cell.net_at("ntap", interior(next(taps.each())))
            nets.add(well_net)
            body = name(well_net)
        found[(polarity, name(gate_net), tuple(sorted((name(n) for n in sides), key=str)), body)] += 1
    return found, len(nets)


def distance(a, b):
    dx = max(b.left - a.right, a.left - b.right, 0)
    dy = max(b.bottom - a.top, a.bottom - b.top, 0)
    return (dx * dx + dy * dy) ** 0.5


# devices

@pytest.mark.parametrize("name", sorted(CELLS))
def test_gates_match_the_schematic(tmp_path, sizing, name):
    path, _ = write(tmp_path, name, sizing)
    drawn = Readback(path).transistors()
    wanted = schematic_devices(CELLS[name][1](sizing))
    assert sum(wanted.values()) == {"preamp_pseudo": 2, "preamp_pseudo_ref": 3, "preamp_reset": 21}[name]
    assert drawn == wanted


@pytest.mark.parametrize("name", sorted(CELLS))
def test_terminals_match_the_schematic(tmp_path, sizing, name):
    path, _ = write(tmp_path, name, sizing)
    ports = CELLS[name][2]
    assert drawn_terminals(path, ports) == schematic_terminals(CELLS[name][1](sizing), ports)


@pytest.mark.parametrize("copies", [10, 7, 1])
def test_every_replica_copy_joins_one_gate_net(tmp_path, sizing, copies):
    sizing["reset"]["groups"]["replica"]["fingers"] = copies
    path, _ = write(tmp_path, "preamp_reset", sizing)
    wanted = schematic_terminals(render_reset(sizing), RESET_PORTS)
    assert drawn_terminals(path, RESET_PORTS) == wanted


@pytest.mark.parametrize("name", sorted(CELLS))
def test_sizing_output_draws_the_committed_schematic(tmp_path, name):
    sizing = json.loads((ROOT / "build" / "preamp" / "sizing.json").read_text())
    path, _ = write(tmp_path, name, sizing)
    committed = (ROOT / "cells" / f"{name}.spice").read_text()
    assert Readback(path).transistors() == schematic_devices(committed)
    assert drawn_terminals(path, CELLS[name][2]) == schematic_terminals(committed, CELLS[name][2])


def test_chain_input_diffusion_is_the_least_a_contact_allows(tmp_path, sizing):
    path, _ = write(tmp_path, "preamp_pseudo", sizing)
    cell = Readback(path)
    sd = cell.region(tech.DIFF) - cell.region(tech.POLY)
    pieces = sorted(sd.each(), key=lambda piece: piece.bbox().left)
    assert len(pieces) == 3
    input_end, inner, driven_end = (piece.bbox() for piece in pieces)
    assert cell.um(input_end.width()) == pytest.approx(CONTACTED_END) == pytest.approx(0.265)
    assert cell.um(input_end.height()) == pytest.approx(0.42)

    # the inner node is the poly spacing long and carries no licon
    assert cell.um(inner.width()) == pytest.approx(INNER_NODE)
    assert (cell.region(tech.LICON) & db.Region(inner)).is_empty()
    assert not (cell.region(tech.LICON) & db.Region(driven_end)).is_empty()


def test_chain_has_no_substrate_tap(tmp_path, sizing):
    for name in ("preamp_pseudo", "preamp_pseudo_ref"):
        path, _ = write(tmp_path, name, sizing)
        cell = Readback(path)
        assert (cell.region(tech.TAP) & cell.region(tech.PSDM)).is_empty()
        assert (cell.region(tech.TAP) - cell.region(tech.NWELL)).is_empty()


def test_switch_shares_the_input_diffusion(tmp_path, sizing):
    path, _ = write(tmp_path, "preamp_pseudo_ref", sizing)
    cell = Readback(path)
    islands = list(cell.region(tech.DIFF).each())
    assert len(islands) == 1
    gates = sorted((cell.region(tech.POLY) & cell.region(tech.DIFF)).merged().each(),
                   key=lambda gate: gate.bbox().left)
    element, switch = gates[-2].bbox(), gates[-1].bbox()
    assert cell.um(switch.height()) == 1.0 and cell.um(element.height()) == 0.42
    between = db.Region(db.Box(element.right, 0, switch.left, switch.top))
    assert not (cell.region(tech.LICON) & between).is_empty()


def test_switch_step_reaches_poly7_beyond_the_switch(tmp_path, sizing):
    path, _ = write(tmp_path, "preamp_pseudo_ref", sizing)
    cell = Readback(path)
    gates = sorted((cell.region(tech.POLY) & cell.region(tech.DIFF)).merged().each(),
                   key=lambda gate: gate.bbox().left)
    switch = gates[-1].bbox()
    step = cell.region(tech.DIFF) & db.Region(db.Box(0, gates[-2].bbox().top, switch.left, switch.top))
    assert cell.um(switch.left - step.bbox().left) == pytest.approx(tech.DIFF_EXTENSION)
    code, lines = check(path, extension=True)
    assert code == 0, lines


@pytest.mark.parametrize("length", [20.0, 20.005, 20.045, 7.385])
def test_tap_strip_licons_keep_size_and_spacing_off_a_grid_centre(length):
    # a strip an odd count of grid steps long has its centre between two grid points
    drawing = Drawing("strip")
    tap_strip(drawing, 0.0, length, 0.0, tech.NSDM)
    licons = sorted((polygon.bounding_box() for polygon in drawing.cell.polygons
                     if (polygon.layer, polygon.datatype) == tech.LICON), key=lambda box: box[0][0])
    assert len(licons) > 10
    assert {round(box[1][0] - box[0][0], 3) for box in licons} == {tech.LICON_SIZE}
    assert {round(b[0][0] - a[1][0], 3) for a, b in zip(licons, licons[1:])} == {tech.LICON_SPACE}


@pytest.mark.parametrize("height", [1.0, 1.005, 2.545])
def test_node_licons_keep_size_and_spacing_off_a_grid_centre(height):
    cuts = column(0.0, 0.0, height)
    assert len(cuts) > 1
    assert {cut.height for cut in cuts} == {tech.LICON_SIZE}
    assert {round(b.y0 - a.y1, 3) for a, b in zip(cuts, cuts[1:])} == {tech.LICON_SPACE}


def test_short_step_fault_is_caught(tmp_path, sizing):
    # the planted plan draws the contacted node at its plain length, so the step reaches
    # 0.28 - 0.075 = 0.205 um beyond the switch
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rockbed", copy / "rockbed", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / "stepped_node_short.patch"
    run = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    (tmp_path / "sizing.json").write_text(json.dumps(sizing))
    script = ("import json, sys; from rockbed.layout.draw import write_gds; "
              "from rockbed.layout.feedback_cells import draw_pseudo_ref; "
              "write_gds([draw_pseudo_ref(json.load(open(sys.argv[1])))[0]], sys.argv[2])")
    path = tmp_path / "preamp_pseudo_ref.gds"
    drawn = subprocess.run([sys.executable, "-c", script, str(tmp_path / "sizing.json"), str(path)],
                           cwd=copy, capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    code, lines = check(path, extension=True)
    assert code == 1, lines
    assert CONTACTED_NODE - POLY_DIFF_SPACE == pytest.approx(0.205)
    assert [line for line in lines if line.startswith("FAIL")] == [
        line for line in lines if line.startswith("FAIL gate.extension: the diffusion reaches 0.205 um")]
    assert lines[-1] == "check-layout FAIL preamp_pseudo_ref, 1 fault"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_metal3_and_metal4_stay_free(tmp_path, sizing, name):
    path, _ = write(tmp_path, name, sizing)
    cell = Readback(path)
    for layer in (tech.VIA2, tech.MET3, tech.VIA3, tech.MET4, tech.CAPM):
        assert cell.region(layer).is_empty()


SIZINGS = {
    "current": [],
    "longer chain": [(("pseudoresistor",), "elements", 3), (("pseudoresistor",), "length", 12.0)],
    "wide parts": [(("pseudoresistor",), "width", 0.6), (("groups", "switch"), "width", 2.0),
                   (("reset", "groups", "tie"), "width", 0.84)],
    "short switches": [(("reset", "groups", "sink_switch"), "length", 0.35),
                       (("reset", "groups", "tie"), "length", 0.65),
                       (("reset", "groups", "sink"), "fingers", 2), (("reset", "groups", "replica"), "fingers", 7)],
}


def changed(sizing, changes):
    for path, key, value in changes:
        section = sizing
        for part in path:
            section = section[part]
        section[key] = value
    return sizing


@pytest.mark.parametrize("variant", sorted(SIZINGS))
@pytest.mark.parametrize("name", sorted(CELLS))
def test_routing_layers_keep_their_spacing(tmp_path, sizing, name, variant):
    path, _ = write(tmp_path, name, changed(sizing, SIZINGS[variant]))
    cell = Readback(path)
    for title, (layers, width, space) in WIDTH_SPACE.items():
        region = db.Region()
        for layer in layers:
            region += cell.region(layer)
        region.merge()
        assert region.width_check(round(width / cell.dbu)).is_empty(), f"{title} width"
        assert region.space_check(round(space / cell.dbu)).is_empty(), f"{title} spacing"


# ports

@pytest.mark.parametrize("name", sorted(CELLS))
def test_each_port_has_one_label_on_its_metal(tmp_path, sizing, name):
    path, info = write(tmp_path, name, sizing)
    library = gdstk.read_gds(str(path))
    top = library.top_level()
    assert len(top) == 1
    labels = Counter(label.text for label in top[0].labels)
    assert labels == Counter(CELLS[name][2])
    assert set(info["ports"]) == set(CELLS[name][2])

    shapes = {}
    for polygon in top[0].polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    for label in top[0].labels:
        layer = METAL_LABELS.get((label.layer, label.texttype))
        assert layer is not None, f"{label.text} is not on met1 or met2"
        assert any(polygon.contain(label.origin) for polygon in shapes.get(layer, [])), label.text
        assert info["ports"][label.text] == pytest.approx(list(label.origin))


# wells

WELL_CHECKS = {
    "preamp_pseudo": {"pseudo": ["driven"], "inputs": ["input"]},
    "preamp_pseudo_ref": {"pseudo": ["driven"], "inputs": ["input"]},
    "preamp_reset": {"pseudo": ["vref"], "wells": ["vdd"]},
}


@pytest.mark.parametrize("name", sorted(CELLS))
def test_each_well_is_tied_to_its_own_net(tmp_path, sizing, name):
    path, info = write(tmp_path, name, sizing)
    code, lines = check(path, **WELL_CHECKS[name])
    assert code == 0, lines
    tied = sorted(line.split("tied to ")[1] for line in lines if "tied to" in line)
    assert tied == sorted(well["net"] for well in info["wells"])


@pytest.mark.parametrize("name", sorted(CELLS))
def test_well_figures_are_the_drawn_wells(tmp_path, sizing, name):
    path, info = write(tmp_path, name, sizing)
    cell = Readback(path)
    wells = list(cell.region(tech.NWELL).each())
    assert len(wells) == len(info["wells"])
    drawn = sorted((round(well.area() * cell.dbu ** 2, 3), round(well.perimeter() * cell.dbu, 3)) for well in wells)
    told = sorted((round(well["area_um2"], 3), round(well["perimeter_um"], 3)) for well in info["wells"])
    assert drawn == told


def test_well_nodes_come_from_the_sizing(sizing):
    assert [well["node"] for well in draw_pseudo(sizing)[1]["wells"]] == ["out"]
    assert [well["node"] for well in draw_pseudo_ref(sizing)[1]["wells"]] == ["vref"]
    wells = draw_reset(sizing)[1]["wells"]
    assert [(well["net"], well["node"]) for well in wells] == [("vref", "vref"), ("vdd", "vdd")]
    assert wells[0]["planned"]["area_um2"] == sizing["wells"][2]["area_um2"]
    assert wells[1]["planned"] is None


@pytest.mark.parametrize("copies", [10, 7, 1])
def test_replica_well_is_its_planned_well(sizing, copies):
    groups = sizing["reset"]["groups"]
    groups["replica"]["fingers"] = copies
    drawn = draw_reset(sizing)[1]["wells"][0]
    assert drawn["net"] == "vref"
    assert (drawn["area_um2"], drawn["perimeter_um"]) == pytest.approx(replica_well(groups), abs=1e-3)


def test_reset_wells_are_spaced_by_nwell_rule(tmp_path, sizing):
    path, _ = write(tmp_path, "preamp_reset", sizing)
    cell = Readback(path)
    wells = [well.bbox() for well in cell.region(tech.NWELL).each()]
    assert len(wells) == 2
    assert cell.um(distance(*wells)) >= NWELL_SPACE


def test_reset_internal_nets_carry_no_label(sizing):
    drawing, _ = draw_reset(sizing)
    texts = {label.text for label in drawing.cell.labels}
    assert not texts & {"g", "sk", "s1", "s2"}


# row dummies

RESET_ROWS = {"rows": 3, "supplies": ["vdd", "vss", "vref"], "pseudo": ["vref"], "wells": ["vdd"]}
HELD = re.compile(r"^row at \(\S+, (\S+)\) to .*: (\d+) fingers, dummies left on (\w+) and right on (\w+)$")


@pytest.mark.parametrize("copies", [10, 7, 1])
def test_reset_rows_end_in_dummies_on_their_supplies(tmp_path, sizing, copies):
    sizing["reset"]["groups"]["replica"]["fingers"] = copies
    stack = sizing["reset"]["groups"]["sink"]["fingers"]
    path, _ = write(tmp_path, "preamp_reset", sizing)
    code, lines = check(path, **RESET_ROWS)
    assert code == 0, lines

    # the substrate row holds the stack, both switches and the tie, the replica row its copies
    held = sorted((float(match[1]), int(match[2]), match[3], match[4])
                  for match in map(HELD.match, lines) if match)
    assert [row[1:] for row in held] == [(stack + 5, "vss", "vss"), (copies + 2, "vref", "vref")]


def test_reset_dummies_are_the_outermost_gates(sizing):
    rows = draw_reset(sizing)[1]["rows"]
    gates = [row["gates"] for row in rows]
    replica, substrate = gates[0], gates[1] + gates[2] + gates[3]
    assert replica[0] == replica[-1] == "vref" and "vref" not in replica[1:-1]
    assert substrate[0] == substrate[-1] == "vss" and "vss" not in substrate[1:-1]
    assert rows[0]["nets"][:2] == rows[0]["nets"][-2:] == ["vref", "vref"]
    assert rows[1]["nets"][:2] == rows[3]["nets"] == ["vss", "vss"]


# a new sizing redraws

@pytest.mark.parametrize("change", [
    ("pseudoresistor", "elements", 3),
    ("pseudoresistor", "length", 12.0),
    ("pseudoresistor", "width", 0.6),
])
def test_chains_follow_the_sizing(tmp_path, sizing, change):
    section, key, value = change
    sizing[section][key] = value
    for name in ("preamp_pseudo", "preamp_pseudo_ref"):
        path, _ = write(tmp_path, name, sizing)
        assert Readback(path).transistors() == schematic_devices(CELLS[name][1](sizing))


@pytest.mark.parametrize("change", [
    ("replica", "fingers", 7),
    ("sink", "fingers", 2),
    ("hold", "length", 8.0),
    ("tie", "width", 0.84),
])
def test_reset_follows_the_sizing(tmp_path, sizing, change):
    role, key, value = change
    sizing["reset"]["groups"][role][key] = value
    path, _ = write(tmp_path, "preamp_reset", sizing)
    assert Readback(path).transistors() == schematic_devices(render_reset(sizing))


def test_switch_as_wide_as_the_elements_is_drawn(tmp_path, sizing):
    sizing["groups"]["switch"]["width"] = sizing["pseudoresistor"]["width"]
    path, _ = write(tmp_path, "preamp_pseudo_ref", sizing)
    assert Readback(path).transistors() == schematic_devices(render_pseudo_ref(sizing))


# where a bar's poly licon goes

def one_gate_row(length):
    drawing = Drawing("spot")
    return series_row(drawing, 0.0, 0.0, ["a", "b"], [Gate("c", 0.42, length)], [True, True])


@pytest.mark.parametrize("side", ["left", "right"])
def test_bar_contact_moves_away_from_a_rise(side):
    row = one_gate_row(2.0)
    channel = row.channels[0]
    rise = channel.x0 - 0.14 if side == "left" else channel.x1 + 0.14
    x = contact_spot(row, 0, 0, [(rise, 1.2)], preferred=0)
    assert abs(x - rise) >= 1.2
    assert (x > channel.cx) == (side == "left")


def test_bar_contact_takes_the_centre_where_it_is_clear():
    row = one_gate_row(2.0)
    assert contact_spot(row, 0, 0, [(row.channels[0].x0 - 0.14, 1.14)], preferred=0) == row.channels[0].cx


def test_bar_contact_refused_just_past_its_room():
    row = one_gate_row(1.0)
    channel = row.channels[0]
    rise = channel.x0 - 0.14
    far = channel.x1 - 0.135
    assert contact_spot(row, 0, 0, [(rise, far - rise)], preferred=0) == pytest.approx(far)
    with pytest.raises(ValueError, match="poly licon"):
        contact_spot(row, 0, 0, [(rise, far - rise + 0.005)], preferred=0)


def test_replica_drop_takes_the_first_clear_place():
    assert free_x(0.0, 10.0, [0.4, 2.0], 1.0) == 3.0
    assert free_x(0.0, 10.0, [2.0, 0.4], 1.0) == 3.0
    assert free_x(0.0, 10.0, [0.5], 1.0) == 1.5
    with pytest.raises(ValueError, match="no place"):
        free_x(0.0, 1.0, [0.5], 1.0)


def test_refuses_a_tie_too_short_for_its_contact(sizing):
    sizing["reset"]["groups"]["tie"]["length"] = 0.6
    with pytest.raises(ValueError, match="poly licon"):
        draw_reset(sizing)


def test_refuses_reset_switches_too_short_for_their_contact(sizing):
    groups = sizing["reset"]["groups"]
    groups["sink_switch"]["length"] = groups["pass_device"]["length"] = 0.35
    with pytest.raises(ValueError, match="poly licon"):
        draw_reset(sizing)


# refusals

def test_refuses_an_element_under_the_narrowest_width(sizing):
    sizing["pseudoresistor"]["width"] = 0.41
    with pytest.raises(ValueError, match="0.41"):
        draw_pseudo(sizing)


def test_refuses_an_element_past_the_longest_length(sizing):
    sizing["pseudoresistor"]["length"] = 20.5
    with pytest.raises(ValueError, match="longest"):
        draw_pseudo(sizing)


def test_refuses_a_chain_of_no_element(sizing):
    sizing["pseudoresistor"]["elements"] = 0
    with pytest.raises(ValueError, match="elements"):
        draw_pseudo(sizing)


def test_refuses_a_garbled_width(sizing):
    sizing["pseudoresistor"]["width"] = "wide"
    with pytest.raises(ValueError):
        draw_pseudo(sizing)


def test_refuses_the_wrong_device(sizing):
    sizing["pseudoresistor"]["device"] = "pfet_01v8"
    with pytest.raises(ValueError, match="pfet_01v8_lvt"):
        draw_pseudo(sizing)


def test_refuses_a_switch_narrower_than_the_elements(sizing):
    sizing["pseudoresistor"]["width"] = 0.6
    sizing["groups"]["switch"]["width"] = 0.595
    with pytest.raises(ValueError, match="narrower"):
        draw_pseudo_ref(sizing)


def test_refuses_missing_wells(sizing):
    del sizing["wells"]
    with pytest.raises(ValueError, match="wells"):
        draw_pseudo(sizing)


def test_refuses_wells_in_the_wrong_order(sizing):
    sizing["wells"][0], sizing["wells"][1] = sizing["wells"][1], sizing["wells"][0]
    with pytest.raises(ValueError, match="wells"):
        draw_pseudo(sizing)
    with pytest.raises(ValueError, match="wells"):
        draw_pseudo_ref(sizing)


def test_refuses_a_reset_switch_of_two_fingers(sizing):
    sizing["reset"]["groups"]["pass_device"]["fingers"] = 2
    with pytest.raises(ValueError, match="pass_device"):
        draw_reset(sizing)


def test_refuses_a_reset_without_its_tie(sizing):
    del sizing["reset"]["groups"]["tie"]
    with pytest.raises(ValueError, match="tie"):
        draw_reset(sizing)


def test_refuses_an_empty_replica(sizing):
    sizing["reset"]["groups"]["replica"]["fingers"] = 0
    with pytest.raises(ValueError, match="replica"):
        draw_reset(sizing)
