import subprocess
import sys
from pathlib import Path

import pytest

from rockbed.checks import prediction
from rockbed.checks.prediction import PredictionError, compare, main, read_predicted, read_simulated, worst

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "prediction"

BAD_SIMULATED = {
    "nan": "nan.txt:3: cannot read",
    "inf": "inf.txt:3: cannot read",
    "text": "text.txt:3: cannot read",
    "garbled": "garbled.txt:3: cannot read",
    "repeated": "repeated.txt:3: M1.gm given again",
    "empty": "no simulated figures",
}

BAD_PREDICTED = {
    "string_value": "not a number",
    "bool_value": "not a number",
    "null_value": "not a number",
    "nan_value": "not a finite number",
    "no_items": 'no "items"',
    "empty_items": 'no "items"',
    "list_items": 'no "items"',
    "spaced_name": "holds a space",
    "repeated": "given twice: M1.gm",
    "broken": "not readable as JSON",
    "empty": "not readable as JSON",
}


def rows_of(predicted, simulated, **options):
    return compare(read_predicted(CASES / predicted), read_simulated(CASES / simulated), **options)


def last_line(capsys):
    return capsys.readouterr().out.strip().splitlines()[-1]


def test_items_either_side_of_the_limit():
    rows = rows_of("limit.json", "limit.txt")
    assert len(rows) == 11
    for row in rows:
        assert row.ok == row.name.startswith("pass."), row


def test_tighter_limit_fails_what_the_default_passes():
    assert all(row.ok for row in rows_of("base.json", "base.txt"))
    rows = rows_of("base.json", "base.txt", limit=0.05)
    assert [row.name for row in rows if not row.ok] == ["pole.dominant", "zero.miller"]


@pytest.mark.parametrize("limit", [0.2, 0.15000001, 0, -0.1, float("nan"), True])
def test_limit_outside_range_is_refused(limit):
    with pytest.raises(ValueError):
        rows_of("base.json", "base.txt", limit=limit)


@pytest.mark.parametrize("case, name, error", [
    ("rising", "second", 0.09),
    ("falling", "first", 0.09),
    ("tie", "first", 0.05),
])
def test_worst_item(case, name, error):
    top = worst(rows_of(f"{case}.json", "order.txt"))
    assert top.name == name
    assert top.error == pytest.approx(error)


@pytest.mark.parametrize("case, name", [
    ("missing", "zero.miller"),
    ("zero", "pole.dominant"),
    ("sign_flip", "zero.miller"),
])
def test_unjudged_or_flipped_item_fails(case, name):
    rows = rows_of("base.json", f"{case}.txt")
    assert [row.name for row in rows if not row.ok] == [name]
    assert worst(rows).name == name


@pytest.mark.parametrize("case, words", sorted(BAD_SIMULATED.items()))
def test_bad_simulated_file_fails(case, words, capsys):
    path = CASES / f"{case}.txt"
    with pytest.raises(PredictionError, match=words):
        read_simulated(path)
    assert main([str(CASES / "base.json"), str(path)]) == 1
    assert last_line(capsys).startswith(f"PREDICTION FAIL: {path}")


@pytest.mark.parametrize("case, words", sorted(BAD_PREDICTED.items()))
def test_bad_predicted_file_fails(case, words, capsys):
    path = CASES / f"{case}.json"
    with pytest.raises(PredictionError, match=words):
        read_predicted(path)
    assert main([str(path), str(CASES / "base.txt")]) == 1
    assert last_line(capsys).startswith(f"PREDICTION FAIL: {path}")


def test_missing_files_fail(tmp_path):
    with pytest.raises(PredictionError):
        read_predicted(tmp_path / "none.json")
    with pytest.raises(PredictionError):
        read_simulated(tmp_path / "none.txt")
    assert main([str(tmp_path / "none.json"), str(CASES / "base.txt")]) == 1
    assert main([str(CASES / "base.json"), str(tmp_path / "none.txt")]) == 1


def test_command_line_pass_and_fail(capsys):
    assert main([str(CASES / "base.json"), str(CASES / "base.txt")]) == 0
    assert last_line(capsys) == "PREDICTION PASS (4 items, worst pole.dominant at 8.6 %)"

    assert main([str(CASES / "base.json"), str(CASES / "sign_flip.txt")]) == 1
    assert last_line(capsys) == "PREDICTION FAIL: zero.miller (1 of 4 items, limit 15 %)"

    assert main([str(CASES / "limit.json"), str(CASES / "limit.txt")]) == 1
    assert last_line(capsys).startswith(
        "PREDICTION FAIL: fail.over, fail.under, fail.negative.under, fail.small.over (4 of 11"
    )


