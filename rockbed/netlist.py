"""Render the cells' netlists from the sizing with the Jinja2 templates."""

import json
import sys
from pathlib import Path

import jinja2

from .devices import KIT_PREFIX, MIM
from .layout.cells import c1_dummy_count, pair_fingers

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


# drain, gate, source and body of each group's fingers in the OTA
OTA_GROUPS = {
    "bias": ("mb", "ibias", "ibias", "vss", "vss"),
    "tail": ("mt", "tail", "ibias", "vss", "vss"),
    "load_in": ("ml", "first_in", "first_in", "vdd", "vdd"),
    "load_out": ("mlo", "first_out", "first_in", "vdd", "vdd"),
    "second": ("ms", "out", "first_out", "vdd", "vdd"),
    "sink": ("mk", "out", "ibias", "vss", "vss"),
}
SIZING_GROUP = {"bias": "bias", "tail": "tail", "load_in": "load", "load_out": "load",
                "second": "second", "sink": "sink"}


def ota_devices(sizing):
    devices = []
    for role, (prefix, drain, gate, source, body) in OTA_GROUPS.items():
        group = sizing["groups"][SIZING_GROUP[role]]
        for index in range(group["fingers"]):
            devices.append({"name": f"{prefix}{index + 1}", "drain": drain, "gate": gate, "source": source,
                            "body": body, "subcircuit": KIT_PREFIX + group["device"],
                            "width": group["width"], "length": group["length"]})
    return devices


def render_drawn(sizing):
    """The cells that are drawn today: the input pair and C1."""
    env = environment()
    pair = sizing["pair"]
    fingers, _ = pair_fingers(pair)
    c1 = sizing["c1"]
    return {
        "preamp_pair": env.get_template("preamp_pair.spice.j2").render(
            fingers=fingers, device=pair["device"],
            width=pair["finger_width_um"], length=pair["length_um"]),
        "preamp_c1": env.get_template("preamp_c1.spice.j2").render(
            units=c1["units"], dummies=c1_dummy_count(c1),
            device=c1["device"], unit=c1["unit_um"]),
    }


def render_ota(sizing):
    return environment().get_template("preamp_ota.spice.j2").render(
        devices=ota_devices(sizing), mim=KIT_PREFIX + MIM,
        cc_units=sizing["capacitors"]["cc_units"], cc_unit=sizing["capacitors"]["cc_unit_um"])


def render_cells(sizing):
    return {**render_drawn(sizing), "preamp_ota": render_ota(sizing)}


def render_benches(sizing):
    env = environment()
    caps = sizing["capacitors"]
    switch = sizing["groups"]["switch"]
    return {
        "openloop": env.get_template("openloop.sp.j2").render(
            vref=sizing["vref"], iref=sizing["reference_a"], c1=caps["c1_f"], c2=caps["c2_f"],
            cload=sizing["cload_f"], switch_w=switch["width"] * 1e-6, switch_l=switch["length"] * 1e-6),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python3 -m rockbed.netlist SIZING.json OUT_DIR")
    sizing = json.loads(Path(argv[0]).read_text())
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in render_cells(sizing).items():
        (out / f"{cell}.spice").write_text(text)
    benches = out.parent / "benches" / "preamp"
    benches.mkdir(parents=True, exist_ok=True)
    for bench, text in render_benches(sizing).items():
        (benches / f"{bench}.sp").write_text(text)


if __name__ == "__main__":
    main()
