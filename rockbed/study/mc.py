"""Mismatch samples of the extracted preamplifier through signoff sim, and their statistics."""

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/preamp.toml"
LIMITS = ROOT / "signoff" / "preamp.limits.toml"
SIGNOFF_VALUES = ROOT / "build" / "signoff" / "preamp" / "spec" / "values.csv"
SIZING = ROOT / "build" / "preamp" / "sizing.json"
CELLS = ROOT / "build" / "cells"
TYPICAL = "tt"
VALUE_COLUMNS = ("row", "where", "value", "unit")

# The offset estimate must land within this ratio of the simulated sigma. 500 samples give sigma
# to about 3 % (one standard error), so the band holds three of them, the tables' gm ratio of the
# load term and the terms that the estimate leaves out, and still catches a lost factor of sqrt(2).
OFFSET_RATIO = (0.75, 1.33)

# the OTA's devices by drain and gate net, as the cell netlists name them
PAIR_SIDES = {"inp": ("preamp_pair", "nfet", None, "inp"), "inn": ("preamp_pair", "nfet", None, "inn")}
LOAD_SIDES = {"diode": ("preamp_ota", "pfet", "first_in", "first_in"),
              "output": ("preamp_ota", "pfet", "first_out", "first_in")}
SECOND_STAGE = {"second": ("preamp_ota", "pfet", "out", "first_out"), "sink": ("preamp_ota", "nfet", "out", "ibias"),
                "bias": ("preamp_ota", "nfet", "ibias", "ibias")}
DEVICES = {"nfet": "nfet_01v8_lvt", "pfet": "pfet_01v8_lvt"}


class MismatchError(Exception):
    pass


# rows with samples

def sampled_rows(limits=LIMITS):
    """The specification's rows that have samples, in file order."""
    try:
        rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MismatchError(f"{limits}: {error}") from None
    sampled = [row for row in rows if "samples" in row]
    if not sampled:
        raise MismatchError(f"{limits}: no row has samples")
    for row in sampled:
        if "." not in row.get("figure", ""):
            raise MismatchError(f"{limits}: row {row.get('name')} has no BENCH.NAME figure")
        if row.get("statistic") is not None and ("min" in row or "max" in row):
            raise MismatchError(f"{limits}: row {row['name']} limits its {row['statistic']}, which this study "
                                "does not judge")
    return sampled


def ci_samples(rows):
    counts = {row["samples"] for row in rows}
    if len(counts) != 1:
        raise MismatchError(f"the rows with samples ask for {sorted(counts)} samples, not one count")
    return counts.pop()


def typical_point(limits=LIMITS, corner=TYPICAL):
    try:
        corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MismatchError(f"{limits}: {error}") from None
    found = [entry for entry in corners if entry.get("name") == corner]
    if len(found) != 1:
        raise MismatchError(f"{limits}: {len(found)} corners named {corner}, not one")
    return found[0]["vdd"], found[0]["temp"]


def benches(rows):
    return sorted({row["figure"].split(".", 1)[0] for row in rows})


# the run

