import shutil
import sys
import tomllib
from pathlib import Path

import pytest

from rockbed.study import crossings
from rockbed.study.crossings import CrossingError

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
COLD = (("cold", (-20,), (1.08, 1.32)),)


@pytest.fixture
def limits():
    return tomllib.loads((CASES / "limits.toml").read_text())


@pytest.fixture
def design():
    return tomllib.loads((CASES / "design.toml").read_text())


@pytest.fixture
def found(limits):
    return crossings.crossings(limits)


# the configuration

def test_config_has_one_corner_for_each_fet_and_passive_corner(limits, design):
    config = tomllib.loads(crossings.config_text(design, limits))
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert list(corners) == ["tt_low", "tt_high", "ss_low", "ss_high"]
    assert corners["ss_high"]["process"] == "ss"
    assert (corners["ss_high"]["res"], corners["ss_high"]["cap"]) == ("high", "high")
    assert (corners["tt_low"]["res"], corners["tt_low"]["cap"]) == ("low", "low")
    assert (corners["ss_low"]["vdd"], corners["ss_low"]["temp"]) == (1.2, 27)


def test_config_takes_the_multipliers_of_the_fet_process(limits, design):
    config = tomllib.loads(crossings.config_text(design, limits))
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["ss_low"]["params"] == {"ps2nw_area_mult": 1.2, "ps2nw_perim_mult": 1.05}
    assert corners["ss_high"]["params"] == {"ps2nw_area_mult": 1.2, "ps2nw_perim_mult": 1.05}
    assert corners["tt_high"]["params"] == {"ps2nw_area_mult": 0.9, "ps2nw_perim_mult": 0.95}


def test_config_copies_the_design_and_its_ac_bench_alone(limits, design):
    config = tomllib.loads(crossings.config_text(design, limits))
    assert config["library"] == design["library"]
    assert config["cell"] == design["cell"]
    assert config["spice"] == design["spice"]
    assert config["bench"] == [{"name": "ac", "deck": "benches/preamp/ac.sp"}]
    assert "spec" not in config and "include" not in config
    assert (config["kind"], config["kit"]) == ("analog", "sky130")


def test_config_refuses_a_passive_corner_with_res_alone(limits, design):
    del limits["corner"][3]["cap"]
    with pytest.raises(CrossingError, match="res and cap alone"):
        crossings.config_text(design, limits)


def test_config_refuses_a_fet_corner_without_multipliers(limits, design):
    del limits["corner"][1]["params"]["ps2nw_perim_mult"]
    with pytest.raises(CrossingError, match="ps2nw_perim_mult"):
        crossings.config_text(design, limits)


def test_config_refuses_a_design_without_an_ac_bench(limits, design):
    design["bench"] = [bench for bench in design["bench"] if bench["name"] != "ac"]
    with pytest.raises(CrossingError, match="0 ac benches"):
        crossings.config_text(design, limits)


def test_lock_twins_are_its_passive_corners(limits, found):
    twins = crossings.lock_twins(limits, found)
    assert {name: crossing.name for name, crossing in twins.items()} == {"ll": "tt_low", "hh": "tt_high"}


# signoff sim's output

def read(name):
    return (CASES / name).read_text()


def test_parse_reads_every_figure_of_every_point():
    points = crossings.parse_output(read("cold.txt"), "cold.txt")
    assert len(points) == 8
    assert points[("ss_high", -20.0, 1.08)] == {"fl_hz": 0.00065791, "fh_hz": 7101.8, "gain_db": 40.092}
    assert points[("tt_low", -20.0, 1.32)]["fh_hz"] == 8947.9


@pytest.mark.parametrize("name, says", [
    ("cold_void.txt", "void run"),
    ("cold_garbled_figure.txt", "fh_hz is '71#75.3'"),
    ("cold_garbled_line.txt", "unparsed line"),
    ("cold_none.txt", "fl_hz is 'none'"),
    ("cold_schematic.txt", "extracted netlists"),
])
def test_parse_fails_on_a_bad_run(name, says):
    with pytest.raises(CrossingError, match=says):
        crossings.parse_output(read(name), name)


