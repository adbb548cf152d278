"""Loop gain of a loop inside a cell, by double injection on a copy of the signed-off netlist.

A fixture deck instantiates the cells with their real loads and names each loop in a line
    *@loop FIGURE INSTANCE MODE NET:DEV.POS[,DEV.POS...] [NET:DEV.POS...] [ugb=FIGURE] [dc=FIGURE]
MODE is single (one net), dm or cm (a net pair, positive side first). The listed device
terminals are the loop's input side; they move to a new net, the rest of NET drives it.
DEV may also be the device's nets joined by slashes (xp/yp/vdd/vdd), which names every
device on those nets, so the same line breaks a loop of a split or an extracted cell.
A term MODEL~OTHER instead of DEV.POS takes every subcircuit device of that model with a terminal
on NET and another on OTHER (* for any net), so that an extracted cell, whose devices have lost
their schematic names, breaks at the same place.
ugb prints the highest unity crossing in MHz, dc the loop gain at the lowest swept frequency in dB.
"""

import cmath
import math
import re
import sys
from pathlib import Path

from . import spice

DIRECTIVE = re.compile(r"^\*@loop\s+(.*)$")


# LOOP GAIN FROM THE TWO INJECTIONS

def return_ratio(v_forward, i_return):
    """Middlebrook's double injection, (Tv Ti - 1)/(Tv + Ti + 2) with Tv = (1 - v)/v and Ti = -i/(1 + i), cleared of fractions.

    v_forward is the load-side voltage in the voltage run, i_return the current from the driving
    side into the load side in the current run.
    """
    return -(v_forward + i_return) / (1 + v_forward + i_return)


def margins(freqs, gains):
    """Phase margin (deg) at the lowest-margin unity crossing, and the highest crossing frequency."""
    if abs(gains[0]) <= 1:
        raise ValueError(f"loop gain {abs(gains[0]):.3g} at {freqs[0]:.3g} Hz is under 1")
    phase = []
    previous = cmath.phase(gains[0])
    total = previous
    for gain in gains:
        step = cmath.phase(gain) - previous
        step -= 2 * math.pi * round(step / (2 * math.pi))
        total += step
        previous = cmath.phase(gain)
        phase.append(math.degrees(total))
    crossings = []
    for index in range(1, len(freqs)):
        above, below = abs(gains[index - 1]), abs(gains[index])
        if (above - 1) * (below - 1) < 0:
            share = math.log(above) / (math.log(above) - math.log(below))
            freq = freqs[index - 1] * (freqs[index] / freqs[index - 1]) ** share
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            crossings.append((freq, 180 + angle))
    if not crossings:
        raise ValueError("loop gain never falls to 1 in the swept range")
    return min(margin for _, margin in crossings), max(freq for freq, _ in crossings)


# NETLIST SURGERY

def find_subckt(lines, name):
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name.lower()]), None)
    if start is None:
        raise ValueError(f"no subcircuit {name} in the netlist")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return lines[start:end + 1]


def node_count(tokens):
    """Number of node fields on a device line (tokens[0] is the name)."""
    kind = tokens[0][0].lower()
    if kind == "x":
        return len([t for t in tokens[1:] if "=" not in t]) - 1
    return {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4, "q": 3, "g": 4, "e": 4}.get(kind, 2)


def matching_devices(lines, selector, net):
    """(index, tokens) of the subcircuit devices that a MODEL~OTHER term selects on net."""
    model, _, other = selector.partition("~")
    found = []
    for index, line in enumerate(lines[1:-1], start=1):
        tokens = line.split()
        if not tokens or tokens[0][0].lower() != "x":
            continue
        nodes = tokens[1:node_count(tokens) + 1]
        name = [t for t in tokens if "=" not in t][-1]
        if name.lower() != model.lower() or net not in nodes:
            continue
        rest = list(nodes)
        rest.remove(net)
        if other == "*" or other in rest:
            found.append((index, tokens))
    if not found:
        raise ValueError(f"no {model} device between {net} and {other}")
    return found


