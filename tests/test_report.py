import copy
import json
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from rockbed.checks.prediction import compare, read_simulated
from rockbed.report import (BLOCK_CELLS, FIT_DB_MAX, WELL_DIODE, ReportError, corner_of, cpar_section,
                            extraction_section, f_low_deck, feedback_figures, fit_response, gain_section,
                            layout_section, listed, lowest_gain, main, margin_section, op_groups, powerup_section,
                            pseudoresistor_section, rational, read_ac, read_extracted, read_layout, read_open_loop,
                            read_openloop_sims, read_powerup, powerup_limits, read_rejection, rejection_section,
                            simulated_netlist, reset_section, simulated_figures, spec_limits, switch_section)

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "preamp" / "sizing.json"
FEEDBACK = ROOT / "tests" / "cases" / "report_feedback"
RESET = ROOT / "tests" / "cases" / "report_reset"
EXTRACTION = ROOT / "tests" / "cases" / "report_extraction"
F_LOW = ROOT / "tests" / "cases" / "report_f_low"
BENCH_SIZING = ROOT / "tests" / "cases" / "preamp_bench_sizing.json"
LIMITS = spec_limits(ROOT / "specs" / "preamp.yaml")
FREQS = np.logspace(-2, math.log10(3e6), 340)
POLES = [95, 1.7e6, 2.4e6]
LINE = ("openloop tt temp=-20.0 vdd=1.08: gain_db=76.135, ugf_reset_hz=2.8891e+05, pm_reset_deg=-46.829, "
        "ugf_normal_hz=8277.5, pm_normal_deg=88.575")


PAIR, QUALITY, FOURTH = 7e5, 0.8, 1.5e6


def response(zero, quality=QUALITY):
    return rational([math.log(1e4), math.log(POLES[0]), math.log(PAIR), math.log(quality), math.log(FOURTH), zero],
                    FREQS)


def relative(value, reference):
    return abs(value / reference - 1)


# pole and zero fit

@pytest.mark.parametrize("zero", [2.4e5, -2.4e5])
@pytest.mark.parametrize("quality", [0.6, 1.0])
def test_fit_recovers_known_roots(zero, quality):
    # a q under 0.5 would be two real poles, which the fit cannot tell apart from the fourth
    pole, pair, found_q, fourth, found_zero, worst_db, worst_degrees = fit_response(
        FREQS, response(zero, quality), POLES[0] * 1.2, PAIR * 0.8, 0.5, FOURTH * 1.2, zero * 0.8, top=3e6)
    assert relative(pole, POLES[0]) < 0.01 and relative(pair, PAIR) < 0.01 and relative(fourth, FOURTH) < 0.01
    assert relative(found_q, quality) < 0.02
    assert relative(found_zero, zero) < 0.01
    assert math.copysign(1, found_zero) == math.copysign(1, zero)
    assert worst_db < 0.01 and worst_degrees < 0.1


def test_unfittable_response_leaves_poles_out(tmp_path):
    s = 1j * FREQS
    resonance = 1 / (1 + s / (5 * 3e4) + (s / 3e4) ** 2)
    gain = response(2.4e5) * resonance
    sizing = {"typical": {"poles": {"poles_hz": POLES, "zeros_hz": [2.4e5, -4e6], "pair_hz": PAIR,
                                    "pair_q": QUALITY, "fourth_hz": FOURTH}}}
    lines, fit = simulated_figures(sizing, ["gain_db = 80"], FREQS, gain)
    assert fit["worst_db"] > FIT_DB_MAX
    assert lines[0] == "gain_db = 80" and lines[1].startswith("# pole fit missed")
    assert not any(line.startswith(("pole", "zero")) for line in lines)

    simulated = tmp_path / "simulated.txt"
    simulated.write_text("\n".join(lines) + "\n")
    predicted = {"gain_db": 80, "pole1_hz": 95, "pole2_hz": 1.7e6, "zero1_hz": 2.4e5}
    rows = {row.name: row for row in compare(predicted, read_simulated(simulated))}
    assert rows["gain_db"].ok
    assert all(rows[name].simulated is None and not rows[name].ok for name in ("pole1_hz", "pole2_hz", "zero1_hz"))


def test_gbw_is_gain_at_ten_kilohertz_times_frequency():
    params = [math.log(1e4), math.log(100), math.log(2e6), math.log(0.6), math.log(3e6), 2.5e5]
    gain = rational(params, np.array([1e4]))
    assert relative(abs(gain[0]) * 1e4, 1e4 * 100) < 0.01


# file readers

def write_columns(path, columns, rows):
    data = np.column_stack([np.logspace(0, 6, rows)] + [np.linspace(1, 2, rows)] * (columns - 1))
    np.savetxt(path, data)
    return data


def test_read_open_loop_refuses_bad_files(tmp_path):
    with pytest.raises(ReportError, match="wrote no data"):
        read_open_loop(tmp_path / "missing.txt")
    write_columns(tmp_path / "four.txt", 4, 60)
    with pytest.raises(ReportError, match="three columns"):
        read_open_loop(tmp_path / "four.txt")
    write_columns(tmp_path / "short.txt", 3, 10)
    with pytest.raises(ReportError, match="three columns"):
        read_open_loop(tmp_path / "short.txt")


def test_read_open_loop_reads_three_columns(tmp_path):
    data = write_columns(tmp_path / "good.txt", 3, 60)
    freqs, gain = read_open_loop(tmp_path / "good.txt")
    assert np.allclose(freqs, data[:, 0])
    assert np.allclose(gain, data[:, 1] + 1j * data[:, 2])


def test_read_openloop_sims_names_points(tmp_path):
    path = tmp_path / "openloop.txt"
    second = LINE.replace("temp=-20.0 vdd=1.08", "temp=27.0 vdd=1.2")
    path.write_text(f"signoff sim: 2 points\n{LINE}\n\n{second}\nall done\n")
    results = read_openloop_sims(path)
    assert list(results) == ["tt 1.08 V -20 C", "tt 1.2 V 27 C"]
    assert results["tt 1.08 V -20 C"] == {"gain_db": 76.135, "ugf_reset_hz": 2.8891e5, "pm_reset_deg": -46.829,
                                          "ugf_normal_hz": 8277.5, "pm_normal_deg": 88.575}
    assert read_openloop_sims(tmp_path / "missing.txt") == {}


def test_read_openloop_sims_skips_garbled_line(tmp_path):
    path = tmp_path / "openloop.txt"
    path.write_text("openloop ss temp=85.0 vdd=1.08: simulation failed\n")
    assert read_openloop_sims(path) == {}


# op groups

def test_op_groups_name_every_finger_once():
    sizing = json.loads(SIZING.read_text())
    groups = {group["name"]: group["devices"] for group in op_groups(sizing)}
    per_side = sizing["pair"]["fingers_per_side"]
    for name in ("pair_out", "pair_in"):
        assert len(groups[name]) == per_side
        assert all(path.startswith("xpair.") for path in groups[name])
    sizing_group = {"bias": "bias", "tail": "tail", "load_in": "load", "load_out": "load", "second": "second",
                    "sink": "sink"}
    for name, source in sizing_group.items():
        assert len(groups[name]) == sizing["groups"][source]["fingers"]
    paths = [path for devices in groups.values() for path in devices]
    assert len(paths) == len(set(paths))
    assert set(groups) == {"pair_out", "pair_in", *sizing_group}


# feedback network, phase margin and power-up sections

@pytest.fixture
def case():
    return json.loads((FEEDBACK / "sizing.json").read_text())


def openloop_case():
    return read_openloop_sims(FEEDBACK / "openloop.txt")


def render(sizing, openloop=None, powerup=None):
    openloop = openloop_case() if openloop is None else openloop
    powerup = read_powerup(FEEDBACK / "powerup.txt") if powerup is None else powerup
    return "\n".join([pseudoresistor_section(sizing, LIMITS, " (case)"),
                      cpar_section(sizing, LIMITS["cpar_fraction"], " (case)"),
                      margin_section(sizing, openloop, LIMITS, "case"), powerup_section(sizing, powerup, "case")])


def table_row(text, first):
    """The cells of the markdown row whose first cell is first."""
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("|") and cells[0] == first:
            return cells
    raise AssertionError(f"no row {first!r}")


