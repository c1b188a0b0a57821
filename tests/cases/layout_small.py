"""Small cells drawn with the project's primitives, each holding one structure that the layout check judges."""

from pathlib import Path

import klayout.db as db

from rockbed.layout import tech
from rockbed.layout.draw import Box, Drawing, write_gds
from rockbed.layout.primitives import gate_heads, head_strap, mim_array, mos_row

WIDTH = 1.0
LENGTH = 1.0
TAP_GAP = 0.4
TAP_WIDTH = 0.6
WELL_MARGIN = 1.0


def write(drawing, folder):
    path = Path(folder) / f"{drawing.cell.name}.gds"
    write_gds([drawing], path)
    return path


def tap(drawing, box, implant):
    """A tap with its implant, licons and li1 over the whole box."""
    drawing.rect(tech.TAP, box)
    drawing.rect(implant, box.grow(tech.IMPLANT_ENCLOSE))
    drawing.cuts(tech.LICON, box, tech.LICON_SIZE, tech.LICON_SPACE, tech.LICON_TAP_ENCLOSE)
    return drawing.rect(tech.LI1, box)


# pseudoresistor chains

def chain(drawing, x0, input="input", driven="driven", gate="vpr", tie="driven", extra_tie=None,
          gate_on_input=False):
    """Two pfet elements in series in an n-well, input | E1 | n1 | E2 | driven.

    tie is "driven" for a tap joined to the driven end in li1, a net name for a tap labelled
    with it alone, "open" for a tap joined to nothing, or None for no tap. extra_tie adds a
    second tap on the left, labelled with that net.
    """
    row = mos_row(drawing, x0, 0.0, [gate, gate], [input, "n1", driven], WIDTH, LENGTH)
    diff = row.diff
    drawing.rect(tech.PSDM, diff.grow(tech.IMPLANT_ENCLOSE))
    gate_heads(drawing, row, [0, 1], "top")
    strap = head_strap(drawing, row, row.fingers[0].x0, row.fingers[1].x1, "top")
    drawing.label(tech.MET1, gate, strap.cx, strap.cy)
    for index, net in ((0, input), (2, driven)):
        strip = row.strips[index]
        drawing.label(tech.MET1, net, strip.cx, strip.cy)

    # gate strap down to the input strip in met1
    if gate_on_input:
        strip = row.strips[0]
        drawing.rect(tech.MET1, Box(strip.cx - 0.165, strip.cy, strap.x0 + 0.2, strap.y1))

    # n+ tap to the right of the driven end
    right = Box(diff.x1 + TAP_GAP, diff.y0, diff.x1 + TAP_GAP + TAP_WIDTH, diff.y1)
    if tie is not None:
        cover = tap(drawing, right, tech.NSDM)
        if tie == "driven":
            strip = row.strips[2]
            drawing.rect(tech.LI1, Box(strip.cx, diff.cy - 0.2, cover.x0 + 0.1, diff.cy + 0.2))
        elif tie != "open":
            drawing.label(tech.LI1, tie, cover.cx, cover.cy)
    left = Box(diff.x0 - TAP_GAP - TAP_WIDTH, diff.y0, diff.x0 - TAP_GAP, diff.y1)
    if extra_tie is not None:
        cover = tap(drawing, left, tech.NSDM)
        drawing.label(tech.LI1, extra_tie, cover.cx, cover.cy)

    well = Box(left.x0, diff.y0, right.x1, strap.y1).grow(WELL_MARGIN)
    drawing.rect(tech.NWELL, well)
    return well


def chain_cell(folder, name="chain", **options):
    drawing = Drawing(name)
    chain(drawing, 0.0, **options)
    return write(drawing, folder)


def chains_cell(folder, ties, name="chains"):
    """One chain a well for each (input, driven, tie) in ties, side by side."""
    drawing = Drawing(name)
    x0 = 0.0
    for input, driven, tie in ties:
        well = chain(drawing, x0, input=input, driven=driven, tie=tie)
        x0 = well.x1 + 2.0 + WELL_MARGIN + TAP_GAP + TAP_WIDTH
    return write(drawing, folder)


# rows with dummies on islands of their own

def dummy_island(drawing, x0, width, float_gate=False, diffusion=None):
    """One nfet dummy on its own island with gate and diffusions joined in li1 below the row.

    float_gate leaves the gate without a head. diffusion names a net for the island's right
    diffusion, which then stays off the supply.
    """
    row = mos_row(drawing, x0, 0.0, ["vss"], ["vss", diffusion or "vss"], width, LENGTH)
    if not float_gate:
        gate_heads(drawing, row, [0], "bottom")
    strap = drawing.rect(tech.LI1, Box(row.diff.x0, -0.625, row.diff.x1, -0.295))
    drawing.rect(tech.NPC, Box(row.fingers[0].x0 - 0.02, -0.645, row.fingers[0].x1 + 0.02, -0.275))
    drawing.label(tech.LI1, "vss", strap.cx, strap.cy)
    for index, strip in enumerate(row.strips):
        if index == 1 and diffusion:
            drawing.label(tech.MET1, diffusion, strip.cx, strip.cy)
            continue
        drawing.rect(tech.LI1, Box(strip.cx - 0.165, -0.625, strip.cx + 0.165, 0.2))
    return row


