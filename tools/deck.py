#!/usr/bin/env python3
"""Run one ngspice deck of a command bench with the corner header and the signed-off cells."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ishkar_watt import spice  # noqa: E402

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def main(argv=None):
    parser = spice.command_arguments(__doc__, "deck")
    parser.add_argument("--ladder", action="store_true",
                        help="after a timestep stop, repeat the run down the retries of spice.run_ladder")
    args = spice.parse_command_arguments(parser, argv)
    lines = spice.inline(Path(args.deck).read_text()).splitlines()
    text = "\n".join([lines[0], Path(args.header).read_text().rstrip(),
                      f".include {Path(args.netlist).resolve()}"] + lines[1:]) + "\n"
    try:
        runner = spice.run_ladder if args.ladder else spice.run
        log = runner(text, args.dir, Path(args.deck).stem)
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