def run(samples, jobs, out, limits=LIMITS):
    if samples < 2:
        raise MismatchError(f"{samples} samples give no sigma; ask for 2 or more")
    command = ["signoff", "sim", CONFIG, *benches(sampled_rows(limits)), "--corner", TYPICAL,
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    started = datetime.datetime.now(datetime.timezone.utc)
    start = time.monotonic()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise MismatchError(f"{command[0]}: {error}") from None
    seconds = time.monotonic() - start

    # signoff sim empties its folder first, so the record goes in afterwards
    out = ROOT / out
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.txt").write_text(result.stdout)
    (out / "sim.err").write_text(result.stderr)
    if result.returncode != 0:
        tail = "\n".join(result.stderr.splitlines()[-10:])
        raise MismatchError(f"signoff sim exited with {result.returncode}:\n{tail}")
    record = {"command": " ".join(command), "samples": samples, "jobs": jobs, "corner": TYPICAL,
              "started": started.strftime("%Y-%m-%d %H:%M UTC"), "seconds": round(seconds, 1)}
    (out / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def read_record(folder):
    path = Path(folder) / "run.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise MismatchError(f"{path}: no run record ({error})") from None
    for key in ("command", "samples", "jobs", "corner", "started", "seconds"):
        if key not in record:
            raise MismatchError(f"{path}: no {key}")
    if not isinstance(record["samples"], int) or record["samples"] < 2:
        raise MismatchError(f"{path}: {record['samples']!r} samples")
    return record


# per-sample values

def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MismatchError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MismatchError(f"{where}: {text!r} is not a finite number")
    return value


def read_values(path):
    """The rows of a values.csv that signoff sim or signoff run writes."""
    path = Path(path)
    try:
        with path.open(newline="") as file:
            reader = csv.DictReader(file)
            missing = [column for column in VALUE_COLUMNS if column not in (reader.fieldnames or [])]
            if missing:
                raise MismatchError(f"{path}: no column {', '.join(missing)}")
            rows = list(reader)
    except OSError as error:
        raise MismatchError(f"{path}: {error}") from None
    if not rows:
        raise MismatchError(f"{path}: no values")
    return rows


def sample_index(where, corner):
    found = re.fullmatch(rf"{re.escape(corner)} sample (\d+)", where or "")
    return int(found.group(1)) if found else None


def table_samples(values, row, count, corner=TYPICAL, path="values.csv"):
    """The per-sample texts of one row, samples 1 to count, refused unless each is there once with
    the row's unit and a finite value."""
    texts = {}
    for entry in values:
        if entry["row"] != row["name"]:
            continue
        index = sample_index(entry["where"], corner)
        if index is None:
            continue
        where = f"{path}: {row['name']} {entry['where']}"
        if index in texts:
            raise MismatchError(f"{where} a second time")
        if entry["unit"] != row.get("unit", entry["unit"]):
            raise MismatchError(f"{where} in {entry['unit']}, the row is in {row['unit']}")
        number(entry["value"], where)
        texts[index] = entry["value"]
    return complete(texts, count, f"{path}: {row['name']}")


def complete(found, count, where):
    missing = [index for index in range(1, count + 1) if index not in found]
    if missing:
        shown = ", ".join(str(index) for index in missing[:10]) + (" ..." if len(missing) > 10 else "")
        raise MismatchError(f"{where}: {len(missing)} of {count} samples have no value ({shown})")
    extra = sorted(index for index in found if index > count)
    if extra:
        raise MismatchError(f"{where}: samples beyond {count} ({', '.join(map(str, extra[:10]))})")
    return [found[index] for index in range(1, count + 1)]


def log_figure(path, name):
    """One figure that a bench printed in its run log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MismatchError(f"{path}: {error}") from None
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MismatchError(f"{path}: {len(found)} lines of {name}, not one")
    return found[0]


def sample_folders(run_folder, bench, count, corner=TYPICAL):
    folder = Path(run_folder) / "spec" / bench
    found = {sample_index(path.name.replace("_", " "), corner): path for path in folder.glob(f"{corner}_sample_*")}
    found.pop(None, None)
    return complete(found, count, f"{folder}")


def log_samples(run_folder, row, count, corner=TYPICAL):
    bench, name = row["figure"].split(".", 1)
    return [log_figure(folder / "run.log", name) for folder in sample_folders(run_folder, bench, count, corner)]


def samples_of(run_folder, values, row, count, corner=TYPICAL):
    """The texts of one row's figure at samples 1 to count. A row judged on a statistic lists
    only that statistic in values.csv, so its per-sample figures come from the run logs."""
    if row.get("statistic") is None:
        return table_samples(values, row, count, corner, Path(run_folder) / "spec" / "values.csv")
    return log_samples(run_folder, row, count, corner)


def seeds(run_folder, bench_names, count, corner=TYPICAL):
    """The ngspice seed of each sample, the same in every bench's deck."""
    found = []
    for index in range(1, count + 1):
        seen = set()
        for bench in bench_names:
            deck = Path(run_folder) / "spec" / bench / f"{corner}_sample_{index}" / "run.sp"
            try:
                seen.update(re.findall(r"^\.option\b.*\bseed=(\d+)", deck.read_text(), re.M | re.I))
            except OSError as error:
                raise MismatchError(f"{deck}: {error}") from None
        if len(seen) != 1:
            raise MismatchError(f"sample {index}: seeds {sorted(seen)} in the decks, not one")
        found.append(int(seen.pop()))
    return found


# statistics

def statistics(values):
    """Mean, sigma, least and greatest. Sigma is the sample standard deviation, over N - 1."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MismatchError(f"{len(values)} values give no sigma")
    if not all(math.isfinite(value) for value in values):
        raise MismatchError("a value is not finite")
    mean = math.fsum(values) / len(values)
    sigma = math.sqrt(math.fsum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"count": len(values), "mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values)}


def margins(figures, row):
    """Distance from the mean to each limit of the row in sigmas, positive inside the limit."""
    found = {}
    if "min" not in row and "max" not in row:
        return found
    if not figures["sigma"] > 0:
        raise MismatchError(f"{row['name']}: sigma is {figures['sigma']}, so no distance in sigmas")
    if "min" in row:
        found["min"] = (figures["mean"] - row["min"]) / figures["sigma"]
    if "max" in row:
        found["max"] = (row["max"] - figures["mean"]) / figures["sigma"]
    return found


def last_place(text):
    try:
        value = Decimal(text.strip())
    except (InvalidOperation, AttributeError):
        raise MismatchError(f"{text!r} is not a number") from None
    if not value.is_finite():
        raise MismatchError(f"{text!r} is not a finite number")
    return Decimal(1).scaleb(value.as_tuple().exponent)


def same_as_printed(first, second):
    """Whether two printed numbers agree to the coarser of their printed precisions."""
    place = max(last_place(first), last_place(second))
    return abs(Decimal(first.strip()) - Decimal(second.strip())) <= place


def compare_with_signoff(texts, signoff_path, rows, count, corner=TYPICAL):
    """Samples 1 to count of this run against the sign-off run's. A row judged on a statistic is
    compared by that statistic, when the sign-off run printed it over count samples."""
    signoff = read_values(signoff_path)
    compared, left = [], []
    for row in rows:
        if row.get("statistic") is None:
            if count > row["samples"]:
                raise MismatchError(f"{signoff_path}: sign-off ran {row['samples']} samples of {row['name']}, "
                                    f"not {count}")
            theirs = table_samples(signoff, row, row["samples"], corner, signoff_path)[:count]
            for index, (ours, their) in enumerate(zip(texts[row["name"]][:count], theirs), 1):
                if not same_as_printed(ours, their):
                    raise MismatchError(f"{row['name']} sample {index} is {ours} here and {their} in {signoff_path}")
            compared.append(row["name"])
            continue
        if row["statistic"] != "sigma":
            raise MismatchError(f"{row['name']}: statistic {row['statistic']} is not compared")
        printed = [entry for entry in signoff if entry["row"] == row["name"]]
        if len(printed) != 1:
            raise MismatchError(f"{signoff_path}: {len(printed)} lines of {row['name']}, not one")
        told = re.fullmatch(rf"{re.escape(corner)}, sigma of (\d+) samples", printed[0]["where"])
        if not told:
            raise MismatchError(f"{signoff_path}: {row['name']} at {printed[0]['where']!r}")
        if int(told.group(1)) != count:
            left.append(f"{row['name']} (sign-off's sigma is of {told.group(1)} samples)")
            continue
        theirs = number(printed[0]["value"], f"{signoff_path}: {row['name']}")
        ours = statistics(texts[row["name"]][:count])["sigma"]
        if not math.isclose(ours, theirs, rel_tol=1e-9):
            raise MismatchError(f"{row['name']} over samples 1 to {count} is {ours!r} here and {theirs!r} in "
                                f"{signoff_path}")
        compared.append(row["name"])
    return compared, left


# offset from the kit's threshold mismatch

def deck_includes(deck):
    """The kit's global and fet model files that a sample's deck includes, and its mismatch settings."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise MismatchError(f"{deck}: {error}") from None
    files = {}
    for name in ("models_global.spice", "models_fet.spice"):
        found = re.findall(rf"^\.include\s+\"?(\S*/{name})\"?\s*$", text, re.M | re.I)
        if len(found) != 1:
            raise MismatchError(f"{deck}: {len(found)} includes of {name}, not one")
        files[name] = (Path(deck).parent / found[0]).resolve()
    settings = {}
    for name in ("MC_MM_SWITCH", "mismatch_factor"):
        found = set(re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I))
        if len(found) != 1:
            raise MismatchError(f"{deck}: {name} is set to {sorted(found)}, not one value")
        settings[name] = number(found.pop(), f"{deck}: {name}")
    if settings["MC_MM_SWITCH"] != 1:
        raise MismatchError(f"{deck}: MC_MM_SWITCH is {settings['MC_MM_SWITCH']:g}, so the sample has no mismatch")
    return files, settings


def matching_constant(global_text, fet_text, device):
    """The kit's threshold matching constant of one device in V um, after checking that the
    device's model draws its threshold shift, and nothing else, as constant / sqrt(l w mult)."""
    name = f"sw_mm_vth0_sky130_fd_pr__{device}"
    found = re.findall(rf"^\+?\s*{name}\s*=\s*(\S+)", global_text, re.M)
    if len(found) != 1:
        raise MismatchError(f"{len(found)} definitions of {name} in the kit's global models, not one")
    constant = number(found[0], name)
    body = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends\s+sky130_fd_pr__{device}\b", fet_text,
                     re.M | re.S)
    if not body:
        raise MismatchError(f"no subcircuit sky130_fd_pr__{device} in the kit's fet models")
    live = "\n".join(line for line in body.group(0).splitlines() if not line.lstrip().startswith("*"))
    term = f"{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if live.replace(" ", "").count(term) != 1 or live.count("AGAUSS") != 1:
        raise MismatchError(f"sky130_fd_pr__{device} draws its mismatch otherwise than {term}")
    return constant


