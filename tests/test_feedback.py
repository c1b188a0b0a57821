import json
import math
import shutil
from pathlib import Path

import pytest

from rockbed import devices
from rockbed.sizing import feedback
from rockbed.sizing.feedback import FeedbackError, Pseudo
from rockbed.sizing.ota import Group

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


class FakeElements:
    """Element lookups from a function of (quantity, corner, width, length, offset, temp)."""

    def __init__(self, rule):
        self.rule = rule

    def look(self, quantity, corner, width, length, offset, temp, volts=feedback.SMALL_VOLTS):
        return self.rule(quantity, corner, width, length, offset, temp)


def switch_rule(on, off, cap=0.1e-15):
    def rule(quantity, corner, width, length, offset, temp):
        if quantity == "c_well":
            return cap * width
        if offset < 0:
            return on[(width, length)] if (width, length) in on else 1e9
        return off[(width, length)] if (width, length) in off else 1e9
    return rule


# switch

@pytest.mark.parametrize("order", [0, 1])
def test_switch_is_the_lowest_on_resistance_that_is_off_enough(order):
    sizes = [(5.0, 1.0), (10.0, 1.0)]
    ons = [2e6, 1e6][::1 - 2 * order]
    on = dict(zip(sizes, ons))
    off = {size: 5e11 for size in sizes}
    group, rows = feedback.choose_switch(FakeElements(switch_rule(on, off)), 0.54, 2e-13, 1.08)
    best = sizes[ons.index(min(ons))]
    assert (group.width, group.length) == best
    assert sum(1 for row in rows if row.get("chosen")) == 1


def test_switch_just_under_the_off_limit_is_refused():
    sizes = [(5.0, 1.0), (10.0, 1.0)]
    on = {(5.0, 1.0): 2e6, (10.0, 1.0): 1e6}
    off = {(5.0, 1.0): feedback.SWITCH_OFF_MIN, (10.0, 1.0): feedback.SWITCH_OFF_MIN * 0.999}
    group, _ = feedback.choose_switch(FakeElements(switch_rule(on, off)), 0.54, 2e-13, 1.08)
    assert (group.width, group.length) == (5.0, 1.0)


def test_switch_over_its_cpar_share_is_refused():
    on = {(5.0, 1.0): 2e6, (10.0, 1.0): 1e6}
    off = {size: 5e11 for size in on}
    # 0.4 fF per um of width: 4 fF at W 10 is over 1 % of 0.2 pF, 2 fF at W 5 is not
    group, _ = feedback.choose_switch(FakeElements(switch_rule(on, off, cap=0.4e-15)), 0.54, 2e-13, 1.08)
    assert group.width == 5.0


def test_no_switch_fits_is_an_error():
    with pytest.raises(FeedbackError, match="no reset switch"):
        feedback.choose_switch(FakeElements(switch_rule({}, {})), 0.54, 2e-13, 1.08)


def test_switch_off_is_read_at_the_low_supply_and_on_at_minus_vref():
    seen = []

    def rule(quantity, corner, width, length, offset, temp):
        seen.append((quantity, corner, round(offset, 3), temp))
        return 1e-16 if quantity == "c_well" else 1e12
    feedback.choose_switch(FakeElements(rule), 0.54, 2e-13, 1.08)
    assert ("r_inc", "fs", 0.54, 85) in seen and ("r_inc", "ff", 0.54, 85) in seen
    assert ("r_inc", "sf", -0.54, -20) in seen


# pseudoresistor

def chain_rule(r_by_length, junction=0.0, switch_r=1e15):
    def rule(quantity, corner, width, length, offset, temp):
        if quantity == "g_junction":
            return junction
        if width == feedback.ELEMENT_WIDTH:
            return r_by_length[length]
        return switch_r
    return rule


def test_chain_table_f_low_is_the_parallel_conductance_over_c2():
    elements = FakeElements(chain_rule({20.0: 1e12}, junction=1e-13, switch_r=5e11))
    r, f_low = feedback.table_f_low(elements, "tt", 85, Pseudo(2, 0.42, 20.0), Group("pfet_01v8_lvt", 5, 1, 1),
                                    0.54, 2e-13)
    # the element's own junction is left out: it shares the switch's diffusion at the input
    conductance = 1 / 2e12 + 1 / 5e11 + 1e-13
    assert r == pytest.approx(1 / conductance)
    assert f_low == pytest.approx(conductance / (2 * math.pi * 2e-13))


