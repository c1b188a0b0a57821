"""The preamplifier's cells, drawn from the sizing."""

from . import tech
from .draw import Box, Drawing
from .plan import cc_grid, ota_rows, pair_fingers
from .primitives import (FRAME_CLEARANCE, RING_MET1_INSET, RING_WIDTH, TAP_GAP, Ring, finger_row, gate_heads,
                         head_strap, mim_array, plate_down, ring_pad, strip_bus, strip_reach, tap_column, tap_ring,
                         via1_stack)

PAIR_PORTS = ["inp", "inn", "dp", "dn", "tail", "vdd", "vss"]
C1_PORTS = ["top", "bot", "vss"]
C2_PORTS = ["top", "bot", "vss"]
OTA_PORTS = ["inp", "inn", "out", "ibias", "vdd", "vss"]

RING_CLEARANCE = 1.0
WELL_RING_GAP = 0.6
PORT_REACH = 1.5

# OTA floorplan
ROW_GAP = 2.0
TRUNK_WIDTH = 1.0
TRUNK_PITCH = 2.0
TRUNKS = ["first_in", "first_out", "tail", "out"]
CC_GAP = 2.0
LINE_CLEARANCE = 0.3
# Magic's LU.3 wants an n-tap contact within 15 um of every p+ diffusion; the ring alone
# reaches that far into a row up to about this finger width
TAP_FREE_WIDTH = 24.0


def row_layers(drawing, row, implant):
    """Source and drain implant and the low-threshold layer over a row and its heads.

    The implant stops halfway to each tap column, where the tap's own implant begins.
    """
    outline = row.diff.grow(tech.IMPLANT_ENCLOSE)
    x0 = outline.x0
    for tap in row.taps:
        drawing.rect(implant, Box(x0, outline.y0, tap.x0 - TAP_GAP / 2, outline.y1))
        x0 = tap.x1 + TAP_GAP / 2
    drawing.rect(implant, Box(x0, outline.y0, outline.x1, outline.y1))
    drawing.rect(tech.LVTN, Box(row.diff.x0 - 0.3, row.diff.y0 - 0.8, row.diff.x1 + 0.3, row.diff.y1 + 0.8))


def ring_inside(row):
    return Box(row.diff.x0, row.diff.y0 - 0.65, row.diff.x1, row.diff.y1 + 0.65).grow(RING_CLEARANCE)


def tie_dummy_gates(drawing, row, dummies, ring, side):
    """li1 from each dummy's gate heads to the nearer side of the ring."""
    for index in dummies:
        finger = row.fingers[index]
        if finger.cx < row.diff.cx:
            head_strap(drawing, row, ring.inner.x0 - 0.3, finger.x1, side, met1=False,
                       npc_span=(finger.x0, finger.x1))
        else:
            head_strap(drawing, row, finger.x0, ring.inner.x1 + 0.3, side, met1=False,
                       npc_span=(finger.x0, finger.x1))


def strips_on(row, net):
    return [strip for strip, strip_net in zip(row.strips, row.nets) if strip_net == net]


def reach_strap(drawing, row, net, strap):
    """Run the strips of net in met1 onto a gate strap above or below the row."""
    for strip in strips_on(row, net):
        if strip.x0 < strap.x0 or strip.x1 > strap.x1:
            raise ValueError(f"a {net} strip lies outside the gate strap that it must reach")
        strip_reach(drawing, strip, strap.y1 if strap.cy > row.diff.cy else strap.y0)


