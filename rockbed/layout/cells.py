"""The preamplifier's cells, drawn from the sizing."""

from . import tech
from .draw import Box, Drawing
from .plan import c1_dummy_count, pair_fingers
from .primitives import (RING_WIDTH, gate_heads, head_strap, mim_array, mos_row,
                         tap_ring, via1_stack)

PAIR_PORTS = ["inp", "inn", "dp", "dn", "tail", "vdd", "vss"]
C1_PORTS = ["top", "bot", "vss"]

RING_CLEARANCE = 1.0
WELL_RING_GAP = 0.6
PORT_REACH = 1.5


def draw_pair(pair, name="preamp_pair"):
    fingers, diffs = pair_fingers(pair)
    width = pair["finger_width_um"]
    length = pair["length_um"]
    if width < 4.0:
        raise ValueError("the pair's drain and tail buses need a finger width of 4 um or more")
    drawing = Drawing(name)
    row = mos_row(drawing, 0.0, 0.0, [f["gate"] for f in fingers], diffs, width, length)

    a_fingers = [i for i, f in enumerate(fingers) if f["role"] == "A"]
    b_fingers = [i for i, f in enumerate(fingers) if f["role"] == "B"]
    dummies = [i for i, f in enumerate(fingers) if f["role"] == "dummy"]
    gate_heads(drawing, row, a_fingers, "top")
    gate_heads(drawing, row, b_fingers + dummies, "bottom")
    strap_a = head_strap(drawing, row, row.fingers[a_fingers[0]].x0, row.fingers[a_fingers[-1]].x1, "top")
    strap_b = head_strap(drawing, row, row.fingers[b_fingers[0]].x0, row.fingers[b_fingers[-1]].x1, "bottom")

    # implants over the row and its heads
    drawing.rect(tech.NSDM, row.diff.grow(tech.IMPLANT_ENCLOSE))
    drawing.rect(tech.LVTN, Box(row.diff.x0 - 0.3, row.diff.y0 - 0.8, row.diff.x1 + 0.3, row.diff.y1 + 0.8))

    # substrate ring on vss, then the well ring on vdd
    inner = Box(row.diff.x0, row.diff.y0 - 0.65, row.diff.x1, row.diff.y1 + 0.65).grow(RING_CLEARANCE)
    pring = tap_ring(drawing, inner, tech.PSDM)
    well_inner = pring.outer.grow(WELL_RING_GAP + 0.5)
    nring = tap_ring(drawing, well_inner, tech.NSDM, well=tech.NWELL)
    edge = nring.outer.grow(0.5 + PORT_REACH)

    # dummy gates to the substrate ring in li1
    for index in dummies:
        finger = row.fingers[index]
        if finger.cx < row.diff.cx:
            head_strap(drawing, row, pring.inner.x0 - 0.3, finger.x1, "bottom", met1=False,
                       npc_span=(finger.x0, finger.x1))
        else:
            head_strap(drawing, row, finger.x0, pring.inner.x1 + 0.3, "bottom", met1=False,
                       npc_span=(finger.x0, finger.x1))

    # tail and drain buses on met2 across the row, out to the right
    ports = {}
    buses = {"dp": 0.25, "tail": 0.5, "dn": 0.75}
    for net, fraction in buses.items():
        yc = row.diff.y0 + fraction * width
        columns = [row.strips[i] for i, n in enumerate(diffs) if n == net]
        drawing.rect(tech.MET2, Box(columns[0].cx - 0.165, yc - 0.5, edge.x1, yc + 0.5))
        for strip in columns:
            drawing.cuts(tech.VIA1, Box(strip.cx - 0.165, yc - 0.5, strip.cx + 0.165, yc + 0.5),
                         tech.VIA1_SIZE, tech.VIA1_SPACE, 0.085)
        ports[net] = (tech.MET2, edge.x1 - 0.5, yc)

    # gate straps leave to the left on met2
    for net, strap in (("inp", strap_a), ("inn", strap_b)):
        yc = strap.cy
        via1_stack(drawing, Box(strap.x0, strap.y0, strap.x0 + 1.0, strap.y1))
        drawing.rect(tech.MET2, Box(edge.x0, strap.y0, strap.x0 + 1.0, strap.y1))
        ports[net] = (tech.MET2, edge.x0 + 0.5, yc)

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


def draw_c1(c1, name="preamp_c1"):
    if c1["rows"] * c1["cols"] != c1["units"]:
        raise ValueError("C1's rows and columns do not give its unit count")
    drawing = Drawing(name)
    array = mim_array(drawing, c1["rows"], c1["cols"], c1["unit_um"])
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
        "unit_um": c1["unit_um"],
        "bbox": drawing.extent.as_list(),
        "ports": {net: [ports[net][1], ports[net][2]] for net in C1_PORTS},
    }
    return drawing, info
