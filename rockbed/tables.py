"""Device tables from ngspice sweeps, and lookup by interpolation."""

import itertools
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import devices
from .devices import DIFFUSION_EXTENSION
from .netlist import environment

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "preamp.limits.toml"

OP_PARAMS = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgb", "vth")
QUANTITIES = ("id",) + OP_PARAMS + ("ft",)
NOISE = ("sid_thermal_10hz", "sid_thermal_1khz", "sid_flicker_10hz", "sid_flicker_1khz")
NOISE_FREQS = (10, 1000)
ELEMENT = ("current", "r_inc", "g_junction", "c_well", "c_gate")
ELEMENT_CAPACITANCE = {"c_well", "c_gate"}
ELEMENT_DEVICE = "pfet_01v8_lvt"

# interpolation: per micron of width, then asinh(x / scale) for the quantities that span
# decades (a signed log that stays finite through zero), plain values for the rest
SCALE = {"id": 1e-20, "gm": 1e-20, "gds": 1e-20, "gmbs": 1e-20,
         "sid_thermal_10hz": 1e-40, "sid_thermal_1khz": 1e-40,
         "sid_flicker_10hz": 1e-40, "sid_flicker_1khz": 1e-40,
         "current": 1e-22, "g_junction": 1e-24}
PER_WIDTH = ({"id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cgb"} | set(NOISE)
             | {"current", "g_junction", "c_well", "c_gate"})
LOG = {"r_inc"}

VDS_POINTS = (0.0, 0.001, 0.005, 0.01, 0.025, 0.05, 0.1, 0.2, 0.4, 0.6, 1.2)
GATE_POINTS = 67
ELEMENT_STEP = 1e-4
ELEMENT_FREQUENCY = 1e3

# the gate sweep is one index; each family maps it to its own VGS (VSG for the pfet)
GATE_MAP = {
    "nfet_01v8_lvt": (0.0, 0.02),
    "pfet_01v8_lvt": (0.0, 0.02),
    "nfet_03v3_nvt": (-0.6, 0.03),
}
VGS_MAX = 1.32


class TableError(Exception):
    pass


def symmetric(points):
    return tuple(sorted({-p for p in points} | set(points)))


@dataclass(frozen=True)
class Grid:
    name: str
    lengths: dict
    widths: dict
    vds: tuple
    noise_vds: tuple
    noise_stride: int
    element_widths: tuple
    element_lengths: tuple
    element_volts: tuple
    element_offsets: tuple
    element_cap_volts: tuple
    temps: tuple = ()
    corners: tuple = ()
    note: str = ""


LVT_LENGTHS = (0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.85, 1.0, 1.4, 2.0, 3.0, 4.0, 6.0, 8.0, 12.0, 20.0)
# the native's two L bins do not meet, so no interval of its grid spans the edge at 0.6 um
NATIVE_LENGTHS = (0.5, 0.55, 0.6, 0.61, 0.7, 0.8, 0.9)
# the pfet's threshold moves by 50 mV between 3 and 7 um and wiggles under 0.7 um, and the
# native's falls by 30 mV from 0.42 to 0.7 um
NFET_WIDTHS = (0.42, 0.7, 1.0, 2.0, 3.0, 4.0, 5.0, 7.0, 10.0, 20.0, 50.0, 100.0)
PFET_WIDTHS = (0.42, 0.5, 0.6, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 10.0, 20.0, 50.0, 100.0)
NATIVE_WIDTHS = (0.42, 0.5, 0.6, 0.7, 0.85, 1.0, 2.0, 4.0, 5.0, 10.0, 20.0, 50.0, 100.0)
ELEMENT_VOLTS = symmetric((0.0, 0.001, 0.002, 0.003, 0.005, 0.007, 0.01, 0.015, 0.02, 0.025,
                           0.035, 0.05, 0.075, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3))
# gate above the diffusions, from the closed reset switch (-0.54 to -0.66 V) to the held-off
# element at the top supply (0.78 V)
ELEMENT_OFFSETS = tuple(round(-0.7 + 0.05 * step, 2) for step in range(31))