def test_smallest_fitting_chain_is_chosen():
    lengths = {4.0: 1e9, 6.0: 1e9, 8.0: 5e11, 12.0: 5e11, 20.0: 5e11}
    pseudo, rows = feedback.choose_pseudo(FakeElements(chain_rule(lengths)), 0.54,
                                          Group("pfet_01v8_lvt", 5, 1, 1), 2e-13, (1.08, 1.32), ("tt",))
    assert (pseudo.elements, pseudo.length) == (2, 8.0)
    assert [row["fits"] for row in rows if row["elements"] == 2] == [False, False, True, True, True]


def test_no_chain_fits_is_an_error():
    lengths = {length: 1e9 for length in feedback.ELEMENT_LENGTHS}
    with pytest.raises(FeedbackError, match="no chain"):
        feedback.choose_pseudo(FakeElements(chain_rule(lengths)), 0.54, Group("pfet_01v8_lvt", 5, 1, 1),
                               2e-13, (1.08, 1.32), ("tt",))


def test_worst_hot_f_low_takes_the_largest_in_either_order():
    rows = [{"temp": 85, "f_low_hz": 3.0}, {"temp": 85, "f_low_hz": 7.0}, {"temp": 125, "f_low_hz": 30.0}]
    assert feedback.worst_hot_f_low(rows) == 7.0
    assert feedback.worst_hot_f_low(rows[::-1]) == 7.0


def test_planned_well_by_hand():
    area, perimeter = feedback.well_geometry(Pseudo(2, 0.42, 20.0), Group("pfet_01v8_lvt", 5.0, 1.0, 1))
    along = 2 * 20 + 1 + 4 * 0.58 + 2 * 0.18
    across = 5 + 2 * 0.18 + 1.0
    assert area == pytest.approx(along * across)
    assert perimeter == pytest.approx(2 * (along + across))


# the network run, on stand-in cells whose figures are known by hand

@pytest.fixture(scope="module")
def network(tmp_path_factory):
    work = tmp_path_factory.mktemp("network")
    rows = feedback.run_network(CASES / "feedback_network", devices.library_path(devices.KIT), "tt", "tt",
                                (27,), (1.2,), 0.54, work)
    return rows[0]


def test_network_f_low_matches_r_and_c2(network):
    expected = 1 / (2 * math.pi * 1e11 * (0.2e-12 + 3e-15))
    assert network["f_low_hz"] == pytest.approx(expected, rel=0.02)


def test_network_gain_is_the_capacitor_ratio(network):
    assert network["gain_db"] == pytest.approx(20 * math.log10(20 / 0.203), abs=0.02)


def test_network_cpar_is_the_planted_capacitance(network):
    assert network["cpar_f"] == pytest.approx(3e-15, rel=0.01)
    assert network["c2_f"] == pytest.approx(0.2e-12, rel=1e-3)


def test_network_without_a_low_corner_fails(tmp_path):
    cells = tmp_path / "cells"
    shutil.copytree(CASES / "feedback_network", cells)
    # with no resistor the gain never falls 3 dB, so the f_L measure fails
    (cells / "preamp_pseudo.spice").write_text(
        "* stand-in with no DC path\n.subckt preamp_pseudo input driven vpr swg\n"
        "c1 input driven 3f\n.ends preamp_pseudo\n")
    with pytest.raises(Exception, match="ngspice failed|no figure"):
        feedback.run_network(cells, devices.library_path(devices.KIT), "tt", "tt", (27,), (1.2,), 0.54, tmp_path)


def test_network_with_a_garbled_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(feedback, "run_ngspice", lambda deck, folder, mark, failed_measure: "fl_plus_tp27_v120 = abc\n")
    with pytest.raises(FeedbackError, match="unparsed"):
        feedback.run_network(CASES / "feedback_network", "lib", "tt", "tt", (27,), (1.2,), 0.54, tmp_path)


def test_network_with_a_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(feedback, "run_ngspice", lambda deck, folder, mark, failed_measure: "network done\n")
    with pytest.raises(FeedbackError, match="no figure"):
        feedback.run_network(CASES / "feedback_network", "lib", "tt", "tt", (27,), (1.2,), 0.54, tmp_path)


# the table's R and f_L against the network run of the sized design, at one hot point

@pytest.mark.parametrize("corner", ["fs", "tt"])
def test_table_f_low_agrees_with_the_network_run_when_hot(corner):
    sizing = json.loads((ROOT / "build" / "preamp" / "sizing.json").read_text())
    network = {(r["corner"], r["vdd"], r["temp"]): r for r in sizing["network"]["rows"]}
    row = next(r for r in sizing["pseudoresistor"]["table"]
               if (r["corner"], r["vdd"], r["temp"]) == (corner, 1.08, 85))
    simulated = network[corner, 1.08, 85]["f_low_hz"]
    assert row["f_low_table_hz"] == pytest.approx(simulated, rel=0.3)
    # R from the table gives the network's f_L through C2
    assert 1 / (2 * math.pi * row["r_total_ohm"] * network[corner, 1.08, 85]["c2_f"]) == pytest.approx(
        simulated, rel=0.3)


