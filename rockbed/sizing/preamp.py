"""Sizing of the preamplifier's OTA: window, noise, gain, f_H and the loop in reset."""

import argparse
import json
import math
import sys
import tomllib
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

from .. import devices
from ..spec import load
from ..tables import LIMITS, lock_corners, lock_temps
from . import feedback, ota
from .ota import NFET, PFET, Design, Group, Tables

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "specs" / "preamp.yaml"
TABLES = ROOT / "build" / "tables"

# the bench load on out, and the MIM units: C2 sets the unit, Cc takes larger units
CLOAD = 1e-12
CC_UNIT_PF = 0.5
PAIR_WIDTH = 20.0
UNIT_WIDTH = 20.0
LOAD_FINGER_UA = 0.5
SWITCH = (5.0, 1.0)
VREF_STEP = 0.005
# held above the 66 dB target at the corners, for mismatch and extraction
GAIN_MARGIN_DB = 1.0

PAIR_CHOICES = [(fingers, length) for length in (2.0, 3.0, 4.0) for fingers in (8, 12, 16)]
LOAD_CHOICES = [(width, length) for length in (4.0, 8.0, 12.0) for width in (2.0, 3.0, 5.0)]
# the nfet unit of the bias mirrors; L 12 um gives the sink the output resistance that
# the second stage's gain needs
UNIT_LENGTH = 12.0


class SizingError(Exception):
    pass


def lock_points(limits=LIMITS):
    """Supplies and temperatures of the binding rows, and every corner of the lock."""
    data = tomllib.loads(Path(limits).read_text())
    gain = next(row for row in data["spec"] if row["name"] == "gain")
    return [c.name for c in lock_corners(limits)], list(gain["at"]["vdd"]), list(gain["at"]["temp"])


def cap_corner(corner):
    return {"hh": "high", "ll": "low"}.get(corner, "nom")


def integrated(point, table, temp):
    """Thermal and flicker drain-current noise of a group, integrated from 10 Hz to 10 kHz (A^2)."""
    group = point.group
    vds = ota.clamp(table, point.vds)
    look = lambda q: group.fingers * table.lookup(q, group.length, group.width, point.vgs_zero_bias, vds, temp)
    thermal = look("sid_thermal_1khz") * (1e4 - 10)
    flicker_10, flicker_1k = look("sid_flicker_10hz"), look("sid_flicker_1khz")
    slope = math.log10(flicker_10 / flicker_1k) / 2
    if abs(slope - 1) < 1e-6:
        flicker = flicker_1k * 1000 * math.log(1000)
    else:
        flicker = flicker_1k * 1000 ** slope * (1e4 ** (1 - slope) - 10 ** (1 - slope)) / (1 - slope)
    return thermal, flicker


def noise_parts(pair, pair_table, load, load_table, temp, c_ratio):
    """Pair and load noise referred to the input through C1, both sides (V rms)."""
    scale = 2 * c_ratio ** 2 / pair.gm ** 2
    parts = {}
    for key, point, table in (("pair", pair, pair_table), ("load", load, load_table)):
        thermal, flicker = integrated(point, table, temp)
        parts[f"{key}_thermal"] = math.sqrt(scale * thermal)
        parts[f"{key}_flicker"] = math.sqrt(scale * flicker)
    return parts


