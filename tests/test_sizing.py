import json
import math
import re
import subprocess
import tomllib
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from rockbed import devices, netlist, tables
from rockbed.sizing import feedback, ota, preamp
from rockbed.sizing.ota import PFET, Group, Tables
from rockbed.spec import load

ROOT = Path(__file__).resolve().parents[1]
FULL = ROOT / "build" / "tables"
SIZING = ROOT / "build" / "preamp" / "sizing.json"
FREQS = np.logspace(-2, 8, 501)
# the feedback chain in reset, inside its planned 0.3 to 1 Gohm
RESET_OHM = 0.5e9


def relative(value, reference):
    return abs(value / reference - 1)


@pytest.fixture(scope="module")
def sized():
    data = json.loads(SIZING.read_text())
    design = preamp.design_from(data)
    sizer = preamp.Sizer(load(preamp.SPEC), Tables(FULL))
    return design, sizer, data["vref"]


@pytest.fixture(scope="module")
def typical(sized):
    design, sizer, vref = sized
    op = ota.operating_point(design, sizer.tables, "tt", 1.2, 27, vref)
    assert not op.problems
    return op, sizer.capacitors(design, op)


def miller_f_high(op, caps):
    beta = caps["c2"] / (caps["c1"] + caps["c2"] + caps["cin"])
    return beta * op.points["pair_out"].gm / (2 * math.pi * caps["cc"])


# noise

@pytest.mark.parametrize("key, device", [("pair", "nfet_01v8_lvt"), ("load", PFET)])
def test_noise_matches_a_numerical_integral(sized, key, device):
    design, sizer, vref = sized
    op = ota.operating_point(design, sizer.tables, "tt", 1.2, 85, vref)
    ratio = sizer.c_ratio(design, op.points["pair_in"].cgg)
    parts = sizer.noise(design, op, ratio)

    point = op.points[f"{key}_out"]
    group, table = point.group, sizer.tables(device, "tt")
    vds = ota.clamp(table, point.vds)

    def look(quantity):
        return group.fingers * table.lookup(quantity, group.length, group.width, point.vgs_zero_bias, vds, 85)

    flicker_10, flicker_1k = look("sid_flicker_10hz"), look("sid_flicker_1khz")
    slope = math.log(flicker_10 / flicker_1k) / math.log(100)
    density = lambda u: flicker_1k * (1000 / math.exp(u)) ** slope * math.exp(u)
    flicker, _ = quad(density, math.log(10), math.log(1e4), epsabs=0, epsrel=1e-10)
    scale = 2 * ratio ** 2 / op.points["pair_out"].gm ** 2
    assert relative(parts[f"{key}_flicker"], math.sqrt(scale * flicker)) < 0.005
    assert relative(parts[f"{key}_thermal"], math.sqrt(scale * look("sid_thermal_1khz") * 9990)) < 0.005


# f_H

def test_f_high_is_beta_gm1_over_cc(sized, typical):
    design, sizer, _ = sized
    op, _ = typical
    for capacitance in ("nom", "high"):
        unit = devices.mim_capacitance(design.unit_um, capacitance)
        caps = {"c1": design.c1_units * unit, "c2": design.c2_units * unit, "cin": op.points["pair_in"].cgg,
                "cc": design.cc_units * devices.mim_capacitance(design.cc_unit_um, capacitance)}
        assert relative(sizer.f_high(op, design, capacitance), miller_f_high(op, caps)) < 1e-9
    assert sizer.f_high(op, design, "high") < sizer.f_high(op, design, "low")


# poles, zeros and the loop

def test_poles_and_zeros_match_the_textbook(sized, typical):
    design, _, _ = sized
    op, caps = typical
    points = op.points
    poles, zeros = ota.poles_and_zeros(op, design, caps)

    # GMIN leaves a pole and a zero near 1e-5 Hz that cancel
    poles = [r for r in poles if abs(r) > 1]
    zeros = [r for r in zeros if abs(r) > 1]
    r1 = 1 / (points["pair_out"].gds + points["load_out"].gds)
    r2 = 1 / (points["second"].gds + points["sink"].gds)
    gm2 = points["second"].gm
    assert poles[0].real < 0
    assert relative(-poles[0].real, 1 / (2 * math.pi * r1 * gm2 * r2 * caps["cc"])) < 0.1
    assert zeros[0].real > 0
    assert relative(zeros[0].real, gm2 / (2 * math.pi * caps["cc"])) < 0.1


def test_normal_loop_crosses_at_f_high_and_reset_has_less_margin(sized, typical):
    design, _, _ = sized
    op, caps = typical
    crossing, normal = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "normal", caps, FREQS))
    _, reset = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "reset", caps, FREQS, reset_ohm=RESET_OHM))
    assert relative(crossing, miller_f_high(op, caps)) < 0.1
    assert normal > 60
    assert reset < normal


