import json
import re
import time
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from rockbed.netlist import render_benches
from test_openloop_bench import kit_library, printed_figures, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STAND_IN = CASES / "preamp_behavioural.spice"
SIZING = CASES / "preamp_bench_sizing.json"
WELL_DIODE = ROOT / "benches" / "preamp" / "well_diode.spice"
LIMITS = ROOT / "signoff" / "preamp.limits.toml"

FIGURES = {
    "ac": ("gain_db", "fl_hz", "fh_hz"),
    "noise": ("vin_rms_uv",),
    "op": ("idd_ua", "vout_offset_mv", "ivref_na"),
    "psrr": ("psrr_db",),
    "cmrr": ("cmrr_db",),
    "powerup": ("normal_offset_mv", "reset_offset_mv", "ring_fast_mv", "reset_fast_mv", "step_fast_mv",
                "error_fast_mv", "ring_slow_mv", "reset_slow_mv", "step_slow_mv", "error_slow_mv", "reset_mv",
                "error_mv"),
}
VDD = 1.2
TEMP = 27
BOLTZMANN = 1.380649e-23

# power-up plan of the bench: ramp, release 2 ms after it, ringing over the last 0.5 ms of reset,
# the step 0.1 ms after the fall of rst and the error 1 ms after release
RAMPS = {"fast": 1e-6, "slow": 10e-3}
HOLD = 2e-3
RING_WINDOW = 0.5e-3
RELEASE_FALL = 1e-6
KICKED = 0.1e-3
OBSERVE = 1e-3

# kit's ps2nw junction capacitance, per um2 and per um
AREA_F_PER_UM2 = 9.155e-17
PERIMETER_F_PER_UM = 5.822e-16


def sizing():
    return json.loads(SIZING.read_text())


def corner_params(name):
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return next(corner for corner in corners if corner["name"] == name)["params"]


def stand_in_values():
    lines = re.search(r"^\.param (.*(?:\n\+.*)*)", STAND_IN.read_text(), re.M).group(1).replace("\n+", " ")
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", lines)}


def assemble(text, corner="tt", kit=False, well_diode=True):
    """A rendered deck with what signoff puts ahead of it: models, temperature, vdd and the corner's params."""
    title, body = text.split("\n", 1)
    params = " ".join(f"{name}={value}" for name, value in corner_params(corner).items())
    header = [title, *([kit_library()] if kit else []), f".temp {TEMP}", f".param vdd={VDD}", f".param {params}"]
    if well_diode:
        header.append(f'.include "{WELL_DIODE}"')
    return "\n".join([*header, ".include preamp.spice", body])