class Sizer:
    def __init__(self, spec, tables):
        self.spec = spec
        self.targets = spec["targets"]
        self.tables = tables
        self.corners, self.supplies, self.temps = lock_points()
        self.all_temps = list(lock_temps())
        self.sections = [c for c in self.corners if c in ("tt", "ss", "ff", "sf", "fs")]

    # design from choices

    def design(self, pair, load, unit_length):
        currents = self.targets["current_ua"]
        reference = currents["reference"] * 1e-6
        side = currents["tail"] / 2
        load_fingers = round(side / LOAD_FINGER_UA)
        second_fingers = round(currents["second_stage"] / LOAD_FINGER_UA)
        unit = lambda fingers: Group(NFET, UNIT_WIDTH, unit_length, fingers)
        ratio = lambda current: round(current / currents["reference"])
        return Design(
            pair=Group(NFET, PAIR_WIDTH, pair[1], pair[0]),
            load=Group(PFET, load[0], load[1], load_fingers),
            tail=unit(ratio(currents["tail"])),
            bias=unit(1),
            second=Group(PFET, load[0], load[1], second_fingers),
            sink=unit(ratio(currents["second_stage"])),
            switch=Group(PFET, SWITCH[0], SWITCH[1], 1),
            reference=reference,
            cload=CLOAD,
        )

    def capacitors(self, design, op, capacitance="nom"):
        c1 = design.c1_units * devices.mim_capacitance(design.unit_um, capacitance)
        c2 = design.c2_units * devices.mim_capacitance(design.unit_um, capacitance)
        cc = design.cc_units * devices.mim_capacitance(design.cc_unit_um, capacitance)
        return {"c1": c1, "c2": c2, "cc": cc, "cin": op.points["pair_in"].cgg}

    # window

    def margin(self, design, pair=None, load=None):
        """The window's mismatch margin from the pair's and the load's threshold mismatch."""
        pair, load = pair or design.pair, load or design.load
        sigmas = [devices.vth_mismatch(group.device) / math.sqrt(group.gate_area) * math.sqrt(2)
                  for group in (pair, load)]
        return self.targets["window_margin_sigma"] * math.hypot(*sigmas)

    def window(self, op, margin):
        """vref range at one point: the tail, both pair devices and the second stage saturated."""
        points = op.points
        vgs = points["pair_in"].vgs
        low = max(vgs + points["tail"].vds_min, points["sink"].vds_min) + margin
        high = min(op.vdd - points["load_in"].vgs + vgs - points["pair_in"].vds_min,
                   op.vdd - points["second"].vgs + vgs - points["pair_out"].vds_min,
                   op.vdd - points["second"].vds_min) - margin
        return low, high

    def grid(self, temps=None, corners=None, supplies=None):
        for corner in corners or self.corners:
            for temp in temps or self.all_temps:
                for vdd in supplies or self.supplies:
                    yield corner, vdd, temp

    def ops(self, design, vref, **where):
        return [ota.operating_point(design, self.tables, corner, vdd, temp, vref)
                for corner, vdd, temp in self.grid(**where)]

    def choose_vref(self, design, start=0.55, supplies=None):
        margin = self.margin(design)
        vref = start
        for _ in range(4):
            ops = self.ops(design, vref, supplies=supplies)
            if any("no operating" in problem for op in ops for problem in op.problems):
                return None, [(op, math.inf, -math.inf) for op in ops]
            rows = [(op, *self.window(op, margin)) for op in ops]
            low = max(r[1] for r in rows)
            high = min(r[2] for r in rows)
            if low > high:
                return None, rows
            updated = round((low + high) / 2 / VREF_STEP) * VREF_STEP
            if abs(updated - vref) < VREF_STEP / 2:
                break
            vref = updated
        return vref, rows

    # noise

    def noise(self, design, op, c_ratio):
        """Input-referred noise of the pair and load from 10 Hz to 10 kHz (V rms), by device."""
        tables = {NFET: self.tables(NFET, op.corner), PFET: self.tables(PFET, op.corner)}
        pair, load = op.points["pair_out"], op.points["load_out"]
        return noise_parts(pair, tables[pair.group.device], load, tables[load.group.device], op.temp, c_ratio)

    # choices

    def load_choice(self, pair):
        """The load with the lowest worst VSG whose noise factor holds at the budget temperature."""
        limit = self.targets["load_noise_factor_max"]
        budget_temp = self.targets["budget_temp_c"]
        side = self.targets["current_ua"]["tail"] / 2 * 1e-6
        rows = []
        low, high = self.spec["choices"]["ota"]["length_um"]["first_stage_load"]
        for width, length in LOAD_CHOICES:
            if not low <= length <= high:
                continue
            load = Group(PFET, width, length, round(side * 1e6 / LOAD_FINGER_UA))
            worst_factor, worst_vsg = 0.0, 0.0
            for corner in self.sections:
                table_n, table_p = self.tables(NFET, corner), self.tables(PFET, corner)
                vsg = ota.diode_vgs(table_p, load, side, budget_temp)
                gm3 = ota.evaluate(table_p, load, vsg, vsg, budget_temp, side).gm
                vgs1 = ota.finger_vgs(table_n, pair, side, 0.3, budget_temp)
                gm1 = ota.evaluate(table_n, pair, vgs1, 0.3, budget_temp, side).gm
                worst_factor = max(worst_factor, 1 + gm3 / gm1)
                worst_vsg = max(worst_vsg, max(ota.diode_vgs(table_p, load, side, t) for t in self.temps))
            rows.append({"width_um": width, "length_um": length, "noise_factor": worst_factor,
                         "worst_vsg_v": worst_vsg, "ok": worst_factor <= limit})
        fitting = [r for r in rows if r["ok"]]
        if not fitting:
            raise SizingError(f"no load holds the noise factor at {limit}: " + ", ".join(
                f"W {r['width_um']:g} L {r['length_um']:g}: {r['noise_factor']:.2f}" for r in rows))
        best = min(fitting, key=lambda r: (r["worst_vsg_v"], r["length_um"] * r["width_um"]))
        return (best["width_um"], best["length_um"]), rows

    def c_ratio(self, design, cin):
        c1 = design.c1_units * devices.mim_capacitance(design.unit_um)
        c2 = design.c2_units * devices.mim_capacitance(design.unit_um)
        return (c1 + c2 + cin) / c1

    def pair_noise_at_budget(self, design, vref):
        budget_temp = self.targets["budget_temp_c"]
        worst = {}
        for corner in self.sections:
            op = ota.operating_point(design, self.tables, corner, 1.2, budget_temp, vref)
            parts = self.noise(design, op, self.c_ratio(design, op.points["pair_in"].cgg))
            for key, value in parts.items():
                worst[key] = max(worst.get(key, 0.0), value)
        thermal = math.hypot(worst["pair_thermal"], worst["load_thermal"])
        flicker = math.hypot(worst["pair_flicker"], worst["load_flicker"])
        return thermal, flicker, worst

    def search(self, unit_length, capacitors):
        """The smallest pair, with its load, that meets the gain targets, has a window and fits
        the noise budget; failing the budget, the quietest that meets the rest."""
        noise_budget = self.targets["noise_uvrms"]
        rows = []
        candidates = []
        low, high = self.spec["choices"]["ota"]["length_um"]["input_pair"]
        for fingers, length in sorted(PAIR_CHOICES, key=lambda c: (c[0] * c[1], c[1])):
            if not low <= length <= high:
                continue
            pair = Group(NFET, PAIR_WIDTH, length, fingers)
            row = {"fingers": fingers, "length_um": length, "gate_area_um2": pair.gate_area * 2}
            rows.append(row)
            try:
                load, load_rows = self.load_choice(pair)
            except SizingError as error:
                row.update(ok=False, why=str(error))
                continue
            design = replace(self.design((fingers, length), load, unit_length), **capacitors)
            thermal, flicker, _ = self.pair_noise_at_budget(design, 0.55)
            total = math.sqrt(thermal ** 2 + flicker ** 2 + (noise_budget["pseudoresistor"] * 1e-6) ** 2)
            typical = ota.operating_point(design, self.tables, "tt", 1.2, 27, 0.55)
            row.update(load=f"W {load[0]:g} L {load[1]:g}", thermal_uv=thermal * 1e6, flicker_uv=flicker * 1e6,
                       total_uv=total * 1e6, gain_db=typical.gain_db(), worst_gain_db=None)
            reasons = []
            if typical.gain_db() < self.targets["open_loop_gain_db"]:
                reasons.append("typical gain")
            else:
                # the upper end of the window is lowest at the lowest supply
                vref, _ = self.choose_vref(design, supplies=[min(self.supplies)])
                if vref is None:
                    reasons.append("window")
                else:
                    worst = min(op.gain_db() for op in self.ops(design, vref, temps=self.temps))
                    row["worst_gain_db"] = worst
                    if worst < self.targets["open_loop_gain_min_db"] + GAIN_MARGIN_DB:
                        reasons.append("worst gain")
            if not reasons:
                candidates.append((design, load_rows, row))
            if total * 1e6 > noise_budget["total"]:
                reasons.append("noise budget")
            row["ok"] = not reasons
            row["why"] = ", ".join(reasons)
            if row["ok"]:
                return design, load_rows, rows
        if candidates:
            design, load_rows, row = min(candidates, key=lambda c: c[2]["total_uv"])
            row["chosen"] = "over the noise budget, the quietest that meets the gain and window"
            return design, load_rows, rows
        raise SizingError("no pair and load meet the gain and window targets: " + "; ".join(
            f"{r['fingers']} x L {r['length_um']:g}: {r['why']}" for r in rows))

    # the other polarity

    def pfet_pair(self, design):
        """Window and noise of a pfet pair of the same size with an nfet mirror load.

        The pair's body sits on its common source, the tail is a pfet of the bias unit's
        size, and the load is the nfet mirror that holds the noise factor with the least
        noise. The second stage would be an nfet common source with its output at vref.
        """
        side = self.targets["current_ua"]["tail"] / 2 * 1e-6
        limit = self.targets["load_noise_factor_max"]
        budget_temp = self.targets["budget_temp_c"]
        pair = replace(design.pair, device=PFET)
        tail = replace(design.tail, device=PFET)
        fingers = design.load.fingers

        def points(corner, vdd, temp, load):
            table_n, table_p = self.tables(NFET, corner), self.tables(PFET, corner)
            vgs_load = ota.diode_vgs(table_n, load, side, temp)
            load_point = ota.evaluate(table_n, load, vgs_load, vgs_load, temp, side)
            vsg_pair = ota.finger_vgs(table_p, pair, side, 0.3, temp)
            pair_point = ota.evaluate(table_p, pair, vsg_pair, 0.3, temp, side)
            vsg_tail = ota.finger_vgs(table_p, tail, 2 * side, 0.3, temp)
            tail_point = ota.evaluate(table_p, tail, vsg_tail, 0.3, temp, 2 * side)
            return pair_point, load_point, tail_point

        loads = []
        for width in (0.5, 1.0, 2.0):
            for length in (4.0, 8.0, 12.0, 20.0):
                load = Group(NFET, width, length, fingers)
                try:
                    at_budget = [points(c, 1.2, budget_temp, load) for c in self.sections]
                    factor = max(1 + load_point.gm / pair_point.gm for pair_point, load_point, _ in at_budget)
                    typical_pair, typical_load, _ = at_budget[self.sections.index("tt")]
                    quiet = noise_parts(typical_pair, self.tables(PFET, "tt"), typical_load,
                                        self.tables(NFET, "tt"), budget_temp, 1.0)
                except ota.TableError:
                    continue
                loads.append((factor, math.hypot(*quiet.values()), load))
        fitting = [entry for entry in loads if entry[0] <= limit]
        if not fitting:
            return {"load": None, "window": [], "noise": [], "why": "no nfet load holds the noise factor"}
        factor, _, load = min(fitting, key=lambda entry: entry[1])

        margin = self.margin(design, pair, load)
        window = []
        for corner, vdd, temp in self.grid():
            pair_point, load_point, tail_point = points(corner, vdd, temp, load)
            low = load_point.vgs + pair_point.vds_min - pair_point.vgs + margin
            high = vdd - tail_point.vds_min - pair_point.vgs - margin
            window.append({"point": f"{corner} {vdd:g} V {temp:g} C", "low_v": low, "high_v": high})
        noise = []
        for corner in self.sections:
            pair_point, load_point, _ = points(corner, 1.2, budget_temp, load)
            c_ratio = self.c_ratio(design, pair_point.cgg)
            parts = noise_parts(pair_point, self.tables(PFET, corner), load_point, self.tables(NFET, corner),
                                budget_temp, c_ratio)
            noise.append({"point": f"{corner} 1.2 V {budget_temp:g} C",
                          "pair_load_uv": math.sqrt(sum(v ** 2 for v in parts.values())) * 1e6})
        return {"load": asdict(load), "load_factor": factor, "margin_v": margin, "window": window, "noise": noise,
                "common_low_v": max(r["low_v"] for r in window), "common_high_v": min(r["high_v"] for r in window)}

    # f_H and Cc

    def f_high(self, op, design, capacitance):
        caps = self.capacitors(design, op, capacitance)
        beta = caps["c2"] / (caps["c1"] + caps["c2"] + caps["cin"])
        return beta * op.points["pair_out"].gm / (2 * math.pi * caps["cc"])

    def choose_cc(self, design, ops):
        centre = self.targets["f_high_centre_hz"]
        trial = replace(design, cc_units=1)
        spread = [self.f_high(op, trial, capacitance) for op in ops for capacitance in ("low", "nom", "high")]
        # f_H scales as 1/units, so the geometric centre of the spread sets the count
        return max(1, round(math.sqrt(max(spread) * min(spread)) / centre))


