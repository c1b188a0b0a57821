"""Device-level generators: transistor rows, gate straps, tap rings and MIM arrays."""

from dataclasses import dataclass, field

from . import tech
from .draw import Box
from .plan import islands, row_nets

# contacted diffusion between two gates, and the strip of li1 and met1 on it
SD_WIDTH = 0.6
STRIP_LI = 0.33
STRIP_MET1 = 0.33
STRIP_END = 0.12
CONTACT_END = 0.2

# gate head beyond the diffusion edge
HEAD_LENGTH = 0.65
HEAD_CUT_FROM = 0.27
HEAD_STRAP = (0.295, 0.625)
HEAD_MET1 = (0.295, 0.625)

RING_WIDTH = 0.6
RING_LI_INSET = 0.135
RING_MET1_INSET = 0.14

# diffusion between two islands of one row, difftap.3 with a little to spare
ISLAND_GAP = 0.3
# a well tap column between two islands of one row, TAP_GAP from the diffusion on each side.
# Both stay small, so the islands on either side stand under 1 um apart and still read as
# one row with its dummies at the ends.
TAP_COLUMN = 0.4
TAP_GAP = 0.28


@dataclass
class Row:
    diff: Box
    fingers: list
    strips: list
    nets: list
    gates: list
    length: float
    width: float
    islands: list = field(default_factory=list)
    ends: list = field(default_factory=list)
    taps: list = field(default_factory=list)


def mos_row(drawing, x0, y0, gates, diffs, width, length):
    """One diffusion with a poly finger per entry of gates and a contacted strip per entry of diffs.

    The contacts run the whole finger width in licon, li1, mcon and met1. Implants and the
    threshold layer are left to the caller, who knows what else the row sits beside.
    """
    if len(diffs) != len(gates) + 1:
        raise ValueError("a row needs one diffusion net more than it has gates")
    if width < tech.GATE_WIDTH_MIN:
        raise ValueError(f"finger width {width} um is under difftap.2")
    pitch = length + SD_WIDTH
    total = len(gates) * length + len(diffs) * SD_WIDTH
    diff = drawing.rect(tech.DIFF, Box(x0, y0, x0 + total, y0 + width))

    fingers = []
    for index in range(len(gates)):
        fx = x0 + SD_WIDTH + index * pitch
        fingers.append(Box(fx, y0, fx + length, y0 + width))
        drawing.rect(tech.POLY, Box(fx, y0 - tech.POLY_ENDCAP, fx + length, y0 + width + tech.POLY_ENDCAP))

    strips = []
    for index in range(len(diffs)):
        sx = x0 + index * pitch
        strip = Box(sx, y0, sx + SD_WIDTH, y0 + width)
        strips.append(strip)
        cx = strip.cx
        drawing.cuts(tech.LICON, Box(cx - 0.2, y0 + CONTACT_END - 0.03, cx + 0.2, y0 + width - CONTACT_END + 0.03),
                     tech.LICON_SIZE, tech.LICON_SPACE, 0.1)
        drawing.rect(tech.LI1, Box(cx - STRIP_LI / 2, y0 + STRIP_END, cx + STRIP_LI / 2, y0 + width - STRIP_END))
        drawing.cuts(tech.MCON, Box(cx - 0.2, y0 + CONTACT_END - 0.03, cx + 0.2, y0 + width - CONTACT_END + 0.03),
                     tech.MCON_SIZE, tech.MCON_SPACE, 0.1)
        drawing.rect(tech.MET1, Box(cx - STRIP_MET1 / 2, y0 + 0.14, cx + STRIP_MET1 / 2, y0 + width - 0.14))
    ends = [(index, index + 1) for index in range(len(gates))]
    return Row(diff, fingers, strips, list(diffs), list(gates), length, width, [diff], ends)


