"""Feedback network of the preamplifier: pseudoresistors, reset switches and the nulling resistor.

The switch and the pseudoresistor come from the element table, which is also the switch's off
and on table. The nulling resistor is ranked by the OTA's loop model and chosen on the openloop
bench. f_L and Cpar come from ngspice runs of the feedback network with the kit's models.
"""

import itertools
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from .. import devices
from ..tables import ElementTable, run_ngspice
from . import ota
from .ota import NFET, PFET, Group

NATIVE = "nfet_03v3_nvt"
ELEMENT = "pfet_01v8_lvt"

# the open switch at the lowest supply, where its gate is least above its channel
SWITCH_OFF_POINTS = (("fs", 85), ("ff", 85))
SWITCH_ON_POINT = ("sf", -20)
# the open switch's own R, and its input diffusion's share of the 2 % Cpar budget
SWITCH_OFF_MIN = 3e11
SWITCH_CPAR_SHARE = 0.01
SWITCH_WIDTHS = (1.0, 2.0, 5.0, 10.0)
SWITCH_LENGTHS = (0.5, 0.7, 1.0, 1.5, 2.0, 4.0)

# pseudoresistor elements: narrowest width, lengths of the table, and 2 to 4 in series
ELEMENT_WIDTH = 0.42
ELEMENT_LENGTHS = (4.0, 6.0, 8.0, 12.0, 20.0)
# R of the whole feedback path at the worst 85 C corner, for f_L and for the noise budget
F_LOW_TABLE_MAX = 10.0
R_NOISE_MIN = 6e10
SMALL_VOLTS = 0.001

# nulling resistor and its replica: native devices at the longest L that the models cover
NATIVE_LENGTH = 0.9
NATIVE_WIDTHS = (0.42, 0.5, 0.7, 0.85, 1.0, 2.0, 4.0)
NORMAL_MARGIN_MIN = 60.0

FREQS = np.logspace(0, 8, 601)

# planned well of one pseudoresistor until it is drawn: n-well enclosure of p+ diffusion and
# an n+ tap strip along one side
WELL_ENCLOSURE = 0.18
TAP_STRIP = 1.0
CONTACTED_DIFFUSION = 0.58


class FeedbackError(Exception):
    pass


@dataclass(frozen=True)
class Nulling:
    rz: Group
    replica: Group
    level: Group
    feed: Group
    replica_sink: Group

    def groups(self):
        return {name: getattr(self, name) for name in ("rz", "replica", "level", "feed", "replica_sink")}


@dataclass
class Pseudo:
    elements: int
    width: float
    length: float
    vpr: str = "vdd"


# Element table lookups

class Elements:
    """Element tables by corner, loaded once."""

    def __init__(self, folder):
        self.folder = folder
        self.loaded = {}

    def __call__(self, corner):
        if corner not in self.loaded:
            self.loaded[corner] = ElementTable.load(corner, self.folder)
        return self.loaded[corner]

    def look(self, quantity, corner, width, length, offset, temp, volts=SMALL_VOLTS):
        return self(corner).lookup(quantity, width, length, volts, offset, temp)


def switch_diffusion_cap(elements, width, length, corner="tt", temp=27, offset=0.6):
    return elements.look("c_well", corner, width, length, offset, temp)


def choose_switch(elements, vref, c2, low_vdd):
    """The switch of lowest on-resistance at sf, -20 C that is off enough at 1.08 V when hot."""
    rows = []
    off_offset = low_vdd - vref
    for width, length in itertools.product(SWITCH_WIDTHS, SWITCH_LENGTHS):
        off = min(elements.look("r_inc", corner, width, length, off_offset, temp)
                  for corner, temp in SWITCH_OFF_POINTS)
        corner, temp = SWITCH_ON_POINT
        on = elements.look("r_inc", corner, width, length, -vref, temp)
        cap = switch_diffusion_cap(elements, width, length)
        fits = bool(off >= SWITCH_OFF_MIN and cap <= SWITCH_CPAR_SHARE * c2)
        rows.append({"width": width, "length": length, "off_ohm": off, "on_ohm": on, "c_well_f": cap,
                     "fits": fits})
    fitting = [row for row in rows if row["fits"]]
    if not fitting:
        raise FeedbackError(f"no reset switch is off by {SWITCH_OFF_MIN:.0e} ohm at {low_vdd} V, fs and ff, "
                            f"85 C, within {SWITCH_CPAR_SHARE:.0%} of C2")
    best = min(fitting, key=lambda row: (row["on_ohm"], row["width"] * row["length"]))
    best["chosen"] = True
    return Group(PFET, best["width"], best["length"], 1), rows