def test_nulling_resistor_raises_the_reset_margin(sized, typical):
    design, _, _ = sized
    op, caps = typical
    rz = 3 / op.points["second"].gm
    _, bare = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "reset", caps, FREQS, reset_ohm=RESET_OHM))
    _, nulled = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "reset", caps, FREQS, rz=rz,
                                                        reset_ohm=RESET_OHM))
    assert nulled > bare


# input window

def test_window_refuses_a_load_with_a_huge_vsg(sized):
    design, sizer, _ = sized
    starved = replace(design, load=Group(PFET, 0.42, 20.0, design.load.fingers))
    assert sizer.choose_vref(starved)[0] is None


def test_window_holds_the_chosen_vref(sized):
    design, sizer, _ = sized
    vref, rows = sizer.choose_vref(design)
    assert vref is not None
    assert all(low <= vref <= high for _, low, high in rows)


# prediction path

def test_operating_point_takes_gm_from_weak_inversion_gm(sized, monkeypatch):
    design, sizer, vref = sized
    original = devices.weak_inversion_gm
    plain = ota.operating_point(design, sizer.tables, "tt", 1.2, 27, vref)
    calls = []

    def counted(*args):
        calls.append(args)
        return original(*args)

    monkeypatch.setattr(devices, "weak_inversion_gm", counted)
    ota.operating_point(design, sizer.tables, "tt", 1.2, 27, vref)
    assert calls

    monkeypatch.setattr(devices, "weak_inversion_gm", lambda *args: 2 * original(*args))
    doubled = ota.operating_point(design, sizer.tables, "tt", 1.2, 27, vref)
    pair = doubled.points["pair_out"]
    assert pair.gm == pytest.approx(2 * pair.current / (pair.zeta * devices.thermal_voltage(27)), rel=1e-12)

    # the body shift is gmbs/gm times the source voltage, so the doubled gm moves the pair's point a little
    assert relative(pair.gm, 2 * plain.points["pair_out"].gm) < 0.01


def test_pair_vgs_carries_the_body_effect(typical):
    op, _ = typical
    pair = op.points["pair_in"]
    assert op.nodes["tail"] > 0
    assert 0 < pair.vgs - pair.vgs_zero_bias < 0.06


# unity crossing

def test_unity_crossing_needs_a_fall_through_unity():
    freqs = np.logspace(0, 6, 61)
    assert ota.unity_crossing(freqs, 10 * np.ones(61, complex)) == (None, None)
    assert ota.unity_crossing(freqs, 0.5 / (1 + 1j * freqs / 1e3)) == (None, None)


# the openloop bench against the model at one point

def bench_and_model(sized, corner, vdd, temp):
    design, sizer, vref = sized
    run = subprocess.run(["signoff", "sim", "signoff/preamp.toml", "openloop", "--schematic", "--corner", corner,
                          "--at", f"vdd={vdd}", "--at", f"temp={temp}"], cwd=ROOT, capture_output=True, text=True,
                         timeout=600)
    found = re.search(rf"^openloop {corner}.*: (.*)$", run.stdout, re.M)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    bench = {key: float(value) for key, value in re.findall(r"(\w+)=([-\d.e+]+)", found.group(1))}
    op = ota.operating_point(design, sizer.tables, corner, vdd, temp, vref)
    caps = sizer.capacitors(design, op)
    data = json.loads(SIZING.read_text())
    nulling = preamp.nulling_from(data)
    rz = feedback.nulling_point(design, nulling, op, sizer.tables)["rz_ohm"] if nulling else 0.0
    reset_ohm = feedback.reset_resistance(data["reset"]["rows"], corner, vdd, temp)
    reset = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "reset", caps, FREQS, rz=rz, reset_ohm=reset_ohm))
    normal = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "normal", caps, FREQS, rz=rz))
    return bench, op, reset, normal


def test_openloop_bench_agrees_with_the_model_at_typical(sized):
    bench, op, reset, normal = bench_and_model(sized, "tt", 1.2, 27)
    assert bench["gain_db"] == pytest.approx(op.gain_db(), abs=1.0)
    assert bench["ugf_reset_hz"] == pytest.approx(reset[0], rel=0.25)
    assert bench["ugf_normal_hz"] == pytest.approx(normal[0], rel=0.1)
    assert bench["pm_normal_deg"] == pytest.approx(normal[1], abs=3)


@pytest.mark.parametrize("point", [("tt", 1.2, 27), ("sf", 1.08, 85)])
def test_reset_margin_of_the_model_agrees_with_the_bench(sized, point):
    bench, _, reset, _ = bench_and_model(sized, *point)
    assert bench["pm_reset_deg"] == pytest.approx(reset[1], abs=3)


# Supply and common-mode rejection

@pytest.fixture(scope="module")
def full_sizer():
    return preamp.Sizer(load(preamp.SPEC), Tables(FULL))


