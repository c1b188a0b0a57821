import json
import math
import subprocess

import pytest

from rockbed.study import hot, wells
from rockbed.study.wells import StudyError

ROOT = wells.ROOT

CELLS = {
    "preamp_pseudo": ".subckt preamp_pseudo input driven vpr\n"
                     "XE1 input vpr n1 driven sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20.0 nf=1 ad=0.1218 as=0.1218 "
                     "pd=1.42 ps=1.42\n"
                     "XE2 n1 vpr driven driven sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20.0 nf=1\n"
                     ".ends preamp_pseudo\n",
    "preamp_pseudo_ref": ".subckt preamp_pseudo_ref input driven vpr swg\n"
                         "XE1 input vpr driven driven sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20.0 nf=1\n"
                         "XS input swg driven driven sky130_fd_pr__pfet_01v8_lvt W=1.0 L=1.5 nf=1\n"
                         ".ends preamp_pseudo_ref\n",
    "preamp": ".subckt preamp vdd vss vin vinref vref ibias rst out\n"
              "Xpseudo inn out vpr preamp_pseudo\n"
              "Xpseudoref inp vref vdd swg preamp_pseudo_ref\n"
              ".ends preamp\n",
}
WELLS = [{"node": "out", "area_um2": 60.0, "perimeter_um": 40.0},
         {"node": "vref", "area_um2": 80.0, "perimeter_um": 50.0},
         {"node": "vref", "area_um2": 300.0, "perimeter_um": 400.0}]


# variant netlists

def test_variant_moves_each_body_onto_a_well_port():
    cells = wells.variant_cells(CELLS, {"feedback": "vdd", "reference": "inp"}, WELLS)
    assert cells["preamp_pseudo"].startswith(".subckt preamp_pseudo input driven vpr well\n")
    assert "XE1 input vpr n1 well " in cells["preamp_pseudo"]
    assert "XE2 n1 vpr driven well " in cells["preamp_pseudo"]
    assert "XS input swg driven well " in cells["preamp_pseudo_ref"]
    block = cells["preamp"]
    assert "Xpseudo inn out vpr well_feedback preamp_pseudo\n" in block
    assert "vwell_feedback well_feedback vdd 0\n" in block
    assert "vwell_reference well_reference inp 0\n" in block
    assert "dwell_feedback vss well_feedback sky130_fd_pr__model__parasitic__diode_ps2nw area=60 pj=40" in block
    assert "dwell_replica vss vref sky130_fd_pr__model__parasitic__diode_ps2nw area=300 pj=400" in block
    assert block.endswith(".ends preamp\n")


def test_variant_leaves_the_rendered_cells_alone():
    before = dict(CELLS)
    wells.variant_cells(CELLS, {"feedback": "out", "reference": "vref"}, WELLS)
    assert CELLS == before


@pytest.mark.parametrize("cell, old, new", [
    ("preamp", "Xpseudo inn out vpr preamp_pseudo\n", ""),
    ("preamp_pseudo", "XE2 n1 vpr driven driven", "XE2 n1 vpr driven vdd"),
    ("preamp_pseudo_ref", ".subckt preamp_pseudo_ref input driven vpr swg\n", ".subckt preamp_pseudo_ref a b\n"),
])
def test_variant_refuses_a_netlist_it_does_not_know(cell, old, new):
    cells = dict(CELLS, **{cell: CELLS[cell].replace(old, new)})
    with pytest.raises(StudyError):
        wells.variant_cells(cells, {"feedback": "out", "reference": "vref"}, WELLS)


def test_variant_refuses_an_unknown_well_or_a_short_well_list():
    with pytest.raises(StudyError, match="names the wells"):
        wells.variant_cells(CELLS, {"feedback": "out"}, WELLS)
    with pytest.raises(StudyError, match="lists 2 wells"):
        wells.variant_cells(CELLS, {"feedback": "out", "reference": "vref"}, WELLS[:2])


def test_deck_takes_the_corner_multipliers_of_the_lock(sizing, tmp_path):
    text = wells.deck(wells.Point("plan", "fs", 1.08, 85), tmp_path / "cells.spice", sizing, "kit.lib")
    assert ".param vdd=1.08 ps2nw_area_mult=1.1756 ps2nw_perim_mult=1.0618\n" in text


# reading a run

def printed(**changes):
    values = {name: 1.0 for name in wells.SCALARS}
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items() if value is not None) + "\n"


def test_scalars_are_read():
    values = wells.scalars(printed(out_op_v=0.619958), "here")
    assert values["out_op_v"] == 0.619958


