"""rockbed command line."""

import importlib
import sys

COMMANDS = {
    "tables": ("rockbed.tables", "build the device tables from ngspice sweeps"),
    "spec": ("rockbed.spec", "read and check block specifications"),
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in COMMANDS:
        lines = ["usage: rockbed COMMAND [ARGS]"]
        lines += [f"  {name:8} {about}" for name, (_, about) in COMMANDS.items()]
        print("\n".join(lines), file=sys.stderr)
        return 2
    module = importlib.import_module(COMMANDS[argv[0]][0])
    return module.main(argv[1:])


if __name__ == "__main__":
    sys.exit(main())