def test_parse_fails_without_the_closing_line():
    text = "\n".join(line for line in read("cold.txt").splitlines() if not line.startswith("Not a sign-off"))
    with pytest.raises(CrossingError, match="extracted netlists"):
        crossings.parse_output(text, "cold.txt")


def test_parse_fails_on_a_missing_figure():
    text = read("cold.txt").replace(", gain_db=40.092", "")
    with pytest.raises(CrossingError, match="no gain_db at ss_high"):
        crossings.parse_output(text, "cold.txt")


def test_parse_fails_on_a_point_twice():
    lines = read("cold.txt").splitlines()
    with pytest.raises(CrossingError, match="a second time"):
        crossings.parse_output("\n".join([lines[0]] + lines), "cold.txt")


def test_parse_fails_on_an_empty_run():
    with pytest.raises(CrossingError, match="no ac figures"):
        crossings.parse_output("Not a sign-off. Extracted netlists; runs in x\n", "empty")


def test_parse_passes_over_row_lines_of_the_lock_alone():
    points = crossings.parse_output(read("lock.txt"), "lock.txt", rows=True)
    assert set(points) == {("ll", 27.0, 1.2), ("hh", 27.0, 1.2)}
    with pytest.raises(CrossingError, match="unparsed line"):
        crossings.parse_output(read("lock.txt"), "lock.txt")


def test_every_crossing_at_every_point_is_found(found):
    points = crossings.parse_output(read("cold.txt"), "cold.txt")
    ordered = crossings.complete(points, crossings.expected_points(found, COLD))
    assert [key for key, _ in ordered][:3] == [("tt_low", -20.0, 1.08), ("tt_low", -20.0, 1.32),
                                                ("tt_high", -20.0, 1.08)]


def test_a_missing_crossing_fails(found):
    text = "\n".join(line for line in read("cold.txt").splitlines() if not line.startswith("ac ss_low "))
    points = crossings.parse_output(text, "cold.txt")
    with pytest.raises(CrossingError, match="no figures for ss_low -20 C 1.08 V, ss_low -20 C 1.32 V"):
        crossings.complete(points, crossings.expected_points(found, COLD))


def test_a_point_not_asked_for_fails(found):
    points = crossings.parse_output(read("cold.txt"), "cold.txt")
    points[("ss_high", 85.0, 1.08)] = points[("ss_high", -20.0, 1.08)]
    with pytest.raises(CrossingError, match="not asked for"):
        crossings.complete(points, crossings.expected_points(found, COLD))


# the decks

def deck_crossing(found, name="ss_high"):
    return next(crossing for crossing in found if crossing.name == name)


def test_deck_of_the_crossing_passes(found):
    included = crossings.check_deck(read("deck_ss_high.sp"), deck_crossing(found), -20.0, 1.08, "deck")
    assert [Path(path).name for path in included] == ["parameters_fet_ss.spice", "parameters_res_high.spice",
                                                      "parameters_cap_high.spice"]


@pytest.mark.parametrize("old, new, says", [
    ("parameters_cap_high", "parameters_cap_low", "parameters_cap_high.spice wanted"),
    ("parameters_fet_ss", "parameters_fet_tt", "parameters_fet_ss.spice wanted"),
    ("parameters_res_high", "parameters_res_nom", "parameters_res_high.spice wanted"),
    ("continuous/models_fet.spice", "continuous/models_bjt.spice", "no continuous models_fet"),
    ("corners/ss/specialized", "corners/tt/specialized", "included at ss"),
    ("res_high__cap_high__lin", "res_high__cap_low__lin", "included at res high, cap high"),
    (".temp -20.0", ".temp 27.0", ".temp"),
    (".param ps2nw_area_mult=1.2", ".param ps2nw_area_mult=0.9", "ps2nw_area_mult"),
])
def test_deck_of_another_corner_or_point_fails(found, old, new, says):
    text = read("deck_ss_high.sp")
    assert old in text
    with pytest.raises(CrossingError, match=says):
        crossings.check_deck(text.replace(old, new, 1), deck_crossing(found), -20.0, 1.08, "deck")


