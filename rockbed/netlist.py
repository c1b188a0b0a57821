"""Render the cells' netlists from the sizing with the Jinja2 templates."""

import json
import sys
from pathlib import Path

import jinja2

from .devices import DIFFUSION_EXTENSION, KIT_PREFIX, MIM, junction_geometry
from .layout.plan import c1_dummy_count, cc_dummy_count, ota_rows, pair_fingers, reset_dummies, well_nodes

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


# the nulling resistor in triode between first_out and Cc, and the replica that biases its gate:
# a pfet diode at the second stage's current density sets zs near first_out, a pfet mirror of
# it feeds the native diode from zg down to zs, and one bias unit sinks both
NULLING_GROUPS = {
    "rz": ("mz", "first_out", "zg", "cz", "vss"),
    "replica": ("mr", "zg", "zg", "zs", "vss"),
    "level": ("mv", "zs", "zs", "vdd", "vdd"),
    "feed": ("mf", "zg", "zs", "vdd", "vdd"),
    "replica_sink": ("mq", "zs", "ibias", "vss", "vss"),
}


def instances(roles, source_groups):
    devices = []
    for role, (prefix, drain, gate, source, body) in roles.items():
        group = source_groups[role]
        for index in range(group["fingers"]):
            devices.append({"name": f"{prefix}{index + 1}", "drain": drain, "gate": gate, "source": source,
                            "body": body, "subcircuit": KIT_PREFIX + group["device"],
                            "width": group["width"], "length": group["length"]})
    return devices


def ota_devices(sizing):
    """The OTA's fingers in the order of its drawn rows, then the nulling branch if it has one."""
    devices = []
    for row, body in (("pfet", "vdd"), ("nfet", "vss")):
        for finger in ota_rows(sizing)[row]:
            devices.append({**finger, "body": body, "subcircuit": finger["device"]})
    if sizing.get("nulling"):
        devices += instances(NULLING_GROUPS, sizing["nulling"]["groups"])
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
        devices=ota_devices(sizing), mim=KIT_PREFIX + MIM, nulling=bool(sizing.get("nulling")),
        cc_units=sizing["capacitors"]["cc_units"], cc_unit=sizing["capacitors"]["cc_unit_um"],
        cc_dummies=cc_dummy_count(sizing["capacitors"]["cc_units"]))


def diffusion(width, length=DIFFUSION_EXTENSION):
    # the kit's models scale every geometry by 1e-6, so areas go in um2 and perimeters in um
    area, perimeter = junction_geometry(width, length)
    return {"area": f"{area:.4g}", "perimeter": f"{perimeter:.4g}"}


def chain_elements(pseudo, shared_input=None):
    """The chain's elements from input to driven. Where the reset switch sits beside the first
    element, shared_input is the first element's part of the one diffusion on input."""
    count = pseudo["elements"]
    nodes = ["input"] + [f"n{k}" for k in range(1, count)] + ["driven"]
    one = diffusion(pseudo["width"])
    elements = []
    for k in range(count):
        drain = shared_input if k == 0 and shared_input else one
        elements.append({"a": nodes[k], "b": nodes[k + 1], "ad": drain["area"], "pd": drain["perimeter"],
                         "as_": one["area"], "ps": one["perimeter"]})
    return elements


def render_pseudo(sizing):
    pseudo = sizing["pseudoresistor"]
    return environment().get_template("preamp_pseudo.spice.j2").render(
        elements=chain_elements(pseudo), device=KIT_PREFIX + pseudo["device"],
        width=pseudo["width"], length=pseudo["length"])


def render_pseudo_ref(sizing):
    pseudo, switch = sizing["pseudoresistor"], sizing["groups"]["switch"]
    own = diffusion(switch["width"])

    # The switch and the first element split the input diffusion between them. BSIM4 gives a
    # device with ad and pd of 0 a fixed junction current of its own, which at 27 C is some
    # hundred times the real junction's and would set the reference side's corner.
    area, perimeter = junction_geometry(switch["width"])
    half = {"area": f"{area / 2:.4g}", "perimeter": f"{perimeter / 2:.4g}"}
    return environment().get_template("preamp_pseudo_ref.spice.j2").render(
        elements=chain_elements(pseudo, shared_input=half), device=KIT_PREFIX + pseudo["device"],
        width=pseudo["width"], length=pseudo["length"],
        switch={"width": switch["width"], "length": switch["length"], "ad": half["area"],
                "as_": own["area"], "pd": half["perimeter"], "ps": own["perimeter"]})


# the reset cell's switches: drain, gate, source and body
RESET_SWITCHES = {
    "sink_switch": ("mks", "g", "rst", "sk", "vss"),
    "pass_device": ("mp", "vpr", "rst", "g", "vss"),
    "hold": ("mh", "vpr", "rst", "vdd", "vdd"),
    "tie": ("mt", "g", "swg", "vref", "vss"),
}