FULL = Grid(
    name="full",
    lengths={"nfet_01v8_lvt": LVT_LENGTHS, "pfet_01v8_lvt": LVT_LENGTHS, "nfet_03v3_nvt": NATIVE_LENGTHS},
    widths={"nfet_01v8_lvt": NFET_WIDTHS, "pfet_01v8_lvt": PFET_WIDTHS, "nfet_03v3_nvt": NATIVE_WIDTHS},
    vds=VDS_POINTS,
    noise_vds=(0.05, 0.2, 0.6, 1.2),
    noise_stride=5,
    element_widths=(0.42, 0.7, 1.0, 2.0, 5.0, 10.0),
    element_lengths=(0.5, 0.7, 1.0, 1.5, 2.0, 4.0, 6.0, 8.0, 12.0, 20.0),
    element_volts=ELEMENT_VOLTS,
    element_offsets=ELEMENT_OFFSETS,
    element_cap_volts=symmetric((0.0, 0.001, 0.005, 0.05, 0.3)),
    note="full set, made by rockbed tables",
)

SMALL = Grid(
    name="small",
    lengths={"nfet_01v8_lvt": (1.0, 20.0), "pfet_01v8_lvt": (1.0, 20.0),
             "nfet_03v3_nvt": (0.5,)},
    widths={"nfet_01v8_lvt": (0.42, 5.0), "pfet_01v8_lvt": (0.42, 5.0),
            "nfet_03v3_nvt": (1.0,)},
    vds=(0.0, 0.001, 0.05, 0.6),
    noise_vds=(0.6,),
    noise_stride=11,
    element_widths=(0.42, 5.0),
    element_lengths=(1.0, 20.0),
    element_volts=symmetric((0.0, 0.001, 0.01, 0.05, 0.3)),
    element_offsets=(-0.55, 0.0, 0.3, 0.55, 0.8),
    element_cap_volts=symmetric((0.0, 0.001, 0.3)),
    temps=(27, 85),
    corners=("tt",),
    note="small table for the unit tests, made by rockbed tables --grid small (make case-table)",
)

GRIDS = {"full": FULL, "small": SMALL}


@dataclass(frozen=True)
class Corner:
    name: str
    section: str


def lock_corners(limits=LIMITS):
    """Corners of the locked specification, each with its library section."""
    data = tomllib.loads(Path(limits).read_text())
    corners = []
    for corner in data["corner"]:
        res, cap = corner.get("res"), corner.get("cap")
        section = corner["process"] if res is None else res[0] + cap[0]
        corners.append(Corner(corner["name"], section))
    return corners


def lock_temps(limits=LIMITS):
    """Every temperature that a corner or a row of the locked specification names."""
    data = tomllib.loads(Path(limits).read_text())
    temps = {corner["temp"] for corner in data["corner"]}
    for row in data.get("spec", []):
        temp = row.get("at", {}).get("temp")
        if temp is not None:
            temps.update(temp if isinstance(temp, list) else [temp])
    return tuple(sorted(temps))


# deck

@dataclass
class Family:
    device: str
    tag: str
    instances: list = field(default_factory=list)

    @property
    def subcircuit(self):
        return devices.KIT_PREFIX + self.device

    @property
    def drain(self):
        return "dp" if devices.DEVICES[self.device].polarity == "p" else "dn"

    @property
    def gate_sign(self):
        return -1 if devices.DEVICES[self.device].polarity == "p" else 1

    @property
    def vgs_start(self):
        return GATE_MAP[self.device][0]

    @property
    def vgs_step(self):
        return GATE_MAP[self.device][1]


def junction(width):
    area, perimeter = devices.junction_geometry(width, DIFFUSION_EXTENSION)
    return f"{area:.6g}", f"{perimeter:.6g}"


