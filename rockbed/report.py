"""The preamplifier's sizing report: predicted figures beside ngspice at typical."""

import argparse
import itertools
import json
import math
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import devices
from .checks.prediction import PredictionError, compare, read_predicted, read_simulated, worst
from .netlist import OTA_GROUPS, SIZING_GROUP, environment
from .sizing.feedback import (F_LOW_NETWORK_MAX, F_LOW_TABLE_MAX, R_NOISE_MIN, SWITCH_CPAR_SHARE, SWITCH_OFF_MIN,
                               SWITCH_OFF_POINTS, SWITCH_ON_POINT)
from .spec import load as load_spec
from .tables import TableError, run_ngspice
from .layout.cells import pair_fingers

ROOT = Path(__file__).resolve().parent.parent
GBW_FREQUENCY = 1e4
RUN_MARK = "report run done"
FIT_DB_MAX = 1.0
FIT_DEGREES_MAX = 3.0
POWERUP_SUPPLIES = (1.08, 1.32)
POWERUP_TEMPS = (-20, 85)
POWERUP_FIGURES = ("settle_fast_ms", "settle_slow_ms", "ring_fast_mv", "ring_slow_mv")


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
        values = dict(re.findall(r"(\w+)=([^,\s]+)", rest))
        figures = {}
        for key in POWERUP_FIGURES:
            try:
                figures[key] = float(values[key])
            except (KeyError, ValueError):
                raise ReportError(f"{path}:{number}: no {key} in {line!r}") from None
            if not math.isfinite(figures[key]):
                raise ReportError(f"{path}:{number}: {key} is {values[key]} in {line!r}")
        point = point_name(corner, float(vdd), float(temp))
        if point in results:
            raise ReportError(f"{path}:{number}: {point} a second time")
        results[point] = figures
    if not results:
        raise ReportError(f"{path}: no power-up results")
    return results


# feedback network

TABLE_FIELDS = ("vdd", "temp", "offset_v", "r_element_ohm", "c_well_f", "g_junction_s", "r_switch_ohm",
                "r_total_ohm", "f_low_table_hz")
NETWORK_FIELDS = ("vdd", "temp", "f_low_hz", "f_low_plus_hz", "f_low_minus_hz", "gain_db", "cpar_f",
                  "cpar_plus_f", "cpar_minus_f", "c2_f")
WELL_SIDES = {"out": ("feedback", "inn to out"), "vref": ("reference", "inp to vref")}
SIGN_NAMES = {"plus": "+1 mV", "minus": "-1 mV"}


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
    if sorted(well["node"] for well in wells) != sorted(WELL_SIDES):
        raise ReportError(f"sizing's wells are on {', '.join(well['node'] for well in wells)}, not out and vref")

    out = []
    add = out.append
    add("## The feedback network\n")
    add("Each OTA input has C2 back to its driven node and, across C2, a pseudoresistor with a reset switch "
        "across it. On the feedback side they run from `inn` to `out`, and on the reference side from `inp` to "
        "`vref`. In normal operation the switch is open, and the pseudoresistor with C2 sets the lower corner "
        "f_L. In reset `rst` closes both switches, and the OTA runs in unity feedback with C1 on its inverting "
        "input.\n")

    # chain, gate and wells
    add("### The pseudoresistor\n")
    low = lowest(list(elements_at.values()), "offset_v")
    offset_min = limits["gate_offset_min_v"]
    if vpr == "vdd":
        gate = ("Their gates are on `vpr`, which is tied to vdd, so every element is held off and no bias "
                "branch is needed. The gate offset above the diffusions is smallest at the lowest supply.")
    else:
        gate = f"Their gates are on `vpr`, driven from {vpr}."
    add(f"Each pseudoresistor is a chain of {elements:g} {device} elements, W {width:g} um and L {length:g} um, "
        f"in series. {gate} At {low['vdd']:g} V, with the diffusions at `vref` ({vref:.3f} V), the offset is "
        f"{low['offset_v']:.3f} V, {'above' if low['offset_v'] >= offset_min else 'below'} the {offset_min:g} V "
        "that the specification asks for.\n")
    add("The chain and its switch share one n-well, tied to the driven end. The well's junction to the "
        "substrate then loads `out` or `vref`, which are driven, and not the OTA input. The wells are planned "
        "sizes until the layout draws them, and the benches place them as diodes.\n")
    add(table(["Side", "Chain", "Well node", "Well area (um2)", "Well perimeter (um)"],
              [[*WELL_SIDES[well["node"]], f"`{well['node']}`", f"{well['area_um2']:.1f}",
                f"{well['perimeter_um']:.1f}"] for well in wells]) + "\n")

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
        "the input diffusion to the well, and g that diffusion's junction conductance. The switch column is the "
        "open switch's own resistance. R is the chain, the open switch and the junctions in parallel, and the "
        f"table's f_L is 1/(2 pi R C2) with C2 at its nominal {si(c2, 'F')}. The network's f_L comes from the "
        f"feedback-network ngspice run of `make size`{size_note}. That run holds C2, the chain, the switch and "
        "C1 with the OTA input kept at `vref`, as an ideal amplifier keeps it, and f_L is the worse of the two "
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


