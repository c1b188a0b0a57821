"""Arrangement facts that the netlists share with the drawing: finger order and dummy counts."""


def pair_fingers(pair):
    """The finger order of the input pair: one row A B B A with a dummy at each end.

    Each letter is half of one side's fingers, so every group is even and both ends of
    the active run are sources. The dummies sit on the tail with their gates on vss.
    """
    per_side = pair["fingers_per_side"]
    if per_side % 4:
        raise ValueError(f"fingers_per_side must be a multiple of 4, not {per_side}")
    half = per_side // 2
    roles = ["dummy"] + ["A"] * half + ["B"] * per_side + ["A"] * half + ["dummy"]
    drain = {"A": "dp", "B": "dn"}
    gate = {"A": "inp", "B": "inn", "dummy": "vss"}
    diffs = ["tail"]
    active = 0
    for role in roles:
        if role == "dummy":
            diffs.append("tail")
            continue
        diffs.append(drain[role] if active % 2 == 0 else "tail")
        active += 1
    fingers = []
    count = {"A": 0, "B": 0, "dummy": 0}
    for index, role in enumerate(roles):
        count[role] += 1
        name = {"A": "ma", "B": "mb", "dummy": "md"}[role] + str(count[role])
        left, right = diffs[index], diffs[index + 1]
        if role == "dummy":
            drain_net, source_net = left, right
        else:
            drain_net = left if left != "tail" else right
            source_net = "tail"
        fingers.append({"name": name, "role": role, "gate": gate[role],
                        "drain": drain_net, "source": source_net})
    return fingers, diffs


def c1_dummy_count(c1):
    return 2 * (c1["rows"] + c1["cols"]) + 4
