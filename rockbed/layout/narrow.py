"""Narrow long-channel transistors: series rows on one diffusion, gate bars and tap strips."""

from dataclasses import dataclass, field

import gdstk

from . import tech
from .draw import Box, snap
from .plan import CONTACT_GATE_SPACE, CONTACT_SIDE, TAP_HEIGHT, TAP_SPACE, WELL_ENCLOSE, series_layout

CONTACT_PITCH = tech.LICON_SIZE + tech.LICON_SPACE
LI_DROP = 0.1                                 # li1 below a lone licon, for li.6's area

# nsd.5a and psd.5a at 0.125 rather than tech's 0.13, which would bring psdm within licon.9's
# 0.11 um of a gate bar's poly licon
IMPLANT_ENCLOSE = 0.125

# gate bars. Magic keeps a poly licon 0.235 um from p+ diffusion (licon.9 with psd.5a), and we
# take the same for n+ so that both polarities draw their bars alike.
BAR_CONTACT_SPACE = 0.235
BAR_START = tech.POLY_ENDCAP
LI_POLY_ENCLOSE = 0.08                        # li.5
POLY_LICON_ENCLOSE = 0.05                     # licon.8

TAP_END = tech.LICON_TAP_ENCLOSE

# mcon with met1 around it, large enough for m1.6
PAD_HALF = tech.MCON_SIZE / 2 + 0.075
VIA_HALF = tech.VIA1_SIZE / 2 + tech.MET1_ENCLOSE_VIA1

LVTN_ENCLOSE = tech.LVTN_ENCLOSE_GATE


@dataclass
class Gate:
    net: str
    width: float
    length: float


@dataclass
class SeriesRow:
    y0: float
    nets: list
    gates: list
    channels: list
    nodes: list
    segments: list
    contacts: dict = field(default_factory=dict)
    li: dict = field(default_factory=dict)

    @property
    def box(self):
        extent = self.segments[0]
        for segment in self.segments[1:]:
            extent = extent.union(segment)
        return extent

    def top(self, first, last):
        """Top of the diffusion under gates first to last and the nodes between them."""
        tops = [self.channels[i].y1 for i in range(first, last + 1)]
        tops += [self.nodes[i].y1 for i in range(first + 1, last + 1)]
        return max(tops)


@dataclass
class Bar:
    poly: Box
    contacts: list
    li: list
    strip: Box = None


@dataclass
class TapStrip:
    tap: Box
    li: Box


def column(x0, y0, height):
    """licons at x0 stacked across a band of diffusion from y0, centred."""
    count = int((height - 2 * CONTACT_SIDE - tech.LICON_SIZE) / CONTACT_PITCH + 1e-9) + 1
    span = count * tech.LICON_SIZE + (count - 1) * tech.LICON_SPACE
    start = snap(y0 + (height - span) / 2)
    return [Box(x0, start + k * CONTACT_PITCH, x0 + tech.LICON_SIZE, start + k * CONTACT_PITCH + tech.LICON_SIZE)
            for k in range(count)]


def series_row(drawing, x0, y0, nets, gates, contacted):
    """One diffusion from x0 with the gates in series, bottoms aligned at y0.

    nets names the diffusion nodes, one more than the gates, and contacted says which carry a
    licon. Both ends are contacted. Uncontacted nodes are the poly spacing long. A contacted node
    between gates of unequal width widens beside the wider gate, poly.4 away from the other.
    """
    if len(nets) != len(gates) + 1 or len(contacted) != len(nets):
        raise ValueError("a series row needs one node more than it has gates, each contacted or not")
    if not (contacted[0] and contacted[-1]):
        raise ValueError("both ends of a series row must be contacted")
    for gate in gates:
        if gate.width < tech.GATE_WIDTH_MIN:
            raise ValueError(f"gate width {gate.width} um is under difftap.2's {tech.GATE_WIDTH_MIN} um")
        if gate.length < tech.POLY_WIDTH:
            raise ValueError(f"gate length {gate.length} um is under poly.1a")

    nodes, channels, segments = ([Box(*box) for box in boxes] for boxes in
                                 series_layout(x0, y0, [(gate.width, gate.length) for gate in gates], contacted))
    for segment in segments:
        drawing.rect(tech.DIFF, segment)

    row = SeriesRow(y0, list(nets), list(gates), channels, nodes, segments)
    for channel in channels:
        drawing.rect(tech.POLY, Box(channel.x0, y0 - tech.POLY_ENDCAP, channel.x1, channel.y1 + tech.POLY_ENDCAP))

    # contacts in the narrow band of each contacted node
    for index, node in enumerate(nodes):
        if not contacted[index]:
            continue
        if index == 0:
            lx = channels[0].x0 - CONTACT_GATE_SPACE - tech.LICON_SIZE
        else:
            lx = channels[index - 1].x1 + CONTACT_GATE_SPACE
        widths = [g.width for g in gates[max(index - 1, 0):index + 1]]
        cuts = column(lx, y0, min(widths))
        for cut in cuts:
            drawing.rect(tech.LICON, cut)
        row.contacts[index] = cuts
        li = Box(lx, cuts[0].y0 - LI_DROP, lx + tech.LICON_SIZE, cuts[-1].y1 + LI_POLY_ENCLOSE)
        row.li[index] = drawing.rect(tech.LI1, li)
    return row