def test_feedback_sections_render(case):
    text = render(case)
    assert "chain of 2 pfet_01v8_lvt elements, W 0.42 um and L 4 um" in text
    assert "the offset is 0.540 V, above the 0.3 V" in text
    assert table_row(text, "feedback")[:3] == ["feedback", "chain from inn to out", "`out`"]
    assert table_row(text, "reference")[:3] == ["reference", "chain and switch from inp to vref", "`vref`"]
    assert table_row(text, "reset replica")[:4] == ["reset replica", "diode-connected copies on vref", "`vref`",
                                                    "30.4"]
    assert "reset switch across" not in text and "closes both switches" not in text
    assert "| 2 | 0.42 | 4 | 3.36 | 195 Gohm | 4.09 | yes (chosen) |" in text
    # the element table at 1.08 V holds both sections at both temperatures, with both f_L
    assert table_row(text, "fs")[:3] == ["fs", "85", "0.540"]
    assert sum(line.startswith(("| tt | 85 |", "| tt | 125 |", "| fs | 85 |", "| fs | 125 |"))
               for line in text.splitlines()) == 4
    assert table_row(text, "reset")[1:] == ["40.7", "sf 1.08 V -20 C", "31.5", "sf 1.08 V -20 C"]
    assert table_row(text, "sf 1.08 V -20 C")[1:] == ["730 Mohm", "230 kohm", "5.18", "40.7", "31.5", "98.6",
                                                     "90.5", "reset, model and bench"]
    assert "Rz is kept because the sizing's `openloop` bench without it missed 45 degrees" in text
    assert "gave at least 32.0 degrees in reset (sf 1.08 V -20 C) and 88.4 in normal operation" in text
    assert "Switch on" not in text and "attempt" not in text
    assert ("under 45 degrees at 1 of 2 points in the model and at 1 of 2 on the bench. In the model: sf at -20 C "
            "(1.08 V). On the bench: sf at -20 C (1.08 V).") in text
    assert "nan" not in text
    powerup = powerup_section(case, read_powerup(FEEDBACK / "powerup.txt"), "case")
    assert table_row(powerup, "tt 1.08 V -20 C")[1:] == ["-0.3", "-0.21", "0", "0", "-0.5", "-0.4", "0.0006", "0"]
    assert table_row(powerup, "sf 1.32 V -20 C")[1:5] == ["-0.84", "-0.75", "0.05", "0.06"]
    assert sum(line.startswith(("| tt ", "| sf ")) for line in powerup.splitlines()) == 8


def test_network_f_low_sits_beside_table_f_low(case):
    text = render(case)
    row = table_row(text, "fs")
    assert row[1] == "85" and row[-1] == "1.75"
    assert row[-2] == f"{case['pseudoresistor']['table'][4]['f_low_table_hz']:.3g}"


@pytest.mark.parametrize("keys", [
    ("pseudoresistor", "table"), ("pseudoresistor", "search"), ("pseudoresistor", "vpr"), ("network", "rows"),
    ("network", "attempts"), ("nulling", "groups", "replica"),
    ("nulling", "search"), ("nulling",), ("nulling_bench",), ("wells",), ("figures", "loop"), ("capacitors", "c2_f"),
])
def test_missing_key_fails(case, keys):
    holder = case
    for key in keys[:-1]:
        holder = holder[key]
    del holder[keys[-1]]
    with pytest.raises(ReportError, match="sizing has no " + ".".join(keys)):
        render(case)


@pytest.mark.parametrize("keys, value, message", [
    (("network", "rows", 3, "cpar_minus_f"), None, "not a number"),
    (("network", "rows", 3, "f_low_hz"), "n/a", "not a number"),
    (("pseudoresistor", "table", 0, "r_total_ohm"), float("nan"), "not a number"),
    (("figures", "loop", 1, "pm_reset_deg"), True, "not a number"),
    (("nulling", "search", 0, "worst_reset_at"), "", "has no worst_reset_at"),
    (("wells", 1, "node"), "inn", "not out, vref and vref"),
    (("wells", 2, "node"), "out", "not out, vref and vref"),
])
def test_garbled_input_fails(case, keys, value, message):
    holder = case
    for key in keys[:-1]:
        holder = holder[key]
    holder[keys[-1]] = value
    with pytest.raises(ReportError, match=message):
        render(case)


# The switch section waits on its own rework: the sizing's switch table has changed shape, and
# feedback.py no longer has the SWITCH_OFF_MIN and SWITCH_CPAR_SHARE that the section still reads.


def test_switch_section_renders(case):
    text = switch_section(case)
    assert "| 5 | 0.7 | 17.5 | 0.651 | 1.2 Mohm | 110 Gohm | 77.7 Gohm | 3.29 | yes (chosen) |" in text
    assert "| 10 | 0.5 | 15.6 | 0.21 | 400 kohm | 20 Gohm | 18 Gohm | 6.40 | no |" in text
    # C1 + C2 + Cin of 25.4 pF at a share of 2e-4 gives the cap limit by hand
    assert "(25.4 pF with C1, C2 and the pair's gate)" in text and "5.08 fF" in text


@pytest.mark.parametrize("keys, value, message", [
    (("switch_search",), None, "sizing has no switch_search"),
    (("groups", "switch"), None, "sizing has no groups.switch"),
    (("switch_search",), [], "holds no rows"),
    (("switch_search", 0, "chosen"), True, "marks 2 rows as chosen"),
])
def test_switch_section_refuses_bad_input(case, keys, value, message):
    holder = case
    for key in keys[:-1]:
        holder = holder[key]
    if value is None:
        del holder[keys[-1]]
    else:
        holder[keys[-1]] = value
    with pytest.raises(ReportError, match=message):
        switch_section(case)


def test_network_without_a_point_fails(case):
    del case["network"]["rows"][5]
    with pytest.raises(ReportError, match="network.rows lacks fs 1.08 V 125 C"):
        render(case)


def test_openloop_without_a_margin_fails(case):
    openloop = openloop_case()
    del openloop["sf 1.08 V -20 C"]["pm_normal_deg"]
    with pytest.raises(ReportError, match="no pm_normal_deg at sf 1.08 V -20 C"):
        render(case, openloop=openloop)


def test_read_powerup_names_points():
    results = read_powerup(FEEDBACK / "powerup.txt")
    assert len(results) == 8
    assert results["tt 1.08 V 85 C"] == {"ring_fast_mv": 0.0001, "ring_slow_mv": 0.0, "reset_fast_mv": 0.00015,
                                         "reset_slow_mv": 0.00015, "step_fast_mv": -0.6, "step_slow_mv": -0.5,
                                         "error_fast_mv": -0.39, "error_slow_mv": -0.3}


FULL_POWERUP = ("ring_fast_mv=0.1, reset_fast_mv=0.2, step_fast_mv=-1, error_"
                "fast_mv=-1.2, ring_slow_mv=0.1, reset_slow_mv=0.2, step_slow_mv=-1, error_slow_mv=-1.1")


@pytest.mark.parametrize("line, message", [
    ("powerup ss temp=85.0 vdd=1.08: simulation failed", "no ring_fast_mv"),
    ("powerup ss temp=85.0 vdd=1.08: " + FULL_POWERUP.replace(", error_slow_mv=-1.1", ""), "no error_slow_mv"),
    ("powerup ss temp=85.0 vdd=1.08: " + FULL_POWERUP.replace("reset_fast_mv=0.2", "reset_fast_mv=nan"),
     "reset_fast_mv is nan"),
    ("powerup ss vdd=1.08: " + FULL_POWERUP, "unparsed power-up line"),
    ("powerup ss temp=85.0 vdd=1.08: " + FULL_POWERUP.replace("error_fast_mv=-1.2", "error_fast_mv=none"),
     "no error_fast_mv"),
    ("powerup tt temp=-20.0 vdd=1.08: " + FULL_POWERUP, "tt 1.08 V -20 C a second time"),
])
def test_unparsed_powerup_line_fails(tmp_path, line, message):
    path = tmp_path / "powerup.txt"
    path.write_text((FEEDBACK / "powerup.txt").read_text() + line + "\n")
    with pytest.raises(ReportError, match=message):
        read_powerup(path)


