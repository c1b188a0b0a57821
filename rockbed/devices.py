"""Kit device facts: names, lengths, model bins, weak-inversion gm and finger perimeter.

The bins are those of the continuous models in the kit's combined library
(libs.tech/combined/continuous/models_fet.spice); tests/test_devices.py reads them
back from the kit and compares.
"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "sky130A"
KIT_PREFIX = "sky130_fd_pr__"
MIM = "cap_mim_m3_1"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15


class KitError(Exception):
    pass


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    model: str
    kit_min_l: float
    min_l: float
    max_l: float
    l_bins: tuple
    w_bins: tuple
    max_w: float = 100.0
    l_breaks: tuple = ()
    bad_widths: tuple = ()

    @property
    def subcircuit(self):
        return KIT_PREFIX + self.name

    @property
    def min_w(self):
        return self.w_bins[0][0]


# Bins as (low, high) in um; a size belongs to the bin with low <= size < high.
# The top L bins end at 20.2 um in the models, and L = 25 um has no model, so 20 um is
# the longest L that we use. The top width bins reach 1010 um (lvt) and 101 um (native)
# per finger, and we hold every design to 100 um a finger (max_w). l_breaks are the bin
# edges where the models are not continuous: ngspice keeps the native's lower L bin up
# to about 0.601 um, and its threshold then jumps by some 90 mV. bad_widths are widths per
# finger at which ngspice stops at some corner: the pfet_01v8_lvt's Pclm turns negative at
# ff from 0.542 to 0.551 um at L 20 um (0.548 to 0.551 um at L 0.85 um).
DEVICES = {
    "nfet_01v8_lvt": Device(
        name="nfet_01v8_lvt", polarity="n", model="nlowvt_model",
        kit_min_l=0.15, min_l=0.35, max_l=20.0,
        l_bins=((0.15, 0.18), (0.18, 0.25), (0.25, 0.5), (0.5, 1.0), (1.0, 2.0),
                (2.0, 4.0), (4.0, 8.0), (8.0, 20.2)),
        w_bins=((0.42, 1.0), (1.0, 3.0), (3.0, 5.0), (5.0, 7.0), (7.0, 1010.0)),
    ),
    "pfet_01v8_lvt": Device(
        name="pfet_01v8_lvt", polarity="p", model="plowvt_model",
        kit_min_l=0.35, min_l=0.35, max_l=20.0,
        l_bins=((0.35, 0.5), (0.5, 1.0), (1.0, 1.5), (1.5, 2.0), (2.0, 4.0), (4.0, 8.0),
                (8.0, 20.2)),
        w_bins=((0.42, 0.55), (0.55, 1.0), (1.0, 3.0), (3.0, 5.0), (5.0, 7.0),
                (7.0, 1010.0)),
        bad_widths=((0.54, 0.555),),
    ),
    "nfet_03v3_nvt": Device(
        name="nfet_03v3_nvt", polarity="n", model="ntvnative_model",
        kit_min_l=0.5, min_l=0.5, max_l=0.9,
        l_bins=((0.5, 0.6), (0.6, 0.908)),
        w_bins=((0.42, 0.7), (0.7, 1.0), (1.0, 4.0), (4.0, 101.0)),
        l_breaks=(0.6,),
    ),
}

SPEC_DEVICES = frozenset(DEVICES) | {MIM}


def device(name):
    short = name.removeprefix(KIT_PREFIX)
    if short not in DEVICES:
        raise SizeError(f"{name}: not a transistor of the specification's set "
                        f"({', '.join(sorted(DEVICES))})")
    return DEVICES[short]


def check_length(name, length_um):
    """Refuse an L under the kit minimum, under the project minimum, or past the last bin."""
    dev = device(name)
    if length_um < dev.kit_min_l:
        raise SizeError(f"{dev.name}: L {length_um:g} um is under the kit minimum of {dev.kit_min_l:g} um")
    if length_um < dev.min_l:
        raise SizeError(f"{dev.name}: L {length_um:g} um is under the project minimum of {dev.min_l:g} um")
    if length_um > dev.max_l:
        raise SizeError(f"{dev.name}: L {length_um:g} um is over the longest modelled L of {dev.max_l:g} um")
    return length_um


def check_width(name, width_um):
    """Refuse a width per finger outside the model bins."""
    dev = device(name)
    if not dev.min_w <= width_um <= dev.max_w:
        raise SizeError(f"{dev.name}: width per finger {width_um:g} um is outside "
                        f"{dev.min_w:g} to {dev.max_w:g} um")
    for low, high in dev.bad_widths:
        if low <= width_um <= high:
            raise SizeError(f"{dev.name}: width per finger {width_um:g} um lies in {low:g} to "
                            f"{high:g} um, where the kit's model stops ngspice at a corner")
    return width_um


def width_bin(name, width_um):
    dev = device(name)
    check_width(name, width_um)
    for index, (low, high) in enumerate(dev.w_bins):
        if low <= width_um < high:
            return index
    return len(dev.w_bins) - 1


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def weak_inversion_gm(drain_current, zeta, vt):
    """gm = ID / (zeta VT); every weak-inversion gm prediction comes through here."""
    if zeta <= 0 or vt <= 0:
        raise ValueError(f"zeta {zeta} and VT {vt} must be positive")
    return drain_current / (zeta * vt)


def zeta_at(table, length_um, width_um, vgs, vds, temp_c):
    """The slope factor ID / (gm VT) that the table gives at this operating point."""
    drain_current = table.lookup("id", length_um, width_um, vgs, vds, temp_c)
    gm = table.lookup("gm", length_um, width_um, vgs, vds, temp_c)
    return drain_current / (gm * thermal_voltage(temp_c))


def predict_gm(table, length_um, width_um, drain_current, vds, temp_c):
    """gm of a device biased at drain_current, from the table's zeta at that point."""
    vgs = table.vgs_for_current(drain_current, length_um, width_um, vds, temp_c)
    zeta = zeta_at(table, length_um, width_um, vgs, vds, temp_c)
    return weak_inversion_gm(drain_current, zeta, thermal_voltage(temp_c))