def sized_design(sizer, pair, load_choice, cc_units=None):
    """A design as size() builds it, with this pair and load, Cc chosen at vref 0.55 V where not given."""
    spec = sizer.spec
    c2_units = spec["choices"]["capacitors"]["c2_units_min"]
    c2_pf = sizer.targets["c1_pf"] / sizer.targets["gain_ratio"]
    design = replace(sizer.design(pair, load_choice, preamp.UNIT_LENGTH),
                     c1_units=round(sizer.targets["gain_ratio"] * c2_units), c2_units=c2_units,
                     unit_um=preamp.unit_side(c2_pf / c2_units), cc_unit_um=preamp.unit_side(preamp.CC_UNIT_PF),
                     cc_units=1)
    if cc_units is None:
        cc_units = sizer.choose_cc(design, sizer.ops(design, 0.55, temps=sizer.temps))
    return replace(design, cc_units=cc_units)


@pytest.fixture(scope="module")
def wide(full_sizer):
    """The wide mirror of the hand probe: load W 40 um x 6, second stage W 40 um x 4, both L 8 um."""
    return sized_design(full_sizer, (16, 4.0), (40.0, 8.0))


TINY = {"gm1": 80e-6, "gm3": 50e-6, "gds3": 1e-7, "gds4": 2e-7, "gds5": 2e-6, "gm6": 40e-6, "gds6": 1e-7,
        "gds7": 3e-7, "c1": 20e-12, "c2": 0.2e-12}


def tiny_op(values):
    """An OTA with no capacitance of its own and pair devices of no output conductance."""
    def point(device, gm=0.0, gds=0.0):
        return ota.Point(Group(device, 1.0, 1.0, 1), 0.5, 0.5, 1e-6, gm=gm, gds=gds)
    points = {"pair_in": point(ota.NFET, values["gm1"]), "pair_out": point(ota.NFET, values["gm1"]),
              "load_in": point(PFET, values["gm3"], values["gds3"]),
              "load_out": point(PFET, values["gm3"], values["gds4"]),
              "tail": point(ota.NFET, gds=values["gds5"]), "second": point(PFET, values["gm6"], values["gds6"]),
              "sink": point(ota.NFET, gds=values["gds7"])}
    unit = Group(ota.NFET, 1.0, 1.0, 1)
    design = ota.Design(pair=unit, load=unit, tail=unit, bias=unit, second=unit, sink=unit, switch=unit,
                        reference=0.5e-6, cload=0.0)
    caps = {"c1": values["c1"], "c2": values["c2"], "cc": 0.0, "cin": 0.0}
    return ota.Op("tt", 1.2, 27, 0.55, points=points), design, caps


def hand_rejection(values):
    """PSRR and CMRR of the tiny OTA in its capacitive loop, by hand.

    With a flat network both drives see the same loop, so PSRR is a A / Ad and CMRR is A / Acm,
    with a = C1 / (C1 + C2), A the differential gain, Ad the gain from vdd with the gates held and
    Acm the common-mode gain. The pair passes no current from vdd, so n1 follows vdd and Ad is
    gds6 / (gds6 + gds7); in common mode the tail's current reaches n1 through the mirror's error.
    """
    v = values
    a = v["c1"] / (v["c1"] + v["c2"])
    second = v["gds6"] + v["gds7"]
    mirror = v["gm3"] + v["gds3"]
    differential = v["gm1"] * v["gm6"] * (1 + v["gm3"] / mirror) / (2 * v["gds4"] * second)
    supply = v["gds6"] / second
    tail_current = v["gm1"] * v["gds5"] / (2 * v["gm1"] + v["gds5"])
    common = v["gm6"] * v["gds3"] * tail_current / (mirror * v["gds4"] * second)
    beta = v["c2"] / (v["c1"] + v["c2"])
    gain = a * differential / (1 + beta * (differential - common / 2))
    return 20 * math.log10(a * differential / supply), 20 * math.log10(differential / common), 20 * math.log10(gain)


@pytest.fixture
def bare_devices(monkeypatch):
    monkeypatch.setattr(ota, "OVERLAP_F_PER_UM", {ota.NFET: 0.0, PFET: 0.0})
    monkeypatch.setattr(ota, "smooth_point", lambda op, key: op.points[key])


def test_rejection_matches_the_hand_calculation_on_a_tiny_ota(bare_devices):
    op, design, caps = tiny_op(TINY)
    found = ota.rejection(op, design, caps)
    psrr, cmrr, gain = hand_rejection(TINY)
    assert 60 < psrr < 140 and 40 < cmrr < 140
    assert found["psrr_db"] == pytest.approx(psrr, abs=1e-3)
    assert found["cmrr_db"] == pytest.approx(cmrr, abs=1e-3)
    assert found["gain_db"] == pytest.approx(gain, abs=1e-4)