# Nulling resistor

def replica_current(design, nulling, op):
    """Current of the native replica diode: the replica sink's current less the level diode's."""
    sink = nulling.replica_sink.fingers / design.bias.fingers * design.reference
    return sink * nulling.feed.fingers / (nulling.feed.fingers + nulling.level.fingers)


def nulling_point(design, nulling, op, tables):
    """Rz, the replica's gate and source nodes, and any headroom problem, at one operating point."""
    native, pfet = tables(NATIVE, op.corner), tables(PFET, op.corner)
    current = replica_current(design, nulling, op)
    sink_current = nulling.replica_sink.fingers / design.bias.fingers * design.reference
    level = nulling.level
    vsg_level = pfet.vgs_for_current((sink_current - current) / level.fingers, level.length, level.width,
                                     ota.clamp(pfet, 0.6), op.temp)
    source = op.vdd - vsg_level
    replica = nulling.replica
    vgs = native.vgs_for_current(current / replica.fingers, replica.length, replica.width,
                                 ota.clamp(native, 0.3), op.temp)
    # the replica's own body effect lifts its gate; Rz below sees about the same shift
    lifted = ota.evaluate(native, replica, vgs, 0.3, op.temp, current, source).vgs
    gate = source + lifted
    # Rz's channel sits at first_out, a little below the replica's source
    rz = nulling.rz
    drive = vgs + source - op.nodes["first_out"]
    conductance = rz.fingers * native.lookup("gds", rz.length, rz.width, drive, 0.0, op.temp)
    problems = []
    headroom = op.vdd - gate
    if headroom < 0.1:
        problems.append(f"replica feed has {headroom:.3f} V across it")
    return {"rz_ohm": 1 / conductance, "gate_v": gate, "source_v": source, "problems": problems,
            "rz_gm2": op.points["second"].gm / conductance}


def candidate_nullings(design):
    # the level diode runs at the second stage's current per finger, so that zs sits on first_out
    # and Rz sees the replica's own VGS; the feed carries the same current to the replica
    level = Group(PFET, design.second.width, design.second.length, 1)
    unit = design.reference / design.bias.fingers
    per_finger = design.sink.fingers * unit / design.second.fingers
    sink = Group(NFET, design.bias.width, design.bias.length, max(1, round(2 * per_finger / unit)))
    for rz_width, replica_width in itertools.product(NATIVE_WIDTHS, NATIVE_WIDTHS):
        yield Nulling(rz=Group(NATIVE, rz_width, NATIVE_LENGTH, 1),
                      replica=Group(NATIVE, replica_width, NATIVE_LENGTH, 1),
                      level=level, feed=level, replica_sink=sink)


def loop_margins(design, nulling, op, caps, tables):
    point = nulling_point(design, nulling, op, tables)
    reset = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "reset", caps, FREQS, rz=point["rz_ohm"]))
    normal = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "normal", caps, FREQS, rz=point["rz_ohm"]))
    return point, reset, normal


