#!/usr/bin/env python3
"""Copy an extracted netlist without the MOS devices whose four terminals are one net, and with the
parallel units of each split device merged into one instance with m."""

import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
JUNCTION = ("ad", "as", "pd", "ps")


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not found:
        raise ValueError(f"unreadable value {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


def is_mos(fields):
    return len(fields) > 5 and fields[0][0] in "Xx" and re.search(r"_(hv|lv)_[np]mos$", fields[5]) is not None


def drop_shorted(text):
    kept, dropped = [], 0
    for line in text.splitlines():
        fields = line.split()
        # dummies tied off on every terminal carry no current and load no other net
        if is_mos(fields) and len(set(fields[1:5])) == 1:
            dropped += 1
            continue
        kept.append(line)
    return "\n".join(kept) + "\n", dropped


def merge_parallel(text):
    """Units with the same gate, bulk, drain and source pair, model and size become one device with m.
    The kit's mismatch model scales a device's threshold and mobility spread by 1/sqrt(m), as the mean
    of m separate units would have it."""
    lines = text.splitlines()
    groups, order = {}, []
    for index, line in enumerate(lines):
        fields = line.split()
        if not is_mos(fields):
            continue
        drain, gate, source, bulk, model = fields[1:6]
        params = dict(field.split("=", 1) for field in fields[6:])
        count = number(params.pop("m", "1"))
        junction = {name: number(params.pop(name, "0")) for name in JUNCTION}
        if drain > source:
            junction = {"ad": junction["as"], "as": junction["ad"], "pd": junction["ps"], "ps": junction["pd"]}
        key = (model, gate, bulk, min(drain, source), max(drain, source), tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"first": index, "name": fields[0], "params": params, "m": 0.0,
                           "sums": dict.fromkeys(JUNCTION, 0.0), "indices": []}
            order.append(key)
        group = groups[key]
        group["m"] += count
        for name in JUNCTION:
            group["sums"][name] += count * junction[name]
        group["indices"].append(index)

    replaced, merged = {}, 0
    for key in order:
        group = groups[key]
        if len(group["indices"]) == 1:
            continue
        merged += len(group["indices"]) - 1
        model, gate, bulk, drain, source = key[:5]
        junction = " ".join(f"{name}={group['sums'][name] / group['m']:.6g}" for name in JUNCTION)
        params = " ".join(f"{name}={value}" for name, value in group["params"].items())
        replaced[group["first"]] = (f"{group['name']} {drain} {gate} {source} {bulk} {model} {junction} {params} "
                                    f"m={group['m']:g}")
        for index in group["indices"][1:]:
            replaced[index] = None
    out = [replaced.get(index, line) for index, line in enumerate(lines) if replaced.get(index, line) is not None]
    return "\n".join(out) + "\n", merged


def main(argv):
    if len(argv) != 3:
        print("usage: drop_shorted.py EXTRACTED OUT", file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"drop_shorted.py: no extracted netlist {source}", file=sys.stderr)
        return 1
    text = source.read_text()
    if "\n+" in text:
        print(f"drop_shorted.py: {source} has continuation lines, which it does not read", file=sys.stderr)
        return 1
    text, dropped = drop_shorted(text)
    text, merged = merge_parallel(text)
    out = Path(argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* {source.name} without its {dropped} tied-off dummies and with {merged} parallel units merged, "
                   "written by tools/drop_shorted.py\n" + text)
    print(f"{out}: {dropped} tied-off dummies dropped, {merged} parallel units merged")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
