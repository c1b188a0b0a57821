"""Hold the sizing tool's predicted figures to within 15 % of ngspice."""

import argparse
import json
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

LIMIT = 0.15
ROUND_OFF = 1e-12
USAGE = "usage: python3 -m rockbed.checks.prediction PREDICTED.json SIMULATED.txt [--limit 0.15]"

NAME = re.compile(r"[^\s=]+")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"({NAME.pattern})\s*=\s*({NUMBER})")


class PredictionError(Exception):
    pass


class UsageError(Exception):
    pass


class Row(NamedTuple):
    name: str
    predicted: float
    simulated: float | None
    error: float
    ok: bool


class Items(dict):
    repeated = ()


def items_table(pairs):
    table = Items(pairs)
    if len(table) < len(pairs):
        names = [name for name, _ in pairs]
        table.repeated = sorted({name for name in names if names.count(name) > 1})
    return table


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise PredictionError(f"{path}: cannot read ({reason})") from error


def read_predicted(path):
    """Predicted figures by name, in the order the sizing tool wrote them."""
    try:
        document = json.loads(read_text(path), object_pairs_hook=items_table)
    except (ValueError, RecursionError) as error:
        raise PredictionError(f"{path}: not readable as JSON ({error})") from error

    items = document.get("items") if isinstance(document, dict) else None
    if not isinstance(items, dict) or not items:
        raise PredictionError(f'{path}: no "items" object with predicted figures')
    if items.repeated:
        raise PredictionError(f"{path}: items given twice: {', '.join(items.repeated)}")

    predicted = {}
    for name, value in items.items():
        if not NAME.fullmatch(name):
            raise PredictionError(f"{path}: item name {name!r} is empty or holds a space or '='")
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise PredictionError(f"{path}: {name} is {value!r}, not a number")
        try:
            number = float(value)
        except OverflowError:
            number = math.inf
        if not math.isfinite(number):
            raise PredictionError(f"{path}: {name} is {value!r}, not a finite number")
        predicted[name] = number
    return predicted


def read_simulated(path):
    """Simulated figures by name, from the name = value lines of an ngspice report run."""
    simulated = {}
    first_line = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped[0] in "*#":
            continue
        place = f"{path}:{number}"

        match = LINE.fullmatch(stripped)
        if not match:
            raise PredictionError(f"{place}: cannot read {stripped!r} as name = number")
        name, text = match.groups()
        value = float(text)
        if not math.isfinite(value):
            raise PredictionError(f"{place}: {name} = {text} is out of range")
        if name in simulated:
            raise PredictionError(f"{place}: {name} given again, first at line {first_line[name]}")

        simulated[name] = value
        first_line[name] = number

    if not simulated:
        raise PredictionError(f"{path}: no simulated figures")
    return simulated


def check_limit(limit):
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) or not 0 < limit <= LIMIT:
        raise ValueError(f"limit {limit!r} is outside (0, {LIMIT}]")


def compare(predicted, simulated, limit=LIMIT):
    """One row per predicted figure, in the predicted order."""
    check_limit(limit)
    if not predicted:
        raise PredictionError("no predicted figures to compare")

    rows = []
    for name, value in predicted.items():
        measured = simulated.get(name)
        if measured is None or measured == 0:
            rows.append(Row(name, value, measured, math.inf, False))
            continue
        error = abs(value - measured) / abs(measured)
        rows.append(Row(name, value, measured, error, error <= limit + ROUND_OFF))
    return rows


def worst(rows):
    """Row with the largest error, the first of equals."""
    if not rows:
        raise ValueError("no rows to rank")
    return max(rows, key=lambda row: math.inf if math.isnan(row.error) else row.error)


def cells(row):
    if row.simulated is None:
        simulated, error = "missing", "-"
    elif row.simulated == 0:
        simulated, error = "0", "-"
    else:
        simulated, error = f"{row.simulated:.6g}", f"{100 * row.error:.2f} %"
    return row.name, f"{row.predicted:.6g}", simulated, error, "ok" if row.ok else "FAIL"


def table(rows):
    texts = [cells(row) for row in rows]
    widths = [max(len(text[column]) for text in texts) for column in range(4)]
    lines = []
    for name, predicted, simulated, error, verdict in texts:
        lines.append(
            f"{name:<{widths[0]}}  {predicted:>{widths[1]}}  {simulated:>{widths[2]}}"
            f"  {error:>{widths[3]}}  {verdict}"
        )
    return lines


def worst_line(row):
    if row.simulated is None:
        return f"worst {row.name}: no simulated value"
    if row.simulated == 0:
        return f"worst {row.name}: simulated value is 0, cannot be judged"
    return f"worst {row.name} at {100 * row.error:.2f} %"


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def parse(argv):
    parser = Arguments(prog="python3 -m rockbed.checks.prediction", add_help=False)
    parser.add_argument("predicted")
    parser.add_argument("simulated")
    parser.add_argument("--limit", type=float, default=LIMIT)
    options = parser.parse_args(argv)
    try:
        check_limit(options.limit)
    except ValueError as error:
        raise UsageError(error) from error
    return options


def run(argv):
    options = parse(argv)
    rows = compare(read_predicted(options.predicted), read_simulated(options.simulated), options.limit)

    top = worst(rows)
    for line in table(rows):
        print(line)
    print(worst_line(top))

    failed = [row.name for row in rows if not row.ok]
    if failed:
        print(
            f"PREDICTION FAIL: {', '.join(failed)}"
            f" ({len(failed)} of {len(rows)} items, limit {100 * options.limit:g} %)"
        )
        return 1
    print(f"PREDICTION PASS ({len(rows)} items, worst {top.name} at {100 * top.error:.1f} %)")
    return 0


def main(argv=None):
    try:
        return run(sys.argv[1:] if argv is None else argv)
    except PredictionError as error:
        print(f"PREDICTION FAIL: {error}")
        return 1
    except UsageError as error:
        print(USAGE, file=sys.stderr)
        print(f"PREDICTION FAIL: {error}")
        return 2
    # Catch every other fault too, because a crash must never read as a pass.
    except Exception as error:
        print(f"PREDICTION FAIL: {type(error).__name__}: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