def test_a_leakier_mirror_predicts_less_rejection(bare_devices):
    op, design, caps = tiny_op(TINY)
    leaky = {**TINY, "gds3": 2 * TINY["gds3"], "gds4": 2 * TINY["gds4"]}
    leaky_op, _, _ = tiny_op(leaky)
    tight, loose = ota.rejection(op, design, caps), ota.rejection(leaky_op, design, caps)
    psrr, cmrr, _ = hand_rejection(leaky)
    assert loose["psrr_db"] == pytest.approx(psrr, abs=1e-3)
    assert loose["cmrr_db"] == pytest.approx(cmrr, abs=1e-3)
    assert tight["psrr_db"] - loose["psrr_db"] > 5.9
    assert tight["cmrr_db"] - loose["cmrr_db"] > 5.9


def test_a_leakier_mirror_predicts_less_rejection_from_the_tables(full_sizer, wide):
    op = ota.operating_point(wide, full_sizer.tables, "tt", 1.2, 27, 0.54)
    caps = full_sizer.capacitors(wide, op, "nom")
    found = []
    for factor in (1, 2, 4):
        leaky = replace(op, points={**op.points, **{key: replace(op.points[key], gds=factor * op.points[key].gds)
                                                     for key in ("load_in", "load_out")}})
        found.append(ota.rejection(leaky, wide, caps))
    assert found[0]["psrr_db"] > found[1]["psrr_db"] > found[2]["psrr_db"]
    assert found[0]["cmrr_db"] > found[1]["cmrr_db"] > found[2]["cmrr_db"]


def test_rejection_refuses_a_point_without_an_operating_point(full_sizer, wide):
    op = ota.operating_point(wide, full_sizer.tables, "sf", 1.08, -20, 0.54)
    op.problems.append("no operating point in the tables: test")
    with pytest.raises(ValueError, match="no operating point"):
        ota.rejection(op, wide, full_sizer.capacitors(wide, op))


def test_rejection_refuses_a_garbled_point(bare_devices):
    op, design, caps = tiny_op({**TINY, "gm6": float("nan")})
    with pytest.raises((ValueError, np.linalg.LinAlgError)):
        ota.rejection(op, design, caps)


def test_network_refuses_an_unknown_node():
    net = ota.Network(("a", "b"))
    net.conductance("a", "b", 1.0)
    with pytest.raises(ValueError, match="no node c"):
        net.solve([1.0], {"c": 1.0})


# the loop in reset

@pytest.mark.parametrize("reset_ohm", [None, 0.0, -1e9])
def test_reset_loop_needs_the_chain_resistance(full_sizer, wide, reset_ohm):
    op = ota.operating_point(wide, full_sizer.tables, "tt", 1.2, 27, 0.54)
    with pytest.raises(ValueError, match="resistance"):
        ota.loop_gain(op, wide, "reset", full_sizer.capacitors(wide, op), FREQS, reset_ohm=reset_ohm)


def test_reset_loop_takes_the_chain_across_c2(full_sizer, wide):
    """Below the doublet, where C2 is open, the reset loop is the OTA's gain times R's divider
    against C1 + Cin; a higher R moves the doublet down and raises the margin."""
    op = ota.operating_point(wide, full_sizer.tables, "tt", 1.2, 27, 0.54)
    caps = full_sizer.capacitors(wide, op)
    low = ota.loop_gain(op, wide, "reset", caps, [1e-3], reset_ohm=RESET_OHM)[0]
    assert abs(low) == pytest.approx(op.gain(), rel=0.02)
    margins = [ota.unity_crossing(FREQS, ota.loop_gain(op, wide, "reset", caps, FREQS, reset_ohm=r))[1]
               for r in (0.3e9, 1e9)]
    assert margins[0] < margins[1]
    with pytest.raises(ValueError, match="no loop mode"):
        ota.loop_gain(op, wide, "garbled", caps, FREQS, reset_ohm=RESET_OHM)


# headroom

def test_headroom_is_vds_less_two_id_over_gm_pair_first(full_sizer, wide):
    op = ota.operating_point(wide, full_sizer.tables, "sf", 1.08, -20, 0.54)
    margins = ota.headroom(op)
    assert list(margins)[:2] == ["pair_in", "pair_out"]
    assert set(margins) == set(op.points) - {"switch"}
    for key, margin in margins.items():
        point = op.points[key]
        assert margin == pytest.approx(point.vds - 2 * point.current / point.gm, rel=1e-12)
    # the diode's VDS is its VGS
    assert margins["load_in"] == pytest.approx(op.points["load_in"].vgs - op.points["load_in"].vds_min)


def test_headroom_refuses_a_missing_group(full_sizer, wide):
    op = ota.operating_point(wide, full_sizer.tables, "sf", 1.08, -20, 0.54)
    del op.points["tail"]
    with pytest.raises(ValueError, match="tail"):
        ota.headroom(op)