def test_deck_with_a_second_fet_file_fails(found):
    text = read("deck_ss_high.sp").replace(
        ".temp", ".include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice\n.temp", 1)
    with pytest.raises(CrossingError, match=r"\['ss', 'tt'\] included"):
        crossings.check_deck(text, deck_crossing(found), -20.0, 1.08, "deck")


def test_deck_at_another_supply_fails(found):
    with pytest.raises(CrossingError, match="vdd"):
        crossings.check_deck(read("deck_ss_high.sp"), deck_crossing(found), -20.0, 1.32, "deck")


def place_deck(folder, name):
    path = folder / "spec" / "ac" / name / "run.sp"
    path.parent.mkdir(parents=True)
    shutil.copy(CASES / "deck_ss_high.sp", path)


def test_run_folder_without_a_deck_fails(tmp_path, found):
    place_deck(tmp_path, "ss_high_temp_-20.0_vdd_1.08")
    only = [crossing for crossing in found if crossing.name == "ss_high"]
    expected = [("ss_high", -20.0, 1.08), ("ss_high", -20.0, 1.32)]
    with pytest.raises(CrossingError, match="no deck for ss_high -20 C 1.32 V"):
        crossings.check_decks(tmp_path, only, expected)


def test_run_folder_with_a_deck_of_no_crossing_fails(tmp_path, found):
    place_deck(tmp_path, "ss_odd_temp_-20.0_vdd_1.08")
    with pytest.raises(CrossingError, match="a deck of no crossing"):
        crossings.check_decks(tmp_path, found, [])


# the spread of the passives

CAPACITORS = {"unit_um": 10.0, "c1_units": 98, "c2_units": 2, "cc_unit_um": 10.0, "cc_units": 10, "cin_f": 0.0}


def mim(name):
    return crossings.mim_parameters(read(name), 1.0, name)


def test_mim_parameters_read_the_corner_factor():
    assert mim("parameters_cap_low.spice") == pytest.approx({"sw_cap_mim_ca": 1.8e-15, "sw_cap_mim_dw": 5e-8})
    assert crossings.mim_parameters(read("parameters_cap_high.spice"), 0.0, "high") == pytest.approx(
        {"sw_cap_mim_ca": 2e-15, "sw_cap_mim_dw": 1.5e-7})


def test_mim_parameters_refuse_another_form():
    with pytest.raises(CrossingError, match="sw_cap_mim_dw"):
        crossings.mim_parameters(read("parameters_cap_low.spice").replace("sw_cap_mim_dw", "sw_cap_mim_dx"), 1.0, "x")


def test_hand_spread_is_the_ratio_of_the_units():
    # 2.2 fF/um2 at (10 + 0.25) um squared over 1.8 fF/um2 at (10 + 0.05) um squared
    units = 2.2 * 10.25 ** 2 / (1.8 * 10.05 ** 2)
    ratios = crossings.hand_spread(CAPACITORS, mim("parameters_cap_low.spice"), mim("parameters_cap_high.spice"))
    assert ratios["fl_hz"] == pytest.approx(units, rel=1e-9)
    assert ratios["fh_hz"] == pytest.approx(units, rel=1e-9)


def test_hand_spread_of_f_high_shrinks_with_a_fixed_input_capacitance():
    low, high = mim("parameters_cap_low.spice"), mim("parameters_cap_high.spice")
    capacitors = dict(CAPACITORS, cin_f=2e-12)
    c_low, c_high = 1.8e-15 * 10.05 ** 2, 2.2e-15 * 10.25 ** 2
    beta_low, beta_high = 2 * c_low / (100 * c_low + 2e-12), 2 * c_high / (100 * c_high + 2e-12)
    expected = (beta_low / (10 * c_low)) / (beta_high / (10 * c_high))
    ratios = crossings.hand_spread(capacitors, low, high)
    assert ratios["fh_hz"] == pytest.approx(expected, rel=1e-9)
    assert 1 < ratios["fh_hz"] < ratios["fl_hz"]


@pytest.mark.parametrize("simulated, passes", [(1.30, True), (1.30 * 1.09, True), (1.30 * 1.11, False),
                                               (1.30 * 0.89, False), (1 / 1.30, False), (2 * 1.30, False)])
