"""Crossings of one corner's fets with another corner's resistors and capacitors, on the extracted block.

The lock moves the passives only under tt fets (its ll and hh corners). We run the ac bench with
signoff sim at every fet corner of the lock against low and against high passives, look into the
decks that it wrote, and judge the figures against the lock's rows that the ac bench feeds.
"""

import argparse
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "preamp.toml"
LIMITS = ROOT / "signoff" / "preamp.limits.toml"
SIZING = ROOT / "build" / "preamp" / "sizing.json"
WORK = ROOT / "build" / "crossings"

BENCH = "ac"
FIGURES = ("gain_db", "fh_hz", "fl_hz")
JUNCTION_PARAMS = ("ps2nw_area_mult", "ps2nw_perim_mult")
CONTINUOUS_MODELS = ("models_global", "models_fet", "models_diodes", "models_resistors", "models_capacitors")

# slow and cold, fast and hot, and the nominal point for the spread of the passives; one signoff sim each
RUNS = (("cold", (-20,), (1.08, 1.32)), ("hot", (85, 125), (1.08,)), ("nominal", (27,), (1.2,)))
JOBS = 3

# the lock's ll and hh run the same decks as tt_low and tt_high, so their figures must agree to this
LOCK_AGREEMENT = 1e-3
# simulated low-over-high ratio of f_L and f_H against the ratio from the kit's MIM parameters
SPREAD_AGREEMENT = 0.10


class CrossingError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    res: str
    cap: str
    vdd: float
    temp: float
    params: dict

    @property
    def passives(self):
        return self.res if self.res == self.cap else f"{self.res}_{self.cap}"


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: not readable ({error})") from None


# the crossings from the lock's corners

def fet_corners(limits):
    """The lock's corners with nominal passives, one for each fet process."""
    found = [corner for corner in limits.get("corner", []) if "res" not in corner and "cap" not in corner]
    processes = [corner.get("process") for corner in found]
    if not found:
        raise CrossingError("the lock has no corner with nominal passives")
    if len(set(processes)) != len(processes):
        raise CrossingError(f"the lock has more than one corner with nominal passives for a process: {processes}")
    for corner in found:
        params = corner.get("params", {})
        missing = [key for key in JUNCTION_PARAMS if not is_number(params.get(key))]
        if missing:
            raise CrossingError(f"the lock's corner {corner.get('name')} has no number for {', '.join(missing)}")
    return found


def passive_corners(limits):
    """The (res, cap) pairs of the lock's passive corners, in the lock's order."""
    pairs = []
    for corner in limits.get("corner", []):
        if "res" not in corner and "cap" not in corner:
            continue
        if not isinstance(corner.get("res"), str) or not isinstance(corner.get("cap"), str):
            raise CrossingError(f"the lock's corner {corner.get('name')} sets one of res and cap alone")
        if (corner["res"], corner["cap"]) not in pairs:
            pairs.append((corner["res"], corner["cap"]))
    if not pairs:
        raise CrossingError("the lock has no corner that moves the passives")
    return pairs


def crossings(limits):
    """Every fet corner of the lock against every passive corner, named like ss_low."""
    found = []
    for corner in fet_corners(limits):
        for res, cap in passive_corners(limits):
            passives = res if res == cap else f"{res}_{cap}"
            found.append(Crossing(f"{corner['process']}_{passives}", corner["process"], res, cap,
                                  corner["vdd"], corner["temp"], dict(corner["params"])))
    return found


def lock_twins(limits, found):
    """Lock corners that set the same fets, passives and multipliers as a crossing, as {lock name: crossing}."""
    twins = {}
    for corner in limits.get("corner", []):
        for crossing in found:
            if (corner.get("process"), corner.get("res"), corner.get("cap")) == (crossing.process, crossing.res,
                                                                                 crossing.cap) \
                    and corner.get("params") == crossing.params:
                twins[corner["name"]] = crossing
    return twins


# the configuration

def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise CrossingError(f"{value} has no TOML form")
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"{value!r} has no TOML form")


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def toml_table(header, table):
    return [header] + [f"{toml_key(key)} = {toml_value(value)}" for key, value in table.items()] + [""]


def config_text(design, limits, name="crossings"):
    """A signoff configuration with the design's library, cells, [spice] and ac bench, and one corner
    for each crossing. It has no rows, so signoff sim asks for no typical corner."""
    benches = [bench for bench in design.get("bench", []) if bench.get("name") == BENCH]
    if len(benches) != 1:
        raise CrossingError(f"the design's configuration has {len(benches)} {BENCH} benches, not one")
    for key in ("library", "cell", "spice"):
        if key not in design:
            raise CrossingError(f"the design's configuration has no [{key}]")
    lines = [f"# Generated by python3 -m rockbed.study.crossings from {CONFIG.relative_to(ROOT)} and "
             f"{LIMITS.relative_to(ROOT)}; do not edit.",
             f"kind = {toml_value(limits['kind'])}", f"kit = {toml_value(limits['kit'])}",
             f"name = {toml_value(name)}", ""]
    for crossing in crossings(limits):
        lines += toml_table("[[corner]]", {"name": crossing.name, "process": crossing.process, "vdd": crossing.vdd,
                                           "temp": crossing.temp, "res": crossing.res, "cap": crossing.cap,
                                           "params": crossing.params})
    lines += toml_table("[library]", design["library"])
    for cell in design["cell"]:
        lines += toml_table("[[cell]]", cell)
    lines += toml_table("[spice]", design["spice"])
    lines += toml_table("[[bench]]", benches[0])
    return "\n".join(lines)