def test_powerup_without_results_fails(tmp_path, case):
    with pytest.raises(ReportError, match="no power-up results"):
        read_powerup(tmp_path / "missing.txt")
    (tmp_path / "empty.txt").write_text("Not a sign-off.\n")
    with pytest.raises(ReportError, match="no power-up results"):
        read_powerup(tmp_path / "empty.txt")
    powerup = read_powerup(FEEDBACK / "powerup.txt")
    del powerup["sf 1.32 V 85 C"]
    with pytest.raises(ReportError, match="no figures at sf 1.32 V 85 C"):
        powerup_section(case, powerup, "case")


def test_report_needs_both_bench_outputs(tmp_path):
    with pytest.raises(SystemExit):
        main([str(SIZING), str(tmp_path), "--openloop", str(FEEDBACK / "openloop.txt"), "--out",
              str(tmp_path / "report.md")])


def test_listed_groups_supplies():
    points = ["sf 1.08 V -20 C", "sf 1.2 V -20 C", "sf 1.32 V -20 C", "fs 1.32 V 85 C"]
    assert listed(points, 63) == "sf at -20 C (1.08, 1.2 and 1.32 V); fs at 85 C (1.32 V)"
    assert listed(points, 4) == "every point"


# worst picks, in either order of the rows

def reversed_rows(sizing, *paths):
    sizing = copy.deepcopy(sizing)
    for path in paths:
        holder = sizing
        for key in path[:-1]:
            holder = holder[key]
        holder[path[-1]] = holder[path[-1]][::-1]
    return sizing


@pytest.mark.parametrize("turned", [False, True])
def test_worst_f_low_either_order(case, turned):
    if turned:
        case = reversed_rows(case, ("pseudoresistor", "table"), ("network", "rows"))
    text = render(case)
    fs_table = [row for row in case["pseudoresistor"]["table"] if row["corner"] == "fs" and row["vdd"] == 1.08]
    hot = {row["temp"]: f"{row['f_low_table_hz']:.3g}" for row in fs_table}
    assert table_row(text, "85")[1:] == [hot[85], "fs 1.08 V 85 C", "1.75", "fs 1.08 V 85 C, +1 mV"]
    assert table_row(text, "125")[1:] == [hot[125], "fs 1.08 V 125 C", "24.5", "fs 1.08 V 125 C, +1 mV"]


@pytest.mark.parametrize("turned", [False, True])
def test_worst_cpar_either_order(case, turned):
    if turned:
        case = reversed_rows(case, ("network", "rows"))
    text = cpar_section(case, LIMITS["cpar_fraction"], " (case)")
    assert table_row(text, "tt")[1:] == ["0.360", "1.08 V 125 C", "0.220", "1.32 V 85 C", "0.18", "under"]
    assert table_row(text, "fs")[1:] == ["0.480", "1.08 V 125 C", "0.220", "1.32 V 85 C", "0.24", "under"]
    assert "The largest Cpar is 0.480 fF, 0.24 % of C2, at fs 1.08 V 125 C with the element at +1 mV" in text


@pytest.mark.parametrize("turned", [False, True])
def test_worst_margin_either_order(case, turned):
    if turned:
        case = reversed_rows(case, ("figures", "loop"))
    text = render(case)
    assert table_row(text, "reset")[1:] == ["40.7", "sf 1.08 V -20 C", "31.5", "sf 1.08 V -20 C"]
    assert table_row(text, "normal")[1:] == ["98.6", "sf 1.08 V -20 C", "88.4", "tt 1.08 V -20 C"]


@pytest.mark.parametrize("turned", [False, True])
def test_worst_power_up_either_order(tmp_path, case, turned):
    lines = (FEEDBACK / "powerup.txt").read_text().splitlines()
    path = tmp_path / "powerup.txt"
    path.write_text("\n".join(lines[::-1] if turned else lines) + "\n")
    text = powerup_section(case, read_powerup(path), "case")
    assert ("The largest error 1 ms after release is -0.93 mV, at sf 1.32 V 85 C with the fast ramp, under the "
            "10 mV limit in every run.") in text
    assert ("The largest distance from the reset-mode level is 0.062 mV, at sf 1.08 V -20 C with the fast ramp, "
            "under the 1 mV limit in every run.") in text
    assert "The largest step at release is -1.2 mV, at sf 1.32 V 85 C with the fast ramp." in text
    assert "2.4 mV with the fast ramp, at sf 1.08 V -20 C, and 0.8 mV with the slow one, at sf 1.08 V -20 C" in text


@pytest.mark.parametrize("figure, value, limit, missed", [("error", 10.01, 10, True), ("error", -10.01, 10, True),
                                                          ("error", 9.99, 10, False), ("reset", 1.001, 1, True),
                                                          ("reset", -0.999, 1, False)])
def test_power_up_just_past_its_limits(case, figure, value, limit, missed):
    powerup = read_powerup(FEEDBACK / "powerup.txt")
    powerup["tt 1.32 V 85 C"][f"{figure}_slow_mv"] = value
    text = powerup_section(case, powerup, "case")
    what = "error 1 ms after release" if figure == "error" else "distance from the reset-mode level"
    assert f"The largest {what} is {value:.3g} mV, at tt 1.32 V 85 C with the slow ramp" in text
    if missed:
        assert (f"misses the {limit} mV limit at 1 of 16 runs: tt 1.32 V 85 C after the slow ramp "
                f"({value:.4g} mV).") in text
    else:
        assert f"under the {limit} mV limit in every run." in text


def test_power_up_limits_come_from_the_sign_off_rows(tmp_path, case):
    assert powerup_limits() == {"error": 10.0, "reset": 1.0}
    config = tmp_path / "preamp.toml"
    config.write_text('[[spec]]\nname = "powerup_error"\nfigure = "powerup.error_mv"\nmax = 12\n\n'
                      '[[spec]]\nname = "powerup_reset"\nfigure = "powerup.reset_mv"\nmax = 0.5\n')
    assert powerup_limits(config) == {"error": 12.0, "reset": 0.5}
    text = powerup_section(case, read_powerup(FEEDBACK / "powerup.txt"), "case", limits=powerup_limits(config))
    assert "an error under 12 mV and a reset within 0.5 mV" in text


@pytest.mark.parametrize("body", ['[[spec]]\nname = "powerup_error"\nfigure = "powerup.error_mv"\nmax = 10\n',
                                  '[[spec]]\nname = "powerup_error"\nfigure = "powerup.error_mv"\n\n'
                                  '[[spec]]\nname = "powerup_reset"\nfigure = "powerup.reset_mv"\nmax = 1\n',
                                  '[[spec]]\nname = "powerup_error"\nfigure = "powerup.step_mv"\nmax = 10\n\n'
                                  '[[spec]]\nname = "powerup_reset"\nfigure = "powerup.reset_mv"\nmax = 1\n',
                                  "[[spec]\nname = powerup_error\n"])
def test_power_up_limits_without_their_rows_fail(tmp_path, body):
    config = tmp_path / "preamp.toml"
    config.write_text(body)
    with pytest.raises(ReportError, match="power-?up"):
        powerup_limits(config)
    with pytest.raises(ReportError):
        powerup_limits(tmp_path / "missing.toml")


# values just past a limit

@pytest.mark.parametrize("share, verdict", [(0.0201, "over"), (0.0199, "under")])
def test_cpar_near_the_limit(case, share, verdict):
    row = case["network"]["rows"][0]
    row["cpar_plus_f"] = share * row["c2_f"]
    text = cpar_section(case, LIMITS["cpar_fraction"], " (case)")
    assert table_row(text, "tt")[-2:] == [f"{100 * share:.2f}", verdict]
    assert f"{100 * share:.2f} % of C2, at tt 1.08 V 85 C with the element at +1 mV, {verdict} the 2 % limit" in text


@pytest.mark.parametrize("margin, flagged", [(44.9, True), (45.0, False)])
def test_reset_margin_near_the_limit(case, margin, flagged):
    case["figures"]["loop"][0]["pm_reset_deg"] = margin
    openloop = openloop_case()
    openloop["tt 1.08 V -20 C"]["pm_reset_deg"] = margin
    text = margin_section(case, openloop, LIMITS, "case")
    row = table_row(text, "tt 1.08 V -20 C")
    assert row[4:6] == [f"{margin:.1f}"] * 2
    assert (row[-1] == "reset, model and bench") == flagged
    assert row[-1] == ("reset, model and bench" if flagged else "none")
    count = 2 if flagged else 1
    assert (f"The reset margin is under 45 degrees at {count} of 2 points in the model and at {count} of 2 "
            "on the bench") in text


