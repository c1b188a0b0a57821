import re
from pathlib import Path

import pytest

from rockbed import devices
from rockbed.tables import DeviceTable

CASES = Path(__file__).resolve().parent / "cases" / "tables"


def test_weak_inversion_gm_of_the_thesis():
    # section 4.2.2, equation 4.2: 5 uA, zeta 1.3, VT 26 mV
    assert devices.weak_inversion_gm(5e-6, 1.3, 0.026) == pytest.approx(147.93e-6, abs=0.005e-6)


@pytest.mark.parametrize("zeta, vt", [(0.0, 0.026), (1.3, 0.0), (-1.3, 0.026)])
def test_weak_inversion_gm_refuses_nonpositive_factors(zeta, vt):
    with pytest.raises(ValueError):
        devices.weak_inversion_gm(5e-6, zeta, vt)


def test_thermal_voltage_at_27_c():
    assert devices.thermal_voltage(27) == pytest.approx(25.865e-3, abs=0.01e-3)


@pytest.mark.parametrize("fingers, terms", [(3, (4, 4 / 3)), (5, (6, 6 / 5)), (1, (2, 2))])
def test_multifinger_perimeter(fingers, terms):
    extension, width = 0.29, 12.0
    expected = terms[0] * extension + terms[1] * width
    assert devices.multifinger_perimeter(fingers, extension, width) == pytest.approx(expected)


def test_multifinger_perimeter_of_the_thesis_by_diffusions():
    # section 3.2.1 counts (N + 1) / 2 pairs of diffusions of perimeter 2E + 2W/N
    extension, width = 0.29, 12.0
    assert devices.multifinger_perimeter(3, extension, width) == pytest.approx(
        2 * (2 * extension + 2 * width / 3))
    assert devices.multifinger_perimeter(5, extension, width) == pytest.approx(
        3 * (2 * extension + 2 * width / 5))


@pytest.mark.parametrize("fingers", [0, 2.5, -1])
def test_multifinger_perimeter_refuses_bad_counts(fingers):
    with pytest.raises(ValueError):
        devices.multifinger_perimeter(fingers, 0.29, 12.0)


@pytest.mark.parametrize("name, length, words", [
    ("nfet_01v8_lvt", 0.149, "kit minimum"),
    ("nfet_01v8_lvt", 0.349, "project minimum"),
    ("pfet_01v8_lvt", 0.349, "minimum"),
    ("nfet_03v3_nvt", 0.499, "minimum"),
    ("nfet_01v8_lvt", 20.001, "longest"),
    ("pfet_01v8_lvt", 20.001, "longest"),
    ("nfet_03v3_nvt", 0.901, "longest"),
])
def test_length_just_past_each_limit_is_refused(name, length, words):
    with pytest.raises(devices.SizeError, match=words):
        devices.check_length(name, length)


@pytest.mark.parametrize("name, length", [
    ("nfet_01v8_lvt", 0.35), ("pfet_01v8_lvt", 0.35), ("nfet_03v3_nvt", 0.5),
    ("nfet_01v8_lvt", 20.0), ("pfet_01v8_lvt", 20.0), ("nfet_03v3_nvt", 0.9),
    ("sky130_fd_pr__nfet_01v8_lvt", 0.35),
])
def test_length_at_each_limit_passes(name, length):
    assert devices.check_length(name, length) == length


@pytest.mark.parametrize("width", [0.419, 100.001])
def test_width_just_past_each_limit_is_refused(width):
    with pytest.raises(devices.SizeError, match="width per finger"):
        devices.check_width("pfet_01v8_lvt", width)


def test_device_outside_the_set_is_refused():
    with pytest.raises(devices.SizeError, match="not a transistor"):
        devices.check_length("pfet_01v8_hvt", 1.0)


def test_width_bins_of_the_pseudoresistor_and_switch():
    assert devices.width_bin("pfet_01v8_lvt", 0.42) == 0
    assert devices.width_bin("pfet_01v8_lvt", 0.6) == 1
    assert devices.width_bin("pfet_01v8_lvt", 5.0) == 4


def kit_bins(model):
    text = (devices.library_path().parent / "continuous" / "models_fet.spice").read_text()
    lengths, widths = set(), set()
    pattern = rf"\.model\s+{model}\.\d+\s+\w+(.*?)(?=\n\.model|\n\.ends)"
    for match in re.finditer(pattern, text, re.S | re.I):
        body = match.group(1)
        value = {key: round(float(re.search(rf"\b{key}\s*=\s*(\S+)", body).group(1)) * 1e6, 3)
                 for key in ("lmin", "lmax", "wmin", "wmax")}
        lengths.add((value["lmin"], value["lmax"]))
        widths.add((value["wmin"], value["wmax"]))
    return sorted(lengths), sorted(widths)


@pytest.mark.parametrize("name", sorted(devices.DEVICES))
def test_bins_are_the_kit_models(name):
    dev = devices.DEVICES[name]
    lengths, widths = kit_bins(dev.model)
    assert lengths, f"no bins of {dev.model} found in the kit"
    assert [tuple(b) for b in dev.l_bins] == lengths
    assert [tuple(b) for b in dev.w_bins] == widths


def test_prediction_path_calls_the_weak_inversion_function(monkeypatch):
    table = DeviceTable.load("nfet_01v8_lvt", "tt", CASES)
    calls = []
    original = devices.weak_inversion_gm

    def spy(drain_current, zeta, vt):
        calls.append((drain_current, zeta, vt))
        return original(drain_current, zeta, vt)

    monkeypatch.setattr(devices, "weak_inversion_gm", spy)
    gm = devices.predict_gm(table, 20.0, 5.0, 1e-7, 0.6, 27)

    assert len(calls) == 1
    current, zeta, vt = calls[0]
    assert current == 1e-7
    assert vt == pytest.approx(devices.thermal_voltage(27))
    assert 1.0 < zeta < 2.0
    vgs = table.vgs_for_current(1e-7, 20.0, 5.0, 0.6, 27)
    assert gm == pytest.approx(table.lookup("gm", 20.0, 5.0, vgs, 0.6, 27), rel=1e-6)


@pytest.mark.parametrize("name", sorted(devices.DEVICES))
def test_breaks_are_bin_edges(name):
    dev = devices.DEVICES[name]
    edges = {high for _, high in dev.l_bins[:-1]}
    assert set(dev.l_breaks) <= edges


@pytest.mark.parametrize("width", [0.54, 0.55, 0.555])
def test_widths_where_the_kit_stops_ngspice_are_refused(width):
    with pytest.raises(devices.SizeError, match="stops ngspice"):
        devices.check_width("pfet_01v8_lvt", width)


@pytest.mark.parametrize("width", [0.535, 0.56])
def test_widths_beside_the_refused_band_pass(width):
    assert devices.check_width("pfet_01v8_lvt", width) == width
