"""The feedback network's cells, drawn from the sizing: both pseudoresistor chains and the reset bias."""

from .. import devices
from . import tech
from .draw import Box, Drawing, snap
from .narrow import (IMPLANT_ENCLOSE, LVTN_ENCLOSE, PAD_HALF, POLY_LICON_ENCLOSE, TAP_SPACE, VIA_HALF,
                     WELL_ENCLOSE, Gate, bar_pad, contact_spot, draw_well, drop_to_strip, gate_bar, lvtn_over,
                     merged_outline, node_pad, pad, rise_to_bar, row_implant, series_row, strip_under, tap_strip,
                     via_pad, well_boxes)
from .plan import reset_dummies, well_nodes

PSEUDO_PORTS = ["input", "driven", "vpr"]
REFERENCE_PORTS = ["input", "driven", "vpr", "swg"]
RESET_PORTS = ["vdd", "vss", "vref", "ibias", "rst", "swg", "vpr"]

PFET = "pfet_01v8_lvt"
NFET = "nfet_01v8_lvt"

# the sizing lists the feedback chain's well, the reference chain's and the replica's, in that order
CHAIN_WELL, REFERENCE_WELL, REPLICA_WELL = range(3)

# reset cell floorplan. The hold pfet's well stands 1 um from the substrate row's diffusion,
# past difftap.9 and the 0.56 um that lvtn.2 needs between the two rows' lvtn.
HOLD_WELL_GAP = 1.0
CHANNEL_CLEARANCE = 0.3
TRACK_PITCH = 0.6
REPLICA_CLEARANCE = 1.0
STUB_CLEARANCE = 1.0
NPC_SPACE = 0.27  # npc.2
STUB_SPACE = 2 * PAD_HALF + tech.MET1_SPACE
NPC_CLEARANCE = tech.LICON_SIZE + 2 * tech.NPC_ENCLOSE_POLY_LICON + NPC_SPACE
PORT_REACH = 1.0
CHANNEL_NETS = ("ibias", "swg", "rst", "vpr", "g", "vref")


def group_gate(group, name, device, net, fingers=None):
    """The gate of one sized group, once its device, size and finger count are checked."""
    if not isinstance(group, dict):
        raise ValueError(f"sizing: {name} must be a table of device, width and length, not {group!r}")
    for key in ("device", "width", "length"):
        if key not in group:
            raise ValueError(f"sizing: {name} has no {key}")
    if str(group["device"]).removeprefix(devices.KIT_PREFIX) != device:
        raise ValueError(f"sizing: {name} is a {group['device']}, and its cell is drawn for {device}")
    width = devices.check_width(device, float(group["width"]))
    length = devices.check_length(device, float(group["length"]))
    if fingers is not None and group.get("fingers") != fingers:
        raise ValueError(f"sizing: {name} must have {fingers} finger, not {group.get('fingers')}")
    return Gate(net, width, length)


def count_of(value, name, least):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError(f"sizing: {name} must be a whole number of at least {least}, not {value!r}")
    return value


def planned_well(sizing, index):
    well_nodes(sizing)
    return sizing["wells"][index]


def well_info(net, node, boxes, planned):
    area, perimeter = merged_outline(boxes)
    info = {"net": net, "node": node, "area_um2": area, "perimeter_um": perimeter, "planned": None}
    if planned is not None:
        info["planned"] = {"area_um2": planned["area_um2"], "perimeter_um": planned["perimeter_um"]}
    return info


def device_list(row, body):
    return [{"gate": gate.net, "width": gate.width, "length": gate.length, "body": body,
             "left": row.nets[index], "right": row.nets[index + 1]}
            for index, gate in enumerate(row.gates)]


def place_labels(drawing, ports, order):
    for net in order:
        layer, x, y = ports[net]
        drawing.label(layer, net, x, y)
    return {net: [snap(ports[net][1]), snap(ports[net][2])] for net in order}


# pseudoresistor chains