def test_second_pole_is_one_over_the_sum_of_time_constants():
    sizing = {"typical": {"poles": {"poles_hz": POLES, "zeros_hz": [-2.4e5, -4e6], "pair_hz": PAIR * 1.1,
                                    "pair_q": QUALITY, "fourth_hz": FOURTH * 0.9}}}
    lines, _ = simulated_figures(sizing, [], FREQS, response(-2.4e5))
    figures = dict(line.split(" = ") for line in lines)
    expected = 1 / (1 / (PAIR * QUALITY) + 1 / FOURTH)
    assert float(figures["pole2_hz"]) == pytest.approx(expected, rel=0.01)
    # neither the pair's natural frequency nor the fourth pole alone
    assert abs(float(figures["pole2_hz"]) / PAIR - 1) > 0.2


# the replica-biased reset, gain centring, margins without Rz, rejection and power-up

BOLTZMANN, CHARGE = 1.380649e-23, 1.602176634e-19


@pytest.fixture
def reset_case():
    return json.loads((RESET / "sizing.json").read_text())


def reset_bench(name):
    return {"openloop": read_openloop_sims, "rejection": read_rejection, "powerup": read_powerup}[name](
        RESET / f"{name}.txt")


def render_reset(sizing, openloop=None, rejection=None, powerup=None):
    openloop = reset_bench("openloop") if openloop is None else openloop
    rejection = reset_bench("rejection") if rejection is None else rejection
    powerup = reset_bench("powerup") if powerup is None else powerup
    return "\n".join([reset_section(sizing), gain_section(sizing, LIMITS),
                      margin_section(sizing, openloop, LIMITS, "case"),
                      rejection_section(sizing, rejection, LIMITS, "case"), powerup_section(sizing, powerup, "case")])


def reset_row(sizing, corner, vdd, temp):
    return next(row for row in sizing["reset"]["rows"]
                if (row["corner"], row["vdd"], row["temp"]) == (corner, vdd, temp))


def point_row(rows, point):
    return next(row for row in rows if row["point"] == point)


def test_reset_sections_against_hand_figures(reset_case):
    text = render_reset(reset_case)

    # one element of the replica-biased chain in weak inversion: UT k / I, with k = 10 and I = 1 nA at tt, 27 C
    thermal = BOLTZMANN * 300.15 / CHARGE
    element = thermal * 10 / 1e-9
    assert f"{element:.4g}" == "2.586e+08"
    rc2_ms = 2 * element * 0.2e-12 * 1e3
    assert f"{rc2_ms:.3g}" == "0.103"
    assert table_row(text, "tt 1.2 V 27 C")[1:] == ["1", "0.250", "259 Mohm", "517 Mohm", "0.103", "0.248", "0.070",
                                                    "178", "1.000", "inside"]
    assert "R C2 reaches 2 ms" in text
    assert table_row(text, "fs 1.08 V 125 C")[-1] == "reported only"

    # the check row: tables over ngspice, 517 Mohm against 493 Mohm
    check = [line for line in text.splitlines() if line.startswith("| tt 1.2 V 27 C | 517 Mohm | 493 Mohm")]
    assert check == ["| tt 1.2 V 27 C | 517 Mohm | 493 Mohm | 1.050 | 0.250 | 0.254 |"]

    # C1 scaled from the network's 200 units: 39.45 dB + 20 log(201/200)
    assert f"{39.45 + 20 * math.log10(201 / 200):.2f}" == "39.49"
    assert "| 201 (chosen) | 39.49 | 40.49 | 39.99 | yes |" in text
    assert "C1 has 201 units, which puts the predicted gain at 39.49 to 40.49 dB, at least 0.3 dB inside" in text
    assert "A second network run at 201 units picks the same count." in text

    # margins without Rz: no Rz columns, the reset resistance from the model
    assert "Cc runs straight from the first stage's output to `out`, with no nulling resistor." in text
    assert "| Point | Reset R | Reset, model | Reset, bench | Normal, model | Normal, bench | Under the limit |" in text
    margins = text.split("## Phase margin")[1]
    assert table_row(margins, "sf 1.08 V -20 C")[:6] == ["sf 1.08 V -20 C", "715 Mohm", "77.9", "75.7", "88.5",
                                                        "87.2"]
    assert "at least 75.4 degrees in reset (sf 1.08 V -20 C) and 87.0 in normal operation (sf 1.08 V -20 C)" in text

    rejection = rejection_section(reset_case, reset_bench("rejection"), LIMITS, "case")
    assert table_row(rejection, "sf 1.08 V -20 C")[1:] == ["62.1", "61.5", "58.1", "57.8", "1.19",
                                                          "CMRR stretch row, model and bench"]
    assert ("CMRR is under the 60 dB stretch row at 1 of 18 points in the model and at 1 of 18 on the bench."
            in rejection)
    headroom = rejection.split("### Headroom")[1]
    assert table_row(headroom, "sf 1.08 V 27 C")[1:] == ["130", "165", "310", "360", "340", "pair"]

    powerup = powerup_section(reset_case, reset_bench("powerup"), "case")
    assert table_row(powerup, "sf 1.08 V -20 C")[1:] == ["-1.25", "-1.92", "0.42", "0.378", "-1.64", "-1.54",
                                                        "0.324", "0.018"]
    assert "under the 10 mV limit in every run" in powerup
    assert "nan" not in text


def test_reset_search_is_optional(reset_case):
    assert "| copies | stack | least_headroom_v | fits | chosen |" in reset_section(reset_case)
    del reset_case["reset"]["search"]
    assert "candidates" not in reset_section(reset_case)
    reset_case["reset"]["search"] = "k 10, M 4"
    with pytest.raises(ReportError, match="reset.search holds no rows"):
        reset_section(reset_case)


@pytest.mark.parametrize("keys", [
    ("reset", "groups", "tie"), ("reset", "groups", "sink", "fingers"), ("reset", "rows"), ("reset", "check"),
    ("nulling_bench",), ("figures", "rejection"), ("figures", "headroom"), ("gain_centring",),
    ("gain_centring", "network_units"), ("capacitors", "c1_units"),
])
def test_reset_case_without_a_key_fails(reset_case, keys):
    holder = reset_case
    for key in keys[:-1]:
        holder = holder[key]
    del holder[keys[-1]]
    with pytest.raises(ReportError, match="sizing has no " + ".".join(keys)):
        render_reset(reset_case)


@pytest.mark.parametrize("keys, value, message", [
    (("reset", "rows", 7, "r_chain_ohm"), "n/a", "not a number"),
    (("reset", "rows", 7, "r_shift"), 0, "r_shift of 0"),
    (("reset", "rows", 7, "corner"), "sff", "reset.rows lacks tt 1.2 V 125 C"),
    (("reset", "groups", "replica", "fingers"), None, "not a number"),
    (("reset", "check", 0, "ratio"), 1 / 1.05, "gives a ratio of 0.9524, but the tables over ngspice give 1.05"),
    (("reset", "check", 1, "point"), "sf 1.08 V -40 C", "which reset.rows lacks"),
    (("figures", "rejection", 2, "psrr_db"), float("inf"), "not a number"),
    (("figures", "headroom", 0, "worst_device"), "pair", "names pair at 0.14 V as the least, but tail has 0.14 V"),
    (("figures", "headroom", 0, "worst_margin_v"), 0.2, "names tail at 0.2 V as the least, but tail has 0.14 V"),
    (("figures", "headroom", 1, "margins_v"), {"pair": 0.2}, "other devices than the first row"),
    (("figures", "loop", 3, "rz_ohm"), 2e5, "keeps no Rz, yet figures.loop has an Rz at tt 1.2 V -20 C"),
    (("gain_centring", "trials", 0, "chosen"), True, "marks 2 rows as chosen"),
    (("gain_centring", "trials", 1, "inside"), None, "trials\\[1\\] has no inside"),
    (("gain_centring", "trials", 1, "centre_db"), 40.0, "not between"),
    (("capacitors", "c1_units"), 200, "chooses 201 units, but C1 has 200"),
    (("gain_centring", "rerun_units"), "201", "rerun_units is '201'"),
])
def test_reset_case_garbled_fails(reset_case, keys, value, message):
    holder = reset_case
    for key in keys[:-1]:
        holder = holder[key]
    holder[keys[-1]] = value
    with pytest.raises(ReportError, match=message):
        render_reset(reset_case)