def row_implant(drawing, row, implant, bottom=None):
    """nsdm or psdm over every piece of the row's diffusion, down to bottom where a tap strip meets it."""
    for segment in row.segments:
        box = segment.grow(IMPLANT_ENCLOSE)
        if bottom is not None:
            box = Box(box.x0, bottom, box.x1, box.y1)
        drawing.rect(implant, box)


def gate_bar(drawing, row, first, last, contacts, strip=False):
    """A poly bar over gates first to last, above the row, with a poly licon at each x of contacts.

    strip runs li1 along the whole bar and over the contacts of the nodes at its two ends.
    """
    top = row.top(first, last)
    x0, x1 = row.channels[first].x0, row.channels[last].x1
    cut_y0 = top + BAR_CONTACT_SPACE
    cut_y1 = cut_y0 + tech.LICON_SIZE
    poly = drawing.rect(tech.POLY, Box(x0, top + BAR_START, x1, cut_y1 + tech.LICON_POLY_ENCLOSE))
    for index in range(first, last + 1):
        channel = row.channels[index]
        drawing.rect(tech.POLY, Box(channel.x0, channel.y1, channel.x1, poly.y1))

    cuts, lis = [], []
    half = tech.LICON_SIZE / 2
    for cx in contacts:
        if not x0 + half + POLY_LICON_ENCLOSE <= cx <= x1 - half - POLY_LICON_ENCLOSE:
            raise ValueError(f"a poly licon at x {cx:.3f} um lies off the bar from {x0:.3f} to {x1:.3f} um")
        cut = drawing.rect(tech.LICON, Box(cx - half, cut_y0, cx + half, cut_y1))
        drawing.rect(tech.NPC, cut.grow(tech.NPC_ENCLOSE_POLY_LICON))
        cuts.append(cut)
        lis.append(drawing.rect(tech.LI1, cut.grow(LI_POLY_ENCLOSE)))
    bar = Bar(poly, cuts, lis)
    if strip:
        reach = [row.li[index] for index in (first, last + 1) if index in row.li]
        sx0 = min([x0] + [li.x0 for li in reach])
        sx1 = max([x1] + [li.x1 for li in reach])
        bar.strip = drawing.rect(tech.LI1, Box(sx0, cut_y0 - LI_POLY_ENCLOSE, sx1, cut_y1 + LI_POLY_ENCLOSE))
    return bar


def contact_spot(row, first, last, keep_clear, preferred=None):
    """x of one poly licon over gates first to last that stands clear of keep_clear, a list of
    (x, clearance) pairs.

    The centre of the preferred gate is taken where it is clear, and otherwise the place over
    the bar's gates with the most room.
    """
    def room(x):
        return min((abs(x - other) - clearance for other, clearance in keep_clear), default=float("inf"))

    if preferred is not None and room(row.channels[preferred].cx) >= 0:
        return row.channels[preferred].cx
    margin = tech.LICON_SIZE / 2 + POLY_LICON_ENCLOSE
    ordered = sorted(other for other, _ in keep_clear)
    best = None
    for index in range(first, last + 1):
        channel = row.channels[index]
        low, high = channel.x0 + margin, channel.x1 - margin
        if low > high:
            continue
        candidates = {low, high, channel.cx}
        candidates |= {min(max((a + b) / 2, low), high) for a, b in zip(ordered, ordered[1:])}
        for x in candidates:
            if best is None or room(x) > room(best):
                best = x
    if best is None or room(best) < 0:
        raise ValueError(f"no place for a poly licon over gates {first} to {last} stands clear of "
                         f"the contacts beside it")
    return snap(best)


