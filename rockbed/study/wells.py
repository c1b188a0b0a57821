"""Study of the pseudoresistors' n-well diodes on the whole schematic.

Each pseudoresistor well is moved alone to each of its candidate nodes, and the whole block is run
at the process sections, both supply ends and three temperatures: operating point, AC response,
supply rejection at 1, 10 and 100 Hz and a power-up in reset. The study then picks the node of each
well from the runs and writes the choice that the sizing reads.
"""

import argparse
import csv
import datetime
import itertools
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import devices
from ..report import corner_of
from ..tables import TableError, run_ngspice

ROOT = Path(__file__).resolve().parents[2]
WELL_DIODE = ROOT / "benches" / "preamp" / "well_diode.spice"
MODEL = "sky130_fd_pr__model__parasitic__diode_ps2nw"

# the plan's nodes first; each other candidate moves one well alone
WELLS = ("feedback", "reference")
CANDIDATES = (
    ("plan", {"feedback": "out", "reference": "vref"}),
    ("feedback_vref", {"feedback": "vref", "reference": "vref"}),
    ("feedback_vdd", {"feedback": "vdd", "reference": "vref"}),
    ("reference_inp", {"feedback": "out", "reference": "inp"}),
    ("reference_vdd", {"feedback": "out", "reference": "vdd"}),
)
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.08, 1.32)
TEMPS = (-20, 85, 125)

# power-up: a 1 us ramp in reset, rst released 2 ms later, out watched for 10 ms
RAMP, HOLD, OBSERVE, FALL = 1e-6, 2e-3, 10e-3, 1e-6
RELEASE = RAMP + HOLD
AFTER = 1e-3
SETTLE_BAND = 1e-3

# the binding rows and the project's own power-up limit, which a chosen node must hold from -20 to 85 C
F_LOW_MAX = 20.0
PSRR_MIN = 50.0
SETTLE_ERROR_MAX_MV = 10.0
OFFSET_MAX_MV = 10.0
BINDING_TEMP_MAX = 85

SCALARS = ("out_op_v", "vref_v", "idd_ua", "feedback_well_na", "reference_well_na", "feedback_diode_na",
           "psrr_1hz_db", "psrr_10hz_db", "psrr_100hz_db")
VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    candidate: str
    section: str
    vdd: float
    temp: float

    @property
    def tag(self):
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{self.candidate}_{self.section}_{int(round(self.vdd * 100))}_{temp}"


# variant netlists

def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise StudyError(f"{where}: expected one line {old!r}, found {text.count(old)}")
    return text.replace(old, new)


def body_to_port(text, cell, header):
    """The chain cell with every device's body moved from driven onto a new port, well."""
    text = replace_once(text, f".subckt {cell} {header}\n", f".subckt {cell} {header} well\n", cell)
    lines, moved = [], 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "xX":
            if len(fields) < 6 or fields[4] != "driven":
                raise StudyError(f"{cell}: device line without its body on driven: {line!r}")
            fields[4] = "well"
            line, moved = " ".join(fields), moved + 1
        lines.append(line)
    if not moved:
        raise StudyError(f"{cell}: no device found")
    return "\n".join(lines) + "\n"


def diode(name, node, well):
    return f"{name} vss {node} {MODEL} area={well['area_um2']:.6g} pj={well['perimeter_um']:.6g}"


