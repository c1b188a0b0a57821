import math
import shutil

import pytest

from rockbed.study import mc
from rockbed.study.mc import MismatchError

CASES = mc.ROOT / "tests" / "cases" / "mc"
LIMITS = CASES / "limits.toml"
GAIN = {"name": "gain_mc", "figure": "ac.gain_db", "min": 39, "max": 41, "unit": "dB", "samples": 2}
OFFSET = {"name": "offset_sigma", "figure": "op.vout_offset_mv", "unit": "mV", "samples": 2, "statistic": "sigma"}


@pytest.fixture
def case(tmp_path):
    """A copy of the small run, its kit, cells, sizing and sign-off values, free to be spoilt."""
    shutil.copytree(CASES, tmp_path / "mc")
    return tmp_path / "mc"


def build(case, first=None):
    return mc.build(case / "run", case / "doc" / "preamp_mc.md", case / "doc" / "preamp_mc", first,
                    case / "signoff_values.csv", case / "sizing.json", case / "cells", LIMITS)


# statistics

def test_sigma_is_over_n_minus_one():
    figures = mc.statistics([1.0, 2.0, 3.0, 4.0])
    assert figures["mean"] == 2.5
    assert figures["sigma"] == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert figures["count"] == 4


def test_least_and_greatest_in_both_orders():
    for values in ([1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 3.0, 1.0]):
        figures = mc.statistics(values)
        assert (figures["least"], figures["greatest"]) == (1.0, 3.0)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")]])
def test_too_few_or_not_finite_values_fail(values):
    with pytest.raises(MismatchError):
        mc.statistics(values)


# margins

def test_margins_just_inside_each_limit():
    found = mc.margins({"mean": 40.0, "sigma": 0.5}, GAIN)
    assert found == {"min": pytest.approx(2.0), "max": pytest.approx(2.0)}
    assert mc.margins({"mean": 39.001, "sigma": 0.1}, GAIN)["min"] == pytest.approx(0.01)
    assert mc.margins({"mean": 40.999, "sigma": 0.1}, GAIN)["max"] == pytest.approx(0.01)


def test_margins_just_past_each_limit_are_negative():
    assert mc.margins({"mean": 38.999, "sigma": 0.1}, GAIN)["min"] == pytest.approx(-0.01)
    assert mc.margins({"mean": 41.001, "sigma": 0.1}, GAIN)["max"] == pytest.approx(-0.01)


def test_margins_need_a_spread():
    with pytest.raises(MismatchError, match="sigma"):
        mc.margins({"mean": 40.0, "sigma": 0.0}, GAIN)
    assert mc.margins({"mean": 0.1, "sigma": 0.0}, OFFSET) == {}


# reading the run

def test_rows_and_values_of_the_case():
    rows = mc.sampled_rows(LIMITS)
    assert [row["name"] for row in rows] == ["gain_mc", "offset_sigma"]
    assert mc.benches(rows) == ["ac", "op"]
    values = mc.read_values(CASES / "run" / "spec" / "values.csv")
    assert mc.table_samples(values, GAIN, 4) == ["40.128521316", "40.122658326", "40.131", "40.119"]
    assert mc.log_samples(CASES / "run", OFFSET, 4) == ["6.000000000e-01", "-2.000000000e-01", "9.000000000e-01",
                                                        "-5.000000000e-01"]
    assert mc.seeds(CASES / "run", ["ac", "op"], 4) == [1, 2, 3, 4]


def test_a_missing_sample_fails(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if "sample 3" not in line))
    with pytest.raises(MismatchError, match=r"1 of 4 samples have no value \(3\)"):
        mc.table_samples(mc.read_values(values), GAIN, 4)
    shutil.rmtree(case / "run" / "spec" / "op" / "tt_sample_2")
    with pytest.raises(MismatchError, match=r"no value \(2\)"):
        mc.log_samples(case / "run", OFFSET, 4)


