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
from ..layout import plan
from ..spec import load
from ..tables import LIMITS, lock_corners, lock_temps
from . import feedback, ota
from .ota import NFET, PFET, Design, Group, Tables

ROOT = Path(__file__).resolve().parents[2]
SPEC = ROOT / "specs" / "preamp.yaml"
# each well's node, as the n-well diode study chose it
WELL_CHOICE = ROOT / "doc" / "well_diodes.json"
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
# widths per finger on the pfet table's own nodes; the wide ones bring the mirror's VSG down
# into weak inversion, which gives the pair its VDS back at sf and cold
LOAD_CHOICES = [(width, length) for length in (4.0, 8.0, 12.0, 20.0) for width in (5.0, 10.0, 20.0, 50.0, 100.0)]
# loads whose noise totals differ by less than this count as equally quiet, and the smaller goes first
NOISE_STEP_UV = 0.05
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
        # the CMRR row is a stretch row, so the search aims at its limit without refusing a design
        rows = tomllib.loads(Path(LIMITS).read_text()).get("spec", [])
        limits = [row.get("min") for row in rows if row.get("name") == "cmrr"]
        if len(limits) != 1 or not isinstance(limits[0], (int, float)):
            raise SizingError(f"{LIMITS} has no single cmrr row with a min")
        self.cmrr_aim = float(limits[0])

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

    def choose_vref(self, design, start=0.55, supplies=None, move=True):
        """vref in the common window: its centre, or lower where the rejection needs it and move is set."""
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
        return (self.rejection_vref(design, vref, low) if move else vref), rows

    # rejection

    def rejection(self, design, ops):
        """Predicted PSRR and CMRR at each operating point, with each corner's own capacitors.

        The search runs before the feedback network is sized, so it leaves out the supply's
        coupling through the held-off gates, about 0.1 fF on inp and less on inn.
        """
        rows = []
        for op in ops:
            found = ota.rejection(op, design, self.capacitors(design, op, cap_corner(op.corner)))
            rows.append({"point": point_name(op), "psrr_db": found["psrr_db"], "cmrr_db": found["cmrr_db"]})
        return rows

    def psrr_holds(self, design, vref):
        """Whether the predicted PSRR holds its target at every binding point of the lowest supply."""
        ops = self.ops(design, vref, temps=self.temps, supplies=[min(self.supplies)])
        if any("no operating" in problem for op in ops for problem in op.problems):
            return False
        return min(row["psrr_db"] for row in self.rejection(design, ops)) >= self.targets["psrr_db"]

    def rejection_vref(self, design, centre, low):
        """The window's centre where PSRR holds there; otherwise the middle of the window's lower
        part where it holds, since a lower vref gives the pair more VDS. The lowest supply is the
        one that squeezes the pair. Where PSRR holds nowhere the centre stays, and the search
        refuses the design."""
        if self.psrr_holds(design, centre):
            return centre
        bottom = math.ceil(low / VREF_STEP - 1e-9) * VREF_STEP
        if bottom >= centre or not self.psrr_holds(design, bottom):
            return centre

        # PSRR falls as vref rises, so the highest vref that holds lies between the two
        holds, misses = bottom, centre
        while misses - holds > 1.5 * VREF_STEP:
            middle = round((holds + misses) / 2 / VREF_STEP) * VREF_STEP
            if not holds < middle < misses:
                break
            if self.psrr_holds(design, middle):
                holds = middle
            else:
                misses = middle
        return round((bottom + holds) / 2 / VREF_STEP) * VREF_STEP

    def supply_coupling(self, side):
        """Capacitance from vdd to each OTA input in normal operation: the overlap of each chain's
        first element, whose gate is held on vdd, and on inp also that of the reference switch,
        whose gate sits on vdd while it is open."""
        element = ota.overlap(Group(PFET, side.pseudo.width, side.pseudo.length, 1))
        return {"supply_inn": element, "supply_inp": element + ota.overlap(side.switch)}

    # noise

    def noise(self, design, op, c_ratio):
        """Input-referred noise of the pair and load from 10 Hz to 10 kHz (V rms), by device."""
        tables = {NFET: self.tables(NFET, op.corner), PFET: self.tables(PFET, op.corner)}
        pair, load = op.points["pair_out"], op.points["load_out"]
        return noise_parts(pair, tables[pair.group.device], load, tables[load.group.device], op.temp, c_ratio)

    # choices

    def load_choice(self, pair):
        """Every load with its worst noise factor at the budget temperature and worst VSG; those that
        hold the noise factor, in the order of the choices."""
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
        fitting = [(r["width_um"], r["length_um"]) for r in rows if r["ok"]]
        if not fitting:
            raise SizingError(f"no load holds the noise factor at {limit}: " + ", ".join(
                f"W {r['width_um']:g} L {r['length_um']:g}: {r['noise_factor']:.2f}" for r in rows))
        return fitting, rows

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

    def assess(self, design, move=True):
        """Gains, vref and the worst predicted PSRR and CMRR of a candidate, with what it misses;
        vref moves down from the window's centre for the rejection only where move is set."""
        typical = ota.operating_point(design, self.tables, "tt", 1.2, 27, 0.55)
        found = {"gain_db": typical.gain_db(), "worst_gain_db": None, "vref": None, "worst_psrr_db": None,
                 "worst_cmrr_db": None, "misses": []}
        if typical.gain_db() < self.targets["open_loop_gain_db"]:
            found["misses"].append("typical gain")
            return found

        # the upper end of the window is lowest at the lowest supply
        vref, _ = self.choose_vref(design, supplies=[min(self.supplies)], move=move)
        if vref is None:
            found["misses"].append("window")
            return found
        found["vref"] = vref
        ops = self.ops(design, vref, temps=self.temps)
        if any("no operating" in problem for op in ops for problem in op.problems):
            found["misses"].append("operating point")
            return found
        found["worst_gain_db"] = min(op.gain_db() for op in ops)
        if found["worst_gain_db"] < self.targets["open_loop_gain_min_db"] + GAIN_MARGIN_DB:
            found["misses"].append("worst gain")
        rejection = self.rejection(design, ops)
        found["worst_psrr_db"] = min(row["psrr_db"] for row in rejection)
        found["worst_cmrr_db"] = min(row["cmrr_db"] for row in rejection)
        if found["worst_psrr_db"] < self.targets["psrr_db"]:
            found["misses"].append("psrr")
        return found

    def pick_load(self, pair, loads, unit_length, capacitors):
        """The load for this pair, and one row a load.

        The remedies for the rejection come in two rounds. First the loads within the noise budget,
        with vref at the window's centre, so that a wider load is the first remedy. Where none
        holds, every load again with vref free to move down inside the window. Loads are tried
        quietest first, and of those that hold the PSRR target, the gains and a window and lie
        within NOISE_STEP_UV of the quietest such load, the smallest that reaches the CMRR aim is
        taken, or else the smallest. No design comes back where no load holds.
        """
        pseudo = self.targets["noise_uvrms"]["pseudoresistor"] * 1e-6
        trials = []
        for width, length in loads:
            design = replace(self.design((pair.fingers, pair.length), (width, length), unit_length), **capacitors)
            thermal, flicker, _ = self.pair_noise_at_budget(design, 0.55)
            total = math.sqrt(thermal ** 2 + flicker ** 2 + pseudo ** 2)
            row = {"width_um": width, "length_um": length, "thermal_uv": thermal * 1e6, "flicker_uv": flicker * 1e6,
                   "total_uv": total * 1e6, "gate_area_um2": design.load.gate_area * 2 + design.second.gate_area}
            trials.append((design, row))
        trials.sort(key=lambda trial: trial[1]["total_uv"])
        rows = [row for _, row in trials]

        budget = self.targets["noise_uvrms"]["total"]
        for move in (False, True):
            holding = []
            for design, row in trials:
                if not move and row["total_uv"] > budget:
                    break
                if holding and row["total_uv"] > holding[0][1]["total_uv"] + NOISE_STEP_UV:
                    break
                found = self.assess(design, move)
                row.update(found, misses=", ".join(found["misses"]), vref_moved=move)
                if not found["misses"]:
                    holding.append((design, row))
            if holding:
                aimed = [trial for trial in holding if trial[1]["worst_cmrr_db"] >= self.cmrr_aim]
                design, row = min(aimed or holding, key=lambda trial: trial[1]["gate_area_um2"])
                if not aimed:
                    row["misses"] = "cmrr aim"
                return design, row, rows
        return None, None, rows

    def search(self, unit_length, capacitors):
        """The smallest pair, with its load, that holds the PSRR target, meets the gain targets, has a
        window and fits the noise budget; failing the budget, the quietest that holds the rest."""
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
                loads, factor_rows = self.load_choice(pair)
            except SizingError as error:
                row.update(ok=False, why=str(error))
                continue
            design, chosen, load_rows = self.pick_load(pair, loads, unit_length, capacitors)
            factors = {(r["width_um"], r["length_um"]): r for r in factor_rows}
            for load_row in load_rows:
                load_row.update(factors.pop((load_row["width_um"], load_row["length_um"])))
            load_rows += [{**r, "misses": "noise factor"} for r in factors.values()]
            if design is None:
                misses = sorted({miss for r in load_rows if r.get("misses") for miss in r["misses"].split(", ")})
                row.update(ok=False, why="every load misses one of " + ", ".join(misses))
                continue
            chosen["chosen"] = True
            row.update(load=f"W {chosen['width_um']:g} L {chosen['length_um']:g}",
                       **{key: chosen[key] for key in ("thermal_uv", "flicker_uv", "total_uv", "gain_db",
                                                       "worst_gain_db", "vref", "vref_moved", "worst_psrr_db",
                                                       "worst_cmrr_db")})
            reasons = [chosen["misses"]] if chosen["misses"] else []
            candidates.append((design, load_rows, row))
            if chosen["total_uv"] > noise_budget["total"]:
                reasons.append("noise budget")
            row["ok"] = not reasons
            row["why"] = ", ".join(reasons)
            if row["ok"]:
                return design, load_rows, rows
        if candidates:
            design, load_rows, row = min(candidates, key=lambda c: c[2]["total_uv"])
            row["chosen"] = "over the noise budget or under the CMRR aim, the quietest that holds the rest"
            return design, load_rows, rows
        raise SizingError("no pair and load hold the PSRR target, the gain targets and a window: " + "; ".join(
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

    def reset_ohm(self, op):
        """The feedback chain's resistance in reset at the point of op, from the reset table. The
        passive corners ll and hh share tt's transistors, so they read tt's row."""
        section = op.corner if op.corner in feedback.PROCESS_CORNERS else "tt"
        return feedback.reset_resistance(self.side.reset_rows, section, op.vdd, op.temp)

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
    rows = {"window": [], "gain": [], "f_high": [], "current": [], "loop": [], "noise": [], "rejection": [],
            "headroom": []}
    coupling = sizer.supply_coupling(result.side)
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
        rz, reset_ohm = result.rz(op), result.reset_ohm(op)
        reset = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "reset", caps, FREQS, rz=rz, reset_ohm=reset_ohm))
        normal = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "normal", caps, FREQS, rz=rz))
        rows["loop"].append({"point": point_name(op), "reset_ohm": reset_ohm, "rz_ohm": rz,
                             "rz_gm2": rz * op.points["second"].gm,
                             "ugf_reset_hz": reset[0], "pm_reset_deg": reset[1],
                             "ugf_normal_hz": normal[0], "pm_normal_deg": normal[1],
                             "miller_zero_hz": op.points["second"].gm / (2 * math.pi * caps["cc"])})
        rejection = ota.rejection(op, design, {**caps, **coupling}, rz)
        rows["rejection"].append({"point": point_name(op), "psrr_db": rejection["psrr_db"],
                                  "cmrr_db": rejection["cmrr_db"]})
        margins = ota.headroom(op)
        worst = ota.least(margins)
        rows["headroom"].append({"point": point_name(op), "worst_device": worst, "worst_margin_v": margins[worst],
                                 "margins_v": margins})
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
    # response cannot part; without it the mirror's pole sits close above the second with its
    # left-half-plane zero just beyond. Their sum of time constants, less that of such zeros past
    # the first, is what the loop's phase sees, and both the model and the fit give it well, so
    # the second pole is taken as one over that sum.
    if len(poles) < 3:
        raise SizingError(f"the open-loop model has {len(poles)} poles, not three or more")
    pair_hz = math.sqrt(abs(poles[1] * poles[2]))
    # the fit's fourth pole starts far out where the model has none
    fourth_hz = abs(poles[3].real) if len(poles) > 3 else 100 * abs(poles[2])
    lagging = sum((-1 / pole).real for pole in poles[1:])
    leading = sum((-1 / zero).real for zero in zeros[1:] if zero.real < 0)
    items["pole2_hz"] = 1 / (lagging - leading)
    # a positive zero lies in the right half plane
    items["zero1_hz"] = zeros[0].real
    items["gain_db"] = op.gain_db()
    items["f_high_hz"] = sizer.f_high(op, design, "nom")
    items["idd_a"] = result.supply_current(op)
    c_ratio = sizer.c_ratio(design, op.points["pair_in"].cgg)
    parts = sizer.noise(design, op, c_ratio)
    items["noise_uv"] = math.sqrt(sum(value ** 2 for value in parts.values())) * 1e6
    if result.side and result.side.pseudo:
        items.update(feedback.typical_chain(result.side, vref, caps["c2"], *TYPICAL))
    roots = {"poles_hz": [abs(p.real) for p in poles[:3]], "zeros_hz": [z.real for z in zeros[:2]],
             "pair_hz": pair_hz, "pair_q": pair_hz / abs(poles[1].real + poles[2].real),
             "fourth_hz": fourth_hz}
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
               "units": design.c1_units, **dict(zip(("rows", "cols"), c1_grid(design.c1_units))),
               "unit_pf": devices.mim_capacitance(design.unit_um) * 1e12},
        "c1_pf": c1_pf,
        **feedback_json(result),
    }