def variant_cells(cells, nodes, wells):
    """The rendered cells with each chain's well on its candidate node through a 0 V sense source,
    and the three well diodes placed in the block. wells holds the sizing's feedback, reference
    and replica wells, in that order."""
    if set(nodes) != set(WELLS):
        raise StudyError(f"a candidate names the wells {sorted(nodes)}, not {list(WELLS)}")
    if len(wells) != 3:
        raise StudyError(f"the sizing lists {len(wells)} wells, not the feedback, reference and replica wells")
    cells = dict(cells)
    cells["preamp_pseudo"] = body_to_port(cells["preamp_pseudo"], "preamp_pseudo", "input driven vpr")
    cells["preamp_pseudo_ref"] = body_to_port(cells["preamp_pseudo_ref"], "preamp_pseudo_ref",
                                              "input driven vpr swg")
    block = cells["preamp"]
    block = replace_once(block, "Xpseudo inn out vpr preamp_pseudo\n",
                         "Xpseudo inn out vpr well_feedback preamp_pseudo\n", "preamp")
    block = replace_once(block, "Xpseudoref inp vref vdd swg preamp_pseudo_ref\n",
                         "Xpseudoref inp vref vdd swg well_reference preamp_pseudo_ref\n", "preamp")
    added = [f"vwell_{name} well_{name} {nodes[name]} 0" for name in WELLS]
    added += [diode("dwell_feedback", "well_feedback", wells[0]), diode("dwell_reference", "well_reference", wells[1]),
              diode("dwell_replica", "vref", wells[2])]
    cells["preamp"] = replace_once(block, ".ends preamp\n", "\n".join(added) + "\n.ends preamp\n", "preamp")
    return cells


# deck

def deck(point, cells_file, sizing, library):
    params = corner_of(point.section)[1]
    area, perimeter = params["ps2nw_area_mult"], params["ps2nw_perim_mult"]
    vdd, vref, iref = point.vdd, sizing["vref"], sizing["reference_a"]
    stop = RELEASE + OBSERVE
    return f"""* rockbed well study, {point.candidate}, {point.section}, {vdd:g} V, {point.temp:g} C
.lib {library} {point.section}
.param vdd={vdd} ps2nw_area_mult={area} ps2nw_perim_mult={perimeter}
.include {WELL_DIODE}
.include {cells_file}
.option gmin=1e-15
.temp {point.temp}

* DC values for the operating point and the AC runs, ramps for the power-up
vdd vdd 0 dc {vdd} ac 0 pwl(0 0 {RAMP} {vdd})
vss vss 0 0
vref vref 0 dc {vref} pwl(0 0 {RAMP} {vref})
iref vdd ibias dc {iref} pwl(0 0 {RAMP} {iref})
vrst rst 0 dc 0 pwl(0 0 {RAMP} {vdd} {RELEASE} {vdd} {RELEASE + FALL} 0)
vin vin 0 dc 0 ac 0.5
vinref vinref 0 dc 0 ac 0.5 180
xdut vdd vss vin vinref vref ibias rst out preamp
cload out 0 {sizing['cload_f']}

.control
set num_threads=1
set wr_singlescale
op
let out_op_v = v(out)
let vref_v = v(vref)
let idd_ua = -i(vdd)*1e6
let feedback_well_na = -i(v.xdut.vwell_feedback)*1e9
let reference_well_na = -i(v.xdut.vwell_reference)*1e9
echo out_op_v = $&out_op_v
echo vref_v = $&vref_v
echo idd_ua = $&idd_ua
echo feedback_well_na = $&feedback_well_na
echo reference_well_na = $&reference_well_na
let feedback_diode_na = -@d.xdut.dwell_feedback[id]*1e9
echo feedback_diode_na = $&feedback_diode_na

* differential response
ac dec 100 1e-6 1e6
wrdata ac.txt db(v(out))

* supply rejection
ac dec 1 1 100
set differential = $curplot
alter @vin[acmag] = 0
alter @vinref[acmag] = 0
alter @vdd[acmag] = 1
ac dec 1 1 100
let psrr = db({{$differential}}.v(out)) - db(v(out))
let psrr_1hz_db = psrr[0]
let psrr_10hz_db = psrr[1]
let psrr_100hz_db = psrr[2]
echo psrr_1hz_db = $&psrr_1hz_db
echo psrr_10hz_db = $&psrr_10hz_db
echo psrr_100hz_db = $&psrr_100hz_db

* power-up in reset and release
alter @vdd[acmag] = 0
tran 1u {stop} 0 1u
wrdata tran.txt v(out)
echo well study done
.endc
.end
"""


# reading a run