def fingers(netlist, kind, drain, gate):
    """(w, l, mult) of each device of one kind on the given drain (any drain for None) and gate net."""
    found = []
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "xX" or fields[5] != f"sky130_fd_pr__{DEVICES[kind]}":
            continue
        if fields[2] != gate or (drain is not None and fields[1] != drain):
            continue
        params = {key.lower(): value for key, value in (field.split("=", 1) for field in fields[6:] if "=" in field)}
        if "w" not in params or "l" not in params:
            raise MismatchError(f"no W or L in {line!r}")
        found.append((number(params["w"], line), number(params["l"], line), number(params.get("mult", "1"), line)))
    return found


def device_counts(netlist, kinds=DEVICES):
    """Devices of each (kind, W, L) in a netlist, refused where one carries a multiplier or fingers."""
    counts = {}
    for line in netlist.splitlines():
        fields = line.split()
        kind = [kind for kind, device in kinds.items() if f"sky130_fd_pr__{device}" in fields[5:6]]
        if not kind or fields[0][0] not in "xX":
            continue
        params = {key.lower(): value for key, value in (field.split("=", 1) for field in fields[6:] if "=" in field)}
        if number(params.get("mult", params.get("m", "1")), line) != 1 or number(params.get("nf", "1"), line) != 1:
            raise MismatchError(f"a device with a multiplier or fingers: {line!r}")
        key = (kind[0], number(params["w"], line), number(params["l"], line))
        counts[key] = counts.get(key, 0) + 1
    return counts


