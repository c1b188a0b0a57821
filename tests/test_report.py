import json
import math
from pathlib import Path

import numpy as np
import pytest

from rockbed.checks.prediction import compare, read_simulated
from rockbed.report import (FIT_DB_MAX, ReportError, fit_response, op_groups, rational, read_open_loop,
                            read_openloop_sims, simulated_figures)

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "build" / "preamp" / "sizing.json"
FREQS = np.logspace(-2, math.log10(3e6), 340)
POLES = [95, 1.7e6, 2.4e6]
LINE = ("openloop tt temp=-20.0 vdd=1.08: gain_db=76.135, ugf_reset_hz=2.8891e+05, pm_reset_deg=-46.829, "
        "ugf_normal_hz=8277.5, pm_normal_deg=88.575")


def response(zero):
    return rational([math.log(1e4)] + [math.log(p) for p in POLES] + [zero], FREQS, 3, 1)


def relative(value, reference):
    return abs(value / reference - 1)


# pole and zero fit

@pytest.mark.parametrize("zero", [2.4e5, -2.4e5])
def test_fit_recovers_known_roots(zero):
    poles, zeros, worst_db, worst_degrees = fit_response(FREQS, response(zero), [p * 1.2 for p in POLES],
                                                         [zero * 0.8])
    assert all(relative(found, true) < 0.01 for found, true in zip(poles, POLES))
    assert relative(zeros[0], zero) < 0.01
    assert math.copysign(1, zeros[0]) == math.copysign(1, zero)
    assert worst_db < 0.01 and worst_degrees < 0.1


def test_unfittable_response_leaves_poles_out(tmp_path):
    s = 1j * FREQS
    resonance = 1 / (1 + s / (5 * 3e5) + (s / 3e5) ** 2)
    gain = response(2.4e5) * resonance
    sizing = {"typical": {"poles": {"poles_hz": POLES, "zeros_hz": [2.4e5, -4e6]}}}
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
    params = [math.log(1e4), math.log(100), math.log(2e6), math.log(3e6), 2.5e5]
    gain = rational(params, np.array([1e4]), 3, 1)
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