def unit_side(capacitance_pf):
    """Side (um) of a square MIM unit of this capacitance at nominal."""
    area_cap, growth = devices.mim_parameters("nom")
    return round(math.sqrt(capacitance_pf * 1e-12 / area_cap) - growth, 2)


def size(spec_path=SPEC, tables_folder=TABLES):
    spec = load(spec_path)
    targets = spec["targets"]
    sizer = Sizer(spec, Tables(tables_folder))

    # capacitors: C2 in its minimum count of units, C1 the gain ratio times C2
    c1_pf = targets["c1_pf"]
    c2_units = spec["choices"]["capacitors"]["c2_units_min"]
    c2_pf = c1_pf / targets["gain_ratio"]
    # Cc's count is chosen once vref is known; the search does not read it
    capacitors = dict(c1_units=round(targets["gain_ratio"] * c2_units), c2_units=c2_units,
                      unit_um=unit_side(c2_pf / c2_units), cc_unit_um=unit_side(CC_UNIT_PF), cc_units=1)
    design, load_rows, pair_rows = sizer.search(UNIT_LENGTH, capacitors)

    vref, window_rows = sizer.choose_vref(design)
    if vref is None:
        raise SizingError("the input common-mode window is empty: " + "; ".join(
            f"{op.corner} {op.vdd:g} V {op.temp:g} C {low:.3f} to {high:.3f} V"
            for op, low, high in window_rows if low > high)[:2000])

    binding = sizer.ops(design, vref, temps=sizer.temps)
    design = replace(design, cc_units=sizer.choose_cc(design, binding))

    # switch, nulling resistor and pseudoresistor, with Cc known
    try:
        side = feedback.size_feedback(sizer, design, vref, binding, feedback.Elements(tables_folder))
    except feedback.FeedbackError as error:
        raise SizingError(str(error)) from None
    design = replace(design, switch=side.switch)
    return Result(sizer, design, vref, window_rows, binding, load_rows, pair_rows, side)


