import json
import math
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import pytest

from rockbed.sizing import preamp
from rockbed.sizing.preamp import SizingError

ROOT = Path(__file__).resolve().parents[1]
MARGINS = {"reset": 45, "normal": 60}


# C1 grid

@pytest.mark.parametrize("units, grid", [(200, (10, 20)), (204, (12, 17)), (196, (14, 14)), (211, (1, 211))])
def test_c1_grid_is_the_squarest_exact_grid(units, grid):
    assert preamp.c1_grid(units) == grid


# bench margins

def bench_row(reset, normal):
    return {"point": "tt 1.2 V 27 C", "pm_reset_deg": reset, "pm_normal_deg": normal}


@pytest.mark.parametrize("rows, holds", [
    ([bench_row(45.0, 60.0)], True),
    ([bench_row(44.99, 90.0)], False),
    ([bench_row(80.0, 59.99)], False),
    ([bench_row(80.0, 90.0), bench_row(44.0, 90.0)], False),
    ([bench_row(44.0, 90.0), bench_row(80.0, 90.0)], False),
])
def test_margins_hold_only_at_every_point(rows, holds):
    assert preamp.margins_hold(rows, MARGINS) is holds


def test_margins_of_no_point_are_an_error():
    with pytest.raises(SizingError, match="no points"):
        preamp.margins_hold([], MARGINS)


# gain centring, on a stand-in sizer whose OTA has a fixed open-loop gain at each point

class FakeSizer:
    temps = [27]

    def __init__(self, gains):
        self.gains = gains

    def ops(self, design, vref, temps=None):
        return [SimpleNamespace(corner=corner, vdd=1.2, temp=27, gain=lambda value=value: value)
                for corner, value in self.gains.items()]

    def capacitors(self, design, op, capacitance="nom"):
        return {"c1": design.c1_units * 0.1e-12, "c2": design.c2_units * 0.1e-12, "cin": 0.0}


@dataclass
class FakeDesign:
    c1_units: int
    c2_units: int = 2


def centring(network_db, gains, units=200):
    design = FakeDesign(units)
    result = SimpleNamespace(sizer=FakeSizer(gains), design=design, vref=0.6)
    network = [{"corner": corner, "vdd": 1.2, "temp": 27, "gain_db": value} for corner, value in network_db.items()]
    return preamp.centre_gain(result, network)


def test_block_gain_by_hand():
    # C1/C2 = 100 on the network gives 40 dB; with A = 1e4 and beta = 2/(200 + 2) the loop gain is
    # 99.0 and the gain error 20 log10(99/100)
    sizer = FakeSizer({"tt": 1e4})
    op = sizer.ops(None, 0.6)[0]
    design = FakeDesign(200)
    gain = preamp.block_gain_db(40.0, 200, 200, op, design, sizer)
    loop = 1e4 * 2 / 202
    assert gain == pytest.approx(40.0 + 20 * math.log10(loop / (1 + loop)), abs=1e-9)
    # four more C1 units raise the ideal gain by 20 log10(204/200) and lower beta
    more = preamp.block_gain_db(40.0, 204, 200, op, design, sizer)
    loop = 1e4 * 2 / 206
    assert more == pytest.approx(40.0 + 20 * math.log10(204 / 200) + 20 * math.log10(loop / (1 + loop)), abs=1e-9)


def test_centring_moves_a_low_gain_up_by_whole_units():
    units, found = centring({"tt": 39.85}, {"tt": 1e9})
    # 0.15 dB at about 0.043 dB a unit is three to four units more
    assert units in (203, 204)
    chosen = [trial for trial in found["trials"] if trial.get("chosen")]
    assert len(chosen) == 1 and chosen[0]["units"] == units
    assert abs(chosen[0]["centre_db"] - 40) < 0.03


@pytest.mark.parametrize("order", [0, 1])
def test_centring_takes_the_middle_of_the_lowest_and_highest_point(order):
    corners = ["sf", "ff"][::1 - 2 * order]
    units, found = centring(dict(zip(corners, [39.7, 40.1])), {"sf": 1e9, "ff": 1e9})
    chosen = next(trial for trial in found["trials"] if trial.get("chosen"))
    assert chosen["low_db"] == pytest.approx(39.7 + 20 * math.log10(units / 200), abs=1e-6)
    assert chosen["high_db"] == pytest.approx(40.1 + 20 * math.log10(units / 200), abs=1e-6)
    assert abs(chosen["centre_db"] - 40) < 0.03


def test_spread_just_past_the_inside_margin_is_an_error():
    # a spread of 1.41 dB leaves 0.295 dB at each end when centred, under the 0.3 dB asked
    with pytest.raises(SizingError, match="less than 0.3 dB inside"):
        centring({"sf": 39.295, "ff": 40.705}, {"sf": 1e12, "ff": 1e12})
    units, _ = centring({"sf": 39.305, "ff": 40.695}, {"sf": 1e12, "ff": 1e12})
    assert units == 200


def test_passive_corners_read_the_tt_network_run():
    units, found = centring({"tt": 39.85}, {"tt": 1e9, "hh": 1e9, "ll": 1e9})
    assert units in (203, 204)


def test_a_point_missing_from_the_network_run_is_an_error():
    with pytest.raises(SizingError, match="no gain at sf"):
        centring({"tt": 40.0}, {"tt": 1e9, "sf": 1e9})


def test_sized_design_is_centred_on_its_grid():
    sizing = json.loads((ROOT / "build" / "preamp" / "sizing.json").read_text())
    chosen = [trial for trial in sizing["gain_centring"]["trials"] if trial.get("chosen")]
    assert len(chosen) == 1 and chosen[0]["units"] == sizing["c1"]["units"] == sizing["capacitors"]["c1_units"]
    assert chosen[0]["inside"]
    assert sizing["c1"]["rows"] * sizing["c1"]["cols"] == sizing["c1"]["units"]


def test_predicted_gain_agrees_with_the_ac_bench(tmp_path):
    """The centring's gain at one point beside the ac bench on the sized schematic."""
    from test_fault_cf_double import ac_gain

    from rockbed.sizing import ota
    from rockbed.sizing.ota import Tables
    from rockbed.spec import load

    sizing = json.loads((ROOT / "build" / "preamp" / "sizing.json").read_text())
    design = preamp.design_from(sizing)
    sizer = preamp.Sizer(load(preamp.SPEC), Tables(ROOT / "build" / "tables"))
    op = ota.operating_point(design, sizer.tables, "tt", 1.2, 27, sizing["vref"])
    network = next(row for row in sizing["network"]["rows"]
                   if (row["corner"], row["vdd"], row["temp"]) == ("tt", 1.2, 27))
    predicted = preamp.block_gain_db(network["gain_db"], design.c1_units, design.c1_units, op, design, sizer)
    assert ac_gain(tmp_path, sizing) == pytest.approx(predicted, abs=0.05)