def test_network_cpar_agrees_with_the_switch_diffusion_of_the_table():
    sizing = json.loads((ROOT / "build" / "preamp" / "sizing.json").read_text())
    switch = next(r for r in sizing["switch_search"] if r.get("chosen"))
    at_tt = next(r for r in sizing["network"]["rows"] if (r["corner"], r["vdd"], r["temp"]) == ("tt", 1.2, 27))
    # the switch's input diffusion is most of what lies across C2
    assert at_tt["cpar_f"] == pytest.approx(switch["c_well_f"], rel=0.5)


# the nulling resistor's choice on the openloop bench

def test_openloop_run_with_a_missing_margin_fails(tmp_path, monkeypatch):
    text = "gain_db = 70\nugf_reset_hz = 1e5\npm_reset_deg = 40\nugf_normal_hz = 8e3\nopenloop done\n"
    monkeypatch.setattr(feedback, "run_ngspice", lambda deck, folder, mark: text)
    with pytest.raises(FeedbackError, match="1 figures missing"):
        feedback.run_openloop(tmp_path, "lib", "tt", 1.2, 27, tmp_path / "cells.spice", "* title\nbody\n.endc\n")


@pytest.mark.parametrize("turned", [False, True])
def test_bench_nulling_takes_the_best_worst_reset_margin(tmp_path, monkeypatch, turned):
    import rockbed.netlist as netlist

    margins = {0.5: {("sf", 1.08, -20): 30.0, ("fs", 1.32, -20): 50.0},
               0.7: {("sf", 1.08, -20): 40.0, ("fs", 1.32, -20): 35.0}}
    widths = [0.7, 0.5] if turned else [0.5, 0.7]
    monkeypatch.setattr(feedback, "BENCH_POINTS", [("sf", 1.08, -20), ("fs", 1.32, -20)])
    monkeypatch.setattr(netlist, "render_cells", lambda sizing: {"preamp_pair": "", "preamp_ota": ""})
    monkeypatch.setattr(netlist, "render_benches", lambda sizing: {"openloop": "* t\n"})

    def run(folder, library, section, vdd, temp, cells, bench):
        width = widths[int(Path(folder).name.split("_")[1])]
        return {"pm_reset_deg": margins[width][section, vdd, temp], "pm_normal_deg": 90.0}
    monkeypatch.setattr(feedback, "run_openloop", run)
    base = Group("nfet_03v3_nvt", 1.0, 0.9, 1)
    candidates = [feedback.Nulling(rz=Group("nfet_03v3_nvt", w, 0.9, 1), replica=base, level=base, feed=base,
                                   replica_sink=base) for w in widths]
    chosen, rows = feedback.bench_nulling({"groups": {}}, candidates, tmp_path, "lib", jobs=1)
    assert chosen.rz.width == 0.7
    assert [row["worst_reset_deg"] for row in rows] == [35.0 if w == 0.7 else 30.0 for w in widths]
    assert [row["worst_reset_at"] for row in rows] == ["fs 1.32 V -20 C" if w == 0.7 else "sf 1.08 V -20 C"
                                                       for w in widths]
    assert sum(1 for row in rows if row.get("chosen")) == 1


def test_bench_nulling_refuses_when_no_normal_margin_holds(tmp_path, monkeypatch):
    import rockbed.netlist as netlist

    monkeypatch.setattr(feedback, "BENCH_POINTS", [("sf", 1.08, -20)])
    monkeypatch.setattr(netlist, "render_cells", lambda sizing: {"preamp_pair": "", "preamp_ota": ""})
    monkeypatch.setattr(netlist, "render_benches", lambda sizing: {"openloop": "* t\n"})
    monkeypatch.setattr(feedback, "run_openloop",
                        lambda *args: {"pm_reset_deg": 50.0, "pm_normal_deg": feedback.NORMAL_MARGIN_MIN - 0.1})
    base = Group("nfet_03v3_nvt", 1.0, 0.9, 1)
    candidate = feedback.Nulling(rz=base, replica=base, level=base, feed=base, replica_sink=base)
    with pytest.raises(FeedbackError, match="normal-mode margin"):
        feedback.bench_nulling({"groups": {}}, [candidate], tmp_path, "lib", jobs=1)
