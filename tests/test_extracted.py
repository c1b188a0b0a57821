import json
from pathlib import Path

import pytest

from rockbed.extracted import (ExtractedError, main, measure, probe_subckt, read_values, run_section,
                               section_rows)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "extracted"
FLAT = CASES / "preamp_flat.spice"
WIRED = CASES / "preamp_flat_wired.spice"
SIZING = {"vref": 0.62, "reference_a": 5e-7,
          "network": {"rows": [{"corner": "tt", "vdd": 1.2, "temp": 27}, {"corner": "tt", "vdd": 1.08, "temp": 85}]}}


def flat_text():
    return FLAT.read_text()


# the block netlist

def test_probe_brings_inn_out_and_keeps_the_body():
    block, ports = probe_subckt(flat_text())
    lines = block.splitlines()
    assert lines[0] == ".subckt preamp_probe vdd vss vin vinref vref ibias rst out inn"
    assert lines[-1] == ".ends preamp_probe"
    # the continuation line is joined to its device
    assert "X3 n1 vdd inn out sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20" in lines
    assert len(lines) == 2 + 11
    assert ports == ["vdd", "vss", "vin", "vinref", "vref", "ibias", "rst", "out"]


@pytest.mark.parametrize("old, new, message", [
    (".subckt preamp ", ".subckt preamp_top ", "0 .subckt preamp lines"),
    (".ends preamp", "", "has no .ends"),
    (" rst out\n", " rst\n", "has no port out"),
    (" inn ", " inx ", "has no net inn"),
    (" rst out\n", " rst out vpr\n", "has the ports vdd vss vin vinref vref ibias rst out vpr"),
    (" vref ibias ", " ibias ", "has the ports vdd vss vin vinref ibias rst out"),
])
def test_netlist_without_a_needed_part_is_refused(old, new, message):
    text = flat_text()
    assert old in text
    with pytest.raises(ExtractedError, match=message):
        probe_subckt(text.replace(old, new))


def test_inn_only_in_a_comment_is_refused():
    text = flat_text().replace(" inn ", " inx ").replace(".ends", "* inn is named here only\n.ends")
    with pytest.raises(ExtractedError, match="has no net inn"):
        probe_subckt(text)


def test_second_block_is_refused():
    with pytest.raises(ExtractedError, match="2 .subckt preamp lines"):
        probe_subckt(flat_text() * 2)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractedError, match="no netlist"):
        measure(SIZING, tmp_path / "preamp.spice", CASES, tmp_path)


# the run's figures

def figures_text(skip=None, replace=None):
    lines = []
    for tag in ("tp27_v120", "tp27_v108"):
        for sign in ("plus", "minus"):
            lines += [f"cpar_{sign}_{tag} = 2.9E-16", f"c2_{sign}_{tag} = 1.9994E-13"]
    lines = [line for line in lines if not line.startswith(skip or "none")]
    if replace:
        lines = [line.replace(*replace) for line in lines]
    return "\n".join(["Circuit: * rockbed extracted Cpar, tt", *lines, "extracted cpar done"]) + "\n"


def test_figures_make_rows():
    rows = section_rows(read_values(figures_text(), "case"), "tt", [27], [1.08, 1.2], "case")
    assert [(row["vdd"], row["temp"]) for row in rows] == [(1.08, 27), (1.2, 27)]
    assert rows[0] == {"corner": "tt", "vdd": 1.08, "temp": 27, "cpar_plus_f": 2.9e-16, "cpar_minus_f": 2.9e-16,
                       "c2_f": 1.9994e-13}


@pytest.mark.parametrize("skip, replace, message", [
    ("cpar_minus_tp27_v108", None, "no figure 'cpar_minus_tp27_v108'"),
    ("c2_plus_tp27_v120", None, "no figure 'c2_plus_tp27_v120'"),
    (None, ("cpar_plus_tp27_v120 = 2.9E-16", "cpar_plus_tp27_v120 = 2.9E-16,0"), "unparsed line"),
    (None, ("cpar_plus_tp27_v120 = 2.9E-16", "cpar_plus_tp27_v120 = nan"), "cpar_plus_tp27_v120 is nan"),
    (None, ("c2_minus_tp27_v108 = 1.9994E-13", "c2_minus_tp27_v108 = -1.9994E-13"), "lone C2 reads"),
])
def test_garbled_or_missing_figure_fails(skip, replace, message):
    with pytest.raises(ExtractedError, match=message):
        section_rows(read_values(figures_text(skip, replace), "case"), "tt", [27], [1.08, 1.2], "case")


