"""Build time and accuracy of the device tables, against ngspice and a square law."""

import argparse
import math
import os
import platform
import random
import resource
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import devices
from .probe import Point, operating_points
from .tables import (FULL, GATE_MAP, ROOT, VGS_MAX, DeviceTable, TableError, build, lock_corners,
                     lock_temps)

DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")

# one probe call each; every corner once and both temperatures
CASES = (("tt", 27), ("tt", 85), ("ss", 85), ("ff", 27), ("sf", 27), ("fs", 85))

# point set, gate levels as overdrives above a rough threshold
SEED = 130
SPAN = (0.2, 0.8)
VDS_MIN = 0.1
ROUGH_VTH = {"nfet_01v8_lvt": 0.45, "pfet_01v8_lvt": 0.40, "nfet_03v3_nvt": -0.10}
OVERDRIVES = (-0.30, -0.20, -0.12, -0.04, 0.05, 0.14, 0.30, 0.50, 0.75)

# regions by VGS - VTH
WEAK_BELOW = -0.1
STRONG_ABOVE = 0.2
REGIONS = ("weak", "moderate", "strong")

# square-law fit point
FIT_LENGTH = {"nfet_01v8_lvt": 1.0, "pfet_01v8_lvt": 1.0, "nfet_03v3_nvt": 0.7}
FIT_WIDTH = 5.0
FIT_VDS = 1.2
FIT_OVERDRIVE = 0.3


class BenchError(Exception):
    pass


def between(rng, axis, log, avoid=()):
    # never across an edge where the models jump or a band they refuse
    intervals = [(low, high) for low, high in zip(axis, axis[1:])
                 if not any(start < high and stop >= low for start, stop in avoid)]
    low, high = intervals[rng.randrange(len(intervals))]
    fraction = rng.uniform(*SPAN)
    if log:
        return low * (high / low) ** fraction
    return low + (high - low) * fraction


def gate_voltage(rng, device, target):
    start, step = GATE_MAP[device]
    intervals = round((VGS_MAX - start) / step)
    index = min(max(math.floor((target - start) / step), 0), intervals - 1)
    return start + step * (index + rng.uniform(*SPAN))


def bench_points():
    """The fixed point set: (corner, temperature) to a list of points."""
    rng = random.Random(SEED)
    vds_axis = [v for v in FULL.vds if v >= VDS_MIN]
    cases = {}
    for case in CASES:
        points = []
        for device in DEVICES:
            for overdrive in OVERDRIVES:
                dev = devices.DEVICES[device]
                length = between(rng, FULL.lengths[device], log=True,
                                 avoid=[(edge, edge) for edge in dev.l_breaks])
                width = between(rng, FULL.widths[device], log=True, avoid=dev.bad_widths)
                vds = between(rng, vds_axis, log=False)
                vgs = gate_voltage(rng, device, ROUGH_VTH[device] + overdrive)
                points.append(Point(device, round(length, 4), round(width, 4), round(vgs, 4),
                                    round(vds, 4)))
        cases[case] = points
    return cases


# square law

def fit_mu_cox(table, device, temp_c):
    """mu Cox from the table's grid point nearest FIT_OVERDRIVE at the fit L, width and VDS."""
    length = FIT_LENGTH[device]
    candidates = []
    for vgs in table.arrays["vgs"]:
        vth = table.lookup("vth", length, FIT_WIDTH, float(vgs), FIT_VDS, temp_c)
        candidates.append((abs(vgs - vth - FIT_OVERDRIVE), float(vgs), vth))
    _, vgs, vth = min(candidates)
    current = table.lookup("id", length, FIT_WIDTH, vgs, FIT_VDS, temp_c)
    return 2 * current * length / (FIT_WIDTH * (vgs - vth) ** 2)


# ID = (beta/2)(VGS - VTH)^2 and gm = beta (VGS - VTH) above VTH, both zero below, with
# beta = mu Cox W/L and VTH the ngspice vth of the point
def square_law(mu_cox, point, vth):
    overdrive = point.vgs - vth
    if overdrive <= 0:
        return 0.0, 0.0
    beta = mu_cox * point.width_um / point.length_um
    return beta / 2 * overdrive ** 2, beta * overdrive


# comparison