class Result:
    def __init__(self, sizer, design, vref, window_rows, binding, load_rows, pair_rows, side=None):
        self.sizer, self.design, self.vref = sizer, design, vref
        self.window_rows, self.binding = window_rows, binding
        self.load_rows, self.pair_rows = load_rows, pair_rows
        self.side = side

    @property
    def nulling(self):
        return self.side.nulling if self.side else None

    def rz(self, op):
        if not self.nulling:
            return 0.0
        return feedback.nulling_point(self.design, self.nulling, op, self.sizer.tables)["rz_ohm"]

    def supply_current(self, op):
        extra = 0.0
        if self.nulling:
            sink = self.nulling.replica_sink
            extra = sink.fingers / self.design.bias.fingers * self.design.reference
        return ota.supply_current(op, self.design) + extra


# Figures at every point, and the predictions at typical

FREQS = np.logspace(-2, 8, 501)
GBW_FREQUENCY = 1e4
TYPICAL = ("tt", 1.2, 27)


def point_name(op):
    return f"{op.corner} {op.vdd:g} V {op.temp:g} C"


def figures(result):
    sizer, design, vref = result.sizer, result.design, result.vref
    margin = sizer.margin(design)
    rows = {"window": [], "gain": [], "f_high": [], "current": [], "loop": [], "noise": []}
    for op in sizer.ops(design, vref):
        low, high = sizer.window(op, margin)
        rows["window"].append({"point": point_name(op), "low_v": low, "high_v": high,
                               "inside": low <= vref <= high, "problems": op.problems})
        if op.temp not in sizer.temps:
            continue
        rows["gain"].append({"point": point_name(op), "gain_db": op.gain_db()})
        f_highs = {cap: sizer.f_high(op, design, cap) for cap in ("low", "nom", "high")}
        rows["f_high"].append({"point": point_name(op), **{f"{cap}_hz": value for cap, value in f_highs.items()},
                               "lock_hz": f_highs[cap_corner(op.corner)]})
        rows["current"].append({"point": point_name(op), "idd_ua": result.supply_current(op) * 1e6,
                                "tail_ua": op.points["tail"].current * 1e6,
                                "second_ua": op.points["sink"].current * 1e6})
        caps = sizer.capacitors(design, op, cap_corner(op.corner))
        rz = result.rz(op)
        reset = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "reset", caps, FREQS, rz=rz))
        normal = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "normal", caps, FREQS, rz=rz))
        rows["loop"].append({"point": point_name(op), "switch_on_ohm": op.switch_on, "rz_ohm": rz,
                             "rz_gm2": rz * op.points["second"].gm,
                             "ugf_reset_hz": reset[0], "pm_reset_deg": reset[1],
                             "ugf_normal_hz": normal[0], "pm_normal_deg": normal[1],
                             "miller_zero_hz": op.points["second"].gm / (2 * math.pi * caps["cc"])})
    budget_temp = sizer.targets["budget_temp_c"]
    for corner in sizer.sections:
        op = ota.operating_point(design, sizer.tables, corner, 1.2, budget_temp, vref)
        parts = sizer.noise(design, op, sizer.c_ratio(design, op.points["pair_in"].cgg))
        pseudo = sizer.targets["noise_uvrms"]["pseudoresistor"]
        total = math.sqrt(sum((v * 1e6) ** 2 for v in parts.values()) + pseudo ** 2)
        factor = 1 + op.points["load_out"].gm / op.points["pair_out"].gm
        rows["noise"].append({"point": point_name(op), **{f"{k}_uv": v * 1e6 for k, v in parts.items()},
                              "pseudoresistor_uv": pseudo, "total_uv": total, "load_factor": factor})
    return rows


