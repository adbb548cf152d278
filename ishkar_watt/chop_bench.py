"""Chop bench: the whole macro at code 16, chopping, read at (0, 0) and the four full-scale quadrants."""

import os
import re
import sys
from pathlib import Path

from . import measure, spice

DECK = "benches/chop.sp"
FIRST_END = 60e-6       # end of the (0, 0) hold
HOLD = 54e-6            # each quadrant


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    lines = spice.inline(Path(DECK).read_text()).splitlines()
    try:
        log = spice.run_ladder("\n".join([lines[0], header, cells] + lines[1:]) + "\n", folder, "chop")
        supply = re.search(r"^supply_ua\s*=\s*(\S+)", log, re.MULTILINE)
        if not supply:
            raise measure.MeasureError("the deck printed no supply_ua")
        times, values = measure.read_record(folder / "chop.dat")
        order = [(0, 0), (1, 1), (1, -1), (-1, 1), (-1, -1)]
        readings = {key: measure.reading(times, values, FIRST_END + index * HOLD - measure.CX_PERIOD,
                                         FIRST_END + index * HOLD) for index, key in enumerate(order)}
        figures = measure.chop_figures(readings)
        last_end = FIRST_END + (len(order) - 1) * HOLD
        figures["ripple_mv"] = measure.ripple(times, values, last_end - measure.CX_PERIOD, last_end) * 1e3
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"chop bench: {error}", file=sys.stderr)
        return 1
    print(f"supply_ua = {float(supply.group(1)):.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