def check_simulated(simulated, netlists, estimate):
    """Each size of the estimate's groups must appear in the simulated netlist as often as in the cells,
    one device a finger, or the finger counts of the estimate are not those that were simulated."""
    drawn, found = {}, device_counts(simulated)
    for text in netlists.values():
        for key, count in device_counts(text).items():
            drawn[key] = drawn.get(key, 0) + count
    sizes = set()
    for part in ("pair", "load", "second"):
        for group in estimate[part].values():
            sizes.update((group["kind"], w, l) for w, l, _ in group["devices"])
    for kind, w, l in sorted(sizes):
        simulated_count, drawn_count = found.get((kind, w, l), 0), drawn.get((kind, w, l), 0)
        if simulated_count != drawn_count:
            raise MismatchError(f"the simulated netlist has {simulated_count} {kind} of {w:g} / {l:g} um, "
                                f"the cells {drawn_count}")


def group_sigma(devices, constant):
    """Sigma of the threshold of parallel devices taken together, each weighted by its W/L."""
    if not devices:
        raise MismatchError("a group has no devices")
    weights = [w / l for w, l, _ in devices]
    spread = math.fsum((weight * constant / math.sqrt(w * l * mult)) ** 2
                       for weight, (w, l, mult) in zip(weights, devices))
    return math.sqrt(spread) / math.fsum(weights)


def offset_estimate(constants, netlists, points, mismatch_factor=1.0):
    """Sigma of out minus vref from the threshold mismatch of the OTA, in V.

    At DC the capacitors are open, the feedback pseudoresistor ties inn to out and the reference
    chain ties inp to vref, so the OTA is a follower: the output offset is the input-referred
    offset times A / (1 + A). The load's mismatch is referred to the input by gm_load / gm_pair,
    and the second stage's (its pfet, and the sink against the bias diode) by the first stage's gain."""
    def sigma_of(groups):
        found = {}
        for name, (cell, kind, drain, gate) in groups.items():
            if cell not in netlists:
                raise MismatchError(f"no netlist of {cell}")
            devices = fingers(netlists[cell], kind, drain, gate)
            found[name] = {"kind": kind, "devices": devices,
                           "sigma": mismatch_factor * group_sigma(devices, constants[kind])}
        return found

    for name in ("pair_in", "load_in", "pair_out", "load_out", "second", "sink"):
        for key in ("gm", "gds"):
            if not isinstance(points.get(name, {}).get(key), (int, float)):
                raise MismatchError(f"the sizing's typical point has no {key} of {name}")
    pair, load, second = sigma_of(PAIR_SIDES), sigma_of(LOAD_SIDES), sigma_of(SECOND_STAGE)
    gm_pair, gm_load = points["pair_in"]["gm"], points["load_in"]["gm"]
    first_gain = points["pair_out"]["gm"] / (points["pair_out"]["gds"] + points["load_out"]["gds"])
    second_gain = points["second"]["gm"] / (points["second"]["gds"] + points["sink"]["gds"])
    loop = first_gain * second_gain

    pair_term = math.hypot(pair["inp"]["sigma"], pair["inn"]["sigma"])
    load_term = math.hypot(load["diode"]["sigma"], load["output"]["sigma"]) * gm_load / gm_pair
    sink_ratio = points["sink"]["gm"] / points["second"]["gm"]
    at_first_out = math.hypot(second["second"]["sigma"],
                              sink_ratio * math.hypot(second["sink"]["sigma"], second["bias"]["sigma"]))
    second_term = at_first_out / first_gain
    input_sigma = math.sqrt(pair_term ** 2 + load_term ** 2 + second_term ** 2)
    follower = loop / (1 + loop)
    return {"pair": pair, "load": load, "second": second, "gm_pair": gm_pair, "gm_load": gm_load,
            "first_gain": first_gain, "second_gain": second_gain, "follower": follower,
            "pair_term": pair_term, "load_term": load_term, "second_term": second_term,
            "input_sigma": input_sigma, "output_sigma": input_sigma * follower}