def test_failed_run_fails(tmp_path):
    block, ports = probe_subckt(flat_text().replace("sky130_fd_pr__nfet_01v8_lvt", "nokit_nfet"))
    with pytest.raises(ExtractedError, match="ngspice failed"):
        run_section(block, ports, CASES, None, "tt", [27], [1.2], 0.62, 5e-7, tmp_path)


@pytest.mark.parametrize("key", ["vref", "reference_a"])
def test_sizing_without_a_bench_value_fails(tmp_path, key):
    sizing = {**SIZING, key: None}
    with pytest.raises(ExtractedError, match=f"no number for {key}"):
        measure(sizing, FLAT, CASES, tmp_path)


# against a hand calculation

def by_point(rows):
    return {(row["vdd"], row["temp"]): row for row in rows}


def test_five_femtofarads_of_wiring_read_as_five(tmp_path):
    base = by_point(measure(SIZING, FLAT, CASES, tmp_path / "base"))
    wired = by_point(measure(SIZING, WIRED, CASES, tmp_path / "wired"))
    assert set(base) == set(wired) == {(1.08, 27), (1.08, 85), (1.2, 27), (1.2, 85)}
    for point, row in base.items():
        for sign in ("plus", "minus"):
            added = wired[point][f"cpar_{sign}_f"] - row[f"cpar_{sign}_f"]
            assert added == pytest.approx(5e-15, abs=0.5e-15)
        # the chain alone, a fraction of a femtofarad, on top of the lone C2 of 2 units of 6.92 um
        assert 0 < row["cpar_plus_f"] < 1e-15 and 0 < row["cpar_minus_f"] < 1e-15
        assert row["c2_f"] == pytest.approx(2 * 2e-15 * (6.92 + 0.15) ** 2, rel=1e-3)


def test_lone_c2_reads_no_cpar(tmp_path):
    # without the chain the block holds C2 and capacitors to ground only
    text = "\n".join(line for line in flat_text().splitlines() if not line.startswith(("X3", "X4", "+")))
    netlist = tmp_path / "c2_only.spice"
    netlist.write_text(text + "\n")
    for row in measure(SIZING, netlist, CASES, tmp_path / "run"):
        assert abs(row["cpar_plus_f"]) < 1e-17 and abs(row["cpar_minus_f"]) < 1e-17


def test_command_writes_the_record(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(SIZING))
    out = tmp_path / "extracted.json"
    assert main(["cpar", str(sizing), str(WIRED), str(CASES), "--run", str(tmp_path / "run"), "--out", str(out)]) == 0
    record = json.loads(out.read_text())
    assert record["netlist"] == str(WIRED) and len(record["rows"]) == 4


def test_command_refuses_a_netlist_without_inn(tmp_path, capsys):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps(SIZING))
    netlist = tmp_path / "preamp.spice"
    netlist.write_text(flat_text().replace(" inn ", " inx "))
    out = tmp_path / "extracted.json"
    assert main(["cpar", str(sizing), str(netlist), str(CASES), "--run", str(tmp_path), "--out", str(out)]) == 1
    assert "has no net inn" in capsys.readouterr().err
    assert not out.exists()


# the point for the extracted ac run

def test_lowest_names_the_point_for_signoff(capsys):
    ac = ROOT / "tests" / "cases" / "report_extraction" / "ac.txt"
    assert main(["lowest", str(ac)]) == 0
    assert capsys.readouterr().out == "--corner fs --at vdd=1.32 --at temp=85\n"


def test_lowest_refuses_an_extracted_run(capsys):
    ac = ROOT / "tests" / "cases" / "report_extraction" / "ac_extracted.txt"
    assert main(["lowest", str(ac)]) == 1
    assert "does not say that it used the schematic" in capsys.readouterr().err