def test_command_line_usage_and_crash_never_pass(monkeypatch, capsys):
    assert main([str(CASES / "base.json")]) == 2
    assert main([str(CASES / "base.json"), str(CASES / "base.txt"), "--limit", "0.2"]) == 2
    assert main([str(CASES / "base.json"), str(CASES / "base.txt"), "--limit", "high"]) == 2
    assert main(["--help"]) == 2

    def broken(*arguments, **options):
        raise RuntimeError("table lookup failed")

    monkeypatch.setattr(prediction, "compare", broken)
    assert main([str(CASES / "base.json"), str(CASES / "base.txt")]) == 2
    assert last_line(capsys) == "PREDICTION FAIL: RuntimeError: table lookup failed"


@pytest.mark.parametrize("simulated, code, start", [
    ("base.txt", 0, "PREDICTION PASS"),
    ("missing.txt", 1, "PREDICTION FAIL: zero.miller"),
])
def test_module_entry_point(simulated, code, start):
    files = [str(CASES / "base.json"), str(CASES / simulated)]
    command = [sys.executable, "-m", "rockbed.checks.prediction", *files]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == code
    assert result.stdout.strip().splitlines()[-1].startswith(start)


# f_L and the feedback chain's resistance

CHAIN_ITEMS = ["f_low_hz", "chain.r_ohm", "chain.r_reset_ohm"]


@pytest.mark.parametrize("case, failed", [
    ("over", CHAIN_ITEMS),
    ("under", CHAIN_ITEMS),
    ("inside_over", []),
    ("inside_under", []),
])
def test_chain_items_either_side_of_the_limit(case, failed):
    rows = rows_of("chain.json", f"chain_{case}.txt")
    assert [row.name for row in rows] == CHAIN_ITEMS
    assert [row.name for row in rows if not row.ok] == failed


def test_chain_item_left_out_of_the_run_fails(capsys):
    rows = rows_of("chain.json", "chain_missing.txt")
    assert [row.name for row in rows if not row.ok] == ["f_low_hz"]
    assert worst(rows).simulated is None
    assert main([str(CASES / "chain.json"), str(CASES / "chain_missing.txt")]) == 1
    output = capsys.readouterr().out
    assert "worst f_low_hz: no simulated value" in output
    assert output.strip().splitlines()[-1] == "PREDICTION FAIL: f_low_hz (1 of 3 items, limit 15 %)"


def test_garbled_chain_figure_fails(capsys):
    path = CASES / "chain_garbled.txt"
    with pytest.raises(PredictionError, match="chain_garbled.txt:2: cannot read"):
        read_simulated(path)
    assert main([str(CASES / "chain.json"), str(path)]) == 1
    assert last_line(capsys).startswith("PREDICTION FAIL:")


def test_predicted_f_low_is_the_hand_figure():
    from types import SimpleNamespace

    from rockbed.sizing import feedback

    # The case table at tt, 27 C, offset 0.58 V and 1 mV gives 2.80305e18 ohm an element and
    # 3.95906e-15 S for the input junction, so two elements give R = 1/(1/5.6061e18 + 3.95906e-15)
    # = 2.52574e14 ohm, and with C2 = 0.19994 pF f_L = 1/(2 pi R C2) = 3.15161 mHz.
    side = SimpleNamespace(context=(feedback.Elements(ROOT / "tests" / "cases" / "tables"),),
                           pseudo=feedback.Pseudo(2, 0.42, 20.0),
                           reset_rows=[{"corner": "tt", "vdd": 1.2, "temp": 27, "r_chain_ohm": 5e8}])
    items = feedback.typical_chain(side, 0.62, 1.9994e-13, "tt", 1.2, 27)
    assert items["f_low_hz"] == pytest.approx(3.15161e-3, rel=1e-4)
    assert items["chain.r_ohm"] == pytest.approx(2.52574e14, rel=1e-4)
    assert items["chain.r_reset_ohm"] == 5e8


def test_prediction_again_holds_the_chain_items(tmp_path):
    sizing = ROOT / "build" / "preamp" / "sizing.json"
    out = tmp_path / "predicted.json"
    command = [sys.executable, "-m", "rockbed.sizing.preamp", str(sizing), "--again", "--predicted", str(out)]
    subprocess.run(command, cwd=ROOT, check=True, capture_output=True)
    predicted = read_predicted(out)
    assert set(CHAIN_ITEMS) <= set(predicted)
    assert 1e-4 < predicted["f_low_hz"] < 20
    assert predicted["chain.r_reset_ohm"] < predicted["chain.r_ohm"]


def test_prediction_again_refuses_a_sizing_without_the_chain(tmp_path):
    import json

    sizing = json.loads((ROOT / "build" / "preamp" / "sizing.json").read_text())
    del sizing["pseudoresistor"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    command = [sys.executable, "-m", "rockbed.sizing.preamp", str(path), "--again", "--predicted",
               str(tmp_path / "predicted.json")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "prediction failed" in result.stderr
    assert not (tmp_path / "predicted.json").exists()
