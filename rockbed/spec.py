import re
import sys
import tomllib
from pathlib import Path

import yaml

from rockbed.devices import KIT, MIM, SPEC_DEVICES, check_length, check_width

ROOT = Path(__file__).resolve().parents[1]
NAME = re.compile(r"[a-z][a-z0-9_]*")


class SpecError(Exception):
    pass


# Leaf rules take the value and the devices in scope, and raise ValueError

def real(value, whole=False):
    kinds = int if whole else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds):
        raise ValueError(f"{value!r} is not a {'whole number' if whole else 'number'}")
    return value


def number(low, high, whole=False):
    def check(value, devices):
        if not low <= real(value, whole) <= high:
            raise ValueError(f"{value:g} is outside {low:g} to {high:g}")
        return value
    return check


def one_of(*options):
    def check(value, devices):
        if not isinstance(value, str) or value not in options:
            raise ValueError(f"{value!r} is not one of {', '.join(options)}")
        return value
    return check


def text(value, devices):
    if not isinstance(value, str) or not value.strip():
        raise ValueError(f"{value!r} is not a text")
    return value


def kit(value, devices):
    if value != KIT:
        raise ValueError(f"{value!r} is not the kit {KIT}")
    return value


def device(value, devices):
    if not isinstance(value, str) or value not in SPEC_DEVICES:
        raise ValueError(f"{value!r} is not in the device set ({', '.join(sorted(SPEC_DEVICES))})")
    return value


def sized(kit_check):
    # every device in scope must accept the size, so a role open to both polarities holds for both
    def check(value, devices):
        real(value)
        for name in devices:
            kit_check(name, value)
        return value
    return check


length = sized(check_length)
width = sized(check_width)


# Structure rules

class Span:
    """[low, high], each passing the item rule"""
    def __init__(self, item):
        self.item = item


class Each:
    """a list of one or more distinct items"""
    def __init__(self, item):
        self.item = item


class Names:
    """a table whose keys are names chosen in the file"""
    def __init__(self, item):
        self.item = item


# Schema

PORTS = Names({"direction": one_of("input", "output", "supply"), "meaning": text})
LVT_LENGTH = Span(length)

SCHEMAS = {
    "preamp": {
        "block": one_of("preamp"),
        "kit": kit,
        "ports": PORTS,
        "targets": {
            "gain_ratio": number(10, 1000),
            "f_high_centre_hz": number(1000, 20000),
            "open_loop_gain_db": number(40, 120),
            "open_loop_gain_min_db": number(40, 120),
            "budget_temp_c": number(-40, 125),
            "noise_uvrms": {
                "thermal": number(0.1, 20),
                "flicker": number(0.1, 20),
                "pseudoresistor": number(0.1, 20),
                "total": number(0.1, 20),
            },
            "load_noise_factor_max": number(1, 3),
            "supply_current_ua": number(1, 100),
            "current_ua": {
                "tail": number(0.1, 50),
                "second_stage": number(0.1, 50),
                "bias": number(0.1, 50),
                "reference": number(0.05, 10),
            },
            "pair_gm_us": number(1, 1000),
            "psrr_db": number(20, 120),
            "phase_margin_deg": {
                "normal": number(30, 90),
                "reset": number(30, 90),
            },
            "pseudoresistor_min_ohm": number(1e9, 1e14),
            "c1_pf": number(1, 100),
            "window_margin_sigma": number(0, 6),
            "area_um2": number(1000, 1e6),
        },
        "choices": {
            "input_level": Each(one_of("vref", "replica")),
            "ota": {
                "devices": Each(device),
                "pair_polarity": Each(one_of("nfet", "pfet")),
                "length_um": {
                    "input_pair": LVT_LENGTH,
                    "first_stage_load": LVT_LENGTH,
                    "tail": LVT_LENGTH,
                    "second_stage": LVT_LENGTH,
                    "bias": LVT_LENGTH,
                    "nulling_resistor": LVT_LENGTH,
                },
                "rz_gm2": Span(number(1, 20)),
            },
            "pseudoresistor": {
                "device": device,
                "elements": Span(number(1, 10, whole=True)),
                "width_um": Span(width),
                "length_um": Span(length),
                "gate_node": Each(one_of("vdd", "bias_branch")),
                "gate_offset_min_v": number(0, 1),
            },
            "reset_switch": {
                "device": device,
                "length_um": Span(length),
            },
            "capacitors": {
                "device": one_of(MIM),
                "c2_units_min": number(1, 100, whole=True),
                "parasitic_max_fraction": number(0, 0.1),
            },
        },
    },
    "por": {
        "block": one_of("por"),
        "kit": kit,
        "ports": PORTS,
        "targets": {
            "release_v": Span(number(0.5, 1.32)),
            "hysteresis_mv": Span(number(1, 500)),
            "quiescent_max_ua": number(0.01, 100),
        },
        "choices": {
            "current_source": {"device": device, "length_um": Span(length)},
            "mirror": {"device": device, "length_um": Span(length)},
            "reference_diode": {"device": device, "length_um": Span(length)},
        },
    },
}


