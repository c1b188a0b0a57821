import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from rockbed.checks.prediction import compare, read_simulated
from rockbed.report import (FIT_DB_MAX, ReportError, cpar_section, fit_response, listed, main, margin_section,
                            op_groups, powerup_section, pseudoresistor_section, rational, read_open_loop,
                            read_openloop_sims, read_powerup, simulated_figures, spec_limits, switch_section)

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "preamp" / "sizing.json"
FEEDBACK = ROOT / "tests" / "cases" / "report_feedback"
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
    return "\n".join([pseudoresistor_section(sizing, LIMITS, " (case)"), switch_section(sizing),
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
    assert table_row(text, "feedback")[:3] == ["feedback", "inn to out", "`out`"]
    assert table_row(text, "reference")[:3] == ["reference", "inp to vref", "`vref`"]
    assert "| 2 | 0.42 | 4 | 3.36 | 195 Gohm | 4.09 | yes (chosen) |" in text
    # the element table at 1.08 V holds both sections at both temperatures, with both f_L
    assert table_row(text, "fs")[:3] == ["fs", "85", "0.540"]
    assert sum(line.startswith(("| tt | 85 |", "| tt | 125 |", "| fs | 85 |", "| fs | 125 |"))
               for line in text.splitlines()) == 4
    assert "| 1 | 1 | 510 Gohm | 4.45 Mohm | 0.60 | 0.30 % | yes (chosen) |" in text
    assert "| 10 | 1 | 320 Gohm | 1.01 Mohm | 5.56 | 2.78 % | no |" in text
    assert table_row(text, "reset")[1:] == ["40.7", "sf 1.08 V -20 C", "31.5", "sf 1.08 V -20 C"]
    assert table_row(text, "sf 1.08 V -20 C")[1:] == ["230 kohm", "5.18", "4.53 Mohm", "40.7", "31.5", "98.6",
                                                     "90.5", "reset, model and bench"]
    assert "| switch W 10 L 1 um, Rz searched again | 41.3 | 93.0 |" in text
    assert "None of them reaches 45 degrees." in text
    assert ("under 45 degrees at 1 of 2 points in the model and at 1 of 2 on the bench. In the model: sf at -20 C "
            "(1.08 V). On the bench: sf at -20 C (1.08 V).") in text
    assert "nan" not in text
    powerup = powerup_section(case, read_powerup(FEEDBACK / "powerup.txt"), "case")
    assert table_row(powerup, "tt 1.08 V -20 C")[1:] == ["inside 1 mV", "inside 1 mV", "0.0006", "0"]
    assert table_row(powerup, "sf 1.32 V -20 C")[1:] == ["0.25", "0.3", "1.9", "0.6"]
    assert sum(line.startswith(("| tt ", "| sf ")) for line in powerup.splitlines()) == 8


def test_network_f_low_sits_beside_table_f_low(case):
    text = render(case)
    row = table_row(text, "fs")
    assert row[1] == "85" and row[-1] == "1.75"
    assert row[-2] == f"{case['pseudoresistor']['table'][4]['f_low_table_hz']:.3g}"


@pytest.mark.parametrize("keys", [
    ("pseudoresistor", "table"), ("pseudoresistor", "search"), ("pseudoresistor", "vpr"), ("network", "rows"),
    ("network", "attempts"), ("switch_search",), ("groups", "switch"), ("nulling", "groups", "replica"),
    ("nulling", "bench_search"), ("reset_attempts",), ("wells",), ("figures", "loop"), ("capacitors", "c2_f"),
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
    (("switch_search",), [], "holds no rows"),
    (("reset_attempts", 0, "attempt"), "", "has no attempt"),
    (("switch_search", 0, "chosen"), True, "marks 2 rows as chosen"),
    (("wells", 1, "node"), "inn", "not out and vref"),
])
def test_garbled_input_fails(case, keys, value, message):
    holder = case
    for key in keys[:-1]:
        holder = holder[key]
    holder[keys[-1]] = value
    with pytest.raises(ReportError, match=message):
        render(case)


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
    assert results["tt 1.08 V 85 C"] == {"settle_fast_ms": 0.000742, "settle_slow_ms": 0.00074,
                                         "ring_fast_mv": 0.0001, "ring_slow_mv": 0.0}


@pytest.mark.parametrize("line, message", [
    ("powerup ss temp=85.0 vdd=1.08: simulation failed", "no settle_fast_ms"),
    ("powerup ss temp=85.0 vdd=1.08: ring_fast_mv=0.1, settle_fast_ms=0.2, ring_slow_mv=0.1", "no settle_slow_ms"),
    ("powerup ss temp=85.0 vdd=1.08: ring_fast_mv=0.1, settle_fast_ms=nan, ring_slow_mv=0.1, settle_slow_ms=0.2",
     "settle_fast_ms is nan"),
    ("powerup ss vdd=1.08: ring_fast_mv=0.1, settle_fast_ms=0.2, ring_slow_mv=0.1, settle_slow_ms=0.2",
     "unparsed power-up line"),
    ("powerup tt temp=-20.0 vdd=1.08: ring_fast_mv=0.1, settle_fast_ms=0.2, ring_slow_mv=0.1, settle_slow_ms=0.2",
     "tt 1.08 V -20 C a second time"),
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
def test_longest_settling_either_order(tmp_path, case, turned):
    lines = (FEEDBACK / "powerup.txt").read_text().splitlines()
    path = tmp_path / "powerup.txt"
    path.write_text("\n".join(lines[::-1] if turned else lines) + "\n")
    text = powerup_section(case, read_powerup(path), "case")
    assert "The longest settling after the fast ramp is 0.31 ms, at sf 1.08 V -20 C." in text
    assert "The longest settling after the slow ramp is 0.3 ms, at sf 1.32 V -20 C." in text
    assert "2.4 mV with the fast ramp, at sf 1.08 V -20 C, and 0.8 mV with the slow one, at sf 1.08 V -20 C" in text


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