def clean_roots(roots):
    """Real parts of the roots in Hz, without the pole and zero that GMIN puts near DC."""
    return [r for r in roots if abs(r) > 1e-2]


def predictions(result):
    sizer, design, vref = result.sizer, result.design, result.vref
    op = ota.operating_point(design, sizer.tables, *TYPICAL, vref)
    items = {}
    for key, point in op.points.items():
        if key == "switch":
            continue
        items[f"{key}.id"] = point.current
        items[f"{key}.gm"] = point.gm
    caps = sizer.capacitors(design, op)
    rz = 0.0
    if result.nulling:
        rz = feedback.simulated_rz(design, result.nulling, op, devices.library_path(devices.KIT),
                                   ROOT / "build" / "work" / "rz")
    poles, zeros = ota.poles_and_zeros(op, design, caps, rz=rz)
    poles, zeros = clean_roots(poles), clean_roots(zeros)
    # the gain at GBW_FREQUENCY times that frequency, below the Miller zero
    gain = ota.open_gain(op, design, caps, [GBW_FREQUENCY], rz=rz)
    items["pole1_hz"] = abs(poles[0].real)
    items["gbw_hz"] = abs(gain[0]) * GBW_FREQUENCY
    # With Rz the next two poles form a complex pair close to a fourth pole, which a fit to the
    # response cannot part. Their sum of time constants is what the loop's phase sees, and both
    # the model and the fit give it well, so the second pole is taken as one over that sum.
    pair_hz = math.sqrt(abs(poles[1] * poles[2]))
    items["pole2_hz"] = 1 / sum((-1 / pole).real for pole in poles[1:])
    # a positive zero lies in the right half plane
    items["zero1_hz"] = zeros[0].real
    items["gain_db"] = op.gain_db()
    items["f_high_hz"] = sizer.f_high(op, design, "nom")
    items["idd_a"] = result.supply_current(op)
    c_ratio = sizer.c_ratio(design, op.points["pair_in"].cgg)
    parts = sizer.noise(design, op, c_ratio)
    items["noise_uv"] = math.sqrt(sum(value ** 2 for value in parts.values())) * 1e6
    roots = {"poles_hz": [abs(p.real) for p in poles[:3]], "zeros_hz": [z.real for z in zeros[:2]],
             "pair_hz": pair_hz, "pair_q": pair_hz / abs(poles[1].real + poles[2].real),
             "fourth_hz": abs(poles[3].real)}
    return op, caps, items, roots


