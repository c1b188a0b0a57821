"""The thesis's current-controlled AC-coupling block on SKY130: f_L against the OTA's tail current.

An OTA with its output on its inverting input acts as a resistor of 1/G_meq, and with a 5 pF
capacitor it makes a high-pass at f_L = G_meq / (2 pi C). We predict G_meq from the weak-inversion
gm with the tables' zeta, simulate the same circuit in ngspice, and write both beside table 5.1 of
the thesis into a document. It is a comparison and checks nothing.
"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import date
from pathlib import Path

import jinja2

from .. import devices
from ..report import table
from ..sizing.ota import Group, diode_vgs
from ..tables import DeviceTable, TableError

ROOT = Path(__file__).resolve().parent.parent.parent
DECKS = ROOT / "benches" / "study"
DECK = "ac_coupling.sp.j2"
TABLES = ROOT / "build" / "tables"
WORK = ROOT / "build" / "study" / "ac_coupling"
COMMAND = "make study-ac-coupling"

# table 5.1 of the thesis: I_M4, gm and f_L
THESIS = (
    (2e-9, 29.05e-9, 925.0),
    (200e-12, 3.137e-9, 50.0),
    (100e-12, 1.669e-9, 25.0),
    (50e-12, 814.1e-12, 12.5),
    (20e-12, 340.4e-12, 4.3),
    (2e-12, 70.18e-12, 0.941),
)

CAPACITANCE = 5e-12
CORNER = "tt"
TEMP = 27.0
VDD = 1.2
VREF = 0.6

# narrow and long, so that the tables reach 1 pA a device
PAIR = Group("nfet_01v8_lvt", width=1.0, length=4.0, fingers=1)
LOAD = Group("pfet_01v8_lvt", width=0.42, length=20.0, fingers=1)
# the size of the preamplifier pair's fingers, which the tables cannot place at 1 pA
WIDE = Group("nfet_01v8_lvt", width=20.0, length=2.0, fingers=1)
OTHER_POLARITY = "pfet_01v8_lvt"
FLOOR_VDS = 0.2

PARALLEL = 3
MARK = "ac coupling done"
FIGURES = ("gm_in", "gm_ref", "gmbs_in", "gmbs_ref", "gds_in", "gds_ref", "gds_load", "id_in", "id_ref",
           "vout", "vtail", "f_low")
FIGURE_LINE = re.compile(r"^figure\s+(\S+)\s*(.*)$")


class StudyError(Exception):
    pass


# model

def model_row(tail_current, zeta, temp_c=TEMP, capacitance=CAPACITANCE):
    """G_meq = gm1 / 2 (thesis equation 5.14) and f_L (5.15), each device at half the tail."""
    gm = devices.weak_inversion_gm(tail_current / 2, zeta, devices.thermal_voltage(temp_c))
    g_meq = gm / 2
    return {"zeta": zeta, "gm": gm, "g_meq": g_meq, "f_low": g_meq / (2 * math.pi * capacitance)}


def pair_zeta(table, tail_current, pair=PAIR, temp_c=TEMP):
    """zeta of the input device at half the tail current.

    Its gate sits on its drain, so VDS is taken equal to VGS. The tables hold the body on the
    source, so the point is the one of the same current and L, W without the body effect.
    """
    current = tail_current / 2
    try:
        vgs = diode_vgs(table, pair, current, temp_c)
        return devices.zeta_at(table, pair.length, pair.width, vgs, vgs, temp_c)
    except TableError as error:
        raise StudyError(f"I_M4 {si(tail_current, 'A')}: the {table.corner} table of {pair.device} does not "
                         f"cover {si(current, 'A')} a device at W {pair.width:g} um, L {pair.length:g} um, "
                         f"{temp_c:g} C ({error})") from None


def model_rows(tables=TABLES, pair=PAIR, currents=None):
    table = DeviceTable.load(pair.device, CORNER, tables)
    currents = currents or [row[0] for row in THESIS]
    return [model_row(current, pair_zeta(table, current, pair)) for current in currents]


def floor_current(table, group, vds=FLOOR_VDS, temp_c=TEMP):
    """Drain current at the table's lowest VGS, the least that it can place."""
    return table.lookup("id", group.length, group.width, float(table.arrays["vgs"][0]), vds, temp_c)