def draw_pair(pair, name="preamp_pair"):
    fingers, _ = pair_fingers(pair)
    width = pair["finger_width_um"]
    if width < 4.0:
        raise ValueError("the pair's drain and tail buses need a finger width of 4 um or more")
    drawing = Drawing(name)
    row = finger_row(drawing, 0.0, 0.0, fingers)

    a_fingers = [i for i, f in enumerate(fingers) if f["role"] == "A"]
    b_fingers = [i for i, f in enumerate(fingers) if f["role"] == "B"]
    dummies = [i for i, f in enumerate(fingers) if f["role"] == "dummy"]
    gate_heads(drawing, row, a_fingers, "top")
    gate_heads(drawing, row, b_fingers + dummies, "bottom")
    strap_a = head_strap(drawing, row, row.fingers[a_fingers[0]].x0, row.fingers[a_fingers[-1]].x1, "top")
    strap_b = head_strap(drawing, row, row.fingers[b_fingers[0]].x0, row.fingers[b_fingers[-1]].x1, "bottom")
    row_layers(drawing, row, tech.NSDM)

    # substrate ring on vss, then the well ring on vdd
    pring = tap_ring(drawing, ring_inside(row), tech.PSDM)
    well_inner = pring.outer.grow(WELL_RING_GAP + 0.5)
    nring = tap_ring(drawing, well_inner, tech.NSDM, well=tech.NWELL)
    edge = nring.outer.grow(0.5 + PORT_REACH)

    # dummy gates to the substrate ring in li1, their diffusions up to it in met1
    tie_dummy_gates(drawing, row, dummies, pring, "bottom")
    for index in dummies:
        for strip in row.ends[index]:
            strip_reach(drawing, row.strips[strip], pring.inner.y1 + 0.4)

    # tail and drain buses on met2 across the row, out to the right
    ports = {}
    buses = {"dp": 0.25, "tail": 0.5, "dn": 0.75}
    for net, fraction in buses.items():
        yc = row.diff.y0 + fraction * width
        columns = strips_on(row, net)
        strip_bus(drawing, columns, yc, columns[0].cx - 0.165, edge.x1)
        ports[net] = (tech.MET2, edge.x1 - 0.5, yc)

    # gate straps leave to the left on met2
    for net, strap in (("inp", strap_a), ("inn", strap_b)):
        via1_stack(drawing, Box(strap.x0, strap.y0, strap.x0 + 1.0, strap.y1))
        drawing.rect(tech.MET2, Box(edge.x0, strap.y0, strap.x0 + 1.0, strap.y1))
        ports[net] = (tech.MET2, edge.x0 + 0.5, strap.cy)

    ports["vss"] = (tech.MET1, pring.met1[0].cx, pring.met1[0].cy)
    ports["vdd"] = (tech.MET1, nring.met1[0].cx, nring.met1[0].cy)
    for net in PAIR_PORTS:
        layer, x, y = ports[net]
        drawing.label(layer, net, x, y)

    info = {
        "cell": name,
        "kind": "pair",
        "inputs": ["inp", "inn"],
        "rows": [{"fingers": [f["role"] for f in fingers], "gates": [f["gate"] for f in fingers]}],
        "rings": {"vss": pring.inner.as_list(), "vdd": nring.inner.as_list()},
        "bbox": drawing.extent.as_list(),
        "ports": {net: [ports[net][1], ports[net][2]] for net in PAIR_PORTS},
    }
    return drawing, info


def mim_cell(capacitor, name, kind, exit_row=None):
    if capacitor["rows"] * capacitor["cols"] != capacitor["units"]:
        raise ValueError(f"{kind}'s rows and columns do not give its unit count")
    drawing = Drawing(name)
    array = mim_array(drawing, capacitor["rows"], capacitor["cols"], capacitor["unit_um"], exit_row=exit_row)
    frame_side = Box(array.frame.x0, array.frame.y0, array.frame.x1, array.frame.y0 + 1.2)
    ports = {
        "top": (tech.MET4, array.top_port.cx, array.top_port.cy),
        "bot": (tech.MET2, array.bottom_port.cx, array.bottom_port.cy),
        "vss": (tech.MET3, frame_side.cx, frame_side.cy),
    }
    for net in C1_PORTS:
        layer, x, y = ports[net]
        drawing.label(layer, net, x, y)
    info = {
        "cell": name,
        "kind": "mim_array",
        "units": len(array.units),
        "dummies": len(array.dummies),
        "unit_um": capacitor["unit_um"],
        "bbox": drawing.extent.as_list(),
        "ports": {net: [ports[net][1], ports[net][2]] for net in C1_PORTS},
        "port_boxes": {"top": array.top_port.as_list(), "bot": array.bottom_port.as_list()},
        "frame": array.frame.as_list(),
    }
    return drawing, info


