import math
from pathlib import Path

import pytest

from rockbed import devices
from rockbed.sizing.ota import Group
from rockbed.study import ac_coupling
from rockbed.study.ac_coupling import StudyError
from rockbed.tables import DeviceTable

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FULL = ROOT / "build" / "tables"
RUN = (CASES / "ac_coupling" / "run_200pA.txt").read_text()
VT_27C = 0.025865


# model

def test_model_row_against_hand_figures():
    # 1 nA / (1.3 x 25.865 mV) = 29.74 nS, halved to 14.87 nS, over 2 pi 5 pF is 473.3 Hz
    row = ac_coupling.model_row(2e-9, 1.3, 27.0)
    assert row["gm"] == pytest.approx(29.74e-9, rel=1e-3)
    assert row["g_meq"] == pytest.approx(14.87e-9, rel=1e-3)
    assert row["f_low"] == pytest.approx(473.3, rel=1e-3)


def test_model_calls_the_one_gm_function(monkeypatch):
    calls = []
    real = devices.weak_inversion_gm

    def spy(current, zeta, vt):
        calls.append((current, zeta, vt))
        return real(current, zeta, vt)

    monkeypatch.setattr(devices, "weak_inversion_gm", spy)
    ac_coupling.model_row(200e-12, 1.25)
    assert calls == [(100e-12, 1.25, pytest.approx(VT_27C, rel=1e-4))]


def test_table_row_against_the_table_read_directly():
    table = DeviceTable.load(ac_coupling.PAIR.device, "tt", FULL)
    pair = ac_coupling.PAIR
    row = ac_coupling.model_rows(FULL, currents=[2e-12])[0]

    # m2 as a diode at 1 pA: bisect VGS = VDS on the table's own current
    low, high = 0.0, 0.6
    for _ in range(60):
        middle = (low + high) / 2
        if table.lookup("id", pair.length, pair.width, middle, middle, 27.0) < 1e-12:
            low = middle
        else:
            high = middle
    gm = table.lookup("gm", pair.length, pair.width, middle, middle, 27.0)
    assert row["zeta"] == pytest.approx(1e-12 / (gm * VT_27C), rel=2e-3)
    assert row["f_low"] == pytest.approx(1e-12 / (row["zeta"] * VT_27C) / 2 / (2 * math.pi * 5e-12), rel=1e-3)


def test_current_under_the_table_fails_clearly():
    table = DeviceTable.load("nfet_01v8_lvt", "tt", CASES / "tables")
    wide = Group("nfet_01v8_lvt", width=5.0, length=1.0, fingers=1)
    with pytest.raises(StudyError, match=r"I_M4 2 pA: .* does not cover 1 pA a device at W 5 um, L 1 um"):
        ac_coupling.pair_zeta(table, 2e-12, wide)


def test_narrow_long_pair_is_inside_the_case_table():
    table = DeviceTable.load("nfet_01v8_lvt", "tt", CASES / "tables")
    narrow = Group("nfet_01v8_lvt", width=0.42, length=20.0, fingers=1)
    assert 1.0 < ac_coupling.pair_zeta(table, 2e-12, narrow) < 1.6


def test_preamplifier_finger_is_refused_on_the_full_table():
    table = DeviceTable.load("nfet_01v8_lvt", "tt", FULL)
    with pytest.raises(StudyError, match="does not cover 1 pA"):
        ac_coupling.pair_zeta(table, 2e-12, ac_coupling.WIDE)


# ngspice

def test_deck_has_title_thread_and_gmin():
    deck = ac_coupling.render(200e-12, devices.library_path())
    lines = deck.splitlines()
    assert lines[0].startswith("* AC-coupling high-pass") and "200 pA" in lines[0]
    assert f".lib {devices.library_path()} tt" in lines
    assert "set num_threads=1" in lines
    assert any(line.startswith(".option gmin=1e-15 ") for line in lines)
    assert "im4 tail vss 2e-10" in lines and "ib pbias vss 1e-10" in lines


def test_ngspice_f_low_against_its_own_operating_point(tmp_path):
    figures = ac_coupling.simulate(200e-12, tmp_path)
    row = ac_coupling.simulated_row(figures)
    assert row["f_low"] == pytest.approx(row["g_meq"] / (2 * math.pi * 5e-12), rel=0.03)
    assert row["f_low"] == pytest.approx(row["f_conductance"], rel=0.005)
    assert figures["gm_in"] == pytest.approx(figures["id_in"] / (1.3 * VT_27C), rel=0.1)

    # the model at the same current, from the full tables
    model = ac_coupling.model_rows(FULL, currents=[200e-12])[0]
    assert row["f_low"] == pytest.approx(model["f_low"], rel=0.1)