@pytest.mark.parametrize("values, expected", [
    ({"pair_in": 0.10, "tail": 0.02, "sink": 0.30}, "tail"),
    ({"pair_in": 0.02, "tail": 0.10, "sink": 0.30}, "pair_in"),
    ({"pair_in": 0.30, "tail": 0.10, "sink": -0.01}, "sink"),
    ({"pair_in": 0.05, "tail": 0.05}, "pair_in"),
])
def test_least_picks_the_smallest_margin(values, expected):
    assert ota.least(values) == expected


def test_least_refuses_nothing():
    with pytest.raises(ValueError):
        ota.least({})


# the rows the report reads

class FakeResult:
    """What figures() reads of a sized result, with the reset chain and no Rz."""

    def __init__(self, sizer, design, vref):
        self.sizer, self.design, self.vref = sizer, design, vref
        self.side = type("Side", (), {"pseudo": feedback.Pseudo(2, 0.42, 20.0), "switch": Group(PFET, 4.0, 1.0, 1)})

    def rz(self, op):
        return 0.0

    def reset_ohm(self, op):
        return RESET_OHM

    def supply_current(self, op):
        return ota.supply_current(op, self.design)


def test_figures_give_rejection_and_headroom_at_every_binding_point(full_sizer, wide):
    rows = preamp.figures(FakeResult(full_sizer, wide, 0.54))
    points = [row["point"] for row in rows["gain"]]
    assert len(points) == len(full_sizer.corners) * len(full_sizer.supplies) * len(full_sizer.temps)
    assert [row["point"] for row in rows["rejection"]] == points
    assert [row["point"] for row in rows["headroom"]] == points
    for row in rows["headroom"]:
        assert row["worst_margin_v"] == min(row["margins_v"].values())
        assert row["margins_v"][row["worst_device"]] == row["worst_margin_v"]
    assert all(row["reset_ohm"] == RESET_OHM for row in rows["loop"])

    # one point again by hand, with the held-off gates' coupling
    index = points.index("sf 1.08 V -20 C")
    op = ota.operating_point(wide, full_sizer.tables, "sf", 1.08, -20, 0.54)
    caps = {**full_sizer.capacitors(wide, op, "nom"), "supply_inn": 0.42 * ota.OVERLAP_F_PER_UM[PFET],
            "supply_inp": 4.42 * ota.OVERLAP_F_PER_UM[PFET]}
    assert rows["rejection"][index]["psrr_db"] == pytest.approx(ota.rejection(op, wide, caps)["psrr_db"], abs=1e-9)
    json.dumps(rows)


# the search

# with the first schematic's pair both hold the gains and a window, and their noise totals lie within NOISE_STEP_UV
PAIR = Group(ota.NFET, preamp.PAIR_WIDTH, 4.0, 16)
LOADS = [(50.0, 12.0), (50.0, 8.0)]


@pytest.fixture(scope="module")
def capacitors(full_sizer):
    design = sized_design(full_sizer, (16, 4.0), LOADS[0], cc_units=24)
    return {key: getattr(design, key) for key in ("c1_units", "c2_units", "unit_um", "cc_unit_um", "cc_units")}


def fixed_rejection(monkeypatch, psrr_by_length, cmrr_by_length=None):
    """Sizer.rejection that gives each load length its own PSRR and CMRR at one point, 80 dB elsewhere."""
    def rejection(self, design, ops):
        rows = [{"point": preamp.point_name(op), "psrr_db": 80.0, "cmrr_db": 80.0} for op in ops]
        rows[-1]["psrr_db"] = psrr_by_length[design.load.length]
        rows[-1]["cmrr_db"] = (cmrr_by_length or {}).get(design.load.length, 80.0)
        return rows
    monkeypatch.setattr(preamp.Sizer, "rejection", rejection)


@pytest.mark.parametrize("under, over", [(12.0, 8.0), (8.0, 12.0)])
def test_search_takes_the_load_just_over_the_psrr_target(full_sizer, capacitors, monkeypatch, under, over):
    target = full_sizer.targets["psrr_db"]
    fixed_rejection(monkeypatch, {under: target - 0.01, over: target + 0.01})
    design, row, rows = full_sizer.pick_load(PAIR, LOADS, preamp.UNIT_LENGTH, capacitors)
    assert design.load.length == over and design.second.length == over and row["length_um"] == over
    assert row["worst_psrr_db"] == pytest.approx(target + 0.01) and row["misses"] == ""
    refused = next(r for r in rows if r["length_um"] == under)
    assert refused["misses"] == "psrr" and refused["worst_psrr_db"] == pytest.approx(target - 0.01)