def island_length(fingers):
    return fingers * LENGTH + (fingers + 1) * 0.6


def row_cell(folder, name="row", gap=0.27, left=True, right=True, dummy_width=WIDTH,
             float_gate=None, diffusion=None, fingers=4):
    """An nfet row of fingers on net a, with a dummy island gap um from each end.

    float_gate names the end ("left" or "right") whose dummy gets no gate head, and
    diffusion an (end, net) whose dummy has its right diffusion on net.
    """
    drawing = Drawing(name)
    nets = ["s" if index % 2 == 0 else "d" for index in range(fingers + 1)]
    row = mos_row(drawing, 0.0, 0.0, ["a"] * fingers, nets, WIDTH, LENGTH)
    gate_heads(drawing, row, list(range(fingers)), "top")
    strap = head_strap(drawing, row, row.fingers[0].x0, row.fingers[-1].x1, "top")
    drawing.label(tech.MET1, "a", strap.cx, strap.cy)
    for strip, net in zip(row.strips, nets):
        drawing.label(tech.MET1, net, strip.cx, strip.cy)

    length = island_length(1)
    for end, wanted, x0 in (("left", left, -gap - length), ("right", right, row.diff.x1 + gap)):
        if wanted:
            net = diffusion[1] if diffusion and diffusion[0] == end else None
            dummy_island(drawing, x0, dummy_width, float_gate=float_gate == end, diffusion=net)
    extent = drawing.extent
    drawing.rect(tech.NSDM, Box(extent.x0, 0.0, extent.x1, WIDTH).grow(tech.IMPLANT_ENCLOSE))
    return write(drawing, folder)


def rotated(path, out):
    """The cell turned by 90 degrees, so that its rows run along y."""
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().transform(db.DCplxTrans(1.0, 90.0, False, 0.0, 0.0))
    layout.write(str(out))
    return Path(out)


# MIM arrays

ARRAY_UNIT = 2.0
ARRAY_GAP = 2.0


def array_cell(folder, rows=3, cols=3, name="array", spares=0, second_at=None):
    """cap_mim_m3_1 units in a dummy ring with a met3 frame on vss, and ports top and bot.

    spares turns that many slots at the end of the top active row into dummies, as in the Cc
    array. second_at draws a second array that many um to the right. Returns the path and the
    first MimArray, whose unit boxes are in um.
    """
    drawing = Drawing(name)
    arrays = []
    for x in (0.0,) if second_at is None else (0.0, second_at):
        array = mim_array(drawing, rows, cols, ARRAY_UNIT, gap=ARRAY_GAP, origin=(x, 0.0), spares=spares)
        drawing.label(tech.MET4, "top", array.top_port.cx, array.top_port.cy)
        drawing.label(tech.MET2, "bot", array.bottom_port.cx, array.bottom_port.cy)
        drawing.label(tech.MET3, "vss", array.frame.cx, array.frame.y0 + 0.6)
        arrays.append(array)
    return write(drawing, folder), arrays[0]


# diffusion beyond the gates

STEP_NARROW = 0.42
STEP_WIDE = 1.0
STEP_END = 0.3
POLY_TO_DIFF = 0.075  # poly.4


def stepped_cell(folder, reach, name="stepped", flush=None, end=STEP_END):
    """A narrow and a wide nfet in series, the node between them stepping up to the wide gate's
    width for reach um beyond it and staying poly.4 from the narrow gate's poly.

    end is the length of the diffusion at each end of the row. flush names a side ("left" or
    "right") where the diffusion stops at the gate's poly edge, with no end diffusion beyond it.
    """
    drawing = Drawing(name)
    node = POLY_TO_DIFF + reach
    x = 0.0 if flush == "left" else end
    narrow = Box(x, 0.0, x + LENGTH, STEP_NARROW)
    middle = Box(narrow.x1, 0.0, narrow.x1 + node, STEP_NARROW)
    step = Box(middle.x1 - reach, 0.0, middle.x1, STEP_WIDE)
    wide = Box(middle.x1, 0.0, middle.x1 + LENGTH, STEP_WIDE)
    boxes = [narrow, middle, step, wide]
    if flush != "left":
        boxes.append(Box(0.0, 0.0, end, STEP_NARROW))
    if flush != "right":
        boxes.append(Box(wide.x1, 0.0, wide.x1 + end, STEP_WIDE))
    for box in boxes:
        drawing.rect(tech.DIFF, box)
    for gate in (narrow, wide):
        drawing.rect(tech.POLY, Box(gate.x0, gate.y0 - tech.POLY_ENDCAP, gate.x1, gate.y1 + tech.POLY_ENDCAP))
    drawing.rect(tech.NSDM, Box(0.0, 0.0, wide.x1 + end, STEP_WIDE).grow(tech.IMPLANT_ENCLOSE))
    return write(drawing, folder)