def switch_section(sizing):
    device, width, length = (need(sizing, "groups", "switch", key) for key in ("device", "width", "length"))
    c2 = need_number(sizing, "capacitors", "c2_f")
    rows = need_rows(sizing, ("switch_search",), ("width", "length", "off_ohm", "on_ohm", "c_well_f"))
    chosen = chosen_row(rows, "switch_search")
    if (chosen["width"], chosen["length"]) != (width, length):
        raise ReportError("sizing's switch_search chooses another switch than groups.switch holds")
    off_corners = " and ".join(corner for corner, _ in SWITCH_OFF_POINTS)
    off_temps = ", ".join(f"{temp:g}" for temp in sorted({temp for _, temp in SWITCH_OFF_POINTS}))
    on_corner, on_temp = SWITCH_ON_POINT

    out = []
    add = out.append
    add("### The reset switch\n")
    add(f"The reset switch is a {device} of W {width:g} um and L {length:g} um, with its gate on `swg`, which an "
        "inverter drives from `rst`. Open, it must hold at least "
        f"{si(SWITCH_OFF_MIN, 'ohm')} at the lowest supply, {off_corners}, "
        f"{off_temps} C, where its gate is least above its channel. "
        f"Its diffusion may add no more than {100 * SWITCH_CPAR_SHARE:g} % of C2 to the input. "
        f"Of the sizes that fit, the one with the lowest on-resistance at {on_corner}, {on_temp:g} C is taken, "
        "because that resistance with C1 puts a pole into the reset loop.\n")
    add(table(["W (um)", "L (um)", f"Open, {off_corners} {off_temps} C", f"Closed, {on_corner} {on_temp:g} C",
               "Diffusion (fF)", "Share of C2", "Fits"],
              [[f"{row['width']:g}", f"{row['length']:g}", si(row["off_ohm"], "ohm"), si(row["on_ohm"], "ohm"),
                f"{row['c_well_f'] * 1e15:.2f}", f"{100 * row['c_well_f'] / c2:.2f} %",
                ("yes" if row.get("fits") else "no") + (" (chosen)" if row.get("chosen") else "")]
               for row in rows]) + "\n")
    return "\n".join(out)