def groups(design):
    return {name: asdict(getattr(design, name)) for name in
            ("pair", "load", "tail", "bias", "second", "sink", "switch")}


def sizing_json(result):
    design, vref = result.design, result.vref
    op, caps, items, roots = predictions(result)
    c1_pf = design.c1_units * devices.mim_capacitance(design.unit_um) * 1e12
    return {
        "generated_by": "rockbed.sizing.preamp",
        "vref": vref,
        "reference_a": design.reference,
        "cload_f": design.cload,
        "groups": groups(design),
        "capacitors": {
            "unit_um": design.unit_um, "c1_units": design.c1_units, "c2_units": design.c2_units,
            "cc_unit_um": design.cc_unit_um, "cc_units": design.cc_units,
            "c1_f": caps["c1"], "c2_f": caps["c2"], "cc_f": caps["cc"], "cin_f": caps["cin"],
        },
        "window_margin_v": result.sizer.margin(design),
        "pfet_pair": result.sizer.pfet_pair(design),
        "search": {"load": result.load_rows, "pair": result.pair_rows},
        "figures": figures(result),
        "typical": {"point": point_name(op), "nodes": op.nodes, "poles": roots,
                    "points": {k: {"vgs": p.vgs, "vds": p.vds, "id": p.current, "gm": p.gm, "gds": p.gds,
                                   "cgg": p.cgg, "zeta": p.zeta} for k, p in op.points.items()}},
        "predicted": {"point": point_name(op), "items": items},
        # the layout and the cell netlists read these two
        "pair": {"device": devices.KIT_PREFIX + NFET, "current_ua": op.points["pair_out"].current * 1e6,
                 "finger_width_um": design.pair.width, "length_um": design.pair.length,
                 "fingers_per_side": design.pair.fingers},
        "c1": {"device": devices.KIT_PREFIX + devices.MIM, "unit_um": design.unit_um,
               "units": design.c1_units, "rows": 10, "cols": design.c1_units // 10,
               "unit_pf": devices.mim_capacitance(design.unit_um) * 1e12},
        "c1_pf": c1_pf,
        **feedback_json(result),
    }