def layout_instances(grid):
    """Number every swept instance; the numbers tie the deck to the raw files."""
    families = []
    index = 0
    for tag, name in zip("npv", ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")):
        family = Family(name, tag)
        for li, length in enumerate(grid.lengths[name]):
            devices.check_length(name, length)
            for wi, width in enumerate(grid.widths[name]):
                devices.check_width(name, width)
                index += 1
                area, perimeter = junction(width)
                family.instances.append({"index": index, "l": length, "w": width, "li": li, "wi": wi,
                                         "area": area, "perimeter": perimeter})
        families.append(family)
    return families


def layout_elements(grid):
    elements = []
    for wi, width in enumerate(grid.element_widths):
        devices.check_width(ELEMENT_DEVICE, width)
        for li, length in enumerate(grid.element_lengths):
            devices.check_length(ELEMENT_DEVICE, length)
            area, perimeter = junction(width)
            elements.append({"index": len(elements) + 1, "l": length, "w": width, "li": li, "wi": wi,
                             "area": area, "perimeter": perimeter})
    return elements


def gate_values(device, points=GATE_POINTS):
    start, step = GATE_MAP[device]
    return start + step * np.arange(points)


def noise_gate_indices(grid):
    return list(range(0, GATE_POINTS, grid.noise_stride))


def template():
    return environment().get_template("device_tables.sp.j2")


def render_deck(grid, corner, library, temps):
    return template().render(
        part="devices", corner=corner.name, section=corner.section, library=library,
        families=layout_instances(grid), op_params=OP_PARAMS,
        temps=[{"index": i, "value": t} for i, t in enumerate(temps)],
        vds_points=[{"index": i, "value": f"{v:.6g}"} for i, v in enumerate(grid.vds)],
        gate_points=GATE_POINTS,
        noise_vds=[{"index": i, "value": f"{v:.6g}"} for i, v in enumerate(grid.noise_vds)],
        noise_gates=[{"index": i, "value": g} for i, g in enumerate(noise_gate_indices(grid))],
        noise_freqs=NOISE_FREQS,
    )


def pwl_points(values):
    return ", ".join(f"{i}, {v:.6g}" for i, v in enumerate(values))


def render_element_deck(grid, corner, library, temps):
    volts, offsets = grid.element_volts, grid.element_offsets
    element = {
        "subcircuit": devices.KIT_PREFIX + ELEMENT_DEVICE,
        "instances": layout_elements(grid),
        "volts_pwl": pwl_points(volts),
        "offsets_pwl": pwl_points(offsets),
        "points": len(volts),
        "offsets": len(offsets),
        "offset_points": [{"index": i} for i in range(len(offsets))],
        "cap_points": [{"index": i, "sweep": volts.index(v)} for i, v in enumerate(grid.element_cap_volts)],
        "frequency": f"{ELEMENT_FREQUENCY:g}",
        "steps": [{"index": i, "value": f"{s:.6g}"}
                  for i, s in enumerate((-ELEMENT_STEP, 0.0, ELEMENT_STEP))],
    }
    return template().render(
        part="element", corner=corner.name, section=corner.section, library=library,
        element=element, temps=[{"index": i, "value": t} for i, t in enumerate(temps)],
    )


# raw files

def read_raw(path, flags="real"):
    """Names and data of a binary ngspice raw file with one plot, real or complex."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: raw file missing")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise TableError(f"{path}: unparsed variable line {line!r}")
            name = parts[1]
            # ngspice files a voltage-like device parameter (vth) as v(@...)
            if name.startswith("v(@") and name.endswith(")"):
                name = name[2:-1]
            names.append(name)
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise TableError(f"{path}: garbled header ({error})") from None
    if fields.get("Flags") != flags:
        raise TableError(f"{path}: expected a {flags} plot, found flags {fields.get('Flags')!r}")
    if len(names) != count:
        raise TableError(f"{path}: header lists {len(names)} of {count} variables")
    kind = "<c16" if flags == "complex" else "<f8"
    data = np.frombuffer(blob, dtype=kind, offset=marker + len(b"Binary:\n"))
    if data.size != count * points:
        raise TableError(f"{path}: {data.size} values where {count} x {points} were expected")
    return names, data.reshape(points, count)


def columns(path, wanted, flags="real"):
    names, data = read_raw(path, flags)
    index = {name.lower(): i for i, name in enumerate(names)}
    missing = [name for name in wanted if name.lower() not in index]
    if missing:
        raise TableError(f"{path}: no vector {missing[0]} ({len(missing)} missing)")
    return {name: data[:, index[name.lower()]] for name in wanted}


# one corner

def run_ngspice(deck, folder, mark="tables done", failed_measure=False):
    """Run a deck in its folder; any error line, a missing end mark or a bad exit raises."""
    log = folder / "ngspice.log"
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                             stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "aborted" in line
              or failed_measure and "failed" in line and "stepping failed" not in line]
    if run.returncode != 0 or errors or mark not in text:
        first = errors[0].strip() if errors else f"exit code {run.returncode}"
        raise TableError(f"ngspice failed in {folder}: {first} (log {log})")
    return text


def device_name(index, family):
    return f"@m.x{index}.m{family.subcircuit}"


def assemble(grid, temps, folder, families):
    """Read a corner's raw files into one table a device."""
    tables = {}
    ntemp, nvds = len(temps), len(grid.vds)
    gates = noise_gate_indices(grid)
    for family in families:
        dev = devices.DEVICES[family.device]
        nl, nw = len(grid.lengths[family.device]), len(grid.widths[family.device])
        values = {q: np.empty((ntemp, nl, nw, GATE_POINTS, nvds)) for q in QUANTITIES[:-1]}
        sign = 1.0 if dev.polarity == "p" else -1.0
        for ti in range(ntemp):
            for di in range(nvds):
                wanted = []
                for inst in family.instances:
                    wanted.append(f"i(vs{inst['index']})")
                    wanted += [f"{device_name(inst['index'], family)}[{p}]" for p in OP_PARAMS]
                cols = columns(folder / f"dev_t{ti}_d{di}.raw", wanted)
                for inst in family.instances:
                    at = (ti, inst["li"], inst["wi"], slice(None), di)
                    values["id"][at] = sign * cols[f"i(vs{inst['index']})"]
                    for p in OP_PARAMS:
                        column = cols[f"{device_name(inst['index'], family)}[{p}]"]
                        # ngspice gives dQg/dV for the trans-capacitances; store them positive
                        values[p][at] = -column if p in ("cgs", "cgd", "cgb") else column
        values["ft"] = values["gm"] / (2 * math.pi * values["cgg"])

        noise = {q: np.empty((ntemp, nl, nw, len(gates), len(grid.noise_vds))) for q in NOISE}
        for ti in range(ntemp):
            for di in range(len(grid.noise_vds)):
                for gi in range(len(gates)):
                    wanted = []
                    for inst in family.instances:
                        base = f"onoise.m.x{inst['index']}.m{family.subcircuit}"
                        wanted += [base, base + ".1overf"]
                    cols = columns(folder / f"noise_t{ti}_d{di}_g{gi}.raw", wanted)
                    for inst in family.instances:
                        base = f"onoise.m.x{inst['index']}.m{family.subcircuit}"
                        total, flicker = cols[base], cols[base + ".1overf"]
                        at = (ti, inst["li"], inst["wi"], gi, di)
                        noise["sid_flicker_10hz"][at] = flicker[0]
                        noise["sid_flicker_1khz"][at] = flicker[1]
                        noise["sid_thermal_10hz"][at] = total[0] - flicker[0]
                        noise["sid_thermal_1khz"][at] = total[1] - flicker[1]

        keep = gate_values(family.device) <= VGS_MAX + 1e-9
        arrays = {q: v[:, :, :, keep, :] for q, v in values.items()}
        noise_keep = gate_values(family.device)[gates] <= VGS_MAX + 1e-9
        arrays.update({q: v[:, :, :, noise_keep, :] for q, v in noise.items()})
        arrays.update(
            l_um=np.array(grid.lengths[family.device]),
            w_um=np.array(grid.widths[family.device]),
            vgs=gate_values(family.device)[keep],
            vds=np.array(grid.vds),
            noise_vgs=gate_values(family.device)[gates][noise_keep],
            noise_vds=np.array(grid.noise_vds),
            temp_c=np.array(temps, dtype=float),
        )
        tables[family.device] = arrays

    return tables


def assemble_element(grid, temps, folder, elements):
    """Read a corner's element runs into the element table."""
    shape = (len(temps), len(grid.element_widths), len(grid.element_lengths), len(grid.element_offsets))
    points, cap_points = len(grid.element_volts), len(grid.element_cap_volts)
    values = {q: np.empty(shape + (points,)) for q in ("current", "r_inc", "g_junction")}
    values.update({q: np.empty(shape + (cap_points,)) for q in ELEMENT_CAPACITANCE})
    omega = 2 * math.pi * ELEMENT_FREQUENCY
    for ti in range(len(temps)):
        wanted = [f"i({source}{inst['index']})" for inst in elements for source in ("vb", "vw")]
        below, at_point, above = (columns(folder / f"el_t{ti}_s{si}.raw", wanted) for si in range(3))
        for inst in elements:
            body, well = f"i(vb{inst['index']})", f"i(vw{inst['index']})"
            at = (ti, inst["wi"], inst["li"])
            # v is swept inside the offset
            values["current"][at] = at_point[body].reshape(-1, points)
            values["r_inc"][at] = (2 * ELEMENT_STEP / (above[body] - below[body])).reshape(-1, points)
            values["g_junction"][at] = ((above[well] - below[well]) / (2 * ELEMENT_STEP)).reshape(-1, points)

        wanted = [f"i({source}{inst['index']})" for inst in elements for source in ("vw", "vg")]
        for oi in range(shape[3]):
            for ci in range(cap_points):
                cols = columns(folder / f"ec_t{ti}_o{oi}_v{ci}.raw", wanted, "complex")
                for inst in elements:
                    at = (ti, inst["wi"], inst["li"], oi, ci)
                    # the gate source carries the current into the gate, so its sign is turned
                    values["c_well"][at] = cols[f"i(vw{inst['index']})"][0].imag / omega
                    values["c_gate"][at] = -cols[f"i(vg{inst['index']})"][0].imag / omega

    bad = np.argwhere(~(values["r_inc"] > 0))
    if bad.size:
        ti, wi, li, oi, vi = bad[0]
        raise TableError(f"element r_inc {values['r_inc'][tuple(bad[0])]:g} ohm at {temps[ti]} C, "
                         f"W {grid.element_widths[wi]:g} um, L {grid.element_lengths[li]:g} um, "
                         f"offset {grid.element_offsets[oi]:g} V, v {grid.element_volts[vi]:g} V "
                         f"({len(bad)} such points)")
    values.update(
        w_um=np.array(grid.element_widths), l_um=np.array(grid.element_lengths),
        offset=np.array(grid.element_offsets), v=np.array(grid.element_volts),
        cap_v=np.array(grid.element_cap_volts), temp_c=np.array(temps, dtype=float),
    )
    return values


def build_corner(grid, corner, library, temps, work, part="devices"):
    """Run one deck of a corner and read its tables; part is devices or element."""
    folder = work / f"{'run' if part == 'devices' else 'element'}_{corner.name}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    deck = folder / "tables.sp"
    start = time.monotonic()
    if part == "devices":
        deck.write_text(render_deck(grid, corner, library, temps))
        run_ngspice(deck, folder)
        tables = assemble(grid, temps, folder, layout_instances(grid))
    else:
        deck.write_text(render_element_deck(grid, corner, library, temps))
        run_ngspice(deck, folder, mark="element table done")
        tables = {"element": assemble_element(grid, temps, folder, layout_elements(grid))}
    for raw in folder.glob("*.raw"):
        raw.unlink()
    return tables, time.monotonic() - start


def table_name(device, corner):
    return f"{device}_{corner}.npz"


def write_table(path, arrays, meta):
    with open(path, "wb") as handle:
        np.savez_compressed(handle, meta=np.array(json.dumps(meta, sort_keys=True)), **arrays)


def build(out, grid=FULL, corners=None, temps=None, kit=devices.KIT, pdk_root=None, jobs=None,
          work=None, limits=LIMITS, progress=print):
    """Build every table of the grid into out; on any failure out is left as it was."""
    library = devices.library_path(kit, pdk_root)
    if corners is None:
        names = set(grid.corners)
        corners = [c for c in lock_corners(limits) if not names or c.name in names]
    temps = tuple(temps or grid.temps or lock_temps(limits))
    out = Path(out)
    work = Path(work) if work else ROOT / "build" / "work" / f"tables-{grid.name}"
    staging = work / "staging"
    if staging.exists():
        shutil.rmtree(staging)
    staging.mkdir(parents=True)
    # The element decks are short, so they queue behind the device decks and mostly run
    # on the core that those leave free.
    runs = [(corner, part) for part in ("devices", "element") for corner in corners]
    jobs = jobs or min(len(runs), os.cpu_count() or 1)
    count = sum(len(f.instances) for f in layout_instances(grid))
    progress(f"tables: {grid.name} grid, {len(corners)} corners, temperatures {list(temps)}, "
             f"{count} devices and {len(layout_elements(grid))} elements, {jobs} at a time", flush=True)

    def one(corner, part):
        tables, seconds = build_corner(grid, corner, library, temps, work, part)
        for device, arrays in tables.items():
            meta = {"device": device, "corner": corner.name, "section": corner.section,
                    "kit": kit, "grid": grid.name, "note": grid.note,
                    "generator": "rockbed.tables", "gate_map": GATE_MAP.get(device),
                    "element_step_v": ELEMENT_STEP if device == "element" else None}
            if device == "element":
                meta["element_frequency_hz"] = ELEMENT_FREQUENCY
            write_table(staging / table_name(device, corner.name), arrays, meta)
        progress(f"tables: {corner.name} ({corner.section}) {part} done in {seconds:.0f} s", flush=True)

    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for future in [pool.submit(one, corner, part) for corner, part in runs]:
                future.result()
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise
    out.mkdir(parents=True, exist_ok=True)
    written = sorted(staging.glob("*.npz"))
    for path in written:
        os.replace(path, out / path.name)
    shutil.rmtree(staging)
    return [out / path.name for path in written]


# lookup

def bracket(axis, value, what, log=False):
    """Index and weight of value between two grid points; a single point must match."""
    axis = np.asarray(axis, dtype=float)
    if not math.isfinite(value):
        raise TableError(f"{what} {value} is not a number")
    tolerance = 1e-9 * max(1.0, abs(value))
    if value < axis[0] - tolerance or value > axis[-1] + tolerance:
        raise TableError(f"{what} {value:g} is outside the table's {axis[0]:g} to {axis[-1]:g}; "
                         "tables are never extrapolated")
    if axis.size == 1:
        return [(0, 1.0)]
    upper = int(np.clip(np.searchsorted(axis, value), 1, axis.size - 1))
    low, high = axis[upper - 1], axis[upper]
    if log:
        weight = math.log(value / low) / math.log(high / low)
    else:
        weight = (value - low) / (high - low)
    weight = min(max(weight, 0.0), 1.0)
    return [(upper - 1, 1.0 - weight), (upper, weight)]


def encode(quantity, values, widths):
    values = np.asarray(values, dtype=float)
    if quantity in PER_WIDTH:
        values = values / widths
    if quantity in LOG:
        return np.log(values)
    if quantity in SCALE:
        return np.arcsinh(values / SCALE[quantity])
    return values


def decode(quantity, value, width):
    if quantity in LOG:
        value = math.exp(value)
    elif quantity in SCALE:
        value = math.sinh(value) * SCALE[quantity]
    return value * width if quantity in PER_WIDTH else value


def interpolate(array, axes, point):
    """Multilinear interpolation of an encoded array; each axis is (values, on a log scale, name)."""
    weights = [bracket(values, coordinate, name, log) for (values, log, name), coordinate in zip(axes, point)]
    total = 0.0
    for combination in np.ndindex(*[len(w) for w in weights]):
        index = tuple(weights[k][c][0] for k, c in enumerate(combination))
        factor = math.prod(weights[k][c][1] for k, c in enumerate(combination))
        if factor:
            total += factor * array[index]
    return total


class DeviceTable:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such table (make tables builds them)")
        try:
            with np.load(path) as data:
                self.meta = json.loads(str(data["meta"]))
                self.arrays = {key: data[key] for key in data.files if key != "meta"}
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: unreadable table ({error})") from None
        self.path = path
        self.device = self.meta["device"]
        self.corner = self.meta["corner"]
        self.temps = [float(t) for t in self.arrays["temp_c"]]
        self._encoded = {}

    @classmethod
    def load(cls, device, corner, folder=ROOT / "build" / "tables"):
        short = devices.device(device).name
        table = cls(Path(folder) / table_name(short, corner))
        if table.device != short or table.corner != corner:
            raise TableError(f"{table.path}: holds {table.device} at {table.corner}")
        return table

    def temp_index(self, temp_c):
        for index, temp in enumerate(self.temps):
            if abs(temp - temp_c) < 1e-6:
                return index
        raise TableError(f"{self.path.name}: no table at {temp_c:g} C "
                         f"(temperatures {', '.join(f'{t:g}' for t in self.temps)})")

    def encoded(self, quantity, key):
        if (quantity, key) not in self._encoded:
            if quantity not in self.arrays:
                raise TableError(f"{self.path.name}: no quantity {quantity!r}")
            widths = self.arrays[key].reshape(1, 1, -1, 1, 1)
            self._encoded[quantity, key] = encode(quantity, self.arrays[quantity], widths)
        return self._encoded[quantity, key]

    def lookup(self, quantity, length_um, width_um, vgs, vds, temp_c):
        """A quantity of one finger at L, width per finger, VGS and VDS (magnitudes for the pfet)."""
        devices.check_length(self.device, length_um)
        devices.check_width(self.device, width_um)
        if quantity == "ft":
            gm = self.lookup("gm", length_um, width_um, vgs, vds, temp_c)
            cgg = self.lookup("cgg", length_um, width_um, vgs, vds, temp_c)
            return gm / (2 * math.pi * cgg)
        noise = quantity in NOISE
        ti = self.temp_index(temp_c)
        first, last = self.length_segment(length_um)
        array = self.encoded(quantity, "w_um")[ti][first:last]
        axes = [(self.arrays["l_um"][first:last], True, "L (um)"), (self.arrays["w_um"], True, "width (um)"),
                (self.arrays["noise_vgs" if noise else "vgs"], False, "VGS (V)"),
                (self.arrays["noise_vds" if noise else "vds"], False, "VDS (V)")]
        value = interpolate(array, axes, (length_um, width_um, vgs, vds))
        return decode(quantity, value, width_um)

    def length_segment(self, length_um):
        """The run of L nodes on the query's side of every edge where the models jump."""
        lengths = self.arrays["l_um"]
        first, last = 0, len(lengths)
        for edge in devices.DEVICES[self.device].l_breaks:
            split = int(np.searchsorted(lengths, edge, side="right"))
            if length_um <= edge:
                last = min(last, split)
            else:
                first = max(first, split)
        inside = lengths[0] <= length_um <= lengths[-1]
        if first >= last or inside and not lengths[first] <= length_um <= lengths[last - 1]:
            raise TableError(f"{self.path.name}: L {length_um:g} um lies between a bin edge where the "
                             "models jump and the table's next node on its side")
        return first, last

    def vgs_for_current(self, current, length_um, width_um, vds, temp_c):
        """VGS at which the table's drain current equals current.

        The lookup is linear in encoded current between VGS nodes, so the curve over the
        VGS axis at this L, width and VDS is inverted segment by segment, and the answer
        agrees with lookup("id", ...) to round-off.
        """
        devices.check_length(self.device, length_um)
        devices.check_width(self.device, width_um)
        ti = self.temp_index(temp_c)
        first, last = self.length_segment(length_um)
        array = self.encoded("id", "w_um")[ti][first:last]
        weights = [bracket(self.arrays["l_um"][first:last], length_um, "L (um)", True),
                   bracket(self.arrays["w_um"], width_um, "width (um)", True),
                   bracket(self.arrays["vds"], vds, "VDS (V)")]
        curve = np.zeros(array.shape[2])
        for (li, lw), (wi, ww), (vi, vw) in itertools.product(*weights):
            if lw * ww * vw:
                curve += lw * ww * vw * array[li, wi, :, vi]
        target = encode("id", current, width_um)
        vgs = self.arrays["vgs"]
        if not curve[0] <= target <= curve[-1]:
            raise TableError(f"{self.device}: {current:g} A is outside the table's range at "
                             f"L {length_um:g} um, width {width_um:g} um, VDS {vds:g} V, {temp_c:g} C")
        upper = int(np.argmax(curve >= target))
        if upper == 0:
            return float(vgs[0])
        low, high = curve[upper - 1], curve[upper]
        weight = (target - low) / (high - low)
        return float(vgs[upper - 1] + weight * (vgs[upper] - vgs[upper - 1]))


class ElementTable(DeviceTable):
    """The held-off element: a pfet_01v8_lvt, well on diffusion b, gate at an offset above b."""

    @classmethod
    def load(cls, corner, folder=ROOT / "build" / "tables"):
        table = cls(Path(folder) / table_name("element", corner))
        if table.device != "element" or table.corner != corner:
            raise TableError(f"{table.path}: holds {table.device} at {table.corner}")
        return table

    def encoded(self, quantity, key):
        if quantity not in self._encoded:
            if quantity not in ELEMENT:
                raise TableError(f"{self.path.name}: no quantity {quantity!r}")
            widths = self.arrays["w_um"].reshape(1, -1, 1, 1, 1)
            self._encoded[quantity] = encode(quantity, self.arrays[quantity], widths)
        return self._encoded[quantity]

    def lookup(self, quantity, width_um, length_um, volts, offset, temp_c):
        """A quantity of one finger at v = V(a) - V(b) and the gate offset above b."""
        devices.check_length(ELEMENT_DEVICE, length_um)
        devices.check_width(ELEMENT_DEVICE, width_um)
        array = self.encoded(quantity, None)[self.temp_index(temp_c)]
        volts_axis = "cap_v" if quantity in ELEMENT_CAPACITANCE else "v"
        axes = [(self.arrays["w_um"], True, "width (um)"), (self.arrays["l_um"], True, "L (um)"),
                (self.arrays["offset"], False, "gate offset (V)"),
                (self.arrays[volts_axis], False, "element voltage (V)")]
        value = interpolate(array, axes, (width_um, length_um, offset, volts))
        return decode(quantity, value, width_um)


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(prog="rockbed tables", description="Build the device tables.")
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    parser.add_argument("--grid", choices=sorted(GRIDS), default="full")
    parser.add_argument("--kit", default=devices.KIT)
    parser.add_argument("--corners", help="comma-separated corner names of the lock")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    grid = GRIDS[args.grid]
    corners = None
    if args.corners:
        wanted = args.corners.split(",")
        known = {c.name: c for c in lock_corners()}
        unknown = [name for name in wanted if name not in known]
        if unknown:
            parser.error(f"no corner {unknown[0]} in the lock ({', '.join(known)})")
        corners = [known[name] for name in wanted]
    start = time.monotonic()
    try:
        written = build(args.out, grid, corners=corners, kit=args.kit, jobs=args.jobs)
    except (TableError, devices.KitError, devices.SizeError) as error:
        print(f"rockbed tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: {len(written)} tables in {args.out}, {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
