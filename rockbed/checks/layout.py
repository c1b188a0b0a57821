"""Layout structure rules checked on the GDS alone: guard rings, dummies, well ties, MIM dummy rings and
the diffusion beyond each gate."""

import argparse
import sys
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from rockbed.layout import tech

SUBSTRATE_NET = "vss"
WELL_NET = "vdd"
SUPPLY_NETS = ("vdd", "vss")

# Every point of a ring's tap must lie within CONTACT_GAP / 2 of a licon under li1, taken
# in x and in y, so each side carries licons and no licon-free stretch along a side is
# longer than CONTACT_GAP. The ring generator puts licons 0.17 um apart along a side and
# about 0.4 um apart where two sides meet, and 1 um lets two missing licons in a row pass
# and fails three.
CONTACT_GAP = 1.0

TAP_WIDTH_MIN = 0.15  # difftap.1

# poly.7. The kit's KLayout deck that sign-off runs has no such rule, and Magic's leaves out the
# lvt devices, so this check is the only one that holds our gates to it.
DIFF_EXTENSION = tech.DIFF_EXTENSION

# closing radii, tried in turn, that place the gap of an open ring
GAP_SEARCH = (0.5, 2.5)

# Diffusion islands in line with at most this gap form one row, so a dummy may sit on an
# island of its own with its diffusions on a supply.
ROW_JOIN = 1.0

# Capacitor units of one size belong to one array while their gaps stay within this factor
# of the smallest gap between two units of that size.
ARRAY_LINK = 1.5

TRACED = {
    "nwell": tech.NWELL,
    "diff": tech.DIFF,
    "tap": tech.TAP,
    "poly": tech.POLY,
    "licon": tech.LICON,
    "nsdm": tech.NSDM,
    "psdm": tech.PSDM,
    "li1": tech.LI1,
    "mcon": tech.MCON,
    "met1": tech.MET1,
    "via": tech.VIA1,
    "met2": tech.MET2,
    "via2": tech.VIA2,
    "met3": tech.MET3,
    "via3": tech.VIA3,
    "capm": tech.CAPM,
    "met4": tech.MET4,
}

CONDUCTORS = ("nwell", "poly", "sd", "ptap", "ntap", "li1", "met1", "met2", "met3", "capm", "met4")

# via3 on capm reaches the top plate, via3 off capm the met3 below, and capm never touches met3
CONNECTIONS = (
    ("poly", "licon"),
    ("sd", "licon"),
    ("ptap", "licon"),
    ("ntap", "licon"),
    ("ntap", "nwell"),
    ("licon", "li1"),
    ("li1", "mcon"),
    ("mcon", "met1"),
    ("met1", "via"),
    ("via", "met2"),
    ("met2", "via2"),
    ("via2", "met3"),
    ("met3", "via3_off"),
    ("via3_off", "met4"),
    ("capm", "via3_on"),
    ("via3_on", "met4"),
)

LABELS = {"li1": tech.LABEL[tech.LI1], "met1": tech.LABEL[tech.MET1],
          "met2": tech.LABEL[tech.MET2], "met3": tech.LABEL[tech.MET3],
          "met4": tech.LABEL[tech.MET4]}

# part, layer, whether it carries licons, narrowest width
RING_PARTS = {
    "p+ ring": (("tap", "ptap", True, TAP_WIDTH_MIN),),
    "n-well ring": (("tap", "ntap", True, TAP_WIDTH_MIN),
                    ("nwell", "nwell", False, tech.NWELL_WIDTH)),
}


class Trouble(Exception):
    """The input gives the check nothing that it can judge."""


@dataclass
class Rules:
    pair: list = field(default_factory=list)
    inputs: list = field(default_factory=list)
    rows: int = None
    supplies: list = None
    wells: list = field(default_factory=list)
    pseudo: list = field(default_factory=list)
    arrays: bool = False
    extension: bool = False
    substrate: str = SUBSTRATE_NET
    well: str = WELL_NET

    def asked(self):
        return bool(self.pair or self.rows is not None or self.wells or self.pseudo or self.arrays
                    or self.extension)