# Walk

def fail(path, message):
    raise SpecError(f"{path or 'top level'}: {message}")


def join(path, key):
    return f"{path}.{key}" if path else str(key)


def table(value, path):
    if value is None:
        fail(path, "is empty")
    if not isinstance(value, dict):
        fail(path, f"{value!r} is not a table of keys")
    return value


def walk(value, rule, path, devices=()):
    if isinstance(rule, dict):
        table(value, path)
        for key in value:
            if key not in rule:
                fail(join(path, key), f"unknown key (expected {', '.join(rule)})")
        result = {}
        for key, item in rule.items():
            if key not in value:
                fail(join(path, key), "missing")
            result[key] = walk(value[key], item, join(path, key), devices)
            if key == "device":
                devices = (result[key],)
            elif key == "devices":
                devices = tuple(result[key])
        return result

    if isinstance(rule, Names):
        if not table(value, path):
            fail(path, "is empty")
        for key in value:
            if not isinstance(key, str) or not NAME.fullmatch(key):
                fail(join(path, key), "is not a lower-case name")
        return {key: walk(item, rule.item, join(path, key), devices) for key, item in value.items()}

    if isinstance(rule, (Span, Each)):
        if not isinstance(value, list) or not value:
            fail(path, f"{value!r} is not a list")
        items = [walk(item, rule.item, f"{path}[{index}]", devices) for index, item in enumerate(value)]
        if isinstance(rule, Span):
            if len(items) != 2:
                fail(path, f"{value!r} is not a range [low, high]")
            if items[0] > items[1]:
                fail(path, f"low end {items[0]:g} is above high end {items[1]:g}")
            return tuple(items)
        for index, item in enumerate(items):
            if item in items[:index]:
                fail(f"{path}[{index}]", f"{item!r} is listed twice")
        return items

    try:
        return rule(value, devices)
    except ValueError as error:
        fail(path, str(error))


# Reading

class Loader(yaml.SafeLoader):
    pass


def unique_keys(loader, node, deep=False):
    # PyYAML keeps the last of two equal keys without a word, so refuse them here
    seen = []
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise yaml.constructor.ConstructorError(
                None, None, f"key {key!r} is given twice", key_node.start_mark)
        seen.append(key)
    return loader.construct_mapping(node, deep)


Loader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, unique_keys)


def load(path):
    try:
        data = yaml.load(Path(path).read_text(), Loader=Loader)
    except OSError as error:
        raise SpecError(f"{path}: cannot be read ({error.strerror})") from None
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}, column {mark.column + 1}" if mark else ""
        problem = getattr(error, "problem", None) or "garbled"
        raise SpecError(f"{path}: not readable as YAML, {problem}{where}") from None

    try:
        block = table(data, "").get("block")
        if "block" not in data:
            fail("block", "missing")
        if not isinstance(block, str) or block not in SCHEMAS:
            fail("block", f"{block!r} is not one of {', '.join(SCHEMAS)}")
        return walk(data, SCHEMAS[block], "")
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None


def limits(block):
    """The block's locked sign-off table, for sizing code to read in place of a copy."""
    with open(ROOT / "signoff" / f"{block}.limits.toml", "rb") as file:
        return tomllib.load(file)


def main(argv=None):
    files = sys.argv[1:] if argv is None else argv
    if not files:
        print("usage: python3 -m rockbed.spec FILE...", file=sys.stderr)
        return 2
    failed = False
    for name in files:
        try:
            load(name)
            print(f"{name}: ok")
        except SpecError as error:
            print(error)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