def cpar_section(sizing, limit, size_note):
    network = network_points(sizing)
    corners = list(dict.fromkeys(key[0] for key in network))
    out = []
    add = out.append
    add("### Parasitic capacitance at the input\n")
    add("Cpar is the capacitance that the chain and the open switch add at the OTA input, in parallel with C2, "
        "so it lowers the gain. It comes from the feedback-network run of `make size`"
        f"{size_note}, as the input's capacitance with C2, the chain and the switch, less that of a lone C2, at "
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


LOOP_FIELDS = ("switch_on_ohm", "rz_ohm", "rz_gm2", "pm_reset_deg", "pm_normal_deg")
NULLING_GROUPS = ("rz", "replica", "level", "feed", "replica_sink")


def margin_section(sizing, openloop, limits, openloop_note):
    loop = need_rows(sizing, ("figures", "loop"), LOOP_FIELDS, ("point",))
    groups = {name: need(sizing, "nulling", "groups", name) for name in NULLING_GROUPS}
    for name in NULLING_GROUPS:
        for key in ("device", "width", "length", "fingers"):
            need(sizing, "nulling", "groups", name, key)
    search = need_rows(sizing, ("nulling", "bench_search"), ("rz_width", "replica_width", "worst_reset_deg",
                                                             "worst_normal_deg"), ("worst_reset_at",))
    chosen = chosen_row(search, "nulling.bench_search")
    attempts = need_rows(sizing, ("reset_attempts",), ("worst_reset_deg", "worst_normal_deg"), ("attempt",))
    bench = []
    for row in loop:
        figures = openloop.get(row["point"], {})
        for key in ("pm_reset_deg", "pm_normal_deg"):
            if not is_number(figures.get(key)):
                raise ReportError(f"the openloop bench has no {key} at {row['point']}")
        bench.append({"point": row["point"], "pm_reset_deg": figures["pm_reset_deg"],
                      "pm_normal_deg": figures["pm_normal_deg"]})
    limit = {"reset": limits["reset_margin_deg"], "normal": limits["normal_margin_deg"]}

    out = []
    add = out.append
    add("## Phase margin in normal operation and in reset\n")
    rz = groups["rz"]
    add(f"Cc is in series with Rz, a native {rz['device']} of W {rz['width']:g} um and L {rz['length']:g} um "
        "between the first stage's output and Cc. Its gate comes from a diode-connected native replica, whose "
        "current is one bias unit (`replica_sink`) shared between the `level` and `feed` pfets.\n")
    add(table(["Group", "Device", "W (um)", "L (um)", "Fingers"],
              [[name, group["device"], f"{group['width']:g}", f"{group['length']:g}", group["fingers"]]
               for name, group in groups.items()]) + "\n")
    add(f"The native widths were chosen on the `openloop` bench, run by `make size` at sf, -20 C, 1.08 V and at "
        f"three other points where a first search over every corner found the worst margins. Of {len(search)} "
        f"pairs, the one with the largest worst reset margin among those whose normal margin stays at "
        f"{limit['normal']:g} degrees or more is Rz W {chosen['rz_width']:g} um and replica W "
        f"{chosen['replica_width']:g} um, with a worst reset margin of {chosen['worst_reset_deg']:.1f} degrees "
        f"({chosen['worst_reset_at']}) and a worst normal margin of {chosen['worst_normal_deg']:.1f}. The loop "
        "model ranks the pairs first, but it takes Rz from the native table at zero body bias and reads the "
        "reset margin high, so it does not choose.\n")
    add(table(["Rz W (um)", "Replica W (um)", "Worst reset", "At", "Worst normal"],
              [[f"{r['rz_width']:g}", f"{r['replica_width']:g}", f"{r['worst_reset_deg']:.1f}"
                + (" (chosen)" if r.get("chosen") else ""), r["worst_reset_at"], f"{r['worst_normal_deg']:.1f}"]
               for r in search]) + "\n")

    add("The loop gain is taken in reset (switch closed, unity feedback with C1 on the inverting input) and in "
        "normal operation (switch open, feedback through C2), from the tables' small-signal model and from the "
        "`openloop` bench (double injection at the inverting input) run with `signoff sim` on the schematic "
        f"({openloop_note}). The specification asks for {limit['reset']:g} degrees in reset and "
        f"{limit['normal']:g} in normal operation. Margins are in degrees.\n")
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
        rows.append([row["point"], si(row["rz_ohm"], "ohm"), f"{row['rz_gm2']:.2f}", si(row["switch_on_ohm"], "ohm"),
                     f"{row['pm_reset_deg']:.1f}", f"{sim['pm_reset_deg']:.1f}", f"{row['pm_normal_deg']:.1f}",
                     f"{sim['pm_normal_deg']:.1f}", "; ".join(marks) or "none"])
    add(table(["Point", "Rz", "Rz gm2", "Switch on", "Reset, model", "Reset, bench", "Normal, model",
               "Normal, bench", "Under the limit"], rows) + "\n")

    worst_rows = []
    for mode in limit:
        model, sim = lowest(loop, f"pm_{mode}_deg"), lowest(bench, f"pm_{mode}_deg")
        worst_rows.append([mode, f"{model[f'pm_{mode}_deg']:.1f}", model["point"], f"{sim[f'pm_{mode}_deg']:.1f}",
                           sim["point"]])
    add(table(["Loop", "Worst, model", "At", "Worst, bench", "At"], worst_rows) + "\n")
    gm2 = [row["rz_gm2"] for row in loop]
    low_gm2, high_gm2 = limits["rz_gm2"]
    add(f"Rz gm2 runs from {min(gm2):.2f} to {max(gm2):.2f}, against the {low_gm2:g} to {high_gm2:g} that the "
        "specification chooses.\n")
    for mode in limit:
        model, sim = under[mode, "model"], under[mode, "bench"]
        if not model and not sim:
            add(f"The {mode} margin holds {limit[mode]:g} degrees at every point, in the model and on the bench.\n")
            continue
        text = (f"The {mode} margin is under {limit[mode]:g} degrees at {len(model)} of {len(loop)} points in the "
                f"model and at {len(sim)} of {len(loop)} on the bench.")
        if model:
            text += f" In the model: {listed(model, len(loop))}."
        if sim:
            text += f" On the bench: {listed(sim, len(loop))}."
        add(text + "\n")

    add("To raise the worst reset margin in the model, these changes were tried, with Rz searched again for "
        "each. The first row is the design as sized.\n")
    add(table(["Design", "Worst reset margin", "Worst normal margin"],
              [[row["attempt"], f"{row['worst_reset_deg']:.1f}", f"{row['worst_normal_deg']:.1f}"]
               for row in attempts]) + "\n")
    reaching = [row["attempt"] for row in attempts[1:] if row["worst_reset_deg"] >= limit["reset"]]
    if reaching:
        add(f"{len(reaching)} of them reach {limit['reset']:g} degrees: {', '.join(reaching)}.\n")
    else:
        add(f"None of them reaches {limit['reset']:g} degrees.\n")
    return "\n".join(out)


def powerup_section(sizing, powerup, powerup_note):
    loop = need_rows(sizing, ("figures", "loop"), (), ("point",))
    corners = list(dict.fromkeys(row["point"].split()[0] for row in loop))
    points = [point_name(corner, vdd, temp)
              for corner, vdd, temp in itertools.product(corners, POWERUP_SUPPLIES, POWERUP_TEMPS)]
    missing = [point for point in points if point not in powerup]
    if missing:
        raise ReportError(f"the powerup bench has no figures at {', '.join(missing)}")
    rows = [{"point": point, **powerup[point]} for point in points]

    def settle(value):
        return "inside 1 mV" if value == 0 else f"{value:.3g}"

    out = []
    add = out.append
    add("## Power-up\n")
    add("The `powerup` bench ramps vdd, `vref` and the reference current together, holds `rst` high with vdd, "
        "and releases it 2 ms after the ramp ends, once for a fast ramp (1 us) and once for a slow one (10 ms). "
        "Ringing is the peak-to-peak of `out` over the last 0.5 ms of reset. Settling is the time from release "
        "until `out` stays within 1 mV of its final value, and \"inside 1 mV\" means that it never left. The "
        f"bench ran at every corner, at {' and '.join(f'{vdd:g}' for vdd in POWERUP_SUPPLIES)} V and "
        f"{' and '.join(f'{temp:g}' for temp in POWERUP_TEMPS)} C, with `signoff sim` on the schematic "
        f"({powerup_note}).\n")
    add(table(["Point", "Settling, fast (ms)", "Settling, slow (ms)", "Ringing, fast (mV)", "Ringing, slow (mV)"],
              [[row["point"], settle(row["settle_fast_ms"]), settle(row["settle_slow_ms"]),
                f"{row['ring_fast_mv']:.3g}", f"{row['ring_slow_mv']:.3g}"] for row in rows]) + "\n")
    sentences = []
    for ramp in ("fast", "slow"):
        longest = highest(rows, f"settle_{ramp}_ms")
        if longest[f"settle_{ramp}_ms"] == 0:
            sentences.append(f"After the {ramp} ramp `out` never left 1 mV of its final value.")
        else:
            sentences.append(f"The longest settling after the {ramp} ramp is {longest[f'settle_{ramp}_ms']:.3g} ms, "
                             f"at {longest['point']}.")
    fast, slow = highest(rows, "ring_fast_mv"), highest(rows, "ring_slow_mv")
    sentences.append(f"The largest ringing in reset is {fast['ring_fast_mv']:.3g} mV with the fast ramp, at "
                     f"{fast['point']}, and {slow['ring_slow_mv']:.3g} mV with the slow one, at {slow['point']}.")
    add(" ".join(sentences) + "\n")
    return "\n".join(out)


def write(sizing, rows, fit, notes, openloop, powerup, limits):
    design = sizing["groups"]
    caps = sizing["capacitors"]
    figures = sizing["figures"]
    out = []
    add = out.append

    add("# Preamplifier OTA sizing report\n")
    add("This report is written by `make report` from the sizing (`rockbed.sizing.preamp`), the device "
        "tables and the ngspice runs named below. Do not edit it by hand.\n")
    add("## The OTA\n")
    add("The OTA is a two-stage Miller amplifier. An nfet_01v8_lvt pair in weak inversion feeds a "
        "pfet_01v8_lvt mirror, and a pfet_01v8_lvt common-source stage with an nfet current sink drives "
        "`out`. Cc, in series with a native nulling resistor Rz, runs from the first stage's output to `out`. The "
        "reference current into `ibias` is mirrored to the tail, the sink and Rz's replica.\n")
    group_rows = []
    for name, group in design.items():
        group_rows.append([name, group["device"], f"{group['width']:g}", f"{group['length']:g}", group["fingers"]])
    add(table(["Group", "Device", "W per finger (um)", "L (um)", "Fingers"], group_rows) + "\n")
    add("The pair's fingers count one side, and both sides are drawn A B B A with a dummy at each end. "
        "The switch is the reset switch across each pseudoresistor, which sits in the feedback network and "
        "not in the OTA cell.\n")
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
        "right half plane. With the nulling resistor the poles after the dominant one are a complex pair "
        "and a real pole close to it, so the second pole is taken as one over the sum of their time "
        "constants, which sets the phase that the loop sees. The simulated figures come from a least-squares "
        "fit of one pole, one pole pair, one more pole and one zero to the simulated open-loop response up "
        "to 1 MHz, "
        f"which stays within "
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
            f"{worst_noise:.1f} uVrms, against {nfet_noise:.1f} uVrms for the nfet pair and its load. The nfet pair is therefore built. PSRR of the two was not compared; it waits "
            "on the `psrr` bench of the whole block.\n")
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
    add("The pair and its load were chosen from these candidates, smallest gate area first. A candidate "
        "must reach the typical open-loop gain target, keep 1 dB over the 66 dB target at every point, "
        f"and have a window. The total noise budget is {limits['noise_uvrms']:g} uVrms. When no candidate meets "
        "that too, the quietest of the rest is taken.\n")
    add(table(["Fingers per side", "L (um)", "Load", "Thermal", "Flicker", "Total (uVrms)", "Typical gain (dB)",
               "Worst gain (dB)", "Misses"],
              [[r["fingers"], f"{r['length_um']:g}", r.get("load", ""), fmt(r.get("thermal_uv")),
                fmt(r.get("flicker_uv")), fmt(r.get("total_uv")), fmt(r.get("gain_db")),
                fmt(r.get("worst_gain_db")), (r.get("why") or "none") + (" (chosen)" if r.get("chosen") else "")]
               for r in search]) + "\n")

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
    add(switch_section(sizing))
    add(cpar_section(sizing, limits["cpar_fraction"], notes["size"]))
    add(margin_section(sizing, openloop, limits, notes["openloop"]))
    add(powerup_section(sizing, powerup, notes["powerup"]))
    return "\n".join(out)