def table_facts(tables=TABLES, currents=None):
    """The floors of the sizes that the document names, and the pfet's zeta at the pair's size."""
    currents = currents or [row[0] for row in THESIS]
    nfet, pfet = (DeviceTable.load(name, CORNER, tables) for name in (PAIR.device, OTHER_POLARITY))
    other = Group(OTHER_POLARITY, PAIR.width, PAIR.length, 1)
    zetas, unreached = [], []
    for current in currents:
        try:
            zetas.append(pair_zeta(pfet, current, other))
        except StudyError:
            unreached.append(current)
    return {"floor_pair": floor_current(nfet, PAIR), "floor_wide": floor_current(nfet, WIDE),
            "floor_other": floor_current(pfet, other), "other_zeta": zetas, "other_unreached": unreached}


# ngspice

@dataclass(frozen=True)
class Part:
    group: Group

    @property
    def subcircuit(self):
        return devices.device(self.group.device).subcircuit

    @property
    def width(self):
        return f"{devices.check_width(self.group.device, self.group.width):g}"

    @property
    def length(self):
        return f"{devices.check_length(self.group.device, self.group.length):g}"

    @property
    def junctions(self):
        area, perimeter = devices.junction_geometry(self.group.width)
        return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"

    def path(self, instance):
        return f"@m.{instance}.m{self.subcircuit}"


def render(tail_current, library, pair=PAIR, load=LOAD, corner=CORNER, temp_c=TEMP):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(DECKS)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(DECK).render(
        label=si(tail_current, "A"), corner=corner, temp=f"{temp_c:g}", library=library,
        vdd=f"{VDD:g}", vref=f"{VREF:g}", capacitance=f"{CAPACITANCE:.6g}",
        current=f"{tail_current:.6g}", half=f"{tail_current / 2:.6g}",
        pair=Part(pair), load=Part(load), op_figures=FIGURES[:-1], mark=MARK)


def parse_output(text, returncode, what):
    """The figures of one run; a crash, an error line, a missing or garbled figure raises."""
    if returncode != 0:
        raise StudyError(f"{what}: ngspice stopped with exit code {returncode}")
    lines = text.splitlines()
    errors = [line.strip() for line in lines if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise StudyError(f"{what}: ngspice reported {errors[0]!r}")
    if not any(line.strip() == MARK for line in lines):
        raise StudyError(f"{what}: the run has no end mark {MARK!r}")
    values = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text_value = match.groups()
        if name in values:
            raise StudyError(f"{what}: figure {name} is given twice")
        try:
            value = float(text_value)
        except ValueError:
            raise StudyError(f"{what}: unparsed figure line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{what}: figure {name} is {text_value}")
        values[name] = value
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise StudyError(f"{what}: no figure {missing[0]} ({len(missing)} missing)")
    return values


def simulate(tail_current, work=WORK, library=None):
    library = library or devices.library_path()
    tag = f"i{tail_current * 1e12:g}p"
    folder = Path(work) / tag
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "ac_coupling.sp"
    deck.write_text(render(tail_current, library))
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                             stdin=subprocess.DEVNULL)
    except OSError as error:
        raise StudyError(f"ngspice did not start ({error})") from None
    text = run.stdout + run.stderr
    (folder / "ngspice.log").write_text(text)
    return parse_output(text, run.returncode, f"ngspice at I_M4 {si(tail_current, 'A')} ({folder})")