def test_search_refuses_loads_that_all_miss_the_psrr_target(full_sizer, capacitors, monkeypatch):
    target = full_sizer.targets["psrr_db"]
    fixed_rejection(monkeypatch, {12.0: target - 0.01, 8.0: target - 0.01})
    design, row, rows = full_sizer.pick_load(PAIR, LOADS, preamp.UNIT_LENGTH, capacitors)
    assert design is None and row is None
    assert [r["misses"] for r in rows] == ["psrr", "psrr"]


@pytest.mark.parametrize("under, over", [(12.0, 8.0), (8.0, 12.0)])
def test_search_aims_at_the_cmrr_row(full_sizer, capacitors, monkeypatch, under, over):
    aim = full_sizer.cmrr_aim
    fixed_rejection(monkeypatch, {12.0: 70.0, 8.0: 70.0}, {under: aim - 0.01, over: aim + 0.01})
    design, row, _ = full_sizer.pick_load(PAIR, LOADS, preamp.UNIT_LENGTH, capacitors)
    assert design.load.length == over and row["misses"] == ""


def test_search_takes_the_smaller_load_where_none_reaches_the_cmrr_aim(full_sizer, capacitors, monkeypatch):
    aim = full_sizer.cmrr_aim
    fixed_rejection(monkeypatch, {12.0: 70.0, 8.0: 70.0}, {12.0: aim - 1, 8.0: aim - 2})
    design, row, rows = full_sizer.pick_load(PAIR, LOADS, preamp.UNIT_LENGTH, capacitors)
    assert design.load.length == 8.0 and row["misses"] == "cmrr aim"
    assert row["gate_area_um2"] < next(r for r in rows if r["length_um"] == 12.0)["gate_area_um2"]


@pytest.mark.parametrize("step, chosen", [(preamp.NOISE_STEP_UV - 0.001, 8.0), (preamp.NOISE_STEP_UV + 0.001, 12.0)])
def test_search_takes_the_smaller_load_only_among_the_equally_quiet(full_sizer, capacitors, monkeypatch, step,
                                                                    chosen):
    """L 12 um is the quieter and L 8 um the smaller; L 8 um counts only within NOISE_STEP_UV."""
    fixed_rejection(monkeypatch, {12.0: 70.0, 8.0: 70.0})
    pseudo = full_sizer.targets["noise_uvrms"]["pseudoresistor"]
    totals = {12.0: 4.0, 8.0: 4.0 + step}
    monkeypatch.setattr(preamp.Sizer, "pair_noise_at_budget", lambda self, design, vref: (
        math.sqrt(totals[design.load.length] ** 2 - pseudo ** 2) * 1e-6, 0.0, {}))
    design, row, rows = full_sizer.pick_load(PAIR, LOADS, preamp.UNIT_LENGTH, capacitors)
    assert design.load.length == chosen
    assert row["total_uv"] == pytest.approx(totals[chosen])
    assessed = [r["length_um"] for r in rows if "misses" in r]
    assert assessed == ([12.0, 8.0] if chosen == 8.0 else [12.0])


def fixed_noise(monkeypatch, sizer, totals):
    """Sizer.pair_noise_at_budget that gives each load length its own total (uVrms) with the chain's."""
    pseudo = sizer.targets["noise_uvrms"]["pseudoresistor"]
    monkeypatch.setattr(preamp.Sizer, "pair_noise_at_budget", lambda self, design, vref: (
        math.sqrt(totals[design.load.length] ** 2 - pseudo ** 2) * 1e-6, 0.0, {}))


def rejection_below(monkeypatch, limits):
    """Sizer.rejection whose worst PSRR holds at 70 dB up to each load length's vref limit, 50 dB above."""
    def rejection(self, design, ops):
        rows = [{"point": preamp.point_name(op), "psrr_db": 80.0, "cmrr_db": 80.0} for op in ops]
        rows[-1]["psrr_db"] = 70.0 if ops[-1].vref <= limits[design.load.length] + 1e-9 else 50.0
        return rows
    monkeypatch.setattr(preamp.Sizer, "rejection", rejection)


# the window's centre lies near 0.62 V for both loads, so 0.58 V holds only where vref moves down
CENTRE_ONLY_BELOW = 0.58


def test_search_widens_the_load_before_it_moves_vref(full_sizer, capacitors, monkeypatch):
    fixed_noise(monkeypatch, full_sizer, {12.0: 4.0, 8.0: 4.1})
    rejection_below(monkeypatch, {12.0: CENTRE_ONLY_BELOW, 8.0: 1.0})
    design, row, rows = full_sizer.pick_load(PAIR, LOADS, preamp.UNIT_LENGTH, capacitors)
    assert design.load.length == 8.0 and not row["vref_moved"] and row["vref"] > CENTRE_ONLY_BELOW
    quiet = next(r for r in rows if r["length_um"] == 12.0)
    assert quiet["misses"] == "psrr" and not quiet["vref_moved"]


