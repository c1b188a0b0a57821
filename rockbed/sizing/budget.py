"""Fixed sizes of the input pair and C1, from the specification's targets.

The layout tests draw these, so that they do not wait on the tables; the design itself
comes from rockbed.sizing.preamp. The input pair runs at 3 uA a
side. A probe on the tt models at 27 C (benches/study/pair_probe.sp) gave gm/ID of
24.7 and 3.1 uVrms of pair noise from 10 Hz to 10 kHz at W 80 um, L 2 um, and 26.0
and 2.6 uVrms at W 160 um, L 2 um, with 1.3 pF of gate capacitance. We take the
larger pair, because flicker noise dominates and the noise row is 6 uVrms.
"""

import json
import math
import sys
from pathlib import Path

from ..spec import load

SPEC = Path(__file__).resolve().parents[2] / "specs" / "preamp.yaml"

# kit MIM at typical: carea = ca (w + dw) (l + dw), from the combined models
MIM_CA_F_PER_UM2 = 2e-15
MIM_DW_UM = 0.15


def mim_unit_side(c_pf):
    return round(math.sqrt(c_pf * 1e-12 / MIM_CA_F_PER_UM2) - MIM_DW_UM, 2)


def preamp_cells(spec_path=SPEC):
    spec = load(spec_path)
    targets = spec["targets"]
    tail_ua = targets["current_ua"]["tail"]
    c1_pf = targets["c1_pf"]
    c2_pf = c1_pf / targets["gain_ratio"]
    unit_pf = c2_pf / spec["choices"]["capacitors"]["c2_units_min"]
    c1_units = round(c1_pf / unit_pf)
    side = mim_unit_side(unit_pf)
    return {
        "pair": {
            "device": "sky130_fd_pr__nfet_01v8_lvt",
            "current_ua": tail_ua / 2,
            "finger_width_um": 20.0,
            "length_um": 2.0,
            "fingers_per_side": 8,
        },
        "c1": {
            "device": "sky130_fd_pr__cap_mim_m3_1",
            "unit_um": side,
            "units": c1_units,
            "rows": 10,
            "cols": c1_units // 10,
            "unit_pf": MIM_CA_F_PER_UM2 * (side + MIM_DW_UM) ** 2 * 1e12,
        },
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m rockbed.sizing.budget OUT.json")
    out = Path(argv[0])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(preamp_cells(), indent=2) + "\n")


if __name__ == "__main__":
    main()