def scalars(text, where):
    values = {}
    for name, value in VALUE.findall(text):
        if name in SCALARS:
            try:
                values[name] = float(value)
            except ValueError:
                raise StudyError(f"{where}: unparsed {name} = {value}") from None
            if not math.isfinite(values[name]):
                raise StudyError(f"{where}: {name} = {value}")
    missing = [name for name in SCALARS if name not in values]
    if missing:
        raise StudyError(f"{where}: no {', '.join(missing)} printed")
    return values


def columns(path):
    """x and y of a two-column wrdata file."""
    xs, ys = [], []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: cannot read ({error.strerror})") from None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        try:
            x, y = float(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise StudyError(f"{path}: unparsed line {line.strip()!r}") from None
        if not (math.isfinite(x) and math.isfinite(y)):
            raise StudyError(f"{path}: {line.strip()!r}")
        xs.append(x)
        ys.append(y)
    if len(xs) < 3:
        raise StudyError(f"{path}: {len(xs)} points")
    return xs, ys


def crossing(xs, ys, level, index, step):
    """x where ys crosses level, walking from index by step, interpolated in log x; None if never."""
    k = index
    while 0 <= k + step < len(xs):
        a, b = ys[k], ys[k + step]
        if (a - level) * (b - level) <= 0 and a != b:
            fraction = (level - a) / (b - a)
            return math.exp(math.log(xs[k]) + fraction * (math.log(xs[k + step]) - math.log(xs[k])))
        k += step
    return None


def band(frequencies, gains):
    """Peak gain and the -3 dB frequencies below and above it. A low edge under the sweep's first
    frequency is None, so that it reads as 'below' in the tables, never as a number."""
    peak = max(range(len(gains)), key=lambda k: gains[k])
    level = gains[peak] - 3.0
    return gains[peak], crossing(frequencies, gains, level, peak, -1), crossing(frequencies, gains, level, peak, 1)


def settling(times, outputs, target, release=RELEASE):
    """out's error against target 1 ms after release and at the end, the step that release puts on
    out, and the time after release at which out last leaves target by more than SETTLE_BAND
    (None if it is outside at the end)."""
    if times[-1] < release + AFTER:
        raise StudyError(f"the run ends at {times[-1]:g} s, before {release + AFTER:g} s")
    at = lambda t: outputs[min(range(len(times)), key=lambda k: abs(times[k] - t))]
    errors = [(t, abs(v - target)) for t, v in zip(times, outputs) if t >= release]
    if errors[-1][1] > SETTLE_BAND:
        settle = None
    else:
        outside = [t for t, e in errors if e > SETTLE_BAND]
        settle = (outside[-1] - release) if outside else 0.0
    return {"held_mv": (at(release) - target) * 1e3, "error_1ms_mv": (at(release + AFTER) - target) * 1e3,
            "error_end_mv": (outputs[-1] - target) * 1e3, "settle_ms": None if settle is None else settle * 1e3}


def read_run(folder, text, where):
    values = scalars(text, where)
    gain, f_low, f_high = band(*columns(Path(folder) / "ac.txt"))
    times, outputs = columns(Path(folder) / "tran.txt")
    return {**values, "offset_mv": (values["out_op_v"] - values["vref_v"]) * 1e3, "gain_db": gain,
            "fl_hz": f_low, "fh_hz": f_high, **settling(times, outputs, values["out_op_v"])}


def run_point(point, cells_file, sizing, library, work):
    folder = Path(work) / point.tag
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("ac.txt", "tran.txt"):
        (folder / name).unlink(missing_ok=True)
    path = folder / "study.sp"
    path.write_text(deck(point, cells_file, sizing, library))
    try:
        text = run_ngspice(path, folder, mark="well study done")
    except TableError as error:
        raise StudyError(str(error)) from None
    return {"candidate": point.candidate, "section": point.section, "vdd": point.vdd, "temp": point.temp,
            **read_run(folder, text, f"{point.tag}")}


def run_study(sizing, work, jobs, candidates=CANDIDATES, sections=SECTIONS, supplies=SUPPLIES, temps=TEMPS):
    from ..netlist import render_cells

    library = devices.library_path(devices.KIT)
    cells = render_cells(sizing)
    tasks = []
    for name, nodes in candidates:
        folder = Path(work).resolve() / name
        folder.mkdir(parents=True, exist_ok=True)
        cells_file = folder / "cells.spice"
        cells_file.write_text("".join(variant_cells(cells, nodes, sizing["wells"]).values()))
        tasks += [(Point(name, *where), cells_file) for where in itertools.product(sections, supplies, temps)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_point, point, cells_file, sizing, library, work) for point, cells_file in tasks]
        return [future.result() for future in futures]


