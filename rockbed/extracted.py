"""Cpar at the OTA input of the extracted block, measured as the sizing's feedback-network run measures it."""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import devices
from .report import ReportError, lowest_gain, read_ac
from .sizing.feedback import SIGNS, point_tag
from .tables import TableError, run_ngspice

BLOCK = "preamp"
PROBE = "preamp_probe"
HELD = "inn"
DRIVEN = "out"
# every port of the block with the node that the deck puts on it
PORT_NODES = {"vdd": "vdd", "vss": "vss", "vin": "vin", "vinref": "vinref", "vref": "vref", "ibias": "ibias",
              "rst": "rst", "out": "drive"}
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "q": 3, "j": 3}
FREQUENCY = 1e3
RUN_MARK = "extracted cpar done"
ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class ExtractedError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def element_nodes(tokens, where):
    letter = tokens[0][0].lower()
    if letter == "x":
        plain = [token for token in tokens[1:] if "=" not in token]
        return [node.lower() for node in plain[:-1]]
    if letter not in NODE_COUNTS:
        raise ExtractedError(f"{where}: unknown element {tokens[0]}")
    return [node.lower() for node in tokens[1:1 + NODE_COUNTS[letter]]]


def probe_subckt(text, where="netlist"):
    """The block's subcircuit renamed to PROBE, with inn brought out as its last port, and the
    block's own ports in their order."""
    lines = logical_lines(text)
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [token.lower() for token in line.split()[:2]] == [".subckt", BLOCK]]
    if len(starts) != 1:
        raise ExtractedError(f"{where}: {len(starts)} .subckt {BLOCK} lines, not one")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if lines[index].split()[:1]
            and lines[index].split()[0].lower() == ".ends"]
    if not ends:
        raise ExtractedError(f"{where}: .subckt {BLOCK} has no .ends")
    ports = [port.lower() for port in lines[start].split()[2:]]
    body = lines[start + 1:ends[0]]

    # ports
    if DRIVEN not in ports:
        raise ExtractedError(f"{where}: {BLOCK} has no port {DRIVEN}")
    missing = [port for port in PORT_NODES if port not in ports]
    unknown = [port for port in ports if port not in PORT_NODES]
    if missing or unknown:
        raise ExtractedError(f"{where}: {BLOCK} has the ports {' '.join(ports)}, not {' '.join(PORT_NODES)}")

    # the held net
    nets = set()
    for line in body:
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        nets.update(element_nodes(tokens, where))
    if HELD not in nets:
        raise ExtractedError(f"{where}: {BLOCK} has no net {HELD}")

    header = f".subckt {PROBE} {' '.join(ports)} {HELD}"
    return "\n".join([header, *body, f".ends {PROBE}"]), ports