def draw_c1(c1, name="preamp_c1"):
    """C1, its plates leaving just under the top dummy row, where the block's input lines end."""
    return mim_cell(c1, name, "C1", exit_row=c1["rows"])


def draw_c2(c2, name="preamp_c2"):
    return mim_cell(c2, name, "C2")


# OTA

def only_gates(fingers, roles, nets, row):
    found = {f["gate"] for f in fingers if f["role"] in roles}
    if found != set(nets):
        raise ValueError(f"the {row} row is drawn with its {'/'.join(roles)} gates on {nets}, "
                         f"not {sorted(found)}")


def only_strips(row, nets, name):
    extra = set(row.nets) - set(nets)
    if extra:
        raise ValueError(f"the {name} row has diffusions on {sorted(extra)}, which it does not route")


def draw_nfet_block(drawing, fingers, y0):
    """Tail, sink and bias row inside its substrate ring, gates strapped along the top."""
    only_gates(fingers, ("tail", "sink", "bias"), ["ibias"], "nfet")
    row = finger_row(drawing, 0.0, y0, fingers)
    only_strips(row, ["vss", "tail", "out", "ibias"], "nfet")
    active = [i for i, f in enumerate(fingers) if f["role"] != "dummy"]
    dummies = [i for i, f in enumerate(fingers) if f["role"] == "dummy"]
    gate_heads(drawing, row, active, "top")
    gate_heads(drawing, row, dummies, "bottom")
    strap = head_strap(drawing, row, row.fingers[active[0]].x0, row.fingers[active[-1]].x1, "top")
    row_layers(drawing, row, tech.NSDM)
    ring = tap_ring(drawing, ring_inside(row), tech.PSDM)
    tie_dummy_gates(drawing, row, dummies, ring, "bottom")

    # sources straight down to the ring, the bias diode up to the gate strap
    for strip in strips_on(row, "vss"):
        strip_reach(drawing, strip, ring.inner.y0 - 0.3)
    reach_strap(drawing, row, "ibias", strap)

    # ibias leaves to the left on met2
    via1_stack(drawing, Box(strap.x0, strap.y0, strap.x0 + 1.0, strap.y1))
    exit_x = ring.outer.x0 - PORT_REACH
    drawing.rect(tech.MET2, Box(exit_x, strap.y0, strap.x0 + 1.0, strap.y1))
    ibias = (exit_x + 0.5, strap.cy)
    return row, ring, ibias