def test_crashed_run_fails(tmp_path):
    library = tmp_path / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    with pytest.raises(StudyError):
        ac_coupling.simulate(200e-12, tmp_path, library)


# parser

def test_parser_reads_a_run():
    figures = ac_coupling.parse_output(RUN, 0, "case")
    assert set(figures) == set(ac_coupling.FIGURES)
    assert figures["f_low"] == 49.1264
    assert figures["gm_in"] == 3.07089e-09


def test_parser_fails_on_a_missing_figure():
    text = RUN.replace("figure gds_load 7.44908E-13\n", "")
    with pytest.raises(StudyError, match="no figure gds_load"):
        ac_coupling.parse_output(text, 0, "case")


def test_parser_fails_on_a_missing_f_low():
    text = RUN.replace("figure f_low 49.1264\n", "")
    with pytest.raises(StudyError, match="no figure f_low"):
        ac_coupling.parse_output(text, 0, "case")


@pytest.mark.parametrize("garbled", ["figure f_low 49.12x4", "figure f_low", "figure f_low nan",
                                     "figure f_low inf"])
def test_parser_fails_on_a_garbled_figure(garbled):
    text = RUN.replace("figure f_low 49.1264", garbled)
    with pytest.raises(StudyError, match="f_low"):
        ac_coupling.parse_output(text, 0, "case")


def test_parser_fails_on_a_figure_given_twice():
    text = RUN.replace("figure f_low 49.1264\n", "figure f_low 49.1264\nfigure f_low 98.2528\n")
    with pytest.raises(StudyError, match="twice"):
        ac_coupling.parse_output(text, 0, "case")


def test_parser_fails_on_a_crashed_run():
    with pytest.raises(StudyError, match="exit code 1"):
        ac_coupling.parse_output(RUN, 1, "case")
    cut = RUN[:RUN.index("Doing analysis", RUN.index("figure vtail"))]
    with pytest.raises(StudyError, match="no end mark"):
        ac_coupling.parse_output(cut, 0, "case")
    with pytest.raises(StudyError, match="no end mark"):
        ac_coupling.parse_output("", 0, "case")


def test_parser_fails_on_an_error_line():
    text = RUN.replace("figure vout", "Error: RHS invalid\nfigure vout")
    with pytest.raises(StudyError, match="Error: RHS invalid"):
        ac_coupling.parse_output(text, 0, "case")


def test_g_meq_refuses_a_non_positive_gm():
    figures = ac_coupling.parse_output(RUN, 0, "case")
    for name in ("gm_in", "gm_ref"):
        with pytest.raises(StudyError, match="no G_meq"):
            ac_coupling.simulated_row(dict(figures, **{name: 0.0}))


def test_g_meq_is_half_gm_for_a_balanced_pair():
    figures = dict(ac_coupling.parse_output(RUN, 0, "case"), gm_in=2e-9, gm_ref=2e-9)
    assert ac_coupling.simulated_row(figures)["g_meq"] == pytest.approx(1e-9, rel=1e-12)


# document

def test_document_says_what_it_is():
    figures = ac_coupling.parse_output(RUN, 0, "case")
    simulated = [ac_coupling.simulated_row(figures)] * len(ac_coupling.THESIS)
    model = [ac_coupling.model_row(row[0], 1.3) for row in ac_coupling.THESIS]
    facts = {"floor_pair": 1.75e-13, "floor_wide": 4.5e-12, "floor_other": 1.3e-12,
             "other_zeta": [1.5, 1.8], "other_unreached": [2e-12]}
    text = ac_coupling.document(ac_coupling.thesis_reading(), model, simulated, facts, "2000-01-01", "45")
    head = "\n".join(text.splitlines()[:3])
    assert "rockbed.study.ac_coupling" in head and "make study-ac-coupling" in head
    assert "2000-01-01" in head and "never a pass mark" in head
    rows = [line for line in text.splitlines() if line.startswith("| 2 nA |")]
    assert len(rows) == 1 and "| 29.05 nS | 925 Hz |" in rows[0]
