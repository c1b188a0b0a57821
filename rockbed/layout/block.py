"""The whole preamplifier: its cells placed about the input pair and wired in met1 and met2.

The OTA sits on top with its input pair at its lower edge. Both input nets drop straight down from
the pair between the two halves of the feedback network, the reference side (C2ref, its chain, C1ref)
on the left and the feedback side (C2, its chain, C1) mirrored on the right, and end on the C1 top
plates. The reset bias and the inverter sit in a band under the C1 arrays. Channel wires run as met1
verticals and met2 horizontals, so that two nets only ever cross on different layers.
"""

from . import tech
from .draw import Box, Drawing, place, snap
from .primitives import plate_down, via1_stack

BLOCK_PORTS = ["vdd", "vss", "vin", "vinref", "vref", "ibias", "rst", "out"]
INNER_NETS = ["inp", "inn"]

LINE = 0.5            # signal wires
SUPPLY = 1.0          # supply wires
PITCH = 1.2           # channel tracks
EDGE_GAP = 1.0        # a cell's edge to the input line beside it
INPUT_PITCH = 2.0     # the two input lines
BAND_GAP = 2.0        # between the OTA and the C2 arrays
CHAIN_TRACKS = 5.8    # above a chain cell, for its driven and swg wires
UNDER_CHAIN = 1.6     # the chain's gate wire under it
C1_GAP = 4.0          # chains to the C1 arrays
RESET_GAP = 2.0       # C1 arrays to the reset band
CLEARANCE = 0.15      # between two nets on one metal


class Wires:
    """Wires by net: met1 verticals and met2 horizontals, with via1 at every corner."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.vertical = []
        self.horizontal = []

    @staticmethod
    def _overlap(a, b, gap):
        return a.x0 - gap < b.x1 and b.x0 - gap < a.x1 and a.y0 - gap < b.y1 and b.y0 - gap < a.y1

    def _add(self, shapes, layer, box, net):
        for other, other_net in shapes:
            if other_net != net and self._overlap(box, other, CLEARANCE):
                raise ValueError(f"a {'met1' if layer == tech.MET1 else 'met2'} wire of {net} would touch "
                                 f"{other_net} at {box.as_list()}")
        shapes.append((box, net))
        return self.drawing.rect(layer, box)

    def m2(self, net, box):
        return self._add(self.horizontal, tech.MET2, box, net)

    def h(self, net, x0, x1, y, width=LINE):
        return self._add(self.horizontal, tech.MET2, Box(x0, y - width / 2, x1, y + width / 2), net)

    def v(self, net, x, y0, y1, width=LINE):
        return self._add(self.vertical, tech.MET1, Box(x - width / 2, y0, x + width / 2, y1), net)

    def via(self, net, x, y, width=LINE):
        """A met1 vertical at x meets a met2 horizontal at y."""
        box = Box(x - width / 2, y - width / 2, x + width / 2, y + width / 2)
        self._add(self.vertical, tech.MET1, box, net)
        self._add(self.horizontal, tech.MET2, box, net)
        via1_stack(self.drawing, box)
        return box


def boxed(values):
    return Box(*values)


class Placed:
    """A cell copied into the block: where its boxes and ports land."""

    def __init__(self, drawing, part, dx, dy, mirror=False):
        self.info = part[1]
        self.dx, self.dy, self.mirror = snap(dx), snap(dy), mirror
        self.extent = drawing.copy_shapes(part[0], dx, dy, mirror)

    def box(self, values):
        return place(boxed(values), self.dx, self.dy, self.mirror)

    def point(self, x, y):
        return (self.dx - x if self.mirror else x + self.dx), y + self.dy

    def port(self, net):
        return self.point(*self.info["ports"][net])


def pad_of(point, half=0.16):
    x, y = point
    return Box(x - half, y - half, x + half, y + half)


def drop_via(drawing, pad):
    """via1 onto a met1 pad of a cell, with met2 over it."""
    drawing.rect(tech.MET2, pad)
    drawing.cuts(tech.VIA1, pad, tech.VIA1_SIZE, tech.VIA1_SPACE, 0.08)
    return pad


def frame_tap(drawing, frame, side, y, wires, net="vss"):
    """via2 from one side of a MIM array's met3 frame down to a met2 landing."""
    if side == "left":
        band = Box(frame.x0, y - 0.5, frame.x0 + 1.2, y + 0.5)
    else:
        band = Box(frame.x1 - 1.2, y - 0.5, frame.x1, y + 0.5)
    drawing.cuts(tech.VIA2, band, tech.VIA2_SIZE, tech.VIA2_SPACE, tech.MET2_ENCLOSE_VIA2)
    return wires.m2(net, band)