def draw_pfet_block(drawing, fingers, y0):
    """Mirror load and second stage in one row, in an n-well inside an n+ ring on vdd.

    The load's gates are strapped along the bottom with its diode drains, the second stage's
    along the top with the mirror's output drains.
    """
    only_gates(fingers, ("load_in", "load_out"), ["first_in"], "pfet")
    only_gates(fingers, ("second",), ["first_out"], "pfet")
    taps_after = ()
    if fingers[0]["width"] > TAP_FREE_WIDTH:
        taps_after = {index for index in range(1, len(fingers) - 2) if fingers[index]["right"] == "vdd"
                      and "dummy" not in (fingers[index]["role"], fingers[index + 1]["role"])}
    row = finger_row(drawing, 0.0, y0, fingers, taps_after=taps_after)
    only_strips(row, ["vdd", "first_in", "first_out", "out"], "pfet")
    load = [i for i, f in enumerate(fingers) if f["role"] in ("load_in", "load_out")]
    second = [i for i, f in enumerate(fingers) if f["role"] == "second"]
    dummies = [i for i, f in enumerate(fingers) if f["role"] == "dummy"]
    gate_heads(drawing, row, second, "top")
    gate_heads(drawing, row, load + dummies, "bottom")
    strap_load = head_strap(drawing, row, row.fingers[load[0]].x0, row.fingers[load[-1]].x1, "bottom")
    strap_second = head_strap(drawing, row, row.fingers[second[0]].x0, row.fingers[second[-1]].x1, "top")
    row_layers(drawing, row, tech.PSDM)
    ring = tap_ring(drawing, ring_inside(row), tech.NSDM)
    drawing.rect(tech.NWELL, ring.outer.grow(0.5))
    tie_dummy_gates(drawing, row, dummies, ring, "bottom")

    reach_strap(drawing, row, "first_in", strap_load)
    reach_strap(drawing, row, "first_out", strap_second)

    # sources and well taps on a met2 bus that lands on both sides of the ring
    taps = [tap_column(drawing, tap, tech.NSDM) for tap in row.taps]
    yc = row.diff.y0 + 0.3 * row.width
    left = ring_pad(drawing, ring, "left-in", yc)
    right = ring_pad(drawing, ring, "right-in", yc)
    strip_bus(drawing, strips_on(row, "vdd") + taps, yc, left.x0, right.x1)
    return row, ring, strap_load, strap_second


class Lines:
    """met2 lines and their nets, so that two nets never touch on met2."""

    def __init__(self):
        self.boxes = []

    def clashes(self, box, net):
        grown = box.grow(LINE_CLEARANCE)
        return [other_net for other, other_net in self.boxes if other_net != net
                and grown.x0 < other.x1 and other.x0 < grown.x1 and grown.y0 < other.y1 and other.y0 < grown.y1]

    def add(self, drawing, box, net):
        found = self.clashes(box, net)
        if found:
            raise ValueError(f"a met2 line of {net} would touch {found[0]} at {box.as_list()}")
        self.boxes.append((box, net))
        return drawing.rect(tech.MET2, box)


