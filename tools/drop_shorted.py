#!/usr/bin/env python3
"""Copy an extracted netlist without the MOS devices whose four terminals are one net."""

import sys
from pathlib import Path


def drop_shorted(text):
    kept, dropped = [], 0
    for line in text.splitlines():
        fields = line.split()
        # dummies tied off on every terminal carry no current and load no other net
        if len(fields) > 5 and fields[0][0] in "Xx" and "_hv_" in fields[5] and len(set(fields[1:5])) == 1:
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def main(argv):
    if len(argv) != 3:
        print("usage: drop_shorted.py EXTRACTED OUT", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"drop_shorted.py: no extracted netlist {source}", file=sys.stderr)
        return 1
    text, dropped = drop_shorted(source.read_text())
    out = Path(argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {source.name} without its {dropped} tied-off dummies, written by tools/drop_shorted.py\n" + text)
    print(f"{out}: {dropped} tied-off dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