@pytest.mark.parametrize("text", [printed(idd_ua=None), printed(idd_ua="1.0.2"), printed(idd_ua="nan"), ""])
def test_scalars_missing_or_garbled_fail(text):
    with pytest.raises(StudyError):
        wells.scalars(text, "here")


def write(path, rows):
    path.write_text("".join(f" {x:.9e} {y:.9e}\n" for x, y in rows))
    return path


def test_band_finds_both_edges_of_a_one_pole_band(tmp_path):
    # 40 dB between a high-pass corner at 1 Hz and a low-pass corner at 10 kHz
    frequencies = [10 ** (k / 100) for k in range(-400, 601)]
    gains = [40 + 20 * math.log10(abs(1j * f / (1 + 1j * f) / (1 + 1j * f / 1e4))) for f in frequencies]
    path = write(tmp_path / "ac.txt", zip(frequencies, gains))
    peak, low, high = wells.band(*wells.columns(path))
    assert peak == pytest.approx(40, abs=0.01)
    assert low == pytest.approx(1.0, rel=0.01)
    assert high == pytest.approx(1e4, rel=0.01)


def test_band_gives_none_where_the_low_edge_is_below_the_sweep():
    frequencies = [1e-6, 1e-3, 1.0, 10.0, 100.0]
    peak, low, high = wells.band(frequencies, [39.0, 39.5, 40.0, 39.0, 30.0])
    assert low is None and high is not None


@pytest.mark.parametrize("text", [" 1.0 2.0\n 2.0\n 3.0 4.0\n", " 1.0 2.0\n 2.0 x\n 3.0 4.0\n", " 1.0 2.0\n",
                                  " 1.0 2.0\n 2.0 nan\n 3.0 4.0\n"])
