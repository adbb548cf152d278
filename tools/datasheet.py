#!/usr/bin/env python3
"""Datasheet of the macro from a sign-off run; usage: tools/datasheet.py RUN LABEL"""

import argparse
import cmath
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ishkar_watt import loopgain, measure, spice  # noqa: E402

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"^(met|missed|measured|not measured)(?: on the ([a-z ]+?))?( \(stretch\))?$")
PIPE = re.compile(r"(?<!\\)\|")
BOUND = re.compile(r"^at (least|most) (\S+)$")
EXTRACTED = re.compile(r"^\* (\S+), extracted by (.+)$")
PLOTS = ["dc_transfer.png", "model_spectrum.png", "trim_gain_error.png", "tia_loop_gain.png"]

# benches whose figures do not come from a SPICE netlist of the macro
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "gate netlist in the OpenROAD flow"}

TYPICAL_ROWS = ["supply_current", "gain_untrimmed", "gain_error", "offset", "dc_nonlinearity",
                "noise_x", "output_ripple", "tia_phase_margin", "tia_unity_gain", "startup",
                "sfdr_model"]


class DatasheetError(ValueError):
    pass


# RUN TABLE

@dataclass
class Row:
    about: str
    limit: str
    minimum: Decimal | None
    maximum: Decimal | None
    worst: Decimal | None
    unit: str
    where: str
    result: str                 # met, missed, measured (no limit) or not measured
    stretch: bool
    name: str = ""
    locked: bool = False
    bench: str = ""
    source: str = ""
    note: str = ""


def number(text, where):
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not value.is_finite():
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def parse_limit(text, where):
    """'at least A', 'at most B', both, or 'no limit', as (minimum, maximum)."""
    minimum = maximum = None
    if text == "no limit":
        return minimum, maximum
    for part in text.split(", "):
        match = BOUND.match(part.strip())
        if not match:
            raise DatasheetError(f"{where}: limit {text!r} is not 'at least A' or 'at most B'")
        value = number(match.group(2), where)
        if match.group(1) == "least":
            minimum = value
        else:
            maximum = value
    return minimum, maximum


def split_cells(line):
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|")):
        return None
    return [cell.strip().replace("\\|", "|") for cell in PIPE.split(text[1:-1])]


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; a sign-off run leaves spec/table.md")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}:1: header is not | {' | '.join(TABLE_HEADER)} |")
    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        where = f"{path}:{line_number}"
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{where}: not a row of {len(TABLE_HEADER)} cells: {line!r}")
        about, limit, worst, unit, corner, _, _, status = cells
        match = STATUS.match(status)
        if not match:
            raise DatasheetError(f"{where}: status {status!r} is not met, missed, measured or not measured")
        minimum, maximum = parse_limit(limit, where)
        limited = minimum is not None or maximum is not None
        if match.group(1) in ("met", "missed") and not limited or match.group(1) == "measured" and limited:
            raise DatasheetError(f"{where}: status {status!r} does not fit the limit {limit!r}")
        worst_value = number(worst, where) if worst else None
        if (worst_value is None) != (match.group(1) == "not measured"):
            raise DatasheetError(f"{where}: status {status!r} does not fit the worst value {worst!r}")
        rows.append(Row(about, limit, minimum, maximum, worst_value, unit, corner, match.group(1),
                        bool(match.group(3))))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def margin(row):
    """Distance of the worst value inside its limit, in the row's unit; negative when missed."""
    if row.worst is None or (row.minimum is None and row.maximum is None):
        return None
    distances = []
    if row.minimum is not None:
        distances.append(row.worst - row.minimum)
    if row.maximum is not None:
        distances.append(row.maximum - row.worst)
    return min(distances)


# VALUES

def read_values(path):
    """values.csv as {(row, where): (value, unit)}, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file; a sign-off run leaves spec/values.csv")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}:1: header {header} is not {VALUES_HEADER}")
        for line_number, record in enumerate(reader, start=2):
            if not record:
                continue
            if len(record) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}:{line_number}: {len(record)} fields, expected {len(VALUES_HEADER)}")
            name, where, value, unit, _ = record
            if not re.fullmatch(r"[a-z][a-z0-9_]*", name) or not where:
                raise DatasheetError(f"{path}:{line_number}: no row name or corner in {record}")
            try:
                reading = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{line_number}: value {value!r} is not a number") from None
            if not math.isfinite(reading):
                raise DatasheetError(f"{path}:{line_number}: value {value!r} is not finite")
            values.setdefault((name, where), []).append((reading, unit))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def corners_of(values):
    """Corner names in their order of first appearance, samples left out."""
    corners = []
    for _, where in values:
        corner = where.split(" sample ")[0]
        if corner not in corners:
            corners.append(corner)
    return corners


def value_at(values, name, where):
    found = values.get((name, where))
    return found[0][0] if found else None


# CONFIGURATION AND PENDING LIST

def read_config(path):
    """[[spec]] rows of a configuration and its includes, each with the file it came from."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    specs = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        specs += read_config(ROOT / include if not Path(include).is_absolute() else include)[0]
    for spec in data.get("spec", []):
        specs.append(dict(spec, source_file=path))
    return specs, data


