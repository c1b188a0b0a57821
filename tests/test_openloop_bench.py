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
BENCH = {"vref": 0.6, "iref": 1e-6, "c1": 20e-12, "c2": 0.2e-12, "cload": 1e-12,
         "switch_w": 2e-6, "switch_l": 0.35e-6}
PSEUDORESISTOR_OHM = 1e12
IDEAL_SWITCH_OHM = 16e3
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

    # loop gains for the comparison
    body = body.replace(".endc", "set wr_singlescale\nset wr_vecnames\n"
                                 "wrdata loop.txt t_reset t_normal\n.endc")
    (folder / "ota.spice").write_text(stand_in)
    deck = "\n".join([title, kit_library(), ".include ota.spice", body])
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


def analytic_loop(values, frequency, mode, switch_ohm):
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
        branch(out, inn, 1 / switch_ohm)
    else:
        branch(out, inn, s * BENCH["c2"] + 1 / PSEUDORESISTOR_OHM)
    branch(inn, None, s * (BENCH["c1"] + values["cin"]))

    # gm1 driven by u = 1 on its control
    source = np.zeros((s.size, 4, 1), complex)
    source[:, n1, 0] = values["gm1"]
    return -np.linalg.solve(matrix, source)[:, inn, 0]


def analytic_crossing(values, mode, switch_ohm):
    def loop(frequency):
        return analytic_loop(values, frequency, mode, switch_ohm)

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


def analytic_figures(values, switch_ohm):
    ugf_reset, pm_reset = analytic_crossing(values, "reset", switch_ohm)
    ugf_normal, pm_normal = analytic_crossing(values, "normal", switch_ohm)
    gain = abs(analytic_loop(values, 0.1, "reset", switch_ohm)[0])
    return {"gain_db": 20 * np.log10(gain), "ugf_reset_hz": ugf_reset, "pm_reset_deg": pm_reset,
            "ugf_normal_hz": ugf_normal, "pm_normal_deg": pm_normal}


def switch_on_ohm(folder):
    """Small-signal resistance of the closed switch alone, both ends at vref."""
    width, length = BENCH["switch_w"] * 1e6, BENCH["switch_l"] * 1e6
    deck = "\n".join([
        "* reset switch on-resistance at vref",
        kit_library(),
        f"vout out 0 {BENCH['vref']}",
        f"vx x 0 dc {BENCH['vref']} ac 1",
        f"xswitch x 0 out out sky130_fd_pr__pfet_01v8_lvt W={width:g} L={length:g} nf=1",
        ".control",
        "set num_threads=1",
        "ac lin 1 1 1",
        "let switch_ohm = 1/mag(i(vx))",
        "print switch_ohm",
        ".endc",
        ".end",
        ""])
    result = run_ngspice(folder, deck)
    assert result.returncode == 0, result.stdout + result.stderr
    return printed_figures(result.stdout)["switch_ohm"]


def assert_loop_matches(frequency, simulated, expected):
    for target in CHECK_HZ:
        index = np.argmin(np.abs(np.log(frequency / target)))
        ratio = simulated[index] / expected[index]
        assert abs(abs(ratio) - 1) < 0.01, (target, simulated[index], expected[index])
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
    folder = tmp_path_factory.mktemp("ideal_switch")
    result = run_bench(folder, STAND_IN.read_text(), switch_ideal_ohm=IDEAL_SWITCH_OHM)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder, result


@pytest.fixture(scope="module")
def kit_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_switch")
    result = run_bench(folder, STAND_IN.read_text())
    assert result.returncode == 0, result.stdout + result.stderr
    return folder, result


def test_template_refuses_a_missing_value():
    values = dict(BENCH)
    del values["c2"]
    with pytest.raises(jinja2.UndefinedError):
        render(**values)


def test_kit_switch_is_the_default():
    kit = render(**BENCH)
    assert "sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1" in kit
    assert "rswitch_reset" not in kit
    ideal = render(**BENCH, switch_ideal_ohm=IDEAL_SWITCH_OHM)
    assert "sky130_fd_pr__pfet_01v8_lvt" not in ideal


def test_bench_prints_exactly_its_figures(ideal_run):
    _, result = ideal_run
    assert sorted(printed_figures(result.stdout)) == sorted(FIGURES)


def test_loop_gains_match_analysis(ideal_run):
    folder, _ = ideal_run
    values = stand_in_values(STAND_IN.read_text())
    frequency, reset, normal = read_loop(folder)
    assert_loop_matches(frequency, reset,
                        analytic_loop(values, frequency, "reset", IDEAL_SWITCH_OHM))
    assert_loop_matches(frequency, normal,
                        analytic_loop(values, frequency, "normal", IDEAL_SWITCH_OHM))


def test_figures_match_analysis(ideal_run):
    _, result = ideal_run
    values = stand_in_values(STAND_IN.read_text())
    assert_figures_match(printed_figures(result.stdout),
                         analytic_figures(values, IDEAL_SWITCH_OHM))


def test_kit_switch_matches_its_on_resistance(kit_run, tmp_path):
    folder, result = kit_run
    values = stand_in_values(STAND_IN.read_text())
    switch_ohm = switch_on_ohm(tmp_path)
    frequency, reset, normal = read_loop(folder)
    assert_loop_matches(frequency, reset, analytic_loop(values, frequency, "reset", switch_ohm))
    assert_figures_match(printed_figures(result.stdout), analytic_figures(values, switch_ohm))


def test_missed_unity_crossing_voids_the_run(tmp_path):
    tiny = STAND_IN.read_text().replace("gm1=60e-6", "gm1=1e-9")
    assert "gm1=1e-9" in tiny
    result = run_bench(tmp_path, tiny, switch_ideal_ohm=IDEAL_SWITCH_OHM)
    assert result.returncode != 0
    assert "ugf_reset_hz" not in printed_figures(result.stdout)
