import math
import re
import shutil
import types
from pathlib import Path

import numpy as np
import pytest

from rockbed import devices, netlist
from rockbed.sizing import feedback
from rockbed.sizing.feedback import FeedbackError, Pseudo
from rockbed.sizing.ota import Group, Tables
from rockbed.tables import TableError, run_ngspice

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TABLES = ROOT / "build" / "tables"
PFET, NFET = "pfet_01v8_lvt", "nfet_01v8_lvt"
CHAIN = Pseudo(2, 0.42, 20.0)
# C1 + C2 + Cin of the sized design, and the bias diode that feeds the sink
INPUT_C = 25.44e-12
BIAS = types.SimpleNamespace(bias=Group(NFET, 20.0, 12.0, 1), reference=5e-7)


class FakeElements:
    """Element lookups from a function of (quantity, corner, width, length, offset, temp, volts)."""

    def __init__(self, rule):
        self.rule = rule

    def look(self, quantity, corner, width, length, offset, temp, volts=feedback.SMALL_VOLTS):
        return self.rule(quantity, corner, width, length, offset, temp, volts)


def switch_rule(sizes, cap=0.1e-15):
    """Closed current and resistance, open resistance and junction of each size in sizes, and
    cap per micron of width at the input; other sizes are slow and leaky. The chain is an open
    circuit, so the reference side's R is the switch and its junction alone."""
    slow = {"current": 1e-12, "on": 1e12, "off": 1e9, "junction": 0.0}

    def rule(quantity, corner, width, length, offset, temp, volts):
        if (width, length) == (CHAIN.width, CHAIN.length):
            return 0.0 if quantity == "g_junction" else math.inf
        size = sizes.get((width, length), slow)
        if quantity in ("c_well", "c_gate"):
            return cap * width / 2
        if quantity == "g_junction":
            return size["junction"]
        if quantity == "current":
            return -size["current"]
        return size["on"] if offset < 0 else size["off"]
    return rule


def switch(current, on=1e4, off=1e12, junction=0.0):
    return {"current": current, "on": on, "off": off, "junction": junction}


def choose(sizes, cap=0.1e-15, sigma=0.0):
    return feedback.choose_switch(FakeElements(switch_rule(sizes, cap)), 0.54, CHAIN, 25e-12, 1.08, sigma=sigma)


def slewing_current(settle):
    # at 10 kohm the knee lies under 1 mV, so the switch slews all the way
    return 25e-12 * (0.54 - feedback.SWITCH_SETTLE_V) / settle


@pytest.mark.parametrize("order", [0, 1])
def test_switch_is_the_least_gate_area_that_fits(order):
    sizes = [(5.0, 1.0), (10.0, 1.0)][::1 - 2 * order]
    currents = [20e-9, 40e-9][::1 - 2 * order]
    group, rows = choose({size: switch(current) for size, current in zip(sizes, currents)})
    assert (group.width, group.length) == (5.0, 1.0)
    assert sum(1 for row in rows if row.get("chosen")) == 1


@pytest.mark.parametrize("order", [0, 1])
def test_switches_of_equal_area_go_to_the_faster(order):
    sizes = [(5.0, 1.0), (10.0, 0.5)]
    currents = [20e-9, 40e-9][::1 - 2 * order]
    group, _ = choose({size: switch(current) for size, current in zip(sizes, currents)})
    assert (group.width, group.length) == sizes[currents.index(max(currents))]


def test_settle_time_by_hand():
    elements = FakeElements(switch_rule({(5.0, 1.0): switch(20e-9, on=2.5e6)}))
    settle, current, r_on = feedback.settle_time(elements, Group(PFET, 5.0, 1.0, 1), 0.54, 25e-12)
    # slewing at 20 nA from 0 V to the knee at 20 nA x 2.5 Mohm = 50 mV under vref, then 2.5 Mohm
    # with 25 pF from 50 mV to 1 mV
    assert settle == pytest.approx(25e-12 * 0.49 / 20e-9 + 2.5e6 * 25e-12 * math.log(50), rel=1e-9)
    assert (current, r_on) == (20e-9, 2.5e6)


