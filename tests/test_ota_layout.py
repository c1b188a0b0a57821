"""The OTA, pair and capacitor generators, checked on their GDS as KLayout reads it back."""

import copy
import json
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

from rockbed.layout import tech
from rockbed.layout.cells import (LINE_CLEARANCE, OTA_PORTS, TAP_FREE_WIDTH, Lines, cc_exits, draw_c1, draw_c2,
                                  draw_ota, draw_pair, draw_pfet_block)
from rockbed.layout.draw import Box, Drawing, write_gds
from rockbed.layout.plan import c1_dummy_count, cc_dummy_count, cc_grid, ota_rows, pair_fingers

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "preamp" / "sizing.json"
LATCHUP_REACH = 15.0


@pytest.fixture(scope="module")
def base_sizing():
    if not SIZING.is_file():
        pytest.fail(f"no sizing output at {SIZING}; run make tables size first")
    return json.loads(SIZING.read_text())


@pytest.fixture(scope="module")
def drawn(base_sizing, tmp_path_factory):
    """Each cell's GDS path and record, drawn once for the module."""
    folder = tmp_path_factory.mktemp("gds")
    cells = {}
    for drawing, info in (draw_ota(base_sizing), draw_pair(base_sizing["pair"]), draw_c1(base_sizing["c1"]),
                          draw_c2(base_sizing["c2"])):
        path = folder / f"{info['cell']}.gds"
        write_gds([drawing], path)
        cells[info["cell"]] = (path, info)
    return cells


# extraction

def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def extract(layout):
    """Devices of the top cell with the nets of their terminals, labelled nets by name."""
    top = layout.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1

    def make(spec):
        return l2n.make_layer(layout.layer(*spec), f"l{spec[0]}_{spec[1]}")

    diff, tap, poly, licon = make(tech.DIFF), make(tech.TAP), make(tech.POLY), make(tech.LICON)
    li1, mcon, met1, via1 = make(tech.LI1), make(tech.MCON), make(tech.MET1), make(tech.VIA1)
    met2, via2, met3, via3 = make(tech.MET2), make(tech.VIA2), make(tech.MET3), make(tech.VIA3)
    capm, met4, nsdm, psdm = make(tech.CAPM), make(tech.MET4), make(tech.NSDM), make(tech.PSDM)

    # derived layers; a via3 on capm lands on the top plate, never on met3
    pdiff, ndiff = diff & psdm, diff & nsdm
    derived = {"pgate": pdiff & poly, "ngate": ndiff & poly, "psd": pdiff - poly, "nsd": ndiff - poly,
               "via3_top": via3 & capm, "via3_plain": via3 - capm}
    for name, region in derived.items():
        l2n.register(region, name)
    pgate, ngate, psd, nsd = derived["pgate"], derived["ngate"], derived["psd"], derived["nsd"]
    via3_top, via3_plain = derived["via3_top"], derived["via3_plain"]

    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("PMOS"), {"SD": psd, "G": pgate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorMOS3Transistor("NMOS"), {"SD": nsd, "G": ngate, "P": poly})
    l2n.extract_devices(db.DeviceExtractorCapacitor("MIM", 2e-3), {"P1": capm, "P2": met3})

    # connectivity
    conductors = (psd, nsd, poly, tap, licon, li1, mcon, met1, via1, met2, via2, met3, via3_plain, via3_top,
                  capm, met4)
    for region in conductors:
        l2n.connect(region)
    for lower, upper in ((psd, licon), (nsd, licon), (poly, licon), (tap, licon), (licon, li1), (li1, mcon),
                         (mcon, met1), (met1, via1), (via1, met2), (met2, via2), (via2, met3),
                         (met3, via3_plain), (via3_plain, met4), (capm, via3_top), (via3_top, met4)):
        l2n.connect(lower, upper)
    for metal, spec in ((li1, tech.LI1), (met1, tech.MET1), (met2, tech.MET2), (met3, tech.MET3),
                        (met4, tech.MET4)):
        l2n.connect(metal, l2n.make_text_layer(layout.layer(*tech.LABEL[spec]), f"text{spec[0]}"))
    l2n.extract_netlist()

    devices = []
    for device in l2n.netlist().circuit_by_name(top.name).each_device():
        kind = device.device_class()
        nets = {}
        for terminal in kind.terminal_definitions():
            net = device.net_for_terminal(terminal.id())
            nets[terminal.name] = net.expanded_name() if net else None
        parameters = {p.name: device.parameter(p.id()) for p in kind.parameter_definitions()}
        devices.append({"kind": kind.name, "nets": nets, "x": device.trans.disp.x, "y": device.trans.disp.y,
                        **parameters})
    return devices