def relative_error(model, reference, what):
    if not (math.isfinite(model) and math.isfinite(reference)) or reference == 0:
        raise BenchError(f"{what}: cannot compare {model!r} with the ngspice value {reference!r}")
    return abs(model - reference) / abs(reference)


def region_of(overdrive):
    if overdrive < WEAK_BELOW:
        return "weak"
    return "moderate" if overdrive <= STRONG_ABOVE else "strong"


def probe_all(cases, sections):
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        futures = {case: pool.submit(operating_points, points, sections[case[0]], case[1])
                   for case, points in cases.items()}
        results = {case: future.result() for case, future in futures.items()}
    return results, time.monotonic() - start


def load_tables(folder):
    """Each table with its square-law mu Cox, by (device, corner, temperature)."""
    fits = {}
    for corner, temp_c in CASES:
        for device in DEVICES:
            table = DeviceTable.load(device, corner, folder)
            fits[device, corner, temp_c] = (table, fit_mu_cox(table, device, temp_c))
    return fits


def compare(cases, results, fits):
    rows = []
    for (corner, temp_c), points in cases.items():
        for point, spice in zip(points, results[corner, temp_c]):
            table, mu_cox = fits[point.device, corner, temp_c]
            where = f"{point.device} {corner} {temp_c} C {point}"
            table_id = table.lookup("id", point.length_um, point.width_um, point.vgs, point.vds, temp_c)
            table_gm = table.lookup("gm", point.length_um, point.width_um, point.vgs, point.vds, temp_c)
            square_id, square_gm = square_law(mu_cox, point, spice["vth"])
            overdrive = point.vgs - spice["vth"]
            rows.append({
                "point": point, "corner": corner, "temp_c": temp_c, "spice_id": spice["id"],
                "overdrive": overdrive, "region": region_of(overdrive),
                "triode": overdrive > 0 and point.vds < overdrive,
                "table_id": relative_error(table_id, spice["id"], where + " ID"),
                "table_gm": relative_error(table_gm, spice["gm"], where + " gm"),
                "square_id": relative_error(square_id, spice["id"], where + " ID"),
                "square_gm": relative_error(square_gm, spice["gm"], where + " gm"),
            })
    return rows


# report

def percent(value):
    value *= 100
    if value >= 100:
        return f"{value:.0f}"
    if value >= 10:
        return f"{value:.1f}"
    return f"{value:.2f}" if value >= 1 else f"{value:.3f}"


def print_errors(rows):
    header = (f"{'device':<15}{'region':<10}{'points':>6}{'triode':>7}   "
              f"{'table ID':>16}{'table gm':>16}   {'square ID':>16}{'square gm':>16}")
    print(header)
    print(f"{'':<38}" + f"{'median / worst':>16}" * 2 + "   " + f"{'median / worst':>16}" * 2)
    for device in DEVICES:
        for region in REGIONS:
            chosen = [row for row in rows if row["point"].device == device and row["region"] == region]
            line = f"{device:<15}{region:<10}{len(chosen):>6}"
            if not chosen:
                print(line + "   no points in this region")
                continue
            line += f"{sum(row['triode'] for row in chosen):>7}   "
            for index, name in enumerate(("table_id", "table_gm", "square_id", "square_gm")):
                errors = [row[name] for row in chosen]
                cell = f"{percent(statistics.median(errors))} / {percent(max(errors))}"
                line += ("   " if index == 2 else "") + f"{cell:>16}"
            print(line)


def print_worst(rows):
    for device in DEVICES:
        chosen = [row for row in rows if row["point"].device == device]
        row = max(chosen, key=lambda row: max(row["table_id"], row["table_gm"]))
        point = row["point"]
        print(f"  {device}: {row['corner']} {row['temp_c']} C, L {point.length_um:g} um, "
              f"width {point.width_um:g} um, VGS {point.vgs:g} V, VDS {point.vds:g} V "
              f"(VGS - VTH {row['overdrive']:+.3f} V, ID {row['spice_id']:.3g} A): "
              f"ID {percent(row['table_id'])} %, gm {percent(row['table_gm'])} %")


def host():
    model = "unknown CPU"
    try:
        for line in Path("/proc/cpuinfo").read_text().splitlines():
            if line.startswith("model name"):
                model = line.partition(":")[2].strip()
                break
    except OSError:
        pass
    run = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    version = next((word for word in run.stdout.split() if word.startswith("ngspice-")), "ngspice ?")
    return f"{os.cpu_count()} cores, {model}, {platform.machine()}, {version}"