def draw_block(parts, name="preamp"):
    """parts maps each cell's name to its (drawing, info); the block copies them flat."""
    drawing = Drawing(name)
    wires = Wires(drawing)

    # OTA at the origin, its lower edge at y = 0
    ota = Placed(drawing, parts["preamp_ota"], 0.0, 0.0)
    inp_exit, inn_exit = ota.port("inp"), ota.port("inn")
    if not inp_exit[1] > inn_exit[1]:
        raise ValueError("the block expects the OTA's inp exit above its inn exit")
    exit_x = min(inp_exit[0], inn_exit[0]) - 0.5
    x_inn = exit_x - EDGE_GAP - LINE / 2
    x_inp = x_inn - INPUT_PITCH
    left_edge = x_inp - LINE / 2 - EDGE_GAP
    right_edge = x_inn + LINE / 2 + EDGE_GAP

    # C2 arrays under the OTA, top plates facing the input lines
    c2_info = parts["preamp_c2"][1]
    c2_box = boxed(c2_info["bbox"])
    c2_y = -BAND_GAP - c2_box.y1
    c2ref = Placed(drawing, parts["preamp_c2"], left_edge - c2_box.x1, c2_y)
    c2 = Placed(drawing, parts["preamp_c2"], right_edge + c2_box.x1, c2_y, mirror=True)
    c2_bottom = c2ref.extent.y0

    # chains under them
    ref_info = parts["preamp_pseudo_ref"][1]
    chain_y = c2_bottom - CHAIN_TRACKS - boxed(ref_info["bbox"]).y1
    chain_ref = Placed(drawing, parts["preamp_pseudo_ref"], left_edge - boxed(ref_info["bbox"]).x1, chain_y)
    chain_info = parts["preamp_pseudo"][1]
    chain = Placed(drawing, parts["preamp_pseudo"], right_edge - boxed(chain_info["bbox"]).x0, chain_y)
    chain_bottom = min(chain_ref.extent.y0, chain.extent.y0)
    under_chain = chain_bottom - UNDER_CHAIN

    # C1 arrays
    c1_info = parts["preamp_c1"][1]
    c1_box = boxed(c1_info["bbox"])
    c1_y = under_chain - C1_GAP - c1_box.y1
    c1ref = Placed(drawing, parts["preamp_c1"], left_edge - c1_box.x1, c1_y)
    c1 = Placed(drawing, parts["preamp_c1"], right_edge + c1_box.x1, c1_y, mirror=True)

    # reset band: the reset cell's port end at the left edge of C1ref, the inverter left of it
    reset_info = parts["preamp_reset"][1]
    reset_box = boxed(reset_info["bbox"])
    reset_y = c1ref.extent.y0 - RESET_GAP - reset_box.y1
    reset = Placed(drawing, parts["preamp_reset"], c1ref.extent.x0 - reset_box.x0 + 0.6, reset_y)

    # channels left and right of the arrays, and rails under the reset band
    left_x = min(c1ref.extent.x0, ota.extent.x0, reset.extent.x0) - 1.0
    tracks = {net: left_x - (index + 0.5) * PITCH
              for index, net in enumerate(["vpr", "vref", "swg", "rst", "ibias"])}
    tracks["vdd"] = tracks["ibias"] - PITCH - 0.25
    tracks["vss"] = tracks["vdd"] - PITCH - 0.5
    right_x = max(c1.extent.x1, ota.extent.x1) + 1.0
    right = {"vpr": right_x + 0.5 * PITCH, "vss": right_x + 1.5 * PITCH + 0.25}
    floor = reset.extent.y0
    rails = {"vpr": floor - 1.5, "vdd": floor - 3.0, "vss": floor - 4.8}

    # input lines, inn run up beside inp's exit so that both are as long
    inp_line_top = inp_exit[1] + LINE / 2
    c1_ports = {"inp": c1ref.box(c1_info["port_boxes"]["top"]), "inn": c1.box(c1_info["port_boxes"]["top"])}
    bottoms = {net: c1_ports[net].cy - LINE / 2 for net in INNER_NETS}
    wires.m2("inp", Box(x_inp - LINE / 2, bottoms["inp"], x_inp + LINE / 2, inp_line_top))
    wires.m2("inn", Box(x_inn - LINE / 2, bottoms["inn"], x_inn + LINE / 2, inp_exit[1] - 1.0))
    wires.m2("inp", Box(x_inp - LINE / 2, inp_exit[1] - LINE / 2, exit_x + 0.6, inp_exit[1] + LINE / 2))
    wires.m2("inn", Box(x_inn - LINE / 2, inn_exit[1] - LINE / 2, exit_x + 0.6, inn_exit[1] + LINE / 2))

    # top plates down to met2 and onto the lines
    plates = [("inp", c2ref, "left", c2_info), ("inn", c2, "right", c2_info),
              ("inp", c1ref, "left", c1_info), ("inn", c1, "right", c1_info)]
    for net, cell, array_side, info in plates:
        port = cell.box(info["port_boxes"]["top"])
        far = plate_down(drawing, port, array_side)
        x_line = x_inp if net == "inp" else x_inn
        wires.m2(net, Box(min(far.x0, x_line), port.cy - LINE / 2, max(far.x1, x_line), port.cy + LINE / 2))

    # chain inputs onto the lines
    for net, cell, x_line in (("inp", chain_ref, x_inp), ("inn", chain, x_inn)):
        x, y = cell.port("input")
        drop_via(drawing, pad_of((x, y)))
        wires.m2(net, Box(min(x, x_line) - 0.16, y - 0.16, max(x, x_line) + 0.16, y + 0.16))

    # out: the OTA's trunk down past C2 to the feedback chain's driven end
    out_x, out_y = ota.port("out")
    width = parts["preamp_ota"][1]["trunk_width"]
    driven = chain.port("driven")
    wires.v("out", out_x, driven[1] - LINE / 2, out_y + 0.5, width=width)
    c2_bot = c2.box(c2_info["port_boxes"]["bot"])
    wires.h("out", c2_bot.x0, out_x, c2_bot.cy)
    wires.via("out", out_x, c2_bot.cy)
    drop_via(drawing, pad_of(driven))
    wires.h("out", driven[0] - 0.16, out_x, driven[1], width=0.32)
    wires.via("out", out_x, driven[1])

    # feedback chain's gates: under the chain to the right channel, down to the rail, along it
    # to the left channel and up to the reset cell
    x, y = chain.port("vpr")
    wires.v("vpr", x, under_chain, y + 0.16, width=0.32)
    wires.via("vpr", x, under_chain)
    wires.h("vpr", x, right["vpr"], under_chain)
    wires.via("vpr", right["vpr"], under_chain)
    wires.v("vpr", right["vpr"], rails["vpr"], under_chain)
    wires.via("vpr", right["vpr"], rails["vpr"])
    wires.h("vpr", tracks["vpr"], right["vpr"], rails["vpr"])
    wires.via("vpr", tracks["vpr"], rails["vpr"])

    # the reset cell's port lines out to their tracks, each turning up or down there
    line_end = {net: reset.port(net) for net in ("vref", "ibias", "rst", "swg", "vpr")}
    for net, (x, y) in line_end.items():
        wires.h(net, tracks[net], x + 0.3, y, width=0.32)
        wires.via(net, tracks[net], y, width=0.4)
    wires.v("vpr", tracks["vpr"], rails["vpr"], line_end["vpr"][1])

    # reference chain: driven and swg up over it, its gates (vdd) under it
    x, y = chain_ref.port("driven")
    y_driven = chain_y + CHAIN_TRACKS - 1.2 - 0.16
    wires.v("vref", x, y - 0.16, y_driven, width=0.32)
    wires.via("vref", x, y_driven, width=0.4)
    wires.h("vref", tracks["vref"], x, y_driven)
    x, y = chain_ref.port("swg")
    y_swg = y_driven - 1.1
    wires.v("swg", x, y - 0.16, y_swg, width=0.32)
    wires.via("swg", x, y_swg, width=0.4)
    wires.h("swg", tracks["swg"], x, y_swg)
    x, y = chain_ref.port("vpr")
    wires.v("vdd", x, under_chain, y + 0.16, width=0.32)
    wires.via("vdd", x, under_chain)
    wires.h("vdd", tracks["vdd"], x, under_chain)

    # C2ref's lower plate on vref
    bot = c2ref.box(c2_info["port_boxes"]["bot"])
    wires.h("vref", tracks["vref"], bot.x1, bot.cy)
    top = max(bot.cy, y_driven)
    for net, y in (("vref", bot.cy), ("vref", y_driven), ("swg", y_swg)):
        wires.via(net, tracks[net], y)
    wires.v("vref", tracks["vref"], line_end["vref"][1], top)

    # ibias from the OTA's exit down to the reset cell
    x, y = ota.port("ibias")
    wires.h("ibias", tracks["ibias"], x + 0.3, y, width=0.32)
    wires.via("ibias", tracks["ibias"], y, width=0.4)
    wires.v("ibias", tracks["ibias"], line_end["ibias"][1], y)

    # supplies: tracks down the left and right, rails along the bottom
    for net in ("vdd", "vss"):
        pad = ota.box(parts["preamp_ota"][1]["pads"][net])
        wires.h(net, tracks[net], pad.x1, pad.cy, width=SUPPLY)
        wires.via(net, tracks[net], pad.cy, width=SUPPLY)
        wires.v(net, tracks[net], rails["vss"] - SUPPLY - 5.0, pad.cy, width=SUPPLY)
        wires.via(net, tracks[net], rails[net], width=SUPPLY)
    wires.via("vdd", tracks["vdd"], under_chain, width=SUPPLY)

    frame_levels = {"c2": c2_box.y0 + 0.75 * (c2_box.y1 - c2_box.y0), "c1": c1_box.cy}
    taps = [(c2ref, "left", frame_levels["c2"], c2_info), (c1ref, "left", frame_levels["c1"], c1_info),
            (c2, "right", frame_levels["c2"], c2_info), (c1, "right", frame_levels["c1"], c1_info)]
    top_right = None
    for cell, side, level, info in taps:
        frame = cell.box(info["frame"])
        y = level + cell.dy
        band = frame_tap(drawing, frame, side, y, wires)
        if side == "left":
            wires.h("vss", tracks["vss"], band.x1, y)
            wires.via("vss", tracks["vss"], y, width=SUPPLY)
        else:
            wires.h("vss", band.x0, right["vss"], y)
            wires.via("vss", right["vss"], y, width=SUPPLY)
            top_right = y if top_right is None else max(top_right, y)
    wires.v("vss", right["vss"], rails["vss"], top_right, width=SUPPLY)
    wires.via("vss", right["vss"], rails["vss"], width=SUPPLY)
    wires.h("vss", tracks["vss"], right["vss"], rails["vss"], width=SUPPLY)

    # the reset cell's supply pads down to the rails
    for net in ("vdd", "vss"):
        x, y = reset.port(net)
        wires.v(net, x, rails[net], y + 0.16, width=0.32)
        wires.via(net, x, rails[net], width=0.4)
        wires.h(net, tracks[net], x, rails[net], width=SUPPLY if net == "vss" else LINE)

    # ports
    vin, vinref = c1.box(c1_info["port_boxes"]["bot"]), c1ref.box(c1_info["port_boxes"]["bot"])
    labels = {
        "vdd": (tech.MET1, tracks["vdd"], (rails["vdd"] + under_chain) / 2),
        "vss": (tech.MET1, tracks["vss"], (rails["vss"] + under_chain) / 2),
        "vref": (tech.MET1, tracks["vref"], (line_end["vref"][1] + top) / 2),
        "ibias": (tech.MET1, tracks["ibias"], (line_end["ibias"][1] + under_chain) / 2),
        "vin": (tech.MET2, vin.cx, vin.cy),
        "vinref": (tech.MET2, vinref.cx, vinref.cy),
        "out": (tech.MET1, out_x, (c2_bot.cy + out_y) / 2),
        "inp": (tech.MET2, x_inp, (bottoms["inp"] + inp_line_top) / 2),
        "inn": (tech.MET2, x_inn, (bottoms["inn"] + inp_exit[1]) / 2),
    }
    inv = inverter(drawing, parts, wires, tracks, rails["vss"] - SUPPLY)
    swg_port = inv.box(parts["preamp_inv"][1]["ports"]["swg"])
    wires.v("swg", tracks["swg"], swg_port.cy, y_swg)
    rst_port = inv.box(parts["preamp_inv"][1]["ports"]["rst"])
    wires.v("rst", tracks["rst"], rst_port.cy, line_end["rst"][1])
    labels["rst"] = (tech.MET1, tracks["rst"], (rst_port.cy + line_end["rst"][1]) / 2)
    for net, (layer, x, y) in labels.items():
        drawing.label(layer, net, x, y)

    info = {
        "cell": name,
        "kind": "block",
        "bbox": drawing.extent.as_list(),
        "ports": {net: [x, y] for net, (_, x, y) in labels.items()},
        "inputs": INNER_NETS,
        "placed": {label: cell.extent.as_list() for label, cell in
                   (("ota", ota), ("c2ref", c2ref), ("c2", c2), ("pseudo_ref", chain_ref), ("pseudo", chain),
                    ("c1ref", c1ref), ("c1", c1), ("reset", reset))},
    }
    return drawing, info


def inverter(drawing, parts, wires, tracks, floor):
    """The reset inverter left of the channel under the rails, mirrored so that rst and swg face it."""
    info = parts["preamp_inv"][1]
    box = boxed(info["bbox"])
    dx = tracks["vss"] - SUPPLY / 2 - 2.0 + box.x0
    cell = Placed(drawing, parts["preamp_inv"], dx, floor - 0.5 - box.y1, mirror=True)
    for net in ("rst", "swg", "vdd", "vss"):
        port = cell.box(info["ports"][net])
        wires.h(net, port.x0, tracks[net], port.cy, width=min(port.height, SUPPLY))
        wires.via(net, tracks[net], port.cy, width=SUPPLY if net in ("vdd", "vss") else LINE)
    return cell