def test_spread_check_catches_a_swap_or_a_factor_of_two(simulated, passes):
    result = {"ratios": {"fl_hz": {"simulated": simulated, "hand": 1.30},
                         "fh_hz": {"simulated": 1.25, "hand": 1.25}}}
    if passes:
        crossings.check_spread(result)
    else:
        with pytest.raises(CrossingError, match="fl_hz low over high"):
            crossings.check_spread(result)


# the lock's twin corners

def twin_points():
    points = crossings.parse_output(read("lock.txt"), "lock.txt", rows=True)
    return {("tt_low" if name == "ll" else "tt_high", temp, vdd): dict(figures)
            for (name, temp, vdd), figures in points.items()}


def test_twins_agree(limits, found):
    lock = crossings.parse_output(read("lock.txt"), "lock.txt", rows=True)
    compared = crossings.check_twins(twin_points(), lock, crossings.lock_twins(limits, found))
    assert [entry["crossing"] for entry in compared] == ["tt_low", "tt_high"]


@pytest.mark.parametrize("factor, passes", [(1.0009, True), (1.0011, False), (0.9989, False)])
def test_twins_that_differ_fail(limits, found, factor, passes):
    lock = crossings.parse_output(read("lock.txt"), "lock.txt", rows=True)
    points = twin_points()
    points[("tt_high", 27.0, 1.2)]["fh_hz"] *= factor
    twins = crossings.lock_twins(limits, found)
    if passes:
        crossings.check_twins(points, lock, twins)
    else:
        with pytest.raises(CrossingError, match="fh_hz at tt_high"):
            crossings.check_twins(points, lock, twins)


def test_a_twin_not_run_fails(limits, found):
    lock = crossings.parse_output(read("lock.txt"), "lock.txt", rows=True)
    del lock[("hh", 27.0, 1.2)]
    with pytest.raises(CrossingError, match="no run of the lock's hh"):
        crossings.check_twins(twin_points(), lock, crossings.lock_twins(limits, found))


# running

def test_a_missing_tool_fails(tmp_path):
    with pytest.raises(CrossingError, match="did not start"):
        crossings.run_sim([str(tmp_path / "no-signoff"), "sim"], tmp_path / "log.txt")


def test_a_run_that_ends_badly_fails_and_keeps_its_log(tmp_path):
    command = [sys.executable, "-c", "import sys; print('ac tt_low temp=27.0 vdd=1.2: half'); sys.exit(1)"]
    with pytest.raises(CrossingError, match="ended with 1"):
        crossings.run_sim(command, tmp_path / "log.txt")
    assert "half" in (tmp_path / "log.txt").read_text()


def test_sim_command_names_every_crossing_and_point():
    command = crossings.sim_command(crossings.ROOT / "build" / "crossings" / "crossings.toml", ["ss_low", "ss_high"],
                                    (85, 125), (1.08,), crossings.ROOT / "build" / "crossings" / "hot")
    assert " ".join(command) == ("signoff sim build/crossings/crossings.toml ac --corner ss_low,ss_high "
                                 "--at temp=85,125 --at vdd=1.08 -j 3 --out build/crossings/hot")


# the judge

NOMINAL = {"gain_db": 40.0, "fh_hz": 8000.0, "fl_hz": 1.0}
STEP = 1e-6


def verdicts_of(rows, figure, value, temp=85.0, vdd=1.08):
    verdicts = crossings.judge(dict(NOMINAL, **{figure: value}), temp, vdd, rows)
    return [verdict for verdict in verdicts if verdict.figure == figure]


def test_rows_are_the_lock_ac_rows_without_mismatch(limits):
    rows = crossings.ac_rows(limits)
    assert [(row.name, row.stretch) for row in rows] == [("gain", False), ("f_high", False), ("f_low", False),
                                                         ("f_low_125c", True)]
    assert (rows[0].low, rows[0].high, rows[2].low, rows[2].high) == (39, 41, None, 20)


def test_rows_refuse_a_lock_without_a_binding_f_low(limits):
    limits["spec"] = [row for row in limits["spec"] if row["name"] != "f_low"]
    with pytest.raises(CrossingError, match="no binding row on fl_hz"):
        crossings.ac_rows(limits)