def choose_nulling(design, ops, capacitors, tables):
    """The native pair whose worst reset margin over every point is largest, normal margin held."""
    rows = []
    for nulling in candidate_nullings(design):
        worst_reset, worst_normal, problems = math.inf, math.inf, []
        for op in ops:
            point, reset, normal = loop_margins(design, nulling, op, capacitors(op), tables)
            worst_reset = min(worst_reset, reset[1] if reset[1] is not None else -180.0)
            worst_normal = min(worst_normal, normal[1] if normal[1] is not None else -180.0)
            problems += point["problems"]
        rows.append({"rz_width": nulling.rz.width, "replica_width": nulling.replica.width,
                     "worst_reset_deg": worst_reset, "worst_normal_deg": worst_normal,
                     "problems": len(problems), "nulling": nulling})
    usable = [row for row in rows if row["worst_normal_deg"] >= NORMAL_MARGIN_MIN and not row["problems"]]
    if not usable:
        raise FeedbackError("no nulling resistor keeps the normal-mode margin and the replica's headroom")
    best = max(usable, key=lambda row: row["worst_reset_deg"])
    best["best_in_model"] = True
    table = [{k: v for k, v in row.items() if k != "nulling"} for row in rows]
    return best["nulling"], table


# Pseudoresistor

def chain_resistance(elements, corner, temp, pseudo, offset):
    """R of the chain's channels in series, from the table. The first element has no junction of
    its own at the input, since it shares the switch's diffusion there, and the junctions of the
    inner nodes only shunt the chain to its well."""
    return pseudo.elements * elements.look("r_inc", corner, pseudo.width, pseudo.length, offset, temp)


def table_f_low(elements, corner, temp, pseudo, switch, offset, c2):
    r_chain = chain_resistance(elements, corner, temp, pseudo, offset)
    r_switch = elements.look("r_inc", corner, switch.width, switch.length, offset, temp)
    switch_junction = elements.look("g_junction", corner, switch.width, switch.length, offset, temp)
    conductance = 1 / r_chain + 1 / r_switch + switch_junction
    return 1 / conductance, conductance / (2 * math.pi * c2)


def choose_pseudo(elements, vref, switch, c2, supplies, corners, hot=85, counts=(2, 4), lengths=(4.0, 20.0),
                  r_min=R_NOISE_MIN):
    """The smallest chain with gates on vdd that holds f_L and R at the worst corner, hot."""
    rows = []
    allowed = [length for length in ELEMENT_LENGTHS if lengths[0] <= length <= lengths[1]]
    for count, length in itertools.product(range(counts[0], counts[1] + 1), allowed):
        pseudo = Pseudo(count, ELEMENT_WIDTH, length)
        worst_r, worst_f = math.inf, 0.0
        for corner, vdd in itertools.product(corners, supplies):
            r, f_low = table_f_low(elements, corner, hot, pseudo, switch, vdd - vref, c2)
            worst_r, worst_f = min(worst_r, r), max(worst_f, f_low)
        rows.append({"elements": count, "width": ELEMENT_WIDTH, "length": length, "worst_r_ohm": worst_r,
                     "worst_f_low_hz": worst_f, "area_um2": count * ELEMENT_WIDTH * length,
                     "fits": bool(worst_f <= F_LOW_TABLE_MAX and worst_r >= r_min)})
    fitting = [row for row in rows if row["fits"]]
    if not fitting:
        raise FeedbackError("no chain of 2 to 4 elements with gates on vdd holds f_L and R at 85 C")
    best = min(fitting, key=lambda row: (row["area_um2"], row["elements"]))
    best["chosen"] = True
    return Pseudo(best["elements"], best["width"], best["length"]), rows


def well_geometry(pseudo, switch):
    """Area (um2) and perimeter (um) of one pseudoresistor's planned n-well."""
    along = (pseudo.elements * pseudo.length + switch.length
             + (pseudo.elements + 2) * CONTACTED_DIFFUSION + 2 * WELL_ENCLOSURE)
    across = max(pseudo.width, switch.width) + 2 * WELL_ENCLOSURE + TAP_STRIP
    return along * across, 2 * (along + across)


# ngspice runs of the feedback network