INVERTER = {"pfet": Group(PFET, 1.0, 0.35, 1), "nfet": Group(NFET, 0.42, 0.35, 1)}


def feedback_json(result):
    """The switch, nulling resistor, pseudoresistor, C2 and inverter sections, as the netlists read them."""
    side, design = result.side, result.design
    if side is None:
        return {}
    pseudo = side.pseudo
    area, perimeter = feedback.well_geometry(pseudo, side.switch)
    return {
        "nulling": {"groups": {name: asdict(group) for name, group in side.nulling.groups().items()},
                    "search": side.nulling_rows, "bench_search": side.nulling_bench},
        "pseudoresistor": {"device": feedback.ELEMENT, "elements": pseudo.elements, "width": pseudo.width,
                           "length": pseudo.length, "vpr": pseudo.vpr, "search": side.pseudo_rows},
        "switch_search": side.switch_rows,
        "reset_attempts": side.attempts,
        "c2": {"device": devices.KIT_PREFIX + devices.MIM, "unit_um": design.unit_um, "units": design.c2_units,
               "rows": 1, "cols": design.c2_units},
        "inverter": {name: asdict(group) for name, group in INVERTER.items()},
        # the two pseudoresistor wells, tied to their driven ends; planned size until drawn
        "wells": [{"node": node, "area_um2": area, "perimeter_um": perimeter} for node in ("out", "vref")],
    }


