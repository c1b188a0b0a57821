"""Attempts at f_L at 125 C: each a variant of the whole schematic, run with signoff sim.

Every attempt is run at 125 C for f_L and the output offset, and at 85 C for the binding rows, at
every corner and supply of the lock. signoff sim only simulates here; the limits below are the
study's reading of its figures, so that the document can say which rows an attempt keeps.
"""

import argparse
import copy
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..layout.plan import CONTACTED_END
from ..netlist import render_benches, render_cells

ROOT = Path(__file__).resolve().parents[2]

CELLS = [("preamp_pair", "inp inn dp dn tail vdd vss"), ("preamp_c1", "top bot vss"),
         ("preamp_ota", "inp inn out ibias vdd vss"), ("preamp_c2", "top bot vss"),
         ("preamp_pseudo", "input driven vpr"), ("preamp_pseudo_ref", "input driven vpr swg"),
         ("preamp_reset", "vdd vss vref ibias rst swg vpr"),
         ("preamp", "vdd vss vin vinref vref ibias rst out")]
ATTEMPTS = ("today", "minimum_diffusion", "c2_three_units", "substrate_facing")
ROWS = {"gain_db": (39.0, 41.0), "fh_hz": (5000.0, 12000.0), "fl_hz": (None, 20.0), "vin_rms_uv": (None, 6.0),
        "idd_ua": (None, 12.0), "psrr_db": (50.0, None)}
RUNS = (("ac op", "125"), ("ac op noise psrr", "85"))
LINE = re.compile(r"^(\w+) (\w+) temp=(\S+) vdd=(\S+): (.*)$")
SUBSTRATE_DEVICE = "sky130_fd_pr__nfet_01v8_lvt"


class AttemptError(Exception):
    pass


def input_diffusion(text, width, extension):
    """The feedback chain's first element with the drain on input cut to extension um."""
    area, perimeter = width * extension, 2 * (width + extension)
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith("XE1 input ")]
    if len(found) != 1:
        raise AttemptError(f"preamp_pseudo: {len(found)} first elements on input")
    line = re.sub(r"\bad=\S+", f"ad={area:.4g}", lines[found[0]])
    lines[found[0]] = re.sub(r"\bpd=\S+", f"pd={perimeter:.4g}", line)
    return "\n".join(lines) + "\n"