def derive(regions):
    regions["sd"] = regions["diff"] - regions["poly"]
    regions["ptap"] = (regions["tap"] & regions["psdm"]) - regions["nwell"]
    regions["ntap"] = (regions["tap"] & regions["nsdm"]) & regions["nwell"]
    regions["via3_on"] = regions["via3"] & regions["capm"]
    regions["via3_off"] = regions["via3"] - regions["capm"]
    return regions


class Traced:
    """The top cell's shapes, flattened, and its nets from KLayout's extractor."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        indices = {name: layout.layer(*layer) for name, layer in TRACED.items()}
        self.flat = derive({name: db.Region(top.begin_shapes_rec(index))
                            for name, index in indices.items()})
        self.gates = (self.flat["poly"] & self.flat["diff"]).merged()

        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.deep = derive({name: self.l2n.make_layer(index, name)
                            for name, index in indices.items()})
        for name in ("sd", "ptap", "ntap", "via3_on", "via3_off"):
            self.l2n.register(self.deep[name], name)
        for name in CONDUCTORS:
            self.l2n.connect(self.deep[name])
        for a, b in CONNECTIONS:
            self.l2n.connect(self.deep[a], self.deep[b])
        self.l2n.extract_netlist()
        self.nets, self.where = self.labels()
        self.names = {}
        for name, found in self.nets.items():
            for net in found:
                self.names.setdefault(net.cluster_id, set()).add(name)

    def labels(self):
        """The nets under each label text of the top cell, and where each label sits."""
        nets, where = {}, {}
        for metal, (layer, datatype) in LABELS.items():
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if not shape.is_text():
                    continue
                text = shape.dtext
                net = self.l2n.probe_net(self.deep[metal], db.DPoint(text.x, text.y))
                where.setdefault(text.string, []).append(f"({text.x:.3f}, {text.y:.3f}) um on {metal}")
                if net is not None:
                    nets.setdefault(text.string, {})[net.cluster_id] = net
        return {name: list(found.values()) for name, found in nets.items()}, where

    def net_at(self, layer, point):
        """The net of layer at point (in database units), or None."""
        net = self.l2n.probe_net(self.deep[layer], db.DPoint(point.x * self.dbu, point.y * self.dbu))
        return None if net is None else net.cluster_id

    def labels_at(self, layer, point):
        net = self.net_at(layer, point)
        return None if net is None else sorted(self.names.get(net, ()))

    def shapes_of(self, nets, layer):
        region = db.Region()
        for net in nets:
            region += self.l2n.shapes_of_net(net, self.deep[layer], True)
        return region

    def place(self, box):
        b = box.to_dtype(self.dbu)
        return f"({b.left:.3f}, {b.bottom:.3f}) to ({b.right:.3f}, {b.top:.3f}) um"

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def require(self, name, option):
        """Refuse a net name that no label of the top cell puts on a shape."""
        if name in self.where and name not in self.nets:
            raise Trouble(f"label {name} in {self.top.name} sits on no shape of its metal, "
                          f"at {'; '.join(self.where[name])}")
        if name not in self.nets:
            raise Trouble(f"no label {name} in the top cell {self.top.name} ({option})")


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise Trouble(f"no GDS file at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Trouble(f"cannot read {path}: {error}") from None
    tops = list(layout.top_cells())
    if not tops:
        raise Trouble(f"{path} has no top cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == path.stem]
        if not named:
            raise Trouble(f"{path} has {len(tops)} top cells ({', '.join(c.name for c in tops)})")
        tops = named
    top = tops[0]
    top.flatten(True)
    return layout, top


def pieces(region):
    """Merged polygons, where two that touch at a corner point alone stay apart."""
    merged = region.merged(True, 0)
    merged.min_coherence = True
    return merged


def interior(polygon):
    """A point inside polygon, in database units."""
    parts = sorted(polygon.decompose_trapezoids(), key=lambda part: part.area(), reverse=True)
    return parts[0].bbox().center() if parts else polygon.bbox().center()


def covers(region, x, y):
    return not (region & db.Region(db.Box(x, y, x + 1, y + 1))).is_empty()


# guard rings

def enclosed(polygon, gates):
    holes = db.Region()
    for i in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(i))))
    return gates.inside(holes)


def around(region, gates):
    """The polygons of region that hold some of the gates in a hole, and the gates left out."""
    ring, held = db.Region(), db.Region()
    for polygon in region.each():
        inside = enclosed(polygon, gates)
        if not inside.is_empty():
            ring.insert(polygon)
            held += inside
    return ring, gates - held


def gaps(region, gates, dbu):
    for radius in GAP_SEARCH:
        step = round(radius / dbu)
        closed = pieces(region.sized(step).sized(-step))
        ring, outside = around(closed, gates)
        if outside.is_empty():
            return list((closed - region).each())
    return []


def check_ring(cell, gates, pair_box, title, net_name, nets, spec):
    part, layer, contacted, narrowest = spec
    name = f"{title} {part}"
    label = f"the {name} on {net_name}"
    faults = []
    shapes = pieces(cell.shapes_of(nets, layer)) if nets else db.Region()

    # a ring that lost its net is still checked for shape and contacts
    if shapes.is_empty():
        ring, _ = around(pieces(cell.flat[layer]), gates)
        if ring.is_empty():
            return [("ring.missing", f"no {name} on {net_name} around the input pair "
                                     f"at {cell.place(pair_box)}")], []
        faults.append(("ring.net", f"the {name} at {cell.place(ring.bbox())} is not on {net_name}"))
        label = f"the {name}"
        shapes = ring

    # closed around every input gate
    ring, outside = around(shapes, gates)
    if not outside.is_empty():
        found = gaps(shapes, gates, cell.dbu)
        for gap in found:
            box = gap.bbox()
            width = cell.um(min(box.width(), box.height()))
            faults.append(("ring.closed", f"{label} is open, a gap {width} um wide at {cell.place(box)}"))
        if not found:
            faults.append(("ring.closed", f"{label} at {cell.place(shapes.bbox())} does not close "
                                          f"around {outside.count()} input gates"))
        ring = shapes

    # narrow necks
    for neck in ring.width_check(round(narrowest / cell.dbu)).each():
        faults.append(("ring.width", f"{label} is narrower than {narrowest} um at {cell.place(neck.bbox())}"))

    # licons all along
    licons = ""
    if contacted:
        contacts = cell.flat["licon"] & ring & cell.flat["li1"]
        reach = round(CONTACT_GAP / 2 / cell.dbu)
        for stretch in (ring - contacts.sized(reach)).each():
            faults.append(("ring.contacts", f"{label} has no licon within {CONTACT_GAP / 2} um of "
                                            f"{cell.place(stretch.bbox())}, a licon-free stretch "
                                            f"over {CONTACT_GAP} um"))
        licons = f", {contacts.count()} licons"

    if faults:
        return faults, []
    return [], [f"{name} on {net_name}: closed around the pair at {cell.place(ring.bbox())}{licons}"]


def check_pair(cell, rules):
    pair_gates = db.Region()
    counts = []
    for name in rules.pair:
        on_net = cell.gates & cell.shapes_of(cell.nets[name], "poly")
        if on_net.is_empty():
            raise Trouble(f"no transistor gate in {cell.top.name} has its poly on {name}")
        counts.append(f"{name} {on_net.count()}")
        pair_gates += on_net
    pair_gates = cell.gates.interacting(pair_gates)
    pair_box = pair_gates.bbox()

    faults = []
    notes = [f"{cell.top.name}: input pair of {pair_gates.count()} gates ({', '.join(counts)}) "
             f"at {cell.place(pair_box)}"]

    # guard rings, each on a net of its own
    for title, net_name in (("p+ ring", rules.substrate), ("n-well ring", rules.well)):
        if net_name in cell.where and net_name not in cell.nets:
            faults.append(("ring.net", f"label {net_name} sits on no shape of its metal, "
                                       f"at {'; '.join(cell.where[net_name])}"))
        elif net_name not in cell.nets:
            faults.append(("ring.net", f"no label {net_name} in the top cell {cell.top.name}"))
        own = {net.cluster_id for net in cell.nets.get(net_name, [])}
        for other, found in sorted(cell.nets.items()):
            if other != net_name and own & {net.cluster_id for net in found}:
                faults.append(("ring.net", f"the {title} net {net_name} is also {other}, "
                                           f"labelled at {'; '.join(cell.where[other])}"))
        for spec in RING_PARTS[title]:
            found, said = check_ring(cell, pair_gates, pair_box, title, net_name,
                                     cell.nets.get(net_name, []), spec)
            faults += found
            notes += said
    return faults, notes, pair_gates


# rows and their dummies

@dataclass
class Finger:
    box: db.Box
    island: int
    along_x: bool

    def key(self):
        b = self.box
        return (self.along_x, b.bottom, b.top) if self.along_x else (self.along_x, b.left, b.right)

    def start(self):
        return self.box.left if self.along_x else self.box.bottom


def direction(gate, island):
    """Along which axis the gate splits its island: x, y, or None where it splits nothing."""
    if not gate.is_box():
        return None
    g = gate.bbox()
    whole = island.bbox()
    centre = g.center()
    column = (island & db.Region(db.Box(g.left, whole.bottom, g.right, whole.top))).bbox()
    if (column.bottom >= g.bottom and column.top <= g.top
            and covers(island, g.left - 1, centre.y) and covers(island, g.right, centre.y)):
        return "x"
    line = (island & db.Region(db.Box(whole.left, g.bottom, whole.right, g.top))).bbox()
    if (line.left >= g.left and line.right <= g.right
            and covers(island, centre.x, g.bottom - 1) and covers(island, centre.x, g.top)):
        return "y"
    return None


def find_fingers(cell):
    islands = [db.Region(island) for island in pieces(cell.flat["diff"]).each()]
    fingers = []
    for index, island in enumerate(islands):
        for gate in cell.gates.inside(island).each():
            axis = direction(gate, island)
            if axis:
                fingers.append(Finger(gate.bbox(), index, axis == "x"))
    return fingers, islands


def joined(cell, islands, first, second):
    """Whether two islands in line stand at most ROW_JOIN apart, with no diffusion between."""
    a, b = first.box, second.box
    if first.along_x:
        near = (islands[first.island] & db.Region(db.Box(a.left, a.bottom, b.left, a.top))).bbox().right
        far = (islands[second.island] & db.Region(db.Box(a.right, a.bottom, b.right, a.top))).bbox().left
        between = db.Box(near, a.bottom, far, a.top)
    else:
        near = (islands[first.island] & db.Region(db.Box(a.left, a.bottom, a.right, b.bottom))).bbox().top
        far = (islands[second.island] & db.Region(db.Box(a.left, a.top, a.right, b.top))).bbox().bottom
        between = db.Box(a.left, near, a.right, far)
    if far - near > round(ROW_JOIN / cell.dbu):
        return False
    return far <= near or (cell.flat["diff"] & db.Region(between)).is_empty()


def find_rows(cell):
    """Rows of fingers of equal span in line, each in order along its axis."""
    fingers, islands = find_fingers(cell)
    lines = {}
    for finger in fingers:
        lines.setdefault(finger.key(), []).append(finger)
    rows = []
    for members in lines.values():
        members.sort(key=Finger.start)
        rows.append([members[0]])
        for finger in members[1:]:
            last = rows[-1][-1]
            if finger.island == last.island or joined(cell, islands, last, finger):
                rows[-1].append(finger)
            else:
                rows.append([finger])
    rows.sort(key=lambda row: (row[0].box.bottom, row[0].box.left))
    return rows, islands


def sides(finger):
    """Points just outside the gate on each side of it, named by the end they face."""
    g, c = finger.box, finger.box.center()
    if finger.along_x:
        return (("left", db.Point(g.left - 1, c.y)), ("right", db.Point(g.right + 1, c.y)))
    return (("bottom", db.Point(c.x, g.bottom - 1)), ("top", db.Point(c.x, g.top + 1)))


def spoken(items):
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def not_a_dummy(cell, finger, supplies):
    """Why the finger is no dummy: an empty list for one with its gate and diffusions on supplies."""
    reasons = []
    gate = cell.labels_at("poly", finger.box.center())
    if not gate:
        reasons.append("has its gate on no labelled net")
    elif set(gate) - supplies:
        reasons.append(f"is gated by {', '.join(sorted(set(gate) - supplies))}")
    for side, point in sides(finger):
        found = cell.labels_at("sd", point)
        if not found:
            reasons.append(f"has its {side} diffusion on no labelled net")
        elif set(found) - supplies:
            reasons.append(f"has its {side} diffusion on {', '.join(sorted(set(found) - supplies))}")
    return reasons, gate


def need(cell, supplies):
    if not supplies:
        raise Trouble(f"no supply net ({', '.join(SUPPLY_NETS)}) is labelled in {cell.top.name}, "
                      f"so no dummy can be told")


def check_rows(cell, rules, supplies, pair_gates):
    rows, islands = find_rows(cell)
    if not rows:
        raise Trouble(f"no transistor gate in {cell.top.name} splits its diffusion into a row")
    need(cell, supplies)
    faults, notes = [], []

    # input gates that stand in no row
    if pair_gates is not None:
        placed = db.Region()
        for row in rows:
            for finger in row:
                placed.insert(finger.box)
        for gate in (pair_gates - placed).each():
            faults.append(("row.dummy", f"the input gate at {cell.place(gate.bbox())} splits no "
                                        f"diffusion, so it stands in no row"))

    counted = 0
    for row in rows:
        region = db.Region([finger.box for finger in row])
        holds_pair = pair_gates is not None and not pair_gates.interacting(region).is_empty()
        long_enough = rules.rows is not None and len(row) >= rules.rows
        if not (holds_pair or long_enough):
            continue
        counted += 1
        box = db.Region()
        for index in sorted({finger.island for finger in row}):
            box += islands[index]
        place = cell.place(box.bbox())
        ends = ("left", "right") if row[0].along_x else ("bottom", "top")

        held = []
        for end, finger in zip(ends, (row[0], row[-1])):
            reasons, gate = not_a_dummy(cell, finger, supplies)
            if reasons:
                faults.append(("row.dummy", f"the {end} end of the row at {place} has no dummy, its "
                                            f"outermost finger at {cell.place(finger.box)} "
                                            f"{spoken(reasons)}"))
            else:
                held.append(f"{end} on {', '.join(gate)}")
        if len(held) == 2:
            notes.append(f"row at {place}: {len(row)} fingers, dummies {held[0]} and {held[1]}")
    if rules.rows is not None and not counted:
        notes.append(f"no row of {rules.rows} or more gates in {cell.top.name}")
    return faults, notes


# wells

def check_wells(cell, rules):
    wells = list(pieces(cell.flat["nwell"]).each())
    if not wells:
        raise Trouble(f"no n-well in {cell.top.name}")
    faults, notes = [], []
    listed = Counter(rules.pseudo)
    tied = Counter()
    pseudo_wells = []

    for polygon in wells:
        region = db.Region(polygon)
        place = cell.place(polygon.bbox())
        contacted = cell.flat["ntap"] & region & cell.flat["licon"] & cell.flat["li1"]
        if contacted.is_empty():
            faults.append(("well.tie", f"the n-well at {place} has no contacted n+ tap"))
            continue
        net = cell.net_at("ntap", interior(next(contacted.each())))
        names = sorted(cell.names.get(net, ()))
        if not names:
            faults.append(("well.tie", f"the n-well at {place} is tied to no labelled net"))
            continue
        if len(names) > 1:
            faults.append(("well.net", f"the n-well at {place} is tied to a net labelled "
                                       f"{' and '.join(names)}"))
            pseudo_wells += [(region, name) for name in names if name in listed]
            continue
        name = names[0]
        if name in listed:
            tied[name] += 1
            pseudo_wells.append((region, name))

            # the tie must be the chain's own driven end, which is a diffusion in the well
            ends = {cell.net_at("sd", interior(piece)) for piece in (cell.flat["sd"] & region).each()}
            if net not in ends:
                faults.append(("well.tie", f"the pseudoresistor n-well at {place} is tied to {name}, "
                                           f"which no diffusion inside it carries"))
                continue
            notes.append(f"pseudoresistor n-well at {place}: tied to {name}")
        elif name in rules.wells:
            notes.append(f"n-well at {place}: tied to {name}")
        else:
            faults.append(("well.tie", f"the n-well at {place} is tied to {name}, which is neither "
                                       f"a pseudoresistor well net ({', '.join(rules.pseudo) or 'none'}) "
                                       f"nor another well net ({', '.join(rules.wells) or 'none'})"))

    for name, count in sorted(listed.items()):
        if tied[name] != count:
            faults.append(("well.tie", f"{tied[name]} n-wells tied to {name}, where --pseudo lists {count}"))
    return faults, notes, pseudo_wells


def check_gates(cell, rules, pseudo_wells):
    faults = []
    inputs = set(rules.inputs)
    seen = 0
    for region, name in pseudo_wells:
        for gate in cell.gates.interacting(region).each():
            seen += 1
            on = cell.labels_at("poly", interior(gate)) or []
            wrong = sorted(inputs & set(on))
            if wrong:
                faults.append(("well.gate", f"the gate at {cell.place(gate.bbox())} in the pseudoresistor "
                                            f"n-well on {name} has its poly on {', '.join(wrong)}"))
    if faults or not pseudo_wells:
        return faults, []
    return [], [f"{seen} gates in pseudoresistor wells, none on {', '.join(rules.inputs)}"]


# capacitor arrays

def separation(a, b):
    dx = max(b.left - a.right, a.left - b.right, 0)
    dy = max(b.bottom - a.top, a.bottom - b.top, 0)
    return max(dx, dy)


def clusters(boxes):
    """Units of one size split into groups whose neighbours stand within ARRAY_LINK of the least gap."""
    if len(boxes) == 1:
        return [boxes]
    least = min(separation(a, b) for i, a in enumerate(boxes) for b in boxes[i + 1:])
    reach = least * ARRAY_LINK
    parent = list(range(len(boxes)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(boxes):
        for j in range(i + 1, len(boxes)):
            if separation(a, boxes[j]) <= reach:
                parent[root(i)] = root(j)
    groups = {}
    for i, box in enumerate(boxes):
        groups.setdefault(root(i), []).append(box)
    return sorted(groups.values(), key=lambda group: (group[0].bottom, group[0].left))


def grid(values):
    """The pitch that most neighbouring values share and the offset that most values sit at."""
    unique = sorted(set(values))
    if len(unique) == 1:
        return None, unique[0]
    steps = Counter(b - a for a, b in zip(unique, unique[1:]))
    pitch = min(steps, key=lambda step: (-steps[step], step))
    offsets = Counter(value % pitch for value in values)
    return pitch, min(offsets, key=lambda offset: (-offsets[offset], offset))


def slots(values, pitch, offset):
    """The grid places from the least to the greatest value on the grid."""
    if pitch is None:
        return [offset]
    placed = [value for value in values if value % pitch == offset]
    return list(range(min(placed), max(placed) + 1, pitch))


def plates(cell, box, supplies):
    """The nets of a unit's top and bottom plate, and whether both are on supplies."""
    centre = box.center()
    top = cell.labels_at("capm", centre)
    bottom = cell.labels_at("met3", centre)
    dummy = bool(top) and bool(bottom) and set(top) <= supplies and set(bottom) <= supplies
    return top, bottom, dummy