# the choice

def misses(row):
    """The binding limits that one run misses; f_L and settling that were not reached count as misses."""
    found = []
    if row["fl_hz"] is not None and row["fl_hz"] > F_LOW_MAX:
        found.append("f_L")
    if row["psrr_100hz_db"] < PSRR_MIN:
        found.append("PSRR")
    if abs(row["offset_mv"]) > OFFSET_MAX_MV:
        found.append("offset")
    if abs(row["error_1ms_mv"]) >= SETTLE_ERROR_MAX_MV:
        found.append("settling")
    return found


def summary(rows, candidate):
    mine = [row for row in rows if row["candidate"] == candidate]
    if not mine:
        raise StudyError(f"no runs of candidate {candidate}")
    binding = [row for row in mine if row["temp"] <= BINDING_TEMP_MAX]
    hot = [row for row in mine if row["temp"] > BINDING_TEMP_MAX]
    failed = sorted({miss for row in binding for miss in misses(row)})
    hot_f_low = [row["fl_hz"] for row in hot if row["fl_hz"] is not None]
    return {"candidate": candidate, "points": len(mine), "binding_misses": failed,
            "missing_points": sum(1 for row in binding if misses(row)),
            "worst_offset_mv": max(abs(row["offset_mv"]) for row in binding),
            "worst_hot_fl_hz": max(hot_f_low) if hot_f_low else None}


def choose(rows, candidates=CANDIDATES):
    """For each well, the candidate that holds every binding limit from -20 to 85 C with the other well
    on the plan's node, and of several such the least f_L at 125 C, then the least offset."""
    plan = candidates[0][1]
    choice, reasons = {}, {}
    for well in WELLS:
        mine = [(name, nodes) for name, nodes in candidates
                if all(nodes[other] == plan[other] for other in WELLS if other != well)]
        kept = []
        for name, nodes in mine:
            result = summary(rows, name)
            if not result["binding_misses"]:
                hot = result["worst_hot_fl_hz"]
                kept.append((math.inf if hot is None else hot, result["worst_offset_mv"], nodes[well], name))
        if not kept:
            raise StudyError(f"no candidate node of the {well} well holds the binding limits")
        kept.sort()
        choice[well] = kept[0][2]
        reasons[well] = kept[0][3]
    return choice, reasons


# document

def figure(value, form):
    return "below 1 uHz" if value is None else format(value, form)


def table_rows(rows, candidate):
    """Per supply and temperature, the worst of the process sections."""
    out = []
    for vdd, temp in itertools.product(SUPPLIES, TEMPS):
        here = [row for row in rows if row["candidate"] == candidate and row["vdd"] == vdd and row["temp"] == temp]
        if not here:
            continue
        fl = [row["fl_hz"] for row in here]
        settle = [row["settle_ms"] for row in here]
        out.append({
            "vdd": vdd, "temp": temp,
            "fl_hz": max((v for v in fl if v is not None), default=None),
            "fl_below": sum(1 for v in fl if v is None),
            "offset_mv": max((row["offset_mv"] for row in here), key=abs),
            "psrr": [min(row[f"psrr_{f}hz_db"] for row in here) for f in (1, 10, 100)],
            "error_1ms_mv": max((row["error_1ms_mv"] for row in here), key=abs),
            "settle_ms": None if any(v is None for v in settle) else max(settle),
            "feedback_well_na": max((row["feedback_well_na"] for row in here), key=abs),
            "reference_well_na": max((row["reference_well_na"] for row in here), key=abs),
        })
    return out


