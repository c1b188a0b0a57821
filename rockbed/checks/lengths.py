"""Hold every transistor of the netlists to its device's L and width limits."""

import re
import sys
from pathlib import Path

from .. import devices

PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")


def instances(text):
    """Instance lines with their continuations joined, and the line number of each."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1][1] += " " + stripped[1:]
        elif stripped[:1] in ("x", "X", "m", "M"):
            joined.append([number, stripped])
    return joined


def check_netlist(path):
    """Failures of one netlist, and the count of kit devices in it."""
    path = Path(path)
    if not path.is_file():
        return [f"FAIL {path}: no such netlist"], 0
    failures = []
    count = 0
    for number, line in instances(path.read_text()):
        place = f"{path}:{number}"
        tokens = line.split()
        kit = [token for token in tokens if token.lower().startswith(devices.KIT_PREFIX)]
        if not kit:
            continue
        count += 1
        name = kit[0].lower().removeprefix(devices.KIT_PREFIX)
        if name == devices.MIM:
            continue
        if name not in devices.DEVICES:
            failures.append(f"FAIL {place}: {kit[0]} is not in the specification's device set")
            continue
        params = {key.lower(): value for key, value in PARAM.findall(line)}
        absent = [key.upper() for key in ("l", "w") if key not in params]
        if absent:
            failures.append(f"FAIL {place}: {name} has no {' or '.join(absent)}")
            continue
        try:
            length = float(params["l"])
            width = float(params["w"]) / float(params.get("nf", 1))
        except ValueError:
            failures.append(f"FAIL {place}: unparsed size in {line!r}")
            continue
        try:
            devices.check_length(name, length)
            devices.check_width(name, width)
        except devices.SizeError as error:
            failures.append(f"FAIL {place}: {error}")
    return failures, count


def main(argv=None):
    files = sys.argv[1:] if argv is None else argv
    if not files:
        print("check-lengths FAIL: no netlist given")
        return 1
    failures = []
    total = 0
    for name in files:
        found, count = check_netlist(name)
        failures += found
        total += count
    for line in failures:
        print(line)
    if failures or total == 0:
        print(f"check-lengths FAIL: {len(failures)} faults, {total} kit devices in {len(files)} netlists")
        return 1
    print(f"check-lengths PASS: {total} kit devices in {len(files)} netlists")
    return 0


if __name__ == "__main__":
    sys.exit(main())