NETWORK_CELLS = ("preamp_c1", "preamp_c2", "preamp_pseudo")
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def network_deck(cells, library, section, temps, supplies, vref):
    """Gain, f_L and Cpar of the feedback network with its OTA input held at vref, as an ideal
    amplifier holds it: the gain is then the ratio of the currents that C1 and the feedback path
    send into the held node, and the run needs no loop."""
    lines = [f"* rockbed feedback network, {section}", f".lib {library} {section}"]
    lines += [f".include {Path(cells) / (cell + '.spice')}" for cell in NETWORK_CELLS]
    lines += [".option gmin=1e-15 abstol=1e-18 reltol=1e-6",
              "vdd vdd 0 dc 1.2", "vss vss 0 0",
              "vin vin 0 dc 0 ac 1", "vheldin heldin 0 dc " + f"{vref}",
              "xc1 heldin vin vss preamp_c1",
              f"vdrive drive 0 dc {vref} ac 1", f"vheld held 0 dc {vref}",
              "xc2 held drive vss preamp_c2", "xpr held drive vdd vdd preamp_pseudo",
              f"vlone lone 0 dc {vref}", "xc2l lone drive vss preamp_c2",
              ".control", "set num_threads=1"]
    for temp in temps:
        for vdd in supplies:
            tag = point_tag(temp, vdd)
            lines += [f"option temp={temp}", f"alter vdd dc={vdd}"]
            for sign, volts in SIGNS:
                lines += [f"alter vdrive dc={vref + volts}", "ac dec 20 1e-6 1e4",
                          "let gain = db(i(vheldin)/i(vheld))", "let peak = vecmax(gain)",
                          "let edge = peak - 3", "meas ac fl when gain=edge rise=1",
                          "let both = abs(imag(i(vheld)))/(2*pi*frequency)",
                          "let alone = abs(imag(i(vlone)))/(2*pi*frequency)",
                          "meas ac cboth find both at=1e3", "meas ac calone find alone at=1e3",
                          f"echo fl_{sign}_{tag} = $&fl", f"echo gain_{sign}_{tag} = $&peak",
                          f"echo cpar_{sign}_{tag} = $&cboth", f"echo c2_{sign}_{tag} = $&calone",
                          "destroy all"]
    lines += ["echo network done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# the element voltage is fixed at either sign, since the models' forward and reverse modes differ
SIGNS = (("plus", 0.001), ("minus", -0.001))


def point_tag(temp, vdd):
    return f"t{temp:+d}_v{int(round(vdd * 100))}".replace("+", "p").replace("-", "m")


def run_network(cells, library, corner, section, temps, supplies, vref, folder):
    folder = Path(folder) / f"network_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "network.sp"
    deck.write_text(network_deck(cells, library, section, temps, supplies, vref))
    text = run_ngspice(deck, folder, mark="network done", failed_measure=True)
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FeedbackError(f"network run at {corner}: unparsed line {line.strip()!r}") from None
    rows = []
    for temp, vdd in itertools.product(temps, supplies):
        tag = point_tag(temp, vdd)
        try:
            # Cpar is what the chain and switch add to the lone C2's capacitance
            f_low = {s: values[f"fl_{s}_{tag}"] for s, _ in SIGNS}
            cpar = {s: values[f"cpar_{s}_{tag}"] - values[f"c2_{s}_{tag}"] for s, _ in SIGNS}
            rows.append({"corner": corner, "vdd": vdd, "temp": temp, "f_low_hz": max(f_low.values()),
                         "f_low_plus_hz": f_low["plus"], "f_low_minus_hz": f_low["minus"],
                         "gain_db": min(values[f"gain_{s}_{tag}"] for s, _ in SIGNS),
                         "cpar_f": max(cpar.values()), "cpar_plus_f": cpar["plus"],
                         "cpar_minus_f": cpar["minus"], "c2_f": values[f"c2_plus_{tag}"]})
        except KeyError as missing:
            raise FeedbackError(f"network run at {corner}: no figure {missing}") from None
    return rows


# The whole feedback side

@dataclass
class Feedback:
    switch: Group
    nulling: Nulling
    pseudo: Pseudo
    switch_rows: list
    nulling_rows: list
    pseudo_rows: list
    network: list = field(default_factory=list)
    attempts: list = field(default_factory=list)
    nulling_bench: list = field(default_factory=list)
    # element table, vref, C2, supplies and temperatures, for the chosen chain's table
    context: tuple = ()

    def element_table(self, pseudo):
        elements, vref, c2, supplies, temps = self.context
        return element_rows(elements, pseudo, self.switch, vref, c2, supplies, temps)


def size_feedback(sizer, design, vref, binding, elements):
    """Switch from its table, a first Rz from the loop model at every binding point, chain from the table."""
    c2 = sizer.capacitors(design, binding[0], "nom")["c2"]
    low_vdd, high_vdd = min(sizer.supplies), max(sizer.supplies)
    switch, switch_rows = choose_switch(elements, vref, c2, low_vdd)
    design = replace(design, switch=switch)
    ops = sizer.ops(design, vref, temps=sizer.temps)
    nulling, nulling_rows = choose_nulling(
        design, ops, lambda op: sizer.capacitors(design, op, cap_corner(op.corner)), sizer.tables)
    choices = sizer.spec["choices"]["pseudoresistor"]
    pseudo, pseudo_rows = choose_pseudo(elements, vref, switch, c2, (low_vdd, high_vdd), PROCESS_CORNERS,
                                        counts=choices["elements"], lengths=choices["length_um"],
                                        r_min=sizer.targets["pseudoresistor_min_ohm"])
    return Feedback(switch, nulling, pseudo, switch_rows, nulling_rows, pseudo_rows,
                    context=(elements, vref, c2, sizer.supplies, sizer.all_temps))


PROCESS_CORNERS = ("tt", "ss", "ff", "sf", "fs")


def cap_corner(corner):
    return {"hh": "high", "ll": "low"}.get(corner, "nom")


F_LOW_NETWORK_MAX = 15.0
NETWORK_TEMPS = (-20, 27, 85, 125)
NETWORK_SUPPLIES = (1.08, 1.2, 1.32)


def network_rows(sizing, work, library, jobs=5):
    """f_L, gain and Cpar of the rendered feedback network at every process section, supply and temperature."""
    from concurrent.futures import ThreadPoolExecutor

    from ..netlist import render_cells

    cells = Path(work) / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for cell, text in render_cells(sizing).items():
        (cells / f"{cell}.spice").write_text(text)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_network, cells, library, corner, corner, NETWORK_TEMPS, NETWORK_SUPPLIES,
                               sizing["vref"], work) for corner in PROCESS_CORNERS]
        return [row for future in futures for row in future.result()]