def write_config(folder, design_path=CONFIG, limits_path=LIMITS):
    path = Path(folder) / "crossings.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(config_text(read_toml(design_path), read_toml(limits_path)))
    return path


# signoff sim's output

POINT_LINE = re.compile(rf"^{BENCH} (\S+) temp=(\S+) vdd=(\S+): (.*)$")
FIGURE_ITEM = re.compile(r"^(\w+)=(\S+)$")


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CrossingError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise CrossingError(f"{what} is {text!r}")
    return value


def parse_output(text, where, rows=False):
    """Figures of every point as {(corner, temp, vdd): {figure: value}}. Every line must be a point of
    the ac bench with all of its figures or the closing line, which must name the extracted
    netlists. With rows, signoff's own row lines of a run of the lock are passed over unread."""
    points, closing = {}, []
    for index, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        at = f"{where}:{index}"
        if not line or rows and line.startswith("row "):
            continue
        if line.startswith("Not a sign-off."):
            closing.append(line)
            continue
        found = POINT_LINE.match(line)
        if not found:
            raise CrossingError(f"{at}: unparsed line {line!r}")
        corner, temp, vdd, rest = found.groups()
        key = (corner, number(temp, f"{at}: temp"), number(vdd, f"{at}: vdd"))
        figures = {}
        for item in rest.split(", "):
            figure = FIGURE_ITEM.match(item)
            if not figure:
                raise CrossingError(f"{at}: void run or garbled figures at {corner} temp={temp} vdd={vdd}: {rest!r}")
            figures[figure.group(1)] = number(figure.group(2), f"{at}: {figure.group(1)}")
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise CrossingError(f"{at}: no {', '.join(missing)} at {corner} temp={temp} vdd={vdd}")
        if key in points:
            raise CrossingError(f"{at}: {corner} temp={temp} vdd={vdd} a second time")
        points[key] = figures
    if len(closing) != 1 or "Extracted netlists" not in closing[0]:
        raise CrossingError(f"{where}: the run does not say that it simulated the extracted netlists")
    if not points:
        raise CrossingError(f"{where}: no {BENCH} figures")
    return points


def expected_points(found, runs=RUNS):
    return [(crossing.name, float(temp), float(vdd)) for crossing in found for _, temps, supplies in runs
            for temp in temps for vdd in supplies]


def complete(points, expected):
    """The points in the crossings' order; a missing or an unasked point fails."""
    missing = [key for key in expected if key not in points]
    extra = [key for key in points if key not in expected]
    if missing:
        raise CrossingError("no figures for " + ", ".join(f"{c} {t:g} C {v:g} V" for c, t, v in missing))
    if extra:
        raise CrossingError("figures of points not asked for: "
                            + ", ".join(f"{c} {t:g} C {v:g} V" for c, t, v in extra))
    return [(key, points[key]) for key in expected]


# the decks that signoff wrote

INCLUDE = re.compile(r"^\.include\s+\"?([^\"\s]+)\"?", re.I | re.M)
PARAMETER_FILE = re.compile(r"/continuous/parameters_(fet|res|cap)_(\w+)\.spice$")
CORNER_FILE = re.compile(r"/corners/(\w+)(?:\.spice$|/)")
RESCAP_FILE = re.compile(r"/rescap/res_([a-z]+)__cap_([a-z]+)(?:__lin)?\.spice$")
DECK_FOLDER = re.compile(r"^(.+)_temp_([-\d.e+]+)_vdd_([-\d.e+]+)$")


def deck_param(text, name):
    return re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M)


