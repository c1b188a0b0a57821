import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rockbed import devices, probe, tables
from rockbed.tables import Corner, DeviceTable, ElementTable, TableError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "tables"
FULL = ROOT / "build" / "tables"
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgb", "vth")


def relative(value, reference):
    return abs(value / reference - 1)


def test_case_table_says_what_made_it():
    for path in sorted(CASES.glob("*.npz")):
        with np.load(path) as data:
            meta = json.loads(str(data["meta"]))
        assert meta["generator"] == "rockbed.tables"
        assert "small table for the unit tests" in meta["note"]
        assert meta["grid"] == "small"


def test_case_table_is_what_the_generator_writes(tmp_path):
    written = tables.build(tmp_path / "out", tables.SMALL, work=tmp_path / "work", progress=lambda *a, **k: None)
    assert sorted(path.name for path in written) == sorted(path.name for path in CASES.glob("*.npz"))
    for path in written:
        with np.load(path) as fresh, np.load(CASES / path.name) as committed:
            assert sorted(fresh.files) == sorted(committed.files)
            for key in fresh.files:
                assert np.array_equal(fresh[key], committed[key]), (path.name, key)


GRID_POINTS = [
    probe.Point("nfet_01v8_lvt", 1.0, 5.0, 0.5, 0.6),
    probe.Point("nfet_01v8_lvt", 20.0, 0.42, 0.3, 0.05),
    probe.Point("pfet_01v8_lvt", 20.0, 5.0, 0.4, 0.6),
    probe.Point("pfet_01v8_lvt", 1.0, 0.42, 0.7, 0.05),
    probe.Point("nfet_03v3_nvt", 0.5, 1.0, -0.3, 0.6),
]


@pytest.mark.parametrize("temp", [27, 85])
def test_table_points_match_a_direct_operating_point(temp):
    direct = probe.operating_points(GRID_POINTS, "tt", temp)
    for point, simulated in zip(GRID_POINTS, direct):
        table = DeviceTable.load(point.device, "tt", CASES)
        for quantity in QUANTITIES:
            looked_up = table.lookup(quantity, point.length_um, point.width_um, point.vgs, point.vds, temp)
            assert relative(looked_up, simulated[quantity]) < 0.01, (point, quantity, looked_up, simulated)


def test_full_table_point_at_fs_85_c_matches_a_direct_operating_point():
    points = [probe.Point("nfet_01v8_lvt", 2.0, 20.0, 0.4, 0.4),
              probe.Point("pfet_01v8_lvt", 20.0, 0.42, 0.1, 0.05),
              probe.Point("nfet_03v3_nvt", 0.6, 4.0, -0.3, 0.2)]
    direct = probe.operating_points(points, "fs", 85)
    for point, simulated in zip(points, direct):
        table = DeviceTable.load(point.device, "fs", FULL)
        for quantity in QUANTITIES:
            looked_up = table.lookup(quantity, point.length_um, point.width_um, point.vgs, point.vds, 85)
            assert relative(looked_up, simulated[quantity]) < 0.01, (point, quantity, looked_up, simulated)


def test_full_set_holds_every_device_at_every_corner():
    for corner in tables.lock_corners():
        for device in devices.DEVICES:
            table = DeviceTable.load(device, corner.name, FULL)
            assert table.temps == [-20.0, 27.0, 85.0, 125.0]
            assert list(table.arrays["vds"]) == list(tables.VDS_POINTS)
        element = ElementTable.load(corner.name, FULL)
        assert element.temps == [-20.0, 27.0, 85.0, 125.0]
        assert list(element.arrays["offset"]) == list(tables.ELEMENT_OFFSETS)


