#!/usr/bin/env python3
"""Write doc/crossings.md from the spec tables that make crossings leaves in build/crossings."""

import sys
from pathlib import Path

CORNERS = {
    "ss_hot": "ss, 105 C, 3.0 V, passives wcs",
    "ff_cold_low": "ff, -40 C, 3.0 V, passives bcs",
    "ff_hot_low": "ff, 105 C, 3.0 V, passives bcs",
    "ss_passive_bcs": "ss, -40 C, 3.0 V, passives bcs",
    "ff_passive_wcs": "ff, 105 C, 3.6 V, passives wcs",
}


def read_table(path):
    rows = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise ValueError(f"{path}: unreadable row {line!r}")
        about, limit, worst, unit, _, _, _, status = cells
        rows[about] = (limit, unit, worst, status)
    return rows


def main(argv):
    root = Path(argv[1]) if len(argv) > 1 else Path("build/crossings")
    tables = {}
    for corner in CORNERS:
        path = root / corner / "spec" / "table.md"
        if not path.is_file():
            print(f"crossings_table.py: no table for {corner} ({path})", file=sys.stderr)
            return 1
        tables[corner] = read_table(path)
    order = list(tables["ss_hot"])
    lines = ["| Row | Limit | Unit | " + " | ".join(CORNERS) + " |",
             "|---|---|---|" + "---|" * len(CORNERS)]
    for about in order:
        limit, unit = tables["ss_hot"][about][:2]
        cells = []
        for corner in CORNERS:
            entry = tables[corner].get(about)
            if entry is None:
                cells.append("not run")
                continue
            worst, status = entry[2], entry[3]
            cells.append(worst if status.startswith("met") else f"**{worst}** missed")
        lines.append(f"| {about} | {limit} | {unit} | " + " | ".join(cells) + " |")
    legend = [f"| {name} | {text} |" for name, text in CORNERS.items()]
    Path("doc/crossings.table.md").write_text(
        "<!-- written by tools/crossings_table.py from make crossings -->\n\n"
        + "| Crossing | Process, temperature, vdd, rppd and cap_cmim |\n|---|---|\n"
        + "\n".join(legend) + "\n\n" + "\n".join(lines) + "\n")
    print("doc/crossings.table.md written")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