def check_deck(text, crossing, temp, vdd, where):
    """The parameter files that a run's deck includes, after checking that they are the continuous
    files of the crossing's fets and passives and that the deck is set to its point and multipliers."""
    includes = INCLUDE.findall(text)
    problems = []
    wanted = {"fet": crossing.process, "res": crossing.res, "cap": crossing.cap}
    parameters = [found.groups() for found in map(PARAMETER_FILE.search, includes) if found]
    for part, corner in wanted.items():
        have = sorted({name for kind, name in parameters if kind == part})
        if have != [corner]:
            problems.append(f"parameters_{part}_{corner}.spice wanted, {have or 'none'} included")
    models = {Path(found).stem for found in includes if "/continuous/models_" in found}
    missing = [name for name in CONTINUOUS_MODELS if name not in models]
    if missing:
        problems.append(f"no continuous {', '.join(missing)}")
    for found in includes:
        corner = CORNER_FILE.search(found)
        if corner and corner.group(1) != crossing.process:
            problems.append(f"{found} included at {crossing.process}")
        rescap = RESCAP_FILE.search(found)
        if rescap and rescap.groups() != (crossing.res, crossing.cap):
            problems.append(f"{found} included at res {crossing.res}, cap {crossing.cap}")
    temps = re.findall(r"^\.temp\s+(\S+)", text, re.M)
    if not temps or any(not math.isclose(number(value, f"{where}: .temp"), temp) for value in temps):
        problems.append(f".temp {temps or 'missing'}, {temp:g} wanted")
    supplies = deck_param(text, "vdd")
    if not supplies or any(not math.isclose(number(value, f"{where}: vdd"), vdd) for value in supplies):
        problems.append(f"vdd {supplies or 'missing'}, {vdd:g} wanted")
    for key, value in crossing.params.items():
        set_to = deck_param(text, key)
        if not set_to or any(not math.isclose(number(item, f"{where}: {key}"), value) for item in set_to):
            problems.append(f"{key} {set_to or 'missing'}, {value:g} wanted")
    if problems:
        raise CrossingError(f"{where}: " + "; ".join(problems))
    return [found for found in includes if PARAMETER_FILE.search(found)]


def check_decks(folder, found, expected):
    """Every deck of the run in folder, checked against its crossing, as {point: path}."""
    by_name = {crossing.name: crossing for crossing in found}
    decks = {}
    for path in sorted((Path(folder) / "spec" / BENCH).glob("*/run.sp")):
        name = DECK_FOLDER.match(path.parent.name)
        if not name or name.group(1) not in by_name:
            raise CrossingError(f"{path}: a deck of no crossing")
        key = (name.group(1), number(name.group(2), f"{path}: temp"), number(name.group(3), f"{path}: vdd"))
        check_deck(path.read_text(), by_name[key[0]], key[1], key[2], path)
        decks[key] = path
    missing = [key for key in expected if key not in decks]
    if missing:
        raise CrossingError(f"{folder}: no deck for " + ", ".join(f"{c} {t:g} C {v:g} V" for c, t, v in missing))
    return decks


# the spread of the passives by hand

MIM_PARAM = re.compile(r"^\.param\s+(sw_cap_mim_ca|sw_cap_mim_dw)\s*=\s*\{([-+\d.e]+)\+corner_factor\*([-+\d.e]+)\}",
                       re.M)


def mim_parameters(text, corner_factor, where):
    found = {name: float(base) + corner_factor * float(step) for name, base, step in MIM_PARAM.findall(text)}
    if set(found) != {"sw_cap_mim_ca", "sw_cap_mim_dw"}:
        raise CrossingError(f"{where}: no sw_cap_mim_ca and sw_cap_mim_dw of the form {{A+corner_factor*B}}")
    return found


def mim_unit(parameters, side_um):
    """One square cap_mim_m3_1 of side_um, as the kit's continuous model computes it."""
    side = side_um + parameters["sw_cap_mim_dw"] * 1e6
    return parameters["sw_cap_mim_ca"] * side * side


def hand_spread(capacitors, low, high):
    """f_L and f_H at low passives over high passives, from the MIM units alone. f_L goes as 1/C2,
    and f_H as beta/Cc with beta = C2 / (C1 + C2 + Cin), where Cin is the pair's gate and stays put."""
    def network(parameters):
        unit = mim_unit(parameters, capacitors["unit_um"])
        c1, c2 = capacitors["c1_units"] * unit, capacitors["c2_units"] * unit
        cc = capacitors["cc_units"] * mim_unit(parameters, capacitors["cc_unit_um"])
        return c2, c2 / (c1 + c2 + capacitors["cin_f"]) / cc

    c2_low, fh_low = network(low)
    c2_high, fh_high = network(high)
    return {"fl_hz": c2_high / c2_low, "fh_hz": fh_low / fh_high}


def spread(points, decks, found, capacitors, fet="tt", temp=27.0, vdd=1.2):
    """The low-over-high ratio of f_L and f_H at one fet corner, simulated and by hand."""
    pair = {}
    for crossing in found:
        if crossing.process == fet and crossing.res == crossing.cap and crossing.res in ("low", "high"):
            pair[crossing.res] = crossing
    if set(pair) != {"low", "high"}:
        raise CrossingError(f"no {fet} crossings against low and high passives")
    parameters, figures = {}, {}
    for side, crossing in pair.items():
        key = (crossing.name, temp, vdd)
        if key not in points or key not in decks:
            raise CrossingError(f"no run of {crossing.name} at {temp:g} C, {vdd:g} V for the spread")
        figures[side] = points[key]
        text = Path(decks[key]).read_text()
        factors = deck_param(text, "corner_factor")
        if len(set(factors)) != 1:
            raise CrossingError(f"{decks[key]}: corner_factor is {factors or 'missing'}")
        cap_file = [found for found in INCLUDE.findall(text) if found.endswith(f"parameters_cap_{crossing.cap}.spice")]
        if len(cap_file) != 1:
            raise CrossingError(f"{decks[key]}: {len(cap_file)} parameters_cap_{crossing.cap}.spice included")
        parameters[side] = mim_parameters(Path(cap_file[0]).read_text(), number(factors[0], "corner_factor"),
                                          cap_file[0])
    hand = hand_spread(capacitors, parameters["low"], parameters["high"])
    result = {"fet": fet, "temp": temp, "vdd": vdd, "low": pair["low"].name, "high": pair["high"].name,
              "figures": figures, "mim": parameters, "ratios": {}}
    for figure in ("fl_hz", "fh_hz"):
        simulated = figures["low"][figure] / figures["high"][figure]
        result["ratios"][figure] = {"simulated": simulated, "hand": hand[figure]}
    return result