def test_a_sample_beyond_the_count_or_twice_fails(case):
    values = mc.read_values(CASES / "run" / "spec" / "values.csv")
    with pytest.raises(MismatchError, match="beyond 3"):
        mc.table_samples(values, GAIN, 3)
    with pytest.raises(MismatchError, match="a second time"):
        mc.table_samples(values + [dict(values[1])], GAIN, 4)


@pytest.mark.parametrize("text", ["", "row,where,value,unit\n", "row,where,unit\ngain_mc,tt sample 1,dB\n"])
def test_an_empty_or_short_table_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(MismatchError):
        mc.read_values(path)


@pytest.mark.parametrize("value", ["forty", "nan", "inf", ""])
def test_a_garbled_value_fails(case, value):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("40.131", value))
    with pytest.raises(MismatchError, match="sample 3"):
        mc.table_samples(mc.read_values(values), GAIN, 4)


def test_a_value_in_another_unit_fails(case):
    values = case / "run" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("40.131,dB", "40.131,mdB"))
    with pytest.raises(MismatchError, match="mdB"):
        mc.table_samples(mc.read_values(values), GAIN, 4)


@pytest.mark.parametrize("log", ["No. of Data Rows : 1\n", "vout_offset_mv = 1.0\nvout_offset_mv = 2.0\n",
                                 "vout_offset_mv = nan\n", "vout_offset_mv = \n"])
def test_a_garbled_or_missing_log_line_fails(case, log):
    (case / "run" / "spec" / "op" / "tt_sample_4" / "run.log").write_text(log)
    with pytest.raises(MismatchError):
        [mc.number(text, "log") for text in mc.log_samples(case / "run", OFFSET, 4)]


def test_seeds_that_differ_between_benches_fail(case):
    deck = case / "run" / "spec" / "ac" / "tt_sample_2" / "run.sp"
    deck.write_text(deck.read_text().replace("seed=2", "seed=7"))
    with pytest.raises(MismatchError, match="sample 2"):
        mc.seeds(case / "run", ["ac", "op"], 4)


# samples against sign-off

def test_printed_precision():
    assert mc.same_as_printed("40.128521316", "40.1285213")
    assert mc.same_as_printed("7313.787", "7.313787e+03")
    assert not mc.same_as_printed("40.128521316", "40.128521416")
    assert not mc.same_as_printed("40.1285213", "40.1285215")
    with pytest.raises(MismatchError):
        mc.same_as_printed("40.1", "garbled")


def test_the_case_agrees_with_sign_off():
    texts = {"gain_mc": ["40.128521316", "40.122658326", "40.131", "40.119"],
             "offset_sigma": ["0.6", "-0.2", "0.9", "-0.5"]}
    compared, left = mc.compare_with_signoff(texts, CASES / "signoff_values.csv", [GAIN, OFFSET], 2)
    assert compared == ["gain_mc", "offset_sigma"] and left == []
    compared, left = mc.compare_with_signoff(texts, CASES / "signoff_values.csv", [GAIN, OFFSET], 1)
    assert compared == ["gain_mc"] and left == ["offset_sigma (sign-off's sigma is of 2 samples)"]


def test_a_changed_sample_fails_against_sign_off():
    texts = {"gain_mc": ["40.128521316", "40.122659326"], "offset_sigma": ["0.6", "-0.2"]}
    with pytest.raises(MismatchError, match="gain_mc sample 2"):
        mc.compare_with_signoff(texts, CASES / "signoff_values.csv", [GAIN, OFFSET], 2)
    texts = {"gain_mc": ["40.128521316", "40.122658326"], "offset_sigma": ["0.6", "-0.3"]}
    with pytest.raises(MismatchError, match="offset_sigma"):
        mc.compare_with_signoff(texts, CASES / "signoff_values.csv", [GAIN, OFFSET], 2)