def timed_build(out):
    corners = lock_corners()
    temps = lock_temps()
    # a device and an element deck a corner
    jobs = min(2 * len(corners), os.cpu_count() or 1)
    print(f"build: {len(corners)} corners ({' '.join(c.name for c in corners)}), temperatures "
          f"{' '.join(str(t) for t in temps)} C, {jobs} ngspice runs at a time, load average "
          f"{os.getloadavg()[0]:.2f} before", flush=True)

    # Build in a work folder of our own, because the default one is shared with make
    # tables and build() clears its staging folder on start.
    work = out.parent / f"{out.name}-work"
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    itself = resource.getrusage(resource.RUSAGE_SELF)
    start = time.monotonic()
    written = build(out, FULL, corners=corners, temps=temps, jobs=jobs, work=work)
    wall = time.monotonic() - start
    children_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    itself_after = resource.getrusage(resource.RUSAGE_SELF)
    spice_cpu = (children_after.ru_utime + children_after.ru_stime
                 - children.ru_utime - children.ru_stime)
    python_cpu = itself_after.ru_utime + itself_after.ru_stime - itself.ru_utime - itself.ru_stime
    print(f"build: {len(written)} tables in {out}, wall {wall:.1f} s, ngspice CPU {spice_cpu:.1f} s "
          f"(children), Python CPU {python_cpu:.1f} s, {os.cpu_count()} cores", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rockbed.bench_tables",
                                     description="Time a full table build and hold the tables "
                                                 "and a square law against ngspice.")
    parser.add_argument("--out", default=str(ROOT / "build" / "bench" / "tables"),
                        help="table folder (default build/bench/tables)")
    parser.add_argument("--skip-build", action="store_true",
                        help="reuse the tables already in --out")
    args = parser.parse_args(argv)
    out = Path(args.out)

    try:
        print(f"host: {host()}", flush=True)
        if args.skip_build:
            print(f"build: skipped, tables from {out}")
        else:
            timed_build(out)

        fits = load_tables(out)
        cases = bench_points()
        sections = {corner.name: corner.section for corner in lock_corners()}
        results, seconds = probe_all(cases, sections)
        rows = compare(cases, results, fits)
    except (TableError, BenchError, devices.KitError, devices.SizeError, OSError) as error:
        print(f"bench_tables: {error}", file=sys.stderr)
        return 1

    count = sum(len(points) for points in cases.values())
    print()
    print(f"accuracy: {count} points in {len(cases)} ngspice calls ({seconds:.1f} s), "
          f"{len(OVERDRIVES)} gate levels a device in each of "
          + ", ".join(f"{corner} {temp} C" for corner, temp in cases) + ".")
    print(f"Every L, width, VGS and VDS lies about {SPAN[0]:.0%} to {SPAN[1]:.0%} of the way between "
          f"two table nodes (L and width on a log scale), with VDS {VDS_MIN:g} to {FULL.vds[-1]:g} V "
          f"and seed {SEED}. VGS and VDS are magnitudes for the pfet.")
    print("The square law is ID = (beta/2)(VGS - VTH)^2 above VTH and 0 below, gm = beta (VGS - VTH), "
          "with VTH the ngspice vth of each point and beta = mu Cox W/L.")
    print(f"mu Cox is fitted once per device, corner and temperature from the table at width "
          f"{FIT_WIDTH:g} um, VDS {FIT_VDS:g} V, the grid VGS nearest VTH + {FIT_OVERDRIVE:g} V and "
          + ", ".join(f"L {length:g} um ({device})" for device, length in FIT_LENGTH.items()) + ".")
    print("It is the saturation form at every point, also where VDS < VGS - VTH (the triode column).")
    print(f"Regions by VGS - VTH: weak below {WEAK_BELOW:g} V, moderate {WEAK_BELOW:g} to "
          f"{STRONG_ABOVE:g} V, strong above. Errors are |model - ngspice| / |ngspice| in percent.")
    print()
    print_errors(rows)
    print()
    print("mu Cox (uA/V^2):")
    for device in DEVICES:
        values = [f"{corner} {temp} C {fits[device, corner, temp][1] * 1e6:.1f}" for corner, temp in CASES]
        print(f"  {device}: " + ", ".join(values))
    print()
    print("worst table point of each device:")
    print_worst(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