def test_columns_garbled_or_short_fail(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(StudyError):
        wells.columns(path)


def test_columns_missing_file_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        wells.columns(tmp_path / "none.txt")


def test_settling_against_the_operating_point():
    release = wells.RELEASE
    times = [0.0, release, release + 0.5e-3, release + 1e-3, release + 5e-3, release + 10e-3]
    outputs = [1.2, 0.621, 0.626, 0.6225, 0.6209, 0.6205]
    result = wells.settling(times, outputs, 0.62)
    assert result["held_mv"] == pytest.approx(1.0)
    assert result["error_1ms_mv"] == pytest.approx(2.5)
    assert result["error_end_mv"] == pytest.approx(0.5)
    assert result["settle_ms"] == pytest.approx(1.0)


def test_settling_outside_the_band_at_the_end_is_none():
    release = wells.RELEASE
    result = wells.settling([0.0, release, release + 1e-3, release + 10e-3], [0.0, 0.62, 0.63, 0.6215], 0.62)
    assert result["settle_ms"] is None
    assert result["error_end_mv"] == pytest.approx(1.5)


def test_settling_of_a_run_that_ends_early_fails():
    with pytest.raises(StudyError, match="ends"):
        wells.settling([0.0, wells.RELEASE], [0.0, 0.62], 0.62)


# the choice

def row(candidate="plan", temp=85, **changes):
    values = {"candidate": candidate, "section": "tt", "vdd": 1.08, "temp": temp, "fl_hz": 1.0,
              "psrr_100hz_db": 70.0, "psrr_1hz_db": 70.0, "psrr_10hz_db": 70.0, "offset_mv": 0.1,
              "error_1ms_mv": 5.0, "feedback_well_na": 0.001, "reference_well_na": 0.001, "settle_ms": None}
    values.update(changes)
    return values


@pytest.mark.parametrize("changes, missed", [
    ({"fl_hz": 20.001}, ["f_L"]), ({"fl_hz": 19.999}, []),
    ({"psrr_100hz_db": 49.999}, ["PSRR"]), ({"psrr_100hz_db": 50.001}, []),
    ({"offset_mv": -10.001}, ["offset"]), ({"offset_mv": 9.999}, []),
    ({"error_1ms_mv": -10.0}, ["settling"]), ({"error_1ms_mv": 9.999}, []),
])
def test_misses_just_either_side_of_each_limit(changes, missed):
    assert wells.misses(row(**changes)) == missed


CANDIDATES = (("plan", {"feedback": "out", "reference": "vref"}),
              ("feedback_vref", {"feedback": "vref", "reference": "vref"}),
              ("reference_inp", {"feedback": "out", "reference": "inp"}))


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_least_hot_f_low_in_either_order(order):
    rows = [row("plan"), row("plan", temp=125, fl_hz=23.0),
            row("feedback_vref"), row("feedback_vref", temp=125, fl_hz=15.0),
            row("reference_inp"), row("reference_inp", temp=125, fl_hz=30.0)]
    choice, reasons = wells.choose(rows, CANDIDATES[::order] if order == 1 else
                                   (CANDIDATES[0], CANDIDATES[2], CANDIDATES[1]))
    assert choice == {"feedback": "vref", "reference": "vref"}
    assert reasons == {"feedback": "feedback_vref", "reference": "plan"}


def test_choice_passes_over_a_candidate_that_misses_a_binding_limit():
    rows = [row("plan"), row("plan", temp=125, fl_hz=23.0),
            row("feedback_vref", offset_mv=300.0), row("feedback_vref", temp=125, fl_hz=0.5),
            row("reference_inp"), row("reference_inp", temp=125, fl_hz=30.0)]
    choice, _ = wells.choose(rows, CANDIDATES)
    assert choice["feedback"] == "out"


def test_choice_with_no_candidate_holding_fails():
    rows = [row(name, psrr_100hz_db=10.0) for name, _ in CANDIDATES]
    with pytest.raises(StudyError, match="no candidate"):
        wells.choose(rows, CANDIDATES)


def test_choice_without_runs_of_a_candidate_fails():
    with pytest.raises(StudyError, match="no runs"):
        wells.choose([row("plan")], CANDIDATES)


@pytest.mark.parametrize("first, second", [(-3.0, 2.0), (2.0, -3.0)])
def test_tables_keep_the_offset_of_largest_magnitude_in_either_order(first, second):
    rows = [row(section="tt", offset_mv=first, temp=-20), row(section="ss", offset_mv=second, temp=-20)]
    table = wells.table_rows(rows, "plan")
    assert table[0]["offset_mv"] == -3.0


@pytest.mark.parametrize("first, second", [(55.0, 60.0), (60.0, 55.0)])
def test_tables_keep_the_least_psrr_in_either_order(first, second):
    rows = [row(psrr_100hz_db=first, temp=-20), row(psrr_100hz_db=second, temp=-20)]
    assert wells.table_rows(rows, "plan")[0]["psrr"][2] == 55.0


# attempts at 125 C

SIM = """ac tt temp=125.0 vdd=1.08: gain_db=39.9, fh_hz=6100, fl_hz=23.3
op tt temp=125.0 vdd=1.08: idd_ua=8.4, vout_offset_mv=-0.03, ivref_na=1.2
ac ss temp=125.0 vdd=1.08: ngspice: error: a -3 dB point was not found; see run.log
Not a sign-off. Schematic of preamp
"""


def test_sim_output_is_read_by_point():
    points = hot.parse(SIM)
    assert points[("tt", 125.0, 1.08)]["fl_hz"] == 23.3
    assert points[("tt", 125.0, 1.08)]["vout_offset_mv"] == -0.03
    assert points[("ss", 125.0, 1.08)]["void"]


def test_sim_output_garbled_fails():
    with pytest.raises(hot.AttemptError, match="unparsed"):
        hot.parse("ac tt temp=125.0 vdd=1.08: gain_db=39.9, fl_hz=lots\n")


def attempt(hot_fl, **warm):
    values = {"gain_db": 40.0, "fh_hz": 7000.0, "fl_hz": 1.0, "vin_rms_uv": 3.7, "idd_ua": 8.5, "psrr_db": 75.0}
    values.update(warm)
    return {"attempt": "today", "points": {"tt 125 1.08": {"fl_hz": hot_fl, "vout_offset_mv": 0.1},
                                           "tt 85 1.08": values}}


@pytest.mark.parametrize("warm, missed", [
    ({"gain_db": 38.999}, ["gain_db"]), ({"gain_db": 41.001}, ["gain_db"]), ({"gain_db": 39.001}, []),
    ({"fh_hz": 4999.0}, ["fh_hz"]), ({"vin_rms_uv": 6.001}, ["vin_rms_uv"]), ({"idd_ua": 12.001}, ["idd_ua"]),
    ({"psrr_db": 49.999}, ["psrr_db"]), ({"fl_hz": 20.001}, ["fl_hz"]),
])
def test_attempt_rows_just_either_side_of_each_limit(warm, missed):
    assert hot.judge(attempt(20.0, **warm), ["tt"], [1.08])["binding_missed"] == missed


def test_attempt_without_a_figure_counts_it_missed_and_void():
    result = attempt(20.0)
    del result["points"]["tt 85 1.08"]["psrr_db"]
    del result["points"]["tt 125 1.08"]["fl_hz"]
    verdict = hot.judge(result, ["tt"], [1.08])
    assert verdict["binding_missed"] == ["psrr_db"]
    assert verdict["hot_fl_void"] == 1 and verdict["worst_hot_fl_hz"] is None


@pytest.mark.parametrize("first, second", [(18.0, 25.0), (25.0, 18.0)])
def test_attempt_takes_the_worst_hot_f_low_in_either_order(first, second):
    result = attempt(first)
    result["points"]["ss 125 1.08"] = {"fl_hz": second, "vout_offset_mv": 0.0}
    result["points"]["ss 85 1.08"] = result["points"]["tt 85 1.08"]
    assert hot.judge(result, ["tt", "ss"], [1.08])["worst_hot_fl_hz"] == 25.0


def test_minimum_diffusion_cuts_only_the_input_drain():
    text = hot.input_diffusion(CELLS["preamp_pseudo"], 0.42, 0.265)
    first, second = [line for line in text.splitlines() if line.startswith("XE")]
    assert "ad=0.1113" in first and "pd=1.37" in first and "as=0.1218" in first
    assert second == CELLS["preamp_pseudo"].splitlines()[2]


def test_substrate_facing_element_is_an_nfet_on_vss():
    text = hot.substrate_facing(CELLS["preamp_pseudo"], 0.42, 20.0, 0.265)
    assert text.startswith(".subckt preamp_pseudo input driven vpr vss\n")
    assert "XE1 input vss n1 vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=20.0" in text


def test_attempt_edits_refuse_a_chain_without_its_first_element():
    with pytest.raises(hot.AttemptError):
        hot.input_diffusion(CELLS["preamp_pseudo"].replace("XE1 input", "XE1 other"), 0.42, 0.265)


def test_c2_of_three_units_keeps_the_count_ratio(sizing):
    trial = hot.attempt_sizing(sizing, "c2_three_units")
    caps = sizing["capacitors"]
    assert trial["capacitors"]["c2_units"] == 3
    assert trial["capacitors"]["c1_units"] / 3 == pytest.approx(caps["c1_units"] / caps["c2_units"], rel=0.01)
    assert trial["c1"]["rows"] * trial["c1"]["cols"] == trial["c1"]["units"]
    assert sizing["capacitors"]["c2_units"] == caps["c2_units"]


# one point of the plan's candidate against the sign-off benches, a second simulation of f_L, gain
# and PSRR, and the well's sense current against its diode's own current

def test_plan_candidate_agrees_with_the_benches(sizing, tmp_path):
    point = wells.Point("plan", "fs", 1.08, 85)
    from rockbed.netlist import render_cells

    cells = tmp_path / "cells.spice"
    cells.write_text("".join(wells.variant_cells(render_cells(sizing), wells.CANDIDATES[0][1],
                                                 sizing["wells"]).values()))
    from rockbed import devices

    study = wells.run_point(point, cells, sizing, devices.library_path(devices.KIT), tmp_path)
    run = subprocess.run(["signoff", "sim", "signoff/preamp.toml", "ac", "psrr", "--schematic", "--samples", "0",
                          "--corner", "fs", "--at", "vdd=1.08", "--at", "temp=85"],
                         cwd=ROOT, capture_output=True, text=True)
    bench = hot.parse(run.stdout)[("fs", 85.0, 1.08)]
    assert study["fl_hz"] == pytest.approx(bench["fl_hz"], rel=0.02)
    assert study["gain_db"] == pytest.approx(bench["gain_db"], abs=0.02)
    assert study["psrr_100hz_db"] == pytest.approx(bench["psrr_db"], abs=0.1)
    assert study["feedback_well_na"] > 0
    assert study["feedback_well_na"] == pytest.approx(study["feedback_diode_na"], rel=0.1)


def test_choice_file_names_each_well(tmp_path):
    from rockbed.sizing.preamp import SizingError, well_choice

    good = tmp_path / "good.json"
    good.write_text(json.dumps({"feedback": "out", "reference": "vref", "replica": "vref"}))
    assert well_choice(good) == {"feedback": "out", "reference": "vref", "replica": "vref"}
    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps({"feedback": "out", "reference": "vref"}))
    with pytest.raises(SizingError, match="replica"):
        well_choice(bad)
    with pytest.raises(SizingError, match="no well choice"):
        well_choice(tmp_path / "none.json")


def test_plan_refuses_a_well_node_that_the_cells_cannot_tie():
    from rockbed.layout.plan import well_nodes

    good = {"wells": [dict(well) for well in WELLS]}
    assert well_nodes(good) == ["out", "vref", "vref"]
    for index, node in ((0, "vref"), (1, "inp"), (2, "vdd")):
        bad = {"wells": [dict(well) for well in WELLS]}
        bad["wells"][index]["node"] = node
        with pytest.raises(ValueError, match=rf"wells\[{index}\]"):
            well_nodes(bad)
    with pytest.raises(ValueError, match="wells must list"):
        well_nodes({"wells": WELLS[:2]})