def test_noise_densities_match_a_direct_noise_run():
    point = probe.Point("nfet_01v8_lvt", 1.0, 5.0, 0.44, 0.6)
    at_10hz, at_1khz = probe.drain_noise(point, "tt", 27)
    table = DeviceTable.load(point.device, "tt", CASES)
    args = (point.length_um, point.width_um, point.vgs, point.vds, 27)
    total_10hz = table.lookup("sid_thermal_10hz", *args) + table.lookup("sid_flicker_10hz", *args)
    total_1khz = table.lookup("sid_thermal_1khz", *args) + table.lookup("sid_flicker_1khz", *args)
    assert relative(total_10hz, at_10hz) < 0.01
    assert relative(total_1khz, at_1khz) < 0.01


@pytest.mark.xfail(strict=True, reason="the kit's thermal model gives gamma 2.3 at L 1 um, VGS 0.88 V "
                   "(listed as rockbed:miss:thermal_gamma_textbook)")
def test_thermal_noise_is_near_four_kt_gamma_gm():
    # saturated strong inversion: 4 kT gamma gm with gamma between 2/3 and 1.5
    table = DeviceTable.load("nfet_01v8_lvt", "tt", CASES)
    args = (1.0, 5.0, 0.88, 0.6, 27)
    thermal = table.lookup("sid_thermal_1khz", *args)
    gm = table.lookup("gm", *args)
    gamma = thermal / (4 * devices.BOLTZMANN * 300.15 * gm)
    assert 2 / 3 < gamma < 1.5, gamma


@pytest.mark.parametrize("length", [1.0, 20.0])
def test_weak_inversion_thermal_noise_is_twice_the_shot_noise(length):
    # the kit's thermal model gives about 4 q ID in weak inversion, twice the textbook 2 q ID;
    # a sense or units slip in the table would move this by 2 or more
    table = DeviceTable.load("nfet_01v8_lvt", "tt", CASES)
    args = (length, 5.0, 0.22, 0.6, 27)
    ratio = table.lookup("sid_thermal_1khz", *args) / (2 * devices.CHARGE * table.lookup("id", *args))
    assert 1.8 < ratio < 2.3, ratio


def test_noise_sense_gives_four_kt_over_r():
    # the tables read drain noise through a 1 V/A sense of the drain source; a resistor shows its scale
    run = subprocess.run(["ngspice", "-b", str(ROOT / "tests" / "cases" / "noise_sense.sp")],
                         capture_output=True, text=True)
    density = [float(line.split()[2]) for line in run.stdout.splitlines()
               if line[:1].isdigit() and len(line.split()) == 3]
    assert run.returncode == 0 and len(density) == 2, run.stdout + run.stderr
    expected = 4 * devices.BOLTZMANN * 300.15 / 1e6
    assert all(relative(value, expected) < 1e-3 for value in density)


@pytest.mark.parametrize("width, length, offset", [(0.42, 20.0, 0.55), (5.0, 1.0, 0.55), (5.0, 1.0, -0.55)])
def test_element_point_matches_ngspice(width, length, offset):
    # held off (0.55 V) and on as the closed reset switch (-0.55 V)
    table = ElementTable.load("tt", CASES)
    simulated = probe.element_small_signal(width, length, 0.001, offset, "tt", 85)
    for quantity in tables.ELEMENT:
        looked_up = table.lookup(quantity, width, length, 0.001, offset, 85)
        assert relative(looked_up, simulated[quantity]) < 0.01, (quantity, looked_up, simulated)


@pytest.mark.parametrize("offset", [-0.6, 0.85])
def test_element_offset_off_the_axis_is_refused(offset):
    table = ElementTable.load("tt", CASES)
    with pytest.raises(TableError, match="gate offset"):
        table.lookup("r_inc", 0.42, 20.0, 0.001, offset, 85)


@pytest.mark.parametrize("temp", [27, 85])
def test_element_resistance_rises_with_the_offset(temp):
    # below threshold the current falls by e for every n VT of offset, with n from 1 to 2
    table = ElementTable.load("tt", CASES)
    thermal = devices.thermal_voltage(temp)
    for width, length in ((0.42, 20.0), (5.0, 1.0)):
        low, high = (table.lookup("r_inc", width, length, 0.001, offset, temp) for offset in (0.0, 0.3))
        assert np.exp(0.3 / (2 * thermal)) < high / low < np.exp(0.3 / thermal), (width, length, high / low)


