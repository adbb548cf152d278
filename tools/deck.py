#!/usr/bin/env python3
"""Run one ngspice deck of a command bench with the corner header and the signed-off cells."""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ishkar_watt import spice  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("needs --header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")
    lines = Path(args.deck).read_text().splitlines()
    text = "\n".join([lines[0], Path(args.header).read_text().rstrip(),
                      f".include {Path(args.netlist).resolve()}"] + lines[1:]) + "\n"
    try:
        log = spice.run(text, args.dir, Path(args.deck).stem)
    except spice.SimulationError as error:
        print(f"deck: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            print(f"{match.group(1)} = {float(match.group(2)):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