@pytest.mark.parametrize("keys, index, message", [
    (("reset", "rows"), -1, "reset.rows lacks fs 1.32 V 125 C"),
    (("nulling_bench",), 4, "nulling_bench and figures.loop cover different points"),
    (("figures", "rejection"), 4, "figures.rejection and figures.loop cover different points"),
    (("figures", "headroom"), 4, "figures.headroom and figures.loop cover different points"),
])
def test_reset_case_without_a_point_fails(reset_case, keys, index, message):
    holder = reset_case
    for key in keys:
        holder = holder[key]
    del holder[index]
    with pytest.raises(ReportError, match=message):
        render_reset(reset_case)


@pytest.mark.parametrize("bench", ["psrr", "cmrr", "op"])
def test_bench_without_a_point_fails(reset_case, bench):
    rejection = reset_bench("rejection")
    del rejection[bench]["sf 1.2 V 85 C"]
    with pytest.raises(ReportError, match=f"the {bench} bench has no figures at sf 1.2 V 85 C"):
        rejection_section(reset_case, rejection, LIMITS, "case")
    openloop = reset_bench("openloop")
    del openloop["sf 1.2 V 85 C"]
    with pytest.raises(ReportError, match="the openloop bench has no pm_reset_deg at sf 1.2 V 85 C"):
        margin_section(reset_case, openloop, LIMITS, "case")


def test_read_rejection_names_points():
    results = read_rejection(RESET / "rejection.txt")
    assert {bench: len(points) for bench, points in results.items()} == {"psrr": 18, "cmrr": 18, "op": 18}
    # the mismatch line of tt 1.2 V 27 C is left out
    assert results["psrr"]["tt 1.2 V 27 C"] == {"psrr_db": 74.44}
    assert results["op"]["sf 1.08 V -20 C"] == {"idd_ua": 9.4, "vout_offset_mv": 0.3, "ivref_na": 1.19}


@pytest.mark.parametrize("line, message", [
    ("psrr ss temp=85.0 vdd=1.08: 1 of 1 runs failed: no psrr_db; see run.log", "no psrr_db"),
    ("psrr ss temp=85.0 vdd=1.08: psrr_db=none", "no psrr_db"),
    ("cmrr ss temp=85.0 vdd=1.08: cmrr_db=nan", "cmrr_db is nan"),
    ("op ss temp=85.0 vdd=1.08: idd_ua=9.4, vout_offset_mv=0.2", "no ivref_na"),
    ("psrr ss vdd=1.08: psrr_db=70", "unparsed psrr line"),
    ("cmrr ss temp=85.0 vdd=1.08 cmrr_db=70", "unparsed cmrr line"),
    ("psrr sf temp=-20.0 vdd=1.08: psrr_db=70", "psrr at sf 1.08 V -20 C a second time"),
])
def test_garbled_rejection_line_fails(tmp_path, line, message):
    path = tmp_path / "rejection.txt"
    path.write_text((RESET / "rejection.txt").read_text() + line + "\n")
    with pytest.raises(ReportError, match=message):
        read_rejection(path)


def test_rejection_without_results_fails(tmp_path):
    with pytest.raises(ReportError, match="no rejection results"):
        read_rejection(tmp_path / "missing.txt")
    lines = (RESET / "rejection.txt").read_text().splitlines()
    (tmp_path / "no_op.txt").write_text("\n".join(line for line in lines if not line.startswith("op ")) + "\n")
    with pytest.raises(ReportError, match="no op results"):
        read_rejection(tmp_path / "no_op.txt")
    (tmp_path / "empty.txt").write_text("Not a sign-off.\n")
    with pytest.raises(ReportError, match="no psrr or cmrr or op results"):
        read_rejection(tmp_path / "empty.txt")


def test_report_needs_the_rejection_output(tmp_path):
    with pytest.raises(SystemExit):
        main([str(SIZING), str(tmp_path), "--openloop", str(RESET / "openloop.txt"), "--powerup",
              str(RESET / "powerup.txt"), "--out", str(tmp_path / "report.md")])


# worst picks of the new sections, in either order

@pytest.mark.parametrize("turned", [False, True])
def test_reset_worst_either_order(reset_case, turned):
    if turned:
        reset_case = reversed_rows(reset_case, ("reset", "rows"))
    text = reset_section(reset_case)
    assert "the chain's R runs from 335 Mohm at fs 1.08 V 85 C to 715 Mohm at sf 1.08 V -20 C" in text
    assert "At 125 C it runs from 286 Mohm at fs 1.08 V 125 C to 393 Mohm at sf 1.08 V 125 C." in text
    assert "between 300 Mohm and 10 Gohm from -20 to 85 C" in text and "rows at 125 C are reported only" in text
    assert "between 0.027 V at sf 1.08 V -20 C and 0.529 V at fs 1.32 V 125 C" in text
    assert "the least headroom at sf 1.08 V -20 C, -45 mV (VDS 0.025 V against VDSAT 0.070 V)" in text
    assert "R shift differs from 1 at 3 of 60 points, the most at sf 1.08 V -20 C, where it is 1.090." in text
    rows = [line.split(" | ")[0].strip("| ") for line in text.splitlines() if line.startswith("| ")]
    assert rows[rows.index("Point") + 1:][:2] == ["tt 1.08 V -20 C", "tt 1.08 V 27 C"]


@pytest.mark.parametrize("turned", [False, True])
def test_rejection_worst_either_order(reset_case, turned):
    rejection = reset_bench("rejection")
    if turned:
        reset_case = reversed_rows(reset_case, ("figures", "loop"), ("figures", "rejection"), ("figures", "headroom"))
        rejection = {bench: dict(reversed(points.items())) for bench, points in rejection.items()}
    text = rejection_section(reset_case, rejection, LIMITS, "case")
    assert table_row(text, "PSRR")[1:] == ["62.1", "sf 1.08 V -20 C", "61.5", "sf 1.08 V -20 C"]
    assert table_row(text, "CMRR")[1:] == ["58.1", "sf 1.08 V -20 C", "57.8", "sf 1.08 V -20 C"]
    assert "runs from 1.1 nA at tt 1.08 V -20 C to 3.27 nA at sf 1.32 V 85 C" in text
    least = [line.split(" | ")[0].strip("| ") for line in text.split("### Headroom")[1].splitlines()
             if line.startswith("| ") and not line.startswith("| Point")]
    assert least == ["sf 1.08 V -20 C", "sf 1.08 V 27 C", "tt 1.08 V -20 C", "tt 1.2 V -20 C", "tt 1.08 V 27 C"]
    assert "by 99 mV at least (pair at sf 1.08 V -20 C)" in text


@pytest.mark.parametrize("turned", [False, True])
def test_margin_and_gain_worst_either_order(reset_case, turned):
    if turned:
        reset_case = reversed_rows(reset_case, ("figures", "loop"), ("nulling_bench",), ("gain_centring", "trials"))
    text = margin_section(reset_case, reset_bench("openloop"), LIMITS, "case")
    assert table_row(text, "reset")[1:] == ["77.9", "sf 1.08 V -20 C", "75.7", "sf 1.08 V -20 C"]
    assert table_row(text, "normal")[1:] == ["88.5", "sf 1.08 V -20 C", "87.2", "sf 1.08 V -20 C"]
    assert "Miller zero gm2/Cc lies at 241 kHz or more (the least at sf 1.08 V -20 C)" in text
    assert "crosses unity at 8.35 kHz at most" in text
    assert "C1 has 201 units" in gain_section(reset_case, LIMITS)


@pytest.mark.parametrize("turned", [False, True])
def test_powerup_worst_either_order(tmp_path, reset_case, turned):
    lines = (RESET / "powerup.txt").read_text().splitlines()
    path = tmp_path / "powerup.txt"
    path.write_text("\n".join(lines[::-1] if turned else lines) + "\n")
    text = powerup_section(reset_case, read_powerup(path), "case")
    assert "The largest error 1 ms after release is -1.96 mV, at sf 1.32 V -20 C with the slow ramp" in text
    assert "The largest distance from the reset-mode level is 0.44 mV, at sf 1.32 V -20 C with the fast ramp" in text
    assert "The largest step at release is -1.65 mV, at sf 1.08 V 85 C with the fast ramp." in text


