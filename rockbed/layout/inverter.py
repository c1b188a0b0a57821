"""The preamp's reset inverter, one nfet under one pfet with a shared gate."""

from . import tech
from .draw import Box, Drawing
from .feedback_cells import NFET, PFET, device_list, group_gate
from .narrow import (BAR_CONTACT_SPACE, IMPLANT_ENCLOSE, LVTN_ENCLOSE, TAP_HEIGHT, TAP_SPACE, VIA_HALF,
                     WELL_ENCLOSE, draw_well, drop_to_strip, node_pad, row_implant, series_row, strip_under,
                     tap_strip, via_pad, well_boxes)

PORTS = ["rst", "swg", "vdd", "vss"]
PORT_SIZE = 0.5

# li1 along the gate contact only, as li.5 allows. It reaches 0.1 um past the licon rather
# than 0.08 to keep clear of li.6's least area.
GATE_LI_REACH = 0.1


def inverter_gates(sizing):
    inverter = sizing.get("inverter")
    if not isinstance(inverter, dict):
        raise ValueError(f"sizing: inverter must be a table of pfet and nfet, not {inverter!r}")
    pfet = group_gate(inverter.get("pfet"), "inverter.pfet", PFET, "rst", fingers=1)
    nfet = group_gate(inverter.get("nfet"), "inverter.nfet", NFET, "rst", fingers=1)
    return pfet, nfet


def draw_inverter(sizing, name="preamp_inv"):
    pfet, nfet = inverter_gates(sizing)
    drawing = Drawing(name)

    # nfet over its substrate tap: swg | rst | vss
    lower = series_row(drawing, 0.0, 0.0, ["swg", "vss"], [nfet], [True, True])
    row_implant(drawing, lower, tech.NSDM, bottom=-TAP_SPACE / 2)
    substrate = strip_under(drawing, lower, tech.PSDM)
    drop_to_strip(drawing, lower, 1, substrate)

    # gate contact between the rows, and the pfet row far enough above it
    nfet_top = lower.box.y1
    contact_y0 = nfet_top + BAR_CONTACT_SPACE
    contact_y1 = contact_y0 + tech.LICON_SIZE
    pfet_y0 = max(contact_y1 + BAR_CONTACT_SPACE, nfet_top + tech.NWELL_SPACE_NDIFF + WELL_ENCLOSE)

    # pfet under its well tap: swg | rst | vdd
    upper = series_row(drawing, 0.0, pfet_y0, ["swg", "vdd"], [pfet], [True, True])
    pfet_top = upper.box.y1
    well_tap = tap_strip(drawing, upper.box.x0, upper.box.x1, pfet_top + TAP_SPACE + TAP_HEIGHT, tech.NSDM)
    box = upper.box.grow(IMPLANT_ENCLOSE)
    drawing.rect(tech.PSDM, Box(box.x0, box.y0, box.x1, well_tap.tap.y0 - IMPLANT_ENCLOSE))
    vdd_li = upper.li[1]
    drawing.rect(tech.LI1, Box(vdd_li.x0, vdd_li.y0, vdd_li.x1, well_tap.li.y1))
    draw_well(drawing, well_boxes(upper, well_tap))
    drawing.rect(tech.LVTN, lower.box.union(upper.box).grow(LVTN_ENCLOSE))

    # drains joined on met1 at the left
    low_drain = node_pad(drawing, lower, 0)
    high_drain = node_pad(drawing, upper, 0)
    drain = drawing.rect(tech.MET1, Box(low_drain.x0, low_drain.y0, high_drain.x1, high_drain.y1))

    # gate poly across the gap, widened where the two lengths differ, out to one contact
    # to the right of the drain met1
    low_gate, high_gate = lower.channels[0], upper.channels[0]
    drawing.rect(tech.POLY, Box(min(low_gate.x0, high_gate.x0), nfet_top + tech.POLY_ENDCAP,
                                max(low_gate.x1, high_gate.x1), pfet_y0 - tech.POLY_ENDCAP))
    contact_x = drain.x1 + tech.MET1_SPACE + VIA_HALF
    contact_y = (contact_y0 + contact_y1) / 2
    half = tech.LICON_SIZE / 2
    licon = drawing.rect(tech.LICON, Box(contact_x - half, contact_y0, contact_x + half, contact_y1))
    drawing.rect(tech.POLY, Box(low_gate.x0, contact_y0 - tech.LICON_POLY_ENCLOSE,
                                licon.x1 + tech.LICON_POLY_ENCLOSE, contact_y1 + tech.LICON_POLY_ENCLOSE))
    drawing.rect(tech.NPC, licon.grow(tech.NPC_ENCLOSE_POLY_LICON))
    drawing.rect(tech.LI1, Box(licon.x0 - GATE_LI_REACH, contact_y0, licon.x1 + GATE_LI_REACH, contact_y1))
    drawing.rect(tech.MCON, licon)
    gate_via = via_pad(drawing, contact_x, contact_y)

    # swg via on the drain met1, pushed up clear of the rst port
    edge = drawing.extent
    rst = Box(edge.x0, contact_y - PORT_SIZE / 2, gate_via.x1, contact_y + PORT_SIZE / 2)
    swg_y = max(high_drain.cy, rst.y1 + tech.MET2_SPACE + PORT_SIZE / 2)
    drain_via = via_pad(drawing, drain.cx, swg_y)
    drawing.rect(tech.MET1, drain.union(drain_via))
    swg = Box(edge.x0, swg_y - PORT_SIZE / 2, max(edge.x0 + PORT_SIZE, drain_via.x1), swg_y + PORT_SIZE / 2)

    # supply landings on the tap strips, right of the swg port so that its met2 stays clear
    supply_x = max(lower.box.cx, swg.x1 + tech.MET2_SPACE + PORT_SIZE / 2)
    supply_vias = {}
    for net, strip in (("vss", substrate), ("vdd", well_tap)):
        y = strip.tap.cy
        drawing.rect(tech.MCON, Box(supply_x - half, y - half, supply_x + half, y + half))
        supply_vias[net] = via_pad(drawing, supply_x, y)

    # met2 ports at the edges of everything else
    edge = drawing.extent
    ports = {
        "rst": rst,
        "swg": swg,
        "vdd": Box(supply_x - PORT_SIZE / 2, min(edge.y1 - PORT_SIZE, supply_vias["vdd"].y0),
                   supply_x + PORT_SIZE / 2, edge.y1),
        "vss": Box(supply_x - PORT_SIZE / 2, edge.y0, supply_x + PORT_SIZE / 2,
                   max(edge.y0 + PORT_SIZE, supply_vias["vss"].y1)),
    }
    for net in PORTS:
        port = drawing.rect(tech.MET2, ports[net])
        drawing.label(tech.MET2, net, port.cx, port.cy)

    info = {
        "cell": name,
        "kind": "inverter",
        "rows": [{"nets": row.nets, "gates": [gate.net for gate in row.gates]} for row in (lower, upper)],
        "devices": device_list(lower, "vss") + device_list(upper, "vdd"),
        "bbox": drawing.extent.as_list(),
        "ports": {net: ports[net].as_list() for net in PORTS},
    }
    return drawing, info