INVERTER = {"pfet": Group(PFET, 1.0, 0.35, 1), "nfet": Group(NFET, 0.42, 0.35, 1)}


def feedback_json(result):
    """The switch, nulling resistor, pseudoresistor, reset, C2 and inverter sections, as the netlists read them."""
    side, design = result.side, result.design
    if side is None:
        return {}
    pseudo = side.pseudo
    element = {"elements": pseudo.elements, "width": pseudo.width, "length": pseudo.length}
    chain_area, chain_perimeter = plan.chain_well(element)
    ref_area, ref_perimeter = plan.chain_well(element, asdict(side.switch))
    reset_groups = {name: asdict(group) for name, group in side.reset.groups().items()}
    reset_area, reset_perimeter = plan.replica_well(reset_groups)
    nodes = well_choice()
    data = {
        "pseudoresistor": {"device": feedback.ELEMENT, "elements": pseudo.elements, "width": pseudo.width,
                           "length": pseudo.length, "vpr": pseudo.vpr, "search": side.pseudo_rows},
        "switch_search": side.switch_rows,
        "reset": {"groups": {name: asdict(group) for name, group in side.reset.groups().items()},
                  "search": side.reset_search, "rows": side.reset_rows},
        "nulling": None,
        "nulling_bench": side.nulling_bench,
        "c2": {"device": devices.KIT_PREFIX + devices.MIM, "unit_um": design.unit_um, "units": design.c2_units,
               "rows": 1, "cols": design.c2_units},
        "inverter": {name: asdict(group) for name, group in INVERTER.items()},
        # the pseudoresistor and replica wells, each on the node that the well study chose, at the size
        # that the cells draw
        "wells": [{"node": nodes["feedback"], "area_um2": chain_area, "perimeter_um": chain_perimeter},
                  {"node": nodes["reference"], "area_um2": ref_area, "perimeter_um": ref_perimeter},
                  {"node": nodes["replica"], "area_um2": reset_area, "perimeter_um": reset_perimeter}],
    }
    if side.nulling:
        data["nulling"] = {"groups": {name: asdict(group) for name, group in side.nulling.groups().items()},
                           "search": side.nulling_rows}
    return data