def inside(devices, box):
    x0, y0, x1, y1 = box
    return sorted((d for d in devices if x0 < d["x"] < x1 and y0 < d["y"] < y1), key=lambda d: d["x"])


class NetMap:
    """Plan nets against extracted nets: one to one, and a labelled net only onto itself."""

    def __init__(self, labelled):
        self.labelled = set(labelled)
        self.forward, self.backward = {}, {}

    def bind(self, plan, found):
        if plan in self.labelled or found in self.labelled:
            assert found == plan, (plan, found)
        assert self.forward.setdefault(plan, found) == found, (plan, found, self.forward[plan])
        assert self.backward.setdefault(found, plan) == plan, (plan, found, self.backward[found])


def match_rows(rows, labelled):
    """Match each row's devices, left to right, to its plan fingers; returns the net map.

    rows holds (devices, fingers, kind, rename) for each row. Gates bind first; a diffusion net
    binds once the other side of its finger is known.
    """
    nets = NetMap(labelled)
    sides = []
    for devices, fingers, kind, rename in rows:
        assert len(devices) == len(fingers)
        for device, finger in zip(devices, fingers):
            assert device["kind"] == kind
            assert device["W"] == pytest.approx(finger["width"], abs=1e-3)
            assert device["L"] == pytest.approx(finger["length"], abs=1e-3)
            plan = [rename.get(finger[name], finger[name]) for name in ("gate", "left", "right")]
            nets.bind(plan[0], device["nets"]["G"])
            sides.append((finger["name"], plan[1:], [device["nets"]["S"], device["nets"]["D"]]))

    def known(net):
        return net if net in nets.labelled else nets.forward.get(net)

    while sides:
        waiting = []
        for name, plan, found in sides:
            mapped = [known(net) for net in plan]
            if None not in mapped:
                assert sorted(mapped) == sorted(found), (name, plan, found)
            elif plan[0] == plan[1]:
                assert found[0] == found[1], (name, found)
                nets.bind(plan[0], found[0])
            elif mapped == [None, None]:
                waiting.append((name, plan, found))
            else:
                place = mapped.index(None)
                rest = list(found)
                assert mapped[1 - place] in rest, (name, plan, found)
                rest.remove(mapped[1 - place])
                nets.bind(plan[place], rest[0])
        if len(waiting) == len(sides):
            pytest.fail(f"no net of either side is known for {[name for name, _, _ in waiting]}")
        sides = waiting
    return nets


# the OTA

def test_ota_rows_match_the_plan(drawn, base_sizing):
    path, info = drawn["preamp_ota"]
    devices = extract(read(path))
    rows = ota_rows(base_sizing)
    pair, _ = pair_fingers(base_sizing["pair"])
    nets = match_rows([
        (inside(devices, info["rings"]["nfet_vss"]), rows["nfet"], "NMOS", {}),
        (inside(devices, info["rings"]["pair_vss"]), pair, "NMOS", {"dp": "first_out", "dn": "first_in"}),
        (inside(devices, info["rings"]["pfet_vdd"]), rows["pfet"], "PMOS", {}),
    ], OTA_PORTS)
    assert {"first_in", "first_out", "tail"} <= set(nets.forward)
    mos = [d for d in devices if d["kind"] != "MIM"]
    assert len(mos) == len(rows["nfet"]) + len(pair) + len(rows["pfet"])

    # the second stage's gate is the pair's output, and Cc sits between it and out
    caps = [d for d in devices if d["kind"] == "MIM" and set(d["nets"].values()) != {"vss"}]
    assert len(caps) == base_sizing["capacitors"]["cc_units"]
    for cap in caps:
        assert (cap["nets"]["A"], cap["nets"]["B"]) == (nets.forward["first_out"], "out")


@pytest.mark.parametrize("row, ring, supply", [("pfet", "pfet_vdd", "vdd"), ("nfet", "nfet_vss", "vss"),
                                               ("pair", "pair_vss", "vss")])
def test_dummies_at_both_ends_on_the_supply(drawn, row, ring, supply):
    path, info = drawn["preamp_ota"]
    found = inside(extract(read(path)), info["rings"][ring])
    tied = [i for i, d in enumerate(found) if set(d["nets"].values()) == {supply}]
    assert tied == [0, len(found) - 1]
    assert [role == "dummy" for role in info["rows"][row]["fingers"]] == [i in tied for i in range(len(found))]


