import os
import re
import subprocess
from pathlib import Path

import jinja2
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "ota_behavioural.spice"
FIGURES = ("gain_db", "ugf_reset_hz", "pm_reset_deg", "ugf_normal_hz", "pm_normal_deg")
BENCH = {"vref": 0.54, "iref": 5e-7, "c1": 20e-12, "c2": 0.2e-12, "cload": 1e-12}
PSEUDORESISTOR_OHM = 1e12
# the feedback chain in reset, near its resistance with the replica's gate on it
IDEAL_RESET_OHM = 0.5e9
CELLS = ROOT / "cells"
CHECK_HZ = (1.0, 100.0, 1e4, 1e5, 1e6, 1e7)


def kit_library():
    return f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt"


def render(**values):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(ROOT / "templates")),
                             undefined=jinja2.StrictUndefined)
    return env.get_template("openloop.sp.j2").render(**values).replace("{vdd}", "1.2")


def run_ngspice(folder, deck):
    path = folder / "deck.sp"
    path.write_text(deck)
    return subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                          text=True, timeout=600)


def run_bench(folder, stand_in, **overrides):
    text = render(**{**BENCH, **overrides})
    title, body = text.split("\n", 1)

    # loop gains for the comparison; the reset chain and its bias come from the committed cells
    body = body.replace(".endc", "set wr_singlescale\nset wr_vecnames\n"
                                 "wrdata loop.txt t_reset t_normal\n.endc")
    (folder / "ota.spice").write_text(stand_in)
    cells = [f".include {CELLS / name}.spice" for name in ("preamp_pseudo", "preamp_reset")]
    deck = "\n".join([title, kit_library(), ".include ota.spice", *cells, body])
    return run_ngspice(folder, deck)


def printed_figures(output):
    return {name: float(value)
            for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)\s*$", output, re.M)}


def read_loop(folder):
    table = np.loadtxt(folder / "loop.txt", skiprows=1)
    return (table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4])


def stand_in_values(text):
    line = re.search(r"^\.param (.*)$", text, re.M).group(1)
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", line)}


def analytic_loop(values, frequency, mode, reset_ohm):
    """Return ratio of gm1 with the loop closed, T = -v(inn)/u."""
    s = 2j * np.pi * np.atleast_1d(frequency)
    matrix = np.zeros((s.size, 4, 4), complex)
    n1, zero, out, inn = range(4)

    def branch(a, b, admittance):
        matrix[:, a, a] += admittance
        if b is not None:
            matrix[:, b, b] += admittance
            matrix[:, a, b] -= admittance
            matrix[:, b, a] -= admittance

    # OTA
    branch(n1, None, 1 / values["r1"] + s * values["cn1"])
    branch(n1, zero, 1 / values["rz"])
    branch(zero, out, s * values["cc"])
    branch(out, None, 1 / values["r2"] + s * BENCH["cload"])
    matrix[:, out, n1] += values["gm2"]

    # feedback network
    if mode == "reset":
        branch(out, inn, s * BENCH["c2"] + 1 / reset_ohm)
    else:
        branch(out, inn, s * BENCH["c2"] + 1 / PSEUDORESISTOR_OHM)
    branch(inn, None, s * (BENCH["c1"] + values["cin"]))

    # gm1 driven by u = 1 on its control
    source = np.zeros((s.size, 4, 1), complex)
    source[:, n1, 0] = values["gm1"]
    return -np.linalg.solve(matrix, source)[:, inn, 0]


def analytic_crossing(values, mode, reset_ohm):
    def loop(frequency):
        return analytic_loop(values, frequency, mode, reset_ohm)

    grid = np.logspace(-1, 10, 2201)
    gain = loop(grid)
    falling = np.flatnonzero((np.abs(gain[:-1]) >= 1) & (np.abs(gain[1:]) < 1))[0]

    # bisection on log frequency
    low, high = np.log(grid[falling]), np.log(grid[falling + 1])
    for _ in range(60):
        middle = (low + high) / 2
        if abs(loop(np.exp(middle))[0]) >= 1:
            low = middle
        else:
            high = middle
    unity = np.exp(low)

    phase = np.unwrap(np.angle(gain[:falling + 1]))[-1]
    phase += np.angle(loop(unity)[0] / gain[falling])
    return unity, 180 + np.degrees(phase)


def analytic_figures(values, reset_ohm):
    ugf_reset, pm_reset = analytic_crossing(values, "reset", reset_ohm)
    ugf_normal, pm_normal = analytic_crossing(values, "normal", reset_ohm)
    gain = abs(analytic_loop(values, 0.1, "reset", reset_ohm)[0])
    return {"gain_db": 20 * np.log10(gain), "ugf_reset_hz": ugf_reset, "pm_reset_deg": pm_reset,
            "ugf_normal_hz": ugf_normal, "pm_normal_deg": pm_normal}