def well_choice(path=None):
    """The node of each well from the well study's choice file."""
    path = Path(path or WELL_CHOICE)
    try:
        choice = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SizingError(f"{path}: no well choice ({error}); make study-wells writes it") from None
    names = ("feedback", "reference", "replica")
    if not isinstance(choice, dict) or not all(isinstance(choice.get(name), str) for name in names):
        raise SizingError(f"{path}: the well choice must name the node of each of {', '.join(names)}")
    return {name: choice[name] for name in names}


def nulling_from(sizing):
    if not sizing.get("nulling"):
        return None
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
    chain = sizing["pseudoresistor"]
    pseudo = feedback.Pseudo(chain["elements"], chain["width"], chain["length"], chain["vpr"])
    context = (feedback.Elements(tables_folder), sizing["vref"], sizing["capacitors"]["c2_f"], sizer.supplies,
               sizer.all_temps)
    side = feedback.Feedback(design_from(sizing).switch, nulling_from(sizing), pseudo, [], [], [], context=context,
                             reset_rows=sizing["reset"]["rows"])
    result = Result(sizer, design_from(sizing), sizing["vref"], [], [], [], [], side)
    _, _, items, _ = predictions(result)
    return items


def write_sizing(path, data):
    """The sizing JSON that the netlists, the layout and the report read."""
    out = Path(path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")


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
        except (OSError, KeyError, ValueError, ota.TableError, feedback.FeedbackError) as error:
            print(f"prediction failed: {error}", file=sys.stderr)
            return 1
        print(f"wrote {args.predicted}")
        return 0
    try:
        result = size(args.spec, args.tables)
        work = ROOT / "build" / "work" / "feedback"
        library = devices.library_path(devices.KIT)

        # Rz only where the openloop bench needs it
        data = sizing_json(result)
        margins = result.sizer.targets["phase_margin_deg"]
        rows = bench_margins(data, result.sizer, work / "no_nulling", library)
        result.side.nulling_bench = rows
        if not margins_hold(rows, margins):
            nulling, table = feedback.bench_nulling(data, feedback.bench_candidates(result.design),
                                                    work / "nulling", library)
            result.side.nulling, result.side.nulling_rows = nulling, table
            data = sizing_json(result)
            result.side.nulling_bench = bench_margins(data, result.sizer, work / "chosen", library)

        # chain from the network runs, then the count of C1 units that centres the gain
        data = sizing_json(result)
        network, attempts = feedback.settle_pseudo(data, work, library)
        chosen = data["pseudoresistor"]
        settled = feedback.Pseudo(chosen["elements"], chosen["width"], chosen["length"], result.side.pseudo.vpr)
        if settled != result.side.pseudo:
            result.side.pseudo = settled
            result.side.resize_reset(result.sizer, result.design, result.vref)
        units, centring = centre_gain(result, network)
        if units != result.design.c1_units:
            result.design = replace(result.design, c1_units=units)
            data = sizing_json(result)
            network = feedback.network_rows(data, work, library)
            units_after, centring = centre_gain(result, network)
            centring["rerun_units"] = units_after
        data = sizing_json(result)
        data["network"] = {"rows": network, "attempts": attempts}
        data["gain_centring"] = centring
        data["pseudoresistor"]["table"] = result.side.element_table(result.side.pseudo)
        data["reset"]["check"] = reset_check(result, work / "reset_check", library)
    except (SizingError, ota.TableError, feedback.FeedbackError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    write_sizing(args.out, data)
    if args.predicted:
        write_predicted(args.predicted, data["predicted"]["items"])
    print(f"vref {result.vref:.3f} V, Cc {result.design.cc_units} x {CC_UNIT_PF} pF, "
          f"pair {result.design.pair.fingers} x W {result.design.pair.width:g} L {result.design.pair.length:g}, "
          f"C1 {result.design.c1_units} units, Rz {'kept' if result.nulling else 'none'}")
    return 0


# The loop on the openloop bench at every binding point

def bench_margins(sizing, sizer, work, library, jobs=None):
    """Gain and both phase margins of the rendered OTA on the openloop bench at every binding point."""
    import os
    from concurrent.futures import ThreadPoolExecutor

    from ..netlist import render_benches, render_cells

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    cells = render_cells(sizing)
    path = work / "cells.spice"
    path.write_text("".join(cells[name] for name in feedback.OPENLOOP_CELLS))
    bench = render_benches(sizing)["openloop"]
    points = list(sizer.grid(temps=sizer.temps))
    with ThreadPoolExecutor(max_workers=jobs or os.cpu_count() or 1) as pool:
        futures = [pool.submit(feedback.run_openloop, work, library, corner, vdd, temp, path, bench)
                   for corner, vdd, temp in points]
        return [{"point": f"{corner} {vdd:g} V {temp:g} C", **future.result()}
                for (corner, vdd, temp), future in zip(points, futures)]


def margins_hold(rows, margins):
    if not rows:
        raise SizingError("the openloop bench gave no points")
    return all(row["pm_reset_deg"] >= margins["reset"] and row["pm_normal_deg"] >= margins["normal"]
               for row in rows)


# Gain centring

GAIN_TARGET_DB = 40.0
GAIN_INSIDE_DB = 0.3
C1_STEPS = 12


def c1_grid(units):
    """Rows and columns of the C1 array: the squarest grid of exactly this many units."""
    rows = max(k for k in range(1, math.isqrt(units) + 1) if units % k == 0)
    return rows, units // rows


def block_gain_db(network_db, units, network_units, op, design, sizer):
    """Closed-loop gain at op: the feedback network's gain with an ideal amplifier, scaled to this
    count of C1 units, less the loop's gain error with the OTA's open-loop gain from the tables."""
    trial = replace(design, c1_units=units)
    caps = sizer.capacitors(trial, op)
    beta = caps["c2"] / (caps["c1"] + caps["c2"] + caps["cin"])
    loop = op.gain() * beta
    return network_db + 20 * math.log10(units / network_units) + 20 * math.log10(loop / (1 + loop))


def centre_gain(result, network):
    """The count of C1 units that puts the middle of the predicted gain over every binding point
    nearest the target, on a grid that an array can take (at least 4 rows)."""
    sizer, design = result.sizer, result.design
    by_point = {(row["corner"], row["vdd"], row["temp"]): row["gain_db"] for row in network}
    ops = sizer.ops(design, result.vref, temps=sizer.temps)
    trials = []
    for units in range(design.c1_units - C1_STEPS, design.c1_units + C1_STEPS + 1):
        if c1_grid(units)[0] < 4:
            continue
        gains = []
        for op in ops:
            section = op.corner if op.corner in feedback.PROCESS_CORNERS else "tt"
            try:
                network_db = by_point[(section, op.vdd, op.temp)]
            except KeyError:
                raise SizingError(f"the network run has no gain at {section} {op.vdd:g} V {op.temp:g} C") from None
            gains.append(block_gain_db(network_db, units, design.c1_units, op, design, sizer))
        low, high = min(gains), max(gains)
        trials.append({"units": units, "low_db": low, "high_db": high, "centre_db": (low + high) / 2,
                       "inside": bool(low >= 39 + GAIN_INSIDE_DB and high <= 41 - GAIN_INSIDE_DB)})
    if not trials:
        raise SizingError("no count of C1 units near the ratio fits an array")
    best = min(trials, key=lambda trial: abs(trial["centre_db"] - GAIN_TARGET_DB))
    if not best["inside"]:
        raise SizingError(f"C1 of {best['units']} units puts the gain at {best['low_db']:.2f} to "
                          f"{best['high_db']:.2f} dB, less than {GAIN_INSIDE_DB} dB inside the row")
    best["chosen"] = True
    return best["units"], {"network_units": design.c1_units, "trials": trials}


def reset_check(result, folder, library):
    """The chain's reset resistance from the tables beside a direct ngspice run, at typical and at
    the point where the replica's sink has the least headroom."""
    side = result.side
    rows = []
    for corner, vdd, temp in (("tt", 1.2, 27), ("sf", 1.08, -20)):
        table = feedback.reset_resistance(side.reset_rows, corner, vdd, temp)
        simulated = feedback.simulated_reset(side.reset, side.pseudo, result.vref, library, corner, vdd, temp,
                                             Path(folder) / f"{corner}_{vdd:g}_{temp:g}", design=result.design)
        rows.append({"point": f"{corner} {vdd:g} V {temp:g} C", "table_ohm": table,
                     "simulated_ohm": simulated["r_chain_ohm"], "simulated_gate_v": simulated["gate_v"],
                     "ratio": table / simulated["r_chain_ohm"]})
    return rows


if __name__ == "__main__":
    sys.exit(main())