@pytest.mark.parametrize("figure, limit", [("gain_db", 39), ("gain_db", 41), ("fh_hz", 5000), ("fh_hz", 12000),
                                           ("fl_hz", 20)])
def test_judge_a_value_just_past_each_limit(limits, figure, limit):
    rows = crossings.ac_rows(limits)
    inside = limit + STEP * limit if limit in (39, 5000) else limit - STEP * limit
    outside = limit - STEP * limit if limit in (39, 5000) else limit + STEP * limit
    assert [(verdict.kind, verdict.met) for verdict in verdicts_of(rows, figure, inside)] == [("binding", True)]
    assert [(verdict.kind, verdict.met) for verdict in verdicts_of(rows, figure, outside)] == [("binding", False)]


def test_judge_holds_f_low_at_125_c_to_the_stretch_row(limits):
    rows = crossings.ac_rows(limits)
    met = verdicts_of(rows, "fl_hz", 20 - STEP, temp=125.0)
    missed = verdicts_of(rows, "fl_hz", 20 + STEP, temp=125.0)
    assert [(verdict.row, verdict.kind, verdict.met) for verdict in met] == [("f_low_125c", "stretch", True)]
    assert [(verdict.row, verdict.kind, verdict.met) for verdict in missed] == [("f_low_125c", "stretch", False)]


def test_judge_marks_gain_and_f_high_at_125_c_as_information(limits):
    rows = crossings.ac_rows(limits)
    verdicts = crossings.judge(dict(NOMINAL, fh_hz=4999.0), 125.0, 1.08, rows)
    assert [(verdict.row, verdict.kind, verdict.met) for verdict in verdicts] == [
        ("gain", "outside", True), ("f_high", "outside", False), ("f_low_125c", "stretch", True)]
    assert crossings.status(verdicts) == ("f_low_125c met (stretch); gain within; f_high outside the limits "
                                          "(information)")


def test_status_names_the_missed_binding_rows(limits):
    rows = crossings.ac_rows(limits)
    assert crossings.status(crossings.judge(NOMINAL, -20.0, 1.32, rows)) == "met"
    verdicts = crossings.judge(dict(NOMINAL, gain_db=41.5, fl_hz=21.0), -20.0, 1.32, rows)
    assert crossings.status(verdicts) == "misses gain, f_low"


def test_judge_fails_on_a_missing_figure(limits):
    figures = dict(NOMINAL)
    del figures["fh_hz"]
    with pytest.raises(CrossingError, match="no fh_hz"):
        crossings.judge(figures, 27.0, 1.2, crossings.ac_rows(limits))


# 40.9 dB is 0.1 dB inside the upper limit and 39.05 dB 0.05 dB inside the lower one
@pytest.mark.parametrize("first, second", [(40.9, 39.05), (39.05, 40.9)])
def test_worst_is_the_value_nearest_a_limit_in_either_order(limits, first, second):
    rows = crossings.ac_rows(limits)
    judged = [(("a", 27.0, 1.2), crossings.judge(dict(NOMINAL, gain_db=first), 27.0, 1.2, rows)),
              (("b", 27.0, 1.2), crossings.judge(dict(NOMINAL, gain_db=second), 27.0, 1.2, rows))]
    found = crossings.worst(judged, rows[0], "binding")
    assert (found["least"], found["greatest"], found["worst"]) == (39.05, 40.9, 39.05)
    assert found["where"][0] == ("b" if second == 39.05 else "a")
    assert found["missed"] == []


@pytest.mark.parametrize("first, second", [(41.2, 38.7), (38.7, 41.2)])
def test_worst_is_the_value_furthest_past_a_limit_in_either_order(limits, first, second):
    rows = crossings.ac_rows(limits)
    judged = [(("a", 27.0, 1.2), crossings.judge(dict(NOMINAL, gain_db=first), 27.0, 1.2, rows)),
              (("b", 27.0, 1.2), crossings.judge(dict(NOMINAL, gain_db=second), 27.0, 1.2, rows))]
    found = crossings.worst(judged, rows[0], "binding")
    assert found["worst"] == 38.7
    assert len(found["missed"]) == 2