def simulated_row(figures, capacitance=CAPACITANCE):
    """G_meq from the run's own operating point, and the f_L that its sweep measured.

    Only m2's share of the tail current reaches the output, and the two halves' gm act in
    series through the tail node, so G_meq = gm1 gm2 / (gm1 + gm2), which is gm / 2 (equation
    5.14) for a balanced pair. conductance adds the gds and gmbs terms and the load's gds.
    """
    gm_in, gm_ref = figures["gm_in"], figures["gm_ref"]
    if gm_in <= 0 or gm_ref <= 0:
        raise StudyError(f"the pair's gm is {gm_in:g} and {gm_ref:g} S; no G_meq")
    g_meq = gm_in * gm_ref / (gm_in + gm_ref)
    side_in = gm_in + figures["gmbs_in"] + figures["gds_in"]
    side_ref = gm_ref + figures["gmbs_ref"] + figures["gds_ref"]
    conductance = (gm_in + figures["gds_in"]) * side_ref / (side_in + side_ref) + figures["gds_load"]
    return {"g_meq": g_meq, "f_g_meq": g_meq / (2 * math.pi * capacitance), "conductance": conductance,
            "f_conductance": conductance / (2 * math.pi * capacitance), "f_low": figures["f_low"],
            "figures": figures}


def ngspice_version():
    run = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    found = re.search(r"ngspice-(\S+)", run.stdout)
    if run.returncode != 0 or not found:
        raise StudyError(f"ngspice --version gave no version (exit code {run.returncode})")
    return found.group(1)


def simulated_rows(currents, work=WORK):
    library = devices.library_path()
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        runs = [pool.submit(simulate, current, work, library) for current in currents]
        return [simulated_row(run.result()) for run in runs]


# thesis

def thesis_reading(temp_c=TEMP, capacitance=CAPACITANCE):
    """Each row of table 5.1 read as gm of one input device at I_M4 / 2."""
    vt = devices.thermal_voltage(temp_c)
    rows = []
    for current, gm, f_low in THESIS:
        rows.append({"current": current, "gm": gm, "f_low": f_low, "g_meq": gm / 2,
                     "zeta": current / 2 / (gm * vt),
                     "f_halved": gm / (4 * math.pi * capacitance),
                     "f_whole": gm / (2 * math.pi * capacitance)})
    return rows


# document