def said(found):
    if found is None:
        return "on no net"
    return f"on {', '.join(found)}" if found else "on no labelled net"


def check_array(cell, boxes, supplies):
    faults = []
    width, height = boxes[0].width(), boxes[0].height()
    extent = db.Box()
    for box in boxes:
        extent += box
    place = cell.place(extent)
    size = f"{cell.um(width)} x {cell.um(height)} um"
    x_pitch, x_offset = grid([box.left for box in boxes])
    y_pitch, y_offset = grid([box.bottom for box in boxes])
    on_grid = []
    for box in boxes:
        if ((x_pitch and box.left % x_pitch != x_offset)
                or (y_pitch and box.bottom % y_pitch != y_offset)):
            faults.append(("array.ring", f"the unit at {cell.place(box)} is off the grid of the "
                                         f"array at {place}"))
        else:
            on_grid.append(box)
    xs = slots([box.left for box in on_grid], x_pitch, x_offset)
    ys = slots([box.bottom for box in on_grid], y_pitch, y_offset)

    units = {(ys.index(box.bottom), xs.index(box.left)): box for box in on_grid}
    rows, cols = len(ys), len(xs)
    for i in range(rows):
        for j in range(cols):
            if (i, j) not in units:
                hole = db.Box(xs[j], ys[i], xs[j] + width, ys[i] + height)
                faults.append(("array.ring", f"the array of {rows} x {cols} units at {place} has a hole "
                                             f"at row {i + 1}, column {j + 1}, {cell.place(hole)}"))

    ring_dummies = inner_dummies = active = 0
    for (i, j), box in sorted(units.items()):
        top, bottom, dummy = plates(cell, box, supplies)
        in_ring = i in (0, rows - 1) or j in (0, cols - 1)
        if in_ring and not dummy:
            faults.append(("array.ring", f"the ring unit at row {i + 1}, column {j + 1}, {cell.place(box)}, "
                                         f"of the array at {place} is no dummy, its top plate is "
                                         f"{said(top)} and its bottom plate {said(bottom)}"))
        ring_dummies += in_ring and dummy
        inner_dummies += not in_ring and dummy
        active += not dummy
    if faults:
        return faults, []
    return [], [f"array of {rows} x {cols} units of {size} at {place}: {ring_dummies} dummies "
                f"in the ring, {active} units and {inner_dummies} more dummies inside it"]


