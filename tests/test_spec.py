import math
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from rockbed.spec import SpecError, limits, load, main

ROOT = Path(__file__).resolve().parents[1]
SPECS = ROOT / "specs"
DELETE = object()


def shipped(block):
    return yaml.safe_load((SPECS / f"{block}.yaml").read_text())


def edited(tmp_path, block, keys, value):
    data = shipped(block)
    *parents, last = keys
    node = data
    for key in parents:
        node = node[key]
    if value is DELETE:
        del node[last]
    else:
        node[last] = value
    path = tmp_path / f"{block}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


def written(tmp_path, text):
    path = tmp_path / "case.yaml"
    path.write_text(text)
    return path


def refused(path, *words):
    with pytest.raises(SpecError) as caught:
        load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}: "), message
    for word in words:
        assert word in message, message
    return message


# Shipped specifications

def test_preamp_loads():
    spec = load(SPECS / "preamp.yaml")
    assert spec["kit"] == "sky130A"
    assert spec["targets"]["gain_ratio"] == 100
    assert spec["targets"]["f_high_centre_hz"] == 7750
    assert spec["targets"]["pseudoresistor_min_ohm"] == 6e10
    assert spec["choices"]["ota"]["pair_polarity"] == ["nfet", "pfet"]
    assert spec["choices"]["pseudoresistor"]["elements"] == (2, 4)
    assert spec["choices"]["capacitors"]["c2_units_min"] == 2
    assert list(spec["ports"]) == ["vdd", "vss", "vin", "vinref", "vref", "ibias", "rst", "out"]


def test_por_loads():
    spec = load(SPECS / "por.yaml")
    assert spec["targets"]["release_v"] == (0.90, 1.05)
    assert spec["targets"]["hysteresis_mv"] == (30, 100)
    assert spec["choices"]["current_source"]["device"] == "nfet_03v3_nvt"
    assert spec["ports"]["resetb"]["direction"] == "output"


