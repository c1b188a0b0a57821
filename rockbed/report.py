"""The preamplifier's sizing report: predicted figures beside ngspice at typical."""

import argparse
import json
import math
import re
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import devices
from .checks.prediction import PredictionError, compare, read_predicted, read_simulated, worst
from .netlist import OTA_GROUPS, SIZING_GROUP, environment
from .spec import load as load_spec
from .tables import TableError, run_ngspice
from .layout.cells import pair_fingers

ROOT = Path(__file__).resolve().parent.parent
GBW_FREQUENCY = 1e4
RUN_MARK = "report run done"
FIT_DB_MAX = 1.0
FIT_DEGREES_MAX = 3.0


class ReportError(Exception):
    pass


# typical run

def op_groups(sizing):
    """Each predicted group with the instance paths of its fingers under xota."""
    fingers, _ = pair_fingers(sizing["pair"])
    pair = {"pair_out": [f"xpair.x{f['name']}" for f in fingers if f["name"].startswith("ma")],
            "pair_in": [f"xpair.x{f['name']}" for f in fingers if f["name"].startswith("mb")]}
    groups = []
    for name, paths in pair.items():
        groups.append({"name": name, "device": "nfet_01v8_lvt", "devices": paths})
    for role, (prefix, *_) in OTA_GROUPS.items():
        group = sizing["groups"][SIZING_GROUP[role]]
        groups.append({"name": role, "device": group["device"],
                       "devices": [f"x{prefix}{index + 1}" for index in range(group["fingers"])]})
    return groups


def typical_deck(sizing, cells, folder, section="tt", temp=27, vdd=1.2):
    caps = sizing["capacitors"]
    return environment().get_template("report_typical.sp.j2").render(
        section=section, temp=temp, vdd=vdd, library=devices.library_path(),
        cells=Path(cells).resolve(), folder=Path(folder).resolve(), vref=sizing["vref"],
        iref=sizing["reference_a"], c1=caps["c1_f"], c2=caps["c2_f"], c1_cin=caps["c1_f"] + caps["cin_f"],
        cload=sizing["cload_f"], groups=op_groups(sizing), gbw_frequency=GBW_FREQUENCY)