def broken_copy(body, cell, splits):
    """splits: list of (net, [(device, position)]) -> text of CELL_lg with two ports per split."""
    header = body[0].split()
    ports = header[2:]
    devices = {}
    for index, line in enumerate(body[1:-1], start=1):
        tokens = line.split()
        if tokens and tokens[0][0] not in "*.":
            devices[tokens[0].lower()] = index
    new_lines = list(body)
    shorts = []
    extra = []
    for number, (net, terminals) in enumerate(splits, start=1):
        load = f"lg_load{number}"
        terminals = expand_patterns(body, cell, terminals)
        for device, position in terminals:
            if position is None:
                for index, tokens in matching_devices(new_lines, device, net):
                    tokens[tokens.index(net, 1)] = load
                    new_lines[index] = " ".join(tokens)
                continue
            index = devices.get(device.lower())
            if index is None:
                raise ValueError(f"{cell} has no device {device}")
            tokens = new_lines[index].split()
            if not 1 <= position <= node_count(tokens) or tokens[position] != net:
                raise ValueError(f"{cell}: {device} node {position} is not on net {net}")
            tokens[position] = load
            new_lines[index] = " ".join(tokens)
        drive = net if net not in ports else f"lg_drive{number}"
        if net in ports:
            shorts.append(f"vlg_short{number} {net} {drive} 0")
        extra += [load, drive]
    new_lines[0] = " ".join([".subckt", f"{cell}_lg"] + ports + extra)
    new_lines[-1:-1] = shorts
    return "\n".join(new_lines[:-1] + [new_lines[-1].split()[0] + f" {cell}_lg"]) + "\n"


def expand_patterns(body, cell, terminals):
    """Replaces each (n1/n2/..., position) by the X devices whose first nets are n1, n2, ..."""
    expanded = []
    for device, position in terminals:
        if "/" not in device:
            expanded.append((device, position))
            continue
        nets = device.split("/")
        found = []
        for line in body[1:-1]:
            tokens = line.split()
            # kit devices only, never an extraction's wiring capacitors
            if not tokens or tokens[0][0] not in "Xx" or node_count(tokens) < len(nets):
                continue
            on_nets = tokens[1:len(nets) + 1]
            # an extractor may give a MOS its source first
            swapped = [on_nets[2], on_nets[1], on_nets[0], on_nets[3]] if len(nets) == 4 else on_nets
            if on_nets == nets:
                found.append((tokens[0], position))
            elif swapped == nets:
                found.append((tokens[0], {1: 3, 3: 1}.get(position, position)))
        if not found:
            raise ValueError(f"{cell} has no device on nets {device}")
        expanded += found
    return expanded


def parse_directive(text):
    fields = text.split()
    figure, instance, mode = fields[:3]
    if mode not in ("single", "dm", "cm"):
        raise ValueError(f"unknown loop mode {mode}")
    ugb = None
    dc = None
    splits = []
    for field in fields[3:]:
        if field.startswith("ugb="):
            ugb = field[4:]
            continue
        if field.startswith("dc="):
            dc = field[3:]
            continue
        net, _, terms = field.partition(":")
        terminals = []
        for term in terms.split(","):
            if "~" in term:
                terminals.append((term, None))
                continue
            device, _, position = term.rpartition(".")
            terminals.append((device, int(position)))
        splits.append((net, terminals))
    if len(splits) != (1 if mode == "single" else 2):
        raise ValueError(f"loop {figure}: mode {mode} takes {1 if mode == 'single' else 2} nets")
    return dict(figure=figure, instance=instance, mode=mode, splits=splits, ugb=ugb, dc=dc)