def attach_config(rows, specs, table_path):
    by_about = {spec.get("about") or spec.get("name"): spec for spec in specs}
    for row in rows:
        spec = by_about.get(row.about)
        if spec is None:
            raise DatasheetError(f"{table_path}: row {row.about!r} is in no [[spec]] of the configuration")
        minimum = spec.get("min")
        maximum = spec.get("max")
        if (minimum is None) != (row.minimum is None) or (maximum is None) != (row.maximum is None) or \
                (minimum is not None and Decimal(str(minimum)) != row.minimum) or \
                (maximum is not None and Decimal(str(maximum)) != row.maximum):
            raise DatasheetError(f"{table_path}: row {spec['name']} has the limit {row.limit!r} in the run "
                                 f"but min {minimum}, max {maximum} in the configuration")
        row.name = spec["name"]
        row.bench = spec["figure"].split(".")[0]
        row.locked = spec["source_file"].name.endswith(".limits.toml")


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        return []
    entries = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        entries.append((key, reason.strip()))
    return entries


def pending_reason(entries, config_name, row_name):
    for key, reason in entries:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0]) \
                and fnmatch.fnmatchcase(row_name, parts[2]):
            return reason
    return None


# RUN RECORDS

def run_folders(spec_dir, bench):
    folder = Path(spec_dir) / bench
    return sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []


def netlist_of(folder):
    """(extracted cells, schematic cells) named in a run's cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        return None
    extracted, schematic = [], []
    marked = set()
    for line in path.read_text().splitlines():
        match = EXTRACTED.match(line)
        if match:
            marked.add(match.group(1))
        elif line.lower().startswith(".subckt"):
            cell = line.split()[1]
            (extracted if cell in marked else schematic).append(cell)
    return extracted, schematic


def describe_netlist(extracted, schematic):
    if not extracted and not schematic:
        return "no netlist"
    if not extracted:
        return "schematic"
    names = " and ".join(extracted)
    if not schematic:
        return f"extracted layout of {names}"
    return f"extracted {names} with the other blocks on their schematics"


def bench_source(spec_dir, bench):
    if bench in SOURCES:
        return SOURCES[bench]
    for folder in run_folders(spec_dir, bench):
        cells = netlist_of(folder)
        if cells is not None:
            return describe_netlist(*cells)
    return "not recorded in the run"


def conditions(folder):
    """Process, temperature (C) and vdd (V) from a run's header.spice or run.sp."""
    for name in ("header.spice", "run.sp"):
        path = Path(folder) / name
        if path.is_file():
            text = path.read_text()
            process = re.search(r"cornerMOShv\.lib mos_([a-z]+)", text)
            temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
            vdd = re.search(r"^\.param vdd=(\S+)", text, re.M)
            if process and temp and vdd:
                return process.group(1), float(temp.group(1)), float(vdd.group(1))
    raise DatasheetError(f"{folder}: no process, .temp and vdd in header.spice or run.sp")


def printed(path, name):
    """Last 'name = number' printed in a log, or None."""
    path = Path(path)
    if not path.is_file():
        return None
    found = None
    for line in path.read_text().splitlines():
        match = re.match(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found = float(match.group(1))
            except ValueError:
                raise DatasheetError(f"{path}: {name} = {match.group(1)!r} is not a number") from None
    return found


# PLOTS

def start_figure(rows=1, height=4.0, sharex=False):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, 1, figsize=(7.0, height), sharex=sharex)
    return plt, figure, axes


def finish_figure(plt, figure, out, label, source):
    import io

    from PIL import Image, PngImagePlugin

    figure.text(0.01, 0.005, f"Generated by tools/datasheet.py from {label}.\nNetlist: {source}.",
                fontsize=7, color="0.3", va="bottom")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    plt.close(figure)

    # a palette of 64 colours keeps every plot well under 100 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    info = PngImagePlugin.PngInfo()
    info.add_text("Software", "tools/datasheet.py (make datasheet)")
    info.add_text("Description", f"Generated by tools/datasheet.py from {label}; netlist: {source}")
    out.parent.mkdir(parents=True, exist_ok=True)
    image.save(out, optimize=True, pnginfo=info)