def check_arrays(cell, supplies):
    units = list(pieces(cell.flat["capm"]).each())
    if not units:
        raise Trouble(f"no capm (cap_mim_m3_1) shape in {cell.top.name}")
    need(cell, supplies)
    faults, notes = [], []
    sizes = {}
    for polygon in units:
        if not polygon.is_box():
            faults.append(("array.ring", f"the capm at {cell.place(polygon.bbox())} is no rectangle, "
                                         f"so it is no unit of an array"))
            continue
        box = polygon.bbox()
        sizes.setdefault((box.width(), box.height()), []).append(box)
    for size in sorted(sizes):
        for group in clusters(sizes[size]):
            found, told = check_array(cell, group, supplies)
            faults += found
            notes += told
    return faults, notes


# diffusion beyond the gates

def check_extension(cell):
    """Every gate edge across the diffusion needs DIFF_EXTENSION of diffusion beyond it.

    Gate edges on the diffusion's outline are the width edges and need none, except where the
    poly ends there too, which leaves no source or drain at all.
    """
    gates, diff, poly = cell.gates, cell.flat["diff"], cell.flat["poly"]
    if gates.is_empty():
        raise Trouble(f"no transistor gate in {cell.top.name}")
    limit = round(DIFF_EXTENSION / cell.dbu)
    short = diff.enclosing_check(gates, limit, False, db.Metrics.Projection, None, None, None, True,
                                 db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
                                 db.Region.NoPropertyConstraint, db.ZeroDistanceMode.NeverIncludeZeroDistance)
    faults = []
    for pair in short.each():
        faults.append(("gate.extension", f"the diffusion reaches {cell.um(pair.distance())} um beyond the "
                                         f"gate at {cell.place(pair.bbox())}, under poly.7's "
                                         f"{DIFF_EXTENSION} um"))
    for edge in (gates.edges() & diff.edges() & poly.edges()).each():
        faults.append(("gate.extension", f"the diffusion ends at the gate's edge at {cell.place(edge.bbox())}, "
                                         f"with no source or drain beyond it"))
    if faults:
        return faults, []
    return [], [f"{gates.count()} gates: the diffusion reaches at least {DIFF_EXTENSION} um beyond each (poly.7)"]