def loop_deck(fixture, header, cells, loop, run):
    """Deck text for one of the two runs ("v" or "i") of one loop."""
    lines = spice.join_continuations(fixture)
    target = next((i for i, line in enumerate(lines)
                   if line.split() and line.split()[0].lower() == loop["instance"].lower()), None)
    if target is None:
        raise ValueError(f"fixture has no instance {loop['instance']}")
    tokens = lines[target].split()
    plain = [t for t in tokens if "=" not in t]
    cell = plain[-1]
    params = [t for t in tokens if "=" in t]
    copy = broken_copy(find_subckt(spice.join_continuations(cells), cell), cell, loop["splits"])
    probes = []
    sign = {"single": [1], "dm": [1, -1], "cm": [1, 1]}[loop["mode"]]
    new_nodes = []
    for number, polarity in enumerate(sign, start=1):
        load, drive = f"lg_x{number}", f"lg_y{number}"
        new_nodes += [load, drive]
        phase = 0 if polarity > 0 else 180
        vac = f"ac 1 {phase}" if run == "v" else "ac 0"
        iac = f"ac 1 {phase}" if run == "i" else "ac 0"
        probes.append(f"vlg{number} {load} {drive} dc 0 {vac}")
        probes.append(f"ilg{number} 0 {load} dc 0 {iac}")
    lines[target] = " ".join(plain[:-1] + new_nodes + [f"{cell}_lg"] + params)
    body = [line for line in lines[1:] if not line.lower().startswith((".end", "*@loop"))]
    body = [line for line in body if not line.lower().startswith(".control")]
    control = ["set num_threads=1", "option method=gear", "ac dec 40 10 10g"]
    if loop["mode"] == "single":
        control += ["let vf = v(lg_x1)", "let ir = -i(vlg1)"]
    else:
        combine = "-" if loop["mode"] == "dm" else "+"
        control += [f"let vf = (v(lg_x1) {combine} v(lg_x2))/2",
                    f"let ir = (-i(vlg1) {combine} -i(vlg2))/2"]
    control += ["wrdata loop_" + run + ".dat real(vf) imag(vf) real(ir) imag(ir)", "quit"]
    return "\n".join(["loop gain " + loop["figure"] + " " + run, header.rstrip(), cells.rstrip(), copy]
                     + body + probes + [".control"] + control + [".endc", ".end"]) + "\n"


def measure(fixture_path, header_path, cells_path, folder, loads=()):
    fixture = Path(fixture_path).read_text()
    header = Path(header_path).read_text()
    cells = "".join(Path(path).read_text() for path in [cells_path, *loads])
    loops = [parse_directive(m.group(1)) for m in map(DIRECTIVE.match, fixture.splitlines()) if m]
    if not loops:
        raise ValueError(f"{fixture_path} names no loop")
    results = []
    for loop in loops:
        work = Path(folder) / loop["figure"]
        data = {}
        for run in ("v", "i"):
            spice.run(loop_deck(fixture, header, cells, loop, run), work, "loop_" + run)
            data[run] = spice.read_columns(work / f"loop_{run}.dat")
        freqs, gains = [], []
        for row_v, row_i in zip(data["v"], data["i"]):
            v_forward = complex(row_v[1], row_v[3])
            i_return = complex(row_i[5], row_i[7])
            freqs.append(row_v[0])
            gains.append(return_ratio(v_forward, i_return))
        margin, crossing = margins(freqs, gains)
        results.append((loop["figure"], margin))
        if loop["ugb"]:
            results.append((loop["ugb"], crossing / 1e6))
        if loop["dc"]:
            results.append((loop["dc"], 20 * math.log10(abs(gains[0]))))
    return results


def main(argv=None):
    parser = spice.command_arguments(__doc__.splitlines()[0], "fixture")
    # netlists of load cells outside the signed-off cell, for a configuration that holds one block
    parser.add_argument("--loads", nargs="*", default=[])
    args = spice.parse_command_arguments(parser, argv)
    try:
        results = measure(args.fixture, args.header, args.netlist, args.dir, args.loads)
    except (ValueError, spice.SimulationError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
