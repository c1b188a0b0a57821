import json
import math
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad

from rockbed import devices
from rockbed.sizing import feedback, ota, preamp
from rockbed.sizing.ota import PFET, Group, Tables
from rockbed.spec import load

ROOT = Path(__file__).resolve().parents[1]
FULL = ROOT / "build" / "tables"
SIZING = ROOT / "build" / "preamp" / "sizing.json"
FREQS = np.logspace(-2, 8, 501)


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
    _, reset = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "reset", caps, FREQS))
    assert relative(crossing, miller_f_high(op, caps)) < 0.1
    assert normal > 60
    assert reset < normal


def test_nulling_resistor_raises_the_reset_margin(sized, typical):
    design, _, _ = sized
    op, caps = typical
    rz = 3 / op.points["second"].gm
    _, bare = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "reset", caps, FREQS))
    _, nulled = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "reset", caps, FREQS, rz=rz))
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
    nulling = preamp.nulling_from(json.loads(SIZING.read_text()))
    rz = feedback.nulling_point(design, nulling, op, sizer.tables)["rz_ohm"]
    reset = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "reset", caps, FREQS, rz=rz))
    normal = ota.unity_crossing(FREQS, ota.loop_gain(op, design, "normal", caps, FREQS, rz=rz))
    return bench, op, reset, normal


def test_openloop_bench_agrees_with_the_model_at_typical(sized):
    bench, op, reset, normal = bench_and_model(sized, "tt", 1.2, 27)
    assert bench["gain_db"] == pytest.approx(op.gain_db(), abs=1.0)
    assert bench["ugf_reset_hz"] == pytest.approx(reset[0], rel=0.25)
    assert bench["ugf_normal_hz"] == pytest.approx(normal[0], rel=0.1)
    assert bench["pm_normal_deg"] == pytest.approx(normal[1], abs=3)


@pytest.mark.xfail(reason="listed miss rockbed:miss:reset_margin_model: the loop model reads Rz at zero body "
                          "bias and its reset margin runs well above the bench's", strict=False)
@pytest.mark.parametrize("point", [("tt", 1.2, 27), ("sf", 1.08, 85)])
def test_reset_margin_of_the_model_agrees_with_the_bench(sized, point):
    bench, _, reset, _ = bench_and_model(sized, *point)
    assert bench["pm_reset_deg"] == pytest.approx(reset[1], abs=12)