def worst_hot_f_low(rows, hot=85):
    return max(row["f_low_hz"] for row in rows if row["temp"] == hot)


def settle_pseudo(sizing, work, library):
    """Take the smallest chain, in the table's order, whose network run holds f_L when hot."""
    search = sizing["pseudoresistor"]["search"]
    order = sorted((row for row in search if row["fits"]), key=lambda row: (row["area_um2"], row["elements"]))
    attempts = []
    for row in order:
        sizing["pseudoresistor"].update(elements=row["elements"], width=row["width"], length=row["length"])
        rows = network_rows(sizing, work, library)
        worst = worst_hot_f_low(rows)
        attempts.append({"elements": row["elements"], "length": row["length"], "worst_hot_f_low_hz": worst})
        if worst <= F_LOW_NETWORK_MAX:
            for other in search:
                other["chosen"] = other is row
            return rows, attempts
    raise FeedbackError("no chain holds f_L in the network run at 85 C: " + ", ".join(
        f"{a['elements']} x L {a['length']:g} um {a['worst_hot_f_low_hz']:.1f} Hz" for a in attempts))


def element_rows(elements, pseudo, switch, vref, c2, supplies, temps):
    """Element figures, R and the table's f_L at every process section, supply and temperature."""
    rows = []
    for corner, vdd, temp in itertools.product(PROCESS_CORNERS, supplies, temps):
        offset = vdd - vref
        look = lambda quantity, width, length: elements.look(quantity, corner, width, length, offset, temp)
        r, f_low = table_f_low(elements, corner, temp, pseudo, switch, offset, c2)
        rows.append({"corner": corner, "vdd": vdd, "temp": temp, "offset_v": offset,
                     "r_element_ohm": look("r_inc", pseudo.width, pseudo.length),
                     "c_well_f": look("c_well", pseudo.width, pseudo.length),
                     "g_junction_s": look("g_junction", pseudo.width, pseudo.length),
                     "r_switch_ohm": look("r_inc", switch.width, switch.length),
                     "r_total_ohm": r, "f_low_table_hz": f_low})
    return rows


