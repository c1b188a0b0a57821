"""The preamplifier's sizing report: predicted figures beside ngspice at typical."""

import argparse
import itertools
import json
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import devices
from .checks.prediction import PredictionError, compare, read_predicted, read_simulated, worst
from .netlist import OTA_GROUPS, SIZING_GROUP, environment, render_benches
from .sizing import feedback
from .sizing.feedback import (BENCH_POINTS, F_LOW_NETWORK_MAX, F_LOW_TABLE_MAX, NETWORK_SUPPLIES, NETWORK_TEMPS,
                               PROCESS_CORNERS, R_NOISE_MIN, RESET_R_MAX, RESET_R_MIN, RESET_TEMP_MAX,
                               SWITCH_CAP_SHARE, SWITCH_OFF_POINTS, SWITCH_ON_POINT, SWITCH_SETTLE_MAX,
                               SWITCH_SETTLE_V)
from .sizing.ota import Group
from .sizing.preamp import GAIN_INSIDE_DB, GAIN_TARGET_DB, design_from
from .spec import load as load_spec
from .tables import TableError, run_ngspice
from .layout.plan import pair_fingers

ROOT = Path(__file__).resolve().parent.parent
GBW_FREQUENCY = 1e4
RUN_MARK = "report run done"
FIT_DB_MAX = 1.0
FIT_DEGREES_MAX = 3.0
POWERUP_SUPPLIES = (1.08, 1.32)
POWERUP_TEMPS = (-20, 85)
POWERUP_RAMPS = ("fast", "slow")
POWERUP_FIGURES = ("ring_fast_mv", "ring_slow_mv", "reset_fast_mv", "reset_slow_mv", "step_fast_mv",
                   "step_slow_mv", "error_fast_mv", "error_slow_mv")
POWERUP_ROWS = {"error": "powerup_error", "reset": "powerup_reset"}
CONFIG = ROOT / "signoff" / "preamp.toml"
LIMITS = ROOT / "signoff" / "preamp.limits.toml"


class ReportError(Exception):
    pass


# typical run

def op_groups(sizing):
    """Each predicted group with the instance paths of its fingers under xota."""
    fingers, _ = pair_fingers(sizing["pair"])
    pair = {"pair_out": [f"xpair.x{f['name']}" for f in fingers if f["name"].startswith("ma")],
            "pair_in": [f"xpair.x{f['name']}" for f in fingers if f["name"].startswith("mb")]}
    groups = []
    for name, paths in pair.items():
        groups.append({"name": name, "device": "nfet_01v8_lvt", "devices": paths})
    for role, (prefix, *_) in OTA_GROUPS.items():
        group = sizing["groups"][SIZING_GROUP[role]]
        groups.append({"name": role, "device": group["device"],
                       "devices": [f"x{prefix}{index + 1}" for index in range(group["fingers"])]})
    return groups


def typical_deck(sizing, cells, folder, section="tt", temp=27, vdd=1.2):
    caps = sizing["capacitors"]
    return environment().get_template("report_typical.sp.j2").render(
        section=section, temp=temp, vdd=vdd, library=devices.library_path(),
        cells=Path(cells).resolve(), folder=Path(folder).resolve(), vref=sizing["vref"],
        iref=sizing["reference_a"], c1=caps["c1_f"], c2=caps["c2_f"], c1_cin=caps["c1_f"] + caps["cin_f"],
        cload=sizing["cload_f"], groups=op_groups(sizing), gbw_frequency=GBW_FREQUENCY)


def run_typical(sizing, cells, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "typical.sp"
    deck.write_text(typical_deck(sizing, cells, folder))
    try:
        text = run_ngspice(deck, folder, RUN_MARK, failed_measure=True)
    except TableError as error:
        raise ReportError(str(error)) from None
    figures = [line.strip() for line in text.splitlines() if re.match(r"^\S+ = \S+$", line.strip())]
    return figures, read_open_loop(folder / "open_loop.txt")


def read_open_loop(path):
    """Frequency and complex gain from wrdata of a complex vector: f, re, im per line."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: the open-loop run wrote no data")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise ReportError(f"{path}: unreadable AC data ({error})") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 50:
        raise ReportError(f"{path}: expected three columns of AC data, found shape {data.shape}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# f_L of the whole block and the feedback chain's R, at typical

BLOCK_CELLS = ("preamp", "preamp_ota", "preamp_pair", "preamp_c1", "preamp_c2", "preamp_pseudo", "preamp_pseudo_ref",
               "preamp_reset")
WELL_DIODE = ROOT / "benches" / "preamp" / "well_diode.spice"
JUNCTION_PARAMS = ("ps2nw_area_mult", "ps2nw_perim_mult")
F_LOW_MARK = "f_low run done"


def corner_of(name, limits=LIMITS):
    """Library section and n-well junction multipliers of one corner of the lock."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{limits}: not readable ({error})") from None
    found = [corner for corner in data.get("corner", []) if corner.get("name") == name]
    if len(found) != 1:
        raise ReportError(f"{limits}: {len(found)} corners named {name}, not one")
    corner = found[0]
    params = corner.get("params", {})
    for key in JUNCTION_PARAMS:
        if not is_number(params.get(key)):
            raise ReportError(f"{limits}: corner {name} has {params.get(key)!r} for {key}, not a number")
    if corner.get("res") is not None or not isinstance(corner.get("process"), str):
        raise ReportError(f"{limits}: corner {name} is not a plain process corner")
    return corner["process"], {key: params[key] for key in JUNCTION_PARAMS}


def f_low_deck(sizing, cells, library, section, params, temp=27, vdd=1.2):
    """The ac bench on the rendered block, with its well diodes at the corner's multipliers."""
    bench = render_benches(sizing)["ac"]
    title, body = bench.split("\n", 1)
    if body.count(".endc") != 1:
        raise ReportError("the ac bench has no single .endc")
    lines = [f"* rockbed f_L of the whole block, {section}, {vdd} V, {temp} C", f"* from the ac bench: {title[2:]}",
             f".lib {library} {section}", f".temp {temp}", f".param vdd={vdd}",
             ".param " + " ".join(f"{key}={value}" for key, value in params.items()),
             f".include {WELL_DIODE}"]
    for cell in BLOCK_CELLS:
        path = Path(cells).resolve() / f"{cell}.spice"
        if not path.is_file():
            raise ReportError(f"{path}: no such cell netlist")
        lines.append(f".include {path}")
    body = body.replace(".endc", f'echo "fl_hz = $&fl_hz"\necho {F_LOW_MARK}\n.endc')
    return "\n".join(lines) + "\n" + body


def run_f_low(sizing, cells, folder, corner="tt", temp=27, vdd=1.2):
    section, params = corner_of(corner)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "f_low.sp"
    deck.write_text(f_low_deck(sizing, cells, devices.library_path(), section, params, temp, vdd))
    text = run_ngspice(deck, folder, F_LOW_MARK, failed_measure=True)
    return feedback.printed(text, "fl_hz", f"f_L run at {corner} {vdd:g} V {temp:g} C")


def run_chain(sizing, cells, folder, corner="tt", temp=27, vdd=1.2):
    section, _ = corner_of(corner)
    return feedback.simulated_chain(cells, devices.library_path(), section, vdd, temp, sizing["vref"], folder)


def run_reset(sizing, cells, folder, corner="tt", temp=27, vdd=1.2):
    section, _ = corner_of(corner)
    chain = need(sizing, "pseudoresistor")
    pseudo = feedback.Pseudo(chain["elements"], chain["width"], chain["length"], chain["vpr"])
    groups = need(sizing, "reset", "groups")
    reset = feedback.Reset(**{name: Group(**values) for name, values in groups.items()})
    return feedback.simulated_reset(reset, pseudo, sizing["vref"], devices.library_path(), section, vdd, temp,
                                    folder, design_from(sizing))["r_chain_ohm"]


FEEDBACK_RUNS = {"f_low_hz": run_f_low, "chain.r_ohm": run_chain, "chain.r_reset_ohm": run_reset}


def feedback_figures(sizing, cells, folder, runs=FEEDBACK_RUNS):
    """f_L of the whole block and the feedback chain's R in normal operation and in reset, at typical,
    as name = value lines. A run that fails leaves its figure out with a comment, and the
    prediction check then fails on the missing figure."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(run, sizing, cells, folder / name.replace(".", "_"))
                   for name, run in runs.items()}
    lines = []
    for name, future in futures.items():
        try:
            value = future.result()
            if not (is_number(value) and value > 0):
                raise ReportError(f"the run gave {value!r}")
        # Any fault of these runs must only leave the figure out, since the check fails on that.
        except Exception as error:
            reason = " ".join(f"{type(error).__name__}: {error}".split())
            print(f"report: {name} left out: {reason}", file=sys.stderr)
            lines.append(f"# {name} left out: {reason}")
        else:
            lines.append(f"{name} = {value:.6g}")
    return lines


# poles and zeros of the simulated response

def rational(params, freqs):
    """k (1 - s/z) / ((1 + s/p1) (1 + s/(w0 q) + (s/w0)^2) (1 + s/p4)) with s = jf, from log k,
    log p1, log w0, log q, log p4 and the signed zero z (Hz, positive in the right half plane)."""
    s = 1j * freqs
    gain, pole, natural, quality, fourth = (math.exp(value) for value in params[:5])
    zero = params[5]
    return gain * (1 - s / zero) / ((1 + s / pole) * (1 + s / (natural * quality) + (s / natural) ** 2)
                                    * (1 + s / fourth))


def fit_response(freqs, gain, start_pole, start_pair, start_q, start_fourth, start_zero, top=1e6):
    """The dominant pole, the natural frequency and q of the next pair, the pole after it and
    the zero of a fit to the response up to top."""
    keep = freqs <= top
    freqs, gain = freqs[keep], gain[keep]
    start = [math.log(abs(gain[0])), math.log(start_pole), math.log(start_pair), math.log(start_q),
             math.log(start_fourth), start_zero]

    def residual(params):
        ratio = np.log(rational(params, freqs) / gain)
        return np.concatenate([ratio.real, ratio.imag])

    result = least_squares(residual, start, x_scale="jac", max_nfev=8000)
    ratio = np.log(rational(result.x, freqs) / gain)
    worst_db = float(np.max(np.abs(ratio.real)) * 20 / math.log(10))
    worst_degrees = float(np.max(np.abs(ratio.imag)) * 180 / math.pi)
    pole, pair, quality, fourth = (math.exp(value) for value in result.x[1:5])
    return pole, pair, quality, fourth, float(result.x[5]), worst_db, worst_degrees


def simulated_figures(sizing, figures, freqs, gain):
    """The report run's figures, with the poles and zeros fitted, as name = value lines."""
    typical = sizing["typical"]["poles"]
    pole, pair, quality, fourth, zero, worst_db, worst_degrees = fit_response(
        freqs, gain, typical["poles_hz"][0], typical["pair_hz"], typical["pair_q"], typical["fourth_hz"],
        typical["zeros_hz"][0])
    lines = list(figures)
    if worst_db > FIT_DB_MAX or worst_degrees > FIT_DEGREES_MAX:
        # an unfitted response leaves the pole figures out, so the check fails on them
        lines.append(f"# pole fit missed by {worst_db:.2f} dB and {worst_degrees:.1f} degrees")
    else:
        # the second pole as one over the time constants of the pair and the fourth pole
        second = 1 / (1 / (pair * quality) + 1 / fourth)
        lines += [f"pole1_hz = {pole:.6g}", f"pole2_hz = {second:.6g}", f"zero1_hz = {zero:.6g}"]
    fit = {"poles_hz": [pole, pair, fourth], "pair_q": quality, "zeros_hz": [zero], "worst_db": worst_db,
           "worst_degrees": worst_degrees}
    return lines, fit


# document

def fmt(value, digits=3):
    if value is None:
        return "none"
    if value == 0 or 1e-3 <= abs(value) < 1e5:
        return f"{value:.{digits}g}"
    return f"{value:.{digits}e}"


