"""Direct ngspice operating points of single devices, to hold the tables against."""

import math
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import devices
from .devices import DIFFUSION_EXTENSION
from .tables import ELEMENT_DEVICE, ELEMENT_FREQUENCY, OP_PARAMS, TableError

OPTIONS = ".option gmin=1e-15 abstol=1e-18 reltol=1e-6 vntol=1e-10"
# the held-off element's currents go down to 1e-26 A
ELEMENT_OPTIONS = ".option gmin=1e-15 abstol=1e-30 reltol=1e-6 vntol=1e-10"
VALUE = re.compile(r"^(\S+) = (\S+)")


@dataclass(frozen=True)
class Point:
    device: str
    length_um: float
    width_um: float
    vgs: float
    vds: float


def geometry(width):
    area, perimeter = devices.junction_geometry(width, DIFFUSION_EXTENSION)
    return f"ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"


def simulate(deck, what):
    with tempfile.TemporaryDirectory(prefix="rockbed-probe-") as folder:
        path = Path(folder) / "probe.sp"
        path.write_text(deck)
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                             text=True, stdin=subprocess.DEVNULL)
    values = {}
    for line in run.stdout.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise TableError(f"{what}: unparsed value {line.strip()!r}") from None
    if run.returncode != 0 or "error" in run.stderr.lower():
        raise TableError(f"{what}: ngspice failed ({run.stderr.strip()[:200]})")
    return values


def operating_points(points, section, temp_c, kit=devices.KIT, pdk_root=None):
    """ID (positive in the device's own sense), the op parameters and vth of each point."""
    library = devices.library_path(kit, pdk_root)
    lines = [f"* rockbed probe, {section}, {temp_c} C", f".lib {library} {section}", OPTIONS,
             f".temp {temp_c}"]
    prints = []
    for k, point in enumerate(points, 1):
        dev = devices.device(point.device)
        sign = -1 if dev.polarity == "p" else 1
        lines += [f"vg{k} g{k} 0 dc {sign * point.vgs:.6g}",
                  f"vd{k} d{k} 0 dc {sign * point.vds:.6g}",
                  f"x{k} d{k} g{k} 0 0 {dev.subcircuit} W={point.width_um} L={point.length_um} nf=1 "
                  + geometry(point.width_um)]
        prints.append(f"print i(vd{k})")
        prints += [f"print @m.x{k}.m{dev.subcircuit}[{param}]" for param in OP_PARAMS]
    lines += [".control", "set num_threads=1", "op"] + prints + [".endc", ".end"]
    values = simulate("\n".join(lines) + "\n", f"probe at {section}, {temp_c} C")
    results = []
    for k, point in enumerate(points, 1):
        dev = devices.device(point.device)
        current = values.get(f"i(vd{k})")
        if current is None:
            raise TableError(f"probe: no current for point {k}")
        result = {"id": current if dev.polarity == "p" else -current}
        for param in OP_PARAMS:
            key = f"@m.x{k}.m{dev.subcircuit}[{param}]"
            if key not in values:
                raise TableError(f"probe: no {param} for point {k}")
            result[param] = -values[key] if param in ("cgs", "cgd", "cgb") else values[key]
        results.append(result)
    return results


def element_small_signal(width_um, length_um, volts, offset, section, temp_c, kit=devices.KIT,
                         pdk_root=None):
    """Current out of b, r_inc, g_junction, c_well and c_gate of one element, from an op and an AC run.

    Diffusion b and the well are at 0 V, diffusion a at volts and the gate at offset.
    """
    library = devices.library_path(kit, pdk_root)
    dev = devices.device(ELEMENT_DEVICE)
    omega = 2 * math.pi * ELEMENT_FREQUENCY
    deck = "\n".join([
        f"* rockbed element probe, {section}, {temp_c} C", f".lib {library} {section}", ELEMENT_OPTIONS,
        f".temp {temp_c}",
        f"va a 0 dc {volts:.6g} ac 1",
        f"vg g 0 dc {offset:.6g}",
        "vb b 0 dc 0",
        "vw w 0 dc 0",
        f"xe a g b w {dev.subcircuit} W={width_um} L={length_um} nf=1 " + geometry(width_um),
        ".control", "set num_threads=1", "op", "let current = i(vb)", "print current",
        f"ac lin 1 {ELEMENT_FREQUENCY:g} {ELEMENT_FREQUENCY:g}",
        "let r_inc = 1 / real(i(vb))", "let g_junction = real(i(vw))",
        f"let c_well = imag(i(vw)) / {omega!r}", f"let c_gate = imag(i(vg)) / {omega!r}",
        "print r_inc g_junction c_well c_gate", ".endc", ".end"]) + "\n"
    values = simulate(deck, f"element probe at {section}, {temp_c} C")
    quantities = ("current", "r_inc", "g_junction", "c_well", "c_gate")
    missing = [name for name in quantities if name not in values]
    if missing:
        raise TableError(f"element probe: no {missing[0]} printed")
    return {name: values[name] for name in quantities}


def element_resistance(width_um, length_um, volts, offset, section, temp_c, kit=devices.KIT,
                       pdk_root=None):
    """Small-signal resistance of one element at volts and offset, from an AC run."""
    return element_small_signal(width_um, length_um, volts, offset, section, temp_c, kit,
                                pdk_root)["r_inc"]


def drain_noise(point, section, temp_c, kit=devices.KIT, pdk_root=None):
    """Drain-current noise density (A^2/Hz) of one device at 10 Hz and 1 kHz, from one .noise run."""
    library = devices.library_path(kit, pdk_root)
    dev = devices.device(point.device)
    sign = -1 if dev.polarity == "p" else 1
    deck = "\n".join([
        f"* rockbed noise probe, {section}, {temp_c} C", f".lib {library} {section}", OPTIONS,
        f".temp {temp_c}",
        f"vg g 0 dc {sign * point.vgs:.6g} ac 1",
        f"vd d 0 dc {sign * point.vds:.6g}",
        f"x1 d g 0 0 {dev.subcircuit} W={point.width_um} L={point.length_um} nf=1 " + geometry(point.width_um),
        "hsense out 0 vd 1",
        ".control", "set num_threads=1", "set sqrnoise", "noise v(out) vg lin 2 10 1000",
        "setplot previous", "let density = onoise_spectrum", "print density[0] density[1]",
        ".endc", ".end"]) + "\n"
    values = simulate(deck, f"noise probe at {section}, {temp_c} C")
    try:
        return values["density[0]"], values["density[1]"]
    except KeyError:
        raise TableError("noise probe: no density printed") from None