# the whole check

def judge(path, rules):
    if not rules.asked():
        raise Trouble("no rule asked for: give --pair, --rows, --wells, --pseudo, --arrays or --extension")
    if rules.inputs and not rules.pseudo:
        raise Trouble("--inputs needs --pseudo, which names the wells whose gates it checks")
    layout, top = read_gds(path)
    cell = Traced(layout, top)

    # every net that an option names
    for option, names in (("--pair", rules.pair), ("--inputs", rules.inputs), ("--wells", rules.wells),
                          ("--pseudo", rules.pseudo), ("--supplies", rules.supplies or [])):
        for name in names:
            cell.require(name, option)
    if rules.supplies is None:
        supplies = {name for name in SUPPLY_NETS if name in cell.nets}
    else:
        supplies = set(rules.supplies)

    faults, notes = [], []
    pair_gates = None
    if rules.pair:
        found, told, pair_gates = check_pair(cell, rules)
        faults += found
        notes += told
    if rules.pair or rules.rows is not None:
        found, told = check_rows(cell, rules, supplies, pair_gates)
        faults += found
        notes += told
    if rules.wells or rules.pseudo:
        found, told, pseudo_wells = check_wells(cell, rules)
        faults += found
        notes += told
        if rules.inputs:
            found, told = check_gates(cell, rules, pseudo_wells)
            faults += found
            notes += told
    if rules.arrays:
        found, told = check_arrays(cell, supplies)
        faults += found
        notes += told
    if rules.extension:
        found, told = check_extension(cell)
        faults += found
        notes += told

    lines = notes + [f"FAIL {rule}: {text}" for rule, text in faults]
    if faults:
        count = f"{len(faults)} fault" + ("s" if len(faults) > 1 else "")
        return 1, lines + [f"check-layout FAIL {top.name}, {count}"]
    return 0, lines + [f"check-layout PASS {top.name}"]