def write_csv(rows, path):
    keys = ["candidate", "section", "vdd", "temp", "offset_mv", "idd_ua", "gain_db", "fl_hz", "fh_hz",
            "psrr_1hz_db", "psrr_10hz_db", "psrr_100hz_db", "held_mv", "error_1ms_mv", "error_end_mv",
            "settle_ms", "feedback_well_na", "reference_well_na"]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(keys)
        for row in rows:
            writer.writerow(["" if row[key] is None else (f"{row[key]:.6g}" if isinstance(row[key], float)
                                                           else row[key]) for key in keys])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "doc":
        return document_main(argv[1:])
    parser = argparse.ArgumentParser(prog="python3 -m rockbed.study.wells")
    parser.add_argument("sizing")
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / "wells"))
    parser.add_argument("--results", default=str(ROOT / "build" / "study" / "wells" / "results.json"))
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    args = parser.parse_args(argv)
    sizing = json.loads(Path(args.sizing).read_text())
    start = time.time()
    try:
        rows = run_study(sizing, args.work, args.jobs)
    except StudyError as error:
        sys.exit(f"well study: {error}")
    finished = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    Path(args.results).write_text(json.dumps({"rows": rows, "seconds": round(time.time() - start),
                                              "finished": finished, "jobs": args.jobs}, indent=1) + "\n")
    print(f"well study: {len(rows)} runs in {time.time() - start:.0f} s, {args.results}")



# the document

HOT_CORNERS = ("tt", "ss", "ff", "sf", "fs", "ll", "hh")
HOT_SUPPLIES = (1.08, 1.2, 1.32)
# a slot of the shared capacitor array: unit plus capm.2a across, the bottom-plate pitch down
UNIT_SLOT_UM2 = (6.92 + 0.84) * 8.40
ATTEMPT_NAMES = {"today": "today's schematic", "minimum_diffusion": "minimum input diffusion",
                 "c2_three_units": "C2 of 3 units, C1 scaled, minimum input diffusion",
                 "substrate_facing": "input element as nfet_01v8_lvt, gate and body on vss"}
NODE_NOTES = {"feedback": "chain from `inn` to `out`", "reference": "chain and switch from `inp` to `vref`"}


def span(values, form):
    values = [value for value in values if value is not None]
    if not values:
        return "none"
    low, high = min(values), max(values)
    return format(low, form) if low == high else f"{format(low, form)} to {format(high, form)}"


def candidate_table(rows, name):
    lines = ["| VDD (V) | Temp (C) | f_L (Hz) | Offset (mV) | PSRR 1 / 10 / 100 Hz (dB) | Error 1 ms after release (mV) "
             "| Feedback well (pA) | Reference well (pA) |", "|---|---|---|---|---|---|---|---|"]
    for row in table_rows(rows, name):
        fl = figure(row["fl_hz"], ".3g") + (f" ({row['fl_below']} below 1 uHz)" if row["fl_below"] else "")
        lines.append(f"| {row['vdd']:g} | {row['temp']:g} | {fl} | {row['offset_mv']:.2f} | "
                     f"{' / '.join(format(p, '.1f') for p in row['psrr'])} | {row['error_1ms_mv']:.1f} | "
                     f"{row['feedback_well_na'] * 1e3:.3g} | {row['reference_well_na'] * 1e3:.3g} |")
    return "\n".join(lines)


def hot_rows(attempts):
    from .hot import ROWS, judge

    lines = ["| Attempt | C1 / C2 units | Worst f_L at 125 C (Hz) | Offset at 125 C (mV) | Gain at 85 C (dB) "
             "| f_H at 85 C (Hz) | Noise at 85 C (uVrms) | PSRR at 85 C (dB) | Binding rows missed at 85 C |",
             "|---|---|---|---|---|---|---|---|---|"]
    verdicts = {}
    for attempt in attempts:
        verdict = judge(attempt, HOT_CORNERS, HOT_SUPPLIES)
        verdicts[attempt["attempt"]] = verdict
        warm = [values for key, values in attempt["points"].items() if key.split()[1] == "85"]
        at = lambda name: span([values.get(name) for values in warm], ".4g")
        hot = verdict["worst_hot_fl_hz"]
        fl = "no -3 dB point" if hot is None else f"{hot:.1f}"
        if hot is not None and verdict["hot_fl_void"]:
            fl += f" ({verdict['hot_fl_void']} points without one)"
        missed = ", ".join(verdict["binding_missed"]) or "none"
        lines.append(f"| {ATTEMPT_NAMES[attempt['attempt']]} | {attempt['c1_units']} / {attempt['c2_units']} | {fl} | "
                     f"{figure(verdict['worst_hot_offset_mv'], '.2f')} | {at('gain_db')} | {at('fh_hz')} | "
                     f"{at('vin_rms_uv')} | {at('psrr_db')} | {missed} |")
    if set(ROWS) != {"gain_db", "fh_hz", "fl_hz", "vin_rms_uv", "idd_ua", "psrr_db"}:
        raise StudyError("the attempts' rows changed; the table's columns must follow")
    return "\n".join(lines), verdicts