def offset_inputs(run_folder, sizing_path, cells_folder, corner=TYPICAL):
    deck = Path(run_folder) / "spec" / "op" / f"{corner}_sample_1" / "run.sp"
    files, settings = deck_includes(deck)
    try:
        global_text, fet_text = (files[name].read_text() for name in ("models_global.spice", "models_fet.spice"))
        sizing = json.loads(Path(sizing_path).read_text())
        netlists = {cell: (Path(cells_folder) / f"{cell}.spice").read_text() for cell in ("preamp_pair", "preamp_ota")}
    except (OSError, json.JSONDecodeError) as error:
        raise MismatchError(str(error)) from None
    constants = {kind: matching_constant(global_text, fet_text, device) for kind, device in DEVICES.items()}
    points = sizing.get("typical", {}).get("points")
    if not points:
        raise MismatchError(f"{sizing_path}: no typical operating point")
    estimate = offset_estimate(constants, netlists, points, settings["mismatch_factor"])

    # the drawn fingers must be those that the sizing chose
    groups = sizing.get("groups", {})
    for name, side in (("pair", estimate["pair"]["inp"]), ("pair", estimate["pair"]["inn"]),
                       ("load", estimate["load"]["diode"]), ("load", estimate["load"]["output"])):
        group = groups.get(name, {})
        drawn = {(w, l) for w, l, _ in side["devices"]}
        if len(side["devices"]) != group.get("fingers") or drawn != {(group.get("width"), group.get("length"))}:
            raise MismatchError(f"the {name} in {cells_folder} is {len(side['devices'])} fingers of {sorted(drawn)}, "
                                f"the sizing's is {group}")
    try:
        simulated = (deck.parent / "cells.spice").read_text()
    except OSError as error:
        raise MismatchError(str(error)) from None
    check_simulated(simulated, netlists, estimate)
    estimate.update(constants=constants, files=files, settings=settings, deck=deck, point=sizing["typical"]["point"])
    return estimate


# histograms

def limits_in_view(row, view):
    """The row's limits that fall within the plot, and those that lie off it."""
    inside = [kind for kind in ("min", "max") if kind in row and view[0] <= row[kind] <= view[1]]
    return inside, [kind for kind in ("min", "max") if kind in row and kind not in inside]


def histogram(path, row, values, first, figures, note):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib.figure import Figure

    figure = Figure(figsize=(4, 3), dpi=100)
    axes = figure.add_subplot()
    low, high = min(values), max(values)
    pad = 0.08 * (high - low) if high > low else max(abs(low) * 1e-3, 1e-12)
    view = (low - pad, high + pad)
    bins = max(5, min(40, round(math.sqrt(len(values)))))
    edges = [view[0] + (view[1] - view[0]) * index / bins for index in range(bins + 1)]
    axes.hist(values, bins=edges, color="#8fb3d9", edgecolor="#4a6f96", linewidth=0.5, label=f"{len(values)} samples")
    axes.hist(first, bins=edges, histtype="step", color="#b03a2e", linewidth=1.0, label=f"samples 1 to {len(first)}")
    shown_limits, outside = limits_in_view(row, view)
    for kind in shown_limits:
        axes.axvline(row[kind], color="black", linestyle="--", linewidth=1.0, label=f"{kind} {row[kind]:g}")
    axes.set_xlim(*view)
    outside = [f"{kind} {row[kind]:g}" for kind in outside]
    label = f"{row['figure']} ({row.get('unit', '')})" + (f"; {', '.join(outside)} off scale" if outside else "")
    axes.set_xlabel(label, fontsize=8)
    axes.set_ylabel("samples", fontsize=8)
    axes.set_title(f"{row['name']}: mean {figures['mean']:.5g}, sigma {figures['sigma']:.3g}", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.ticklabel_format(axis="x", useOffset=False)
    axes.legend(fontsize=6, frameon=False)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None, "Description": note})