def run_bench(folder, bench, stand_in=None, **options):
    """Run a rendered bench on the stand-in, in signoff's compatibility mode. Returns (result, seconds)."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    (folder / "preamp.spice").write_text(STAND_IN.read_text() if stand_in is None else stand_in)
    start = time.monotonic()
    result = run_ngspice(folder, assemble(render_benches(sizing())[bench], **options))
    return result, time.monotonic() - start


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    found = {}
    for bench in FIGURES:
        result, seconds = run_bench(tmp_path_factory.mktemp(bench), bench)
        assert result.returncode == 0, result.stdout + result.stderr
        found[bench] = printed_figures(result.stdout)
        print(f"{bench}: {seconds:.2f} s on the stand-in")
    return found


# stand-in analysis

def output(values, frequency, vin=0.0, vinref=0.0, vdd=0.0):
    """v(out) of the stand-in for the given AC drives."""
    s = 2j * np.pi * np.asarray(frequency, float)
    gain = values["a0"] / (1 + s / (2 * np.pi * values["pole"]))
    electrode = s * values["c1"]
    feedback = s * values["c2"] + 1 / values["rpseudo"]
    reference = s * values["c1ref"]
    noninverting = reference * vinref / (reference + feedback) + values["supply"] * vdd
    total = electrode + feedback
    return gain * (noninverting - electrode * vin / total) / (1 + gain * feedback / total)


def differential(values, frequency):
    return output(values, frequency, vin=0.5, vinref=-0.5)


def expected_ac(values):
    def db(frequency):
        return 20 * np.log10(np.abs(differential(values, frequency)))

    grid = np.logspace(-6, 6, 24001)
    peak = np.argmax(db(grid))
    gain = db(grid[peak])

    def drop(log_frequency):
        return db(10 ** log_frequency) - gain + 3

    low = 10 ** brentq(drop, -6, np.log10(grid[peak]))
    high = 10 ** brentq(drop, np.log10(grid[peak]), 6)
    return {"gain_db": gain, "fl_hz": low, "fh_hz": high}


def expected_noise_uv(values):
    """rnoise at the amplifier input, referred to vin through (Y1 + Y2)/Y1."""
    def density(frequency):
        s = 2j * np.pi * frequency
        electrode = s * values["c1"]
        return abs((electrode + s * values["c2"] + 1 / values["rpseudo"]) / electrode) ** 2

    power = 4 * BOLTZMANN * (TEMP + 273.15) * values["rnoise"] * quad(density, 10, 10e3, limit=200)[0]
    return np.sqrt(power) * 1e6


def release_time(run):
    return RAMPS[run] + HOLD


def expected_ring_mv(values, run):
    """Peak-to-peak of the faded ripple over the late window of reset."""
    release = release_time(run)
    time_grid = np.linspace(release - RING_WINDOW, release, 200001)
    ripple = values["ring"] * np.exp(-time_grid / values["fade"]) * np.sin(2 * np.pi * values["fring"] * time_grid)
    return (ripple.max() - ripple.min()) * 1e3


def ripple_mv(values, time):
    return values["ring"] * np.exp(-time / values["fade"]) * np.sin(2 * np.pi * values["fring"] * time) * 1e3


def kick_mv(values, run, delay):
    """The kick on out, delay after release; it starts half the fall late and fades with the ripple."""
    start = release_time(run) + delay
    constant = values["rkick"] * values["ckick"]
    return values["kick"] * np.exp(-start / values["fade"] - (delay - RELEASE_FALL / 2) / constant) * 1e3


# rendering

def test_decks_follow_the_bench_rules():
    benches = render_benches(sizing())
    for bench in FIGURES:
        text = benches[bench]
        assert text.startswith("* preamp ")
        assert "\nxdut vdd vss vin vinref vref ibias rst out preamp\n" in text
        assert "{vdd}" in text
        assert not re.search(r"(?im)^\.(lib|include|temp)\b", text)
        assert text.count(".control") == text.count("set num_threads=1") == 1
        assert "\ncload out 0 1e-12\n" in text
        wells = re.findall(r"(?m)^d\w+ vss (\w+) sky130_fd_pr__model__parasitic__diode_ps2nw area=(\S+) pj=(\S+)$",
                           text)
        assert wells == [("out", "240", "64"), ("vref", "240", "64"), ("vref", "120", "44")]


def test_figure_names_match_the_locked_table():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    named = {row["figure"] for row in rows if row["figure"].split(".")[0] in FIGURES}
    # the power-up figures and the vref current are the project's own
    ours = {f"{bench}.{figure}" for bench, figures in FIGURES.items() if bench != "powerup" for figure in figures}
    assert named == ours - {"op.ivref_na"}


def test_powerup_deck_runs_both_ramps():
    text = render_benches(sizing())["powerup"]
    assert ".param start=0.3 ramp=1e-06 release=0.002001" in text
    assert "alterparam ramp=0.01\nalterparam release=0.012\nreset" in text
    assert "vdd vdd 0 dc {vdd} pwl(0 {start} {ramp} {vdd})" in text
    assert "vrst rst 0 dc 0 pwl(0 {start} {ramp} {vdd} {release} {vdd} {release + 1e-06} 0)" in text
    assert ".ic v(xdut.inp)=0 v(xdut.inn)=0" in text
    assert re.findall(r"(?m)^tran (\S+) (\S+) 0 (\S+)$", text) == [("1e-05", "0.003001", "1e-05"),
                                                                  ("1e-05", "0.013", "1e-05")]


def test_powerup_breakpoints_sit_around_the_fast_ramp_and_each_release():
    text = render_benches(sizing())["powerup"]
    ticks = [float(value) for value in re.findall(r"(?m)^\+ (\S+) 0$", text)]
    assert ticks == sorted(set(ticks))
    assert np.allclose(np.diff(ticks)[np.diff(ticks) < 5e-6], 1e-6)
    for start, stop in ((0, 21e-6), (1.501e-3, 2.151e-3), (11.5e-3, 12.15e-3)):
        inside = [tick for tick in ticks if start - 1e-12 <= tick <= stop + 1e-12]
        assert len(inside) == round((stop - start) / 1e-6) + 1, (start, stop)
    assert len(ticks) == 22 + 651 + 651


def test_missing_wells_are_refused():
    values = sizing()
    del values["wells"]
    with pytest.raises(ValueError, match="no wells"):
        render_benches(values)


@pytest.mark.parametrize("wells", [
    {"node": "out", "area_um2": 240.0, "perimeter_um": 64.0},
    [],
    [{"node": "vin", "area_um2": 240.0, "perimeter_um": 64.0}],
    [{"node": "out", "area_um2": "240um2", "perimeter_um": 64.0}],
    [{"node": "out", "area_um2": 240.0, "perimeter_um": -64.0}],
    [{"node": "out", "area_um2": 240.0}],
    [{"node": "out", "area_um2": float("nan"), "perimeter_um": 64.0}],
])
def test_garbled_wells_are_refused(wells):
    values = sizing()
    values["wells"] = wells
    with pytest.raises(ValueError, match="wells"):
        render_benches(values)


@pytest.mark.parametrize("key, value", [("vref", None), ("reference_a", "500n"), ("cload_f", 0), ("cload_f", True)])
def test_garbled_or_missing_values_are_refused(key, value):
    values = sizing()
    if value is None:
        del values[key]
    else:
        values[key] = value
    with pytest.raises(ValueError, match=key):
        render_benches(values)


# runs on the stand-in

def test_benches_print_their_figures(runs):
    for bench, figures in FIGURES.items():
        assert set(figures) <= set(runs[bench]), bench


def test_ac_matches_analysis(runs):
    values = stand_in_values()
    figures = runs["ac"]
    expected = expected_ac(values)
    assert figures["gain_db"] == pytest.approx(expected["gain_db"], abs=0.01)
    assert figures["fl_hz"] == pytest.approx(expected["fl_hz"], rel=0.005)
    assert figures["fh_hz"] == pytest.approx(expected["fh_hz"], rel=0.005)

    # by hand: C1/C2, the pseudoresistor with C2, and the amplifier's pole closed with C2/(C1 + C2)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(values["c1"] / values["c2"]), abs=0.05)
    assert figures["fl_hz"] == pytest.approx(1 / (2 * np.pi * values["rpseudo"] * values["c2"]), rel=0.01)
    closed = values["pole"] * (1 + values["a0"] * values["c2"] / (values["c1"] + values["c2"]))
    assert figures["fh_hz"] == pytest.approx(closed, rel=0.01)
    assert figures["fl_hz"] < 0.01


def test_noise_matches_the_planted_resistor(runs):
    # ngspice integrates from the output density's slope, so the figure reads 0.2 % high here
    assert runs["noise"]["vin_rms_uv"] == pytest.approx(expected_noise_uv(stand_in_values()), rel=0.005)


def test_op_includes_the_reference_current(runs):
    values = stand_in_values()
    figures = runs["op"]
    reference = sizing()["reference_a"]
    assert figures["idd_ua"] == pytest.approx((values["idd"] + reference) * 1e6, rel=1e-6)
    loop = values["a0"] / (1 + values["a0"])
    offset = (values["vos"] + values["supply"] * VDD) * loop
    assert figures["vout_offset_mv"] == pytest.approx(offset * 1e3, rel=1e-4)


def test_op_gives_the_current_drawn_from_vref(runs):
    # by hand: only the planted resistor loads vref at DC
    assert runs["op"]["ivref_na"] == pytest.approx(sizing()["vref"] / stand_in_values()["rvref"] * 1e9, rel=1e-4)


def test_psrr_matches_the_supply_coupling(runs):
    values = stand_in_values()
    ratio = abs(differential(values, 100.0) / output(values, 100.0, vdd=1.0))
    assert runs["psrr"]["psrr_db"] == pytest.approx(20 * np.log10(ratio), abs=0.05)
    assert runs["psrr"]["psrr_db"] == pytest.approx(
        20 * np.log10(values["c1"] / (values["c1"] + values["c2"]) / values["supply"]), abs=0.05)


def test_cmrr_matches_the_input_mismatch(runs):
    values = stand_in_values()
    ratio = abs(differential(values, 1e3) / output(values, 1e3, vin=1.0, vinref=1.0))
    assert runs["cmrr"]["cmrr_db"] == pytest.approx(20 * np.log10(ratio), abs=0.05)
    assert 75 < runs["cmrr"]["cmrr_db"] < 85


def test_powerup_matches_the_planted_ringing(runs):
    values = stand_in_values()
    figures = runs["powerup"]
    for run in RAMPS:
        assert figures[f"ring_{run}_mv"] == pytest.approx(expected_ring_mv(values, run), rel=0.01), run
    assert figures["ring_fast_mv"] > 2 * figures["ring_slow_mv"]


def test_powerup_operating_points_match_the_op_bench(runs):
    """The stand-in's reset switches leave its offset as it is, so both DC points sit at the op bench's."""
    figures = runs["powerup"]
    assert figures["normal_offset_mv"] == pytest.approx(runs["op"]["vout_offset_mv"], abs=1e-4)
    assert figures["reset_offset_mv"] == pytest.approx(runs["op"]["vout_offset_mv"], abs=1e-4)


def test_powerup_reset_step_and_error_by_hand(runs):
    """At release out carries the faded ripple, 0.1 ms later the kick less that ripple, and 1 ms
    after release only the kick's tail, all against DC points at the same level."""
    values = stand_in_values()
    figures = runs["powerup"]
    for run in RAMPS:
        ripple = ripple_mv(values, release_time(run))
        assert figures[f"reset_{run}_mv"] == pytest.approx(ripple, abs=0.002), run
        kicked = kick_mv(values, run, RELEASE_FALL + KICKED)
        assert figures[f"step_{run}_mv"] == pytest.approx(kicked - ripple, abs=0.01), run
        assert figures[f"error_{run}_mv"] == pytest.approx(kick_mv(values, run, OBSERVE), abs=0.002), run
    for figure in ("reset", "error"):
        worst = max(abs(figures[f"{figure}_fast_mv"]), abs(figures[f"{figure}_slow_mv"]))
        assert figures[f"{figure}_mv"] == pytest.approx(worst, abs=1e-4), figure


