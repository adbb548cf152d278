"""Running ngspice decks from the project's own commands."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class SimulationError(RuntimeError):
    pass


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi '{KIT / 'libs.tech/ngspice/osdi' / name}'" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def join_continuations(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def run(deck_text, folder, name, timeout=1800):
    """Run one deck in batch mode and return its log; any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    bad = [line for line in text.splitlines()
           if re.search(r"(?i)\berror\b|no such vector|singular matrix|timestep too small|failed", line)
           and "warning" not in line.lower()]
    if result.returncode != 0 or bad:
        # a timestep stop also fails every later meas; name the stop, which the ladder acts on
        stops = [line for line in bad if "timestep too small" in line.lower()]
        detail = (stops or bad or [f"exit {result.returncode}"])[0]
        raise SimulationError(f"{name}: {detail} (log {log})")
    return text


# RETRIES
# A whole-macro run can stop with a timestep too small where a Newton step overshoots into a bias at
# which the kit's MOS model returns NaN. A stopped run is repeated with timestep breakpoints after
# every clk edge, then once more with breakpoints through the supply ramp as well and abstol raised
# tenfold. The breakpoints cost 40 to 70 % more CPU time, so they are not on every run.
EDGE_STEPS = ".include benches/include/edge_steps.spice"
RAMP_STEPS = ".include benches/include/ramp_steps.spice"
ABSTOL = 1e-11


def with_abstol(deck_text, abstol=ABSTOL):
    text, found = re.subn(r"(?m)^(\.?option method=gear reltol=\S+)$", rf"\1 abstol={abstol:g}", deck_text)
    if found != 1:
        raise SimulationError("a retried deck needs exactly one gear reltol option line")
    return text


def with_steps(deck_text, *includes):
    lines = deck_text.splitlines()
    if lines.count(".control") != 1:
        raise SimulationError("a retried deck needs exactly one .control line")
    at = lines.index(".control")
    added = [line for include in includes for line in inline(include).splitlines()]
    return "\n".join(lines[:at] + added + lines[at:]) + "\n"


RETRIES = [("as written", lambda text: text),
           ("edge breakpoints", lambda text: with_steps(text, EDGE_STEPS)),
           (f"edge and ramp breakpoints and abstol {ABSTOL:g}",
            lambda text: with_abstol(with_steps(text, EDGE_STEPS, RAMP_STEPS)))]


def run_ladder(deck_text, folder, name, timeout=1800):
    """Run a deck, and repeat it down the retries after a timestep stop."""
    for index, (label, change) in enumerate(RETRIES):
        try:
            return run(change(deck_text), folder, name, timeout)
        except SimulationError as error:
            if "timestep too small" not in str(error).lower() or index == len(RETRIES) - 1:
                raise
            kept = Path(folder) / f"{name}.stop{index + 1}.log"
            shutil.copyfile(Path(folder) / f"{name}.log", kept)
            # the note names the kept log and the retry, never the simulator's stop message
            print(f"{name}: repeated with {RETRIES[index + 1][0]} after the run {label} ended early "
                  f"(its log is {kept.name})", file=sys.stderr)


def read_columns(path):
    """Rows of floats from a wrdata file."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise SimulationError(f"{path}: unreadable line {line!r}") from error
    if not rows:
        raise SimulationError(f"{path}: no data")
    return rows


ROOT = Path(__file__).resolve().parents[1]


def inline(text, root=ROOT):
    """Inline the project's own .include files and put the project root in place of $ROOT."""
    out = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not fields[1].startswith("/"):
            out.append(inline((root / fields[1]).read_text(), root))
        else:
            out.append(line.replace("$ROOT", str(root)))
    return "\n".join(out)


def corner_header(header, temp=None, vdd=None):
    """The sign-off header with its temperature or supply replaced."""
    out = []
    for line in header.splitlines():
        low = line.lower().split()
        if temp is not None and low[:1] == [".temp"]:
            line = f".temp {temp}"
        elif vdd is not None and low[:1] == [".param"] and low[1].startswith("vdd="):
            line = f".param vdd={vdd}"
        out.append(line)
    return "\n".join(out)


def command_arguments(description, first):
    """Arguments of a command bench: its input file, then the sign-off header, netlist and folder."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument(first)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    return parser


def parse_command_arguments(parser, argv=None):
    args = parser.parse_args(argv)
    if not args.header or not args.netlist:
        parser.error("needs --header and --netlist (or SIGNOFF_HEADER and SIGNOFF_NETLIST)")
    return args