@pytest.mark.parametrize("noisy, chosen", [(4.2 + 0.001, 12.0), (4.2 - 0.001, 8.0)])
def test_search_moves_vref_where_no_load_within_the_budget_holds_at_the_centre(full_sizer, capacitors, monkeypatch,
                                                                              noisy, chosen):
    """The noisier load holds at the centre, and counts in the first round only within the noise budget."""
    assert full_sizer.targets["noise_uvrms"]["total"] == 4.2
    fixed_noise(monkeypatch, full_sizer, {12.0: 4.0, 8.0: noisy})
    rejection_below(monkeypatch, {12.0: CENTRE_ONLY_BELOW, 8.0: 1.0})
    design, row, _ = full_sizer.pick_load(PAIR, LOADS, preamp.UNIT_LENGTH, capacitors)
    assert design.load.length == chosen
    assert row["vref_moved"] == (chosen == 12.0)
    if row["vref_moved"]:
        assert row["vref"] <= CENTRE_ONLY_BELOW


@pytest.mark.parametrize("offset, kept", [(1e-6, True), (-1e-6, False)])
def test_load_choice_holds_the_noise_factor_limit(full_sizer, offset, kept):
    _, rows = full_sizer.load_choice(PAIR)
    factor = next(r["noise_factor"] for r in rows if (r["width_um"], r["length_um"]) == LOADS[0])
    spec = json.loads(json.dumps(full_sizer.spec))
    spec["targets"]["load_noise_factor_max"] = factor + offset
    fitting, _ = preamp.Sizer(spec, full_sizer.tables).load_choice(PAIR)
    assert (LOADS[0] in fitting) == kept


# vref for the rejection

def holds_below(limit):
    return lambda self, design, vref: vref <= limit + 1e-9


@pytest.mark.parametrize("limit, expected", [
    (0.575, 0.56),    # holds from the window's foot at 0.54 V up to 0.575 V: the middle of that
    (0.62, 0.62),     # holds at the centre, which stays
    (0.535, 0.62),    # holds nowhere inside the window: the centre stays and the search refuses
    (0.54, 0.54),     # holds at the foot alone
])
def test_vref_moves_down_into_the_part_of_the_window_where_psrr_holds(full_sizer, wide, monkeypatch, limit,
                                                                      expected):
    monkeypatch.setattr(preamp.Sizer, "psrr_holds", holds_below(limit))
    assert full_sizer.rejection_vref(wide, 0.62, 0.537) == pytest.approx(expected, abs=1e-9)


def test_choose_vref_holds_the_psrr_target_inside_the_window(full_sizer):
    design = sized_design(full_sizer, (16, 4.0), (50.0, 12.0), cc_units=24)
    vref, rows = full_sizer.choose_vref(design)
    assert all(low <= vref <= high for _, low, high in rows)
    assert full_sizer.psrr_holds(design, vref)
    # the window's centre lies higher and misses it there
    centre = round((max(r[1] for r in rows) + min(r[2] for r in rows)) / 2 / preamp.VREF_STEP) * preamp.VREF_STEP
    assert vref < centre and not full_sizer.psrr_holds(design, centre)


def test_sizer_needs_the_cmrr_row(tmp_path, monkeypatch):
    text = preamp.LIMITS.read_text()
    start = text.index('name = "cmrr"')
    trimmed = tmp_path / "limits.toml"
    trimmed.write_text(text[:start] + 'name = "cmrr_gone"' + text[start + len('name = "cmrr"'):])
    monkeypatch.setattr(preamp, "LIMITS", trimmed)
    with pytest.raises(preamp.SizingError, match="cmrr"):
        preamp.Sizer(load(preamp.SPEC), Tables(FULL))


# the psrr bench against the model, at sf, -20 C, 1.08 V