def test_a_sign_off_file_without_the_samples_fails(case):
    values = case / "signoff_values.csv"
    values.write_text(values.read_text().replace("gain_mc,tt sample 2", "gain_mc,tt sample 5"))
    with pytest.raises(MismatchError, match="sample"):
        mc.compare_with_signoff({"gain_mc": ["40.128521316", "40.122658326"]}, values, [GAIN], 2)


# offset from the kit's threshold mismatch

def kit():
    global_text = (CASES / "kit" / "models_global.spice").read_text()
    fet_text = (CASES / "kit" / "models_fet.spice").read_text()
    return global_text, fet_text


def netlists():
    return {cell: (CASES / "cells" / f"{cell}.spice").read_text() for cell in ("preamp_pair", "preamp_ota")}


def test_matching_constants_of_the_case_kit():
    assert mc.matching_constant(*kit(), "nfet_01v8_lvt") == 5e-3
    assert mc.matching_constant(*kit(), "pfet_01v8_lvt") == 1e-2


@pytest.mark.parametrize("old, new", [("/sqrt(l*w*mult)}", "/sqrt(l*w)}"),
                                      ("+ delvto", "+ mulu0 = {1+AGAUSS(0,1.0,1)}\n+ delvto"),
                                      (".ends sky130_fd_pr__nfet_01v8_lvt", "")])
def test_a_kit_that_draws_mismatch_otherwise_fails(old, new):
    global_text, fet_text = kit()
    with pytest.raises(MismatchError):
        mc.matching_constant(global_text, fet_text.replace(old, new, 1), "nfet_01v8_lvt")


def test_offset_estimate_at_one_point():
    # Worked out apart from the code: a pair finger is 5 mV um / sqrt(50 x 2 um2) = 0.5 mV, two a side
    # and two sides give 0.5 mV again. A load finger is 10 mV um / sqrt(100 x 4) = 0.5 mV, both sides
    # 0.7071 mV, times gm 50 / 100 uS is 0.3536 mV. The second stage is 0.5 mV beside 2 x sqrt(1 + 1) mV
    # of sink and bias diode, 2.8723 mV at the first stage's output, over a gain of 100 uS / 1 uS.
    # Input 0.61305 mV, and A = 100 x 100, so the output is 0.61305 x 1e4 / 10001 = 0.61298 mV.
    global_text, fet_text = kit()
    constants = {kind: mc.matching_constant(global_text, fet_text, device) for kind, device in mc.DEVICES.items()}
    points = mc.json.loads((CASES / "sizing.json").read_text())["typical"]["points"]
    estimate = mc.offset_estimate(constants, netlists(), points)
    assert estimate["pair_term"] == pytest.approx(0.5e-3, rel=1e-9)
    assert estimate["load_term"] == pytest.approx(0.35355e-3, rel=1e-4)
    assert estimate["second_term"] == pytest.approx(0.028723e-3, rel=1e-4)
    assert estimate["first_gain"] == pytest.approx(100) and estimate["second_gain"] == pytest.approx(100)
    assert estimate["input_sigma"] == pytest.approx(0.61305e-3, rel=1e-4)
    assert estimate["output_sigma"] == pytest.approx(0.61298e-3, rel=1e-4)
    assert len(estimate["pair"]["inp"]["devices"]) == 2 and len(estimate["load"]["output"]["devices"]) == 1
    doubled = mc.offset_estimate(constants, netlists(), points, mismatch_factor=2.0)
    assert doubled["output_sigma"] == pytest.approx(2 * estimate["output_sigma"])


def test_a_simulated_netlist_with_other_fingers_fails():
    global_text, fet_text = kit()
    constants = {kind: mc.matching_constant(global_text, fet_text, device) for kind, device in mc.DEVICES.items()}
    points = mc.json.loads((CASES / "sizing.json").read_text())["typical"]["points"]
    estimate = mc.offset_estimate(constants, netlists(), points)
    simulated = (CASES / "run" / "spec" / "op" / "tt_sample_1" / "cells.spice").read_text()
    mc.check_simulated(simulated, netlists(), estimate)
    merged = simulated.replace("w=50 l=2\nX2", "w=100 l=2\nX2", 1)
    with pytest.raises(MismatchError, match="nfet of 50 / 2"):
        mc.check_simulated(merged, netlists(), estimate)
    with pytest.raises(MismatchError, match="multiplier"):
        mc.check_simulated(simulated.replace("w=25 l=1", "w=25 l=1 m=2", 1), netlists(), estimate)