def test_settle_time_slews_all_the_way_when_the_knee_is_under_a_millivolt():
    elements = FakeElements(switch_rule({(5.0, 1.0): switch(20e-9, on=1e4)}))
    settle, _, _ = feedback.settle_time(elements, Group(PFET, 5.0, 1.0, 1), 0.54, 25e-12)
    assert settle == pytest.approx(25e-12 * 0.539 / 20e-9, rel=1e-9)


def test_switch_just_past_the_settle_limit_is_refused():
    limit = feedback.SWITCH_SETTLE_MAX
    inside, past = (5.0, 1.0), (10.0, 1.0)
    _, rows = choose({inside: switch(slewing_current(limit * 0.999)), past: switch(slewing_current(limit * 1.001))})
    fits = {(row["width"], row["length"]): row["fits"] for row in rows}
    assert fits[inside] and not fits[past]
    with pytest.raises(FeedbackError, match="no reference switch"):
        choose({past: switch(slewing_current(limit * 1.001))})


def test_switch_just_under_the_noise_limit_is_refused():
    fast = slewing_current(0.5e-3)
    group, _ = choose({(5.0, 1.0): switch(fast, off=feedback.R_NOISE_MIN * (1 + 1e-9)),
                       (10.0, 1.0): switch(2 * fast, off=feedback.R_NOISE_MIN * (1 - 1e-9))})
    assert group.width == 5.0


def test_switch_junction_counts_in_the_reference_side():
    fast = slewing_current(0.5e-3)
    # 1e12 ohm open, but 2e-11 S of junction brings the side to 4.8e10 ohm
    group, rows = choose({(5.0, 1.0): switch(fast, off=1e12), (10.0, 1.0): switch(2 * fast, off=1e12, junction=2e-11)})
    assert group.width == 5.0
    row = next(row for row in rows if (row["width"], row["length"]) == (10.0, 1.0))
    assert row["r_reference_ohm"] == pytest.approx(1 / (1e-12 + 2e-11))


def test_switch_over_its_cap_share_is_refused():
    fast = slewing_current(0.5e-3)
    limit = feedback.SWITCH_CAP_SHARE * 25e-12
    # the cap per micron puts W 5 just inside the share and W 10 at twice it
    group, rows = choose({(5.0, 1.0): switch(fast), (10.0, 1.0): switch(2 * fast)}, cap=limit / 5 * (1 - 1e-6))
    assert group.width == 5.0
    _, rows = choose({(5.0, 1.0): switch(fast)}, cap=limit / 5 * (1 - 1e-6))
    assert next(row for row in rows if row["width"] == 5.0 and row["length"] == 1.0)["fits"]
    with pytest.raises(FeedbackError, match="no reference switch"):
        choose({(5.0, 1.0): switch(fast)}, cap=limit / 5 * (1 + 1e-6))


def test_no_switch_fits_is_an_error():
    with pytest.raises(FeedbackError, match="no reference switch"):
        choose({})


def test_switch_is_read_closed_at_sf_cold_and_open_at_the_low_supply_hot_with_its_spread():
    seen = []

    def rule(quantity, corner, width, length, offset, temp, volts):
        seen.append((quantity, corner, width, length, round(offset, 6), temp, volts))
        if quantity in ("c_well", "c_gate"):
            return 1e-18
        return {"current": -1e-6, "g_junction": 0.0}.get(quantity, 1e12 if offset > 0 else 1e4)
    feedback.choose_switch(FakeElements(rule), 0.54, CHAIN, 25e-12, 1.08, sigma=3.0)
    spread = 3.0 * devices.vth_mismatch(PFET) / math.sqrt(5.0 * 1.0)
    assert ("current", "sf", 5.0, 1.0, round(-0.54 + spread, 6), -20, feedback.SLEW_VOLTS) in seen
    assert ("r_inc", "sf", 5.0, 1.0, round(-0.54 + spread, 6), -20, -feedback.SMALL_VOLTS) in seen
    for corner in ("fs", "ff"):
        assert ("r_inc", corner, 5.0, 1.0, round(0.54 - spread, 6), 85, feedback.SMALL_VOLTS) in seen
        # the chain keeps its own offset
        assert ("r_inc", corner, 0.42, 20.0, 0.54, 85, feedback.SMALL_VOLTS) in seen
    assert ("c_well", "ss", 5.0, 1.0, 0.54, -20, 0.0) in seen


