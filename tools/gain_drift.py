#!/usr/bin/env python3
"""Gain drift at code 16 from 27 C and 3.3 V to a corner's temperature and supply, on the corner's process."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ishkar_watt import measure, spice, trim_bench  # noqa: E402


def gain(header, cells, folder, name):
    readings, _ = trim_bench.run_readings(header, cells, folder, name, [1, -1], [16, 16])
    return trim_bench.relative_gain(*readings)


def main(argv=None):
    parser = spice.command_arguments(__doc__, "corner")
    args = spice.parse_command_arguments(parser, argv)
    header = Path(args.header).read_text()
    cells = Path(args.netlist).read_text()
    folder = Path(args.dir)
    try:
        # room readings on the corner's process, as the trim bench takes them
        room = gain(spice.corner_header(header, temp=27, vdd=3.3), cells, folder, "drift_room")
        corner = gain(header, cells, folder, "drift_corner")
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"gain drift: {error}", file=sys.stderr)
        return 1
    print(f"corner = {args.corner}")
    print(f"gain_room = {room:.6f}")
    print(f"gain_corner = {corner:.6f}")
    print(f"drift_pct = {(corner / room - 1) * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