def finger_row(drawing, x0, y0, fingers, gap=ISLAND_GAP, taps_after=()):
    """A row of plan fingers, one diffusion for each island and gap um between islands.

    The diffusion also splits after each finger in taps_after, leaving room for a tap column
    (row.taps) between two strips of the same net. ends[i] of the result gives the strips on
    the left and right of finger i.
    """
    sizes = {(finger["width"], finger["length"]) for finger in fingers}
    if len(sizes) != 1:
        raise ValueError("the fingers of one row must share their width and length")
    width, length = sizes.pop()
    runs = []
    for run in islands(fingers):
        runs.append([])
        for index in run:
            runs[-1].append(index)
            if index in taps_after and index != run[-1]:
                runs.append([])
    parts, taps = [], []
    x = x0
    for run in runs:
        # two neighbours on one net only split for a tap
        if parts and parts[-1].nets[-1] == fingers[run[0]]["left"]:
            x = parts[-1].diff.x1 + TAP_GAP
            taps.append(Box(x, y0, x + TAP_COLUMN, y0 + width))
            x += TAP_COLUMN + TAP_GAP
        part = mos_row(drawing, x, y0, [fingers[index]["gate"] for index in run], row_nets(fingers, run),
                       width, length)
        parts.append(part)
        x = part.diff.x1 + gap

    diff = Box(parts[0].diff.x0, y0, parts[-1].diff.x1, y0 + width)
    row = Row(diff, [], [], [], [], length, width)
    for part in parts:
        offset = len(row.strips)
        row.fingers += part.fingers
        row.gates += part.gates
        row.ends += [(left + offset, right + offset) for left, right in part.ends]
        row.strips += part.strips
        row.nets += part.nets
        row.islands.append(part.diff)
    row.taps = taps
    return row


def tap_column(drawing, tap, implant):
    """A contacted tap the height of a row, in li1 and met1 like a diffusion strip."""
    drawing.rect(tech.TAP, tap)
    drawing.rect(implant, Box(tap.x0 - TAP_GAP / 2, tap.y0 - tech.IMPLANT_ENCLOSE,
                              tap.x1 + TAP_GAP / 2, tap.y1 + tech.IMPLANT_ENCLOSE))
    cx = tap.cx
    zone = Box(cx - 0.2, tap.y0 + CONTACT_END - 0.03, cx + 0.2, tap.y1 - CONTACT_END + 0.03)
    drawing.cuts(tech.LICON, zone, tech.LICON_SIZE, tech.LICON_SPACE, 0.1)
    drawing.rect(tech.LI1, Box(cx - STRIP_LI / 2, tap.y0 + STRIP_END, cx + STRIP_LI / 2, tap.y1 - STRIP_END))
    drawing.cuts(tech.MCON, zone, tech.MCON_SIZE, tech.MCON_SPACE, 0.1)
    drawing.rect(tech.MET1, Box(cx - STRIP_MET1 / 2, tap.y0 + 0.14, cx + STRIP_MET1 / 2, tap.y1 - 0.14))
    return tap


def strip_reach(drawing, strip, y):
    """Run a strip's met1 on from the diffusion to y, above or below the row."""
    half = STRIP_MET1 / 2
    if y > strip.cy:
        return drawing.rect(tech.MET1, Box(strip.cx - half, strip.y1 - 0.3, strip.cx + half, y))
    return drawing.rect(tech.MET1, Box(strip.cx - half, y, strip.cx + half, strip.y0 + 0.3))


def strip_bus(drawing, strips, yc, x0, x1, height=1.0):
    """A met2 bus from x0 to x1 across a row, with via1 onto each of strips."""
    bus = drawing.rect(tech.MET2, Box(x0, yc - height / 2, x1, yc + height / 2))
    for strip in strips:
        drawing.cuts(tech.VIA1, Box(strip.cx - STRIP_MET1 / 2, bus.y0, strip.cx + STRIP_MET1 / 2, bus.y1),
                     tech.VIA1_SIZE, tech.VIA1_SPACE, tech.MET1_ENCLOSE_VIA1)
    return bus


def gate_heads(drawing, row, indices, side):
    """Extend the named fingers beyond the diffusion with a contacted poly head.

    Returns the box that the licon row occupies, for the strap that joins the heads.
    """
    edge = row.diff.y1 if side == "top" else row.diff.y0
    sign = 1 if side == "top" else -1
    heads = []
    for index in indices:
        finger = row.fingers[index]
        poly = Box(finger.x0, edge, finger.x1, edge + sign * HEAD_LENGTH)
        drawing.rect(tech.POLY, poly)
        cut_zone = Box(finger.x0, edge + sign * HEAD_CUT_FROM, finger.x1, edge + sign * HEAD_LENGTH)
        heads.extend(drawing.cuts(tech.LICON, cut_zone, tech.LICON_SIZE, tech.LICON_SPACE,
                                  tech.LICON_POLY_ENCLOSE))
    return heads


