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
    "powerup": ("ring_fast_mv", "settle_fast_ms", "step_fast_mv", "offset_fast_mv",
                "ring_slow_mv", "settle_slow_ms", "step_slow_mv", "offset_slow_mv"),
}
VDD = 1.2
TEMP = 27
BOLTZMANN = 1.380649e-23

# power-up plan of the bench: ramp, release 2 ms after it, ringing over the last 0.5 ms of reset
RAMPS = {"fast": 1e-6, "slow": 10e-3}
HOLD = 2e-3
RING_WINDOW = 0.5e-3
RELEASE_FALL = 1e-6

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


def expected_settle_ms(values, run):
    """Time from release to the kick's last crossing of 1 mV; the kick starts half the fall late."""
    release = release_time(run)
    constant = values["rkick"] * values["ckick"]

    def excess(delay):
        start = release + delay
        return values["kick"] * np.exp(-start / values["fade"] - (delay - RELEASE_FALL / 2) / constant) - 1e-3

    return brentq(excess, RELEASE_FALL, 20 * constant) * 1e3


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
    assert ".param ramp=1e-06 release=0.002001" in text
    assert "alterparam ramp=0.01\nalterparam release=0.012\nreset" in text
    assert "vrst rst 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release + 1e-06} 0)" in text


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


def test_powerup_matches_the_planted_ringing_and_kick(runs):
    values = stand_in_values()
    figures = runs["powerup"]
    for run in RAMPS:
        assert figures[f"ring_{run}_mv"] == pytest.approx(expected_ring_mv(values, run), rel=0.01), run
        assert figures[f"settle_{run}_ms"] == pytest.approx(expected_settle_ms(values, run), rel=0.01), run
    assert figures["ring_fast_mv"] > 2 * figures["ring_slow_mv"]


def test_powerup_step_and_offset_by_hand(runs):
    """The kick has died out by the end of each run, so out then sits at the op bench's offset from
    vref; at release it carries the faded ripple, which the step takes away again."""
    values = stand_in_values()
    figures = runs["powerup"]
    for run in RAMPS:
        release = release_time(run)
        ripple = values["ring"] * np.exp(-release / values["fade"]) * np.sin(2 * np.pi * values["fring"] * release)
        assert figures[f"offset_{run}_mv"] == pytest.approx(runs["op"]["vout_offset_mv"], abs=0.002), run
        assert figures[f"step_{run}_mv"] == pytest.approx(-ripple * 1e3, abs=0.002), run


def test_quiet_release_settles_at_once(tmp_path):
    quiet = STAND_IN.read_text().replace("kick=0.05", "kick=0.5e-3")
    assert "kick=0.5e-3" in quiet
    result, _ = run_bench(tmp_path, "powerup", stand_in=quiet)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = printed_figures(result.stdout)
    assert figures["settle_fast_ms"] == figures["settle_slow_ms"] == 0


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