def check_spread(result, agreement=SPREAD_AGREEMENT):
    for figure, ratio in result["ratios"].items():
        if abs(ratio["simulated"] / ratio["hand"] - 1) > agreement:
            raise CrossingError(f"{figure} low over high passives is {ratio['simulated']:.3f} simulated and "
                                f"{ratio['hand']:.3f} from the MIM parameters")


def check_twins(points, lock_points, twins, agreement=LOCK_AGREEMENT):
    """The lock's twin corners against the crossings that set the same models, at the same points."""
    compared = []
    for (name, temp, vdd), figures in lock_points.items():
        if name not in twins:
            raise CrossingError(f"the lock's corner {name} is no crossing's twin")
        key = (twins[name].name, temp, vdd)
        if key not in points:
            raise CrossingError(f"no crossing run of {key[0]} at {temp:g} C, {vdd:g} V beside the lock's {name}")
        for figure in FIGURES:
            ours, theirs = points[key][figure], figures[figure]
            if abs(ours - theirs) > agreement * abs(theirs):
                raise CrossingError(f"{figure} at {key[0]} is {ours:.5g} and at the lock's {name} {theirs:.5g}")
        compared.append({"lock": name, "crossing": key[0], "temp": temp, "vdd": vdd,
                         "lock_figures": figures, "crossing_figures": points[key]})
    unrun = [name for name in twins if name not in {entry["lock"] for entry in compared}]
    if unrun:
        raise CrossingError(f"no run of the lock's {', '.join(unrun)}")
    return compared


# the lock's rows that the ac bench feeds

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    temps: tuple | None
    supplies: tuple | None
    stretch: bool
    unit: str

    @property
    def limits(self):
        words = [f"at least {self.low:g}" if self.low is not None else "",
                 f"at most {self.high:g}" if self.high is not None else ""]
        return ", ".join(word for word in words if word) + f" {self.unit}"

    def covers(self, temp, vdd):
        return all(values is None or any(math.isclose(value, point) for value in values)
                   for values, point in ((self.temps, temp), (self.supplies, vdd)))

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


@dataclass(frozen=True)
class Verdict:
    row: str
    figure: str
    value: float
    kind: str
    met: bool


def listed(value):
    if value is None:
        return None
    return tuple(float(item) for item in (value if isinstance(value, list) else [value]))


def ac_rows(limits):
    """The lock's corner rows on the ac bench's figures, binding and stretch; mismatch rows are left out."""
    rows = []
    for row in limits.get("spec", []):
        bench, _, figure = str(row.get("figure", "")).partition(".")
        if bench != BENCH or figure not in FIGURES or "samples" in row:
            continue
        low, high = row.get("min"), row.get("max")
        if not any(is_number(bound) for bound in (low, high)) or any(
                bound is not None and not is_number(bound) for bound in (low, high)):
            raise CrossingError(f"row {row.get('name')}: limits {low!r} and {high!r}")
        at = row.get("at", {})
        rows.append(Row(row["name"], figure, low, high, listed(at.get("temp")), listed(at.get("vdd")),
                        bool(row.get("stretch")), row.get("unit", "")))
    missing = [figure for figure in FIGURES if not any(row.figure == figure and not row.stretch for row in rows)]
    if missing:
        raise CrossingError(f"the lock has no binding row on {', '.join(missing)}")
    return rows


def judge(figures, temp, vdd, rows):
    """Verdicts on one point. A figure is held to the binding rows that cover the point; where none
    does, to a stretch row that does; and where neither does, to the binding rows, for information
    only, as the point lies outside the specification's temperatures."""
    verdicts = []
    for figure in FIGURES:
        if figure not in figures or not is_number(figures[figure]):
            raise CrossingError(f"no {figure} at {temp:g} C, {vdd:g} V")
        binding = [row for row in rows if row.figure == figure and not row.stretch]
        stretch = [row for row in rows if row.figure == figure and row.stretch and row.covers(temp, vdd)]
        covering = [row for row in binding if row.covers(temp, vdd)]
        kind, chosen = ("binding", covering) if covering else ("stretch", stretch) if stretch else ("outside", binding)
        verdicts += [Verdict(row.name, figure, figures[figure], kind, row.holds(figures[figure])) for row in chosen]
    return verdicts