CORNER_STYLES = ["-", "--", ":", "-."]
COLOURS = ["tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple"]


def dc_grid(path):
    """{(x_mv, y_mv): mean of the four static states} from a dcgrid.csv."""
    try:
        rows = measure.read_grid(path, ["x_mv", "y_mv", "state", "vout_v"], states=4)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    sums = {}
    for x_mv, y_mv, _, vout in rows:
        sums.setdefault((x_mv, y_mv), []).append(vout)
    return {point: sum(readings) / len(readings) for point, readings in sums.items()}


def plot_dc_transfer(spec_dir, corners, out, label, source):
    grids = {}
    for corner in corners:
        path = Path(spec_dir) / "dcgrid" / corner / "dcgrid.csv"
        if path.is_file():
            grids[corner] = dc_grid(path)
    if not grids:
        return None
    plt, figure, (transfer, residual) = start_figure(2, 6.0, sharex=True)
    worst = {}
    for style, (corner, grid) in zip(CORNER_STYLES, grids.items()):
        points = [(x, y, v) for (x, y), v in grid.items()]
        error, coeffs = measure.bilinear_residual(points)
        worst[corner] = error / measure.FULL_SCALE_V * 100
        a, b, c, d = coeffs
        for colour, y_mv in zip(COLOURS, sorted({y for _, y, _ in points})):
            xs = sorted(x for x, y, _ in points if y == y_mv)
            transfer.plot(xs, [grid[(x, y_mv)] for x in xs], style, color=colour, marker="o", markersize=3,
                          label=f"y = {y_mv:g} mV" if corner == corners[0] else None)
            fit = [a + b * x + c * y_mv + d * x * y_mv for x in xs]
            residual.plot(xs, [(grid[(x, y_mv)] - f) / measure.FULL_SCALE_V * 100 for x, f in zip(xs, fit)],
                          style, color=colour, marker="o", markersize=3)
    for style, corner in zip(CORNER_STYLES, grids):
        residual.plot([], [], style, color="0.3", label=f"{corner}: {worst[corner]:.3f} % FS")
    transfer.set_ylabel("outp - outn (V)")
    transfer.set_title("DC transfer, choppers static, four states averaged")
    transfer.legend(fontsize=7, ncol=5, loc="upper left")
    transfer.grid(alpha=0.3)
    residual.set_xlabel("x (mV)")
    residual.set_ylabel("residual (% FS)")
    residual.set_title("Residual against the bilinear fit")
    residual.legend(fontsize=7, ncol=3, loc="upper center")
    residual.grid(alpha=0.3)
    finish_figure(plt, figure, out, label, source)
    return worst


def read_spectrum(path):
    """(frequency_hz, amplitude_dbc) pairs of a model spectrum CSV."""
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"frequency_hz", "amplitude_dbc"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no frequency_hz and amplitude_dbc columns")
        pairs = []
        for line_number, record in enumerate(reader, start=2):
            try:
                pair = (float(record["frequency_hz"]), float(record["amplitude_dbc"]))
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{line_number}: unreadable {record}") from None
            if not math.isfinite(pair[0]) or math.isnan(pair[1]):
                raise DatasheetError(f"{path}:{line_number}: not a number in {record}")
            pairs.append(pair)
    if not pairs:
        raise DatasheetError(f"{path}: no spectrum lines")
    return pairs


def find_spectra(spec_dir):
    """{corner: spectrum CSV} of the model records; a CSV is a spectrum when it has both columns."""
    spectra = {}
    for folder in run_folders(spec_dir, "model"):
        for path in sorted(folder.glob("*.csv")):
            with path.open(newline="") as handle:
                header = next(csv.reader(handle), [])
            if {"frequency_hz", "amplitude_dbc"} <= {name.strip() for name in header}:
                spectra[folder.name] = path
                break
    return spectra


def plot_spectrum(spectra, values, out, label, source):
    plt, figure, axes = start_figure(1, 4.0)
    spectrum = {corner: [(f, a) for f, a in read_spectrum(path) if 0 <= f <= 50e3] for corner, path in spectra.items()}
    lowest = min((a for lines in spectrum.values() for _, a in lines if math.isfinite(a)), default=-100.0)
    floor = max(20 * math.floor(min(lowest, -100.0) / 20 - 0.5), -200.0)
    marked = {}
    for colour, (corner, lines) in zip(COLOURS, spectrum.items()):
        lines = [(f, max(a, floor)) for f, a in lines]
        axes.vlines([f / 1e3 for f, _ in lines], floor, [a for _, a in lines], color=colour, alpha=0.7)
        axes.plot([f / 1e3 for f, _ in lines], [a for _, a in lines], "o", color=colour, markersize=3,
                  label=corner)
        sfdr = value_at(values, "sfdr_model", corner)
        if sfdr is not None:
            marked[corner] = sfdr
            axes.axhline(-sfdr, color=colour, linestyle="--", linewidth=0.8)
            axes.annotate(f"SFDR {sfdr:.1f} dB ({corner})", (50, -sfdr), xytext=(-4, 3),
                          textcoords="offset points", ha="right", fontsize=7, color=colour)
    axes.set_xlim(0, 50)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("amplitude (dB against the 1 kHz term)")
    axes.set_title("Model output spectrum, 10 kHz on x and 11 kHz on y at 50 mV")
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    finish_figure(plt, figure, out, label, source)
    return marked