def si(value, unit, digits=3):
    for scale, prefix in ((1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale:
            return f"{value / scale:.{digits}g} {prefix}{unit}"
    return f"{value:.{digits}g} {unit}"


def hertz(value):
    return si(value, "Hz")


def spread(values, digits=2, sign=""):
    return f"{min(values):{sign}.{digits}f} to {max(values):{sign}.{digits}f}"


def reflow(text):
    """One line a paragraph; headings and table rows stay as they are."""
    blocks = []
    for block in text.strip().split("\n\n"):
        lines = block.splitlines()
        if lines[0].startswith(("#", "|")):
            blocks.append(block)
        else:
            blocks.append(" ".join(line.strip() for line in lines))
    return "\n\n".join(blocks) + "\n"


def results_table(thesis, model, simulated):
    headers = ["I_M4", "thesis gm", "thesis f_L", "model zeta", "model G_meq", "model f_L", "ngspice G_meq",
               "ngspice f_L", "model / thesis G_meq", "model / thesis f_L", "ngspice / model f_L"]
    rows = []
    for reading, predicted, run in zip(thesis, model, simulated):
        rows.append([
            si(reading["current"], "A"), si(reading["gm"], "S", 4), hertz(reading["f_low"]),
            f"{predicted['zeta']:.3f}", si(predicted["g_meq"], "S"), hertz(predicted["f_low"]),
            si(run["g_meq"], "S"), hertz(run["f_low"]),
            f"{predicted['g_meq'] / reading['g_meq']:.2f}", f"{predicted['f_low'] / reading['f_low']:.2f}",
            f"{run['f_low'] / predicted['f_low']:.3f}",
        ])
    return table(headers, rows)


def document(thesis, model, simulated, facts, run_date, version, command=COMMAND, pair=PAIR, load=LOAD):
    first, last, middle = thesis[0], thesis[-1], thesis[1:-1]
    vt = devices.thermal_voltage(TEMP)
    sim_zeta = [run["figures"]["id_in"] / (run["figures"]["gm_in"] * vt) for run in simulated]
    own = [100 * (run["f_low"] / run["f_g_meq"] - 1) for run in simulated]
    full = [100 * (run["f_low"] / run["f_conductance"] - 1) for run in simulated]
    offsets = [(run["figures"]["vout"] - VREF) * 1e3 for run in simulated]
    return reflow(f"""
# AC-coupling block: f_L against bias current

This document is generated by its module, `rockbed.study.ac_coupling`, with `{command}`, run
on {run_date} with ngspice {version}; rerun the command rather than editing it. It compares
table 5.1 of the thesis with the weak-inversion model and with ngspice on SKY130. It is a
comparison, never a pass mark, and nothing in sign-off reads it.

## The block

The thesis ("Design of integrated front chip in 0.35 um CMOS for cellular signal recording
systems based on diamond arrays", section 5.2.2) couples its filter stages through a high-pass
made of a 5 pF capacitor and an OTA in unity feedback, which acts as a resistor of 1/G_meq from
the output to the reference. With G_meq = gm1 / 2 (equation 5.14) the low corner is
f_L = G_meq / (2 pi C) (equation 5.15), and a tail current of a few pA puts it at a few Hz. The
thesis removes the second load transistor of the OTA's current mirror, because at such currents
the pole that it brings can become dominant. Only one half of the pair then drives the output,
which is where the factor of one half in equation 5.14 comes from.

The thesis's drawing of this OTA is missing from our copy, and the text does not say which of
the two mirror transistors goes. Dropping the one on the output side would leave nothing to
supply m2's current, so we drop the diode on m1's side and bias the remaining load from a diode
of its own, off the signal path:

| Device | Kind | W / L (um) | Connection |
|---|---|---|---|
| m1 | {pair.device} | {pair.width:g} / {pair.length:g} | gate on vref ({VREF:g} V), drain on vdd, no load |
| m2 | {pair.device} | {pair.width:g} / {pair.length:g} | gate and drain on the output |
| m4 | ideal current source | | tail, I_M4 |
| m3 | {load.device} | {load.width:g} / {load.length:g} | the one load, from vdd to the output |
| m5 | {load.device} | {load.width:g} / {load.length:g} | diode at I_M4 / 2 that biases m3 |

The 5 pF capacitor runs from the input to the output, and the output settles where m2 takes
the current that m3 gives, {spread(offsets, 1)} mV above vref in the runs below. Every run is at
{CORNER}, {TEMP:g} C and {VDD:g} V with the kit's combined library, one ngspice thread and a
gmin of 1e-15 S.

We use the nfet because it is the preamplifier's input device, and its table gives a zeta of
{spread([row['zeta'] for row in model], 2)} here, close to the thesis's 1.3. The pfet_01v8_lvt of the
same size gives {spread(facts['other_zeta'], 2)} and does not reach
{si(min(facts['other_unreached']) / 2, 'A') if facts['other_unreached'] else 'no current short of'} a
device, since it carries {si(facts['floor_other'], 'A')} at VSG = 0. The tables start at VGS = 0, so
the pair must be narrow and long to reach 1 pA a device. At W {pair.width:g} um and
L {pair.length:g} um it carries {si(facts['floor_pair'], 'A')} at VGS = 0 (VDS {FLOOR_VDS:g} V),
where a finger of the size of the preamplifier pair's (W {WIDE.width:g} um, L {WIDE.length:g} um)
carries {si(facts['floor_wide'], 'A')}. The study refuses such a size rather than extrapolate the
table.

## Reading of table 5.1

We read the gm column as gm1, the gm of one input device at I_M4 / 2, and not as G_meq. The
2 nA row then needs a zeta of {first['zeta']:.2f} at 1 nA, the thesis's own 1.3, and the rows from
{si(middle[0]['current'], 'A')} to {si(middle[-1]['current'], 'A')} need {spread([r['zeta'] for r in middle])}.
Read as G_meq, the 2 nA row would need a zeta of {first['zeta'] / 2:.2f}, and no MOS device goes
below 1.

The f_L column follows equation 5.15 with G_meq = gm / 2 from {si(middle[0]['current'], 'A')} to
{si(middle[-1]['current'], 'A')}, at {spread([r['f_low'] / r['f_halved'] for r in middle])} times
gm / (4 pi C), which looks like values read off an AC sweep. The 2 nA row does not follow it.
Its {hertz(first['f_low'])} is gm / (2 pi C) = {si(first['f_whole'], 'Hz', 4)}, where equation 5.15
gives {si(first['f_halved'], 'Hz', 4)}, so that row is a factor of 2 high. The 2 pA row is off the other way.
Its gm of {si(last['gm'], 'S', 4)} at a nominal {si(last['current'] / 2, 'A')} a device is a gm/ID of
{last['gm'] / (last['current'] / 2):.0f} per volt, above the 1/VT of {1 / vt:.1f} per volt that no
device passes, so the thesis's input devices must have carried at least
{last['gm'] * vt / (last['current'] / 2):.1f} times the nominal current in that run. The text does
not say why.

## Results

The model puts each device at I_M4 / 2, reads zeta from the {CORNER} table at {TEMP:g} C at the
VGS of that current with VDS = VGS (m2's gate is on its drain), and takes gm = ID / (zeta VT)
from the project's one weak-inversion gm function. The ngspice G_meq is gm1 gm2 / (gm1 + gm2)
from the run's own operating point, which is gm / 2 for a balanced pair, and the ngspice f_L is
where the same run's AC sweep falls 3.01 dB under its passband. The ratios against the thesis
take its G_meq as gm / 2, as read above.

{results_table(thesis, model, simulated)}

ngspice's f_L lies {spread(own, 1, "+")} % from its own G_meq / (2 pi C). With the gds of m2
and m3 and the gmbs of the pair added to the output conductance, it lies {spread(full, 2, "+")} %
from it.

ngspice's f_L is {spread([run['f_low'] / row['f_low'] for run, row in zip(simulated, model)], 3)} times
the model's. The tables hold the body on the source, but the pair's sources sit
{spread([run['figures']['vtail'] for run in simulated])} V above the substrate here, which lowers
the slope factor. ngspice's own ID / (gm VT) of m2 is {spread(sim_zeta, 3)}, where the table gives
{spread([row['zeta'] for row in model], 3)}.

From {si(middle[0]['current'], 'A')} to {si(middle[-1]['current'], 'A')} the model's f_L is
{spread([row['f_low'] / r['f_low'] for row, r in zip(model[1:-1], middle)])} times the thesis's.
The 2 nA row comes out at half of the thesis's, as its factor of 2 predicts, and the 2 pA row at
{model[-1]['f_low'] / last['f_low']:.2f}, because the model keeps the nominal 1 pA a device. At
2 pA we predict {hertz(model[-1]['f_low'])}, the corner of an R of {1 / model[-1]['g_meq'] / 1e9:.0f} GOhm
on 5 pF.
""")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rockbed.study.ac_coupling",
                                     description="Recompute the thesis's AC-coupling table on SKY130.")
    parser.add_argument("--out", default=str(ROOT / "doc" / "ac_coupling.md"))
    parser.add_argument("--tables", default=str(TABLES))
    parser.add_argument("--work", default=str(WORK))
    args = parser.parse_args(argv)
    currents = [row[0] for row in THESIS]
    try:
        version = ngspice_version()
        model = model_rows(Path(args.tables), currents=currents)
        facts = table_facts(Path(args.tables), currents)
        simulated = simulated_rows(currents, Path(args.work))
    except (StudyError, TableError, devices.KitError) as error:
        print(f"ac coupling study: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(document(thesis_reading(), model, simulated, facts, date.today().isoformat(), version))
    print(f"ac coupling study: {args.out} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