def tap_strip(drawing, x0, x1, top, implant):
    """A contacted tap from x0 to x1 with its top edge at top, li1 along it."""
    tap = drawing.rect(tech.TAP, Box(x0, top - TAP_HEIGHT, x1, top))
    count = int((tap.width - 2 * TAP_END - tech.LICON_SIZE) / CONTACT_PITCH + 1e-9) + 1
    if count < 1:
        raise ValueError(f"a tap strip {tap.width} um long has no room for a licon")
    span = count * tech.LICON_SIZE + (count - 1) * tech.LICON_SPACE
    start = snap(tap.cx - span / 2)
    for k in range(count):
        cx0 = start + k * CONTACT_PITCH
        drawing.rect(tech.LICON, Box(cx0, tap.y0 + CONTACT_SIDE, cx0 + tech.LICON_SIZE, tap.y1 - CONTACT_SIDE))
    li = drawing.rect(tech.LI1, Box(x0, tap.y0 + CONTACT_SIDE - LI_POLY_ENCLOSE,
                                    x1, tap.y1 - CONTACT_SIDE + LI_POLY_ENCLOSE))
    junction = top + TAP_SPACE / 2
    drawing.rect(implant, Box(x0 - IMPLANT_ENCLOSE, tap.y0 - IMPLANT_ENCLOSE, x1 + IMPLANT_ENCLOSE, junction))
    return TapStrip(tap, li)


def strip_under(drawing, row, implant):
    """The tap strip along the bottom of a row, with the row's implant meeting it halfway."""
    extent = row.box
    return tap_strip(drawing, extent.x0, extent.x1, row.y0 - TAP_SPACE, implant)


def drop_to_strip(drawing, row, index, strip):
    """li1 from a node's contacts down onto the tap strip's li1."""
    li = row.li[index]
    return drawing.rect(tech.LI1, Box(li.x0, strip.li.y0, li.x1, li.y1))


def rise_to_bar(drawing, row, index, bar):
    """li1 from a node's contacts up onto the bar's li1 strip."""
    if bar.strip is None:
        raise ValueError("the bar has no li1 strip to join")
    li = row.li[index]
    return drawing.rect(tech.LI1, Box(li.x0, li.y0, li.x1, bar.strip.y1))


def pad(drawing, x, y):
    """An mcon at (x, y) on li1 that is already there, with met1 around it."""
    half = tech.MCON_SIZE / 2
    drawing.rect(tech.MCON, Box(x - half, y - half, x + half, y + half))
    return drawing.rect(tech.MET1, Box(x - PAD_HALF, y - PAD_HALF, x + PAD_HALF, y + PAD_HALF))


def node_pad(drawing, row, index):
    cuts = row.contacts[index]
    x = cuts[0].cx
    y = (cuts[0].cy + cuts[-1].cy) / 2
    return pad(drawing, x, y)


def bar_pad(drawing, bar):
    cut = bar.contacts[0]
    return pad(drawing, cut.cx, cut.cy)


def via_pad(drawing, x, y):
    """via1 at (x, y) with met1 and met2 around it."""
    half = tech.VIA1_SIZE / 2
    drawing.rect(tech.VIA1, Box(x - half, y - half, x + half, y + half))
    around = Box(x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
    drawing.rect(tech.MET1, around)
    drawing.rect(tech.MET2, around)
    return around


def well_boxes(row, strip):
    """The n-well around a row and its tap strip, as boxes that merge."""
    boxes = [segment.grow(WELL_ENCLOSE) for segment in row.segments]
    boxes.append(strip.tap.grow(WELL_ENCLOSE))
    return boxes


def draw_well(drawing, boxes):
    for box in boxes:
        drawing.rect(tech.NWELL, box)


def merged_outline(boxes):
    """Area (um2) and perimeter (um) of the union of boxes, which must form one piece."""
    polygons = gdstk.boolean([gdstk.rectangle((b.x0, b.y0), (b.x1, b.y1)) for b in boxes], [], "or")
    if len(polygons) != 1:
        raise ValueError(f"the well's boxes form {len(polygons)} pieces, not one")
    return round(polygons[0].area(), 4), round(polygons[0].perimeter(), 4)


def lvtn_over(drawing, row):
    return drawing.rect(tech.LVTN, row.box.grow(LVTN_ENCLOSE))