def test_a_deck_without_mismatch_fails(case):
    deck = case / "run" / "spec" / "op" / "tt_sample_1" / "run.sp"
    deck.write_text(deck.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    with pytest.raises(MismatchError, match="no mismatch"):
        mc.deck_includes(deck)


# the document

def test_limits_in_view_just_inside_and_just_outside():
    assert mc.limits_in_view(GAIN, (39.0, 41.0)) == (["min", "max"], [])
    assert mc.limits_in_view(GAIN, (39.001, 40.999)) == ([], ["min", "max"])
    assert mc.limits_in_view(GAIN, (38.0, 40.0)) == (["min"], ["max"])
    assert mc.limits_in_view(OFFSET, (-1.0, 1.0)) == ([], [])


def test_the_case_document(case):
    ratio, inside = build(case)
    assert inside and ratio == pytest.approx(0.658281 / 0.61298, rel=1e-4)
    text = (case / "doc" / "preamp_mc.md").read_text()
    assert text.startswith("# Preamplifier mismatch over 4 samples\n\nGenerated by `make mc`")
    assert "| gain_mc (dB) | at least 39, at most 41 | 4 | 40.1253 | 0.0055 | 40.1190 | 40.1310 | 206.0 | 160.1 |" \
        in text
    assert "| gain_mc, 1 to 2 | at least 39, at most 41 | 2 |" in text
    assert "seeds 1 to 4" in text
    assert "agree to the printed precision, for gain_mc, offset_sigma." in text
    assert "| simulated over estimated | 1.074 |" in text and "it is inside" in text
    for row in ("gain_mc", "offset_sigma"):
        png = case / "doc" / "preamp_mc" / f"{row}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert f"![{row}](preamp_mc/{row}.png)" in text


def test_the_document_says_when_sign_off_values_are_missing(case):
    (case / "signoff_values.csv").unlink()
    build(case)
    assert "No sign-off values were found" in (case / "doc" / "preamp_mc.md").read_text()


def test_a_doubled_estimate_fails_the_offset_comparison(case):
    deck = case / "run" / "spec" / "op" / "tt_sample_1" / "run.sp"
    deck.write_text(deck.read_text().replace("mismatch_factor=1", "mismatch_factor=2"))
    ratio, inside = build(case)
    assert not inside and ratio == pytest.approx(0.658281 / 1.22597, rel=1e-4)
    assert "it is outside" in (case / "doc" / "preamp_mc.md").read_text()
    with pytest.raises(SystemExit, match="FAIL offset sigma"):
        mc.main(["doc", "--run", str(case / "run"), "--out", str(case / "doc" / "preamp_mc.md"),
                 "--figures", str(case / "doc" / "preamp_mc"), "--signoff-values", str(case / "signoff_values.csv"),
                 "--sizing", str(case / "sizing.json"), "--cells", str(case / "cells"), "--limits", str(LIMITS)])


def test_a_schematic_run_or_a_short_run_fails(case):
    sim = case / "run" / "sim.txt"
    sim.write_text(sim.read_text().replace("Extracted netlists", "Schematic of preamp"))
    with pytest.raises(MismatchError, match="schematic"):
        build(case)
    with pytest.raises(MismatchError, match="samples 1 to 5"):
        build(case, first=5)


def test_a_run_without_its_record_fails(case):
    (case / "run" / "run.json").unlink()
    with pytest.raises(MismatchError, match="run record"):
        build(case)


def test_a_run_of_one_sample_is_refused():
    with pytest.raises(MismatchError, match="no sigma"):
        mc.run(1, 1, "build/unused", LIMITS)