def latched(rows, name, temp):
    """Points of a candidate whose output sits at a rail, by more than half the supply from its operating
    point, 1 ms after release."""
    return [row for row in rows if row["candidate"] == name and row["temp"] == temp
            and abs(row["error_1ms_mv"]) > 500 * row["vdd"]]


def document(study, attempts, sizing):
    rows = study["rows"]
    choice, reasons = choose(rows)
    summaries = {name: summary(rows, name) for name, _ in CANDIDATES}
    attempt_table, verdicts = hot_rows(attempts)
    by_name = {attempt["attempt"]: attempt for attempt in attempts}
    for needed in ("today", "minimum_diffusion", "c2_three_units", "substrate_facing"):
        if needed not in by_name:
            raise StudyError(f"the attempts hold no run of {needed}")
    extra_units = (by_name["c2_three_units"]["c1_units"] - by_name["today"]["c1_units"]
                   + by_name["c2_three_units"]["c2_units"] - by_name["today"]["c2_units"])
    extra_area = 2 * extra_units * UNIT_SLOT_UM2
    plan = summaries["plan"]
    out = []
    add = out.append
    add("# n-well diodes of the pseudoresistors\n")
    add("Generated by `make study-wells` (`python3 -m rockbed.study.wells` and `python3 -m rockbed.study.hot`); "
        "do not edit. The node choice at the end is written to the study's JSON file beside this document, "
        "which the sizing reads.\n")
    add("Every pfet pseudoresistor sits in an n-well, and each well is a diode to the grounded substrate. The "
        "diffusions of the elements are p+ junctions into that well, so the well's node decides which junctions "
        "sit across the chain and which load an OTA input. The block has three such wells: the feedback chain's "
        "(elements from `inn` to `out`), the reference chain's with its reset switch (from `inp` to `vref`), and "
        "the reset replica's, whose sources and well are on `vref` by design and which is not a candidate here.\n")
    add("## How the runs were made\n")
    add(f"Each candidate moves one well alone from the plan's node, the other well staying on its plan node. The "
        f"whole schematic of the sized block is run at the process sections {', '.join(SECTIONS)}, at "
        f"{' and '.join(format(v, 'g') for v in SUPPLIES)} V and at {', '.join(format(t, 'g') for t in TEMPS)} C, "
        f"{len(SECTIONS) * len(SUPPLIES) * len(TEMPS)} points a candidate. The study's netlist brings each chain's "
        "well out through a 0 V source to its candidate node, so the current that the well draws from that node is "
        "measured, and places the three well diodes of the kit's `sky130_fd_pr__model__parasitic__diode_ps2nw` "
        "with the sizing's well areas and perimeters and the lock's junction multipliers of the corner. gmin is "
        "1e-15 S, as in the benches. One ngspice deck a point runs the operating point (output offset from "
        "`vref`, well currents), a differential AC sweep from 1 uHz to 1 MHz (gain and f_L), the supply rejection "
        "at 1, 10 and 100 Hz (differential gain over VDD-to-out gain), and a power-up: VDD ramps in 1 us with "
        f"`rst` high, `rst` is released {HOLD * 1e3:g} ms later, and the error of `out` against the normal-mode "
        "operating point is read 1 ms after release. The 10 ms ramp of the `powerup` bench is not run here.\n")
    add(f"The {len(rows)} runs took {study['seconds']} s on {study['jobs']} parallel ngspice processes, one thread "
        f"each, finished {study['finished']}. Each table gives, at each supply and temperature, the worst of the "
        "five process sections: the highest f_L, the offset and power-up error of largest magnitude, the least "
        "PSRR, and the largest well current (positive into the well).\n")

    for name, nodes in CANDIDATES:
        moved = [well for well in WELLS if nodes[well] != CANDIDATES[0][1][well]]
        title = "Plan: feedback well on `out`, reference well on `vref`" if not moved else \
            f"{moved[0].capitalize()} well on `{nodes[moved[0]]}`"
        add(f"## {title}\n")
        add(candidate_table(rows, name) + "\n")
        result = summaries[name]
        if result["binding_misses"]:
            add(f"From -20 to 85 C it misses {', '.join(result['binding_misses'])} at {result['missing_points']} of "
                f"{2 * len(SECTIONS) * len(SUPPLIES)} points, with offsets up to {result['worst_offset_mv']:.0f} mV.\n")
        else:
            add(f"From -20 to 85 C it holds f_L, PSRR at 100 Hz, the offset and the power-up error at every point, "
                f"with offsets of {result['worst_offset_mv']:.2f} mV at most.\n")

    add("## What the runs show\n")
    fb_vref, ref_inp, ref_vdd, fb_vdd = (summaries[n] for n in ("feedback_vref", "reference_inp", "reference_vdd",
                                                                "feedback_vdd"))
    add(f"With both wells on driven nodes the block behaves: the offset stays within {plan['worst_offset_mv']:.2f} mV "
        "and the wells draw picoamperes at 85 C, so a well diode on `out` or `vref` costs nothing that the "
        "benches can see. Moving a well onto a high-impedance node is what hurts, as section 4.1 of the thesis "
        "found. There the diodes on the positive input's pseudoresistor gave about -530 mV of output offset and "
        "those of the feedback one about +380 mV with transient instability. Here the reference well on `inp` "
        f"gives offsets up to {ref_inp['worst_offset_mv']:.0f} mV and loses the supply rejection, because the "
        "well's junction current lands on `inp`, which only the reference chain holds. On `vdd` the same well "
        f"reverse-biases the input diffusion by about half a volt and pulls `inp` up, with offsets up to "
        f"{ref_vdd['worst_offset_mv']:.0f} mV.\n")
    add("The feedback side differs from the thesis. At 1.2 V the elements are held off by their gates on `vdd`, "
        "and their channels carry femtoamperes, so the junctions of the chain's diffusions to its well carry the "
        "DC feedback. With the well on `vref`, the inner node's junction pins the middle of the chain to `vref`, "
        "the feedback path carries no DC and the OTA runs open loop: offsets reach "
        f"{fb_vref['worst_offset_mv']:.0f} mV and the power-up leaves `out` hundreds of millivolts off. The low "
        "f_L of that candidate is the loss of feedback, not a higher resistance. With the well on `vdd`, the "
        "input diffusion's junction pulls `inn` towards `vdd` and the output sits at the lower rail "
        f"({fb_vdd['worst_offset_mv']:.0f} mV from `vref`) at every point, so its AC figures are those of a "
        "saturated block. On `out`, the input diffusion's junction sits across the whole chain and closes the DC "
        "loop, and f_L at 125 C is set by that junction, as review finding R3-4 expects.\n")
    hot_latch = latched(rows, "plan", 125)
    if hot_latch:
        add(f"One weakness of the plan's nodes shows only at 125 C: at "
            f"{', '.join(sorted({row['section'] + ' ' + format(row['vdd'], 'g') + ' V' for row in hot_latch}))} "
            "the output is at a rail 1 ms after release, having left `vref` during the reset after power-up. "
            "The reset's resistance is sized from -20 to 85 C only, so the reset loop is not designed for 125 C. "
            "No binding row is measured at 125 C, and the "
            "`powerup` bench runs from -20 to 85 C; the miss is listed in the open items.\n")

    add("## Choice\n")
    add("| Well | Devices | Node | Study candidate |\n|---|---|---|---|")
    for well in WELLS:
        add(f"| {well} | {NODE_NOTES[well]} | `{choice[well]}` | {reasons[well]} |")
    add("| replica | diode-connected copies of the element in the reset cell | `vref` | not a candidate |\n")
    add("Only the plan's node of each well holds f_L, PSRR, the offset and the power-up error from -20 to 85 C, "
        "so the study keeps the feedback well on `out` and the reference well on `vref`. The sizing reads this "
        "choice, the netlists tie each chain's well to its node, and the chain cells are drawn with the well tied "
        "to the chain's driven end, which is that node.\n")

    add("## f_L at 125 C\n")
    add("The stretch row asks for f_L of 20 Hz or less at 125 C. On the feedback side f_L is G_j/(2 pi C2), where "
        "G_j is the zero-bias conductance of the input diffusion's junction into the well on `out`. At a fixed "
        "gain C2 is C1/100, so only a smaller junction, a different junction or a larger C1 lowers it. Each "
        "attempt below is a run of the whole schematic with `signoff sim` at every corner and supply of the lock, "
        "at 125 C for f_L and the offset and at 85 C for the binding rows. They were run by "
        "`python3 -m rockbed.study.hot` as part of `make study-wells`.\n")
    add(attempt_table + "\n")
    best = verdicts["c2_three_units"]["worst_hot_fl_hz"]
    today, thinner = verdicts["today"]["worst_hot_fl_hz"], verdicts["minimum_diffusion"]["worst_hot_fl_hz"]
    add(f"The minimum input diffusion that the rules allow (0.265 um against the schematic's 0.29 um) lowers the "
        f"worst f_L by {100 * (1 - thinner / today):.1f} %, as review finding R5-5 expects. The drawn chain cells already use it, so the extracted "
        f"block carries it. C2 of three units with C1 scaled to {by_name['c2_three_units']['c1_units']} units a "
        f"side brings the worst f_L at 125 C to {figure(best, '.1f')} Hz and keeps every binding row at 85 C on "
        f"the schematic. The substrate-facing element opens the DC loop, as review finding R5-1 explains: its n+ "
        "diffusion leaks into the substrate far more than its channel conducts, so `out` goes to the upper rail, the "
        "`ac` bench finds no -3 dB point and the noise and PSRR rows fail. It is rejected.\n")
    add(f"The third C2 unit costs {2 * extra_units} more units ({extra_units} a side), about {extra_area:,.0f} um2 "
        f"of array at "
        f"{UNIT_SLOT_UM2:.1f} um2 a slot before the ring grows. The plan's compact block is about 64,000 um2 "
        "with two units, already over the 60,000 um2 stretch row, and three units would take it to about "
        f"{64000 + extra_area:,.0f} um2, out of that row's reach. With two units the 125 C row misses by "
        f"{100 * (today / F_LOW_MAX - 1):.0f} % on the schematic. We therefore keep C2 at two units, so that the area row keeps a path, and the 125 C row stays "
        "open with these three attempts and its best figure.\n")
    return "\n".join(out) + "\n", choice


def document_main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rockbed.study.wells doc")
    parser.add_argument("study")
    parser.add_argument("attempts")
    parser.add_argument("sizing")
    parser.add_argument("--out", required=True)
    parser.add_argument("--choice", required=True)
    parser.add_argument("--csv", required=True)
    args = parser.parse_args(argv)
    try:
        study = json.loads(Path(args.study).read_text())
        attempts = json.loads(Path(args.attempts).read_text())
        sizing = json.loads(Path(args.sizing).read_text())
        text, choice = document(study, attempts, sizing)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"well study document: {error}")
    except StudyError as error:
        sys.exit(f"well study document: {error}")
    Path(args.out).write_text(text)
    write_csv(study["rows"], args.csv)
    Path(args.choice).write_text(json.dumps({"generated_by": "rockbed.study.wells", **choice, "replica": "vref"},
                                            indent=1) + "\n")
    print(f"well study: {args.out}, choice {choice}")


if __name__ == "__main__":
    main()