# the new limits, just past and just inside

@pytest.mark.parametrize("psrr, row_mark", [(49.9, "PSRR row, model and bench"),
                                            (50.0, "PSRR design target, model and bench"),
                                            (59.9, "PSRR design target, model and bench"), (60.0, "none")])
def test_psrr_near_the_limits(reset_case, psrr, row_mark):
    point = "tt 1.2 V 85 C"
    point_row(reset_case["figures"]["rejection"], point)["psrr_db"] = psrr
    rejection = reset_bench("rejection")
    rejection["psrr"][point]["psrr_db"] = psrr
    text = rejection_section(reset_case, rejection, LIMITS, "case")
    assert table_row(text, point)[-1] == row_mark
    if psrr < 50:
        assert ("PSRR is under the 50 dB row at 1 of 18 points in the model and at 1 of 18 on the bench. In the "
                "model: tt 1.2 V 85 C (49.9 dB). On the bench: tt 1.2 V 85 C (49.9 dB).") in text
    else:
        assert "PSRR holds the 50 dB row at every point, in the model and on the bench." in text
    if psrr < 60:
        assert f"In the model: tt 1.2 V 85 C ({psrr:.1f} dB)." in text.split("design target at")[1]
    else:
        assert "PSRR holds the 60 dB design target at every point" in text


@pytest.mark.parametrize("cmrr, flagged", [(59.9, True), (60.0, False)])
def test_cmrr_near_the_stretch_row(reset_case, cmrr, flagged):
    point = "tt 1.2 V 85 C"
    rejection = reset_bench("rejection")
    rejection["cmrr"][point]["cmrr_db"] = cmrr
    text = rejection_section(reset_case, rejection, LIMITS, "case")
    assert (table_row(text, point)[-1] == "CMRR stretch row, bench") == flagged
    assert ("at 2 of 18 on the bench" in text) == flagged


@pytest.mark.parametrize("error, missed", [(10.01, True), (10.0, False), (9.99, False)])
def test_error_near_the_limit(reset_case, error, missed):
    powerup = reset_bench("powerup")
    powerup["tt 1.32 V 85 C"]["error_slow_mv"] = error
    text = powerup_section(reset_case, powerup, "case")
    if missed:
        assert (f"misses the 10 mV limit at 1 of 16 runs: tt 1.32 V 85 C after the slow ramp "
                f"({error:g} mV).") in text
    else:
        assert (f"error 1 ms after release is {error:.3g} mV, at tt 1.32 V 85 C with the slow ramp, under the "
                "10 mV") in text


@pytest.mark.parametrize("low, high, inside", [(39.29, 40.0, False), (39.3, 40.0, True), (39.5, 40.71, False),
                                               (39.5, 40.7, True)])
def test_gain_trial_near_the_row(reset_case, low, high, inside):
    trial = reset_case["gain_centring"]["trials"][0]
    trial.update(low_db=low, high_db=high, centre_db=(low + high) / 2, inside=inside)
    text = gain_section(reset_case, LIMITS)
    assert table_row(text, "196")[-1] == ("yes" if inside else "no")
    trial["inside"] = not inside
    with pytest.raises(ReportError, match="trials\\[0\\] marks"):
        gain_section(reset_case, LIMITS)


@pytest.mark.parametrize("chain, temp, verdict, shown", [
    (0.299e9, 27, "under", "299 Mohm"), (0.3e9, 27, "inside", "300 Mohm"), (10e9, 27, "inside", "10 Gohm"),
    (10.01e9, 27, "over", "10 Gohm"), (0.2e9, 125, "reported only", "200 Mohm")])
def test_reset_resistance_near_the_target(reset_case, chain, temp, verdict, shown):
    reset_row(reset_case, "ss", 1.2, temp)["r_chain_ohm"] = chain
    text = reset_section(reset_case)
    assert table_row(text, f"ss 1.2 V {temp} C")[4] == shown
    assert table_row(text, f"ss 1.2 V {temp} C")[-1] == verdict
    if verdict in ("under", "over"):
        assert f"outside the target at 1 of 45 points: ss 1.2 V 27 C ({shown})." in text
    else:
        assert "inside the target at every point" in text


@pytest.mark.parametrize("margin, flagged", [(59.9, True), (60.0, False)])
def test_normal_margin_near_the_limit(reset_case, margin, flagged):
    openloop = reset_bench("openloop")
    openloop["tt 1.2 V 27 C"]["pm_normal_deg"] = margin
    text = margin_section(reset_case, openloop, LIMITS, "case")
    assert (table_row(text, "tt 1.2 V 27 C")[-1] == "normal, bench") == flagged
    if flagged:
        assert ("The normal margin is under 60 degrees at 0 of 18 points in the model and at 1 of 18 on the bench. "
                "On the bench: tt at 27 C (1.2 V).") in text
    else:
        assert "The normal margin holds 60 degrees at every point" in text


@pytest.mark.parametrize("mode, margin, refused", [("reset", 44.9, True), ("reset", 45.0, False),
                                                   ("normal", 59.9, True), ("normal", 60.0, False)])
def test_no_rz_needs_the_sized_bench_to_hold(reset_case, mode, margin, refused):
    point_row(reset_case["nulling_bench"], "tt 1.32 V 85 C")[f"pm_{mode}_deg"] = margin
    if refused:
        with pytest.raises(ReportError, match=f"keeps no Rz, yet its openloop bench gives {margin:g} degrees in "
                                              f"{mode} at tt 1.32 V 85 C"):
            margin_section(reset_case, reset_bench("openloop"), LIMITS, "case")
    else:
        assert "with no nulling resistor" in margin_section(reset_case, reset_bench("openloop"), LIMITS, "case")


@pytest.mark.parametrize("margin, named", [(-0.001, True), (0.0, False)])
def test_headroom_near_saturation(reset_case, margin, named):
    row = point_row(reset_case["figures"]["headroom"], "tt 1.2 V 85 C")
    row["margins_v"]["load"] = margin
    row.update(worst_device="load", worst_margin_v=margin)
    text = rejection_section(reset_case, reset_bench("rejection"), LIMITS, "case")
    assert table_row(text, "tt 1.2 V 85 C")[-1] == "none"
    headroom = text.split("### Headroom")[1]
    assert table_row(headroom, "tt 1.2 V 85 C")[-1] == "load"
    if named:
        assert "A device leaves saturation at 1 of 18 points: tt 1.2 V 85 C (load, -1 mV)." in headroom
    else:
        assert ("Every device keeps VDS above VDSAT at every point, by 0 mV at least (load at tt 1.2 V 85 C)."
                in headroom)


# drawn cells and wells

def layout_case(sizing):
    wells = sizing["wells"]
    record = {
        "preamp_pseudo": {"cell": "preamp_pseudo", "bbox": [0.0, 0.0, 40.0, 2.0], "wells": [
            {"net": "driven", "node": "out", "area_um2": 55.0, "perimeter_um": 85.0, "planned": wells[0]}]},
        "preamp_c2": {"cell": "preamp_c2", "bbox": [-5.0, -3.0, 35.0, 27.0]},
    }
    return copy.deepcopy(record)


def test_layout_section_tables_extent_and_wells():
    sizing = json.loads(SIZING.read_text())
    text = layout_section(sizing, layout_case(sizing))
    # 40 x 30 um by hand
    assert "| preamp_c2 | 40.0 x 30.0 | 1200 |" in text
    assert "| preamp_pseudo | driven | out | 55.0 |" in text
    assert "within 1 % of its planned area and perimeter" in text


@pytest.mark.parametrize("key", ["area_um2", "perimeter_um"])
@pytest.mark.parametrize("factor, verdict", [
    (1.0102, "is larger than planned in preamp_pseudo (driven)"),
    (0.9898, "is smaller than planned in preamp_pseudo (driven)"),
    (1.0098, "within 1 % of its planned area"),
    (0.9902, "within 1 % of its planned area"),
])
def test_layout_section_judges_each_well_against_its_plan(key, factor, verdict):
    sizing = json.loads(SIZING.read_text())
    cells = layout_case(sizing)
    well = cells["preamp_pseudo"]["wells"][0]
    well["area_um2"], well["perimeter_um"] = well["planned"]["area_um2"], well["planned"]["perimeter_um"]
    well[key] = well["planned"][key] * factor
    text = layout_section(sizing, cells)
    assert verdict in text
    assert sum(phrase in text for phrase in ("larger than planned", "smaller than planned", "within 1 %")) == 1