def draw_ota(sizing, name="preamp_ota"):
    if sizing.get("nulling") is not None:
        raise ValueError("the OTA's nulling branch is not drawn, so a sizing with nulling has no layout")
    rows = ota_rows(sizing)
    drawing = Drawing(name)
    lines = Lines()

    # input pair at the bottom, so that its inputs leave the cell on its lower edge; the nfet
    # row above it, its ring right-aligned with the pair's n-well
    pair_drawing, pair_info = draw_pair(sizing["pair"])
    pair_well = Box(*pair_info["rings"]["vdd"]).grow(RING_WIDTH + 0.5)
    nfet_y0 = pair_well.height + ROW_GAP + RING_WIDTH + RING_CLEARANCE + 0.65
    nrow, nring, ibias_port = draw_nfet_block(drawing, rows["nfet"], nfet_y0)
    dx = nring.outer.x1 - pair_well.x1
    dy = nring.outer.y0 - ROW_GAP - pair_well.y1
    drawing.copy_shapes(pair_drawing, dx, dy)

    def moved(box):
        return Box(box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy)

    pair_vss = moved(Box(*pair_info["rings"]["vss"]))
    pair_vdd = moved(Box(*pair_info["rings"]["vdd"]))
    pair_ports = {net: (x + dx, y + dy) for net, (x, y) in pair_info["ports"].items()}
    pair_bottom = moved(pair_well).y0

    # pfet row on top, its n-well ROW_GAP above the nfet ring
    pfet_y0 = nring.outer.y1 + ROW_GAP + 0.5 + RING_WIDTH + RING_CLEARANCE + 0.65
    prow, pring, strap_load, strap_second = draw_pfet_block(drawing, rows["pfet"], pfet_y0)

    # channel of met1 trunks right of the rows, vdd first
    channel_x = max(nring.outer.x1, pring.outer.x1 + 0.5, moved(pair_well).x1) + 1.5
    vdd_x = channel_x
    trunk_x = {net: channel_x + (index + 1) * TRUNK_PITCH for index, net in enumerate(TRUNKS)}
    taps = {net: [] for net in TRUNKS}

    def to_trunk(net, box):
        taps[net].append(lines.add(drawing, box, net))

    def from_left(net, x0, y0, y1):
        to_trunk(net, Box(x0, y0, trunk_x[net] + TRUNK_WIDTH, y1))

    # rows to the channel
    for net, strap in (("first_in", strap_load), ("first_out", strap_second)):
        via1_stack(drawing, Box(strap.x1 - 1.0, strap.y0, strap.x1, strap.y1))
        from_left(net, strap.x1 - 1.0, strap.y0, strap.y1)
    for row, net, fraction in ((prow, "out", 0.7), (nrow, "tail", 1 / 3), (nrow, "out", 2 / 3)):
        yc = row.diff.y0 + fraction * row.width
        columns = strips_on(row, net)
        strip_bus(drawing, columns, yc, columns[0].cx - 0.165, columns[-1].cx + 0.165)
        from_left(net, columns[0].cx - 0.165, yc - 0.5, yc + 0.5)
    for pin, net in (("dn", "first_in"), ("dp", "first_out"), ("tail", "tail")):
        x, y = pair_ports[pin]
        from_left(net, x - 0.5, y - 0.5, y + 0.5)

    # supplies: the pair's substrate ring to the nfet ring on met2; its well ring and the pfet
    # ring to the vdd trunk in met1
    centre = (pair_vdd.x0 + pair_vdd.x1) / 2
    pair_ring = Ring(pair_vss, pair_vss.grow(RING_WIDTH))
    lower = ring_pad(drawing, pair_ring, "top-in", centre)
    upper = ring_pad(drawing, nring, "bottom-in", centre)
    lines.add(drawing, Box(lower.x0, lower.y0, lower.x1, upper.y1), "vss")
    vdd_stubs = []
    for ring in (Ring(pair_vdd, pair_vdd.grow(RING_WIDTH)), pring):
        yc = ring.inner.cy
        vdd_stubs.append(drawing.rect(tech.MET1, Box(ring.inner.x1 + RING_MET1_INSET, yc - 0.5,
                                                     vdd_x + TRUNK_WIDTH, yc + 0.5)))
    drawing.rect(tech.MET1, Box(vdd_x, vdd_stubs[0].y0, vdd_x + TRUNK_WIDTH, vdd_stubs[1].y1))

    # Cc right of the channel, its frame level with the bottom of the pair's well
    caps = sizing["capacitors"]
    grid = cc_grid(caps["cc_units"])
    unit = caps["cc_unit_um"]
    pitch = unit + CC_GAP
    frame_x0 = trunk_x[TRUNKS[-1]] + TRUNK_WIDTH + 3.5
    origin = (frame_x0 + 1.2 + FRAME_CLEARANCE, pair_bottom + 1.2 + FRAME_CLEARANCE)
    top_gap, bottom_gap = cc_exits(lines, trunk_x, grid, origin, pitch, frame_x0)
    array = mim_array(drawing, grid["rows"], grid["cols"], unit, gap=CC_GAP, origin=origin,
                      spares=grid["spares"], top_side="left", bottom_side="left", exit_row=top_gap,
                      bottom_row=bottom_gap)

    # top plate down from met4 to met2 outside the frame, then to first_out
    port = array.top_port
    plate_down(drawing, port, "right")
    to_trunk("first_out", Box(trunk_x["first_out"], port.y0, port.cx, port.y1))
    bottom = array.bottom_port
    to_trunk("out", Box(trunk_x["out"], bottom.y0, bottom.x1, bottom.y1))

    # the frame to the nfet ring on met2, below the nfet row's buses
    yc = nrow.diff.y0 - 0.5
    pad = ring_pad(drawing, nring, "right-out", yc)
    frame_band = Box(array.frame.x0, yc - 0.5, array.frame.x0 + 1.2, yc + 0.5)
    lines.add(drawing, Box(pad.x0, yc - 0.5, frame_band.x1, yc + 0.5), "vss")
    drawing.cuts(tech.VIA2, frame_band, tech.VIA2_SIZE, tech.VIA2_SPACE, tech.MET2_ENCLOSE_VIA2)

    # trunks, with via1 where each line meets its own
    trunks = {}
    for net in TRUNKS:
        y0 = pair_bottom if net == "out" else min(box.y0 for box in taps[net])
        y1 = max(box.y1 for box in taps[net])
        trunks[net] = drawing.rect(tech.MET1, Box(trunk_x[net], y0, trunk_x[net] + TRUNK_WIDTH, y1))
        for box in taps[net]:
            via1_stack(drawing, Box(trunk_x[net], box.y0, trunk_x[net] + TRUNK_WIDTH, box.y1))

    # supply landings on met2 left of the rows, for the block
    pads = {"vdd": ring_pad(drawing, pring, "left-out", pring.inner.cy),
            "vss": ring_pad(drawing, nring, "left-out", nrow.diff.y0 + 0.3 * nrow.width)}

    ports = {
        "inp": (tech.MET2,) + pair_ports["inp"],
        "inn": (tech.MET2,) + pair_ports["inn"],
        "out": (tech.MET1, trunks["out"].cx, trunks["out"].y0 + 0.5),
        "ibias": (tech.MET2,) + ibias_port,
        "vdd": (tech.MET1, pring.met1[1].cx, pring.met1[1].cy),
        "vss": (tech.MET1, nring.met1[0].cx, nring.met1[0].cy),
    }
    for net in OTA_PORTS:
        layer, x, y = ports[net]
        drawing.label(layer, net, x, y)

    def row_record(fingers):
        return {"fingers": [f["role"] for f in fingers], "gates": [f["gate"] for f in fingers],
                "names": [f["name"] for f in fingers]}

    pair_row, _ = pair_fingers(sizing["pair"])
    info = {
        "cell": name,
        "kind": "ota",
        "bbox": drawing.extent.as_list(),
        "ports": {net: [ports[net][1], ports[net][2]] for net in OTA_PORTS},
        "pads": {net: box.as_list() for net, box in pads.items()},
        "trunk_width": TRUNK_WIDTH,
        "rows": {"pair": row_record(pair_row), "pfet": row_record(rows["pfet"]),
                 "nfet": row_record(rows["nfet"])},
        "rings": {"pfet_vdd": pring.inner.as_list(), "nfet_vss": nring.inner.as_list(),
                  "pair_vss": pair_vss.as_list(), "pair_vdd": pair_vdd.as_list()},
        "cc": {"rows": grid["rows"], "cols": grid["cols"], "spares": len(array.spares),
               "units": len(array.units), "dummies": len(array.dummies) + len(array.spares),
               "unit_um": unit, "exit_gaps": [top_gap, bottom_gap]},
    }
    return drawing, info


def cc_exits(lines, trunk_x, grid, origin, pitch, frame_x0):
    """Gaps of the Cc array for the top and bottom plate exits whose met2 lines clash with nothing.

    Both leave on the left between two active rows; the lowest free pair is taken.
    """
    def line_y(gap):
        return origin[1] + (gap + 1) * pitch - CC_GAP / 2

    for top_gap in range(1, grid["rows"]):
        top = Box(trunk_x["first_out"], line_y(top_gap) - 0.3, frame_x0, line_y(top_gap) + 0.3)
        if lines.clashes(top, "first_out"):
            continue
        for bottom_gap in range(1, grid["rows"]):
            bottom = Box(trunk_x["out"], line_y(bottom_gap) - 0.5, frame_x0, line_y(bottom_gap) + 0.5)
            if bottom_gap != top_gap and not lines.clashes(bottom, "out"):
                return top_gap, bottom_gap
    raise ValueError("no two gaps of the Cc array give clear met2 exits to the channel")