@pytest.mark.parametrize("fade, ring, larger", [("fade=10e-3", "fring=10e3", "fast"),
                                                ("fade=-10e-3", "fring=10020.833", "slow")])
def test_powerup_rows_take_the_larger_magnitude_in_either_order(tmp_path, fade, ring, larger):
    """A negative kick that grows with time makes the slow ramp's error the larger one, and a ripple
    at its crest at the slow release makes that ramp's reset figure the larger one, so the rows
    must pick by magnitude from whichever ramp holds it."""
    text = STAND_IN.read_text().replace("kick=0.05", "kick=-2").replace("fade=10e-3", fade)
    text = text.replace("fring=10e3", ring)
    assert "kick=-2" in text and fade in text and ring in text
    result, _ = run_bench(tmp_path, "powerup", stand_in=text)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = printed_figures(result.stdout)
    smaller = "slow" if larger == "fast" else "fast"
    assert figures[f"error_{larger}_mv"] < figures[f"error_{smaller}_mv"] < 0
    assert figures["error_mv"] == pytest.approx(-figures[f"error_{larger}_mv"], rel=1e-4)
    assert abs(figures[f"reset_{larger}_mv"]) > abs(figures[f"reset_{smaller}_mv"])
    assert figures["reset_mv"] == pytest.approx(abs(figures[f"reset_{larger}_mv"]), rel=1e-3)