def cpar_deck(block, ports, cells, library, section, temps, supplies, vref, reference):
    """inn held at vref and out driven at vref and either sign of 1 mV with AC 1, the other ports held
    as the benches hold them, beside a lone schematic C2 driven the same way."""
    nodes = " ".join(PORT_NODES[port] for port in ports)
    lines = [f"* rockbed extracted Cpar, {section}", f".lib {library} {section}",
             f".include {Path(cells).resolve() / 'preamp_c2.spice'}",
             ".option gmin=1e-15 abstol=1e-18 reltol=1e-6", block,
             f"vdd vdd 0 dc {supplies[0]}", "vss vss 0 0", "vin vin 0 0", "vinref vinref 0 0",
             f"vref vref 0 dc {vref}", f"iref vdd ibias {reference}", "vrst rst 0 0",
             f"vheld held 0 dc {vref}", f"vdrive drive 0 dc {vref} ac 1",
             # the OTA stays in, biased but open-loop, since inn is held and out forced
             f"xblock {nodes} held {PROBE}",
             f"vlone lone 0 dc {vref}", "xlone lone drive vss preamp_c2",
             ".control", "set num_threads=1"]
    for temp in temps:
        for vdd in supplies:
            tag = point_tag(temp, vdd)
            lines += [f"option temp={temp}", f"alter vdd dc={vdd}"]
            for sign, volts in SIGNS:
                lines += [f"alter vdrive dc={vref + volts}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                          "let both = imag(i(vheld))/(2*pi*real(frequency))",
                          "let alone = imag(i(vlone))/(2*pi*real(frequency))",
                          "let cpar = both - alone",
                          f"echo cpar_{sign}_{tag} = $&cpar", f"echo c2_{sign}_{tag} = $&alone",
                          "destroy all"]
    lines += [f"echo {RUN_MARK}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_values(text, where):
    values = {}
    for line in text.splitlines():
        found = VALUE.match(line.strip())
        if not found or not found.group(1).startswith(("cpar_", "c2_")):
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise ExtractedError(f"{where}: unparsed line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ExtractedError(f"{where}: {found.group(1)} is {found.group(2)}")
        values[found.group(1)] = value
    return values


def section_rows(values, corner, temps, supplies, where):
    rows = []
    for temp in temps:
        for vdd in supplies:
            tag = point_tag(temp, vdd)
            try:
                cpar = {sign: values[f"cpar_{sign}_{tag}"] for sign, _ in SIGNS}
                c2 = {sign: values[f"c2_{sign}_{tag}"] for sign, _ in SIGNS}
            except KeyError as missing:
                raise ExtractedError(f"{where}: no figure {missing}") from None
            if min(c2.values()) <= 0:
                raise ExtractedError(f"{where}: the lone C2 reads {min(c2.values()):g} F at {tag}")
            rows.append({"corner": corner, "vdd": vdd, "temp": temp, "cpar_plus_f": cpar["plus"],
                         "cpar_minus_f": cpar["minus"], "c2_f": c2["plus"]})
    return rows


def run_section(block, ports, cells, library, corner, temps, supplies, vref, reference, folder):
    folder = Path(folder) / f"cpar_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "cpar.sp"
    deck.write_text(cpar_deck(block, ports, cells, library, corner, temps, supplies, vref, reference))
    try:
        text = run_ngspice(deck, folder, mark=RUN_MARK)
    except TableError as error:
        raise ExtractedError(str(error)) from None
    return section_rows(read_values(text, deck), corner, temps, supplies, deck)


def network_grid(sizing):
    """The sections, supplies and temperatures of the sizing's network rows."""
    rows = (sizing.get("network") or {}).get("rows")
    if not rows:
        raise ExtractedError("the sizing has no network rows")
    try:
        corners = list(dict.fromkeys(row["corner"] for row in rows))
        supplies = sorted({row["vdd"] for row in rows})
        temps = sorted({row["temp"] for row in rows})
    except (KeyError, TypeError):
        raise ExtractedError("the sizing's network rows lack corner, vdd or temp") from None
    return corners, supplies, temps


def measure(sizing, netlist, cells, folder, library=None, jobs=5):
    """Cpar of the block netlist at every section, supply and temperature of the sizing's network rows."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ExtractedError(f"no netlist at {netlist}")
    block, ports = probe_subckt(netlist.read_text(), netlist)
    corners, supplies, temps = network_grid(sizing)
    for key in ("vref", "reference_a"):
        if not isinstance(sizing.get(key), (int, float)) or not math.isfinite(sizing[key]):
            raise ExtractedError(f"the sizing has no number for {key}")
    library = library or devices.library_path()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_section, block, ports, cells, library, corner, temps, supplies, sizing["vref"],
                               sizing["reference_a"], folder) for corner in corners]
        return [row for future in futures for row in future.result()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rockbed.extracted")
    commands = parser.add_subparsers(dest="command", required=True)
    cpar = commands.add_parser("cpar", help="Cpar at inn of a flat block netlist")
    cpar.add_argument("sizing")
    cpar.add_argument("netlist", help="the flat preamp netlist, as signoff extract writes it")
    cpar.add_argument("cells", help="the folder of the rendered cells, for the lone C2")
    cpar.add_argument("--run", default=str(ROOT / "build" / "preamp" / "extracted_run"))
    cpar.add_argument("--out", required=True)
    lowest = commands.add_parser("lowest", help="signoff sim arguments of the lowest gain in an ac run")
    lowest.add_argument("ac", help="output of signoff sim for the ac bench")
    args = parser.parse_args(argv)

    if args.command == "lowest":
        try:
            low = lowest_gain(read_ac(args.ac, extracted=False))
        except ReportError as error:
            print(f"extracted: {error}", file=sys.stderr)
            return 1
        print(f"--corner {low['corner']} --at vdd={low['vdd']:g} --at temp={low['temp']:g}")
        return 0

    sizing = json.loads(Path(args.sizing).read_text())
    try:
        rows = measure(sizing, args.netlist, args.cells, args.run)
    except ExtractedError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps({"netlist": str(args.netlist), "rows": rows}, indent=1) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