def latchup_misses(layout):
    """p+ source and drain farther than LATCHUP_REACH from every contacted n-tap in the n-well."""
    top = layout.top_cell()

    def region(spec):
        return db.Region(top.begin_shapes_rec(layout.layer(*spec)))

    contacts = region(tech.LICON) & region(tech.TAP) & region(tech.NSDM) & region(tech.NWELL)
    reach = contacts.sized(int(round(LATCHUP_REACH / layout.dbu)))
    return (region(tech.DIFF) & region(tech.PSDM)) - region(tech.POLY) - reach


def test_pfet_row_is_tapped_within_latchup_reach(drawn):
    path, info = drawn["preamp_ota"]
    layout = read(path)
    assert latchup_misses(layout).is_empty()

    # without the tap columns inside the row, the middle of the row is out of reach
    top = layout.top_cell()
    x0, y0, x1, y1 = info["rings"]["pfet_vdd"]
    taps = top.shapes(layout.layer(*tech.TAP))
    inner = db.DBox(x0, y0, x1, y1)
    for shape in [s for s in taps.each() if s.dbbox().inside(inner)]:
        taps.erase(shape)
    assert not latchup_misses(layout).is_empty()


@pytest.mark.parametrize("width, columns", [(TAP_FREE_WIDTH, 0), (TAP_FREE_WIDTH + 0.005, 7)])
def test_tap_columns_start_past_the_tap_free_width(base_sizing, tmp_path, width, columns):
    fingers = [dict(finger, width=width) for finger in ota_rows(base_sizing)["pfet"]]
    drawing = Drawing("pfet_row")
    row, _, _, _ = draw_pfet_block(drawing, fingers, 0.0)
    assert len(row.taps) == columns
    write_gds([drawing], tmp_path / "row.gds")
    assert latchup_misses(read(tmp_path / "row.gds")).is_empty()


def test_cc_spare_slot_holds_a_dummy(drawn, base_sizing):
    path, info = drawn["preamp_ota"]
    cc = info["cc"]
    units = base_sizing["capacitors"]["cc_units"]
    assert {k: cc[k] for k in ("rows", "cols", "spares")} == cc_grid(units)
    assert cc["units"] == units and cc["dummies"] == cc_dummy_count(units)

    caps = [d for d in extract(read(path)) if d["kind"] == "MIM"]
    assert len(caps) == (cc["rows"] + 2) * (cc["cols"] + 2)
    xs = sorted({round(d["x"], 2) for d in caps})
    ys = sorted({round(d["y"], 2) for d in caps})
    assert (len(ys), len(xs)) == (cc["rows"] + 2, cc["cols"] + 2)
    spare = {(cc["rows"], cc["cols"] - k) for k in range(cc["spares"])}
    for cap in caps:
        i, j = ys.index(round(cap["y"], 2)), xs.index(round(cap["x"], 2))
        active = 1 <= i <= cc["rows"] and 1 <= j <= cc["cols"] and (i, j) not in spare
        assert (set(cap["nets"].values()) == {"vss"}) == (not active), (i, j, cap["nets"])


def test_ota_ports_are_the_only_labels(drawn):
    path, info = drawn["preamp_ota"]
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    metal_labels = set(tech.LABEL.values()) - {tech.LABEL[tech.LI1]}
    found = [(label.text, (label.layer, label.texttype)) for label in top.labels]
    assert sorted(text for text, _ in found) == sorted(OTA_PORTS)
    assert all(layer in metal_labels for _, layer in found)
    assert list(info["ports"]) == OTA_PORTS


@pytest.mark.parametrize("cell", ["preamp_pair", "preamp_c1", "preamp_c2"])
def test_cell_ports_are_labelled_on_metal(drawn, cell):
    path, info = drawn[cell]
    library = gdstk.read_gds(str(path))
    (top,) = library.top_level()
    metal_labels = set(tech.LABEL.values()) - {tech.LABEL[tech.LI1]}
    found = {label.text for label in top.labels if (label.layer, label.texttype) in metal_labels}
    assert found == set(info["ports"])


# refusals

def test_ota_refuses_a_nulling_branch(base_sizing):
    sizing = copy.deepcopy(base_sizing)
    sizing["nulling"] = {"device": "pfet_01v8", "width": 1.0, "length": 1.0}
    with pytest.raises(ValueError, match="nulling"):
        draw_ota(sizing)


@pytest.mark.parametrize("group, fingers", [("load", 5), ("second", 3), ("tail", 11), ("sink", 3)])
def test_ota_refuses_odd_finger_counts(base_sizing, group, fingers):
    sizing = copy.deepcopy(base_sizing)
    sizing["groups"][group]["fingers"] = fingers
    with pytest.raises(ValueError, match="even finger count"):
        draw_ota(sizing)