def test_layout_section_names_larger_and_smaller_wells_apart():
    sizing = json.loads(SIZING.read_text())
    cells = layout_case(sizing)
    well = cells["preamp_pseudo"]["wells"][0]
    well["area_um2"] = well["planned"]["area_um2"] * 1.1
    well["perimeter_um"] = well["planned"]["perimeter_um"] * 0.9
    text = layout_section(sizing, cells)
    assert "larger than planned in preamp_pseudo (driven)" in text
    assert "smaller than planned in preamp_pseudo (driven)" in text


def test_layout_section_refuses_a_record_without_wells():
    sizing = json.loads(SIZING.read_text())
    cells = layout_case(sizing)
    del cells["preamp_pseudo"]["wells"]
    with pytest.raises(ReportError, match="no pseudoresistor well"):
        layout_section(sizing, cells)


def test_read_layout_refuses_missing_and_garbled_records(tmp_path):
    with pytest.raises(ReportError, match="no layout record"):
        read_layout(tmp_path / "missing.json")
    (tmp_path / "garbled.json").write_text("{cells")
    with pytest.raises(ReportError, match="not a layout record"):
        read_layout(tmp_path / "garbled.json")
    (tmp_path / "nobox.json").write_text(json.dumps({"cells": {"preamp_c2": {"cell": "preamp_c2"}}}))
    with pytest.raises(ReportError, match="preamp_c2 has no bounding box"):
        read_layout(tmp_path / "nobox.json")
    good = tmp_path / "good.json"
    good.write_text(json.dumps({"cells": {"preamp_c2": {"cell": "preamp_c2", "bbox": [0, 0, 1, 1]}}}))
    assert read_layout(good)["preamp_c2"]["bbox"] == [0, 0, 1, 1]


# the extraction section

@pytest.fixture
def extraction_case():
    return json.loads((EXTRACTION / "sizing.json").read_text())


def extraction_inputs():
    return (read_extracted(EXTRACTION / "extracted.json"), read_ac(EXTRACTION / "ac.txt", extracted=False),
            read_ac(EXTRACTION / "ac_extracted.txt", extracted=True))


def render_extraction(sizing, extracted=None, gains=None, extracted_gains=None):
    inputs = extraction_inputs()
    extracted = inputs[0] if extracted is None else extracted
    gains = inputs[1] if gains is None else gains
    extracted_gains = inputs[2] if extracted_gains is None else extracted_gains
    notes = {"extracted": "case", "gain": "case", "extracted_gain": "case"}
    return extraction_section(sizing, extracted, gains, extracted_gains, LIMITS["cpar_fraction"], notes)


def test_read_ac_names_points():
    gains = read_ac(EXTRACTION / "ac.txt", extracted=False)
    # the mismatch line of fs 1.32 V 85 C is left out
    assert list(gains) == ["tt 1.08 V 85 C", "tt 1.32 V 85 C", "fs 1.08 V 85 C", "fs 1.32 V 85 C"]
    assert gains["fs 1.32 V 85 C"] == {"point": "fs 1.32 V 85 C", "corner": "fs", "vdd": 1.32, "temp": 85.0,
                                       "gain_db": 39.958}
    assert list(read_ac(EXTRACTION / "ac_extracted.txt", extracted=True)) == ["fs 1.32 V 85 C"]


@pytest.mark.parametrize("line, message", [
    ("ac ss temp=85.0 vdd=1.08: 1 of 1 runs failed: no gain_db; see run.log", "no gain_db"),
    ("ac ss temp=85.0 vdd=1.08: fl_hz=1, fh_hz=7000, gain_db=nan", "gain_db is nan"),
    ("ac ss temp=85.0 vdd=1.08: fl_hz=1, fh_hz=7000, gain_db=none", "no gain_db"),
    ("ac ss vdd=1.08: gain_db=40", "unparsed ac line"),
    ("ac fs temp=85.0 vdd=1.32: fl_hz=1, fh_hz=7000, gain_db=40", "ac at fs 1.32 V 85 C a second time"),
])
def test_garbled_ac_line_fails(tmp_path, line, message):
    lines = (EXTRACTION / "ac.txt").read_text().splitlines()
    path = tmp_path / "ac.txt"
    path.write_text("\n".join(lines[:-1] + [line, lines[-1]]) + "\n")
    with pytest.raises(ReportError, match=message):
        read_ac(path, extracted=False)


def test_ac_run_must_name_its_netlist(tmp_path):
    with pytest.raises(ReportError, match="does not say that it used the extracted netlists"):
        read_ac(EXTRACTION / "ac.txt", extracted=True)
    with pytest.raises(ReportError, match="does not say that it used the schematic"):
        read_ac(EXTRACTION / "ac_extracted.txt", extracted=False)
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join((EXTRACTION / "ac.txt").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ReportError, match="does not say"):
        read_ac(cut, extracted=False)
    with pytest.raises(ReportError, match="no ac results"):
        read_ac(tmp_path / "missing.txt", extracted=False)
    (tmp_path / "empty.txt").write_text("Not a sign-off. Schematic of preamp; runs in build/signoff/preamp/spec\n")
    with pytest.raises(ReportError, match="no ac results"):
        read_ac(tmp_path / "empty.txt", extracted=False)


@pytest.mark.parametrize("turned", [False, True])
def test_lowest_gain_either_order(tmp_path, turned):
    lines = (EXTRACTION / "ac.txt").read_text().splitlines()
    path = tmp_path / "ac.txt"
    path.write_text("\n".join((lines[:-1][::-1] if turned else lines[:-1]) + lines[-1:]) + "\n")
    low = lowest_gain(read_ac(path, extracted=False))
    assert (low["point"], low["gain_db"]) == ("fs 1.32 V 85 C", 39.958)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["rows"][2].update(cpar_plus_f=None), "rows\\[2\\] has None for cpar_plus_f"),
    (lambda data: data["rows"][2].update(c2_f="2e-13"), "rows\\[2\\] has '2e-13' for c2_f"),
    (lambda data: data["rows"][2].update(cpar_minus_f=float("nan")), "has nan for cpar_minus_f"),
    (lambda data: data["rows"][2].update(c2_f=0.0), "a lone C2 of 0 F"),
    (lambda data: data["rows"][2].pop("corner"), "rows\\[2\\] has no corner"),
    (lambda data: data["rows"].append(dict(data["rows"][0])), "tt 1.08 V 85 C a second time"),
    (lambda data: data.update(rows=[]), "holds no Cpar rows"),
    (lambda data: data.pop("netlist"), "does not name its netlist"),
])
def test_garbled_extracted_record_fails(tmp_path, change, message):
    data = json.loads((EXTRACTION / "extracted.json").read_text())
    change(data)
    path = tmp_path / "extracted.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ReportError, match=message):
        read_extracted(path)


def test_unreadable_extracted_record_fails(tmp_path):
    with pytest.raises(ReportError, match="no extracted Cpar"):
        read_extracted(tmp_path / "missing.json")
    (tmp_path / "cut.json").write_text((EXTRACTION / "extracted.json").read_text()[:200])
    with pytest.raises(ReportError, match="not a Cpar record"):
        read_extracted(tmp_path / "cut.json")


def test_extraction_section_renders(extraction_case):
    text = render_extraction(extraction_case)
    assert "(`build/extracted/preamp.spice`)" in text
    assert "`vref` at 0.620 V and 0.5 uA into `ibias`" in text
    # 3.3 fF over the lone C2 of 199.94 fF, and 0.2 fF over the schematic's 200 fF
    assert table_row(text, "tt")[1:] == ["1.08 V 125 C, -1 mV", "0.200", "0.10", "3.300", "1.65", "under"]
    assert table_row(text, "fs")[1:] == ["1.08 V 125 C, +1 mV", "0.480", "0.24", "4.100", "2.05", "over"]
    assert ("The largest Cpar on the extracted netlist is 4.100 fF, 2.05 % of C2, at fs 1.08 V 125 C with the "
            "element at +1 mV, over the 2 % limit. The schematic's is 0.480 fF there.") in text
    assert "on the schematic at 4 points (case), and its lowest midband gain is at fs 1.32 V 85 C" in text
    assert table_row(text, "schematic")[1:] == ["fs 1.32 V 85 C", "39.958"]
    assert table_row(text, "extracted")[1:] == ["fs 1.32 V 85 C", "39.871"]
    assert "gives -0.087 dB against the schematic there" in text
    assert "nan" not in text


