"""python3 -m rockbed.layout SIZING.json GDS_DIR LAYOUT.json"""

import json
import sys
from pathlib import Path

from .block import draw_block
from .cells import draw_c1, draw_c2, draw_ota, draw_pair
from .draw import write_gds
from .feedback_cells import draw_pseudo, draw_pseudo_ref, draw_reset
from .inverter import draw_inverter


def drawings(sizing):
    yield draw_pair(sizing["pair"])
    yield draw_c1(sizing["c1"])
    yield draw_c2(sizing["c2"])
    yield draw_ota(sizing)
    yield draw_pseudo(sizing)
    yield draw_pseudo_ref(sizing)
    yield draw_reset(sizing)
    yield draw_inverter(sizing)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        sys.exit(__doc__)
    sizing = json.loads(Path(argv[0]).read_text())
    gds_dir = Path(argv[1])
    gds_dir.mkdir(parents=True, exist_ok=True)
    cells, parts = {}, {}
    for drawing, info in drawings(sizing):
        parts[info["cell"]] = (drawing, info)
    parts["preamp"] = draw_block(parts)
    for name, (drawing, info) in parts.items():
        path = gds_dir / f"{name}.gds"
        write_gds([drawing], path)
        info["gds"] = str(path)
        cells[name] = info
    out = Path(argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps({"cells": cells}, indent=2) + "\n")


if __name__ == "__main__":
    main()