def substrate_facing(text, width, length, extension):
    """The first element as an nfet with its gate and body on vss, its diffusions facing the substrate."""
    area, perimeter = width * extension, 2 * (width + extension)
    lines = text.splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith("XE1 input ")]
    if len(found) != 1:
        raise AttemptError(f"preamp_pseudo: {len(found)} first elements on input")
    inner = lines[found[0]].split()[3]
    lines[found[0]] = (f"XE1 input vss {inner} vss {SUBSTRATE_DEVICE} W={width} L={length} nf=1 "
                       f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    # the element's body is vss, which the chain cell does not have as a port
    header = ".subckt preamp_pseudo input driven vpr\n"
    if header not in text:
        raise AttemptError("preamp_pseudo: header not found")
    text = "\n".join(lines) + "\n"
    return text.replace(header, ".subckt preamp_pseudo input driven vpr vss\n")


def attempt_sizing(sizing, name):
    """The sizing of an attempt: C2 of three units with C1 scaled to keep the count ratio."""
    trial = copy.deepcopy(sizing)
    if name == "c2_three_units":
        from ..sizing.preamp import c1_grid

        caps = trial["capacitors"]
        c1_units = round(caps["c1_units"] * 3 / caps["c2_units"])
        caps.update(c1_units=c1_units, c2_units=3)
        trial["c2"].update(units=3, cols=3)
        rows, cols = c1_grid(c1_units)
        trial["c1"].update(units=c1_units, rows=rows, cols=cols)
    return trial


def attempt_cells(sizing, name):
    trial = attempt_sizing(sizing, name)
    cells = render_cells(trial)
    pseudo = trial["pseudoresistor"]
    if name in ("minimum_diffusion", "c2_three_units"):
        cells["preamp_pseudo"] = input_diffusion(cells["preamp_pseudo"], pseudo["width"], CONTACTED_END)
    if name == "substrate_facing":
        cells["preamp_pseudo"] = substrate_facing(cells["preamp_pseudo"], pseudo["width"], pseudo["length"],
                                                  CONTACTED_END)
        block = cells["preamp"]
        old = "Xpseudo inn out vpr preamp_pseudo\n"
        if block.count(old) != 1:
            raise AttemptError("preamp: the feedback chain's instance not found")
        cells["preamp"] = block.replace(old, "Xpseudo inn out vpr vss preamp_pseudo\n")
    return trial, cells


def config(name, folder):
    ports = dict(CELLS)
    if name == "substrate_facing":
        ports["preamp_pseudo"] += " vss"
    lines = ['include = "signoff/preamp.limits.toml"', f'name = "hot_{name}"', "", "[library]",
             f'schematic = "{folder.relative_to(ROOT)}/cells/{{cell}}.spice"', ""]
    for cell, _ in CELLS:
        lines += ["[[cell]]", f'name = "{cell}"', f'ports = "{ports[cell]}"', ""]
    lines += ["[spice]", 'options = "gmin=1e-15"', 'include = ["benches/preamp/well_diode.spice"]', ""]
    for bench in ("ac", "op", "noise", "psrr"):
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{folder.relative_to(ROOT)}/benches/{bench}.sp"', ""]
    return "\n".join(lines)


def parse(text):
    """Figures by bench and point from signoff sim's output; a point whose run failed has none."""
    rows = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        bench, corner, temp, vdd, rest = match.groups()
        point = rows.setdefault((corner, float(temp), float(vdd)), {})
        if rest.startswith("ngspice: error"):
            point.setdefault("void", []).append(f"{bench}: {rest}")
            continue
        values = {}
        for item in rest.split(", "):
            key, _, value = item.partition("=")
            try:
                values[key] = float(value)
            except ValueError:
                raise AttemptError(f"unparsed figure {item!r} in {line.strip()!r}") from None
        point.update(values)
    return rows


def run_attempt(sizing, name, work):
    folder = (Path(work) / name).resolve()
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    (folder / "benches").mkdir(parents=True, exist_ok=True)
    trial, cells = attempt_cells(sizing, name)
    for cell, text in cells.items():
        (folder / "cells" / f"{cell}.spice").write_text(text)
    for bench, text in render_benches(trial).items():
        (folder / "benches" / f"{bench}.sp").write_text(text)
    path = folder / "preamp.toml"
    path.write_text(config(name, folder))
    output = []
    for benches, temp in RUNS:
        for bench in benches.split():
            run = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), bench, "--schematic", "--samples", "0",
                                  "--at", "vdd=1.08,1.2,1.32", "--at", f"temp={temp}"],
                                 cwd=ROOT, capture_output=True, text=True)
            (folder / f"{bench}_{temp}.txt").write_text(run.stdout + run.stderr)
            output.append(run.stdout)
    return {"attempt": name, "c1_units": trial["capacitors"]["c1_units"], "c2_units": trial["capacitors"]["c2_units"],
            "points": {f"{c} {t:g} {v:g}": values for (c, t, v), values in parse("\n".join(output)).items()}}


def outside(value, bounds):
    low, high = bounds
    return (low is not None and value < low) or (high is not None and value > high)


def judge(result, corners, supplies):
    """Worst f_L and offset at 125 C, and the binding rows at 85 C that miss or have no figure."""
    points = result["points"]
    hot_fl, hot_offset, missed, void = [], [], set(), 0
    for corner in corners:
        for vdd in supplies:
            hot = points.get(f"{corner} 125 {vdd:g}", {})
            if "fl_hz" in hot:
                hot_fl.append(hot["fl_hz"])
            else:
                void += 1
            if "vout_offset_mv" in hot:
                hot_offset.append(hot["vout_offset_mv"])
            warm = points.get(f"{corner} 85 {vdd:g}", {})
            for figure, bounds in ROWS.items():
                if figure not in warm or outside(warm[figure], bounds):
                    missed.add(figure)
    return {"worst_hot_fl_hz": max(hot_fl) if hot_fl else None, "hot_fl_void": void,
            "worst_hot_offset_mv": max(hot_offset, key=abs) if hot_offset else None,
            "binding_missed": sorted(missed)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rockbed.study.hot")
    parser.add_argument("sizing")
    parser.add_argument("--work", default=str(ROOT / "build" / "study" / "hot"))
    parser.add_argument("--results", default=str(ROOT / "build" / "study" / "hot" / "results.json"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    sizing = json.loads(Path(args.sizing).read_text())
    Path(args.work).mkdir(parents=True, exist_ok=True)
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = list(pool.map(lambda name: run_attempt(sizing, name, args.work), ATTEMPTS))
    except AttemptError as error:
        sys.exit(f"hot attempts: {error}")
    Path(args.results).write_text(json.dumps(results, indent=1) + "\n")
    print(f"hot attempts: {len(results)} written to {args.results}")


if __name__ == "__main__":
    main()