def trim_points(spec_dir):
    """One dict per trim run: corner, sample, process, temp, vdd, code, gain error and room conditions."""
    points = []
    for folder in run_folders(spec_dir, "trim"):
        corner, _, sample = folder.name.partition("_sample_")
        process, temp, vdd = conditions(folder)
        room = None
        room_deck = folder / "trim_room.sp"
        if room_deck.is_file():
            text = room_deck.read_text()
            room_temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
            room_vdd = re.search(r"^\.param vdd=(\S+)", text, re.M)
            room_process = re.search(r"cornerMOShv\.lib mos_([a-z]+)", text)
            if room_temp and room_vdd and room_process:
                room = (float(room_temp.group(1)), float(room_vdd.group(1)), room_process.group(1) == process)
        log = folder / "command.log"
        points.append(dict(corner=corner, sample=int(sample) if sample else None, process=process,
                           temp=temp, vdd=vdd, room=room, code=printed(log, "trim_code"),
                           error=printed(log, "gain_error_pct")))
    return points


def plot_trim(points, corners, limits, room, out, label, source):
    plt, figure, axes = start_figure(1, 4.0)
    corners = [c for c in corners if any(p["corner"] == c for p in points)]
    for colour, corner in zip(COLOURS, corners):
        mine = [p for p in points if p["corner"] == corner and p["error"] is not None]
        nominal = [p for p in mine if p["sample"] is None]
        samples = [p for p in mine if p["sample"] is not None]
        process = next((p["process"] for p in mine), "?")
        axes.plot([p["temp"] for p in samples], [p["error"] for p in samples], "o", color=colour,
                  markersize=4, alpha=0.5, fillstyle="none")
        axes.plot([p["temp"] for p in nominal], [p["error"] for p in nominal], "D", color=colour,
                  markersize=7, label=f"{corner} ({process}, {mine[0]['vdd']:g} V)" if mine else corner)
    for limit in limits:
        axes.axhline(float(limit), color="tab:red", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("gain error after trim (%)")
    axes.set_title(f"Gain error with the code found {room} and held "
                   "(diamonds: no mismatch, circles: samples)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    finish_figure(plt, figure, out, label, source)


def loop_sweep(folder):
    """(frequencies, loop gains) of one tools/loopgain.py loop folder."""
    try:
        forward = spice.read_columns(Path(folder) / "loop_v.dat")
        back = spice.read_columns(Path(folder) / "loop_i.dat")
    except (spice.SimulationError, FileNotFoundError) as error:
        raise DatasheetError(f"{folder}: {error}") from None
    if len(forward) != len(back) or any(len(row) < 8 for row in forward + back):
        raise DatasheetError(f"{folder}: loop_v.dat and loop_i.dat are not two equal sweeps of 8 columns")
    freqs = [row[0] for row in forward]
    gains = [loopgain.return_ratio(complex(v[1], v[3]), complex(i[5], i[7])) for v, i in zip(forward, back)]
    return freqs, gains


def unwrapped_phase(gains):
    phases, total, previous = [], None, None
    for gain in gains:
        angle = math.degrees(cmath.phase(gain))
        if total is None:
            total = angle
        else:
            step = angle - previous
            step -= 360 * round(step / 360)
            total += step
        previous = angle
        phases.append(total)
    return phases


def plot_loop(spec_dir, corners, values, out, label, source):
    sweeps = {}
    for corner in corners:
        folder = Path(spec_dir) / "tia_loop" / corner / "pm_diff_deg"
        if folder.is_dir():
            sweeps[corner] = loop_sweep(folder)
    if not sweeps:
        return None
    plt, figure, (magnitude, phase) = start_figure(2, 6.0, sharex=True)
    found = {}
    for colour, (corner, (freqs, gains)) in zip(COLOURS, sweeps.items()):
        try:
            pm, ugb = loopgain.margins(freqs, gains)
        except ValueError as error:
            raise DatasheetError(f"tia_loop at {corner}: {error}") from None
        printed_pm = value_at(values, "tia_phase_margin", corner)
        if printed_pm is not None and abs(printed_pm - pm) > max(0.05, 1e-3 * abs(pm)):
            raise DatasheetError(f"tia_loop at {corner}: the sweep gives {pm:.2f} deg but the run printed "
                                 f"{printed_pm} deg; the loop records are not read as tools/loopgain.py wrote them")
        found[corner] = (pm, ugb / 1e6)
        magnitude.semilogx(freqs, [20 * math.log10(abs(g)) for g in gains], color=colour,
                           label=f"{corner}: PM {pm:.1f} deg at {ugb / 1e6:.2f} MHz")
        phase.semilogx(freqs, unwrapped_phase(gains), color=colour)
        magnitude.axvline(ugb, color=colour, linestyle=":", linewidth=0.8)
        phase.axvline(ugb, color=colour, linestyle=":", linewidth=0.8)
    magnitude.axhline(0, color="0.3", linewidth=0.8)
    phase.axhline(-180, color="0.3", linewidth=0.8)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_title("TIA differential loop gain")
    magnitude.legend(fontsize=7)
    magnitude.grid(alpha=0.3, which="both")
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    finish_figure(plt, figure, out, label, source)
    return found


# DOCUMENT

def show(value):
    """A Decimal as printed, without an exponent."""
    text = format(value, "f")
    return "0" if text in ("-0", "0") else text


def table_lines(rows, with_margin):
    if with_margin:
        lines = ["| Row | Limit | Worst | Unit | Corner | Margin | Result | Netlist |",
                 "|---|---|---|---|---|---|---|---|"]
    else:
        lines = ["| Row | Limit | Worst | Unit | Corner | Result | Netlist |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        worst = show(row.worst) if row.worst is not None else ""
        result = row.result if row.result != "not measured" or not row.note else "not measured (see below)"
        cells = [row.about, row.limit, worst, row.unit, row.where if row.worst is not None else ""]
        if with_margin:
            found = margin(row)
            cells.append(show(found) if found is not None else "")
        cells += [result, row.source if row.worst is not None else ""]
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def build(run, label, out_dir, config_path, pending_path, blocks_dir=None):
    run = Path(run)
    spec_dir = run / "spec"
    rows = read_table(spec_dir / "table.md")
    values = read_values(spec_dir / "values.csv")
    specs, _ = read_config(config_path)
    attach_config(rows, specs, spec_dir / "table.md")
    report_path = run / "report.json"
    report = json.loads(report_path.read_text()) if report_path.is_file() else {}
    config_name = report.get("name") or run.name
    pending = read_pending(pending_path)
    report_items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    for row in rows:
        row.source = bench_source(spec_dir, row.bench)
        if row.result == "not measured":
            reason = pending_reason(pending, config_name, row.name)
            if reason:
                row.note = f"on the pending list: {reason}"
            else:
                text = report_items.get(row.name, {}).get("text")
                row.note = "not on the pending list" + (f"; the run says: {text}" if text else "")
    corners = corners_of(values)
    figures_dir = out_dir / "datasheet"
    for name in PLOTS:
        (figures_dir / name).unlink(missing_ok=True)

    try:
        folder = f" (run folder {run.resolve().relative_to(ROOT)})"
    except ValueError:
        folder = ""
    lines = ["<!-- Generated by tools/datasheet.py (make datasheet) from a sign-off run. "
             "Edit the generator or tools/datasheet_design.md, not this file. -->",
             "# ishkar-watt datasheet", "",
             f"Generated by tools/datasheet.py from {label}{folder}. "
             f"Every figure, plot and table under Typical performance and Sign-off rows comes from that run's records.", ""]
    lines += (ROOT / "tools" / "datasheet_design.md").read_text().rstrip().splitlines()
    lines += ["", "## Typical performance", ""]
    conditions_line = []
    for corner in corners:
        folder = next((f for f in run_folders(spec_dir, "dcgrid") if f.name == corner), None)
        if folder is not None:
            process, temp, vdd = conditions(folder)
            passives = re.search(r"cornerRES\.lib res_([a-z]+)", (folder / "run.sp").read_text()
                                 if (folder / "run.sp").is_file() else "")
            conditions_line.append(f"| {corner} | {process} | {passives.group(1) if passives else ''} "
                                   f"| {vdd:g} | {temp:g} |")
    if conditions_line:
        lines += ["The run covers these corners of process, supply and temperature:", "",
                  "| Corner | MOS | Resistors | vdd (V) | Temperature (C) |", "|---|---|---|---|---|"]
        lines += conditions_line + [""]
    typical = []
    by_name = {row.name: row for row in rows}
    for name in TYPICAL_ROWS:
        row = by_name.get(name)
        if row is None:
            continue
        reading = value_at(values, name, corners[0]) if corners else None
        shown = f"{reading:.4g}" if reading is not None else "not measured"
        typical.append(f"| {row.about} | {shown} | {row.unit} | {row.source if reading is not None else ''} |")
    if typical and corners:
        lines += [f"Values at {corners[0]} without mismatch:", "",
                  "| Quantity | Value | Unit | Netlist |", "|---|---|---|---|"] + typical + [""]

    lines += ripple_lines(values, corners)

    # DC TRANSFER
    lines += ["### DC transfer", ""]
    source = bench_source(spec_dir, "dcgrid")
    worst = plot_dc_transfer(spec_dir, corners, figures_dir / "dc_transfer.png", label, source)
    if worst:
        lines += [f"The dcgrid bench reads the TIA outputs, with the demodulator's sign, on a 5 x 5 grid of x and y over +/-50 mV with "
                  f"the choppers static, in each of the four chopper states, and the four readings are "
                  f"averaged. The lower plot is the residual against a bilinear fit, whose largest value is "
                  f"the DC nonlinearity ({', '.join(f'{c}: {v:.3f} % FS' for c, v in worst.items())}). "
                  f"Netlist: {source}.", "", "![DC transfer](datasheet/dc_transfer.png)", ""]
    else:
        lines += ["The run has no dcgrid records, so the DC transfer plot is not drawn.", ""]

    # MODEL SPECTRUM
    lines += ["### Output spectrum", ""]
    spectra = find_spectra(spec_dir)
    if spectra:
        marked = plot_spectrum(spectra, values, figures_dir / "model_spectrum.png", label, "model")
        text = (f"The model's output spectrum from 0 to 50 kHz with 10 kHz on x and 11 kHz on y at 50 mV, "
                f"in dB against the 1 kHz product term, at {', '.join(spectra)}. ")
        if marked:
            text += ("The dashed lines mark the SFDR that the model bench printed ("
                     + ", ".join(f"{c}: {v:.4g} dB" for c, v in marked.items()) + "). ")
        missing = [c for c in spectra if c not in marked]
        if missing:
            text += f"The run holds no SFDR value at {', '.join(missing)}, so none is marked there. "
        lines += [text + "Source: model.", "", "![Model spectrum](datasheet/model_spectrum.png)", ""]
    elif run_folders(spec_dir, "model"):
        lines += ["The run's model records hold no spectrum (no CSV with frequency_hz and amplitude_dbc "
                  "columns), so the spectrum plot is not drawn.", ""]
    else:
        lines += ["The run has no model records, so the model's output spectrum is not plotted and the SFDR "
                  "is not shown.", ""]

    # TRIM
    lines += ["### Gain error after trim", ""]
    points = trim_points(spec_dir)
    measured = [p for p in points if p["error"] is not None]
    if measured:
        source = bench_source(spec_dir, "trim")
        row = by_name.get("gain_error")
        limits = [bound for bound in ((row.minimum, row.maximum) if row else ()) if bound is not None]
        rooms = {p["room"] for p in measured}
        room_text = "at conditions that the run did not record"
        same_process = "on a process that the run does not record"
        if len(rooms) == 1 and None not in rooms:
            room_temp, room_vdd, same = rooms.pop()
            room_text = f"at {room_temp:g} C and {room_vdd:g} V"
            same_process = "on each corner's own process" if same else "on another process than the corner's"
        plot_trim(points, corners, limits, room_text, figures_dir / "trim_gain_error.png", label, source)
        simulated = []
        for corner in [c for c in corners if any(p["corner"] == c for p in measured)]:
            first = next(p for p in measured if p["corner"] == corner)
            count = sum(1 for p in measured if p["corner"] == corner and p["sample"] is not None)
            code = next((p["code"] for p in measured if p["corner"] == corner and p["sample"] is None), None)
            found_code = f", code {code:g} without mismatch" if code is not None else ""
            simulated.append(f"{corner} at {first['temp']:g} C and {first['vdd']:g} V "
                             f"({first['process']} process{found_code}, {count} mismatch samples)")
        temperatures = sorted({p["temp"] for p in measured})
        lines += [f"The trim bench finds the code from four readings {room_text} {same_process} and mismatch "
                  f"draw, then holds it and reads the gain error at the corner. Each process corner was "
                  f"simulated at one temperature only: " + "; ".join(simulated) + ". "
                  f"No other temperature was simulated, so the plot shows the gain error at "
                  + ", ".join(f"{t:g} C" for t in temperatures) + f" alone. Netlist: {source}.", "", "![Gain error after trim](datasheet/trim_gain_error.png)", ""]
        failed = [p for p in points if p["error"] is None]
        if failed:
            lines += ["These trim runs printed no gain error and are not plotted: "
                      + ", ".join(f"{p['corner']}" + (f" sample {p['sample']}" if p["sample"] else "")
                                  for p in failed) + ".", ""]
    else:
        lines += ["The run has no trim records with a gain error, so the trim plot is not drawn.", ""]

    # TRIM AGAINST TEMPERATURE
    lines += temperature_lines(out_dir, figures_dir, label)

    # TIA LOOP
    lines += ["### TIA loop gain", ""]
    source = bench_source(spec_dir, "tia_loop")
    found = plot_loop(spec_dir, corners, values, figures_dir / "tia_loop_gain.png", label, source)
    if found:
        lines += ["The differential loop gain of the TIA by double injection (tools/loopgain.py), with the "
                  "core's output impedance at its inputs and the output chopper and filter at its outputs. "
                  "Phase margin and unity-gain frequency: "
                  + ", ".join(f"{c}: {pm:.1f} deg at {ugb:.2f} MHz" for c, (pm, ugb) in found.items())
                  + f". Netlist: {source}.", "", "![TIA loop gain](datasheet/tia_loop_gain.png)", ""]
    else:
        lines += ["The run has no tia_loop records, so the loop gain plot is not drawn.", ""]

    # LAYOUT
    lines += ["### Layout", ""]
    for name in BLOCKS:
        picture = out_dir / f"{name}.png"
        own = block_report(blocks_dir, name)
        area = (own or {}).get("figures", {}).get(f"{name}.area_um2")
        area_text = f"{area:,.0f} um2 in its own sign-off run" if isinstance(area, (int, float)) else "area not in this run"
        if picture.is_file():
            lines += [f"{name} as drawn by layout/{name}.tcl in Magic ({area_text}). The picture is made by "
                      f"tools/layout_png.py (`make doc/{name}.png`) from the drawn GDS, not by this run.", "",
                      f"![{name} layout]({name}.png)", ""]
        else:
            lines += [f"There is no picture of the {name} layout (doc/{name}.png); `make doc/{name}.png` draws it.", ""]

    # TABLES
    verdict = report.get("verdict")
    lines += ["## Sign-off rows", ""]
    lines += [f"The rows below are spec/table.md of the run, with the margin of each worst value inside its "
              f"limit, in the row's unit (negative when missed)."
              + (f" The run's verdict was {verdict}." if verdict else " The run left no report.json, "
                 "so its verdict is not known."), ""]
    binding = [row for row in rows if not row.stretch]
    stretch = [row for row in rows if row.stretch]
    lines += ["### Binding rows", ""] + table_lines(binding, True) + [""]
    unlocked = [row.name for row in binding if not row.locked]
    if unlocked:
        lines += ["These binding rows are the project's own, not locked: " + ", ".join(unlocked) + ".", ""]
    lines += ["### Stretch rows", "",
              "Stretch rows are printed and gate nothing. The specification's stretch rows come first, "
              "then the project's design targets.", ""]
    lines += table_lines(sorted(stretch, key=lambda row: not row.locked), True) + [""]
    notes = [row for row in rows if row.note]
    if notes:
        lines += ["### Rows not measured", ""]
        lines += [f"- {row.about} ({row.name}): {row.note}" for row in notes] + [""]
    lines += block_sections(blocks_dir, label)
    (out_dir / "datasheet.md").write_text("\n".join(lines).rstrip() + "\n")


TEMPERATURE_TABLE = "trim_temperature.csv"       # beside the datasheet, from tools/trim_temperature.py


def read_temperature_table(path):
    """(source label, rows of process, vdd, temp, code, error) from tools/trim_temperature.py's CSV."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# Generated by tools/trim_temperature.py from "):
        raise DatasheetError(f"{path}: not a table from tools/trim_temperature.py")
    if lines[1] != "process,vdd_v,temp_c,code,gain_error_pct":
        raise DatasheetError(f"{path}: unexpected header {lines[1]!r}")
    rows = []
    for line in lines[2:]:
        fields = line.split(",")
        if len(fields) != 5:
            raise DatasheetError(f"{path}: unreadable row {line!r}")
        rows.append((fields[0], *(number(field, path) for field in fields[1:])))
    return lines[0].split(" from ", 1)[1], rows


def temperature_lines(out_dir, figures_dir, label):
    path = Path(out_dir) / TEMPERATURE_TABLE
    lines = ["### Gain error after trim against temperature", ""]
    if not path.is_file():
        return lines + [f"No trim run over temperature is recorded ({path}).", ""]
    source, rows = read_temperature_table(path)
    processes = sorted({row[0] for row in rows})
    temps = sorted({row[2] for row in rows})
    plt, figure, axes = start_figure(1, 3.6)
    for colour, process in zip(COLOURS, processes):
        mine = sorted((row for row in rows if row[0] == process), key=lambda row: row[2])
        axes.plot([row[2] for row in mine], [row[4] for row in mine], "o-", color=colour,
                  label=f"{process} at {mine[0][1]:g} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("gain error after trim (%)")
    axes.set_title("Code found at 27 C and 3.3 V on each process, then held (no mismatch)", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    finish_figure(plt, figure, figures_dir / "trim_temperature.png", source, "as in the table below")
    table = ["| Process, supply | " + " | ".join(f"{t:g} C" for t in temps) + " |",
             "|---|" + "---|" * len(temps)]
    for process in processes:
        mine = {row[2]: row for row in rows if row[0] == process}
        vdd = next(iter(mine.values()))[1]
        cells = [f"{mine[t][4]:+.2f} % (code {mine[t][3]:g})" if t in mine else "not run" for t in temps]
        table.append(f"| {process}, {vdd:g} V | " + " | ".join(cells) + " |")
    return lines + [f"The trim bench at five temperatures on each process corner with that corner's supply, "
                    f"without mismatch, from {source}. It is run outside CI; this run did not make it.", "",
                    *table, "", "![Gain error after trim against temperature](datasheet/trim_temperature.png)", ""]


def ripple_lines(values, corners):
    """The analog output's ripple over the mismatch samples beside the nominal figure, with its reading rule."""
    samples = [reading for (name, where), found in values.items() if name == "output_ripple_mismatch"
               for reading, _ in found]
    nominal = [value_at(values, "output_ripple", corner) for corner in corners]
    nominal = [value for value in nominal if value is not None]
    if not samples:
        return ["### Analog output ripple", "",
                "The run has no ripple figures of the mismatch samples (output_ripple_mismatch), so the "
                "ripple over the samples is not given.", ""]
    text = (f"The analog output is right as a mean over whole cx periods, not from moment to moment. In the "
            f"run's {len(samples)} mismatch samples the chop bench read {min(samples):.3g} to {max(samples):.3g} mV "
            f"peak to peak in its last full-scale window")
    if nominal:
        text += f", against {min(nominal):.3g} to {max(nominal):.3g} mV without mismatch"
    text += (". Each transconductor path's offset times the other input is demodulated to a 100 kHz square "
             "wave, and the 29.5 kHz filter passes about a third of it. A reading must therefore be the mean "
             "of outp - outn over a whole number of cx periods (10 us), taken at least 43 us after an input or "
             f"code change; a single sample of the output can be off by up to half the peak-to-peak, "
             f"{max(samples) / 2 / 10:.2g} % FS in the worst sample.")
    return ["### Analog output ripple", "", text, ""]


BLOCKS = ["tl_core", "gm", "bias", "integ_caps", "tia"]     # drawn blocks with their own configuration


def block_report(blocks_dir, name):
    path = Path(blocks_dir) / name / "report.json" if blocks_dir else None
    return json.loads(path.read_text()) if path and path.is_file() else None


def block_sections(blocks_dir, label):
    if blocks_dir is None:
        return []
    lines = []
    for name in BLOCKS:
        run = Path(blocks_dir) / name
        table = run / "spec" / "table.md"
        lines += [f"### {name} alone", ""]
        if not table.is_file():
            lines += [f"The run has no sign-off of the {name} configuration ({run}).", ""]
            continue
        rows = read_table(table)
        report = block_report(blocks_dir, name)
        if report is not None:
            checks = report.get("checks", {})
            done = [f"{check.upper()} {checks[check]['status']}" for check in ("drc", "lvs", "pex") if check in checks]
            lines += [f"The {name} configuration of {label} signs the drawn block off on its own, on its extraction "
                      f"({', '.join(done)}; verdict {report.get('verdict')}).", ""]
        benches = run_folders(run, "spec")
        source = bench_source(run / "spec", benches[0].name) if len(benches) == 1 else "not recorded in the run"
        for row in rows:
            row.source = source
        lines += table_lines(rows, True) + [""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="sign-off run folder, for example build/signoff/ishkar_watt")
    parser.add_argument("label", help="the run's name in the datasheet, for example 'the CI run of commit abc1234'")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of datasheet.md and datasheet/*.png")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "ishkar_watt.toml"))
    parser.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    parser.add_argument("--blocks", help="folder of the drawn blocks' own sign-off runs, for example build/signoff")
    args = parser.parse_args(argv)
    if not args.label.strip():
        parser.error("the run label is empty")
    try:
        build(args.run, args.label.strip(), Path(args.out), args.config, args.pending, args.blocks)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {Path(args.out) / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