def reset_chain_ohm(folder):
    """Small-signal resistance of the committed feedback chain with its gates on the reset replica,
    both ends at vref, as in the bench's reset loop."""
    deck = "\n".join([
        "* feedback chain in reset, at vref",
        kit_library(),
        *[f".include {CELLS / name}.spice" for name in ("preamp_pseudo", "preamp_reset")],
        ".option gmin=1e-15",
        "vdd vdd 0 1.2",
        f"vref ref 0 {BENCH['vref']}",
        f"iref vdd ibias {BENCH['iref']}",
        "xbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt W=20 L=12 nf=1",
        "xbias_reset vdd 0 ref ibias vdd 0 vpr preamp_reset",
        f"vx x 0 dc {BENCH['vref']} ac 1",
        "xpseudo x ref vpr preamp_pseudo",
        ".control",
        "set num_threads=1",
        "ac lin 1 1 1",
        "let reset_ohm = 1/real(i(vx))",
        "print reset_ohm",
        ".endc",
        ".end",
        ""])
    result = run_ngspice(folder, deck)
    assert result.returncode == 0, result.stdout + result.stderr
    return abs(printed_figures(result.stdout)["reset_ohm"])


def assert_loop_matches(frequency, simulated, expected, tolerance=0.01):
    for target in CHECK_HZ:
        index = np.argmin(np.abs(np.log(frequency / target)))
        ratio = simulated[index] / expected[index]
        assert abs(abs(ratio) - 1) < tolerance, (target, simulated[index], expected[index])
        assert abs(np.degrees(np.angle(ratio))) < 1, (target, simulated[index], expected[index])


def assert_figures_match(figures, expected):
    assert set(figures) >= set(FIGURES)
    assert figures["gain_db"] == pytest.approx(expected["gain_db"], abs=0.1)
    assert figures["ugf_reset_hz"] == pytest.approx(expected["ugf_reset_hz"], rel=0.02)
    assert figures["ugf_normal_hz"] == pytest.approx(expected["ugf_normal_hz"], rel=0.02)
    assert figures["pm_reset_deg"] == pytest.approx(expected["pm_reset_deg"], abs=1)
    assert figures["pm_normal_deg"] == pytest.approx(expected["pm_normal_deg"], abs=1)


@pytest.fixture(scope="module")
def ideal_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ideal_reset")
    result = run_bench(folder, STAND_IN.read_text(), reset_ideal_ohm=IDEAL_RESET_OHM)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder, result


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_reset")
    result = run_bench(folder, STAND_IN.read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    return folder, result


def test_template_refuses_a_missing_value():
    values = dict(BENCH)
    del values["c2"]
    with pytest.raises(jinja2.UndefinedError):
        render(**values)


def test_kit_reset_chain_is_the_default():
    kit = render(**BENCH)
    assert "\nxpseudo_reset x_reset out_reset vpr_reset preamp_pseudo\n" in kit
    assert "\nxbias_reset vdd vss ref ibias_reset vdd vss vpr_reset preamp_reset\n" in kit
    assert "rpseudo_reset" not in kit
    ideal = render(**BENCH, reset_ideal_ohm=IDEAL_RESET_OHM)
    assert "preamp_pseudo" not in ideal and "preamp_reset" not in ideal


def test_bench_prints_exactly_its_figures(ideal_run):
    _, result = ideal_run
    assert sorted(printed_figures(result.stdout)) == sorted(FIGURES)


def test_loop_gains_match_analysis(ideal_run):
    folder, _ = ideal_run
    values = stand_in_values(STAND_IN.read_text())
    frequency, reset, normal = read_loop(folder)
    assert_loop_matches(frequency, reset,
                        analytic_loop(values, frequency, "reset", IDEAL_RESET_OHM))
    assert_loop_matches(frequency, normal,
                        analytic_loop(values, frequency, "normal", IDEAL_RESET_OHM))


def test_figures_match_analysis(ideal_run):
    _, result = ideal_run
    values = stand_in_values(STAND_IN.read_text())
    assert_figures_match(printed_figures(result.stdout),
                         analytic_figures(values, IDEAL_RESET_OHM))


def test_kit_reset_chain_matches_its_resistance(kit_run, tmp_path):
    folder, result = kit_run
    values = stand_in_values(STAND_IN.read_text())
    reset_ohm = reset_chain_ohm(tmp_path)
    assert 0.3e9 < reset_ohm < 10e9
    frequency, reset, normal = read_loop(folder)
    # The kit's chain also puts its gate and well capacitance, about 1 % of C2, on the input,
    # which the analysis leaves out, so the magnitude is held to 3 %.
    assert_loop_matches(frequency, reset, analytic_loop(values, frequency, "reset", reset_ohm), tolerance=0.03)
    assert_figures_match(printed_figures(result.stdout), analytic_figures(values, reset_ohm))


def test_missed_unity_crossing_voids_the_run(tmp_path):
    tiny = STAND_IN.read_text().replace("gm1=60e-6", "gm1=1e-9")
    assert "gm1=1e-9" in tiny
    result = run_bench(tmp_path, tiny, reset_ideal_ohm=IDEAL_RESET_OHM)
    assert result.returncode != 0
    assert "ugf_reset_hz" not in printed_figures(result.stdout)