def status(verdicts):
    binding = [verdict for verdict in verdicts if verdict.kind == "binding"]
    missed = [verdict.row for verdict in binding if not verdict.met]
    words = []
    if binding:
        words.append("misses " + ", ".join(missed) if missed else "met")
    for verdict in verdicts:
        if verdict.kind == "stretch":
            words.append(f"{verdict.row} {'met' if verdict.met else 'missed'} (stretch)")
    outside = [verdict for verdict in verdicts if verdict.kind == "outside"]
    if outside:
        held = ", ".join(verdict.row for verdict in outside if verdict.met)
        lost = ", ".join(verdict.row for verdict in outside if not verdict.met)
        words.append("; ".join(part for part in (f"{held} within" if held else "", f"{lost} outside" if lost else "")
                               if part) + " the limits (information)")
    return "; ".join(words)


def margin(value, row):
    return min(value - row.low if row.low is not None else math.inf,
               row.high - value if row.high is not None else math.inf)


def worst(judged, row, kind):
    """Count, least, greatest and worst value of one row over the judged points, the worst being
    the one nearest a limit or furthest past it, the first of equals; None where no point has it."""
    found = [(key, verdict) for key, verdicts in judged for verdict in verdicts
             if verdict.row == row.name and verdict.kind == kind]
    if not found:
        return None
    values = [verdict.value for _, verdict in found]
    key, verdict = min(found, key=lambda item: margin(item[1].value, row))
    return {"count": len(found), "least": min(values), "greatest": max(values), "worst": verdict.value,
            "where": key, "missed": [key for key, verdict in found if not verdict.met]}


# running

def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def sim_command(config, corners, temps, supplies, out, jobs=JOBS, samples=None):
    return (["signoff", "sim", relative(config), BENCH]
            + (["--samples", str(samples)] if samples is not None else [])
            + ["--corner", ",".join(corners), "--at", "temp=" + ",".join(f"{temp:g}" for temp in temps),
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in supplies), "-j", str(jobs), "--out", relative(out)])


def run_sim(command, log):
    start = time.monotonic()
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise CrossingError(f"{command[0]} did not start: {error}") from None
    seconds = time.monotonic() - start
    Path(log).write_text(run.stdout + (f"\n--- stderr\n{run.stderr}" if run.stderr else ""))
    if run.returncode != 0:
        tail = (run.stdout + run.stderr).strip().splitlines()[-3:]
        raise CrossingError(f"{' '.join(command)} ended with {run.returncode}: " + " / ".join(tail))
    return run.stdout, seconds