def head_strap(drawing, row, x0, x1, side, met1=True, npc_span=None):
    """npc, li1 and optionally mcon and met1 along a row's gate heads, from x0 to x1.

    npc_span limits the npc to the heads where the li1 runs on to a tap, whose licons
    must stay clear of npc.
    """
    edge = row.diff.y1 if side == "top" else row.diff.y0
    sign = 1 if side == "top" else -1
    lo, hi = HEAD_STRAP
    li = drawing.rect(tech.LI1, Box(x0, edge + sign * lo, x1, edge + sign * hi))
    nx0, nx1 = npc_span if npc_span else (x0, x1)
    npc = Box(nx0 - 0.02, edge + sign * (lo - 0.02), nx1 + 0.02, edge + sign * (hi + 0.02))
    drawing.rect(tech.NPC, npc)
    if not met1:
        return li
    mlo, mhi = HEAD_MET1
    metal = drawing.rect(tech.MET1, Box(x0, edge + sign * mlo, x1, edge + sign * mhi))
    drawing.cuts(tech.MCON, li, tech.MCON_SIZE, tech.MCON_SPACE, 0.075)
    return metal


def via1_stack(drawing, box):
    """via1 cuts in box, with met1 and met2 drawn over the whole box."""
    drawing.rect(tech.MET1, box)
    drawing.rect(tech.MET2, box)
    return drawing.cuts(tech.VIA1, box, tech.VIA1_SIZE, tech.VIA1_SPACE, tech.MET1_ENCLOSE_VIA1)


@dataclass
class Ring:
    inner: Box
    outer: Box
    met1: list = field(default_factory=list)
    sides: list = field(default_factory=list)


def ring_sides(inner, outer):
    return [
        Box(outer.x0, outer.y0, outer.x1, inner.y0),
        Box(outer.x0, inner.y1, outer.x1, outer.y1),
        Box(outer.x0, inner.y0, inner.x0, inner.y1),
        Box(inner.x1, inner.y0, outer.x1, inner.y1),
    ]


def tap_ring(drawing, inner, implant, well=None, width=RING_WIDTH, well_margin=0.5):
    """A closed tap ring whose inner edge is inner, contacted all round up to met1.

    implant is tech.PSDM for a substrate ring or tech.NSDM for a well ring, which also
    needs well = tech.NWELL.
    """
    outer = inner.grow(width)
    ring = Ring(inner, outer)
    for side in ring_sides(inner, outer):
        drawing.rect(tech.TAP, side)
        ring.sides.append(side)
    for side in ring_sides(inner.grow(-tech.IMPLANT_ENCLOSE), outer.grow(tech.IMPLANT_ENCLOSE)):
        drawing.rect(implant, side)
    if well is not None:
        for side in ring_sides(inner.grow(-well_margin), outer.grow(well_margin)):
            drawing.rect(well, side)

    # licons run along each side; the left and right sides stop short of the corners. Every
    # licon must lie wholly under li1, because Magic reads a tap contact only where both are.
    li_inner, li_outer = inner.grow(RING_LI_INSET), outer.grow(-RING_LI_INSET)
    for index, side in enumerate(ring_sides(inner, outer)):
        if index < 2:
            side = Box(li_outer.x0, side.y0, li_outer.x1, side.y1)
        drawing.cuts(tech.LICON, side, tech.LICON_SIZE, tech.LICON_SPACE, tech.LICON_TAP_ENCLOSE)

    for side in ring_sides(li_inner, li_outer):
        drawing.rect(tech.LI1, side)
    m1_inner, m1_outer = inner.grow(RING_MET1_INSET), outer.grow(-RING_MET1_INSET)
    for side in ring_sides(m1_inner, m1_outer):
        ring.met1.append(drawing.rect(tech.MET1, side))
    for index, side in enumerate(ring_sides(li_inner, li_outer)):
        if index >= 2:
            side = Box(side.x0, side.y0 + tech.MCON_SPACE, side.x1, side.y1 - tech.MCON_SPACE)
        drawing.cuts(tech.MCON, side, tech.MCON_SIZE, tech.MCON_SPACE, 0.075)
    return ring