def nulling_from(sizing):
    groups = sizing["nulling"]["groups"]
    return feedback.Nulling(**{name: Group(**values) for name, values in groups.items()})


def design_from(sizing):
    """The Design that a sizing JSON holds."""
    caps = sizing["capacitors"]
    groups = {name: Group(**values) for name, values in sizing["groups"].items()}
    return Design(
        **groups, reference=sizing["reference_a"], cload=sizing["cload_f"], cc_units=caps["cc_units"],
        cc_unit_um=caps["cc_unit_um"], c1_units=caps["c1_units"], c2_units=caps["c2_units"], unit_um=caps["unit_um"])


def predict_again(sizing_path, spec_path=SPEC, tables_folder=TABLES):
    """Predicted figures of the design in a sizing JSON, worked again with the code as it is now."""
    sizing = json.loads(Path(sizing_path).read_text())
    sizer = Sizer(load(spec_path), Tables(tables_folder))
    side = None
    if "nulling" in sizing:
        side = feedback.Feedback(design_from(sizing).switch, nulling_from(sizing), None, [], [], [])
    result = Result(sizer, design_from(sizing), sizing["vref"], [], [], [], [], side)
    _, _, items, _ = predictions(result)
    return items


def write_predicted(path, items):
    Path(path).write_text(json.dumps({"generated_by": "rockbed.sizing.preamp", "point": point_name_typical(),
                                      "items": items}, indent=1) + "\n")


def point_name_typical():
    corner, vdd, temp = TYPICAL
    return f"{corner} {vdd:g} V {temp:g} C"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rockbed.sizing.preamp")
    parser.add_argument("out", help="sizing JSON to write, or to read with --again")
    parser.add_argument("--predicted", help="also write the predicted figures for the prediction check")
    parser.add_argument("--again", action="store_true",
                        help="size nothing; predict the figures of the design in OUT again")
    parser.add_argument("--spec", default=str(SPEC))
    parser.add_argument("--tables", default=str(TABLES))
    args = parser.parse_args(argv)
    if args.again:
        if not args.predicted:
            parser.error("--again needs --predicted")
        try:
            write_predicted(args.predicted, predict_again(args.out, args.spec, args.tables))
        except (OSError, KeyError, ValueError, ota.TableError) as error:
            print(f"prediction failed: {error}", file=sys.stderr)
            return 1
        print(f"wrote {args.predicted}")
        return 0
    try:
        result = size(args.spec, args.tables)
        data = sizing_json(result)
        work = ROOT / "build" / "work" / "feedback"
        library = devices.library_path(devices.KIT)
        nulling, rows = feedback.bench_nulling(data, feedback.bench_candidates(result.design), work / "chosen",
                                               library)
        result.side.nulling, result.side.nulling_bench = nulling, rows
        result.side.attempts = feedback.bench_attempts(data, result.design, work, library)
        data = sizing_json(result)
        rows, attempts = feedback.settle_pseudo(data, work, library)
        data["network"] = {"rows": rows, "attempts": attempts}
        chosen = data["pseudoresistor"]
        data["pseudoresistor"]["table"] = result.side.element_table(
            feedback.Pseudo(chosen["elements"], chosen["width"], chosen["length"]))
    except (SizingError, ota.TableError, feedback.FeedbackError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    if args.predicted:
        write_predicted(args.predicted, data["predicted"]["items"])
    print(f"vref {result.vref:.3f} V, Cc {result.design.cc_units} x {CC_UNIT_PF} pF, "
          f"pair {result.design.pair.fingers} x W {result.design.pair.width:g} L {result.design.pair.length:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