def test_command_line_on_both_specs():
    run = subprocess.run(
        [sys.executable, "-m", "rockbed.spec", "specs/preamp.yaml", "specs/por.yaml"],
        cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines() == ["specs/preamp.yaml: ok", "specs/por.yaml: ok"]


def test_command_line_fails_on_any_error(tmp_path, capsys):
    bad = edited(tmp_path, "por", ["kit"], "nokit")
    assert main([str(SPECS / "por.yaml"), str(bad)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].endswith("por.yaml: ok")
    assert lines[1].startswith(f"{bad}: kit: ")
    assert len(lines) == 2


# Reading

def test_garbled_yaml(tmp_path):
    path = written(tmp_path, "block: preamp\ntargets: [1, 2\nkit: sky130A\n")
    refused(path, "not readable as YAML", "line")


def test_key_given_twice(tmp_path):
    path = written(tmp_path, "block: por\nkit: sky130A\nkit: sky130A\n")
    refused(path, "'kit' is given twice", "line 3")


def test_top_level_must_be_a_table(tmp_path):
    refused(written(tmp_path, "- block\n- kit\n"), "top level", "not a table of keys")


def test_empty_file(tmp_path):
    refused(written(tmp_path, "# nothing\n"), "top level: is empty")


def test_missing_file(tmp_path):
    refused(tmp_path / "absent.yaml", "cannot be read")


# Keys

def test_unknown_top_level_key(tmp_path):
    refused(edited(tmp_path, "preamp", ["colour"], "blue"), ": colour: unknown key")


@pytest.mark.parametrize("block, keys", [
    ("preamp", ["targets", "tial_ua"]),
    ("preamp", ["choices", "pseudoresistor", "colour"]),
    ("preamp", ["ports", "vin", "pin"]),
    ("por", ["choices", "mirror", "width_um"]),
])
def test_unknown_nested_key(tmp_path, block, keys):
    refused(edited(tmp_path, block, keys, 1), ": " + ".".join(keys) + ": unknown key")


@pytest.mark.parametrize("block, keys", [
    ("preamp", ["block"]),
    ("preamp", ["targets", "psrr_db"]),
    ("preamp", ["choices", "ota", "length_um", "tail"]),
    ("por", ["choices", "reference_diode", "device"]),
])
def test_missing_key(tmp_path, block, keys):
    refused(edited(tmp_path, block, keys, DELETE), ": " + ".".join(keys) + ": missing")


def test_unknown_block(tmp_path):
    refused(edited(tmp_path, "por", ["block"], "bandgap"), "block: 'bandgap' is not one of preamp, por")


# Types

@pytest.mark.parametrize("block, keys, value, words", [
    ("preamp", ["targets", "current_ua", "tail"], "six", "'six' is not a number"),
    ("preamp", ["targets", "psrr_db"], True, "True is not a number"),
    ("preamp", ["choices", "pseudoresistor", "elements"], [2.0, 4], "elements[0]: 2.0 is not a whole number"),
    ("preamp", ["choices", "reset_switch", "length_um"], 1.0, "1.0 is not a list"),
    ("preamp", ["choices", "ota", "rz_gm2"], [2, 4, 6], "is not a range [low, high]"),
    ("preamp", ["ports", "vin", "direction"], "sideways", "'sideways' is not one of input, output, supply"),
    ("preamp", ["ports", "vin", "meaning"], "", "is not a text"),
    ("preamp", ["targets"], [1, 2], "targets: [1, 2] is not a table of keys"),
    ("por", ["ports"], {}, "ports: is empty"),
    ("por", ["targets"], None, "targets: is empty"),
    ("preamp", ["choices", "ota", "pair_polarity"], ["nfet", "nfet"], "pair_polarity[1]: 'nfet' is listed twice"),
    ("preamp", ["choices", "pseudoresistor", "gate_node"], ["vdd", "vin"], "gate_node[1]: 'vin' is not one of"),
])
def test_wrong_type(tmp_path, block, keys, value, words):
    refused(edited(tmp_path, block, keys, value), words)


# Ranges, at each end and just past it

RANGE_CASES = [
    # plain number
    ("preamp", ["targets", "f_high_centre_hz"], 1000, None),
    ("preamp", ["targets", "f_high_centre_hz"], 999, "999 is outside 1000 to 20000"),
    ("preamp", ["targets", "f_high_centre_hz"], 20000, None),
    ("preamp", ["targets", "f_high_centre_hz"], 20001, "20001 is outside 1000 to 20000"),
    # range of numbers
    ("por", ["targets", "release_v"], [0.5, 1.05], None),
    ("por", ["targets", "release_v"], [0.49, 1.05], "release_v[0]: 0.49 is outside 0.5 to 1.32"),
    ("por", ["targets", "release_v"], [0.9, 1.32], None),
    ("por", ["targets", "release_v"], [0.9, 1.33], "release_v[1]: 1.33 is outside 0.5 to 1.32"),
    # range of counts
    ("preamp", ["choices", "pseudoresistor", "elements"], [1, 4], None),
    ("preamp", ["choices", "pseudoresistor", "elements"], [0, 4], "0 is outside 1 to 10"),
    ("preamp", ["choices", "pseudoresistor", "elements"], [2, 10], None),
    ("preamp", ["choices", "pseudoresistor", "elements"], [2, 11], "11 is outside 1 to 10"),
    # lvt length
    ("preamp", ["choices", "reset_switch", "length_um"], [0.35, 20], None),
    ("preamp", ["choices", "reset_switch", "length_um"], [0.34, 20], "under the kit minimum of 0.35 um"),
    ("preamp", ["choices", "reset_switch", "length_um"], [0.35, 20.01], "over the longest modelled L of 20 um"),
    # native length
    ("por", ["choices", "current_source", "length_um"], [0.5, 0.9], None),
    ("por", ["choices", "current_source", "length_um"], [0.49, 0.9], "under the kit minimum of 0.5 um"),
    ("por", ["choices", "current_source", "length_um"], [0.5, 0.91], "over the longest modelled L of 0.9 um"),
    # width per finger
    ("preamp", ["choices", "pseudoresistor", "width_um"], [0.42, 100], None),
    ("preamp", ["choices", "pseudoresistor", "width_um"], [0.41, 0.42], "0.41 um is outside 0.42 to 100 um"),
    ("preamp", ["choices", "pseudoresistor", "width_um"], [0.42, 100.01], "100.01 um is outside 0.42 to 100 um"),
]


@pytest.mark.parametrize("block, keys, value, error", RANGE_CASES)
def test_range_limits(tmp_path, block, keys, value, error):
    path = edited(tmp_path, block, keys, value)
    if error is None:
        load(path)
    else:
        refused(path, ": " + ".".join(str(key) for key in keys), error)


def test_message_names_file_and_key_path(tmp_path):
    path = edited(tmp_path, "preamp", ["targets", "f_high_centre_hz"], 75000)
    assert refused(path) == f"{path}: targets.f_high_centre_hz: 75000 is outside 1000 to 20000"


def test_range_low_above_high(tmp_path):
    path = edited(tmp_path, "preamp", ["choices", "pseudoresistor", "elements"], [4, 2])
    refused(path, "choices.pseudoresistor.elements: low end 4 is above high end 2")


# Kit and devices

def test_wrong_kit(tmp_path):
    refused(edited(tmp_path, "preamp", ["kit"], "nokit"), "kit: 'nokit' is not the kit sky130A")


@pytest.mark.parametrize("block, keys, name", [
    ("preamp", ["choices", "pseudoresistor", "device"], "pfet_01v8_hvt"),
    ("preamp", ["choices", "reset_switch", "device"], "sky130_fd_pr__pfet_01v8_lvt"),
    ("por", ["choices", "mirror", "device"], "nfet_05v0_nvt"),
])
def test_device_outside_the_set(tmp_path, block, keys, name):
    refused(edited(tmp_path, block, keys, name), ".".join(keys), "is not in the device set")


def test_capacitor_must_be_the_mim_unit(tmp_path):
    path = edited(tmp_path, "preamp", ["choices", "capacitors", "device"], "nfet_01v8_lvt")
    refused(path, "choices.capacitors.device", "is not one of cap_mim_m3_1")


@pytest.mark.parametrize("block, keys", [
    ("preamp", ["choices", "ota", "length_um", "input_pair"]),
    ("por", ["choices", "reference_diode", "length_um"]),
])
def test_length_under_project_minimum(tmp_path, block, keys):
    # nfet_01v8_lvt has a kit minimum of 0.15 um, so 0.3 um passes the kit and fails the project
    path = edited(tmp_path, block, keys, [0.3, 20])
    refused(path, ".".join(keys) + "[0]", "nfet_01v8_lvt: L 0.3 um is under the project minimum of 0.35 um")


def test_ota_length_holds_for_both_polarities(tmp_path):
    # the pfet has no model under 0.35 um, so a role open to both is held to it
    path = edited(tmp_path, "preamp", ["choices", "ota", "devices"], ["pfet_01v8_lvt"])
    data = yaml.safe_load(path.read_text())
    data["choices"]["ota"]["length_um"]["tail"] = [0.2, 20]
    path.write_text(yaml.safe_dump(data))
    refused(path, "choices.ota.length_um.tail[0]", "pfet_01v8_lvt: L 0.2 um is under the kit minimum")


# Locked limits

def test_limits_read_in_place():
    rows = {row["name"]: row for row in limits("preamp")["spec"]}
    assert (rows["f_high"]["min"], rows["f_high"]["max"]) == (5000, 12000)
    assert rows["supply_current"]["max"] == 12
    assert {row["name"] for row in limits("por")["spec"]} == {"trip_level", "hysteresis", "quiescent_current"}


# Each target beside the lock figure of the same meaning, with the conversion to its unit
SAME_MEANING = {
    "preamp": [
        (["gain_ratio"], "ac.gain_db", lambda ratio: 20 * math.log10(ratio)),
        (["f_high_centre_hz"], "ac.fh_hz", None),
        (["noise_uvrms", "total"], "noise.vin_rms_uv", None),
        (["supply_current_ua"], "op.idd_ua", None),
        (["psrr_db"], "psrr.psrr_db", None),
        (["area_um2"], "preamp.area_um2", None),
    ],
    "por": [
        (["release_v"], "ramp.trip_rise_v", None),
        (["hysteresis_mv"], "dip.hysteresis_mv", None),
        (["quiescent_max_ua"], "quiescent.iq_ua", None),
    ],
}


@pytest.mark.parametrize("block", sorted(SAME_MEANING))
def test_targets_do_not_restate_lock_limits(block):
    targets = load(SPECS / f"{block}.yaml")["targets"]
    rows = limits(block)["spec"]
    for keys, figure, convert in SAME_MEANING[block]:
        value = targets
        for key in keys:
            value = value[key]
        values = value if isinstance(value, tuple) else (value,)
        if convert:
            values = tuple(convert(item) for item in values)
        matching = [row for row in rows if row["figure"] == figure]
        assert matching, figure
        bounds = [row[end] for row in matching for end in ("min", "max") if end in row]
        for item in values:
            assert not any(math.isclose(item, bound) for bound in bounds), (keys, item, figure)