# The nulling resistor chosen on the openloop bench. The loop model takes Rz from the native
# table at zero body bias, and at fs, where first_out sits highest, the kit's Rz comes out up to
# half as large again, so the model's margins are only a first ranking.

BENCH_RZ_WIDTHS = (0.5, 0.7, 1.0)
BENCH_REPLICA_WIDTHS = (0.7, 1.0, 2.0)
# the reset loop is sized at sf, -20 C and the lowest supply, where the closed switch is weakest,
# and held at the points where a first search on every corner found the other extremes
BENCH_POINTS = [("sf", 1.08, -20), ("fs", 1.32, -20), ("sf", 1.08, 85), ("ss", 1.32, -20)]
MARGIN = re.compile(r"^(gain_db|ugf_reset_hz|pm_reset_deg|ugf_normal_hz|pm_normal_deg)\s*=\s*(\S+)", re.M)


def openloop_deck(library, section, vdd, temp, cells, bench):
    header = [f"* rockbed openloop run, {section}, {vdd} V, {temp} C", f".lib {library} {section}",
              f".temp {temp}", f".param vdd={vdd}", f".include {cells}"]
    return "\n".join(header) + "\n" + bench.split("\n", 1)[1]


def run_openloop(work, library, section, vdd, temp, cells, bench):
    folder = Path(work) / f"{section}_{vdd:g}_{temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "openloop.sp"
    deck.write_text(openloop_deck(library, section, vdd, temp, cells, bench).replace(
        ".endc", "echo openloop done\n.endc"))
    text = run_ngspice(deck, folder, mark="openloop done")
    values = {name: float(value) for name, value in MARGIN.findall(text)}
    if len(values) != 5:
        raise FeedbackError(f"openloop run at {section} {vdd} V {temp} C: {5 - len(values)} figures missing")
    return values


def bench_nulling(sizing, candidates, work, library, jobs=None):
    """Worst reset and normal margins of each candidate on the openloop bench at BENCH_POINTS."""
    import os
    from concurrent.futures import ThreadPoolExecutor

    from ..netlist import render_benches, render_cells

    jobs = jobs or os.cpu_count() or 1
    tasks = []
    for index, nulling in enumerate(candidates):
        trial = dict(sizing, nulling={"groups": {k: asdict_group(g) for k, g in nulling.groups().items()}})
        folder = Path(work) / f"nulling_{index}"
        folder.mkdir(parents=True, exist_ok=True)
        cells = render_cells(trial)
        (folder / "cells.spice").write_text(cells["preamp_pair"] + cells["preamp_ota"])
        bench = render_benches(trial)["openloop"]
        tasks += [(index, folder, point, bench) for point in BENCH_POINTS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(index, point, pool.submit(run_openloop, folder, library, *point, folder / "cells.spice", bench))
                   for index, folder, point, bench in tasks]
        results = [(index, point, future.result()) for index, point, future in futures]
    rows = []
    for index, nulling in enumerate(candidates):
        mine = [(point, values) for i, point, values in results if i == index]
        reset_point, reset = min(((p, v["pm_reset_deg"]) for p, v in mine), key=lambda item: item[1])
        normal = min(v["pm_normal_deg"] for _, v in mine)
        rows.append({"rz_width": nulling.rz.width, "replica_width": nulling.replica.width,
                     "worst_reset_deg": reset, "worst_reset_at": f"{reset_point[0]} {reset_point[1]:g} V "
                     f"{reset_point[2]:g} C", "worst_normal_deg": normal})
    usable = [(row, nulling) for row, nulling in zip(rows, candidates) if row["worst_normal_deg"] >= NORMAL_MARGIN_MIN]
    if not usable:
        raise FeedbackError("no nulling resistor keeps the normal-mode margin on the openloop bench")
    best, chosen = max(usable, key=lambda item: item[0]["worst_reset_deg"])
    best["chosen"] = True
    return chosen, rows