@pytest.mark.parametrize("temp", [27, 85])
def test_leakage_per_micron_differs_with_width_as_ngspice_says(temp):
    points = [probe.Point("pfet_01v8_lvt", 20.0, width, 0.0, 0.05) for width in (0.42, 5.0)]
    direct = probe.operating_points(points, "tt", temp)
    table = DeviceTable.load("pfet_01v8_lvt", "tt", CASES)
    per_micron = [table.lookup("id", 20.0, p.width_um, 0.0, 0.05, temp) / p.width_um for p in points]
    simulated = [d["id"] / p.width_um for p, d in zip(points, direct)]
    for looked_up, reference in zip(per_micron, simulated):
        assert relative(looked_up, reference) < 0.01
    assert relative(per_micron[0] / per_micron[1], simulated[0] / simulated[1]) < 0.01
    assert per_micron[0] / per_micron[1] > 1.5


def test_grid_points_are_returned_unchanged():
    table = DeviceTable.load("nfet_01v8_lvt", "tt", CASES)
    arrays = table.arrays
    at = (1, 0, 1, 25, 3)
    point = (arrays["l_um"][0], arrays["w_um"][1], arrays["vgs"][25], arrays["vds"][3], arrays["temp_c"][1])
    for quantity in QUANTITIES + ("sid_flicker_10hz",):
        if quantity.startswith("sid"):
            noise_at = (1, 0, 1, 2, 0)
            noise_point = (point[0], point[1], arrays["noise_vgs"][2], arrays["noise_vds"][0], point[4])
            expected = arrays[quantity][noise_at]
            assert table.lookup(quantity, *noise_point) == pytest.approx(expected, rel=1e-12)
        else:
            assert table.lookup(quantity, *point) == pytest.approx(arrays[quantity][at], rel=1e-12)


def test_interpolated_value_lies_between_its_neighbours():
    table = DeviceTable.load("nfet_01v8_lvt", "tt", CASES)
    low = table.lookup("id", 1.0, 5.0, 0.30, 0.6, 27)
    high = table.lookup("id", 1.0, 5.0, 0.32, 0.6, 27)
    middle = table.lookup("id", 1.0, 5.0, 0.31, 0.6, 27)
    assert low < middle < high
    # geometric in weak inversion, where ID is exponential in VGS
    assert middle == pytest.approx((low * high) ** 0.5, rel=1e-6)
    shorter = table.lookup("gm", 1.0, 5.0, 0.6, 0.6, 27)
    longer = table.lookup("gm", 20.0, 5.0, 0.6, 0.6, 27)
    between = table.lookup("gm", 4.47, 5.0, 0.6, 0.6, 27)
    assert min(shorter, longer) < between < max(shorter, longer)


def test_vgs_for_current_round_trip():
    table = DeviceTable.load("pfet_01v8_lvt", "tt", CASES)
    vgs = table.vgs_for_current(2e-6, 20.0, 5.0, 0.6, 85)
    assert table.lookup("id", 20.0, 5.0, vgs, 0.6, 85) == pytest.approx(2e-6, rel=1e-6)


def test_current_outside_the_table_is_refused():
    table = DeviceTable.load("pfet_01v8_lvt", "tt", CASES)
    with pytest.raises(TableError, match="outside the table's range"):
        table.vgs_for_current(1.0, 20.0, 5.0, 0.6, 85)


@pytest.mark.parametrize("device, length, width", [
    ("pfet_01v8_lvt", 0.34, 5.0), ("pfet_01v8_lvt", 25.0, 5.0), ("nfet_01v8_lvt", 1.0, 0.41),
    ("nfet_03v3_nvt", 0.95, 1.0), ("nfet_03v3_nvt", 0.45, 1.0),
])
def test_sizes_outside_the_bins_are_refused(device, length, width):
    table = DeviceTable.load(device, "tt", CASES)
    with pytest.raises(devices.SizeError):
        table.lookup("gm", length, width, 0.5, 0.6, 27)