def run_typical(sizing, cells, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "typical.sp"
    deck.write_text(typical_deck(sizing, cells, folder))
    try:
        text = run_ngspice(deck, folder, RUN_MARK, failed_measure=True)
    except TableError as error:
        raise ReportError(str(error)) from None
    figures = [line.strip() for line in text.splitlines() if re.match(r"^\S+ = \S+$", line.strip())]
    return figures, read_open_loop(folder / "open_loop.txt")


def read_open_loop(path):
    """Frequency and complex gain from wrdata of a complex vector: f, re, im per line."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: the open-loop run wrote no data")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise ReportError(f"{path}: unreadable AC data ({error})") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 50:
        raise ReportError(f"{path}: expected three columns of AC data, found shape {data.shape}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# poles and zeros of the simulated response

def rational(params, freqs, poles, zeros):
    s = 1j * freqs
    gain = math.exp(params[0])
    response = np.full(freqs.shape, gain, dtype=complex)
    for index in range(poles):
        response /= 1 + s / math.exp(params[1 + index])
    for index in range(zeros):
        # a zero z (Hz, positive in the right half plane) gives 1 - s/z
        response *= 1 - s / params[1 + poles + index]
    return response


def fit_response(freqs, gain, start_poles, start_zeros, top=3e6):
    """Poles (Hz) and signed zeros (Hz) of a rational fit to the AC data, from a start."""
    keep = freqs <= top
    freqs, gain = freqs[keep], gain[keep]
    poles, zeros = len(start_poles), len(start_zeros)
    start = [math.log(abs(gain[0]))] + [math.log(p) for p in start_poles] + list(start_zeros)

    def residual(params):
        ratio = np.log(rational(params, freqs, poles, zeros) / gain)
        return np.concatenate([ratio.real, ratio.imag])

    result = least_squares(residual, start, x_scale="jac", max_nfev=2000)
    ratio = np.log(rational(result.x, freqs, poles, zeros) / gain)
    worst_db = float(np.max(np.abs(ratio.real)) * 20 / math.log(10))
    worst_degrees = float(np.max(np.abs(ratio.imag)) * 180 / math.pi)
    fitted_poles = sorted(math.exp(p) for p in result.x[1:1 + poles])
    fitted_zeros = sorted(result.x[1 + poles:], key=abs)
    return fitted_poles, fitted_zeros, worst_db, worst_degrees


def simulated_figures(sizing, figures, freqs, gain):
    """The report run's figures, with the poles and zeros fitted, as name = value lines."""
    typical = sizing["typical"]["poles"]
    poles, zeros, worst_db, worst_degrees = fit_response(freqs, gain, typical["poles_hz"][:3],
                                                         typical["zeros_hz"][:1])
    lines = list(figures)
    if worst_db > FIT_DB_MAX or worst_degrees > FIT_DEGREES_MAX:
        # an unfitted response leaves the pole figures out, so the check fails on them
        lines.append(f"# pole fit missed by {worst_db:.2f} dB and {worst_degrees:.1f} degrees")
    else:
        lines += [f"pole1_hz = {poles[0]:.6g}", f"pole2_hz = {poles[1]:.6g}", f"zero1_hz = {zeros[0]:.6g}"]
    fit = {"poles_hz": poles, "zeros_hz": zeros, "worst_db": worst_db, "worst_degrees": worst_degrees}
    return lines, fit


# document

def fmt(value, digits=3):
    if value is None:
        return "none"
    if value == 0 or 1e-3 <= abs(value) < 1e5:
        return f"{value:.{digits}g}"
    return f"{value:.{digits}e}"


def si(value, unit):
    for scale, prefix in ((1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"),
                          (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def table(headers, rows):
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def read_openloop_sims(path):
    """Lines of `signoff sim ... openloop` as {point: figures}."""
    results = {}
    if not path or not Path(path).is_file():
        return results
    for line in Path(path).read_text().splitlines():
        found = re.match(r"openloop (\w+) temp=([-\d.]+) vdd=([\d.]+): (.*)$", line)
        if not found:
            continue
        corner, temp, vdd, rest = found.groups()
        point = f"{corner} {float(vdd):g} V {float(temp):g} C"
        values = {key: float(value) for key, value in re.findall(r"(\w+)=([-\d.e+]+)", rest)}
        # a point without its figures is left out, so that the count of points falls short
        if values:
            results[point] = values
    return results


def write(sizing, rows, fit, run_note, openloop, openloop_note, noise_budget):
    design = sizing["groups"]
    caps = sizing["capacitors"]
    figures = sizing["figures"]
    out = []
    add = out.append

    add("# Preamplifier OTA sizing report\n")
    add("This report is written by `make report` from the sizing (`rockbed.sizing.preamp`), the device "
        "tables and the ngspice runs named below. Do not edit it by hand.\n")
    add("## The OTA\n")
    add("The OTA is a two-stage Miller amplifier. An nfet_01v8_lvt pair in weak inversion feeds a "
        "pfet_01v8_lvt mirror, and a pfet_01v8_lvt common-source stage with an nfet current sink drives "
        "`out`. Cc runs from the first stage's output to `out`. The reference current into `ibias` is "
        "mirrored to the tail and the sink. There is no nulling resistor yet (see the loop in reset).\n")
    group_rows = []
    for name, group in design.items():
        group_rows.append([name, group["device"], f"{group['width']:g}", f"{group['length']:g}", group["fingers"]])
    add(table(["Group", "Device", "W per finger (um)", "L (um)", "Fingers"], group_rows) + "\n")
    add("The pair's fingers count one side; both sides are drawn A B B A with a dummy at each end. "
        "The switch is the reset switch of the loop study in the bench, not part of the OTA cell.\n")
    add(table(["Capacitor", "Units", "Unit side (um)", "Typical value"], [
        ["C1", caps["c1_units"], caps["unit_um"], si(caps["c1_f"], "F")],
        ["C2", caps["c2_units"], caps["unit_um"], si(caps["c2_f"], "F")],
        ["Cc", caps["cc_units"], caps["cc_unit_um"], si(caps["cc_f"], "F")],
        ["Cin (pair gate, tables)", "", "", si(caps["cin_f"], "F")],
    ]) + "\n")
    add(f"`vref` is {sizing['vref']:.3f} V and the reference current is {sizing['reference_a'] * 1e6:g} uA.\n")

    add("## Predicted against simulated at typical\n")
    add(run_note + "\n")
    add(table(["Figure", "Predicted", "Simulated", "Error", "Within 15 %"],
              [[r.name, fmt(r.predicted), fmt(r.simulated), "missing" if r.simulated is None else
                f"{100 * r.error:.1f} %", "yes" if r.ok else "no"] for r in rows]) + "\n")
    worst_row = worst(rows)
    add(f"The worst figure is {worst_row.name} at {100 * worst_row.error:.1f} %. The gains and currents are "
        "summed over each group's fingers. Poles and zeros are in Hz, and a positive zero lies in the "
        "right half plane. The simulated poles and zero come from a least-squares fit of three poles and "
        f"one zero to the simulated open-loop response up to 3 MHz, which stays within "
        f"{fit['worst_db']:.2f} dB and {fit['worst_degrees']:.1f} degrees of it. The gain-bandwidth "
        f"is the gain at {GBW_FREQUENCY:g} Hz times that frequency, in the prediction and the run alike.\n")

    add("## Input common-mode window\n")
    margin = sizing["window_margin_v"]
    add(f"At each point `vref` must keep the tail, both pair devices and the second stage saturated "
        f"(VDS at least 2 ID/gm, from the tables), less a 3-sigma mismatch margin of {margin * 1e3:.1f} mV "
        "from the kit's threshold mismatch of the pair and the load. The table gives every corner, "
        "supply and temperature of the lock, 125 C included.\n")
    window = figures["window"]
    low = max(r["low_v"] for r in window)
    high = min(r["high_v"] for r in window)
    add(f"The common window is {low:.3f} to {high:.3f} V, and `vref` is set to its centre on a 5 mV step.\n")
    add(table(["Point", "Lowest vref (V)", "Highest vref (V)", "vref inside"],
              [[r["point"], f"{r['low_v']:.3f}", f"{r['high_v']:.3f}", "yes" if r["inside"] else "no"]
               for r in window]) + "\n")
    pfet = sizing["pfet_pair"]
    add("### The other polarity\n")
    if pfet.get("load"):
        load = pfet["load"]
        empty = [r for r in pfet["window"] if r["low_v"] > r["high_v"]]
        worst_noise = max(r["pair_load_uv"] for r in pfet["noise"])
        nfet_noise = max(math.sqrt(sum(r[f"{part}_uv"] ** 2 for part in
                                       ("pair_thermal", "pair_flicker", "load_thermal", "load_flicker")))
                         for r in figures["noise"])
        add(f"A pfet_01v8_lvt pair of the same size, body on its common source, with a pfet tail of the bias "
            f"unit's size and the quietest nfet mirror that holds the load factor (W {load['width']:g} um, "
            f"L {load['length']:g} um, {load['fingers']} fingers, factor {pfet['load_factor']:.2f}) was "
            f"evaluated at the same points. Its common window runs from {pfet['common_low_v']:.3f} V up to "
            f"{pfet['common_high_v']:.3f} V, so no fixed `vref` fits it, and {len(empty)} of "
            f"{len(pfet['window'])} points have no window of their own. Its pair and load noise at 85 C reaches "
            f"{worst_noise:.1f} uVrms, against {nfet_noise:.1f} uVrms for the nfet pair and its load. The nfet pair is therefore built. PSRR of the two was not compared; it waits "
            "on the `psrr` bench of the whole block.\n")
        worst_low = max(pfet["window"], key=lambda r: r["low_v"])
        worst_high = min(pfet["window"], key=lambda r: r["high_v"])
        add(table(["pfet pair", "Point", "Lowest vref (V)", "Highest vref (V)"], [
            ["highest lower end", worst_low["point"], f"{worst_low['low_v']:.3f}", f"{worst_low['high_v']:.3f}"],
            ["lowest upper end", worst_high["point"], f"{worst_high['low_v']:.3f}", f"{worst_high['high_v']:.3f}"],
        ]) + "\n")
    else:
        add(f"A pfet pair was evaluated and has no load that holds the noise factor ({pfet['why']}), so the "
            "nfet pair is built.\n")

    add("## Noise at 85 C\n")
    add("Input-referred noise from 10 Hz to 10 kHz at 1.2 V, on both sides, referred through "
        "(C1 + C2 + Cin)/C1. Thermal density is taken flat from the tables' 1 kHz value, and flicker "
        "as S(1 kHz)(1 kHz/f)^a with a from the 10 Hz and 1 kHz values. The pseudoresistors are "
        "not sized yet, so their line is the budget's. The load noise factor is 1 + gm3/gm1.\n")
    add(table(["Point", "Pair thermal", "Pair flicker", "Load thermal", "Load flicker", "Pseudoresistors (budget)",
               "Total (uVrms)", "Load factor"],
              [[r["point"], f"{r['pair_thermal_uv']:.2f}", f"{r['pair_flicker_uv']:.2f}", f"{r['load_thermal_uv']:.2f}",
                f"{r['load_flicker_uv']:.2f}", f"{r['pseudoresistor_uv']:.2f}", f"{r['total_uv']:.2f}",
                f"{r['load_factor']:.2f}"] for r in figures["noise"]]) + "\n")
    search = sizing["search"]["pair"]
    add("The pair and its load were chosen from these candidates, smallest gate area first. A candidate "
        "must reach the typical open-loop gain target, keep 1 dB over the 66 dB target at every point, "
        f"and have a window. The total noise budget is {noise_budget:g} uVrms. When no candidate meets "
        "that too, the quietest of the rest is taken.\n")
    add(table(["Fingers per side", "L (um)", "Load", "Thermal", "Flicker", "Total (uVrms)", "Typical gain (dB)",
               "Worst gain (dB)", "Misses"],
              [[r["fingers"], f"{r['length_um']:g}", r.get("load", ""), fmt(r.get("thermal_uv")),
                fmt(r.get("flicker_uv")), fmt(r.get("total_uv")), fmt(r.get("gain_db")),
                fmt(r.get("worst_gain_db")), (r.get("why") or "none") + (" (chosen)" if r.get("chosen") else "")]
               for r in search]) + "\n")

    add("## Open-loop gain, f_H and supply current\n")
    add("Open-loop gain from the tables (gm over the node conductances) and from the `openloop` bench "
        "run with `signoff sim` on the schematic (" + openloop_note + "). f_H is beta gm1/(2 pi Cc) with "
        "beta = C2/(C1 + C2 + Cin), at the lock corner's own capacitance and over the kit's low, nominal "
        "and high MIM values. The supply current counts the reference, the tail and the second stage.\n")
    rows_out = []
    for gain_row, f_row, current_row in zip(figures["gain"], figures["f_high"], figures["current"]):
        point = gain_row["point"]
        sim = openloop.get(point, {})
        rows_out.append([point, f"{gain_row['gain_db']:.1f}", fmt(sim.get("gain_db")),
                         f"{f_row['lock_hz']:.0f}", f"{f_row['low_hz']:.0f}", f"{f_row['high_hz']:.0f}",
                         f"{current_row['idd_ua']:.2f}"])
    add(table(["Point", "Gain, tables (dB)", "Gain, ngspice (dB)", "f_H (Hz)", "f_H, low MIM", "f_H, high MIM",
               "Supply (uA)"], rows_out) + "\n")
    spread = [r[k] for r in figures["f_high"] for k in ("low_hz", "nom_hz", "high_hz")]
    add(f"Over every point and MIM value f_H spans {min(spread):.0f} to {max(spread):.0f} Hz, centred "
        f"geometrically near {math.sqrt(min(spread) * max(spread)):.0f} Hz.\n")

    add("## The loop in reset and in normal operation\n")
    add("In reset the closed switch puts C1 on the inverting input, and the OTA runs in unity feedback. "
        "The table gives the loop's unity-gain frequency and phase margin from the tables' small-signal "
        "model and from the `openloop` bench (double injection at the inverting input, same run as above). "
        "The Miller zero gm2/(2 pi Cc) lies in the right half plane.\n")
    loop_rows = []
    for row in figures["loop"]:
        sim = openloop.get(row["point"], {})
        loop_rows.append([row["point"], si(row["switch_on_ohm"], "ohm"), fmt(row["miller_zero_hz"]),
                          fmt(row["ugf_reset_hz"]), fmt(row["pm_reset_deg"]), fmt(sim.get("pm_reset_deg")),
                          fmt(row["pm_normal_deg"]), fmt(sim.get("pm_normal_deg"))])
    add(table(["Point", "Switch on", "Miller zero (Hz)", "Reset crossing (Hz)", "Reset margin, tables",
               "Reset margin, ngspice", "Normal margin, tables", "Normal margin, ngspice"], loop_rows) + "\n")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rockbed.report")
    parser.add_argument("sizing")
    parser.add_argument("cells")
    parser.add_argument("--run", default=str(ROOT / "build" / "preamp" / "report_run"))
    parser.add_argument("--simulated", default=str(ROOT / "build" / "preamp" / "simulated.txt"))
    parser.add_argument("--predicted", default=str(ROOT / "build" / "preamp" / "predicted.json"))
    parser.add_argument("--openloop", help="output of signoff sim for the openloop bench")
    parser.add_argument("--out", help="the report to write")
    args = parser.parse_args(argv)
    sizing = json.loads(Path(args.sizing).read_text())
    try:
        figures, (freqs, gain) = run_typical(sizing, args.cells, args.run)
        lines, fit = simulated_figures(sizing, figures, freqs, gain)
    except (ReportError, ValueError) as error:
        print(f"report run failed: {error}", file=sys.stderr)
        return 1
    Path(args.simulated).write_text("\n".join(lines) + "\n")
    print(f"wrote {args.simulated}")
    if not args.out:
        return 0
    try:
        rows = compare(read_predicted(args.predicted), read_simulated(args.simulated))
    except PredictionError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run_note = (f"The simulated figures come from one ngspice run at tt, 27 C, 1.2 V (`.op`, then an "
                f"open-loop `.ac` with the feedback network as load), made by `make report` on {stamp}.")
    openloop = read_openloop_sims(args.openloop)
    expected = len(sizing["figures"]["gain"])
    if args.openloop and len(openloop) != expected:
        print(f"report: {args.openloop} holds {len(openloop)} open-loop points, not {expected}", file=sys.stderr)
        return 1
    openloop_note = (f"{len(openloop)} points, run by `make report` on {stamp}" if openloop
                     else "not run for this report")
    budget = load_spec(ROOT / "specs" / "preamp.yaml")["targets"]["noise_uvrms"]["total"]
    Path(args.out).write_text(write(sizing, rows, fit, run_note, openloop, openloop_note, budget))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