def ring_pad(drawing, ring, side, centre, reach=0.5, length=1.0):
    """A via1 landing on one side of a ring, centred at centre along it.

    The ring's met1 is too narrow for via1, so the pad runs on reach um off the ring, into it
    for a side given as "left-in" or out of it for "left-out" (likewise right, bottom, top).
    """
    name, direction = side.split("-")
    inner, outer = ring.inner, ring.outer
    inset = RING_MET1_INSET
    half = length / 2
    if name in ("left", "right"):
        band = (outer.x0 + inset, inner.x0 - inset) if name == "left" else (inner.x1 + inset, outer.x1 - inset)
        rightward = (name == "left") == (direction == "in")
        x0, x1 = (band[0], band[1] + reach) if rightward else (band[0] - reach, band[1])
        box = Box(x0, centre - half, x1, centre + half)
    else:
        band = (outer.y0 + inset, inner.y0 - inset) if name == "bottom" else (inner.y1 + inset, outer.y1 - inset)
        upward = (name == "bottom") == (direction == "in")
        y0, y1 = (band[0], band[1] + reach) if upward else (band[0] - reach, band[1])
        box = Box(centre - half, y0, centre + half, y1)
    via1_stack(drawing, box)
    return box


# MIM units

# gap from the dummy units to the met3 frame around them
FRAME_CLEARANCE = tech.MAGIC_CAPM_SPACE_MET3 + 0.26

@dataclass
class MimArray:
    units: list
    dummies: list
    sheet: Box
    frame: Box
    top_port: Box
    bottom_port: Box
    rows: int
    cols: int
    spares: list = field(default_factory=list)


def mim_plate_vias(drawing, capm):
    """via3 cuts on a capm unit: the contact to the met4 top plate."""
    return drawing.cuts(tech.VIA3, capm, tech.VIA3_SIZE, 1.0, tech.CAPM_ENCLOSE_VIA3 + 0.1)