@pytest.mark.parametrize("first, second", [(1.5, 0.5), (0.5, 1.5)])
def test_worst_of_an_upper_limit_is_the_greatest(limits, first, second):
    rows = crossings.ac_rows(limits)
    judged = [((name, -20.0, 1.08), crossings.judge(dict(NOMINAL, fl_hz=value), -20.0, 1.08, rows))
              for name, value in (("a", first), ("b", second))]
    assert crossings.worst(judged, rows[2], "binding")["worst"] == 1.5


# the document

def results_for(found, figures=None, drop=None):
    points = [{"corner": name, "temp": temp, "vdd": vdd, "figures": dict((figures or {}).get((name, temp, vdd),
                                                                                           NOMINAL))}
              for name, temp, vdd in crossings.expected_points(found) if (name, temp, vdd) != drop]
    ratios = {"fl_hz": {"simulated": 1.30, "hand": 1.32}, "fh_hz": {"simulated": 1.24, "hand": 1.25}}
    spread_figures = {"low": dict(NOMINAL), "high": dict(NOMINAL)}
    return {"finished": "a run", "seconds": 30, "jobs": 3,
            "runs": [{"name": "cold", "command": "signoff sim ...", "seconds": 9.0, "points": 8,
                      "temps": [-20], "supplies": [1.08, 1.32]},
                     {"name": "lock", "command": "signoff sim ...", "seconds": 4.0, "points": 2,
                      "temps": [27], "supplies": [1.2]}],
            "config": "build/crossings/crossings.toml", "points": points,
            "decks_checked": len(crossings.expected_points(found)),
            "deck_example": {"path": "build/crossings/cold/spec/ac/tt_low_temp_-20.0_vdd_1.08/run.sp",
                             "parameters": ["parameters_fet_tt.spice"]},
            "twins": [{"lock": "ll", "crossing": "tt_low", "temp": 27.0, "vdd": 1.2, "lock_figures": NOMINAL,
                       "crossing_figures": NOMINAL}],
            "spread": {"fet": "tt", "temp": 27.0, "vdd": 1.2, "low": "tt_low", "high": "tt_high",
                       "figures": spread_figures, "ratios": ratios,
                       "mim": {"low": {"sw_cap_mim_ca": 1.8e-15, "sw_cap_mim_dw": 5e-8},
                               "high": {"sw_cap_mim_ca": 2.2e-15, "sw_cap_mim_dw": 2.5e-7}}}}


def test_document_says_it_is_generated_and_lists_no_miss(limits, found):
    text, misses = crossings.document(results_for(found), limits)
    assert text.splitlines()[0].startswith("Generated by `make crossings`")
    assert misses == []
    assert "No crossing misses a binding row" in text
    assert text.count("| ss | high | ") == 5


def test_document_names_a_crossing_that_misses(limits, found):
    results = results_for(found, {("ss_low", 85.0, 1.08): dict(NOMINAL, fh_hz=4900.0)})
    text, misses = crossings.document(results, limits)
    assert [key for key, _ in misses] == [("ss_low", 85.0, 1.08)]
    assert "- ss_low, 85 C, 1.08 V: `f_high` at 4900" in text


def test_document_of_results_with_a_missing_crossing_fails(limits, found):
    with pytest.raises(CrossingError, match="no figures for ss_high 125 C 1.08 V"):
        crossings.document(results_for(found, drop=("ss_high", 125.0, 1.08)), limits)


def test_document_of_results_with_unchecked_decks_fails(limits, found):
    results = results_for(found)
    results["decks_checked"] -= 1
    with pytest.raises(CrossingError, match="decks checked"):
        crossings.document(results, limits)


def test_the_lock_has_every_crossing_of_the_plan():
    limits = tomllib.loads(crossings.LIMITS.read_text())
    names = [crossing.name for crossing in crossings.crossings(limits)]
    assert sorted(names) == sorted(f"{fet}_{side}" for fet in ("tt", "ss", "ff", "sf", "fs")
                                   for side in ("low", "high"))
    assert len(crossings.expected_points(crossings.crossings(limits))) == 50