@pytest.mark.parametrize("turned", [False, True])
def test_extracted_worst_either_order(extraction_case, turned):
    extracted = read_extracted(EXTRACTION / "extracted.json")
    if turned:
        extraction_case = reversed_rows(extraction_case, ("network", "rows"))
        extracted["rows"] = dict(reversed(extracted["rows"].items()))
    text = render_extraction(extraction_case, extracted=extracted)
    assert table_row(text, "tt")[1] == "1.08 V 125 C, -1 mV"
    assert table_row(text, "fs")[1] == "1.08 V 125 C, +1 mV"
    assert "is 4.100 fF, 2.05 % of C2, at fs 1.08 V 125 C" in text


@pytest.mark.parametrize("share, verdict", [(0.0201, "over"), (0.0199, "under")])
def test_extracted_cpar_near_the_limit(extraction_case, share, verdict):
    extracted = read_extracted(EXTRACTION / "extracted.json")
    row = extracted["rows"]["tt", 1.32, 85]
    row["cpar_plus_f"] = share * row["c2_f"]
    text = render_extraction(extraction_case, extracted=extracted)
    assert table_row(text, "tt")[1:] == ["1.32 V 85 C, +1 mV", "0.340", "0.17", f"{share * 199.94:.3f}",
                                         f"{100 * share:.2f}", verdict]


def test_extracted_points_must_match_the_network(extraction_case):
    extracted = read_extracted(EXTRACTION / "extracted.json")
    del extracted["rows"]["fs", 1.32, 125]
    with pytest.raises(ReportError, match="extracted Cpar lacks fs 1.32 V 125 C"):
        render_extraction(extraction_case, extracted=extracted)
    extracted = read_extracted(EXTRACTION / "extracted.json")
    extracted["rows"]["ss", 1.32, 125] = dict(extracted["rows"]["fs", 1.32, 125], corner="ss")
    with pytest.raises(ReportError, match="has ss 1.32 V 125 C, which the sizing's network.rows lack"):
        render_extraction(extraction_case, extracted=extracted)


def test_extracted_gain_must_be_at_the_lowest_point_only(extraction_case):
    gains = read_ac(EXTRACTION / "ac.txt", extracted=False)
    elsewhere = {"fs 1.08 V 85 C": dict(gains["fs 1.08 V 85 C"])}
    with pytest.raises(ReportError, match="at fs 1.08 V 85 C, not only at the lowest schematic point, fs 1.32 V 85 C"):
        render_extraction(extraction_case, extracted_gains=elsewhere)
    both = {**read_ac(EXTRACTION / "ac_extracted.txt", extracted=True), **elsewhere}
    with pytest.raises(ReportError, match="not only at the lowest"):
        render_extraction(extraction_case, extracted_gains=both)


def test_extraction_needs_the_sizing_network(extraction_case):
    del extraction_case["network"]
    with pytest.raises(ReportError, match="sizing has no network"):
        render_extraction(extraction_case)


def test_report_needs_every_extraction_input(tmp_path):
    with pytest.raises(SystemExit):
        main([str(SIZING), str(tmp_path), "--extracted", str(EXTRACTION / "extracted.json"), "--gain",
              str(EXTRACTION / "ac.txt")])


# which netlist a signoff sim run says it used

@pytest.mark.parametrize("lines, extracted", [
    (["powerup tt temp=27.0 vdd=1.2: ring_fast_mv=0.1",
      "Not a sign-off. Schematic of preamp; runs in build/signoff/preamp.sim.powerup/spec"], False),
    (["powerup tt temp=27.0 vdd=1.2: ring_fast_mv=0.1",
      "Not a sign-off. Extracted netlists; runs in build/signoff/preamp.sim.powerup/spec"], True),
])
def test_simulated_netlist_reads_the_run(tmp_path, lines, extracted):
    path = tmp_path / "run.txt"
    path.write_text("\n".join(lines) + "\n")
    assert simulated_netlist(path) is extracted


@pytest.mark.parametrize("lines", [
    ["powerup tt temp=27.0 vdd=1.2: ring_fast_mv=0.1"],
    ["Not a sign-off. Schematic of preamp; runs in a", "Not a sign-off. Extracted netlists; runs in b"],
    ["Not a sign-off. Netlist of another cell; runs in a"],
])
def test_simulated_netlist_refuses_a_run_that_says_neither_or_both(tmp_path, lines):
    path = tmp_path / "run.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ReportError, match="does not say whether"):
        simulated_netlist(path)


# f_L of the whole block and the feedback chain's R at typical


@pytest.fixture
def stand_in_cells(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    for cell in BLOCK_CELLS:
        (cells / f"{cell}.spice").write_text(f"* {cell}\n")
    return cells


def test_f_low_deck_is_the_ac_bench_at_the_typical_junctions(stand_in_cells):
    lock = tomllib.loads((ROOT / "signoff" / "preamp.limits.toml").read_text())
    typical = next(corner for corner in lock["corner"] if corner["name"] == "tt")["params"]
    section, params = corner_of("tt")
    assert (section, params) == ("tt", typical)

    deck = f_low_deck(json.loads(BENCH_SIZING.read_text()), stand_in_cells, "kit.lib", section, params)
    lines = deck.splitlines()
    assert lines[0].startswith("* rockbed f_L of the whole block, tt, 1.2 V, 27 C")
    assert ".lib kit.lib tt" in lines and ".temp 27" in lines and ".param vdd=1.2" in lines
    assert f".param ps2nw_area_mult={typical['ps2nw_area_mult']} ps2nw_perim_mult={typical['ps2nw_perim_mult']}" \
        in lines
    assert lines.index(f".include {WELL_DIODE}") < min(i for i, line in enumerate(lines) if line.startswith("dwell"))
    for cell in BLOCK_CELLS:
        assert f".include {stand_in_cells.resolve() / cell}.spice" in lines
    assert ".option gmin=1e-15" in lines and "set num_threads=1" in lines
    assert sum(line.startswith("dwell") for line in lines) == 3
    assert lines.index('echo "fl_hz = $&fl_hz"') < lines.index(".endc")


def test_f_low_deck_refuses_a_missing_cell(stand_in_cells):
    (stand_in_cells / "preamp_pseudo_ref.spice").unlink()
    with pytest.raises(ReportError, match="preamp_pseudo_ref.spice: no such cell netlist"):
        f_low_deck(json.loads(BENCH_SIZING.read_text()), stand_in_cells, "kit.lib", "tt", {})


@pytest.mark.parametrize("name, message", [
    ("bare", "None for ps2nw_area_mult"),
    ("garbled", "'0.98' for ps2nw_area_mult"),
    ("passive", "not a plain process corner"),
    ("twice", "2 corners named twice"),
    ("absent", "0 corners named absent"),
])
def test_corner_of_refuses_a_bad_corner(name, message):
    with pytest.raises(ReportError, match=message):
        corner_of(name, F_LOW / "limits.toml")


def test_failed_feedback_run_leaves_its_figure_out(tmp_path, capsys):
    def crash(*arguments):
        raise ReportError("no fl_hz printed")

    runs = {"f_low_hz": crash, "chain.r_ohm": lambda *arguments: 2.5e14,
            "chain.r_reset_ohm": lambda *arguments: math.nan, "zero": lambda *arguments: 0.0}
    lines = feedback_figures({}, tmp_path, tmp_path, runs)
    assert lines[0] == "# f_low_hz left out: ReportError: no fl_hz printed"
    assert lines[1] == "chain.r_ohm = 2.5e+14"
    assert lines[2].startswith("# chain.r_reset_ohm left out") and lines[3].startswith("# zero left out")
    assert "f_low_hz left out" in capsys.readouterr().err

    path = tmp_path / "simulated.txt"
    path.write_text("\n".join(lines) + "\n")
    predicted = {"f_low_hz": 3e-3, "chain.r_ohm": 2.5e14, "chain.r_reset_ohm": 5e8, "zero": 1.0}
    rows = compare(predicted, read_simulated(path))
    assert [row.name for row in rows if not row.ok] == ["f_low_hz", "chain.r_reset_ohm", "zero"]