@pytest.mark.parametrize("length, width, vgs, vds, temp, words", [
    (0.5, 5.0, 0.5, 0.6, 27, "L"),
    (1.0, 10.0, 0.5, 0.6, 27, "width"),
    (1.0, 5.0, 1.34, 0.6, 27, "VGS"),
    (1.0, 5.0, 0.5, 0.61, 27, "VDS"),
    (1.0, 5.0, 0.5, 0.6, 30, "30 C"),
])
def test_points_outside_the_table_are_refused_not_extrapolated(length, width, vgs, vds, temp, words):
    table = DeviceTable.load("nfet_01v8_lvt", "tt", CASES)
    with pytest.raises(TableError, match=words):
        table.lookup("id", length, width, vgs, vds, temp)


def test_noise_outside_its_grid_is_refused():
    table = DeviceTable.load("nfet_01v8_lvt", "tt", CASES)
    with pytest.raises(TableError, match="VDS"):
        table.lookup("sid_thermal_1khz", 1.0, 5.0, 0.5, 0.05, 27)


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(TableError, match="no such table"):
        DeviceTable.load("nfet_01v8_lvt", "tt", tmp_path)
    with pytest.raises(TableError, match="no such table"):
        ElementTable.load("ss", CASES)


def test_garbled_table_is_an_error(tmp_path):
    path = tmp_path / "nfet_01v8_lvt_tt.npz"
    path.write_bytes((CASES / "nfet_01v8_lvt_tt.npz").read_bytes()[:5000])
    with pytest.raises(TableError, match="unreadable"):
        DeviceTable.load("nfet_01v8_lvt", "tt", tmp_path)


def test_wrong_kit_is_refused_before_any_run(tmp_path):
    out = tmp_path / "out"
    with pytest.raises(devices.KitError, match="nokit"):
        tables.build(out, tables.SMALL, kit="nokit", work=tmp_path / "work")
    assert not out.exists()