def multifinger_perimeter(fingers, extension, width):
    """Source and drain perimeter (N+1)E + (N+1)W/N of an N-finger device of total width W.

    Design of integrated front chip in 0.35 um CMOS ..., section 3.2.1, equation 3.1.
    """
    if fingers < 1 or int(fingers) != fingers:
        raise ValueError(f"finger count {fingers} must be a whole number of 1 or more")
    return (fingers + 1) * extension + (fingers + 1) * width / fingers


def library_path(kit=KIT, pdk_root=None):
    """The combined model library of a kit under PDK_ROOT."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / kit / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"kit {kit!r}: no combined model library at {path}")
    return path


# length of a single-finger device's end diffusion, from the gate to the diffusion's far edge
DIFFUSION_EXTENSION = 0.29


def junction_geometry(width_um, extension_um=DIFFUSION_EXTENSION):
    """Area and perimeter of one end diffusion of a single-finger device."""
    area = width_um * extension_um
    perimeter = 2 * (width_um + extension_um)
    return area, perimeter


# kit mismatch and MIM parameters, read from the combined library's own files

def combined_file(relative, kit=KIT, pdk_root=None):
    path = library_path(kit, pdk_root).parent / relative
    if not path.is_file():
        raise KitError(f"kit {kit!r}: no file {path}")
    return path


def vth_mismatch(name, kit=KIT, pdk_root=None):
    """Pelgrom coefficient of the threshold (V um): sigma = A / sqrt(W L) for one finger."""
    short = device(name).name
    text = combined_file("continuous/models_global.spice", kit, pdk_root).read_text()
    found = re.search(rf"sw_mm_vth0_{KIT_PREFIX}{short}\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise KitError(f"kit {kit!r}: no threshold mismatch for {short}")
    return float(found.group(1))


def mim_parameters(capacitance, kit=KIT, pdk_root=None):
    """Area capacitance (F/um2) and edge growth dw (um) of cap_mim_m3_1 at nom, high or low."""
    path = combined_file(f"continuous/parameters_cap_{capacitance}.spice", kit, pdk_root)
    text = path.read_text()
    values = {}
    for key in ("ca", "dw"):
        found = re.search(rf"sw_cap_mim_{key}\s*=\s*\{{([0-9.eE+-]+)\+corner_factor\*([0-9.eE+-]+)\}}", text)
        if not found:
            raise KitError(f"{path}: no sw_cap_mim_{key}")
        values[key] = float(found.group(1)) + float(found.group(2))
    return values["ca"], values["dw"] * 1e6


def mim_capacitance(side_um, capacitance="nom", kit=KIT, pdk_root=None):
    area_cap, growth = mim_parameters(capacitance, kit, pdk_root)
    return area_cap * (side_um + growth) ** 2
