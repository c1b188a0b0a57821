import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from rockbed.netlist import render_benches, render_cells
from rockbed.sizing import preamp
from test_openloop_bench import kit_library, printed_figures
from test_preamp_benches import WELL_DIODE, corner_params

ROOT = Path(__file__).resolve().parent.parent
SIZING = ROOT / "build" / "preamp" / "sizing.json"
PATCH = ROOT / "tests" / "faults" / "cf_double.patch"
CELLS = ("preamp_pair", "preamp_c1", "preamp_ota", "preamp_c2", "preamp_pseudo", "preamp_pseudo_ref",
         "preamp_reset", "preamp")


def patched_module(tmp_path):
    copy = tmp_path / "rockbed" / "sizing" / "preamp.py"
    copy.parent.mkdir(parents=True)
    shutil.copy(ROOT / "rockbed" / "sizing" / "preamp.py", copy)
    run = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    spec = importlib.util.spec_from_file_location("rockbed.sizing.preamp_cf_double", copy)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def ac_gain(folder, sizing):
    cells = render_cells(sizing)
    (folder / "cells.spice").write_text("".join(cells[name] for name in CELLS))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset numdgt=10\n")
    title, body = render_benches(sizing)["ac"].split("\n", 1)
    params = " ".join(f"{name}={value}" for name, value in corner_params("tt").items())
    deck = "\n".join([title, kit_library(), ".temp 27", ".param vdd=1.2", f".param {params}",
                      f'.include "{WELL_DIODE}"', ".include cells.spice", body])
    (folder / "ac.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return printed_figures(run.stdout)["gain_db"]


def test_cf_double_halves_the_gain_on_the_schematic(tmp_path):
    sizing = json.loads(SIZING.read_text())
    module = patched_module(tmp_path)
    written = tmp_path / "patched" / "sizing.json"
    module.write_sizing(written, json.loads(SIZING.read_text()))
    patched = json.loads(written.read_text())
    assert patched["c2"]["units"] == 2 * sizing["c2"]["units"]
    assert {key: value for key, value in patched.items() if key != "c2"} == \
        {key: value for key, value in sizing.items() if key != "c2"}

    (tmp_path / "clean").mkdir()
    (tmp_path / "fault").mkdir()
    clean, fault = ac_gain(tmp_path / "clean", sizing), ac_gain(tmp_path / "fault", patched)
    # twice C2 is 6 dB less gain, well under the 39 dB row, which the clean schematic meets
    assert clean >= 39
    assert fault == pytest.approx(clean - 6.02, abs=0.3)
    assert fault < 39


def test_clean_writer_keeps_c2(tmp_path):
    sizing = json.loads(SIZING.read_text())
    written = tmp_path / "sizing.json"
    preamp.write_sizing(written, json.loads(SIZING.read_text()))
    assert json.loads(written.read_text()) == sizing