def test_powerup_kick_just_over_ten_millivolts_at_one_millisecond_reads_over(tmp_path):
    """A kick sized to leave 10.5 mV on out 1 ms after the fast release reads as such, so that the
    row's 10 mV limit sees it."""
    values = stand_in_values()
    kick = 10.5 / kick_mv(values, "fast", OBSERVE) * values["kick"]
    text = STAND_IN.read_text().replace("kick=0.05", f"kick={kick:.6g}")
    result, _ = run_bench(tmp_path, "powerup", stand_in=text)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = printed_figures(result.stdout)
    assert figures["error_fast_mv"] == pytest.approx(10.5, abs=0.02)
    assert figures["error_mv"] > 10


def test_powerup_without_the_ota_inputs_is_voided(tmp_path):
    """The deck holds inp and inn by .ic; a block without those nets must fail, never run from
    another start."""
    text = STAND_IN.read_text().replace(" inp", " inq").replace(" inn", " inm")
    result, _ = run_bench(tmp_path, "powerup", stand_in=text)
    assert result.returncode != 0
    assert "error: the OTA inputs did not start at 0 V" in result.stdout
    assert "error_mv" not in printed_figures(result.stdout)


# failures

@pytest.mark.parametrize("old, new, figure", [("rpseudo=1e14", "rpseudo=1e22", "fl_hz"),
                                              ("pole=8 ", "pole=8e3 ", "fh_hz")])
