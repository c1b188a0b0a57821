"""Arrangement facts that the netlists share with the drawing: finger order, dummies and grids.

A row is a list of fingers from left to right. Each finger names the nets of the diffusion on
its left and right; two neighbours share one diffusion where those nets agree, and the row breaks
into islands where they do not. Dummies have their gate and both diffusions on a supply.
"""

import math

KIT_PREFIX = "sky130_fd_pr__"


def finger(name, role, gate, left, right, source, group):
    drain = right if left == source else left
    return {"name": name, "role": role, "gate": gate, "left": left, "right": right,
            "drain": drain, "source": source, "device": KIT_PREFIX + group["device"],
            "width": group["width"], "length": group["length"]}


def dummy(name, supply, group):
    return finger(name, "dummy", supply, supply, supply, supply, group)


def pairs_of(role, drain, source, gate, count):
    """count fingers of one device as neighbours that share their drain, sources outside."""
    if count % 2:
        raise ValueError(f"{role} needs an even finger count to share drains, not {count}")
    return [(role, gate, source, drain) for _ in range(count // 2)]


def expand(pairs, names, group_of):
    fingers = []
    for role, gate, source, drain in pairs:
        for left, right in ((source, drain), (drain, source)):
            fingers.append(finger(names(role), role, gate, left, right, source, group_of(role)))
    return fingers


def namer(prefixes):
    count = {}

    def name(role):
        count[role] = count.get(role, 0) + 1
        return f"{prefixes[role]}{count[role]}"
    return name


def islands(fingers):
    """Indices of the fingers on each diffusion island, left to right."""
    runs = [[0]]
    for index in range(1, len(fingers)):
        if fingers[index - 1]["right"] == fingers[index]["left"]:
            runs[-1].append(index)
        else:
            runs.append([index])
    return runs


def row_nets(fingers, run):
    """The diffusion nets of one island, one more than its fingers."""
    return [fingers[run[0]]["left"]] + [fingers[index]["right"] for index in run]


# input pair

def pair_fingers(pair):
    """The finger order of the input pair: one row A B B A with a dummy at each end.

    Each letter is half of one side's fingers, so every group is even and both ends of the
    active run are sources on tail. The dummies sit on islands of their own with gate and
    diffusions on vss. Returns the fingers and the diffusion nets of the active island.
    """
    per_side = pair["fingers_per_side"]
    if per_side % 4:
        raise ValueError(f"fingers_per_side must be a multiple of 4, not {per_side}")
    group = {"device": pair["device"].removeprefix(KIT_PREFIX), "width": pair["finger_width_um"],
             "length": pair["length_um"]}
    names = namer({"A": "ma", "B": "mb", "dummy": "md"})
    half = per_side // 2
    active = (pairs_of("A", "dp", "tail", "inp", half) + pairs_of("B", "dn", "tail", "inn", per_side)
              + pairs_of("A", "dp", "tail", "inp", half))
    fingers = ([dummy(names("dummy"), "vss", group)] + expand(active, names, lambda role: group)
               + [dummy(names("dummy"), "vss", group)])
    return fingers, row_nets(fingers, islands(fingers)[1])


# OTA rows

def abba(count):
    """A B B A A B B A ... over count slots, so each side's centroid sits near the middle."""
    return ["ABBA"[index % 4] for index in range(count)]


def spread(major, minor, major_count, minor_count):
    """minor_count items spread evenly among major_count others."""
    total = major_count + minor_count
    places = {math.floor((index + 0.5) * total / minor_count) for index in range(minor_count)}
    if len(places) != minor_count:
        raise ValueError("cannot spread the minor items without two in one place")
    out = []
    for index in range(total):
        out.append(minor if index in places else major)
    return out


def pfet_row(groups):
    """Mirror load and second stage in one row: S A B B A A B S, with a dummy at each end.

    Every letter is two fingers that share a drain, so the sources between letters are vdd.
    """
    load, second = groups["load"], groups["second"]
    if load["width"] != second["width"] or load["length"] != second["length"]:
        raise ValueError("the load and the second stage share one row, so their fingers must be equal")
    load_pairs = pairs_of("load", "", "", "", load["fingers"])
    second_pairs = pairs_of("second", "", "", "", second["fingers"])
    nets = {"A": ("load_in", "first_in", "first_in"), "B": ("load_out", "first_out", "first_in"),
            "S": ("second", "out", "first_out")}
    letters = abba(2 * len(load_pairs))
    left = len(second_pairs) // 2
    letters = ["S"] * left + letters + ["S"] * (len(second_pairs) - left)
    pairs = [(nets[letter][0], nets[letter][2], "vdd", nets[letter][1]) for letter in letters]
    names = namer({"load_in": "ml", "load_out": "mlo", "second": "ms", "dummy": "mdp"})
    return ([dummy(names("dummy"), "vdd", load)] + expand(pairs, names, lambda role: load)
            + [dummy(names("dummy"), "vdd", load)])


def nfet_row(groups):
    """Tail, sink and bias units in one row, the bias unit in the middle, a dummy at each end.

    Tail and sink fingers come in drain-sharing pairs. A bias unit of one finger ends its island
    on ibias, so the row breaks there.
    """
    tail, sink, bias = groups["tail"], groups["sink"], groups["bias"]
    for group in (sink, bias):
        if (group["width"], group["length"], group["device"]) != (tail["width"], tail["length"], tail["device"]):
            raise ValueError("the tail, sink and bias units share one row, so their fingers must be equal")
    tail_pairs = len(pairs_of("tail", "", "", "", tail["fingers"]))
    sink_pairs = len(pairs_of("sink", "", "", "", sink["fingers"]))
    nets = {"T": ("tail", "tail"), "K": ("sink", "out"), "B": ("bias", "ibias")}

    left_t, left_k = tail_pairs // 2, sink_pairs // 2
    right_t, right_k = tail_pairs - left_t, sink_pairs - left_k
    left = spread("T", "K", left_t, left_k) if left_k else ["T"] * left_t
    right = spread("T", "K", right_t, right_k) if right_k else ["T"] * right_t
    right = right[::-1]
    centre = ["B"] * (bias["fingers"] // 2)
    pairs = [(nets[letter][0], "ibias", "vss", nets[letter][1]) for letter in left + centre]
    names = namer({"tail": "mt", "sink": "mk", "bias": "mb", "dummy": "mdn"})
    fingers = [dummy(names("dummy"), "vss", tail)] + expand(pairs, names, lambda role: tail)
    if bias["fingers"] % 2:
        fingers.append(finger(names("bias"), "bias", "ibias", "vss", "ibias", "vss", tail))
    right_pairs = [(nets[letter][0], "ibias", "vss", nets[letter][1]) for letter in right]
    fingers += expand(right_pairs, names, lambda role: tail) + [dummy(names("dummy"), "vss", tail)]
    return fingers


def ota_rows(sizing):
    return {"pfet": pfet_row(sizing["groups"]), "nfet": nfet_row(sizing["groups"])}


# reset cell rows

def reset_dummies(groups):
    """The dummies at the ends of the reset cell's two rows, each a copy of its neighbour.

    The replica row holds a copy of a replica pfet at each end on vref, its well's net. The
    substrate row holds a copy of the sink before the stack and one of the tie after it, on vss.
    """
    names = namer({"replica": "mdr", "substrate": "mdn"})
    return {
        "replica": [dummy(names("replica"), "vref", groups["replica"]) for _ in range(2)],
        "substrate": [dummy(names("substrate"), "vss", groups["sink"]),
                      dummy(names("substrate"), "vss", groups["tie"])],
    }


# capacitor arrays

def c1_dummy_count(c1):
    return 2 * (c1["rows"] + c1["cols"]) + 4


def cc_grid(units):
    """Rows and columns of the Cc array and its spare slots, which hold dummies.

    The grid is as near square as the count allows; spare slots end the top row.
    """
    if units < 1:
        raise ValueError(f"Cc needs at least one unit, not {units}")
    cols = math.ceil(math.sqrt(units))
    rows = math.ceil(units / cols)
    return {"rows": rows, "cols": cols, "spares": rows * cols - units}


def cc_dummy_count(units):
    grid = cc_grid(units)
    return 2 * (grid["rows"] + grid["cols"]) + 4 + grid["spares"]


# n-well nodes

# The chain cells tie their well to the chain's driven end, and the block puts that end on these
# nets, so these are the only nodes that the drawing and the netlists can give each well.
WELLS = ("feedback", "reference", "replica")
DRIVEN_END = {"feedback": "out", "reference": "vref", "replica": "vref"}


def well_nodes(sizing):
    """The node of each well that the sizing names, refused where the cells cannot tie it."""
    wells = sizing.get("wells")
    if not isinstance(wells, list) or len(wells) != len(WELLS):
        raise ValueError(f"sizing: wells must list the {', '.join(WELLS)} wells, not {wells!r}")
    nodes = []
    for index, (name, well) in enumerate(zip(WELLS, wells)):
        node = well.get("node") if isinstance(well, dict) else None
        if node != DRIVEN_END[name]:
            raise ValueError(f"sizing: wells[{index}], the {name} well, is on {node!r}, but its cell ties the "
                             f"well to the chain's driven end, {DRIVEN_END[name]}")
        nodes.append(node)
    return nodes


def main(argv=None):
    import json
    import sys

    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or argv[0] != "wells":
        sys.exit("usage: python3 -m rockbed.layout.plan wells SIZING.json")
    try:
        nodes = well_nodes(json.loads(open(argv[1]).read()))
    except (OSError, ValueError) as error:
        sys.exit(f"plan: {error}")
    print(",".join(nodes))


if __name__ == "__main__":
    main()