# the document

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def places(sigma):
    """Decimals that show a figure to about a tenth of its sigma."""
    if not sigma > 0:
        return 6
    return max(0, 1 - math.floor(math.log10(sigma)))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) or "none"


def margin_text(found, kind):
    if kind not in found:
        return "none"
    return f"{found[kind]:.1f}" if abs(found[kind]) < 1000 else f"{found[kind]:.3g}"


def figure_line(label, row, figures, decimals):
    found = margins(figures, row)
    return (f"| {label} | {limit_text(row)} | {figures['count']} | {figures['mean']:.{decimals}f} | "
            f"{figures['sigma']:.{decimals}f} | "
            f"{figures['least']:.{decimals}f} | {figures['greatest']:.{decimals}f} | {margin_text(found, 'min')} | "
            f"{margin_text(found, 'max')} |")


def document(run_folder, record, rows, results, first_count, check, estimate, figure_folder, doc_path, limits=LIMITS):
    vdd, temp = typical_point(limits)
    count, signed = record["samples"], ci_samples(rows)
    seed_list = results["seeds"]
    if seed_list == list(range(1, count + 1)):
        draw = f"sample k runs ngspice with `.option seed=k` (seeds 1 to {count})"
    else:
        draw = f"seeds {min(seed_list)} to {max(seed_list)}, not one a sample in order"
    relative = Path(figure_folder).resolve().relative_to(Path(doc_path).resolve().parent)
    bench_names = ", ".join(f"`{name}`" for name in benches(rows))
    lines = [
        f"# Preamplifier mismatch over {count} samples",
        "",
        f"Generated by `make mc` (`python3 -m rockbed.study.mc run`, then `doc`) from the run in "
        f"`{shown(run_folder)}`, with the histograms in `{relative}/`; do not edit.",
        "",
        f"On each mismatch sample every transistor of the kit draws its own threshold shift. Sign-off judges the "
        f"extracted preamplifier on {signed} such samples at {TYPICAL} ({vdd:g} V, {temp:g} C), and here the same "
        f"benches ({bench_names}) ran on {count} samples for every row of the specification that has samples. Sample "
        f"k is the same draw in every run of `signoff sim` without `--seed`, so the first {signed} samples of any "
        f"such run are sign-off's, and their figures are given beside those of the whole run.",
    ]
    if first_count != signed:
        lines += ["", f"This document was made with `--first {first_count}`, so only samples 1 to {first_count} "
                      f"stand for sign-off's {signed}."]
    lines += [
        "",
        "## Run",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Command | `{record['command']}` |",
        f"| Draw | the default draw of `signoff sim` (no `--seed`): {draw}, as every sample's deck says |",
        "| Netlist | extracted, as the run's last line says |",
        f"| Started | {record['started']} |",
        f"| Wall time | {record['seconds']:.0f} s with {record['jobs']} parallel runs, the rows over corners at "
        f"{TYPICAL} included |",
        "",
        "## Figures",
        "",
        "Sigma is the sample standard deviation (squares summed over N - 1), which is also what sign-off gives for a "
        "row with `statistic = \"sigma\"`. The margin is the distance from the mean to a limit in sigmas, positive "
        f"while the mean is inside the limit. Each row is given over the whole run, then over samples 1 to "
        f"{first_count}.",
        "",
        "| Row | Limit | Samples | Mean | Sigma | Least | Greatest | Margin to min (sigma) | Margin to max (sigma) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        figures, first = results["all"][row["name"]], results["first"][row["name"]]
        decimals = places(figures["sigma"])
        lines.append(figure_line(f"{row['name']} ({row.get('unit', '')})", row, figures, decimals))
        lines.append(figure_line(f"{row['name']}, 1 to {first_count}", row, first, decimals))
    for row in rows:
        if row.get("statistic"):
            lines += ["", f"`{row['name']}` is judged on its {row['statistic']} and has no limit. Its figure "
                          f"(`{row['figure']}`) is read from each sample's run log, since `values.csv` lists only "
                          "the statistic."]

    lines += ["", "## Samples against sign-off", ""]
    if check["file"] is None:
        lines.append(f"No sign-off values were found at `{shown(check['path'])}`, so samples 1 to {first_count} were "
                     "not compared with sign-off's.")
    else:
        text = (f"Samples 1 to {first_count} were compared with the values that `signoff run` left in "
                f"`{shown(check['file'])}` and agree to the printed precision, for {', '.join(check['compared'])}.")
        if check["left"]:
            text += f" Not compared: {', '.join(check['left'])}."
        lines.append(text)

    lines += offset_section(estimate, results, count)

    lines += ["", "## Histograms", "",
              f"Each histogram shows the whole run, with samples 1 to {first_count} outlined, and the row's limits as "
              "dashed lines where they fall within the plot. The axis label names the limits that lie off the plot."]
    for row in rows:
        lines += ["", f"![{row['name']}]({relative}/{row['name']}.png)"]
    Path(doc_path).write_text("\n".join(lines) + "\n")


def offset_section(estimate, results, count):
    simulated = results["all"][estimate["row"]]["sigma"]
    ratio = simulated / estimate["output_sigma_mv"]
    low, high = OFFSET_RATIO
    pair, load, second = estimate["pair"], estimate["load"], estimate["second"]

    def group(name, side):
        sizes = {}
        for w, l, _ in side["devices"]:
            sizes[(w, l)] = sizes.get((w, l), 0) + 1
        drawn = " + ".join(f"{fingers_count} x {w:g} / {l:g}" for (w, l), fingers_count in sizes.items())
        return f"| {name} | {DEVICES[side['kind']]} | {drawn} | {side['sigma'] * 1e3:.4f} |"

    standard_error = simulated / math.sqrt(2 * (count - 1))
    verdict = "inside" if low <= ratio <= high else "outside"
    return [
        "", "## Offset against the kit's threshold mismatch", "",
        "The kit shifts the threshold of each device by its matching constant over sqrt(W L), times a unit normal "
        f"draw and `mismatch_factor` ({estimate['settings']['mismatch_factor']:g} in the sample decks). The "
        f"constants in `{estimate['files']['models_global.spice']}` are "
        f"{estimate['constants']['nfet'] * 1e3:.3f} mV um for nfet_01v8_lvt and "
        f"{estimate['constants']['pfet'] * 1e3:.3f} mV um for pfet_01v8_lvt, and the threshold is the only "
        "parameter that the two models draw. Every finger is its own device, in the cell netlists as in the "
        "netlist that the run simulated (the counts of each size agree), so a side of n equal fingers has the "
        "sigma of one finger over sqrt(n).",
        "",
        "At DC the capacitors are open, the feedback pseudoresistor ties `inn` to `out` and the reference chain ties "
        "`inp` to `vref`, so the OTA is a follower and `out` minus `vref` is its input-referred offset times "
        "A / (1 + A). The load's mismatch is referred to the input by gm_load / gm_pair. The second stage's (its "
        "pfet, and the sink against the bias diode) is referred to the first stage's output and divided by that "
        "stage's gain, which leaves it negligible. The pseudoresistors carry no DC current, so their mismatch is left "
        f"out. The gm and gds are the sizing's at its typical point ({estimate['point']}, from the device tables).",
        "",
        "| Group | Device | Fingers x W / L (um) | Threshold sigma (mV) |",
        "|---|---|---|---|",
        group("pair, `inp` side", pair["inp"]),
        group("pair, `inn` side", pair["inn"]),
        group("load, diode side", load["diode"]),
        group("load, output side", load["output"]),
        group("second stage", second["second"]),
        group("sink", second["sink"]),
        group("bias diode", second["bias"]),
        "",
        "| Term | Value |",
        "|---|---|",
        f"| gm_load / gm_pair | {estimate['gm_load'] * 1e6:.2f} / {estimate['gm_pair'] * 1e6:.2f} uS |",
        f"| first stage gain | {estimate['first_gain']:.1f} |",
        f"| second stage gain | {estimate['second_gain']:.1f} |",
        f"| pair, input-referred | {estimate['pair_term'] * 1e3:.4f} mV |",
        f"| load, input-referred | {estimate['load_term'] * 1e3:.4f} mV |",
        f"| second stage, input-referred | {estimate['second_term'] * 1e3:.4f} mV |",
        f"| A / (1 + A) | {estimate['follower']:.5f} |",
        f"| estimated sigma of the output offset | {estimate['output_sigma_mv']:.4f} mV |",
        f"| simulated sigma, {count} samples | {simulated:.4f} mV (standard error about {standard_error:.4f} mV) |",
        f"| simulated over estimated | {ratio:.3f} |",
        "",
        f"The ratio must lie between {low:g} and {high:g}, and it is {verdict}. The band is wide enough for three "
        "standard errors of a 500-sample sigma (about 3 % each), for the tables' gm ratio in the load term and for "
        "the terms that the estimate leaves out, and narrow enough that a lost factor of sqrt(2) falls outside it.",
    ]


def build(run_folder, doc_path, figure_folder, first_count=None, signoff_values=SIGNOFF_VALUES, sizing=SIZING,
          cells=CELLS, limits=LIMITS):
    """Reads the run, writes the document and histograms, and returns the offset ratio's verdict."""
    run_folder = Path(run_folder)
    record = read_record(run_folder)
    rows = sampled_rows(limits)
    count = record["samples"]
    first_count = ci_samples(rows) if first_count is None else first_count
    if not 2 <= first_count <= count:
        raise MismatchError(f"samples 1 to {first_count} of a run of {count} give no sign-off figures")

    from ..report import ReportError, simulated_netlist
    try:
        if not simulated_netlist(run_folder / "sim.txt"):
            raise MismatchError(f"{run_folder}: the run used the schematic, not the extracted block")
    except (ReportError, OSError) as error:
        raise MismatchError(str(error)) from None

    values = read_values(run_folder / "spec" / "values.csv")
    texts = {row["name"]: samples_of(run_folder, values, row, count) for row in rows}
    results = {"values": {}, "all": {}, "first": {}, "seeds": seeds(run_folder, benches(rows), count)}
    for row in rows:
        numbers = [number(text, row["name"]) for text in texts[row["name"]]]
        results["values"][row["name"]] = numbers
        results["all"][row["name"]] = statistics(numbers)
        results["first"][row["name"]] = statistics(numbers[:first_count])

    check = {"path": signoff_values, "file": None, "compared": [], "left": []}
    if Path(signoff_values).is_file():
        check["compared"], check["left"] = compare_with_signoff(texts, signoff_values, rows, first_count)
        check["file"] = signoff_values

    offset_rows = [row for row in rows if row["figure"] == "op.vout_offset_mv"]
    if len(offset_rows) != 1:
        raise MismatchError(f"{len(offset_rows)} rows of op.vout_offset_mv with samples, not one")
    estimate = offset_inputs(run_folder, sizing, cells)
    estimate["row"] = offset_rows[0]["name"]
    estimate["output_sigma_mv"] = estimate["output_sigma"] * 1e3

    figure_folder = Path(figure_folder)
    figure_folder.mkdir(parents=True, exist_ok=True)
    note = f"Generated by rockbed.study.mc from {record['command']}"
    for row in rows:
        numbers = results["values"][row["name"]]
        histogram(figure_folder / f"{row['name']}.png", row, numbers, numbers[:first_count],
                  results["all"][row["name"]], note)
    document(run_folder, record, rows, results, first_count, check, estimate, figure_folder, doc_path, limits)
    ratio = results["all"][estimate["row"]]["sigma"] / estimate["output_sigma_mv"]
    return ratio, OFFSET_RATIO[0] <= ratio <= OFFSET_RATIO[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rockbed.study.mc")
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run", help="the benches of every row with samples, through signoff sim")
    runner.add_argument("--samples", type=int, required=True)
    runner.add_argument("-j", "--jobs", type=int, default=3)
    runner.add_argument("--out", default="build/mc")
    writer = commands.add_parser("doc", help="statistics, histograms and the document of a run")
    writer.add_argument("--run", default="build/mc")
    writer.add_argument("--out", default="doc/preamp_mc.md")
    writer.add_argument("--figures", default="doc/preamp_mc")
    writer.add_argument("--first", type=int, help="samples that stand for sign-off's (default: the rows' count)")
    writer.add_argument("--signoff-values", default=str(SIGNOFF_VALUES))
    writer.add_argument("--sizing", default=str(SIZING))
    writer.add_argument("--cells", default=str(CELLS))
    for command in (runner, writer):
        command.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            record = run(args.samples, args.jobs, args.out, args.limits)
            print(f"mc: {record['samples']} samples in {record['seconds']:.0f} s, {args.out}")
            return
        ratio, inside = build(args.run, args.out, args.figures, args.first, args.signoff_values, args.sizing,
                              args.cells, args.limits)
    except MismatchError as error:
        sys.exit(f"mc: {error}")
    low, high = OFFSET_RATIO
    if not inside:
        sys.exit(f"mc: FAIL offset sigma is {ratio:.3f} times the estimate from the kit's mismatch, "
                 f"outside {low:g} to {high:g}; {args.out} written")
    print(f"mc: offset sigma {ratio:.3f} times the estimate; {args.out}")


if __name__ == "__main__":
    main()