def chain_gates(sizing):
    pseudo = sizing.get("pseudoresistor")
    if not isinstance(pseudo, dict):
        raise ValueError("sizing has no pseudoresistor")
    count = count_of(pseudo.get("elements"), "pseudoresistor elements", 1)
    element = group_gate(pseudo, "pseudoresistor", PFET, "vpr")
    return count, element


def draw_chain(drawing, nets, gates, contacted, count):
    """A chain row in its own n-well, with the tap strip and every driven end on one li1 net."""
    row = series_row(drawing, 0.0, 0.0, nets, gates, contacted)
    row_implant(drawing, row, tech.PSDM, bottom=-TAP_SPACE / 2)
    strip = strip_under(drawing, row, tech.NSDM)
    lvtn_over(drawing, row)
    bar = gate_bar(drawing, row, 0, count - 1, [row.channels[count // 2].cx])

    # every driven end onto the strip, which ties the well
    for index, net in enumerate(nets):
        if net == "driven":
            drop_to_strip(drawing, row, index, strip)
    well = well_boxes(row, strip)
    draw_well(drawing, well)
    return row, bar, well


def draw_pseudo(sizing, name="preamp_pseudo"):
    count, element = chain_gates(sizing)
    planned = planned_well(sizing, CHAIN_WELL)
    drawing = Drawing(name)

    # input | E1 | n1 | ... | EN | driven, inner nodes uncontacted
    nets = ["input"] + [f"n{k}" for k in range(1, count)] + ["driven"]
    contacted = [True] + [False] * (count - 1) + [True]
    row, bar, well = draw_chain(drawing, nets, [element] * count, contacted, count)

    pads = {"input": node_pad(drawing, row, 0), "driven": node_pad(drawing, row, count),
            "vpr": bar_pad(drawing, bar)}
    return drawing, chain_record(drawing, row, well, planned, pads, PSEUDO_PORTS)


def chain_record(drawing, row, well, planned, pads, order):
    """Labels on the chain cell's met1 pads, and its record."""
    ports = place_labels(drawing, {net: (tech.MET1, pad.cx, pad.cy) for net, pad in pads.items()}, order)
    return {
        "cell": drawing.cell.name,
        "kind": "pseudoresistor",
        "rows": [{"nets": row.nets, "gates": [gate.net for gate in row.gates]}],
        "devices": device_list(row, "driven"),
        "bbox": drawing.extent.as_list(),
        "ports": ports,
        "wells": [well_info("driven", planned["node"], well, planned)],
    }


def draw_pseudo_ref(sizing, name="preamp_pseudo_ref"):
    count, element = chain_gates(sizing)
    switch = group_gate(sizing.get("groups", {}).get("switch"), "groups.switch", PFET, "swg", fingers=1)
    if switch.width < element.width:
        raise ValueError(f"the switch ({switch.width} um) is narrower than the elements "
                         f"({element.width} um) whose input diffusion it shares")
    planned = planned_well(sizing, REFERENCE_WELL)
    drawing = Drawing(name)

    # driven | EN | ... | n1 | E1 | input | S | driven, the input diffusion shared by E1 and S
    nets = ["driven"] + [f"n{k}" for k in range(count - 1, 0, -1)] + ["input", "driven"]
    contacted = [True] + [False] * (count - 1) + [True, True]
    row, bar, well = draw_chain(drawing, nets, [element] * count + [switch], contacted, count)
    head = gate_bar(drawing, row, count, count, [row.channels[count].cx])

    pads = {"input": node_pad(drawing, row, count), "driven": node_pad(drawing, row, count + 1),
            "vpr": bar_pad(drawing, bar), "swg": bar_pad(drawing, head)}
    return drawing, chain_record(drawing, row, well, planned, pads, REFERENCE_PORTS)


# reset bias

def reset_gates(sizing):
    reset = sizing.get("reset")
    if not isinstance(reset, dict) or not isinstance(reset.get("groups"), dict):
        raise ValueError("sizing has no reset groups")
    groups = reset["groups"]

    def get(role):
        if role not in groups:
            raise ValueError(f"sizing: the reset has no {role}")
        return groups[role]

    replica = group_gate(get("replica"), "reset.replica", PFET, "g")
    copies = count_of(get("replica").get("fingers"), "reset.replica fingers", 1)
    sink = group_gate(get("sink"), "reset.sink", NFET, "ibias")
    stack = count_of(get("sink").get("fingers"), "reset.sink fingers", 1)
    parts = {
        "replica": replica, "copies": copies, "sink": sink, "stack": stack,
        "sink_switch": group_gate(get("sink_switch"), "reset.sink_switch", NFET, "rst", fingers=1),
        "pass_device": group_gate(get("pass_device"), "reset.pass_device", NFET, "rst", fingers=1),
        "hold": group_gate(get("hold"), "reset.hold", PFET, "rst", fingers=1),
        "tie": group_gate(get("tie"), "reset.tie", NFET, "swg", fingers=1),
    }
    parts["dummies"] = {row: [Gate(dummy["gate"], float(dummy["width"]), float(dummy["length"]))
                              for dummy in pair]
                        for row, pair in reset_dummies(groups).items()}
    return parts


def free_x(start, stop, taken, clearance, step=0.5):
    """The first x from start that stands clearance from every x in taken."""
    x = start
    while x <= stop:
        if all(abs(x - other) >= clearance for other in taken):
            return x
        x += step
    raise ValueError(f"no place from {start:.2f} to {stop:.2f} um stands {clearance} um clear of {sorted(taken)}")


def dummy_island(drawing, row, dummy):
    """A dummy on an island of its own right of row, where the row ends on a net other than the
    dummy's, with both diffusions contacted."""
    return series_row(drawing, row.box.x1 + TAP_SPACE, row.y0, [dummy.net, dummy.net], [dummy], [True, True])


def tie_dummy(drawing, row, index, node):
    """The dummy gate at index onto the li1 of node, one of its two diffusions, through a poly
    licon at that end of the gate."""
    channel = row.channels[index]
    margin = 2 * (tech.LICON_SIZE / 2 + POLY_LICON_ENCLOSE)
    x = channel.x0 + margin if node == index else channel.x1 - margin
    bar = gate_bar(drawing, row, index, index, [snap(x)])
    li, spot = row.li[node], bar.li[0]
    drawing.rect(tech.LI1, Box(min(li.x0, spot.x0), spot.y0, max(li.x1, spot.x1), spot.y1))
    drawing.rect(tech.LI1, Box(li.x0, li.y0, li.x1, spot.y1))
    return bar.contacts[0].cx


def span_of(rows):
    extent = rows[0].box
    for row in rows[1:]:
        extent = extent.union(row.box)
    return extent


def draw_reset(sizing, name="preamp_reset"):
    parts = reset_gates(sizing)
    planned = planned_well(sizing, REPLICA_WELL)
    drawing = Drawing(name)
    stack = parts["stack"]

    # substrate row: vss | dummy | vss | sink stack | sk | sink switch | g | pass device | vpr,
    # then g | tie | vref and vss | dummy | vss
    first_dummy, last_dummy = parts["dummies"]["substrate"]
    sink_nets = ["vss", "vss"] + [f"s{k}" for k in range(stack - 1, 0, -1)] + ["sk", "g", "vpr"]
    sink_gates = [first_dummy] + [parts["sink"]] * stack + [parts["sink_switch"], parts["pass_device"]]
    sink_contacted = [True, True] + [False] * (stack - 1) + [False, True, True]
    sink_row = series_row(drawing, 0.0, 0.0, sink_nets, sink_gates, sink_contacted)
    tie_row = series_row(drawing, sink_row.box.x1 + TAP_SPACE, 0.0, ["g", "vref"], [parts["tie"]], [True, True])
    end_row = dummy_island(drawing, tie_row, last_dummy)
    lower = span_of([sink_row, tie_row, end_row])
    drawing.rect(tech.NSDM, Box(lower.x0 - IMPLANT_ENCLOSE, -TAP_SPACE / 2,
                                lower.x1 + IMPLANT_ENCLOSE, lower.y1 + IMPLANT_ENCLOSE))
    substrate = tap_strip(drawing, lower.x0, lower.x1, -TAP_SPACE, tech.PSDM)
    drawing.rect(tech.LVTN, lower.grow(LVTN_ENCLOSE))
    for row, index in ((sink_row, 0), (sink_row, 1), (end_row, 0), (end_row, 1)):
        drop_to_strip(drawing, row, index, substrate)
    vss_pad = node_pad(drawing, sink_row, 0)

    # hold pfet in its own well on vdd: vpr | hold | vdd
    hold_x = lower.x1 + HOLD_WELL_GAP + WELL_ENCLOSE
    hold_row = series_row(drawing, hold_x, 0.0, ["vpr", "vdd"], [parts["hold"]], [True, True])
    row_implant(drawing, hold_row, tech.PSDM, bottom=-TAP_SPACE / 2)
    hold_strip = strip_under(drawing, hold_row, tech.NSDM)
    lvtn_over(drawing, hold_row)
    drop_to_strip(drawing, hold_row, 1, hold_strip)
    vdd_pad = node_pad(drawing, hold_row, 1)
    hold_well = well_boxes(hold_row, hold_strip)
    draw_well(drawing, hold_well)

    # gate contacts clear of the met1 that rises beside them, and of each other's npc
    node_rises = [("g", sink_row, stack + 2), ("vpr", sink_row, stack + 3), ("g", tie_row, 0),
                  ("vref", tie_row, 1), ("vpr", hold_row, 0)]
    keep_clear = [(row.contacts[index][0].cx, STUB_SPACE) for _, row, index in node_rises]
    keep_clear += [(tie_dummy(drawing, sink_row, 0, 0), NPC_CLEARANCE),
                   (tie_dummy(drawing, end_row, 0, 1), NPC_CLEARANCE)]
    bars = []
    for net, row, first, last, preferred in (("ibias", sink_row, 1, stack, 1 + stack // 2),
                                            ("rst", sink_row, stack + 1, stack + 2, stack + 1),
                                            ("swg", tie_row, 0, 0, 0),
                                            ("rst", hold_row, 0, 0, 0)):
        x = contact_spot(row, first, last, keep_clear, preferred)
        keep_clear.append((x, NPC_CLEARANCE))
        bars.append((net, gate_bar(drawing, row, first, last, [x])))

    # what the lower rows bring up to the channel
    rises = [(net, node_pad(drawing, row, index)) for net, row, index in node_rises]
    rises += [(net, bar_pad(drawing, bar)) for net, bar in bars]
    channel_y0 = max(spot.y1 for _, spot in rises) + CHANNEL_CLEARANCE
    tracks = {net: channel_y0 + VIA_HALF + k * TRACK_PITCH for k, net in enumerate(CHANNEL_NETS)}
    channel_y1 = max(tracks.values()) + VIA_HALF

    # replica: vref | dummy | vref | R | g | R | vref ... and a dummy at the far end, which takes an
    # island of its own where an odd count of copies ends the row on g. Its gates and g nodes sit on
    # one bar, its vref nodes on the strip.
    copies = parts["copies"]
    first_dummy, last_dummy = parts["dummies"]["replica"]
    replica_y0 = channel_y1 + REPLICA_CLEARANCE
    copy_nets = ["vref" if k % 2 == 0 else "g" for k in range(copies + 1)]
    shared_end = copy_nets[-1] == "vref"
    replica_nets = ["vref"] + copy_nets + (["vref"] if shared_end else [])
    replica_gates = [first_dummy] + [parts["replica"]] * copies + ([last_dummy] if shared_end else [])
    replica = series_row(drawing, 0.0, replica_y0, replica_nets, replica_gates, [True] * len(replica_nets))
    replica_rows = [replica] if shared_end else [replica, dummy_island(drawing, replica, last_dummy)]
    span = span_of(replica_rows)
    drawing.rect(tech.PSDM, Box(span.x0 - IMPLANT_ENCLOSE, replica_y0 - TAP_SPACE / 2,
                                span.x1 + IMPLANT_ENCLOSE, span.y1 + IMPLANT_ENCLOSE))
    replica_strip = tap_strip(drawing, span.x0, span.x1, replica_y0 - TAP_SPACE, tech.NSDM)
    drawing.rect(tech.LVTN, span.grow(LVTN_ENCLOSE))
    replica_bar = gate_bar(drawing, replica, 1, copies, [channel.cx for channel in replica.channels[1:copies + 1]],
                           strip=True)
    for index, net in enumerate(replica_nets):
        if net == "vref":
            drop_to_strip(drawing, replica, index, replica_strip)
        else:
            rise_to_bar(drawing, replica, index, replica_bar)
    tie_dummy(drawing, replica, 0, 0)
    last_row = replica_rows[-1]
    if not shared_end:
        drop_to_strip(drawing, last_row, 0, replica_strip)
        drop_to_strip(drawing, last_row, 1, replica_strip)
    tie_dummy(drawing, last_row, len(last_row.gates) - 1, len(last_row.gates))
    replica_well = [box for row in replica_rows for box in well_boxes(row, replica_strip)]
    draw_well(drawing, replica_well)

    # the replica comes down to the channel clear of the lower rows' rises, g from its bar's strip
    taken = [spot.cx for _, spot in rises]
    reach_g = replica_bar.strip
    g_x = free_x(reach_g.x0 + STUB_CLEARANCE, reach_g.x1 - STUB_CLEARANCE, taken, STUB_CLEARANCE)
    vref_x = free_x(g_x, span.x1 - STUB_CLEARANCE, taken + [g_x], STUB_CLEARANCE)
    falls = [
        ("g", pad(drawing, g_x, replica_bar.strip.cy)),
        ("vref", pad(drawing, vref_x, replica_strip.li.cy)),
    ]

    # channel: met1 stubs onto met2 tracks
    reach = {}
    for net, spot in rises:
        y = tracks[net]
        drawing.rect(tech.MET1, Box(spot.x0, spot.y0, spot.x1, y + VIA_HALF))
        via_pad(drawing, spot.cx, y)
        reach.setdefault(net, []).append(spot.cx)
    for net, spot in falls:
        y = tracks[net]
        drawing.rect(tech.MET1, Box(spot.x0, y - VIA_HALF, spot.x1, spot.y1))
        via_pad(drawing, spot.cx, y)
        reach.setdefault(net, []).append(spot.cx)
    port_x = min(lower.x0, span.x0) - PORT_REACH
    for net, xs in reach.items():
        x0 = port_x if net in RESET_PORTS else min(xs)
        y = tracks[net]
        drawing.rect(tech.MET2, Box(x0 - VIA_HALF, y - VIA_HALF, max(xs) + VIA_HALF, y + VIA_HALF))

    ports = {net: (tech.MET2, port_x, tracks[net]) for net in CHANNEL_NETS if net in RESET_PORTS}
    ports["vdd"] = (tech.MET1, vdd_pad.cx, vdd_pad.cy)
    ports["vss"] = (tech.MET1, vss_pad.cx, vss_pad.cy)
    ports = place_labels(drawing, ports, RESET_PORTS)

    info = {
        "cell": name,
        "kind": "reset",
        "rows": [{"nets": row.nets, "gates": [gate.net for gate in row.gates]}
                 for row in replica_rows + [sink_row, tie_row, end_row, hold_row]],
        "devices": ([device for row in replica_rows for device in device_list(row, "vref")]
                    + [device for row in (sink_row, tie_row, end_row) for device in device_list(row, "vss")]
                    + device_list(hold_row, "vdd")),
        "bbox": drawing.extent.as_list(),
        "ports": ports,
        "wells": [well_info("vref", planned["node"], replica_well, planned),
                  well_info("vdd", "vdd", hold_well, None)],
    }
    return drawing, info