def test_wrong_kit_on_the_command_line(tmp_path):
    run = subprocess.run([sys.executable, "-m", "rockbed", "tables", "--kit", "nokit",
                          "--out", str(tmp_path / "out"), "--grid", "small"],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 1
    assert "nokit" in run.stderr
    assert not (tmp_path / "out").exists()


def test_failed_ngspice_run_leaves_no_partial_table(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "keep.txt").write_text("left as it was\n")
    corners = [Corner("tt", "tt"), Corner("broken", "nosection")]
    with pytest.raises(TableError, match="ngspice failed"):
        tables.build(out, tables.SMALL, corners=corners, work=tmp_path / "work",
                     progress=lambda *a, **k: None)
    assert sorted(path.name for path in out.iterdir()) == ["keep.txt"]


FATAL_DECK = """* pfet_01v8_lvt at W 0.55 um, L 20 um, whose Pclm the ff models make negative
.lib {library} ff
xbad d g 0 0 sky130_fd_pr__pfet_01v8_lvt W=0.55 L=20 nf=1
vd d 0 -0.6
vg g 0 -0.5
.control
op
echo tables done
.endc
.end
"""


def test_fatal_model_check_fails_the_run(tmp_path):
    deck = tmp_path / "fatal.sp"
    deck.write_text(FATAL_DECK.format(library=devices.library_path()))
    with pytest.raises(TableError, match="ngspice failed"):
        tables.run_ngspice(deck, tmp_path)


def write_raw(path, names, rows, points=None, flags="real"):
    header = ["Title: test", "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    header.append("Binary:")
    path.write_bytes(("\n".join(header) + "\n").encode() + np.array(rows, dtype="<f8").tobytes())
    return path


def test_raw_reader_reads_names_and_values(tmp_path):
    path = write_raw(tmp_path / "a.raw", ["v(v-sweep)", "v(@m.x1.m[vth])"], [[0.0, 0.4], [1.0, 0.5]])
    names, data = tables.read_raw(path)
    assert names == ["v(v-sweep)", "@m.x1.m[vth]"]
    assert data.tolist() == [[0.0, 0.4], [1.0, 0.5]]


def test_raw_reader_reads_a_complex_plot(tmp_path):
    rows = [[1e3, 0.0, 2e-12, 3e-15]]
    path = write_raw(tmp_path / "a.raw", ["frequency", "i(vw1)"], rows, points=1, flags="complex")
    names, data = tables.read_raw(path, "complex")
    assert names == ["frequency", "i(vw1)"]
    assert data.tolist() == [[1e3 + 0j, 2e-12 + 3e-15j]]
    with pytest.raises(TableError, match="expected a real plot"):
        tables.read_raw(path)


@pytest.mark.parametrize("edit, words", [
    (lambda blob: blob[:-8], "values where"),
    (lambda blob: blob.replace(b"Binary:\n", b"Values:\n"), "no binary section"),
    (lambda blob: blob.replace(b"No. Variables: 2", b"No. Variables: 3"), "variables"),
    (lambda blob: blob.replace(b"No. Points: 2", b"No. Points: two"), "garbled header"),
    (lambda blob: blob.replace(b"Flags: real", b"Flags: complex"), "real plot"),
])
def test_garbled_raw_file_is_an_error(tmp_path, edit, words):
    path = write_raw(tmp_path / "a.raw", ["v(v-sweep)", "i(vs1)"], [[0.0, 1e-9], [1.0, 2e-9]])
    path.write_bytes(edit(path.read_bytes()))
    with pytest.raises(TableError, match=words):
        tables.read_raw(path)


def test_missing_raw_file_and_vector_are_errors(tmp_path):
    with pytest.raises(TableError, match="missing"):
        tables.read_raw(tmp_path / "none.raw")
    path = write_raw(tmp_path / "a.raw", ["v(v-sweep)", "i(vs1)"], [[0.0, 1e-9]])
    with pytest.raises(TableError, match="no vector i\\(vs2\\)"):
        tables.columns(path, ["i(vs1)", "i(vs2)"])


def test_lock_gives_seven_corners_and_four_temperatures():
    corners = tables.lock_corners()
    assert [(c.name, c.section) for c in corners] == [
        ("tt", "tt"), ("ss", "ss"), ("ff", "ff"), ("sf", "sf"), ("fs", "fs"), ("ll", "ll"), ("hh", "hh")]
    assert tables.lock_temps() == (-20, 27, 85, 125)


def test_native_lookup_keeps_to_its_side_of_the_bin_edge():
    # ngspice keeps the lower L bin to about 0.601 um, and the two bins do not meet
    points = [probe.Point("nfet_03v3_nvt", length, 5.0, -0.3, 0.6) for length in (0.6, 0.6015, 0.65)]
    direct = probe.operating_points(points, "tt", 27)
    assert direct[0]["id"] > 5 * direct[1]["id"]
    table = DeviceTable.load("nfet_03v3_nvt", "tt", FULL)
    assert relative(table.lookup("id", 0.6, 5.0, -0.3, 0.6, 27), direct[0]["id"]) < 0.01
    assert relative(table.lookup("id", 0.65, 5.0, -0.3, 0.6, 27), direct[2]["id"]) < 0.05
    with pytest.raises(TableError, match="L 0.605"):
        table.lookup("id", 0.605, 5.0, -0.3, 0.6, 27)


def test_full_grid_has_a_width_in_every_bin():
    for name, dev in devices.DEVICES.items():
        widths = tables.FULL.widths[name]
        for low, high in dev.w_bins:
            assert any(low <= width < high for width in widths), (name, low, high)
        lengths = tables.FULL.lengths[name]
        assert lengths[0] == dev.min_l and lengths[-1] == dev.max_l