def mim_array(drawing, rows, cols, unit, gap=2.0, strap=0.6, exit_row=None, origin=(0.0, 0.0),
              spares=0, top_side="right", bottom_side="left", bottom_row=None):
    """rows x cols cap_mim_m3_1 units of side unit, ringed by dummy units tied to a met3 frame.

    The active units share one met3 bottom plate and have their met4 top plates strapped
    in both directions. The top plate leaves on met4 through the gap between array rows
    exit_row and exit_row + 1 (row 0 is the bottom dummy row), on top_side. The bottom plate
    drops to met2 at the sheet's edge on bottom_side, in the gap given by bottom_row, or beside
    the nearest active row where that gap borders a dummy row. The last spares slots of the top
    row hold dummies with both plates on the ring above them.
    """
    if not 0 <= spares < cols:
        raise ValueError(f"{spares} spare slots do not fit a row of {cols}")
    if top_side not in ("left", "right") or bottom_side not in ("left", "right"):
        raise ValueError("the plates leave on the left or the right")
    pitch = unit + gap
    exit_row = rows // 2 if exit_row is None else exit_row
    bottom_row = exit_row if bottom_row is None else bottom_row
    if not (0 <= exit_row <= rows and 0 <= bottom_row <= rows):
        raise ValueError("an exit gap lies outside the array")
    ox, oy = origin
    spare_slots = {(rows, cols - index) for index in range(spares)}
    units, dummies, spare_units, slot = [], [], [], {}
    for i in range(rows + 2):
        for j in range(cols + 2):
            capm = Box(ox + j * pitch, oy + i * pitch, ox + j * pitch + unit, oy + i * pitch + unit)
            drawing.rect(tech.CAPM, capm)
            mim_plate_vias(drawing, capm)
            drawing.rect(tech.MET4, capm)
            slot[(i, j)] = capm
            inside = 1 <= i <= rows and 1 <= j <= cols
            if inside and (i, j) in spare_slots:
                spare_units.append((i, j, capm))
            else:
                (units if inside else dummies).append((i, j, capm))
    active = {(i, j) for i, j, _ in units}

    # shared bottom plate, clear of the spare slots
    def plate(i0, j0, i1, j1):
        return Box(slot[(i0, j0)].x0, slot[(i0, j0)].y0, slot[(i1, j1)].x1, slot[(i1, j1)].y1).grow(
            tech.MET3_ENCLOSE_CAPM)

    if spares:
        parts = [plate(max(rows - 1, 1), 1, rows, cols - spares)]
        if rows > 1:
            parts.append(plate(1, 1, rows - 1, cols))
    else:
        parts = [plate(1, 1, rows, cols)]
    sheet = parts[0]
    for part in parts:
        drawing.rect(tech.MET3, part)
        sheet = sheet.union(part)

    # top plate straps, to the right and upwards between active units
    half = strap / 2
    for i, j, capm in units:
        if (i, j + 1) in active:
            drawing.rect(tech.MET4, Box(capm.x1, capm.cy - half, capm.x1 + gap, capm.cy + half))
        if (i + 1, j) in active:
            drawing.rect(tech.MET4, Box(capm.cx - half, capm.y1, capm.cx + half, capm.y1 + gap))

    # dummy plates and their stubs to the frame
    array_box = Box(ox, oy, ox + (cols + 2) * pitch - gap, oy + (rows + 2) * pitch - gap)
    frame_inner = array_box.grow(FRAME_CLEARANCE)
    frame_outer = frame_inner.grow(1.2)
    for i, j, capm in dummies:
        drawing.rect(tech.MET3, capm.grow(tech.MET3_ENCLOSE_CAPM))
        if j == 0:
            stub = Box(frame_inner.x0, capm.cy - 1.0, capm.x0, capm.cy + 1.0)
            tie = Box(capm.x0 - 0.65, capm.cy - 0.5, capm.x0, capm.cy + 0.5)
        elif j == cols + 1:
            stub = Box(capm.x1, capm.cy - 1.0, frame_inner.x1, capm.cy + 1.0)
            tie = Box(capm.x1, capm.cy - 0.5, capm.x1 + 0.65, capm.cy + 0.5)
        elif i == 0:
            stub = Box(capm.cx - 1.0, frame_inner.y0, capm.cx + 1.0, capm.y0)
            tie = Box(capm.cx - 0.5, capm.y0 - 0.65, capm.cx + 0.5, capm.y0)
        else:
            stub = Box(capm.cx - 1.0, capm.y1, capm.cx + 1.0, frame_inner.y1)
            tie = Box(capm.cx - 0.5, capm.y1, capm.cx + 0.5, capm.y1 + 0.65)
        drawing.rect(tech.MET3, stub)
        drawing.rect(tech.MET4, tie)
        # one via3 beside the capm edge joins the dummy's two plates
        via_zone = _tie_via_zone(tie, capm)
        drawing.cuts(tech.VIA3, via_zone, tech.VIA3_SIZE, tech.VIA3_SPACE, 0.09)

    # spare slots join the ring dummy above them
    for i, j, capm in spare_units:
        above = slot[(i + 1, j)]
        drawing.rect(tech.MET3, capm.grow(tech.MET3_ENCLOSE_CAPM))
        drawing.rect(tech.MET3, Box(capm.cx - 1.0, capm.y1, capm.cx + 1.0, above.y0))
        tie = drawing.rect(tech.MET4, Box(capm.cx - 0.5, capm.y1, capm.cx + 0.5, capm.y1 + 0.65))
        drawing.cuts(tech.VIA3, _tie_via_zone(tie, capm), tech.VIA3_SIZE, tech.VIA3_SPACE, 0.09)

    def gap_y(k):
        return oy + (k + 1) * pitch - gap / 2

    # top plate out on met4 between two dummies of the ring, from the outermost active
    # column that reaches the gap
    top_y = gap_y(exit_row)
    touching = [r for r in (exit_row, exit_row + 1) if 1 <= r <= rows]
    columns = [j for j in range(1, cols + 1) if all((r, j) in active for r in touching)]
    column = columns[-1] if top_side == "right" else columns[0]
    column_x = slot[(1, column)].cx
    if len(touching) == 1:
        edge_unit = slot[(touching[0], column)]
        reach_y = edge_unit.y0 if exit_row == 0 else edge_unit.y1
        drawing.rect(tech.MET4, Box(column_x - half, top_y, column_x + half, reach_y))
    if top_side == "right":
        drawing.rect(tech.MET4, Box(column_x - half, top_y - half, frame_outer.x1 + 2.0, top_y + half))
        top_port = Box(frame_outer.x1 + 0.8, top_y - half, frame_outer.x1 + 2.0, top_y + half)
    else:
        drawing.rect(tech.MET4, Box(frame_outer.x0 - 2.0, top_y - half, column_x + half, top_y + half))
        top_port = Box(frame_outer.x0 - 2.0, top_y - half, frame_outer.x0 - 0.8, top_y + half)

    # bottom plate down to met2 at the sheet's edge, because Magic's capm.11 keeps unrelated
    # met3 1.34 um from every capm and the gap between units is narrower
    if 1 <= bottom_row < rows:
        bottom_y = gap_y(bottom_row)
    else:
        bottom_y = slot[(1 if bottom_row == 0 else rows, 1)].cy
    if bottom_side == "left":
        edge = sheet.x0
        tab = drawing.rect(tech.MET3, Box(edge - 0.46, bottom_y - 0.5, edge + 0.1, bottom_y + 0.5))
        via_zone = Box(tab.x0, tab.y0, edge, tab.y1)
        drawing.rect(tech.MET2, Box(frame_outer.x0 - 2.0, bottom_y - 0.5, edge + 0.1, bottom_y + 0.5))
        bottom_port = Box(frame_outer.x0 - 2.0, bottom_y - 0.5, frame_outer.x0 - 0.8, bottom_y + 0.5)
    else:
        edge = max(part.x1 for part in parts if part.y0 <= bottom_y - 0.5 and part.y1 >= bottom_y + 0.5)
        tab = drawing.rect(tech.MET3, Box(edge - 0.1, bottom_y - 0.5, edge + 0.46, bottom_y + 0.5))
        via_zone = Box(edge, tab.y0, tab.x1, tab.y1)
        drawing.rect(tech.MET2, Box(edge - 0.1, bottom_y - 0.5, frame_outer.x1 + 2.0, bottom_y + 0.5))
        bottom_port = Box(frame_outer.x1 + 0.8, bottom_y - 0.5, frame_outer.x1 + 2.0, bottom_y + 0.5)
    drawing.cuts(tech.VIA2, via_zone, tech.VIA2_SIZE, tech.VIA2_SPACE, tech.MET3_ENCLOSE_VIA2 + 0.02)

    for side in ring_sides(frame_inner, frame_outer):
        drawing.rect(tech.MET3, side)

    return MimArray(units, dummies, sheet, frame_outer, top_port, bottom_port, rows, cols, spare_units)