@pytest.mark.parametrize("current, r_on", [(math.nan, 1e6), (0.0, 1e6), (1e-8, -1e6)])
def test_switch_with_a_garbled_table_fails(current, r_on):
    def rule(quantity, corner, width, length, offset, temp, volts):
        return {"current": current, "r_inc": r_on}.get(quantity, 1e-18)
    with pytest.raises(FeedbackError, match="from the element table"):
        feedback.settle_time(FakeElements(rule), Group(PFET, 5.0, 1.0, 1), 0.54, 25e-12)


def test_switch_without_its_table_fails(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        feedback.settle_time(feedback.Elements(tmp_path), Group(PFET, 5.0, 1.0, 1), 0.54, 25e-12)


# the switch's table figures against ngspice, with its threshold 3 sigma to its disadvantage

SWITCH_SIZE = (5.0, 0.7)


def switch_spread(width, length):
    return 3.0 * devices.vth_mismatch(PFET) / math.sqrt(width * length)


def diffusion(width):
    area, perimeter = devices.junction_geometry(width)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def test_switch_settling_agrees_with_an_ngspice_transient(tmp_path):
    width, length = SWITCH_SIZE
    spread = switch_spread(width, length)
    settle, _, _ = feedback.settle_time(feedback.Elements(TABLES), Group(PFET, width, length, 1), 0.54, INPUT_C,
                                        spread)
    # the weak threshold is the gate held spread above vss
    deck = tmp_path / "settle.sp"
    deck.write_text("\n".join([
        "* reference switch settling from 0 V", f".lib {devices.library_path(devices.KIT)} sf",
        ".option gmin=1e-15 abstol=1e-15", ".temp -20", "vref vref 0 0.54", f"vg gate 0 {spread}",
        f"xs inp gate vref vref sky130_fd_pr__{PFET} W={width} L={length} nf=1 {diffusion(width)}",
        f"c1 inp 0 {INPUT_C}", ".ic v(inp)=0", ".control", "set num_threads=1", "tran 1u 3m uic",
        "meas tran settled when v(inp)=0.539 rise=1", "echo settled_s = $&settled", "echo settle done",
        ".endc", ".end"]) + "\n")
    text = run_ngspice(deck, tmp_path, mark="settle done", failed_measure=True)
    simulated = float(re.search(r"^settled_s = (\S+)", text, re.M).group(1))
    assert settle == pytest.approx(simulated, rel=0.2)


def test_reference_side_r_agrees_with_ngspice_when_hot(tmp_path):
    width, length = SWITCH_SIZE
    spread = switch_spread(width, length)
    r_side, _ = feedback.table_f_low(feedback.Elements(TABLES), "fs", 85, CHAIN, Group(PFET, width, length, 1), 0.54,
                                     INPUT_C, 0.54 - spread)
    # chain gates on vdd, the switch's gate spread lower, every well on vref; the first element
    # shares the switch's diffusion on inp
    element = f"sky130_fd_pr__{PFET} W={CHAIN.width} L={CHAIN.length} nf=1"
    area, perimeter = devices.junction_geometry(CHAIN.width)
    deck = tmp_path / "side.sp"
    deck.write_text("\n".join([
        "* reference side open", f".lib {devices.library_path(devices.KIT)} fs", ".option gmin=1e-15 abstol=1e-18",
        ".temp 85", "vdd vdd 0 1.08", "vref vref 0 0.54", f"vg gate 0 {1.08 - spread}", "vin inp 0 dc 0.54 ac 1",
        f"xe1 inp vdd n1 vref {element} ad=0 as={area:.4g} pd=0 ps={perimeter:.4g}",
        f"xe2 n1 vdd vref vref {element} {diffusion(CHAIN.width)}",
        f"xs inp gate vref vref sky130_fd_pr__{PFET} W={width} L={length} nf=1 {diffusion(width)}",
        ".control", "set num_threads=1", "ac lin 1 1 1", "let conductance = -real(i(vin))",
        "echo conductance = $&conductance", "echo side done", ".endc", ".end"]) + "\n")
    text = run_ngspice(deck, tmp_path, mark="side done")
    conductance = float(re.search(r"^conductance = (\S+)", text, re.M).group(1))
    assert conductance > 0
    assert r_side == pytest.approx(1 / conductance, rel=0.2)


# reset of the feedback chain: analytic stand-ins for the tables, in weak inversion

class FakeDevice:
    """ID = I0 W/L exp((VGS - 0.4)/(1.4 UT)) (1 - exp(-VDS/UT)) at UT of 25 mV, and gm = ID/(1.4 UT)."""

    UT = 0.025

    def __init__(self, scale=1e-7, hold=None):
        self.scale, self.hold = scale, hold
        self.arrays = {"vds": np.array([0.0, 1.2])}

    def current(self, length, width, vgs, vds):
        return (self.scale * width / length * math.exp((vgs - 0.4) / (1.4 * self.UT))
                * (1 - math.exp(-vds / self.UT)))

    def lookup(self, quantity, length, width, vgs, vds, temp):
        # the hold pfet is the only device read at VGS 0 with VDS above 0
        if self.hold is not None and vgs == 0.0 and vds > 0:
            return self.hold
        current = self.current(length, width, vgs, vds)
        return current if quantity == "id" else self.current(length, width, vgs, 1.2) / (1.4 * self.UT)

    def vgs_for_current(self, current, length, width, vds, temp):
        return 0.4


def fake_tables(nfet=None, pfet=None):
    tables = {NFET: nfet or FakeDevice(), PFET: pfet or FakeDevice(hold=0.0)}
    return lambda device, corner: tables[device]


def element_rule(quantity, corner, width, length, offset, temp, volts):
    # the element at the replica's point carries UT/r in the forward sense
    return FakeDevice.UT / FakeDevice().current(length, width, -offset, 1.2)


def fake_point(tables, copies=10, stack=4, vgs=0.4):
    reset = feedback.reset_cell(CHAIN, copies, stack)
    return feedback.reset_point(FakeElements(element_rule), tables, reset, CHAIN, 0.54, "tt", 1.2, 27, vgs)


def test_reset_groups_by_name():
    reset = feedback.reset_cell(CHAIN, 10, 4)
    assert list(reset.groups()) == ["replica", "sink", "sink_switch", "pass_device", "hold", "tie"]
    assert (reset.replica.fingers, reset.sink.fingers) == (10, 4)
    assert (reset.replica.width, reset.replica.length) == (CHAIN.width, CHAIN.length)


def test_reset_balance_by_hand():
    tables = fake_tables()
    point = fake_point(tables)
    n, p = tables(NFET, "tt"), tables(PFET, "tt")
    gate = point["gate_v"]
    replica = 10 * p.current(20.0, 0.42, 0.54 - gate, 0.54 - gate)
    sink = n.current(20.0, 0.42, 0.4, gate) / 4
    assert replica == pytest.approx(sink, rel=1e-6)
    assert point["replica_current_a"] == pytest.approx(replica, rel=1e-6)
    # each element at the replica's VSG has UT k / I_rep
    assert point["r_element_ohm"] == pytest.approx(FakeDevice.UT * 10 / replica, rel=1e-3)
    assert point["sink_vdsat_v"] == pytest.approx(2 * 1.4 * FakeDevice.UT)
    assert point["r_shift"] == 1.0


def test_short_sink_moves_the_gate_and_r_up():
    # a strong sink pulls the replica's gate down near 0 V, where the sink runs out of VDS
    tables = fake_tables()
    point = fake_point(tables, vgs=0.7)
    assert point["sink_headroom_v"] < 0
    assert point["r_shift"] > 1.2
    # with the sink's current at VDSAT the same balance gives the unshifted R
    n, p = tables(NFET, "tt"), tables(PFET, "tt")
    saturated = n.current(20.0, 0.42, 0.7, point["sink_vdsat_v"]) / 4
    vsg = 0.4 + 1.4 * FakeDevice.UT * math.log(saturated / 10 / p.current(20.0, 0.42, 0.4, 1.2))
    free = FakeDevice.UT * 10 / (10 * p.current(20.0, 0.42, vsg, 1.2))
    assert point["r_element_ohm"] / point["r_shift"] == pytest.approx(free, rel=1e-2)


def test_hold_leakage_over_the_sink_is_an_error():
    with pytest.raises(FeedbackError, match="rise above vref"):
        fake_point(fake_tables(pfet=FakeDevice(hold=1e-6)))


def test_reset_with_a_garbled_table_fails():
    with pytest.raises(FeedbackError, match="the tables give"):
        fake_point(fake_tables(nfet=FakeDevice(scale=math.nan)))


def test_reset_without_its_tables_fails(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        feedback.reset_rows(feedback.Elements(tmp_path), Tables(tmp_path), BIAS, feedback.reset_cell(CHAIN, 10, 4),
                            CHAIN, 0.54, 2e-13, ("tt",), (1.2,), (27,))


def reset_row(corner, temp, r, headroom=1.0, shift=1.0, vdd=1.2):
    return {"corner": corner, "vdd": vdd, "temp": temp, "r_chain_ohm": r, "rc2_s": r * 2e-13,
            "sink_headroom_ut": headroom, "r_shift": shift, "replica_current_a": 1e-9}


@pytest.mark.parametrize("turned", [False, True])
def test_reset_summary_takes_the_extremes_in_either_order(turned):
    rows = [reset_row("tt", 27, 5e8, headroom=4.0), reset_row("sf", -20, 9e8, headroom=-2.0, shift=1.8),
            reset_row("fs", 85, 4e8, headroom=9.0), reset_row("fs", 125, 1e8, headroom=-2.5, shift=1.9)]
    summary = feedback.reset_summary(rows[::-1] if turned else rows)
    # R is held to 85 C, the sink's headroom and R shift at every temperature
    assert (summary["r_low_ohm"], summary["r_low_at"]) == (4e8, "fs 1.2 V 85 C")
    assert (summary["r_high_ohm"], summary["r_high_at"]) == (9e8, "sf 1.2 V -20 C")
    assert (summary["least_headroom_ut"], summary["least_headroom_at"]) == (-2.5, "fs 1.2 V 125 C")
    assert summary["largest_r_shift"] == 1.9
    assert summary["fits"] and summary["sink_held"]


@pytest.mark.parametrize("low, high, fits", [
    (feedback.RESET_R_MIN, feedback.RESET_R_MAX, True),
    (feedback.RESET_R_MIN * (1 - 1e-9), feedback.RESET_R_MAX, False),
    (feedback.RESET_R_MIN, feedback.RESET_R_MAX * (1 + 1e-9), False)])
def test_reset_r_just_past_either_limit_does_not_fit(low, high, fits):
    rows = [reset_row("tt", 27, low), reset_row("sf", -20, high), reset_row("fs", 125, 1.0)]
    assert feedback.reset_summary(rows)["fits"] is fits


@pytest.mark.parametrize("headroom, held", [(-feedback.SINK_SLACK_UT, True),
                                            (-feedback.SINK_SLACK_UT * (1 + 1e-9), False)])
def test_sink_just_past_its_slack_is_short(headroom, held):
    rows = [reset_row("tt", 27, 5e8), reset_row("sf", -20, 9e8, headroom=headroom)]
    assert feedback.reset_summary(rows)["sink_held"] is held


def test_reset_summary_without_a_held_temperature_fails():
    with pytest.raises(FeedbackError, match="no reset rows"):
        feedback.reset_summary([reset_row("tt", 125, 5e8)])


def candidate(copies, stack, fits=True, held=True, headroom=0.0, r_high=1e9):
    return {"copies": copies, "stack": stack, "fits": fits, "sink_held": held, "least_headroom_ut": headroom,
            "r_high_ohm": r_high}


@pytest.mark.parametrize("turned", [False, True])
def test_reset_pick_takes_the_least_product_in_either_order(turned):
    search = [candidate(10, 4), candidate(8, 4), candidate(4, 8), candidate(6, 4, held=False),
              candidate(4, 4, fits=False)]
    best = feedback.pick_reset(search[::-1] if turned else search)
    # 8 x 4 and 4 x 8 tie on the product and the count, and the shorter stack wins
    assert (best["copies"], best["stack"]) == (8, 4)


@pytest.mark.parametrize("turned", [False, True])
def test_reset_pick_without_a_held_sink_takes_the_most_headroom(turned):
    search = [candidate(8, 4, held=False, headroom=-3.5), candidate(10, 4, held=False, headroom=-3.2)]
    best = feedback.pick_reset(search[::-1] if turned else search)
    assert (best["copies"], best["stack"]) == (10, 4)


def test_reset_pick_with_nothing_fitting_is_an_error():
    with pytest.raises(FeedbackError, match="no replica and sink"):
        feedback.pick_reset([candidate(8, 4, fits=False)])


def test_choose_reset_keeps_a_candidate_that_does_not_balance_as_a_row(monkeypatch):
    def rows(elements, tables, design, reset, pseudo, vref, c2, corners, supplies, temps):
        if reset.replica.fingers * reset.sink.fingers < 32:
            raise FeedbackError("reset balance at sf 1.08 V -20 C: made up")
        return [reset_row("tt", 27, 2e7 * reset.replica.fingers * reset.sink.fingers)]
    monkeypatch.setattr(feedback, "reset_rows", rows)
    reset, search = feedback.choose_reset(None, None, BIAS, 0.54, CHAIN, 2e-13, ("tt",), (1.2,), (27,))
    assert (reset.replica.fingers, reset.sink.fingers) == (8, 4)
    refused = next(row for row in search if (row["copies"], row["stack"]) == (4, 4))
    assert not refused["fits"] and "made up" in refused["problem"]
    assert sum(1 for row in search if row.get("chosen")) == 1
    assert len(search) == len(feedback.REPLICA_COPIES) * len(feedback.SINK_STACKS)


def test_reset_resistance_of_a_missing_or_doubled_point_fails():
    rows = [reset_row("tt", 27, 5e8), reset_row("sf", -20, 9e8), reset_row("sf", -20, 9e8)]
    assert feedback.reset_resistance(rows, "tt", 1.2, 27) == 5e8
    with pytest.raises(FeedbackError, match="0 rows"):
        feedback.reset_resistance(rows, "ff", 1.2, 27)
    with pytest.raises(FeedbackError, match="2 rows"):
        feedback.reset_resistance(rows, "sf", 1.2, -20)


@pytest.mark.parametrize("text, message", [
    ("gate_v = 0.2\nreplica_current_a = 1e-9\nreset done\n", "no conductance"),
    ("gate_v = abc\nreplica_current_a = 1e-9\nconductance = -1e-9\nreset done\n", "unparsed gate_v"),
    ("gate_v = 0.2\nreplica_current_a = 1e-9\nconductance = 1e-9\nreset done\n", "chain conductance")])
def test_reset_run_with_a_missing_garbled_or_turned_figure_fails(tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(feedback, "run_ngspice", lambda deck, folder, mark: text)
    with pytest.raises(FeedbackError, match=message):
        feedback.simulated_reset(feedback.reset_cell(CHAIN, 8, 4), CHAIN, 0.54, "lib", "tt", 1.2, 27, tmp_path, BIAS)


# the reset figures from the tables against ngspice and by hand

CHOSEN = feedback.reset_cell(CHAIN, 8, 4)


def table_row(corner, vdd, temp):
    rows = feedback.reset_rows(feedback.Elements(TABLES), Tables(TABLES), BIAS, CHOSEN, CHAIN, 0.54, 2e-13,
                               (corner,), (vdd,), (temp,))
    return rows[0]


@pytest.mark.parametrize("corner, vdd, temp, short", [("tt", 1.2, 27, False), ("sf", 1.08, -20, True)])
def test_reset_rows_agree_with_ngspice(tmp_path, corner, vdd, temp, short):
    row = table_row(corner, vdd, temp)
    simulated = feedback.simulated_reset(CHOSEN, CHAIN, 0.54, devices.library_path(devices.KIT), corner, vdd,
                                         temp, tmp_path, design=BIAS)
    assert row["r_chain_ohm"] == pytest.approx(simulated["r_chain_ohm"], rel=0.2)
    assert row["gate_v"] == pytest.approx(simulated["gate_v"], abs=0.015)
    assert row["replica_current_a"] == pytest.approx(simulated["replica_current_a"], rel=0.2)
    # sf, -20 C is where the sink runs short and R moves up
    assert (row["sink_headroom_v"] < 0) is short
    assert (row["r_shift"] > 1.5) is short


def test_chain_resistance_in_reset_by_hand():
    row = table_row("tt", 1.2, 27)
    # weak inversion at zero bias: UT k / I_rep for each element, two in series, through C2
    by_hand = devices.thermal_voltage(27) * 8 / row["replica_current_a"]
    assert row["r_element_ohm"] == pytest.approx(by_hand, rel=0.15)
    assert row["r_chain_ohm"] == pytest.approx(2 * row["r_element_ohm"])
    assert row["rc2_s"] == pytest.approx(row["r_chain_ohm"] * 2e-13)


# pseudoresistor

def chain_rule(r_by_length, junction=0.0, switch_r=1e15):
    def rule(quantity, corner, width, length, offset, temp, volts):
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
        "* stand-in with no DC path\n.subckt preamp_pseudo input driven vpr\n"
        "c1 input driven 3f\n.ends preamp_pseudo\n")
    with pytest.raises(Exception, match=r"ngspice failed.*measure +fl|no figure"):
        feedback.run_network(cells, devices.library_path(devices.KIT), "tt", "tt", (27,), (1.2,), 0.54, tmp_path)


def test_network_with_a_garbled_value_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(feedback, "run_ngspice", lambda deck, folder, mark, failed_measure: "fl_plus_tp27_v120 = abc\n")
    with pytest.raises(FeedbackError, match="unparsed"):
        feedback.run_network(CASES / "feedback_network", "lib", "tt", "tt", (27,), (1.2,), 0.54, tmp_path)


def test_network_with_a_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(feedback, "run_ngspice", lambda deck, folder, mark, failed_measure: "network done\n")
    with pytest.raises(FeedbackError, match="no figure"):
        feedback.run_network(CASES / "feedback_network", "lib", "tt", "tt", (27,), (1.2,), 0.54, tmp_path)


# the table's R and f_L of the feedback side against the network run of the rendered chain

@pytest.fixture(scope="module")
def chain_cells(tmp_path_factory):
    # the rendered chain between the stand-in capacitors; no switch touches the feedback side
    cells = tmp_path_factory.mktemp("chain") / "cells"
    cells.mkdir()
    for cell in ("preamp_c1", "preamp_c2"):
        shutil.copy(CASES / "feedback_network" / f"{cell}.spice", cells)
    (cells / "preamp_pseudo.spice").write_text(netlist.render_pseudo(
        {"pseudoresistor": {"device": PFET, "elements": CHAIN.elements, "width": CHAIN.width,
                            "length": CHAIN.length}}))
    return cells


@pytest.mark.parametrize("corner", ["fs", "tt"])
def test_table_f_low_agrees_with_the_network_run_when_hot(chain_cells, tmp_path, corner):
    row = feedback.run_network(chain_cells, devices.library_path(devices.KIT), corner, corner, (85,), (1.08,), 0.54,
                               tmp_path)[0]
    # the chain and the first element's own input junction, which carries most of it when hot
    elements = feedback.Elements(TABLES)
    look = lambda quantity: elements.look(quantity, corner, CHAIN.width, CHAIN.length, 1.08 - 0.54, 85)
    conductance = 1 / feedback.chain_resistance(elements, corner, 85, CHAIN, 1.08 - 0.54) + look("g_junction")
    assert conductance / (2 * math.pi * row["c2_f"]) == pytest.approx(row["f_low_hz"], rel=0.1)


def test_network_cpar_agrees_with_the_chain_diffusion_of_the_table(chain_cells, tmp_path):
    row = feedback.run_network(chain_cells, devices.library_path(devices.KIT), "tt", "tt", (27,), (1.2,), 0.54,
                               tmp_path)[0]
    # the first element's input diffusion to its well on out is what lies across C2
    c_well = feedback.Elements(TABLES).look("c_well", "tt", CHAIN.width, CHAIN.length, 1.2 - 0.54, 27, volts=0.0)
    assert row["cpar_f"] == pytest.approx(c_well, rel=0.1)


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
    monkeypatch.setattr(netlist, "render_cells", lambda sizing: {name: "" for name in feedback.OPENLOOP_CELLS})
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
    monkeypatch.setattr(netlist, "render_cells", lambda sizing: {name: "" for name in feedback.OPENLOOP_CELLS})
    monkeypatch.setattr(netlist, "render_benches", lambda sizing: {"openloop": "* t\n"})
    monkeypatch.setattr(feedback, "run_openloop",
                        lambda *args: {"pm_reset_deg": 50.0, "pm_normal_deg": feedback.NORMAL_MARGIN_MIN - 0.1})
    base = Group("nfet_03v3_nvt", 1.0, 0.9, 1)
    candidate = feedback.Nulling(rz=base, replica=base, level=base, feed=base, replica_sink=base)
    with pytest.raises(FeedbackError, match="normal-mode margin"):
        feedback.bench_nulling({"groups": {}}, [candidate], tmp_path, "lib", jobs=1)


# the chain's R in normal operation from a direct run of the chain cell

@pytest.mark.parametrize("text, message", [
    ("chain done\n", "0 lines of conductance"),
    ("conductance = 4e-15\nconductance = 4e-15\n", "2 lines of conductance"),
    ("conductance = 4e-15 S\n", "unparsed conductance"),
    ("conductance = nan\n", "not a positive number"),
    ("conductance = -4e-15\n", "not a positive number"),
    ("conductance = 0\n", "not a positive number"),
])
def test_printed_refuses_a_missing_or_garbled_figure(text, message):
    with pytest.raises(FeedbackError, match=message):
        feedback.printed(text, "conductance", "chain run")


def test_chain_run_with_a_garbled_conductance_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(feedback, "run_ngspice", lambda deck, folder, mark: "conductance = 4e-15?\nchain done\n")
    with pytest.raises(FeedbackError, match="unparsed conductance"):
        feedback.simulated_chain(tmp_path, "lib", "tt", 1.2, 27, 0.62, tmp_path)


def test_chain_deck_holds_the_gates_on_vdd_and_both_ends_at_vref(tmp_path):
    lines = feedback.chain_deck(tmp_path, "kit.lib", "tt", 1.2, 27, 0.62).splitlines()
    assert {"vvpr vpr 0 1.2", "vdriven driven 0 0.62", "vin input 0 dc 0.62 ac 1",
            "xchain input driven vpr preamp_pseudo", ".option gmin=1e-15 abstol=1e-18"} <= set(lines)


def test_chain_run_agrees_with_the_table(chain_cells, tmp_path):
    # at tt, 27 C the input junction carries nearly all of it, and the chain's ends sit at 0 V
    # against the table's 1 mV
    simulated = feedback.simulated_chain(chain_cells, devices.library_path(devices.KIT), "tt", 1.2, 27, 0.62,
                                         tmp_path)
    predicted, _ = feedback.table_f_low(feedback.Elements(TABLES), "tt", 27, CHAIN, None, 1.2 - 0.62, 2e-13)
    assert simulated == pytest.approx(predicted, rel=0.05)