def si(value, unit):
    if abs(value) >= 1e15:
        return f"{value:.3g} {unit}"
    for scale, prefix in ((1e12, "T"), (1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"),
                          (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def table(headers, rows):
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def read_openloop_sims(path):
    """Lines of `signoff sim ... openloop` as {point: figures}."""
    results = {}
    if not path or not Path(path).is_file():
        return results
    for line in Path(path).read_text().splitlines():
        found = re.match(r"openloop (\w+) temp=([-\d.]+) vdd=([\d.]+): (.*)$", line)
        if not found:
            continue
        corner, temp, vdd, rest = found.groups()
        point = point_name(corner, float(vdd), float(temp))
        values = {key: float(value) for key, value in re.findall(r"(\w+)=([-\d.e+]+)", rest)}
        # a point without its figures is left out, so that the count of points falls short
        if values:
            results[point] = values
    return results


# inputs of the feedback sections

def need(data, *keys):
    """data[key][key]..., or a ReportError that names the first key missing."""
    value = data
    for depth, key in enumerate(keys):
        try:
            value = value[key]
        except (KeyError, IndexError, TypeError):
            raise ReportError(f"sizing has no {'.'.join(map(str, keys[:depth + 1]))}") from None
    return value


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def need_number(data, *keys):
    value = need(data, *keys)
    if not is_number(value):
        raise ReportError(f"sizing's {'.'.join(map(str, keys))} is {value!r}, not a number")
    return value


def need_rows(data, keys, numbers=(), texts=()):
    """The rows under keys, refused when there are none or a row lacks one of the fields."""
    rows = need(data, *keys)
    name = ".".join(keys)
    if not isinstance(rows, list) or not rows:
        raise ReportError(f"sizing's {name} holds no rows")
    for index, row in enumerate(rows):
        if not isinstance(row, dict):
            raise ReportError(f"sizing's {name}[{index}] is not a row")
        for key in numbers:
            if not is_number(row.get(key)):
                raise ReportError(f"sizing's {name}[{index}] has {row.get(key)!r} for {key}, not a number")
        for key in texts:
            if not isinstance(row.get(key), str) or not row[key]:
                raise ReportError(f"sizing's {name}[{index}] has no {key}")
    return rows


def point_name(corner, vdd, temp):
    return f"{corner} {vdd:g} V {temp:g} C"


def by_point(rows, name):
    """Rows keyed by (corner, vdd, temp), refused unless every combination is there once."""
    keyed = {}
    for row in rows:
        key = (row["corner"], row["vdd"], row["temp"])
        if key in keyed:
            raise ReportError(f"sizing's {name} has {point_name(*key)} twice")
        keyed[key] = row
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    supplies = sorted({row["vdd"] for row in rows})
    temps = sorted({row["temp"] for row in rows})
    missing = [point_name(*key) for key in itertools.product(corners, supplies, temps) if key not in keyed]
    if missing:
        raise ReportError(f"sizing's {name} lacks {', '.join(missing)}")
    return keyed


def chosen_row(rows, name):
    chosen = [row for row in rows if row.get("chosen")]
    if len(chosen) != 1:
        raise ReportError(f"sizing's {name} marks {len(chosen)} rows as chosen, not one")
    return chosen[0]


def highest(rows, key):
    """The row with the largest value of key, the first of equals."""
    return max(rows, key=lambda row: row[key])


def lowest(rows, key):
    return min(rows, key=lambda row: row[key])


def listed(points, total):
    """Points named as "corner at temp (supplies)", grouped in their own order."""
    if len(points) == total:
        return "every point"
    groups = {}
    for point in points:
        corner, vdd, _, temp, _ = point.split()
        groups.setdefault((corner, temp), []).append(vdd)
    phrases = []
    for (corner, temp), supplies in groups.items():
        names = supplies[0] if len(supplies) == 1 else ", ".join(supplies[:-1]) + " and " + supplies[-1]
        phrases.append(f"{corner} at {temp} C ({names} V)")
    return "; ".join(phrases)


def line_figures(path, number, line, rest, keys):
    """The named figures of one `signoff sim` line, refused where one is missing or not a finite number."""
    values = dict(re.findall(r"(\w+)=([^,\s]+)", rest))
    figures = {}
    for key in keys:
        try:
            figures[key] = float(values[key])
        except (KeyError, ValueError):
            raise ReportError(f"{path}:{number}: no {key} in {line!r}") from None
        if not math.isfinite(figures[key]):
            raise ReportError(f"{path}:{number}: {key} is {values[key]} in {line!r}")
    return figures


def read_powerup(path):
    """Lines of `signoff sim ... powerup` as {point: figures}. A powerup line without all four
    figures is refused, since a failed run prints its point without them."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no power-up results")
    results = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("powerup "):
            continue
        found = re.match(r"powerup (\w+) temp=([-\d.]+) vdd=([\d.]+): (.*)$", line)
        if not found:
            raise ReportError(f"{path}:{number}: unparsed power-up line {line!r}")
        corner, temp, vdd, rest = found.groups()
        figures = line_figures(path, number, line, rest, POWERUP_FIGURES)
        point = point_name(corner, float(vdd), float(temp))
        if point in results:
            raise ReportError(f"{path}:{number}: {point} a second time")
        results[point] = figures
    if not results:
        raise ReportError(f"{path}: no power-up results")
    return results


REJECTION_FIGURES = {"psrr": ("psrr_db",), "cmrr": ("cmrr_db",), "op": ("idd_ua", "vout_offset_mv", "ivref_na")}


def read_rejection(path):
    """Lines of `signoff sim ... psrr cmrr op` as {bench: {point: figures}}. Mismatch lines are left
    out. A line of one of the benches without all of its figures is refused, and so is a bench
    with no line at all."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no rejection results")
    results = {bench: {} for bench in REJECTION_FIGURES}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        bench = line.split(" ", 1)[0]
        if bench not in REJECTION_FIGURES or "mismatch:" in line:
            continue
        found = re.match(r"\w+ (\w+)((?: \w+=[-\d.e+]+)+): (.*)$", line)
        conditions = dict(re.findall(r" (\w+)=([-\d.e+]+)", found.group(2))) if found else {}
        if set(conditions) != {"temp", "vdd"}:
            raise ReportError(f"{path}:{number}: unparsed {bench} line {line!r}")
        figures = line_figures(path, number, line, found.group(3), REJECTION_FIGURES[bench])
        point = point_name(found.group(1), float(conditions["vdd"]), float(conditions["temp"]))
        if point in results[bench]:
            raise ReportError(f"{path}:{number}: {bench} at {point} a second time")
        results[bench][point] = figures
    empty = [bench for bench, points in results.items() if not points]
    if empty:
        raise ReportError(f"{path}: no {' or '.join(empty)} results")
    return results


# inputs of the extraction section

# the last line of `signoff sim`, which names the netlists that the run used
NETLIST_SAYS = {False: "Schematic of preamp", True: "Extracted netlists"}


def simulated_netlist(path):
    """Whether a `signoff sim` run says that it simulated the extracted netlists (True) or the
    schematic (False); a run that says neither is refused."""
    said = [line for line in Path(path).read_text().splitlines() if line.startswith("Not a sign-off.")]
    kinds = {extracted for extracted, words in NETLIST_SAYS.items() for line in said if words in line}
    if len(kinds) != 1:
        raise ReportError(f"{path}: the run does not say whether it used the schematic or the extracted netlists")
    return kinds.pop()


def read_ac(path, extracted):
    """Lines of `signoff sim ... ac` as {point: row}, each row with its corner, vdd, temp and gain_db.
    Mismatch lines are left out. The run must say that it used the schematic, or with extracted the
    extracted netlists."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no ac results")
    results = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("ac ") or "mismatch:" in line:
            continue
        found = re.match(r"ac (\w+) temp=([-\d.]+) vdd=([\d.]+): (.*)$", line)
        if not found:
            raise ReportError(f"{path}:{number}: unparsed ac line {line!r}")
        corner, temp, vdd, rest = found.groups()
        figures = line_figures(path, number, line, rest, ("gain_db",))
        point = point_name(corner, float(vdd), float(temp))
        if point in results:
            raise ReportError(f"{path}:{number}: ac at {point} a second time")
        results[point] = {"point": point, "corner": corner, "vdd": float(vdd), "temp": float(temp), **figures}
    if not results:
        raise ReportError(f"{path}: no ac results")
    if simulated_netlist(path) != extracted:
        raise ReportError(f"{path}: the run does not say that it used the "
                          f"{'extracted netlists' if extracted else 'schematic'}")
    return results


def lowest_gain(results):
    """The point of least gain, the first of equals."""
    return lowest(list(results.values()), "gain_db")


EXTRACTED_FIELDS = ("vdd", "temp", "cpar_plus_f", "cpar_minus_f", "c2_f")


def read_extracted(path):
    """The Cpar record that rockbed.extracted writes, its rows keyed by (corner, vdd, temp)."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no extracted Cpar")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not a Cpar record: {error}") from None
    rows = data.get("rows") if isinstance(data, dict) else None
    if not isinstance(rows, list) or not rows:
        raise ReportError(f"{path} holds no Cpar rows")
    if not isinstance(data.get("netlist"), str) or not data["netlist"]:
        raise ReportError(f"{path} does not name its netlist")
    keyed = {}
    for index, row in enumerate(rows):
        if not isinstance(row, dict) or not isinstance(row.get("corner"), str) or not row["corner"]:
            raise ReportError(f"{path}: rows[{index}] has no corner")
        for key in EXTRACTED_FIELDS:
            if not is_number(row.get(key)):
                raise ReportError(f"{path}: rows[{index}] has {row.get(key)!r} for {key}, not a number")
        if row["c2_f"] <= 0:
            raise ReportError(f"{path}: rows[{index}] has a lone C2 of {row['c2_f']:g} F")
        key = (row["corner"], row["vdd"], row["temp"])
        if key in keyed:
            raise ReportError(f"{path}: {point_name(*key)} a second time")
        keyed[key] = row
    return {"netlist": data["netlist"], "rows": keyed}


def by_name(rows, name):
    """Rows keyed by their point, refused when a point comes twice."""
    keyed = {}
    for row in rows:
        if row["point"] in keyed:
            raise ReportError(f"sizing's {name} has {row['point']} twice")
        keyed[row["point"]] = row
    return keyed


def same_points(rows, reference, name, reference_name):
    keyed = by_name(rows, name)
    if set(keyed) != set(reference):
        raise ReportError(f"sizing's {name} and {reference_name} cover different points")
    return keyed


def named(rows, key, unit, digits=1):
    """Points with their figures, as "point (figure unit)"."""
    return ", ".join(f"{row['point']} ({row[key]:.{digits}f} {unit})" for row in rows)


def under_sentence(subject, model, bench, model_total, bench_total, describe):
    """How many points of the model and of the bench fall under a limit, and which."""
    text = (f"{subject} at {len(model)} of {model_total} points in the model and at {len(bench)} of "
            f"{bench_total} on the bench.")
    if model:
        text += f" In the model: {describe(model)}."
    if bench:
        text += f" On the bench: {describe(bench)}."
    return text


# feedback network

TABLE_FIELDS = ("vdd", "temp", "offset_v", "r_element_ohm", "c_well_f", "g_junction_s", "r_switch_ohm",
                "r_total_ohm", "f_low_table_hz")
NETWORK_FIELDS = ("vdd", "temp", "f_low_hz", "f_low_plus_hz", "f_low_minus_hz", "gain_db", "cpar_f",
                  "cpar_plus_f", "cpar_minus_f", "c2_f")
# the wells in the sizing's order, each with its driven node
WELLS = (("out", "feedback", "chain from inn to out"), ("vref", "reference", "chain and switch from inp to vref"),
         ("vref", "reset replica", "diode-connected copies on vref"))
SIGN_NAMES = {"plus": "+1 mV", "minus": "-1 mV"}
# drawn and planned wells agree to this fraction of the drawn figure
WELL_TOLERANCE = 0.01


def network_points(sizing):
    return by_point(need_rows(sizing, ("network", "rows"), NETWORK_FIELDS, ("corner",)), "network.rows")


def pseudoresistor_section(sizing, limits, size_note):
    elements, width, length = (need_number(sizing, "pseudoresistor", key) for key in ("elements", "width", "length"))
    device, vpr = need(sizing, "pseudoresistor", "device"), need(sizing, "pseudoresistor", "vpr")
    vref = need_number(sizing, "vref")
    c2 = need_number(sizing, "capacitors", "c2_f")
    search = need_rows(sizing, ("pseudoresistor", "search"),
                       ("elements", "width", "length", "worst_r_ohm", "worst_f_low_hz", "area_um2"))
    chosen = chosen_row(search, "pseudoresistor.search")
    if (chosen["elements"], chosen["width"], chosen["length"]) != (elements, width, length):
        raise ReportError("sizing's pseudoresistor.search chooses another chain than pseudoresistor holds")
    elements_at = by_point(need_rows(sizing, ("pseudoresistor", "table"), TABLE_FIELDS, ("corner",)),
                     "pseudoresistor.table")
    network = network_points(sizing)
    if set(elements_at) != set(network):
        raise ReportError("sizing's pseudoresistor.table and network.rows cover different points")
    attempts = need_rows(sizing, ("network", "attempts"), ("elements", "length", "worst_hot_f_low_hz"))
    wells = need_rows(sizing, ("wells",), ("area_um2", "perimeter_um"), ("node",))
    nodes = [well["node"] for well in wells]
    if nodes != [node for node, *_ in WELLS]:
        raise ReportError(f"sizing's wells are on {', '.join(nodes)}, not out, vref and vref")

    out = []
    add = out.append
    add("## The feedback network\n")
    add("Each OTA input has C2 back to its driven node and, across C2, a pseudoresistor. On the feedback side "
        "they run from `inn` to `out`, and on the reference side from `inp` to `vref`. In normal operation both "
        "chains are held off, and the feedback chain with C2 sets the lower corner f_L. In reset the feedback "
        "chain's gates move to the level of a replica, so that the chain conducts at about a gigaohm and `out` "
        "returns to `vref`, and a pfet switch brings `inp` to `vref`. No switch touches `inn`.\n")

    # chain, gate and wells
    add("### The pseudoresistor\n")
    low = lowest(list(elements_at.values()), "offset_v")
    offset_min = limits["gate_offset_min_v"]
    if vpr == "vdd":
        gate = ("In normal operation the feedback chain's gates (`vpr`) sit on vdd, and the reference chain's "
                "gates are on vdd at all times, so every element is held off. The gate offset above the "
                "diffusions is smallest at the lowest supply.")
    else:
        gate = f"Their gates are on `vpr`, driven from {vpr}."
    add(f"Each pseudoresistor is a chain of {elements:g} {device} elements, W {width:g} um and L {length:g} um, "
        f"in series. {gate} At {low['vdd']:g} V, with the diffusions at `vref` ({vref:.3f} V), the offset is "
        f"{low['offset_v']:.3f} V, {'above' if low['offset_v'] >= offset_min else 'below'} the {offset_min:g} V "
        "that the specification asks for.\n")
    add("Each chain has an n-well of its own, tied to its driven end, and the reference side's switch shares "
        "its chain's well. The replica of the reset cell has a third well, on `vref`. Each well's junction to "
        "the substrate then loads `out` or `vref`, which are driven, and not an OTA input. The sizing works "
        "out each well's area and perimeter from its rows as the cells draw them, and the benches place the "
        "wells as diodes.\n")
    add(table(["Side", "Devices", "Well node", "Well area (um2)", "Well perimeter (um)"],
              [[side, devices_note, f"`{well['node']}`", f"{well['area_um2']:.1f}", f"{well['perimeter_um']:.1f}"]
               for (_, side, devices_note), well in zip(WELLS, wells)]) + "\n")
    add("The node of each well is the one that the study of the n-well diodes chose from runs of the whole "
        "block with every well on each candidate node (\"n-well diodes of the pseudoresistors\", section "
        "\"Choice\"). The sizing reads that choice.\n")

    # choice
    counts = sorted({row["elements"] for row in search})
    tried = "; ".join(f"{attempt['elements']:g} x L {attempt['length']:g} um, {fmt(attempt['worst_hot_f_low_hz'])} Hz"
                      for attempt in attempts)
    add(f"The chain was picked in two steps. A pre-screen on the element tables takes chains of {counts[0]:g} to "
        f"{counts[-1]:g} elements at each length, at 85 C, at every section and at the lowest and highest "
        f"supply. A chain fits when its f_L stays under {F_LOW_TABLE_MAX:g} Hz and its R above "
        f"{si(R_NOISE_MIN, 'ohm')}, which the pseudoresistor's noise budget needs. The chains that fit then go "
        "to the feedback-network run in order of gate area, and the first whose f_L stays under "
        f"{F_LOW_NETWORK_MAX:g} Hz at 85 C is kept. The network run tried {tried} (highest f_L at 85 C).\n")
    add(table(["Elements", "W (um)", "L (um)", "Gate area (um2)", "Lowest R, 85 C", "Highest f_L, 85 C (Hz)",
               "Fits"],
              [[f"{row['elements']:g}", f"{row['width']:g}", f"{row['length']:g}", f"{row['area_um2']:.2f}",
                si(row["worst_r_ohm"], "ohm"), fmt(row["worst_f_low_hz"]),
                ("yes" if row.get("fits") else "no") + (" (chosen)" if row.get("chosen") else "")]
               for row in search]) + "\n")

    # element figures and f_L
    add(f"The element figures below are at {low['vdd']:g} V, where the offset is smallest, at every section "
        "and temperature. r is one element's incremental resistance at 1 mV across it, c its capacitance from "
        "the input diffusion to the well, and g that diffusion's junction conductance. R is the feedback chain "
        "and the junction of its input diffusion in parallel, which set f_L. The open switch column is the "
        "reference side's switch, which sits beside that side's chain and not in the feedback path. The table's "
        f"f_L is 1/(2 pi R C2) with C2 at its nominal {si(c2, 'F')}. The network's f_L comes from the "
        f"feedback-network ngspice run of `make size`{size_note}. That run holds C2, the feedback chain and C1 "
        "with the OTA input kept at `vref`, as an ideal amplifier keeps it, and f_L is the worse of the two "
        "signs of the element voltage (1 mV either way).\n")
    corners = list(dict.fromkeys(key[0] for key in elements_at))
    temps = sorted({key[2] for key in elements_at})
    rows = []
    for key in ((corner, low["vdd"], temp) for corner in corners for temp in temps):
        element, run = elements_at[key], network[key]
        rows.append([key[0], f"{key[2]:g}", f"{element['offset_v']:.3f}", si(element["r_element_ohm"], "ohm"),
                     f"{element['c_well_f'] * 1e15:.3f}", si(element["g_junction_s"], "S"),
                     si(element["r_switch_ohm"], "ohm"), si(element["r_total_ohm"], "ohm"),
                     fmt(element["f_low_table_hz"]), fmt(run["f_low_hz"])])
    add(table(["Section", "Temp (C)", "Offset (V)", "r, element", "c, element (fF)", "g, junction",
               "Open switch", "R", "f_L, table (Hz)", "f_L, network (Hz)"], rows) + "\n")

    worst_rows = []
    for temp in temps:
        from_table = highest([row for key, row in elements_at.items() if key[2] == temp], "f_low_table_hz")
        from_run = highest([row for key, row in network.items() if key[2] == temp], "f_low_hz")
        sign = "plus" if from_run["f_low_plus_hz"] >= from_run["f_low_minus_hz"] else "minus"
        worst_rows.append([f"{temp:g}", fmt(from_table["f_low_table_hz"]),
                           point_name(from_table["corner"], from_table["vdd"], from_table["temp"]),
                           fmt(from_run["f_low_hz"]),
                           f"{point_name(from_run['corner'], from_run['vdd'], from_run['temp'])}, "
                           f"{SIGN_NAMES[sign]}"])
    add("Over every section and supply, the highest f_L at each temperature is:\n")
    add(table(["Temp (C)", "f_L, table (Hz)", "At", "f_L, network (Hz)", "At"], worst_rows) + "\n")
    return "\n".join(out)


GROUP_FIELDS = ("device", "width", "length", "fingers")
RESET_ROLES = {
    "replica": "diode-connected copies of the element, sources and well on `vref`",
    "sink": "in series, gates on `ibias`",
    "sink_switch": "connects the sink to the replica's gate in reset",
    "pass_device": "passes the replica's gate to `vpr` in reset",
    "hold": "holds `vpr` on vdd otherwise",
    "tie": "ties the replica's gate to `vref` otherwise",
}
RESET_FIELDS = ("vdd", "temp", "gate_v", "replica_current_a", "sink_vds_v", "sink_vdsat_v", "sink_headroom_v",
                "r_element_ohm", "r_chain_ohm", "rc2_s", "r_shift")
CHECK_FIELDS = ("table_ohm", "simulated_ohm", "simulated_gate_v", "ratio")
RATIO_TOLERANCE = 1e-3


def need_groups(sizing, keys, names):
    groups = {}
    for name in names:
        for field in GROUP_FIELDS:
            need(sizing, *keys, name, field)
        for field in GROUP_FIELDS[1:]:
            need_number(sizing, *keys, name, field)
        groups[name] = need(sizing, *keys, name)
    return groups


def reset_verdict(row):
    if row["temp"] > RESET_TEMP_MAX:
        return "reported only"
    if row["r_chain_ohm"] < RESET_R_MIN:
        return "under"
    if row["r_chain_ohm"] > RESET_R_MAX:
        return "over"
    return "inside"


def cell_text(value):
    if isinstance(value, bool):
        return "yes" if value else "no"
    if is_number(value):
        return fmt(value)
    return "" if value is None else str(value)


def reset_section(sizing):
    groups = need_groups(sizing, ("reset", "groups"), RESET_ROLES)
    c2 = need_number(sizing, "capacitors", "c2_f")
    rows = need_rows(sizing, ("reset", "rows"), RESET_FIELDS, ("corner",))
    for index, row in enumerate(rows):
        if row["r_shift"] <= 0:
            raise ReportError(f"sizing's reset.rows[{index}] has an r_shift of {row['r_shift']!r}")
    keyed = by_point(rows, "reset.rows")
    grid = list(itertools.product(PROCESS_CORNERS, NETWORK_SUPPLIES, NETWORK_TEMPS))
    missing = [point_name(*key) for key in grid if key not in keyed]
    if missing:
        raise ReportError(f"sizing's reset.rows lacks {', '.join(missing)}")
    rows = [{**keyed[key], "point": point_name(*key)} for key in grid]
    at_point = {row["point"]: row for row in rows}
    checks = need_rows(sizing, ("reset", "check"), CHECK_FIELDS, ("point",))
    for index, check in enumerate(checks):
        if check["point"] not in at_point:
            raise ReportError(f"sizing's reset.check[{index}] is at {check['point']}, which reset.rows lacks")
        ratio = check["table_ohm"] / check["simulated_ohm"]
        if abs(check["ratio"] / ratio - 1) > RATIO_TOLERANCE:
            raise ReportError(f"sizing's reset.check[{index}] gives a ratio of {check['ratio']:.4g}, but the "
                              f"tables over ngspice give {ratio:.4g}")
    search = need(sizing, "reset").get("search")
    if search is not None and (not isinstance(search, list) or not search
                               or not all(isinstance(row, dict) for row in search)):
        raise ReportError("sizing's reset.search holds no rows")
    copies, stack = groups["replica"]["fingers"], groups["sink"]["fingers"]
    hot_temps = " and ".join(f"{temp:g}" for temp in NETWORK_TEMPS if temp > RESET_TEMP_MAX)

    out = []
    add = out.append
    add("### Reset of the feedback chain\n")
    add(f"While `rst` is high, the feedback chain's gates (`vpr`) leave vdd and take the gate of a replica, "
        f"{copies:g} copies of the element, diode-connected with their sources and well on `vref`. A sink of "
        f"{stack:g} nfets in series, with their gates on `ibias`, draws the replica's current I. Each element of "
        "the chain then sits at the replica's gate-to-source voltage, and in weak inversion its resistance at "
        "zero bias is about UT k / I for k copies. The replica's gate must never rise above `vref`, because its "
        "drains would then forward-bias into the well. The pass nfet therefore connects it to `vpr` only in "
        "reset, the hold pfet keeps `vpr` on vdd otherwise, and the tie nfet then holds the replica's gate on "
        "`vref` while the sink is switched off. These devices make up the cell `preamp_reset`.\n")
    add(table(["Group", "Device", "W (um)", "L (um)", "Count", "Role"],
              [[name, group["device"], f"{group['width']:g}", f"{group['length']:g}", f"{group['fingers']:g}",
                RESET_ROLES[name]] for name, group in groups.items()]) + "\n")
    add(f"The chain's resistance in reset must lie between {si(RESET_R_MIN, 'ohm')} and {si(RESET_R_MAX, 'ohm')} "
        f"from -20 to {RESET_TEMP_MAX:g} C. Below that range the pole and zero that it puts into the "
        "feedback factor move up towards the crossing of the loop, and at the top of it R C2 reaches "
        f"{RESET_R_MAX * c2 * 1e3:.2g} ms. The rows at {hot_temps} C are reported only. The sink "
        "needs VDS above VDSAT, and where it has less, the replica's current falls and R rises. R shift is R "
        "over the R with a saturated sink, so it is 1 where the sink has headroom. The table gives every point "
        "of the sizing's reset table.\n")
    add(table(["Point", "Replica I (nA)", "Gate (V)", "r, element", "R, chain", "R C2 (ms)", "Sink VDS (V)",
               "Sink VDSAT (V)", "Headroom (mV)", "R shift", "Against target"],
              [[row["point"], f"{row['replica_current_a'] * 1e9:.3g}", f"{row['gate_v']:.3f}",
                si(row["r_element_ohm"], "ohm"), si(row["r_chain_ohm"], "ohm"), f"{row['rc2_s'] * 1e3:.3g}",
                f"{row['sink_vds_v']:.3f}", f"{row['sink_vdsat_v']:.3f}", f"{row['sink_headroom_v'] * 1e3:.0f}",
                f"{row['r_shift']:.3f}", reset_verdict(row)] for row in rows]) + "\n")

    # worst points
    held = [row for row in rows if row["temp"] <= RESET_TEMP_MAX]
    hot = [row for row in rows if row["temp"] > RESET_TEMP_MAX]
    low, high = lowest(held, "r_chain_ohm"), highest(held, "r_chain_ohm")
    outside = [row for row in held if reset_verdict(row) != "inside"]
    sentences = [f"From -20 to {RESET_TEMP_MAX:g} C the chain's R runs from {si(low['r_chain_ohm'], 'ohm')} "
                 f"at {low['point']} to {si(high['r_chain_ohm'], 'ohm')} at {high['point']}"]
    if outside:
        sentences[0] += (f", and it is outside the target at {len(outside)} of {len(held)} points: "
                         + ", ".join(f"{row['point']} ({si(row['r_chain_ohm'], 'ohm')})" for row in outside) + ".")
    else:
        sentences[0] += ", inside the target at every point."
    if hot:
        low_hot, high_hot = lowest(hot, "r_chain_ohm"), highest(hot, "r_chain_ohm")
        sentences.append(f"At {hot_temps} C it runs from {si(low_hot['r_chain_ohm'], 'ohm')} at "
                         f"{low_hot['point']} to {si(high_hot['r_chain_ohm'], 'ohm')} at {high_hot['point']}.")
    low_gate, high_gate = lowest(rows, "gate_v"), highest(rows, "gate_v")
    sentences.append(f"The replica's gate sits between {low_gate['gate_v']:.3f} V at {low_gate['point']} and "
                     f"{high_gate['gate_v']:.3f} V at {high_gate['point']}.")
    tight = lowest(rows, "sink_headroom_v")
    sentences.append(f"The sink has the least headroom at {tight['point']}, {tight['sink_headroom_v'] * 1e3:.0f} mV "
                     f"(VDS {tight['sink_vds_v']:.3f} V against VDSAT {tight['sink_vdsat_v']:.3f} V).")
    shifted = [row for row in rows if row["r_shift"] != 1]
    if shifted:
        furthest = max(shifted, key=lambda row: abs(math.log(row["r_shift"])))
        sentences.append(f"R shift differs from 1 at {len(shifted)} of {len(rows)} points, the most at "
                         f"{furthest['point']}, where it is {furthest['r_shift']:.3f}.")
    else:
        sentences.append("R shift is 1 at every point.")
    add(" ".join(sentences) + "\n")

    # check against ngspice
    add("The sizing checks the tables' reset resistance of the chain against a direct ngspice run of the chain "
        "with the reset cell:\n")
    add(table(["Point", "R, tables", "R, ngspice", "Tables over ngspice", "Gate, tables (V)", "Gate, ngspice (V)"],
              [[check["point"], si(check["table_ohm"], "ohm"), si(check["simulated_ohm"], "ohm"),
                f"{check['table_ohm'] / check['simulated_ohm']:.3f}", f"{at_point[check['point']]['gate_v']:.3f}",
                f"{check['simulated_gate_v']:.3f}"] for check in checks]) + "\n")
    if search is not None:
        columns = list(dict.fromkeys(key for row in search for key in row))
        add(f"The sizing chose the {copies:g} copies and the stack of {stack:g} from these candidates:\n")
        add(table(columns, [[cell_text(row.get(key)) for key in columns] for row in search]) + "\n")
    return "\n".join(out)


SWITCH_FIELDS = ("width", "length", "threshold_shift_v", "settle_s", "on_ohm", "off_ohm", "r_reference_ohm",
                 "c_input_f")


def switch_section(sizing):
    device, width, length = (need(sizing, "groups", "switch", key) for key in ("device", "width", "length"))
    capacitance = sum(need_number(sizing, "capacitors", key) for key in ("c1_f", "c2_f", "cin_f"))
    rows = need_rows(sizing, ("switch_search",), SWITCH_FIELDS)
    chosen = chosen_row(rows, "switch_search")
    if (chosen["width"], chosen["length"]) != (width, length):
        raise ReportError("sizing's switch_search chooses another switch than groups.switch holds")
    off_corners = " and ".join(corner for corner, _ in SWITCH_OFF_POINTS)
    off_temps = ", ".join(f"{temp:g}" for temp in sorted({temp for _, temp in SWITCH_OFF_POINTS}))
    on_corner, on_temp = SWITCH_ON_POINT
    cap_max = SWITCH_CAP_SHARE * capacitance

    out = []
    add = out.append
    add("### The reference side's reset switch\n")
    add(f"The switch from `inp` to `vref` is a {device} of W {width:g} um and L {length:g} um in the reference "
        "chain's well, with its gate on `swg`, which an inverter drives from `rst`. It lies outside the loop, so "
        "it is sized for settling and for leakage. Closed at "
        f"{on_corner}, {on_temp:g} C, where its gate is only `vref` below its source, it must bring `inp` "
        f"({capacitance * 1e12:.1f} pF with C1, C2 and the pair's gate) from 0 V to within "
        f"{SWITCH_SETTLE_V * 1e3:g} mV of `vref` in {SWITCH_SETTLE_MAX * 1e3:g} ms, slewing at its saturated "
        "current and then through its on-resistance. Open at the lowest supply, "
        f"{off_corners}, {off_temps} C, it must leave the reference side (chain, switch and input junction) at "
        f"{si(R_NOISE_MIN, 'ohm')} or more, the resistance that the pseudoresistors' noise share needs. Its "
        f"capacitance at `inp` may be at most {SWITCH_CAP_SHARE:g} of the input's, {cap_max * 1e15:.2f} fF, "
        "because a difference between the two inputs' capacitances sets the common-mode gain. Both the "
        "settling and the leakage are read with the switch's threshold three sigma of mismatch to its "
        "disadvantage (the threshold shift column). Of the sizes that fit, the fastest is taken.\n")
    add(table(["W (um)", "L (um)", "Shift (mV)", f"Settling, {on_corner} {on_temp:g} C (ms)", "Closed",
               f"Open, {off_corners} {off_temps} C", "Reference side", "At inp (fF)", "Fits"],
              [[f"{row['width']:g}", f"{row['length']:g}", f"{row['threshold_shift_v'] * 1e3:.1f}",
                f"{row['settle_s'] * 1e3:.3g}", si(row["on_ohm"], "ohm"), si(row["off_ohm"], "ohm"),
                si(row["r_reference_ohm"], "ohm"), f"{row['c_input_f'] * 1e15:.2f}",
                ("yes" if row.get("fits") else "no") + (" (chosen)" if row.get("chosen") else "")]
               for row in rows]) + "\n")
    return "\n".join(out)


def cpar_section(sizing, limit, size_note):
    network = network_points(sizing)
    corners = list(dict.fromkeys(key[0] for key in network))
    out = []
    add = out.append
    add("### Parasitic capacitance at the input\n")
    add("Cpar is the capacitance that the feedback chain adds at the OTA input, in parallel with C2, so it "
        "lowers the gain. It comes from the feedback-network run of `make size`"
        f"{size_note}, as the input's capacitance with C2 and the chain, less that of a lone C2, at "
        f"1 kHz and at either sign of the element voltage. It must stay within {100 * limit:g} % of C2. The table "
        "gives the largest value of each sign over every supply and temperature, and the largest share of C2, "
        "at each section.\n")
    rows, worst_all = [], None
    for corner in corners:
        points = [row for key, row in network.items() if key[0] == corner]
        plus, minus = highest(points, "cpar_plus_f"), highest(points, "cpar_minus_f")
        shares = [(row[f"cpar_{sign}_f"] / row["c2_f"], sign, row) for row in points for sign in SIGN_NAMES]
        share, sign, row = max(shares, key=lambda item: item[0])
        if worst_all is None or share > worst_all[0]:
            worst_all = (share, sign, row)
        rows.append([corner, f"{plus['cpar_plus_f'] * 1e15:.3f}", f"{plus['vdd']:g} V {plus['temp']:g} C",
                     f"{minus['cpar_minus_f'] * 1e15:.3f}", f"{minus['vdd']:g} V {minus['temp']:g} C",
                     f"{100 * share:.2f}", "over" if share > limit else "under"])
    add(table(["Section", "Cpar, +1 mV (fF)", "At", "Cpar, -1 mV (fF)", "At", "Largest (% of C2)",
               f"Against {100 * limit:g} %"], rows) + "\n")
    share, sign, row = worst_all
    add(f"The largest Cpar is {row[f'cpar_{sign}_f'] * 1e15:.3f} fF, {100 * share:.2f} % of C2, at "
        f"{point_name(row['corner'], row['vdd'], row['temp'])} with the element at {SIGN_NAMES[sign]}, "
        f"{'over' if share > limit else 'under'} the {100 * limit:g} % limit.\n")
    return "\n".join(out)


LOOP_FIELDS = ("reset_ohm", "rz_ohm", "rz_gm2", "ugf_reset_hz", "pm_reset_deg", "ugf_normal_hz", "pm_normal_deg",
               "miller_zero_hz")
BENCH_FIELDS = ("gain_db", "ugf_reset_hz", "pm_reset_deg", "ugf_normal_hz", "pm_normal_deg")
NULLING_GROUPS = ("rz", "replica", "level", "feed", "replica_sink")


def margin_section(sizing, openloop, limits, openloop_note):
    loop = need_rows(sizing, ("figures", "loop"), LOOP_FIELDS, ("point",))
    points = by_name(loop, "figures.loop")
    nulling = need(sizing, "nulling")
    sized_bench = need_rows(sizing, ("nulling_bench",), BENCH_FIELDS, ("point",))
    same_points(sized_bench, points, "nulling_bench", "figures.loop")
    limit = {"reset": limits["reset_margin_deg"], "normal": limits["normal_margin_deg"]}
    if nulling is None:
        for row in sized_bench:
            for mode in limit:
                if row[f"pm_{mode}_deg"] < limit[mode]:
                    raise ReportError(f"sizing keeps no Rz, yet its openloop bench gives {row[f'pm_{mode}_deg']:g} "
                                      f"degrees in {mode} at {row['point']}")
        for row in loop:
            if row["rz_ohm"] != 0 or row["rz_gm2"] != 0:
                raise ReportError(f"sizing keeps no Rz, yet figures.loop has an Rz at {row['point']}")
    else:
        groups = need_groups(sizing, ("nulling", "groups"), NULLING_GROUPS)
        search = need_rows(sizing, ("nulling", "search"), ("rz_width", "replica_width", "worst_reset_deg",
                                                           "worst_normal_deg"), ("worst_reset_at",))
        chosen = chosen_row(search, "nulling.search")
    bench = []
    for row in loop:
        figures = openloop.get(row["point"], {})
        for key in ("pm_reset_deg", "pm_normal_deg"):
            if not is_number(figures.get(key)):
                raise ReportError(f"the openloop bench has no {key} at {row['point']}")
        bench.append({"point": row["point"], "pm_reset_deg": figures["pm_reset_deg"],
                      "pm_normal_deg": figures["pm_normal_deg"]})
    sized_reset, sized_normal = lowest(sized_bench, "pm_reset_deg"), lowest(sized_bench, "pm_normal_deg")
    sized_worst = (f"{sized_reset['pm_reset_deg']:.1f} degrees in reset ({sized_reset['point']}) and "
                   f"{sized_normal['pm_normal_deg']:.1f} in normal operation ({sized_normal['point']})")

    out = []
    add = out.append
    add("## Phase margin in normal operation and in reset\n")
    if nulling is None:
        add("Cc runs straight from the first stage's output to `out`, with no nulling resistor. Rz is kept only "
            f"where the `openloop` bench needs it for {limit['reset']:g} degrees in reset and {limit['normal']:g} "
            f"in normal operation, and the sizing's run of that bench without Rz ({len(sized_bench)} points) gave "
            f"at least {sized_worst}.\n")
    else:
        rz = groups["rz"]
        search_points = ", ".join(point_name(*point) for point in BENCH_POINTS)
        add(f"Cc is in series with Rz, a native {rz['device']} of W {rz['width']:g} um and L {rz['length']:g} um "
            "between the first stage's output and Cc. Rz is kept because the sizing's `openloop` bench without it "
            f"missed {limit['reset']:g} degrees in reset or {limit['normal']:g} in normal operation at some point. "
            f"With the chosen Rz the same bench ({len(sized_bench)} points) gave at least {sized_worst}. Rz's gate "
            "comes from a diode-connected native replica, whose current is one bias unit (`replica_sink`) shared "
            "between the `level` and `feed` pfets.\n")
        add(table(["Group", "Device", "W (um)", "L (um)", "Fingers"],
                  [[name, group["device"], f"{group['width']:g}", f"{group['length']:g}", group["fingers"]]
                   for name, group in groups.items()]) + "\n")
        add(f"The native widths were chosen on the `openloop` bench of `make size` at {search_points}. Of "
            f"{len(search)} pairs, the one with the largest worst reset margin among those whose normal margin "
            f"stays at {limit['normal']:g} degrees or more is Rz W {chosen['rz_width']:g} um and replica W "
            f"{chosen['replica_width']:g} um, with a worst reset margin of {chosen['worst_reset_deg']:.1f} degrees "
            f"({chosen['worst_reset_at']}) and a worst normal margin of {chosen['worst_normal_deg']:.1f}.\n")
        add(table(["Rz W (um)", "Replica W (um)", "Worst reset", "At", "Worst normal"],
                  [[f"{r['rz_width']:g}", f"{r['replica_width']:g}", f"{r['worst_reset_deg']:.1f}"
                    + (" (chosen)" if r.get("chosen") else ""), r["worst_reset_at"], f"{r['worst_normal_deg']:.1f}"]
                   for r in search]) + "\n")

    add("The loop gain is taken in reset (the feedback chain at its reset resistance across C2, C1 on the "
        "inverting input) and in normal operation (the chain held off, feedback through C2), from the tables' "
        "small-signal model and from the `openloop` bench (double injection at the inverting input) run with "
        f"`signoff sim` on the schematic ({openloop_note}). The reset column is the chain's resistance in the "
        f"model. The specification asks for {limit['reset']:g} degrees in reset and {limit['normal']:g} in "
        "normal operation. Margins are in degrees.\n")
    rows, under = [], {(mode, source): [] for mode in limit for source in ("model", "bench")}
    for row, sim in zip(loop, bench):
        marks = []
        for mode in limit:
            sources = [source for source, figure in (("model", row), ("bench", sim))
                       if figure[f"pm_{mode}_deg"] < limit[mode]]
            for source in sources:
                under[mode, source].append(row["point"])
            if sources:
                marks.append(f"{mode}, {' and '.join(sources)}")
        nulled = [si(row["rz_ohm"], "ohm"), f"{row['rz_gm2']:.2f}"] if nulling is not None else []
        rows.append([row["point"], si(row["reset_ohm"], "ohm"), *nulled, f"{row['pm_reset_deg']:.1f}",
                     f"{sim['pm_reset_deg']:.1f}", f"{row['pm_normal_deg']:.1f}", f"{sim['pm_normal_deg']:.1f}",
                     "; ".join(marks) or "none"])
    nulled = ["Rz", "Rz gm2"] if nulling is not None else []
    add(table(["Point", "Reset R", *nulled, "Reset, model", "Reset, bench", "Normal, model", "Normal, bench",
               "Under the limit"], rows) + "\n")

    worst_rows = []
    for mode in limit:
        model, sim = lowest(loop, f"pm_{mode}_deg"), lowest(bench, f"pm_{mode}_deg")
        worst_rows.append([mode, f"{model[f'pm_{mode}_deg']:.1f}", model["point"], f"{sim[f'pm_{mode}_deg']:.1f}",
                           sim["point"]])
    add(table(["Loop", "Worst, model", "At", "Worst, bench", "At"], worst_rows) + "\n")
    zero = lowest(loop, "miller_zero_hz")
    fastest = max(max(row["ugf_reset_hz"], row["ugf_normal_hz"]) for row in loop)
    miller = "Miller zero gm2/Cc" if nulling is None else "Miller zero"
    add(f"In the model the {miller} lies at {si(zero['miller_zero_hz'], 'Hz')} or more (the least at "
        f"{zero['point']}), and the loop crosses unity at {si(fastest, 'Hz')} at most, in reset or in normal "
        "operation.\n")
    if nulling is not None:
        gm2 = [row["rz_gm2"] for row in loop]
        low_gm2, high_gm2 = limits["rz_gm2"]
        add(f"Rz gm2 runs from {min(gm2):.2f} to {max(gm2):.2f}, against the {low_gm2:g} to {high_gm2:g} that the "
            "specification chooses.\n")
    for mode in limit:
        model, sim = under[mode, "model"], under[mode, "bench"]
        if not model and not sim:
            add(f"The {mode} margin holds {limit[mode]:g} degrees at every point, in the model and on the bench.\n")
            continue
        add(under_sentence(f"The {mode} margin is under {limit[mode]:g} degrees", model, sim, len(loop), len(loop),
                           lambda found: listed(found, len(loop))) + "\n")
    return "\n".join(out)


HEADROOM_POINTS = 5


def headroom_rows(sizing, points):
    """The headroom rows, each with its least margin checked against the sizing's worst device."""
    rows = need_rows(sizing, ("figures", "headroom"), ("worst_margin_v",), ("point", "worst_device"))
    same_points(rows, points, "figures.headroom", "figures.loop")
    groups = None
    for index, row in enumerate(rows):
        margins = row.get("margins_v")
        if not isinstance(margins, dict) or not margins or not all(is_number(value) for value in margins.values()):
            raise ReportError(f"sizing's figures.headroom[{index}] has no margins_v of numbers")
        if groups is None:
            groups = list(margins)
        elif set(margins) != set(groups):
            raise ReportError(f"sizing's figures.headroom[{index}] has other devices than the first row")
        least = min(margins, key=margins.get)
        if margins.get(row["worst_device"]) != margins[least] or row["worst_margin_v"] != margins[least]:
            raise ReportError(f"sizing's figures.headroom[{index}] names {row['worst_device']} at "
                              f"{row['worst_margin_v']:g} V as the least, but {least} has {margins[least]:g} V")
    return rows, groups


def rejection_section(sizing, rejection, limits, rejection_note):
    loop = need_rows(sizing, ("figures", "loop"), (), ("point",))
    points = by_name(loop, "figures.loop")
    predicted = need_rows(sizing, ("figures", "rejection"), ("psrr_db", "cmrr_db"), ("point",))
    same_points(predicted, points, "figures.rejection", "figures.loop")
    headroom, groups = headroom_rows(sizing, points)
    bench = []
    for row in predicted:
        found = {}
        for name in REJECTION_FIGURES:
            if row["point"] not in rejection.get(name, {}):
                raise ReportError(f"the {name} bench has no figures at {row['point']}")
            found.update(rejection[name][row["point"]])
        bench.append({"point": row["point"], **found})
    psrr_row, psrr_target, cmrr_row = limits["psrr_row_db"], limits["psrr_target_db"], limits["cmrr_row_db"]
    # each limit with the limit below it, so that a figure is marked against the highest limit it misses
    checks = (("PSRR", "psrr_db", psrr_row, -math.inf, "row"),
              ("PSRR", "psrr_db", psrr_target, psrr_row, "design target"),
              ("CMRR", "cmrr_db", cmrr_row, -math.inf, "stretch row"))

    out = []
    add = out.append
    add("## Supply and common-mode rejection\n")
    add("The sizing predicts the OTA's PSRR at 100 Hz and CMRR at 1 kHz from its small-signal model at every "
        "binding point. Beside them are the `psrr` and `cmrr` benches of the whole block, run with `signoff sim` "
        "on the schematic without mismatch "
        f"({rejection_note}). The PSRR row asks for {psrr_row:g} dB at every point, and the design aims at "
        f"{psrr_target:g} dB. CMRR has a stretch row of {cmrr_row:g} dB, which sign-off notes only. The `op` "
        "bench of the same run gives the current drawn from `vref` in normal operation, which feeds the wells "
        "on `vref` and the reset cell.\n")
    rows = []
    for model, sim in zip(predicted, bench):
        marks = []
        for name, key, limit, below, what in checks:
            sources = [source for source, figure in (("model", model), ("bench", sim))
                       if below <= figure[key] < limit]
            if sources:
                marks.append(f"{name} {what}, {' and '.join(sources)}")
        rows.append([model["point"], f"{model['psrr_db']:.1f}", f"{sim['psrr_db']:.1f}", f"{model['cmrr_db']:.1f}",
                     f"{sim['cmrr_db']:.1f}", f"{sim['ivref_na']:.3g}", "; ".join(marks) or "none"])
    add(table(["Point", "PSRR, model (dB)", "PSRR, bench (dB)", "CMRR, model (dB)", "CMRR, bench (dB)",
               "Drawn from vref (nA)", "Under"], rows) + "\n")
    worst_rows = []
    for name, key in (("PSRR", "psrr_db"), ("CMRR", "cmrr_db")):
        model, sim = lowest(predicted, key), lowest(bench, key)
        worst_rows.append([name, f"{model[key]:.1f}", model["point"], f"{sim[key]:.1f}", sim["point"]])
    add(table(["Figure", "Worst, model (dB)", "At", "Worst, bench (dB)", "At"], worst_rows) + "\n")

    sentences = []
    for name, key, limit, _, what in checks:
        model = [row for row in predicted if row[key] < limit]
        sim = [row for row in bench if row[key] < limit]
        if not model and not sim:
            sentences.append(f"{name} holds the {limit:g} dB {what} at every point, in the model and on the bench.")
            continue
        sentences.append(under_sentence(f"{name} is under the {limit:g} dB {what}", model, sim, len(predicted),
                                        len(bench), lambda found, key=key: named(found, key, "dB")))
    low, high = lowest(bench, "ivref_na"), highest(bench, "ivref_na")
    sentences.append(f"The current drawn from `vref` runs from {low['ivref_na']:.3g} nA at {low['point']} to "
                     f"{high['ivref_na']:.3g} nA at {high['point']}.")
    add("\n\n".join(sentences) + "\n")

    # headroom
    tight = sorted(headroom, key=lambda row: row["worst_margin_v"])[:HEADROOM_POINTS]
    add("### Headroom\n")
    add("The sizing takes VDS - VDSAT of every device from the tables at every point. These are the "
        f"{len(tight)} points with the least headroom, least first, in mV:\n")
    add(table(["Point", *groups, "Least"],
              [[row["point"], *(f"{row['margins_v'][group] * 1e3:.0f}" for group in groups), row["worst_device"]]
               for row in tight]) + "\n")
    saturated_out = [row for row in headroom if row["worst_margin_v"] < 0]
    if saturated_out:
        add(f"A device leaves saturation at {len(saturated_out)} of {len(headroom)} points: "
            + ", ".join(f"{row['point']} ({row['worst_device']}, {row['worst_margin_v'] * 1e3:.0f} mV)"
                        for row in saturated_out) + ".\n")
    else:
        add(f"Every device keeps VDS above VDSAT at every point, by {tight[0]['worst_margin_v'] * 1e3:.0f} mV at "
            f"least ({tight[0]['worst_device']} at {tight[0]['point']}).\n")
    return "\n".join(out)


def gain_section(sizing, limits):
    network_units = need_number(sizing, "gain_centring", "network_units")
    units = need_number(sizing, "capacitors", "c1_units")
    trials = need_rows(sizing, ("gain_centring", "trials"), ("units", "low_db", "high_db", "centre_db"))
    chosen = chosen_row(trials, "gain_centring.trials")
    if chosen["units"] != units:
        raise ReportError(f"sizing's gain_centring chooses {chosen['units']:g} units, but C1 has {units:g}")
    rerun = need(sizing, "gain_centring").get("rerun_units")
    if rerun is not None and not is_number(rerun):
        raise ReportError(f"sizing's gain_centring.rerun_units is {rerun!r}, not a number")
    low_limit, high_limit = limits["gain_low_db"] + GAIN_INSIDE_DB, limits["gain_high_db"] - GAIN_INSIDE_DB
    inside = {}
    for index, trial in enumerate(trials):
        if not isinstance(trial.get("inside"), bool):
            raise ReportError(f"sizing's gain_centring.trials[{index}] has no inside")
        if abs(trial["centre_db"] - (trial["low_db"] + trial["high_db"]) / 2) > 1e-6:
            raise ReportError(f"sizing's gain_centring.trials[{index}] has a middle of {trial['centre_db']:g} dB, "
                              f"not between {trial['low_db']:g} and {trial['high_db']:g} dB")
        inside[index] = trial["low_db"] >= low_limit and trial["high_db"] <= high_limit
        if trial["inside"] != inside[index]:
            raise ReportError(f"sizing's gain_centring.trials[{index}] marks {trial['low_db']:g} to "
                              f"{trial['high_db']:g} dB as {'inside' if trial['inside'] else 'outside'}")

    out = []
    add = out.append
    add("## Closed-loop gain and the C1 count\n")
    add("The midband gain is set by the count ratio of the C1 and C2 arrays. For each count of C1 units the "
        f"sizing takes the feedback network's gain from its ngspice run at {network_units:g} units, scales it to "
        "that count, and takes off the loop's gain error with the OTA's open-loop gain from the tables, at every "
        f"binding point. The count whose middle lies nearest {GAIN_TARGET_DB:g} dB is taken, and both ends must "
        f"lie at least {GAIN_INSIDE_DB:g} dB inside the {limits['gain_low_db']:g} to {limits['gain_high_db']:g} dB "
        f"row, that is within {low_limit:g} to {high_limit:g} dB.\n")
    add(table(["C1 units", "Lowest (dB)", "Highest (dB)", "Middle (dB)", f"Within {low_limit:g} to {high_limit:g} dB"],
              [[f"{trial['units']:g}" + (" (chosen)" if trial is chosen else ""), f"{trial['low_db']:.2f}",
                f"{trial['high_db']:.2f}", f"{trial['centre_db']:.2f}", "yes" if inside[index] else "no"]
               for index, trial in enumerate(trials)]) + "\n")
    text = (f"C1 has {units:g} units, which puts the predicted gain at {chosen['low_db']:.2f} to "
            f"{chosen['high_db']:.2f} dB, ")
    text += (f"at least {GAIN_INSIDE_DB:g} dB inside the row." if chosen["inside"]
             else f"less than {GAIN_INSIDE_DB:g} dB inside the row.")
    if rerun is not None:
        text += (f" A second network run at {units:g} units picks the same count." if rerun == units else
                 f" A second network run at {units:g} units would pick {rerun:g} units, and the sizing keeps "
                 f"{units:g}.")
    add(text + "\n")
    return "\n".join(out)


def powerup_limits(path=CONFIG):
    """The project's own power-up limits, in mV, from the rows of the sign-off configuration."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: cannot read the power-up rows ({error})") from None
    limits = {}
    for figure, name in POWERUP_ROWS.items():
        found = [row for row in rows if row.get("name") == name]
        if len(found) != 1 or found[0].get("figure") != f"powerup.{figure}_mv" or not is_number(found[0].get("max")):
            raise ReportError(f"{path}: no row {name} with figure powerup.{figure}_mv and a max")
        limits[figure] = float(found[0]["max"])
    return limits


def powerup_section(sizing, powerup, powerup_note, netlist="schematic", limits=None):
    limits = powerup_limits() if limits is None else limits
    loop = need_rows(sizing, ("figures", "loop"), (), ("point",))
    corners = list(dict.fromkeys(row["point"].split()[0] for row in loop))
    points = [point_name(corner, vdd, temp)
              for corner, vdd, temp in itertools.product(corners, POWERUP_SUPPLIES, POWERUP_TEMPS)]
    missing = [point for point in points if point not in powerup]
    if missing:
        raise ReportError(f"the powerup bench has no figures at {', '.join(missing)}")
    rows = [{"point": point, **powerup[point]} for point in points]

    out = []
    add = out.append
    add("## Power-up\n")
    add("The `powerup` bench starts from a DC point at a VDD of 0.3 V, with both OTA inputs held at 0 V, and ramps "
        "vdd, `vref` and the reference current to their full values, once in 1 us and once in 10 ms. `rst` follows "
        "vdd and is released 2 ms after the ramp ends. The same deck first finds two DC operating points, one in "
        "normal mode (`rst` low) and one in reset. The reset column is `out` at release less its reset-mode level, "
        "the step is `out` 0.1 ms after release less `out` at release, and the error is `out` 1 ms after release "
        "less its normal-mode level. We compare with those operating points and not with `out` at the end of the "
        "run, because after release `out` decays with f_L and has not settled by then. Ringing is the "
        "peak-to-peak of `out` over the last 0.5 ms of reset. The bench ran at every corner, at "
        f"{' and '.join(f'{vdd:g}' for vdd in POWERUP_SUPPLIES)} V and "
        f"{' and '.join(f'{temp:g}' for temp in POWERUP_TEMPS)} C, with `signoff sim` on the {netlist} "
        f"({powerup_note}). The project asks for an error under {limits['error']:g} mV and a reset within "
        f"{limits['reset']:g} mV after both ramps. Sign-off holds the extracted block to both at every corner, "
        f"supply and temperature, in the rows {POWERUP_ROWS['error']} and {POWERUP_ROWS['reset']}.\n")
    add(table(["Point", "Error, fast (mV)", "Error, slow (mV)", "Reset, fast (mV)", "Reset, slow (mV)",
               "Step, fast (mV)", "Step, slow (mV)", "Ringing, fast (mV)", "Ringing, slow (mV)"],
              [[row["point"], *(f"{row[f'{figure}_{ramp}_mv']:.3g}" for figure in ("error", "reset", "step", "ring")
                                for ramp in POWERUP_RAMPS)] for row in rows]) + "\n")
    sentences = []
    for figure, what in (("error", "error 1 ms after release"), ("reset", "distance from the reset-mode level")):
        runs = [(abs(row[f"{figure}_{ramp}_mv"]), row[f"{figure}_{ramp}_mv"], row["point"], ramp)
                for row in rows for ramp in POWERUP_RAMPS]
        _, value, point, ramp = max(runs, key=lambda run: run[0])
        misses = [f"{run_point} after the {run_ramp} ramp ({run_value:.4g} mV)"
                  for magnitude, run_value, run_point, run_ramp in runs if magnitude > limits[figure]]
        sentence = f"The largest {what} is {value:.3g} mV, at {point} with the {ramp} ramp"
        if misses:
            sentence += (f", and it misses the {limits[figure]:g} mV limit at {len(misses)} of {len(runs)} runs: "
                         f"{', '.join(misses)}.")
        else:
            sentence += f", under the {limits[figure]:g} mV limit in every run."
        sentences.append(sentence)
    runs = [(abs(row[f"step_{ramp}_mv"]), row[f"step_{ramp}_mv"], row["point"], ramp)
            for row in rows for ramp in POWERUP_RAMPS]
    _, value, point, ramp = max(runs, key=lambda run: run[0])
    sentences.append(f"The largest step at release is {value:.3g} mV, at {point} with the {ramp} ramp.")
    fast, slow = highest(rows, "ring_fast_mv"), highest(rows, "ring_slow_mv")
    sentences.append(f"The largest ringing in reset is {fast['ring_fast_mv']:.3g} mV with the fast ramp, at "
                     f"{fast['point']}, and {slow['ring_slow_mv']:.3g} mV with the slow one, at {slow['point']}.")
    add(" ".join(sentences) + "\n")
    return "\n".join(out)


def read_layout(path):
    """The generator's record of the drawn cells, {cell: info}."""
    if not path or not Path(path).is_file():
        raise ReportError(f"no layout record at {path}")
    try:
        cells = json.loads(Path(path).read_text())["cells"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path} is not a layout record: {error}") from None
    for name, info in cells.items():
        box = info.get("bbox") if isinstance(info, dict) else None
        if not (isinstance(box, list) and len(box) == 4 and all(is_number(value) for value in box)):
            raise ReportError(f"the layout record of {name} has no bounding box")
    return cells


def layout_section(sizing, cells):
    """Each drawn cell's extent, and the drawn n-wells beside the sizing's planned ones."""
    out = []
    add = out.append
    add("## Drawn cells\n")
    add("`make layout` draws these cells from the sizing. Extent is the bounding box of every drawn shape. "
        "DRC, LVS and extraction of each cell run in `signoff run`.\n")
    rows = []
    for name, info in sorted(cells.items()):
        x0, y0, x1, y1 = info["bbox"]
        rows.append([name, f"{x1 - x0:.1f} x {y1 - y0:.1f}", f"{(x1 - x0) * (y1 - y0):.0f}"])
    add(table(["Cell", "Extent (um)", "Area (um2)"], rows) + "\n")

    wells = [(name, well) for name, info in sorted(cells.items()) for well in info.get("wells", [])]
    if not wells:
        raise ReportError("the layout record holds no pseudoresistor well")
    planned = need_rows(sizing, ("wells",), ("area_um2", "perimeter_um"), ("node",))
    add("The benches place one n-well diode per pseudoresistor well, with the area and perimeter that the "
        "sizing works out from the same row plan as the drawing. The feedback cells' drawn n-wells are these, "
        "each tied to the port that the block connects to the node that the sizing names. The hold pfet's well "
        "on `vdd` has no diode in the benches, because it sits on the supply.\n")
    well_rows = []
    for name, well in wells:
        plan = well.get("planned")
        if plan is None:
            plan_cells = ["not planned", "not planned"]
        else:
            plan_cells = [f"{plan['area_um2']:.1f}", f"{plan['perimeter_um']:.1f}"]
        well_rows.append([name, well["net"], well["node"], f"{well['area_um2']:.1f}", plan_cells[0],
                          f"{well['perimeter_um']:.1f}", plan_cells[1]])
    add(table(["Cell", "Tied to", "Block node", "Drawn area (um2)", "Planned area (um2)", "Drawn perimeter (um)",
               "Planned perimeter (um)"], well_rows) + "\n")

    def past(well, sign):
        return any(sign * (well[key] - well["planned"][key]) > WELL_TOLERANCE * well[key]
                   for key in ("area_um2", "perimeter_um"))

    planned_wells = [(name, well) for name, well in wells if well.get("planned")]
    larger = [f"{name} ({well['net']})" for name, well in planned_wells if past(well, 1)]
    smaller = [f"{name} ({well['net']})" for name, well in planned_wells if past(well, -1)]
    if larger:
        add(f"The drawn well is larger than planned in {', '.join(larger)}, so the benches' diodes understate "
            f"its junction there.\n")
    if smaller:
        add(f"The drawn well is smaller than planned in {', '.join(smaller)}, so the benches' diodes overstate "
            f"its junction there.\n")
    if not larger and not smaller:
        add(f"Every drawn well of the {len(planned)} planned is within {WELL_TOLERANCE * 100:g} % of its planned area "
            "and perimeter, so the benches' diodes take the drawn wells' area and perimeter.\n")
    return "\n".join(out)


def extraction_section(sizing, extracted, gains, extracted_gains, limit, notes):
    """Cpar and the gain at the lowest schematic point, on the schematic and on the extracted netlist."""
    network = network_points(sizing)
    vref, reference = need_number(sizing, "vref"), need_number(sizing, "reference_a")
    measured = extracted["rows"]
    missing = [point_name(*key) for key in network if key not in measured]
    beyond = [point_name(*key) for key in measured if key not in network]
    if missing:
        raise ReportError(f"the extracted Cpar lacks {', '.join(missing)}, which the sizing's network.rows hold")
    if beyond:
        raise ReportError(f"the extracted Cpar has {', '.join(beyond)}, which the sizing's network.rows lack")
    low = lowest_gain(gains)
    if list(extracted_gains) != [low["point"]]:
        raise ReportError(f"the extracted ac run is at {', '.join(extracted_gains)}, not only at the lowest "
                          f"schematic point, {low['point']}")
    after = extracted_gains[low["point"]]

    # largest extracted share of C2 at each section
    corners = list(dict.fromkeys(key[0] for key in network))
    rows, worst_all = [], None
    for corner in corners:
        shares = [(measured[key][f"cpar_{sign}_f"] / measured[key]["c2_f"], sign, key)
                  for key in network if key[0] == corner for sign in SIGN_NAMES]
        share, sign, key = max(shares, key=lambda item: item[0])
        if worst_all is None or share > worst_all[0]:
            worst_all = (share, sign, key)
        schematic = network[key]
        rows.append([corner, f"{key[1]:g} V {key[2]:g} C, {SIGN_NAMES[sign]}",
                     f"{schematic[f'cpar_{sign}_f'] * 1e15:.3f}",
                     f"{100 * schematic[f'cpar_{sign}_f'] / schematic['c2_f']:.2f}",
                     f"{measured[key][f'cpar_{sign}_f'] * 1e15:.3f}", f"{100 * share:.2f}",
                     "over" if share > limit else "under"])

    out = []
    add = out.append
    add("## Extraction\n")
    add(f"The block's layout was extracted by `signoff extract` into a flat netlist (`{extracted['netlist']}`). "
        "Cpar was measured on it as the feedback-network run of the sizing measures it, on a copy of the "
        "netlist with `inn` brought out as a port. `inn` is held at `vref`, `out` is driven at `vref` and "
        "either sign of 1 mV with an AC source, and the other ports are held as in the benches: `vdd` at "
        f"the point's supply, `vss`, `vin`, `vinref` and `rst` at 0 V, `vref` at {vref:.3f} V and "
        f"{reference * 1e6:g} uA into `ibias`. The OTA is left in the netlist. Cpar is the capacitance seen at "
        f"`inn` at 1 kHz less that of a lone schematic C2 driven the same way ({notes['extracted']}). The "
        "schematic's Cpar is that of the sizing's network run at the same point and sign. The table gives, at "
        "each section, the point and sign where the extracted Cpar is the largest share of C2.\n")
    add(table(["Section", "At", "Cpar, schematic (fF)", "Schematic (% of C2)", "Cpar, extracted (fF)",
               "Extracted (% of C2)", f"Against {100 * limit:g} %"], rows) + "\n")
    share, sign, key = worst_all
    schematic = network[key]
    add(f"The largest Cpar on the extracted netlist is {measured[key][f'cpar_{sign}_f'] * 1e15:.3f} fF, "
        f"{100 * share:.2f} % of C2, at {point_name(*key)} with the element at {SIGN_NAMES[sign]}, "
        f"{'over' if share > limit else 'under'} the {100 * limit:g} % limit. The schematic's is "
        f"{schematic[f'cpar_{sign}_f'] * 1e15:.3f} fF there.\n")

    add("### Gain at the lowest point\n")
    add(f"The `ac` bench was run with `signoff sim` on the schematic at {len(gains)} points ({notes['gain']}), "
        f"and its lowest midband gain is at {low['point']}. The same bench was run at that point on the "
        f"extracted netlist ({notes['extracted_gain']}).\n")
    add(table(["Netlist", "Point", "Gain (dB)"], [["schematic", low["point"], f"{low['gain_db']:.3f}"],
                                                 ["extracted", low["point"], f"{after['gain_db']:.3f}"]]) + "\n")
    add(f"The extracted netlist gives {after['gain_db'] - low['gain_db']:+.3f} dB against the schematic there.\n")
    return "\n".join(out)


def write(sizing, rows, fit, notes, openloop, powerup, rejection, limits, layout=None, extraction=None):
    design = sizing["groups"]
    caps = sizing["capacitors"]
    figures = sizing["figures"]
    out = []
    add = out.append

    add("# Preamplifier OTA sizing report\n")
    add("This report is written by `make report` from the sizing (`rockbed.sizing.preamp`), the device "
        "tables and the ngspice runs named below. Do not edit it by hand.\n")
    add("## The OTA\n")
    if sizing.get("nulling"):
        compensation = ("Cc, in series with a native nulling resistor Rz, runs from the first stage's output to "
                        "`out`. The reference current into `ibias` is mirrored to the tail, the sink, Rz's "
                        "replica and the reset cell's sink.")
    else:
        compensation = ("Cc runs from the first stage's output to `out`, with no nulling resistor. The reference "
                        "current into `ibias` is mirrored to the tail, the sink and the reset cell's sink.")
    add("The OTA is a two-stage Miller amplifier. An nfet_01v8_lvt pair in weak inversion feeds a "
        "pfet_01v8_lvt mirror, and a pfet_01v8_lvt common-source stage with an nfet current sink drives "
        f"`out`. {compensation}\n")
    group_rows = []
    for name, group in design.items():
        group_rows.append([name, group["device"], f"{group['width']:g}", f"{group['length']:g}", group["fingers"]])
    add(table(["Group", "Device", "W per finger (um)", "L (um)", "Fingers"], group_rows) + "\n")
    add("The pair's fingers count one side, and both sides are drawn A B B A with a dummy at each end. "
        "The switch is the reference side's reset switch from `inp` to `vref`, which sits in that side's "
        "pseudoresistor cell and not in the OTA cell.\n")
    add(table(["Capacitor", "Units", "Unit side (um)", "Typical value"], [
        ["C1", caps["c1_units"], caps["unit_um"], si(caps["c1_f"], "F")],
        ["C2", caps["c2_units"], caps["unit_um"], si(caps["c2_f"], "F")],
        ["Cc", caps["cc_units"], caps["cc_unit_um"], si(caps["cc_f"], "F")],
        ["Cin (pair gate, tables)", "", "", si(caps["cin_f"], "F")],
    ]) + "\n")
    add(f"`vref` is {sizing['vref']:.3f} V and the reference current is {sizing['reference_a'] * 1e6:g} uA.\n")

    add("## Predicted against simulated at typical\n")
    add(notes["run"] + "\n")
    add(table(["Figure", "Predicted", "Simulated", "Error", "Within 15 %"],
              [[r.name, fmt(r.predicted), fmt(r.simulated), "missing" if r.simulated is None else
                f"{100 * r.error:.1f} %", "yes" if r.ok else "no"] for r in rows]) + "\n")
    worst_row = worst(rows)
    add(f"The worst figure is {worst_row.name} at {100 * worst_row.error:.1f} %. The gains and currents are "
        "summed over each group's fingers. Poles and zeros are in Hz, and a positive zero lies in the "
        "right half plane. The second pole is taken as one over the sum of the time constants of the poles "
        "after the dominant one, less those of the left-half-plane zeros after the first zero, which sets the "
        "phase that the loop sees. The simulated "
        "figures come from a least-squares fit of one pole, one pole pair, one more pole and one zero to the "
        "simulated open-loop response up to 1 MHz, which stays within "
        f"{fit['worst_db']:.2f} dB and {fit['worst_degrees']:.1f} degrees of it. The gain-bandwidth "
        f"is the gain at {GBW_FREQUENCY:g} Hz times that frequency, in the prediction and the run alike.\n")

    add("## Input common-mode window\n")
    margin = sizing["window_margin_v"]
    add(f"At each point `vref` must keep the tail, both pair devices and the second stage saturated "
        f"(VDS at least 2 ID/gm, from the tables), less a 3-sigma mismatch margin of {margin * 1e3:.1f} mV "
        "from the kit's threshold mismatch of the pair and the load. The table gives every corner, "
        "supply and temperature of the lock, 125 C included.\n")
    window = figures["window"]
    low = max(r["low_v"] for r in window)
    high = min(r["high_v"] for r in window)
    add(f"The common window is {low:.3f} to {high:.3f} V, and `vref` is set to its centre on a 5 mV step.\n")
    add(table(["Point", "Lowest vref (V)", "Highest vref (V)", "vref inside"],
              [[r["point"], f"{r['low_v']:.3f}", f"{r['high_v']:.3f}", "yes" if r["inside"] else "no"]
               for r in window]) + "\n")
    pfet = sizing["pfet_pair"]
    add("### The other polarity\n")
    if pfet.get("load"):
        load = pfet["load"]
        empty = [r for r in pfet["window"] if r["low_v"] > r["high_v"]]
        worst_noise = max(r["pair_load_uv"] for r in pfet["noise"])
        nfet_noise = max(math.sqrt(sum(r[f"{part}_uv"] ** 2 for part in
                                       ("pair_thermal", "pair_flicker", "load_thermal", "load_flicker")))
                         for r in figures["noise"])
        add(f"A pfet_01v8_lvt pair of the same size, body on its common source, with a pfet tail of the bias "
            f"unit's size and the quietest nfet mirror that holds the load factor (W {load['width']:g} um, "
            f"L {load['length']:g} um, {load['fingers']} fingers, factor {pfet['load_factor']:.2f}) was "
            f"evaluated at the same points. Its common window runs from {pfet['common_low_v']:.3f} V up to "
            f"{pfet['common_high_v']:.3f} V, so no fixed `vref` fits it, and {len(empty)} of "
            f"{len(pfet['window'])} points have no window of their own. Its pair and load noise at 85 C reaches "
            f"{worst_noise:.1f} uVrms, against {nfet_noise:.1f} uVrms for the nfet pair and its load. The nfet "
            "pair is therefore built. The pfet pair's PSRR was not predicted.\n")
        worst_low = max(pfet["window"], key=lambda r: r["low_v"])
        worst_high = min(pfet["window"], key=lambda r: r["high_v"])
        add(table(["pfet pair", "Point", "Lowest vref (V)", "Highest vref (V)"], [
            ["highest lower end", worst_low["point"], f"{worst_low['low_v']:.3f}", f"{worst_low['high_v']:.3f}"],
            ["lowest upper end", worst_high["point"], f"{worst_high['low_v']:.3f}", f"{worst_high['high_v']:.3f}"],
        ]) + "\n")
    else:
        add(f"A pfet pair was evaluated and has no load that holds the noise factor ({pfet['why']}), so the "
            "nfet pair is built.\n")

    add("## Noise at 85 C\n")
    add("Input-referred noise from 10 Hz to 10 kHz at 1.2 V, on both sides, referred through "
        "(C1 + C2 + Cin)/C1. Thermal density is taken flat from the tables' 1 kHz value, and flicker "
        "as S(1 kHz)(1 kHz/f)^a with a from the 10 Hz and 1 kHz values. The pseudoresistors' line is "
        "still the budget's, not a figure of the sized chain. The load noise factor is 1 + gm3/gm1.\n")
    add(table(["Point", "Pair thermal", "Pair flicker", "Load thermal", "Load flicker", "Pseudoresistors (budget)",
               "Total (uVrms)", "Load factor"],
              [[r["point"], f"{r['pair_thermal_uv']:.2f}", f"{r['pair_flicker_uv']:.2f}", f"{r['load_thermal_uv']:.2f}",
                f"{r['load_flicker_uv']:.2f}", f"{r['pseudoresistor_uv']:.2f}", f"{r['total_uv']:.2f}",
                f"{r['load_factor']:.2f}"] for r in figures["noise"]]) + "\n")
    search = sizing["search"]["pair"]
    add("The pair and its load were chosen from these candidates, smallest gate area first. For each pair "
        "the loads that hold the noise factor are tried at the centre of the window, quietest first, and "
        "the second stage takes the load's W and L. A load must keep the predicted PSRR at the design "
        "target of 60 dB or more at every point, reach the typical open-loop gain target, keep 1 dB over "
        "the 66 dB target at every point and leave a window. Only where no load holds the PSRR target at "
        "the centre does `vref` move down, into the part of the window where it holds. Of the loads within "
        "0.05 uVrms of the quietest that holds, the smallest that also reaches the 60 dB CMRR aim is taken. "
        f"The total noise budget is {limits['noise_uvrms']:g} uVrms. When no pair meets that too, the "
        "quietest of the rest is taken.\n")
    add(table(["Fingers per side", "L (um)", "Load", "Thermal", "Flicker", "Total (uVrms)", "Typical gain (dB)",
               "Worst gain (dB)", "Worst PSRR (dB)", "Worst CMRR (dB)", "Misses"],
              [[r["fingers"], f"{r['length_um']:g}", r.get("load", ""), fmt(r.get("thermal_uv")),
                fmt(r.get("flicker_uv")), fmt(r.get("total_uv")), fmt(r.get("gain_db")),
                fmt(r.get("worst_gain_db")), fmt(r.get("worst_psrr_db")), fmt(r.get("worst_cmrr_db")),
                (r.get("why") or "none") + (" (chosen)" if r.get("chosen") else "")]
               for r in search]) + "\n")
    loads = sizing["search"].get("load") or []
    if loads:
        add("The loads tried for the chosen pair, with the noise factor at 85 C and their worst predicted "
            "figures over every point:\n")
        add(table(["Load W (um)", "L (um)", "Noise factor", "Total (uVrms)", "Worst gain (dB)", "Worst PSRR (dB)",
                   "Worst CMRR (dB)", "vref (V)", "Misses"],
                  [[f"{r['width_um']:g}", f"{r['length_um']:g}", fmt(r.get("noise_factor")), fmt(r.get("total_uv")),
                    fmt(r.get("worst_gain_db")), fmt(r.get("worst_psrr_db")), fmt(r.get("worst_cmrr_db")),
                    fmt(r.get("vref")), (r.get("misses") or "none") + (" (chosen)" if r.get("chosen") else "")]
                   for r in loads]) + "\n")

    add("## Open-loop gain, f_H and supply current\n")
    add("Open-loop gain from the tables (gm over the node conductances) and from the `openloop` bench "
        "run with `signoff sim` on the schematic (" + notes["openloop"] + "). f_H is beta gm1/(2 pi Cc) with "
        "beta = C2/(C1 + C2 + Cin), at the lock corner's own capacitance and over the kit's low, nominal "
        "and high MIM values. The supply current counts the reference, the tail and the second stage.\n")
    rows_out = []
    for gain_row, f_row, current_row in zip(figures["gain"], figures["f_high"], figures["current"]):
        point = gain_row["point"]
        sim = openloop.get(point, {})
        rows_out.append([point, f"{gain_row['gain_db']:.1f}", fmt(sim.get("gain_db")),
                         f"{f_row['lock_hz']:.0f}", f"{f_row['low_hz']:.0f}", f"{f_row['high_hz']:.0f}",
                         f"{current_row['idd_ua']:.2f}"])
    add(table(["Point", "Gain, tables (dB)", "Gain, ngspice (dB)", "f_H (Hz)", "f_H, low MIM", "f_H, high MIM",
               "Supply (uA)"], rows_out) + "\n")
    spread = [r[k] for r in figures["f_high"] for k in ("low_hz", "nom_hz", "high_hz")]
    add(f"Over every point and MIM value f_H spans {min(spread):.0f} to {max(spread):.0f} Hz, centred "
        f"geometrically near {math.sqrt(min(spread) * max(spread)):.0f} Hz.\n")

    add(pseudoresistor_section(sizing, limits, notes["size"]))
    add(reset_section(sizing))
    add(switch_section(sizing))
    add(cpar_section(sizing, limits["cpar_fraction"], notes["size"]))
    add(gain_section(sizing, limits))
    add(margin_section(sizing, openloop, limits, notes["openloop"]))
    add(rejection_section(sizing, rejection, limits, notes["rejection"]))
    add(powerup_section(sizing, powerup, notes["powerup"], notes.get("powerup_netlist", "schematic")))
    if layout is not None:
        add(layout_section(sizing, layout))
    if extraction is not None:
        add(extraction_section(sizing, *extraction, limits["cpar_fraction"], notes))
    return "\n".join(out)


def row_limit(rows, name, key):
    """The min or max of one row of the locked sign-off table."""
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1 or not is_number(found[0].get(key)):
        raise ReportError(f"the sign-off limits have no {key} for the row {name}")
    return found[0][key]


def spec_limits(path, limits_path=LIMITS):
    spec = load_spec(path)
    targets, choices = spec["targets"], spec["choices"]
    rows = tomllib.loads(Path(limits_path).read_text()).get("spec", [])
    return {"psrr_row_db": row_limit(rows, "psrr", "min"), "psrr_target_db": targets["psrr_db"],
            "cmrr_row_db": row_limit(rows, "cmrr", "min"), "gain_low_db": row_limit(rows, "gain", "min"),
            "gain_high_db": row_limit(rows, "gain", "max"),
            "noise_uvrms": targets["noise_uvrms"]["total"],
            "reset_margin_deg": targets["phase_margin_deg"]["reset"],
            "normal_margin_deg": targets["phase_margin_deg"]["normal"],
            "cpar_fraction": choices["capacitors"]["parasitic_max_fraction"],
            "gate_offset_min_v": choices["pseudoresistor"]["gate_offset_min_v"],
            "rz_gm2": choices["ota"]["rz_gm2"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rockbed.report")
    parser.add_argument("sizing")
    parser.add_argument("cells")
    parser.add_argument("--run", default=str(ROOT / "build" / "preamp" / "report_run"))
    parser.add_argument("--simulated", default=str(ROOT / "build" / "preamp" / "simulated.txt"))
    parser.add_argument("--predicted", default=str(ROOT / "build" / "preamp" / "predicted.json"))
    parser.add_argument("--openloop", help="output of signoff sim for the openloop bench")
    parser.add_argument("--powerup", help="output of signoff sim for the powerup bench")
    parser.add_argument("--rejection", help="output of signoff sim for the psrr, cmrr and op benches")
    parser.add_argument("--layout", help="the layout record that make layout writes")
    parser.add_argument("--gain", help="output of signoff sim for the ac bench on the schematic")
    parser.add_argument("--extracted", help="the Cpar record that rockbed.extracted writes")
    parser.add_argument("--extracted-gain", help="output of signoff sim for the ac bench on the extracted netlist")
    parser.add_argument("--out", help="the report to write")
    args = parser.parse_args(argv)
    if args.out and not (args.openloop and args.powerup and args.rejection):
        parser.error("--out needs --openloop, --powerup and --rejection")
    extraction_inputs = (args.gain, args.extracted, args.extracted_gain)
    if any(extraction_inputs) and not all(extraction_inputs):
        parser.error("--gain, --extracted and --extracted-gain go together")
    sizing = json.loads(Path(args.sizing).read_text())
    try:
        figures, (freqs, gain) = run_typical(sizing, args.cells, args.run)
        lines, fit = simulated_figures(sizing, figures, freqs, gain)
    except (ReportError, ValueError) as error:
        print(f"report run failed: {error}", file=sys.stderr)
        return 1
    lines += feedback_figures(sizing, args.cells, args.run)
    Path(args.simulated).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.simulated}")
    if not args.out:
        return 0
    try:
        rows = compare(read_predicted(args.predicted), read_simulated(args.simulated))
    except PredictionError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    sized = datetime.fromtimestamp(Path(args.sizing).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    openloop = read_openloop_sims(args.openloop)
    expected = len(sizing["figures"]["gain"])
    if len(openloop) != expected:
        print(f"report: {args.openloop} holds {len(openloop)} open-loop points, not {expected}", file=sys.stderr)
        return 1
    notes = {
        "run": (f"The OTA's simulated figures come from one ngspice run at tt, 27 C, 1.2 V (`.op`, then an "
                f"open-loop `.ac` with the feedback network as load), made by `make report` on {stamp}. f_L "
                f"comes from the ac bench on the whole schematic, and the feedback chain's R from direct runs of "
                f"the chain cell and of the reset cell at the same point."),
        "openloop": f"{len(openloop)} points, run by `make report` on {stamp}",
        "size": f" that wrote the sizing on {sized}",
    }
    try:
        limits = spec_limits(ROOT / "specs" / "preamp.yaml")
        powerup = read_powerup(args.powerup)
        notes["powerup"] = f"{len(powerup)} points, run by `make report` on {stamp}"
        notes["powerup_netlist"] = "extracted block" if simulated_netlist(args.powerup) else "schematic"
        rejection = read_rejection(args.rejection)
        notes["rejection"] = f"{len(rejection['psrr'])} points, run by `make report` on {stamp}"
        layout = read_layout(args.layout) if args.layout else None
        extraction = None
        if args.extracted:
            notes["gain"] = notes["extracted_gain"] = f"run by `make report` on {stamp}"
            notes["extracted"] = f"`python3 -m rockbed.extracted`, run by `make report` on {stamp}"
            extraction = (read_extracted(args.extracted), read_ac(args.gain, extracted=False),
                          read_ac(args.extracted_gain, extracted=True))
        text = write(sizing, rows, fit, notes, openloop, powerup, rejection, limits, layout, extraction)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