def test_band_edge_outside_the_sweep_voids_the_run(tmp_path, old, new, figure):
    text = STAND_IN.read_text()
    assert old in text
    result, _ = run_bench(tmp_path, "ac", stand_in=text.replace(old, new))
    assert result.returncode != 0
    assert figure not in printed_figures(result.stdout)
    assert "error: a -3 dB point was not found" in result.stdout


# well diodes

def test_op_bench_runs_at_tt_with_the_kit_and_the_well_diodes(tmp_path):
    result, _ = run_bench(tmp_path, "op", kit=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"(?im)^\s*error", result.stdout + result.stderr)
    assert printed_figures(result.stdout)["idd_ua"] == pytest.approx(5.5, rel=1e-6)


def test_op_bench_needs_the_well_diode_file(tmp_path):
    result, _ = run_bench(tmp_path, "op", well_diode=False)
    assert result.returncode != 0
    assert "idd_ua" not in printed_figures(result.stdout)


@pytest.mark.parametrize("corner", ["tt", "ss", "sf"])
def test_well_diode_takes_the_corner_multipliers(tmp_path, corner):
    params = corner_params(corner)
    deck = "\n".join([
        "* ps2nw junction capacitance at 0 V",
        ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
        f'.include "{WELL_DIODE}"',
        "varea area 0 dc 0 ac 1",
        "vboth both 0 dc 0 ac 1",
        "darea 0 area sky130_fd_pr__model__parasitic__diode_ps2nw area=1000 pj=0",
        "dboth 0 both sky130_fd_pr__model__parasitic__diode_ps2nw area=1000 pj=130",
        ".control",
        "set num_threads=1",
        "ac lin 1 1k 1k",
        "let area_f = -imag(i(varea))/(2*pi*1e3)",
        "let perimeter_f = -imag(i(vboth))/(2*pi*1e3) - area_f",
        "print area_f perimeter_f",
        ".endc",
        ".end",
        ""])
    result = run_ngspice(tmp_path, deck)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = printed_figures(result.stdout)
    assert figures["area_f"] == pytest.approx(1000 * AREA_F_PER_UM2 * params["ps2nw_area_mult"], rel=1e-4)
    assert figures["perimeter_f"] == pytest.approx(130 * PERIMETER_F_PER_UM * params["ps2nw_perim_mult"], rel=1e-4)