def spec_limits(path):
    spec = load_spec(path)
    targets, choices = spec["targets"], spec["choices"]
    return {"noise_uvrms": targets["noise_uvrms"]["total"],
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
    parser.add_argument("--out", help="the report to write")
    args = parser.parse_args(argv)
    if args.out and not (args.openloop and args.powerup):
        parser.error("--out needs --openloop and --powerup")
    sizing = json.loads(Path(args.sizing).read_text())
    try:
        figures, (freqs, gain) = run_typical(sizing, args.cells, args.run)
        lines, fit = simulated_figures(sizing, figures, freqs, gain)
    except (ReportError, ValueError) as error:
        print(f"report run failed: {error}", file=sys.stderr)
        return 1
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
        "run": (f"The simulated figures come from one ngspice run at tt, 27 C, 1.2 V (`.op`, then an "
                f"open-loop `.ac` with the feedback network as load), made by `make report` on {stamp}."),
        "openloop": f"{len(openloop)} points, run by `make report` on {stamp}",
        "size": f" that wrote the sizing on {sized}",
    }
    limits = spec_limits(ROOT / "specs" / "preamp.yaml")
    try:
        powerup = read_powerup(args.powerup)
        notes["powerup"] = f"{len(powerup)} points, run by `make report` on {stamp}"
        text = write(sizing, rows, fit, notes, openloop, powerup, limits)
    except ReportError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
