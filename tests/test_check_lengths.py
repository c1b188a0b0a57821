from pathlib import Path

import pytest

from rockbed.checks.lengths import check_netlist, main

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "lengths"

FAILS = {
    "nfet_lvt_short": "under the project minimum",
    "nfet_lvt_kit_short": "under the kit minimum",
    "pfet_lvt_short": "under the kit minimum",
    "native_short": "under the kit minimum",
    "native_long": "over the longest",
    "lvt_long": "over the longest",
    "narrow_finger": "width per finger 0.415",
    "wide_finger": "width per finger 100.5",
    "outside_set": "not in the specification's device set",
    "garbled_size": "unparsed size",
    "no_length": "has no L",
}


def test_every_limit_met_exactly_passes(capsys):
    failures, count = check_netlist(CASES / "limits_pass.spice")
    assert failures == []
    assert count == 7
    assert main([str(CASES / "limits_pass.spice")]) == 0
    assert capsys.readouterr().out.strip().endswith("PASS: 7 kit devices in 1 netlists")


@pytest.mark.parametrize("case, words", sorted(FAILS.items()))
def test_each_case_just_past_a_limit_fails(case, words, capsys):
    path = CASES / f"{case}.spice"
    failures, count = check_netlist(path)
    assert count == 1
    assert len(failures) == 1 and words in failures[0], failures
    assert f"{path}:3" in failures[0]
    assert main([str(CASES / "limits_pass.spice"), str(path)]) == 1
    assert "check-lengths FAIL" in capsys.readouterr().out


def test_missing_netlist_fails(tmp_path):
    assert main([str(tmp_path / "none.spice")]) == 1


def test_no_netlist_or_no_device_fails(tmp_path):
    assert main([]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.end\n")
    assert main([str(empty)]) == 1


def test_committed_cells_pass():
    assert main(sorted(str(path) for path in (ROOT / "cells").glob("*.spice"))) == 0