def check(path, pair=(), **options):
    """Exit code and report lines: 0 on a pass, 1 on rule faults, 2 where nothing can be judged."""
    try:
        rules = Rules(pair=list(pair), **options)
        for name in ("inputs", "wells", "pseudo"):
            setattr(rules, name, list(getattr(rules, name)))
        if rules.supplies is not None:
            rules.supplies = list(rules.supplies)
        return judge(path, rules)
    except Trouble as error:
        return 2, [f"check-layout ERROR {error}"]
    except Exception as error:
        return 2, [f"check-layout ERROR {type(error).__name__}: {error}"]


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"check-layout ERROR {message}", file=sys.stderr)
        sys.exit(2)


def net_list(text):
    names = [name for name in text.split(",") if name]
    if not names:
        raise argparse.ArgumentTypeError("names no net")
    return names


def main(argv=None):
    parser = Parser(prog="python3 -m rockbed.checks.layout",
                    description="Guard rings, row dummies, well ties, MIM dummy rings and the diffusion beyond "
                                "each gate, from the GDS.")
    parser.add_argument("gds")
    parser.add_argument("--pair", type=net_list, metavar="A,B", default=[], help="the input pair's two gate nets")
    parser.add_argument("--inputs", type=net_list, metavar="NETS", default=[],
                        help="nets that no gate in a pseudoresistor well may sit on")
    parser.add_argument("--rows", type=int, metavar="N", help="every row of this many gates or more needs dummies")
    parser.add_argument("--supplies", type=net_list, metavar="NETS", help="nets a dummy may sit on (default vdd,vss)")
    parser.add_argument("--wells", type=net_list, metavar="NETS", default=[], help="nets other n-wells may be tied to")
    parser.add_argument("--pseudo", type=net_list, metavar="NETS", default=[],
                        help="the pseudoresistor wells' nets, one entry per well")
    parser.add_argument("--arrays", action="store_true", help="every MIM array has its dummy ring")
    parser.add_argument("--extension", action="store_true",
                        help=f"the diffusion reaches {DIFF_EXTENSION} um beyond every gate (poly.7)")
    parser.add_argument("--substrate", metavar="NET", help=f"net of the pair's p+ ring (default {SUBSTRATE_NET})")
    parser.add_argument("--well", metavar="NET", help=f"net of the pair's n-well ring (default {WELL_NET})")
    args = parser.parse_args(argv)

    if args.inputs and not args.pseudo:
        parser.error("--inputs needs --pseudo, which names the wells whose gates it checks "
                     "(the input pair's rule is --pair)")
    if not (args.pair or args.rows is not None or args.wells or args.pseudo or args.arrays or args.extension):
        parser.error("no rule asked for: give --pair, --rows, --wells, --pseudo, --arrays or --extension")
    if args.pair and len(set(args.pair)) != 2:
        parser.error(f"--pair names two nets, not {','.join(args.pair)}")
    if args.rows is not None and args.rows < 1:
        parser.error(f"--rows needs a gate count of 1 or more, not {args.rows}")
    if (args.substrate or args.well) and not args.pair:
        parser.error("--substrate and --well name the pair's rings, so they need --pair")

    code, lines = check(args.gds, args.pair, inputs=args.inputs, rows=args.rows, supplies=args.supplies,
                        wells=args.wells, pseudo=args.pseudo, arrays=args.arrays, extension=args.extension,
                        substrate=args.substrate or SUBSTRATE_NET, well=args.well or WELL_NET)
    stream = sys.stderr if code == 2 else sys.stdout
    for line in lines:
        print(line, file=stream)
    return code


if __name__ == "__main__":
    sys.exit(main())