def render_reset(sizing):
    groups = sizing["reset"]["groups"]
    replica = groups["replica"]
    own = diffusion(replica["width"])
    device = lambda group, name: {"name": name, "subcircuit": KIT_PREFIX + group["device"],
                                  "width": group["width"], "length": group["length"]}
    replicas = [{**device(replica, f"mr{k + 1}"), "ad": own["area"], "as_": own["area"],
                 "pd": own["perimeter"], "ps": own["perimeter"]} for k in range(replica["fingers"])]

    # the sink is a stack of equal devices in series from sk down to vss
    sink = groups["sink"]
    nodes = ["sk"] + [f"s{k}" for k in range(1, sink["fingers"])] + ["vss"]
    sinks = [{**device(sink, f"mk{k + 1}"), "drain": nodes[k], "source": nodes[k + 1]}
             for k in range(sink["fingers"])]

    switches = []
    for role, (name, drain, gate, source, body) in RESET_SWITCHES.items():
        group = groups[role]
        if group["fingers"] != 1:
            raise ValueError(f"sizing: the reset cell's {role} must be one device, not {group['fingers']}")
        switches.append({**device(group, name), "drain": drain, "gate": gate, "source": source, "body": body})

    # row dummies, each with its body on its supply
    dummies = [{**finger, "body": finger["source"]} for row in reset_dummies(groups).values() for finger in row]
    return environment().get_template("preamp_reset.spice.j2").render(
        replica=replicas, sink=sinks, switches=switches, dummies=dummies)


def render_c2(sizing):
    c2 = sizing["c2"]
    return environment().get_template("preamp_c2.spice.j2").render(
        units=c2["units"], dummies=c1_dummy_count(c2), device=c2["device"], unit=c2["unit_um"])


def render_block(sizing):
    well_nodes(sizing)
    inverter = []
    for name, source in (("pfet", "vdd"), ("nfet", "vss")):
        group = sizing["inverter"][name]
        inverter.append({"name": f"minv{name[0]}", "source": source, "subcircuit": KIT_PREFIX + group["device"],
                         "width": group["width"], "length": group["length"]})
    return environment().get_template("preamp.spice.j2").render(inverter=inverter)


def render_cells(sizing):
    return {**render_drawn(sizing), "preamp_ota": render_ota(sizing), "preamp_pseudo": render_pseudo(sizing),
            "preamp_pseudo_ref": render_pseudo_ref(sizing), "preamp_reset": render_reset(sizing),
            "preamp_c2": render_c2(sizing), "preamp": render_block(sizing)}


def render_benches(sizing):
    env = environment()
    caps = sizing["capacitors"]

    # values of the whole preamplifier's benches, refused unless they are plain positive numbers
    def positive(value, what):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < float("inf"):
            raise ValueError(f"sizing: {what} must be a positive number, not {value!r}")
        return float(value)

    def required(key):
        if key not in sizing:
            raise ValueError(f"sizing has no {key}")
        return positive(sizing[key], key)

    common = {"vref": required("vref"), "iref": required("reference_a"), "cload": required("cload_f")}

    # n-wells of the pseudoresistors
    if "wells" not in sizing:
        raise ValueError("sizing has no wells, the n-wells of the pseudoresistors; make size writes them")
    wells = sizing["wells"]
    if not isinstance(wells, list) or not wells:
        raise ValueError(f"sizing: wells must be a list of node, area_um2 and perimeter_um, not {wells!r}")
    common["wells"] = []
    for index, well in enumerate(wells):
        if not isinstance(well, dict) or not {"node", "area_um2", "perimeter_um"} <= set(well):
            raise ValueError(f"sizing: wells[{index}] must give node, area_um2 and perimeter_um, not {well!r}")
    well_nodes(sizing)
    for index, well in enumerate(wells):
        common["wells"].append({"node": well["node"],
                                "area_um2": positive(well["area_um2"], f"wells[{index}].area_um2"),
                                "perimeter_um": positive(well["perimeter_um"], f"wells[{index}].perimeter_um")})

    # power-up: hold in reset after the ramp, then watch out after release
    hold, observe, ring_window, kick, fall = 2e-3, 1e-3, 0.5e-3, 0.1e-3, 1e-6
    runs = [{"name": name, "ramp": ramp, "release": ramp + hold, "ring_from": ramp + hold - ring_window,
             "kicked": ramp + hold + fall + kick, "stop": ramp + hold + observe}
            for name, ramp in (("fast", 1e-6), ("slow", 10e-3))]

    # breakpoints every tick over the fast ramp, and from the ringing window to past each step
    tick, settle, after = 1e-6, 20e-6, 150e-6
    windows = [(0.0, runs[0]["ramp"] + settle)] + [(run["ring_from"], run["release"] + after) for run in runs]
    ticks = sorted({round(start + k * tick, 9) for start, stop in windows
                    for k in range(int(round((stop - start) / tick)) + 1)})
    powerup = {"runs": runs, "fall": fall, "start": 0.3, "step": 10e-6, "tick": tick, "ticks": ticks,
               "observe": observe}

    benches = {
        "openloop": env.get_template("openloop.sp.j2").render(
            vref=sizing["vref"], iref=sizing["reference_a"], c1=caps["c1_f"], c2=caps["c2_f"],
            cload=sizing["cload_f"]),
    }
    for name in ("ac", "noise", "op", "psrr", "cmrr"):
        benches[name] = env.get_template(f"{name}.sp.j2").render(**common)
    benches["powerup"] = env.get_template("powerup.sp.j2").render(**common, **powerup)
    return benches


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