def plate_down(drawing, port, array_side):
    """A met4 plate port brought down to met2: via3 in the half toward the array on array_side,
    via2 and met2 in the other half, which it returns."""
    if array_side not in ("left", "right"):
        raise ValueError("a plate port has its array on the left or the right")
    near = Box(port.x0, port.y0, port.cx, port.y1)
    far = Box(port.cx, port.y0, port.x1, port.y1)
    if array_side == "right":
        near, far = far, near
    drawing.rect(tech.MET3, port)
    drawing.cuts(tech.VIA3, near, tech.VIA3_SIZE, tech.VIA3_SPACE, tech.MET3_ENCLOSE_VIA3)
    drawing.cuts(tech.VIA2, far, tech.VIA2_SIZE, tech.VIA2_SPACE, tech.MET2_ENCLOSE_VIA2)
    return drawing.rect(tech.MET2, far)


def _tie_via_zone(tie, capm):
    """The part of a dummy's tie that lies clear of its capm by capm.5."""
    clear = tech.CAPM_SPACE_VIA3
    if tie.x1 <= capm.x0 + 1e-6:
        return Box(tie.x0, tie.y0, capm.x0 - clear, tie.y1)
    if tie.x0 >= capm.x1 - 1e-6:
        return Box(capm.x1 + clear, tie.y0, tie.x1, tie.y1)
    if tie.y1 <= capm.y0 + 1e-6:
        return Box(tie.x0, tie.y0, tie.x1, capm.y0 - clear)
    return Box(tie.x0, capm.y1 + clear, tie.x1, tie.y1)