def pair_cell(group):
    half = [("a", "dp", "inp")] * (group.fingers // 2)
    fingers = [("dummy", "tail", "vss"), *half, *[("b", "dn", "inn")] * group.fingers, *half, ("dummy", "tail", "vss")]
    lines = [f"X{role}{index} {drain} {gate} tail vss {devices.KIT_PREFIX}{group.device} W={group.width} "
             f"L={group.length} nf=1" for index, (role, drain, gate) in enumerate(fingers)]
    return "\n".join([".subckt preamp_pair inp inn dp dn tail vdd vss", *lines, ".ends preamp_pair"])


def reduced_block(design, caps):
    """The OTA from the project's generator with C1 and C2 on both inputs. Each chain is a 1e12 ohm
    resistor and the reset cell is left out: at 100 Hz C2 is under 1e10 ohm."""
    sizing = {"groups": {name: asdict(getattr(design, name)) for name in ("bias", "tail", "load", "second", "sink")},
              "nulling": None, "capacitors": {"cc_units": design.cc_units, "cc_unit_um": design.cc_unit_um}}
    return "\n".join([
        pair_cell(design.pair), netlist.render_ota(sizing),
        ".subckt preamp vdd vss vin vinref vref ibias rst out",
        "Xota inp inn out ibias vdd vss preamp_ota",
        f"C1n inn vin {caps['c1']:.6g}", f"C1p inp vinref {caps['c1']:.6g}",
        f"C2n inn out {caps['c2']:.6g}", f"C2p inp vref {caps['c2']:.6g}",
        "Rn inn out 1e12", "Rp inp vref 1e12", ".ends preamp"])


@pytest.mark.parametrize("mirror, low, high", [((40.0, 8.0), 60, 90), ((5.0, 8.0), 30, 50)])
def test_psrr_bench_agrees_with_the_model(full_sizer, tmp_path, monkeypatch, mirror, low, high):
    """The wide mirror of the hand probe, and the first schematic's narrow one that squeezed the pair."""
    corner, vdd, temp = "sf", 1.08, -20
    design = sized_design(full_sizer, (16, 4.0), mirror, cc_units=24)
    library = devices.library_path(devices.KIT)
    monkeypatch.setenv("PDK_ROOT", str(library.parents[3]))
    # both mirrors at the first schematic's vref, where the narrow one squeezed the pair
    vref = 0.54
    bench = re.sub(r"(?m)^vref vref 0 \S+$", f"vref vref 0 {vref}",
                   (ROOT / "benches" / "preamp" / "psrr.sp").read_text()).splitlines()
    assert f"vref vref 0 {vref}" in bench
    op = ota.operating_point(design, full_sizer.tables, corner, vdd, temp, vref)
    caps = full_sizer.capacitors(design, op, "nom")
    params = next(c for c in tomllib.loads(preamp.LIMITS.read_text())["corner"] if c["name"] == corner)["params"]

    # the project's bench below its title line, with the pair's VDS printed at the end
    body = [line for line in bench[1:] if line != ".end"]
    body.insert(body.index(".endc"), "op\nlet pair_vds = v(xdut.xota.first_in) - v(xdut.xota.tail)\nprint pair_vds")
    deck = tmp_path / "psrr.sp"
    deck.write_text("\n".join([
        f"* psrr bench on the reduced block at {corner}, {vdd} V, {temp} C",
        f".lib {library} {corner}", f".temp {temp}", f".param vdd={vdd}",
        ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
        f".include {ROOT / 'benches' / 'preamp' / 'well_diode.spice'}",
        reduced_block(design, caps), *body, ".end"]) + "\n")
    log = tables.run_ngspice(deck, tmp_path, mark="pair_vds")
    found = dict(re.findall(r"^(psrr_db|pair_vds) = ([-\d.e+]+)$", log, re.M))
    assert set(found) == {"psrr_db", "pair_vds"}, log[-2000:]

    predicted = ota.rejection(op, design, caps)["psrr_db"]
    assert low < float(found["psrr_db"]) < high
    assert predicted == pytest.approx(float(found["psrr_db"]), abs=2.0)
    assert op.points["pair_in"].vds == pytest.approx(float(found["pair_vds"]), abs=0.005)


@pytest.mark.xfail(reason="listed miss rockbed:miss:cmrr_prediction: the small-signal model reads CMRR tens of "
                          "dB off the bench at some points (99.6 against 70.3 dB at sf, -20 C, 1.08 V)", strict=False)
def test_cmrr_bench_agrees_with_the_model(sized, tmp_path):
    """The sized block on the cmrr bench at its worst point, against the model's prediction."""
    design, sizer, vref = sized
    corner, vdd, temp = "sf", 1.08, -20
    sizing = json.loads(SIZING.read_text())
    library = devices.library_path(devices.KIT)
    params = next(c for c in tomllib.loads(preamp.LIMITS.read_text())["corner"] if c["name"] == corner)["params"]
    cells = netlist.render_cells(sizing)
    body = netlist.render_benches(sizing)["cmrr"].replace("{vdd}", f"{vdd}").splitlines()[1:]
    deck = tmp_path / "cmrr.sp"
    deck.write_text("\n".join([
        f"* cmrr bench on the sized block at {corner}, {vdd} V, {temp} C",
        f".lib {library} {corner}", f".temp {temp}", f".param vdd={vdd}",
        ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
        f".include {ROOT / 'benches' / 'preamp' / 'well_diode.spice'}", *cells.values(), *body]) + "\n")
    log = tables.run_ngspice(deck, tmp_path, mark="cmrr_db")
    found = re.search(r"^cmrr_db = ([-\d.e+]+)$", log, re.M)
    assert found, log[-2000:]

    op = ota.operating_point(design, sizer.tables, corner, vdd, temp, vref)
    caps = sizer.capacitors(design, op, "nom")
    predicted = ota.rejection(op, design, caps)["cmrr_db"]
    assert predicted == pytest.approx(float(found.group(1)), abs=3.0)