@pytest.mark.parametrize("group, key, value", [("second", "width", 49.0), ("load", "length", 11.0),
                                               ("sink", "length", 12.5), ("bias", "width", 21.0)])
def test_ota_refuses_unequal_fingers_in_a_shared_row(base_sizing, group, key, value):
    sizing = copy.deepcopy(base_sizing)
    sizing["groups"][group][key] = value
    with pytest.raises(ValueError, match="must be equal"):
        draw_ota(sizing)


def test_ota_refuses_a_sizing_without_capacitors(base_sizing):
    sizing = copy.deepcopy(base_sizing)
    del sizing["capacitors"]
    with pytest.raises(KeyError):
        draw_ota(sizing)


# met2 lines

def test_lines_keep_their_clearance():
    lines = Lines()
    lines.boxes.append((Box(0, 0, 10, 1), "out"))
    assert not lines.clashes(Box(0, 1 + LINE_CLEARANCE, 10, 2), "tail")
    assert lines.clashes(Box(0, 1 + LINE_CLEARANCE - 0.005, 10, 2), "tail") == ["out"]
    assert not lines.clashes(Box(5, 0, 15, 1), "out")
    with pytest.raises(ValueError, match="would touch out"):
        lines.add(Drawing("lines"), Box(9, 0.5, 20, 1.5), "tail")


def test_cc_exits_refuse_a_blocked_channel():
    lines = Lines()
    lines.boxes.append((Box(0, -100, 50, 500), "tail"))
    trunks = {"first_in": 0, "first_out": 2, "tail": 4, "out": 6}
    with pytest.raises(ValueError, match="no two gaps"):
        cc_exits(lines, trunks, {"rows": 5, "cols": 6, "spares": 1}, (20, 0), 17.66, 15)


# the pair

def pair_devices(path, cut=None):
    layout = read(path)
    if cut is not None:
        top = layout.top_cell()
        shapes = top.shapes(layout.layer(*tech.LI1))
        li1 = db.Region(shapes) - db.Region(cut.to_itype(layout.dbu))
        shapes.clear()
        shapes.insert(li1)
    return sorted(extract(layout), key=lambda d: d["x"])


def test_pair_dummies_sit_on_their_own_islands(drawn):
    path, info = drawn["preamp_pair"]
    layout = read(path)
    diffusion = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*tech.DIFF))).merged()
    boxes = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in diffusion.each()), key=lambda b: b.left)
    assert len(boxes) == 3
    assert boxes[0].left == pytest.approx(0.0)
    for left, right in zip(boxes, boxes[1:]):
        assert right.left - left.right >= tech.DIFFTAP_SPACE - 1e-6
    devices = pair_devices(path)
    tied = [set(d["nets"].values()) == {"vss"} for d in devices]
    assert tied == [role == "dummy" for role in info["rows"][0]["fingers"]]


def test_pair_left_dummy_gate_floats_when_its_strap_is_cut(drawn):
    path, _ = drawn["preamp_pair"]
    left = pair_devices(path, cut=db.DBox(0.0, -0.7, 0.3, -0.2))[0]
    assert left["nets"]["G"] != "vss"
    assert (left["nets"]["S"], left["nets"]["D"]) == ("vss", "vss")


# capacitors

def mim_counts(path):
    caps = [d for d in extract(read(path)) if d["kind"] == "MIM"]
    return (sum(sorted(d["nets"].values()) == ["bot", "top"] for d in caps),
            sum(set(d["nets"].values()) == {"vss"} for d in caps), len(caps))


def test_c2_units_and_dummies(drawn, base_sizing):
    path, info = drawn["preamp_c2"]
    c2 = base_sizing["c2"]
    ring = 2 * (c2["rows"] + c2["cols"]) + 4
    assert mim_counts(path) == (c2["units"], ring, c2["units"] + ring)
    assert (info["units"], info["dummies"]) == (c2["units"], ring)


def test_c1_keeps_its_units_and_dummies(drawn, base_sizing):
    path, info = drawn["preamp_c1"]
    c1 = base_sizing["c1"]
    assert mim_counts(path) == (c1["units"], c1_dummy_count(c1), c1["units"] + c1_dummy_count(c1))
    assert (info["units"], info["dummies"]) == (c1["units"], c1_dummy_count(c1))


def test_c2_refuses_a_wrong_grid(base_sizing):
    c2 = dict(base_sizing["c2"], cols=3)
    with pytest.raises(ValueError, match="unit count"):
        draw_c2(c2)