def bench_candidates(design):
    base = next(candidate_nullings(design))
    return [replace(base, rz=Group(NATIVE, rz, NATIVE_LENGTH, 1), replica=Group(NATIVE, replica, NATIVE_LENGTH, 1))
            for rz in BENCH_RZ_WIDTHS for replica in BENCH_REPLICA_WIDTHS]


def asdict_group(group):
    return {"device": group.device, "width": group.width, "length": group.length, "fingers": group.fingers}


def bench_attempts(sizing, design, work, library):
    """Three changes tried to raise the reset margin, each with Rz searched again on the bench."""
    trials = []
    for width in (5.0, 10.0):
        groups = dict(sizing["groups"], switch=asdict_group(Group(PFET, width, 1.0, 1)))
        trials.append((f"switch W {width:g} L 1 um", dict(sizing, groups=groups),
                       replace(design, switch=Group(PFET, width, 1.0, 1))))
    doubled = replace(design, second=replace(design.second, fingers=2 * design.second.fingers),
                      sink=replace(design.sink, fingers=2 * design.sink.fingers))
    groups = dict(sizing["groups"], second=asdict_group(doubled.second), sink=asdict_group(doubled.sink))
    trials.append(("second stage at twice its current", dict(sizing, groups=groups), doubled))
    rows = []
    for index, (name, trial, trial_design) in enumerate(trials):
        _, table = bench_nulling(trial, bench_candidates(trial_design), Path(work) / f"attempt_{index}", library)
        best = next(row for row in table if row.get("chosen"))
        rows.append({"attempt": name, **{k: v for k, v in best.items() if k != "chosen"}})
    return rows


def simulated_rz(design, nulling, op, library, folder):
    """Rz from a direct ngspice operating point of the replica and Rz, with Rz's channel held at
    first_out. The native table has no body-bias axis, and Rz's body sits first_out below its
    channel, so the table reads Rz some 15 % off even where the replica tracks."""
    level, feed, replica, rz = nulling.level, nulling.feed, nulling.replica, nulling.rz
    sink = nulling.replica_sink.fingers / design.bias.fingers * design.reference
    device = lambda group: f"{devices.KIT_PREFIX}{group.device} W={group.width} L={group.length} nf=1"
    lines = [f"* rockbed nulling resistor, {op.corner}, {op.vdd} V, {op.temp} C",
             f".lib {library} {op.corner}", ".option gmin=1e-15", f".temp {op.temp}",
             f"vdd vdd 0 {op.vdd}", f"isink zs 0 {sink}", f"vfirst first 0 {op.nodes['first_out']}"]
    lines += [f"xv{k} zs zs vdd vdd {device(level)}" for k in range(level.fingers)]
    lines += [f"xf{k} zg zs vdd vdd {device(feed)}" for k in range(feed.fingers)]
    lines += [f"xr{k} zg zg zs 0 {device(replica)}" for k in range(replica.fingers)]
    lines += [f"vz cz first dc 0 ac 1"]
    lines += [f"xz{k} first zg cz 0 {device(rz)}" for k in range(rz.fingers)]
    lines += [".control", "set num_threads=1", "ac lin 1 1 1", "let conductance = real(i(vz))",
              "echo conductance = $&conductance", "echo rz done", ".endc", ".end"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "rz.sp"
    deck.write_text("\n".join(lines) + "\n")
    text = run_ngspice(deck, folder, mark="rz done")
    found = re.search(r"^conductance = (\S+)", text, re.M)
    if not found:
        raise FeedbackError(f"Rz run at {op.corner}: no conductance printed")
    return 1 / abs(float(found.group(1)))