def read_capacitors(path):
    try:
        capacitors = json.loads(Path(path).read_text())["capacitors"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise CrossingError(f"{path}: no capacitors in the sizing ({error!r})") from None
    for key in ("unit_um", "c1_units", "c2_units", "cc_unit_um", "cc_units", "cin_f"):
        if not is_number(capacitors.get(key)):
            raise CrossingError(f"{path}: capacitors.{key} is {capacitors.get(key)!r}")
    return capacitors


def run_record(name, command, seconds, count, temps, supplies):
    return {"name": name, "command": " ".join(command), "seconds": round(seconds, 1), "points": count,
            "temps": list(temps), "supplies": list(supplies)}


def run(folder=WORK, jobs=JOBS, sizing=SIZING):
    folder = Path(folder)
    limits = read_toml(LIMITS)
    found = crossings(limits)
    twins = lock_twins(limits, found)
    if not twins:
        raise CrossingError("no corner of the lock sets the same models as a crossing")
    capacitors = read_capacitors(sizing)
    config = write_config(folder)
    names = [crossing.name for crossing in found]
    start = time.monotonic()
    records, points, decks = [], {}, {}

    # the crossings
    for name, temps, supplies in RUNS:
        command = sim_command(config, names, temps, supplies, folder / name, jobs)
        text, seconds = run_sim(command, folder / f"{name}.txt")
        expected = expected_points(found, [(name, temps, supplies)])
        points.update(complete(parse_output(text, folder / f"{name}.txt"), expected))
        decks.update(check_decks(folder / name, found, expected))
        records.append(run_record(name, command, seconds, len(expected), temps, supplies))

    # the lock's twin corners at the nominal point
    _, temps, supplies = next(entry for entry in RUNS if entry[0] == "nominal")
    command = sim_command(CONFIG, list(twins), temps, supplies, folder / "lock", jobs, samples=0)
    text, seconds = run_sim(command, folder / "lock.txt")
    compared = check_twins(points, parse_output(text, folder / "lock.txt", rows=True), twins)
    records.append(run_record("lock", command, seconds, len(compared), temps, supplies))
    seconds = time.monotonic() - start

    result = spread(points, decks, found, capacitors)
    check_spread(result)
    first = expected_points(found)[0]
    included = check_deck(decks[first].read_text(), found[0], first[1], first[2], decks[first])
    return {"finished": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"), "seconds": round(seconds),
            "jobs": jobs, "runs": records, "config": relative(config),
            "crossings": [vars(crossing) for crossing in found],
            "points": [{"corner": key[0], "temp": key[1], "vdd": key[2], "figures": figures}
                       for key, figures in complete(points, expected_points(found))],
            "decks_checked": len(decks), "deck_example": {"path": relative(decks[first]), "parameters": included},
            "twins": compared, "spread": result}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "doc":
        return document_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m rockbed.study.crossings")
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--results", default=str(WORK / "results.json"))
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    try:
        results = run(args.work, args.jobs, args.sizing)
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
    Path(args.results).write_text(json.dumps(results, indent=1) + "\n")
    print(f"crossings: {len(results['points'])} points in {results['seconds']} s, {args.results}")


# the document

FIGURE_COLUMNS = {"gain_db": ("Gain (dB)", 1, ".2f"), "fh_hz": ("f_H (kHz)", 1e3, ".2f"),
                  "fl_hz": ("f_L (Hz)", 1, ".3g")}
KIND_WORDS = {"binding": "binding", "stretch": "stretch, gates nothing",
              "outside": "for information, outside the specification's temperatures"}


def shown(value, figure):
    _, scale, form = FIGURE_COLUMNS[figure]
    return format(value / scale, form)


def conditions(record):
    temps = " and ".join(f"{temp:g}" for temp in record["temps"])
    supplies = " and ".join(f"{vdd:g}" for vdd in record["supplies"])
    return f"{temps} C with {supplies} V"


def point_words(key):
    corner, temp, vdd = key
    return f"{corner}, {temp:g} C, {vdd:g} V"


def judged_points(results, limits):
    """Each point of the results as (key, verdicts), after the crossings of the lock are all found."""
    found = crossings(limits)
    points = {(point["corner"], float(point["temp"]), float(point["vdd"])): point["figures"]
              for point in results.get("points", [])}
    if len(points) != len(results.get("points", [])):
        raise CrossingError("a point appears twice in the results")
    expected = expected_points(found)
    if results.get("decks_checked") != len(expected):
        raise CrossingError(f"{results.get('decks_checked')} decks checked for {len(expected)} points")
    rows = ac_rows(limits)
    ordered = complete(points, expected)
    return found, rows, [(key, judge(figures, key[1], key[2], rows)) for key, figures in ordered], dict(ordered)


def row_table(judged, rows):
    lines = ["| Row | Limit | Held as | Points | Least | Greatest | Worst | At | Status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for kind in ("binding", "stretch", "outside"):
        for row in rows:
            found = worst(judged, row, kind)
            if found is None:
                continue
            state = "met" if not found["missed"] else f"missed at {len(found['missed'])}"
            lines.append(f"| {row.name} | {row.limits} | {KIND_WORDS[kind]} | {found['count']} | "
                         f"{found['least']:.5g} | {found['greatest']:.5g} | {found['worst']:.5g} | "
                         f"{point_words(found['where'])} | {state} |")
    return lines


def document(results, limits):
    found, rows, judged, points = judged_points(results, limits)
    by_name = {crossing.name: crossing for crossing in found}
    twins = results["twins"]
    spread_result = results["spread"]
    runs = results["runs"]
    binding = {row.figure: row for row in rows if not row.stretch}
    stretch = [row for row in rows if row.stretch]
    binding_temps = sorted({temp for row in binding.values() for temp in (row.temps or ())})
    misses = [(key, [verdict for verdict in verdicts if verdict.kind == "binding" and not verdict.met])
              for key, verdicts in judged]
    misses = [(key, missed) for key, missed in misses if missed]
    stretch_misses = [(key, verdict) for key, verdicts in judged for verdict in verdicts
                      if verdict.kind == "stretch" and not verdict.met]
    fets = list(dict.fromkeys(crossing.process for crossing in found))
    passives = list(dict.fromkeys(crossing.passives for crossing in found))
    moved = list(dict.fromkeys(corner["process"] for corner in limits["corner"] if "res" in corner))
    example = results["deck_example"]
    first = by_name[found[0].name]

    add = []
    add.append("Generated by `make crossings` (`python3 -m rockbed.study.crossings`, then "
               "`python3 -m rockbed.study.crossings doc`); do not edit.")
    add.append("")
    add.append("# Crossings of transistor and passive corners")
    add.append("")
    add.append(
        f"The lock's corners move the transistors and the passives apart: its corners {', '.join(fets)} carry nominal "
        "resistors "
        f"and capacitors, and its passive corners are {' and '.join(moved)} transistors with "
        f"{' or '.join(passives)} resistors and capacitors. "
        "A crossing puts the transistors of one corner against the passives of another, for example ss transistors "
        "with high resistors and capacitors (`ss_high`). Its deck includes the kit's continuous model files "
        "(`combined/continuous/models_*.spice`) with the fet parameters of one corner (`parameters_fet_ss.spice`) "
        "and the res and cap parameters of the other (`parameters_res_high.spice`, `parameters_cap_high.spice`). "
        "The junction multipliers of the pseudoresistors' n-well diodes are those of the lock's corner of the same "
        "fet process.")
    add.append("")
    add.append(
        "In the preamplifier the passives that a corner moves are the MIM capacitors C1, C2 and Cc. The block has "
        "no resistor, so the res parameters are included but act on nothing, and the wiring capacitances of the "
        "extraction are fixed values that no corner moves. The gain is C1/C2 of one unit, so it hardly moves, "
        "while f_L goes as 1/C2 and "
        "f_H as beta/Cc, so both fall with high capacitors. The pseudoresistors are transistors and follow the fet "
        "corner alone.")
    add.append("")
    covered = " and ".join(f"`{crossing['crossing']}` is its `{crossing['lock']}`" for crossing in twins)
    stretch_temps = sorted({temp for row in stretch for temp in (row.temps or ())})
    hot = " and ".join(f"{temp:g}" for temp in stretch_temps)
    add.append(
        f"Of the {len(found)} crossings, {len(twins)} are in the lock already: {covered}, which sign-off runs at "
        f"{', '.join(f'{temp:g}' for temp in binding_temps)} C and every supply, with f_L at {hot} C as a stretch "
        f"row. The {len(found) - len(twins)} others are not in the lock, and neither are gain and f_H at {hot} C at "
        "any corner.")
    add.append("")

    add.append("## Runs")
    add.append("")
    crossing_runs = [record for record in runs if record["name"] != "lock"]
    lock_run = [record for record in runs if record["name"] == "lock"]
    add.append(
        f"Each crossing ({', '.join(fets)} against {' and '.join(passives)} passives) was run with the `ac` bench on "
        "the extracted block, " + ", ".join(f"{record['name']} at {conditions(record)}" for record in crossing_runs)
        + ". The last run is the lock's own twin corners at " + ", ".join(conditions(record) for record in lock_run)
        + ". signoff sim extracts the drawn block from `build/gds` before each run.")
    add.append("")
    add.append("| Run | Command | Points | Time (s) |")
    add.append("|---|---|---|---|")
    for record in runs:
        add.append(f"| {record['name']} | `{record['command']}` | {record['points']} | {record['seconds']:g} |")
    add.append("")
    add.append(
        f"The {len(runs)} runs took {results['seconds']} s of wall time with {results['jobs']} parallel ngspice "
        "processes, "
        f"one thread each, and finished {results['finished']}. `make crossings` runs them and writes this document. "
        f"The configuration (`{results['config']}`) is written by the module from `signoff/preamp.toml` (library, "
        "cells, `[spice]` and the `ac` bench) and the lock's corners, one corner for each crossing. It has no rows, "
        "so signoff sim only simulates and prints the figures, which are judged here.")
    add.append("")
    add.append(
        f"Every deck that signoff wrote (`run.sp` in each run's folder, {results['decks_checked']} of them) is read "
        "back. It must include exactly one fet, one res and one cap parameter file, those of its crossing, and the "
        f"continuous {', '.join(f'`{name}`' for name in CONTINUOUS_MODELS)}. The kit's discrete corner and rescap "
        "files that it also includes must be of the same corners, and it must set the temperature, supply and "
        "junction multipliers of its point. A deck that does not, or a point without a deck, fails the run. For "
        f"example, `{example['path']}` ({first.name} at {expected_points(found)[0][1]:g} C, "
        f"{expected_points(found)[0][2]:g} V) includes:")
    add.append("")
    add += [f"- `{path}`" for path in example["parameters"]]
    add.append("")

    add.append("## Results")
    add.append("")
    gain, high, low = binding["gain_db"], binding["fh_hz"], binding["fl_hz"]
    stretch_words = ", ".join(f"`{row.name}` ({row.limits.strip()})" for row in stretch)
    add.append(
        f"The binding rows that the `ac` bench feeds are `{gain.name}` ({gain.limits.strip()}), `{high.name}` "
        f"({high.limits.strip()}) and `{low.name}` ({low.limits.strip()}), from {binding_temps[0]:g} to "
        f"{binding_temps[-1]:g} C. At 125 C f_L is held to the stretch row {stretch_words}, which gates nothing. "
        "No row asks for gain and f_H at 125 C, so there they are held to the binding limits for information. "
        "The table gives, for each row, its least, greatest and worst value over the crossings, the worst being "
        "the one nearest a limit.")
    add.append("")
    add += row_table(judged, rows)
    add.append("")
    add.append("| Fets | Passives | Temp (C) | VDD (V) | " + " | ".join(FIGURE_COLUMNS[f][0] for f in FIGURES)
               + " | Status |")
    add.append("|---|---|---|---|" + "---|" * len(FIGURES) + "---|")
    for key, verdicts in judged:
        crossing = by_name[key[0]]
        add.append(f"| {crossing.process} | {crossing.passives} | {key[1]:g} | {key[2]:g} | "
                   + " | ".join(shown(points[key][figure], figure) for figure in FIGURES)
                   + f" | {status(verdicts)} |")
    add.append("")

    add.append("## The passives move f_H and f_L")
    add.append("")
    ratios, mim = spread_result["ratios"], spread_result["mim"]
    moved = {figure: spread_result["figures"]["low"][figure] / spread_result["figures"]["high"][figure] - 1
             for figure in ("fh_hz", "fl_hz")}
    add.append(
        f"At {spread_result['fet']} transistors, {spread_result['temp']:g} C and {spread_result['vdd']:g} V, going "
        f"from high to low passives raises f_H by {moved['fh_hz']:.0%} and f_L by {moved['fl_hz']:.0%}. Beside the "
        "simulated ratio is the ratio from the kit's MIM parameters, which the run computes from the cap parameter "
        "files that the two decks include.")
    add.append("")
    add.append("| Figure | Low passives | High passives | Low over high, simulated | Low over high, from the MIM "
               "parameters |")
    add.append("|---|---|---|---|---|")
    for figure in FIGURES:
        low_value, high_value = spread_result["figures"]["low"][figure], spread_result["figures"]["high"][figure]
        hand = f"{ratios[figure]['hand']:.3f}" if figure in ratios else "1 (C1/C2)"
        simulated = (f"{low_value - high_value:+.3f} dB" if figure == "gain_db" else f"{low_value / high_value:.3f}")
        add.append(f"| {FIGURE_COLUMNS[figure][0]} | {shown(low_value, figure)} | {shown(high_value, figure)} | "
                   f"{simulated} | "
                   f"{hand} |")
    add.append("")
    add.append(
        "The kit's continuous MIM model gives a square unit of side W the capacitance ca (W + dw)^2, with ca of "
        f"{mim['low']['sw_cap_mim_ca'] * 1e15:.3g} fF/um2 and dw of {mim['low']['sw_cap_mim_dw'] * 1e6:.3g} um at "
        f"low passives, and {mim['high']['sw_cap_mim_ca'] * 1e15:.3g} fF/um2 and "
        f"{mim['high']['sw_cap_mim_dw'] * 1e6:.3g} um at high ones. f_L goes as 1/C2, so its ratio is C2 at high "
        "over C2 at low. f_H goes as beta/Cc with beta = C2/(C1 + C2 + Cin), where C1, C2 and Cc are counts of "
        "units from the sizing and Cin is the input pair's gate capacitance from the sizing, which the passives do "
        f"not move. The run fails where a simulated ratio is more than {SPREAD_AGREEMENT:.0%} from the ratio by "
        "hand, which catches a swapped low and high or a factor of 2. The small rest is capacitance that the MIM "
        "parameters do not move, such as the extracted wiring across C2.")
    add.append("")

    add.append("## The lock's twin corners")
    add.append("")
    add.append(
        "The lock's corners that set the same transistors, passives and multipliers as a crossing were run with "
        "the lock's own configuration at the same point. Each figure must agree to within "
        f"{LOCK_AGREEMENT:.1%}, or the run fails, so the crossings' configuration selects the same models as the "
        "lock where both exist.")
    add.append("")
    add.append("| Lock corner | Crossing | Temp (C) | VDD (V) | " + " | ".join(
        f"{FIGURE_COLUMNS[f][0]}, lock / crossing" for f in FIGURES) + " |")
    add.append("|---|---|---|---|" + "---|" * len(FIGURES))
    for twin in twins:
        add.append(f"| {twin['lock']} | {twin['crossing']} | {twin['temp']:g} | {twin['vdd']:g} | " + " | ".join(
            f"{shown(twin['lock_figures'][f], f)} / {shown(twin['crossing_figures'][f], f)}" for f in FIGURES) + " |")
    add.append("")

    add.append("## Misses")
    add.append("")
    if misses:
        add.append("These crossings miss a binding row. Nothing was mended; each is a listed miss.")
        add.append("")
        for key, missed in misses:
            add.append(f"- {point_words(key)}: " + ", ".join(
                f"`{verdict.row}` at {verdict.value:.5g}" for verdict in missed))
    else:
        add.append("No crossing misses a binding row, so nothing was mended.")
    add.append("")
    if stretch_misses:
        names = sorted({key[0] for key, _ in stretch_misses}, key=[c.name for c in found].index)
        values = [verdict.value for _, verdict in stretch_misses]
        rows_missed = sorted({verdict.row for _, verdict in stretch_misses})
        add.append(
            f"The stretch row {', '.join(f'`{name}`' for name in rows_missed)} is missed at {len(stretch_misses)} "
            f"points, by {', '.join(f'`{name}`' for name in names)}, with f_L from {min(values):.1f} to "
            f"{max(values):.1f} Hz. It gates nothing. The lock's own corners miss it on the extracted block too, and "
            "the project's open items list that miss with the well study's attempts at 125 C. High capacitors lower "
            "f_L, so the crossings with low passives are the worst of that row.")
    else:
        add.append("No crossing misses a stretch row.")
    return "\n".join(add) + "\n", misses


def document_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rockbed.study.crossings doc")
    parser.add_argument("results")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.md"))
    args = parser.parse_args(argv)
    try:
        results = json.loads(Path(args.results).read_text())
        text, misses = document(results, read_toml(args.limits))
    except (OSError, json.JSONDecodeError, KeyError) as error:
        sys.exit(f"crossings doc: {args.results}: {error!r}")
    except CrossingError as error:
        sys.exit(f"crossings doc: {error}")
    Path(args.out).write_text(text)
    print(f"crossings doc: {args.out}, {len(misses)} points miss a binding row")
    if misses:
        sys.exit(1)


if __name__ == "__main__":
    main()
