"""Readings and DC-grid figures of the ishkar-watt benches."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

CLK_PERIOD = 2.5e-6                 # 400 kHz master clock
CX_PERIOD = 4 * CLK_PERIOD          # a reading spans whole cx periods
FULL_SCALE_V = 1.0                  # outp - outn at x = y = +50 mV, gain 400 /V
CORE_FULL_SCALE_A = 0.8e-6          # (iop - ion) / 2 at Ix = Iy = 1.6 uA


class MeasureError(ValueError):
    pass


# READINGS

def check_window(times, start, stop, what):
    periods = (stop - start) / CX_PERIOD
    if periods < 0.5 or abs(periods - round(periods)) > 1e-3:
        raise MeasureError(f"{what} of {(stop - start) * 1e6:.3f} us is not a whole number of "
                           f"{CX_PERIOD * 1e6:.0f} us cx periods")
    if len(times) < 2 or start < times[0] - 1e-12 or stop > times[-1] + 1e-12:
        raise MeasureError(f"{what} {start * 1e6:.2f} to {stop * 1e6:.2f} us lies outside the record")


def reading(times, values, start, stop):
    """Mean of a piecewise-linear record over [start, stop], a whole number of cx periods."""
    check_window(times, start, stop, "window")
    area = 0.0
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        lo, hi = max(t0, start), min(t1, stop)
        if hi <= lo:
            continue
        v0, v1 = values[index - 1], values[index]
        slope = (v1 - v0) / (t1 - t0)
        area += (hi - lo) * (v0 + slope * ((lo + hi) / 2 - t0))
    return area / (stop - start)


def ripple(times, values, start, stop):
    """Peak-to-peak of a piecewise-linear record over [start, stop], a whole number of cx periods."""
    check_window(times, start, stop, "ripple window")
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    for edge in (start, stop):
        index = next(i for i in range(1, len(times)) if times[i] >= edge)
        t0, t1 = times[index - 1], times[index]
        weight = (edge - t0) / (t1 - t0) if t1 > t0 else 1.0
        inside.append(values[index - 1] + weight * (values[index] - values[index - 1]))
    return max(inside) - min(inside)


def read_record(path):
    """Two-column record (time, value) as written by ngspice's wrdata."""
    times, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise MeasureError(f"{path}:{number}: expected time and value")
        try:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: unreadable {line.strip()!r}") from error
    if len(times) < 2:
        raise MeasureError(f"{path}: no record")
    return times, values


def chop_figures(readings):
    """Offset (magnitude, % FS) and untrimmed gain error (%) from readings keyed by (x sign, y sign)."""
    needed = [(0, 0), (1, 1), (1, -1), (-1, 1), (-1, -1)]
    missing = [key for key in needed if key not in readings]
    if missing:
        raise MeasureError(f"missing readings {missing}")
    pairs = [((1, 1), (-1, 1)), ((1, -1), (-1, -1)), ((1, 1), (1, -1)), ((-1, 1), (-1, -1))]
    offsets = [abs(readings[(0, 0)])]
    offsets += [abs(readings[a] + readings[b]) / 2 for a, b in pairs]
    product = (readings[(1, 1)] - readings[(1, -1)] - readings[(-1, 1)] + readings[(-1, -1)]) / 4
    return {"offset_pct_fs": max(offsets) / FULL_SCALE_V * 100,
            "gain_untrimmed_pct": (product / FULL_SCALE_V - 1) * 100}


# BILINEAR FIT

def bilinear_residual(points):
    """Largest |z - (a + b x + c y + d x y)| of a least-squares fit; points are (x, y, z)."""
    rows = np.array([[1.0, x, y, x * y] for x, y, _ in points])
    target = np.array([z for _, _, z in points])
    coeffs, _, rank, _ = np.linalg.lstsq(rows, target, rcond=None)
    if rank < 4:
        raise MeasureError("grid does not span a bilinear fit")
    return float(np.max(np.abs(target - rows @ coeffs))), [float(c) for c in coeffs]


def read_grid(path, header, states=1):
    """A 5 x 5 grid CSV with the given header; every point appears once per state."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        try:
            first = next(reader)
        except StopIteration:
            raise MeasureError(f"{path}: empty") from None
        if [field.strip() for field in first] != header:
            raise MeasureError(f"{path}: header {first} is not {header}")
        rows = []
        for number, row in enumerate(reader, start=2):
            if not row:
                continue
            if len(row) != len(header):
                raise MeasureError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
            try:
                values = [float(field) for field in row]
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: unreadable {row}") from error
            if not all(math.isfinite(v) for v in values):
                raise MeasureError(f"{path}:{number}: not a finite number")
            rows.append(values)
    xs = sorted({round(r[0], 15) for r in rows})
    ys = sorted({round(r[1], 15) for r in rows})
    if len(xs) != 5 or len(ys) != 5 or len(rows) != 25 * states:
        raise MeasureError(f"{path}: {len(rows)} rows over {len(xs)} x and {len(ys)} y values, "
                           f"expected a 5 x 5 grid{' in %d states' % states if states > 1 else ''}")
    return rows


def core_dc(path):
    rows = read_grid(path, ["ix_a", "iy_a", "iop_a", "ion_a"])
    points = [(ix, iy, (iop - ion) / 2) for ix, iy, iop, ion in rows]
    residual, _ = bilinear_residual(points)
    return {"nonlin_pct_fs": residual / CORE_FULL_SCALE_A * 100}


GRID_MV = (-50, -25, 0, 25, 50)
DCGRID_START = 20e-6        # reset released, static state applied
DCGRID_HOLD = 15e-6         # each point, read over its last cx period


def dcgrid_schedule():
    """(end of hold, x mV, y mV, static state) for every point; the state is {cy, cx}."""
    points = []
    for state in range(4):
        for x_mv in GRID_MV:
            for y_mv in GRID_MV:
                end = DCGRID_START + (len(points) + 1) * DCGRID_HOLD
                points.append((end, x_mv, y_mv, state))
    return points


def read_states(path):
    """Record of cx and cy (wrdata columns t cx t cy) as rows of floats, and the vdig/2 threshold."""
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) < 4 for row in rows):
        raise MeasureError(f"{path}: expected time, cx, time, cy columns")
    try:
        rows = [[float(field) for field in row[:4]] for row in rows]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable record") from error
    return rows, max(row[1] for row in rows) / 2


def state_at(states, moment):
    """(cy, cx) at the recorded point nearest a moment."""
    rows, high = states
    row = min(rows, key=lambda r: abs(r[0] - moment))
    return (int(row[3] > high) << 1) | int(row[1] > high)


DEMODULATOR_AGREEMENT_V = 0.01    # a wrong sign differs by twice the reading; charging moves it ~1 mV


def dcgrid_record(path, out, state_path=None, demodulator_path=None):
    """Readings of the dcgrid record into the grid CSV; each point's state and sign are checked."""
    times, values = read_record(path)
    states = read_states(state_path) if state_path is not None else None
    demodulator = read_record(demodulator_path) if demodulator_path is not None else None
    rows = ["x_mv,y_mv,state,vout_v"]
    for end, x_mv, y_mv, state in dcgrid_schedule():
        if states is not None and state_at(states, end - CX_PERIOD / 2) != state:
            raise MeasureError(f"chopper state at {end * 1e6:.1f} us is not {state}")
        value = reading(times, values, end - CX_PERIOD, end)
        if demodulator is not None:
            node = reading(*demodulator, end - CX_PERIOD, end)
            if abs(node - value) > DEMODULATOR_AGREEMENT_V:
                raise MeasureError(f"reading {value:.4f} V at {end * 1e6:.1f} us does not match the "
                                   f"demodulator node's {node:.4f} V")
        rows.append(f"{x_mv},{y_mv},{state},{value:.9g}")
    Path(out).write_text("\n".join(rows) + "\n")


def dcgrid(path):
    """Whole-macro grid: x_mv, y_mv, state, vout_v; the four static chopper states are averaged."""
    rows = read_grid(path, ["x_mv", "y_mv", "state", "vout_v"], states=4)
    sums = {}
    for x, y, state, vout in rows:
        sums.setdefault((x, y), {})[int(state)] = vout
    points = []
    for (x, y), by_state in sums.items():
        if sorted(by_state) != [0, 1, 2, 3]:
            raise MeasureError(f"point ({x}, {y}) lacks a chopper state: {sorted(by_state)}")
        points.append((x, y, sum(by_state.values()) / 4))
    residual, _ = bilinear_residual(points)
    return {"nonlin_pct_fs": residual / FULL_SCALE_V * 100}


# TONES

def tone_amplitude(times, values, start, stop, freq):
    """Amplitude of one frequency over [start, stop], which must hold whole periods of it."""
    cycles = (stop - start) * freq
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
        raise MeasureError(f"window of {(stop - start) * 1e6:.3f} us holds {cycles:.4f} periods of {freq:g} Hz")
    if start < times[0] - 1e-12 or stop > times[-1] + 1e-12:
        raise MeasureError("tone window lies outside the record")
    in_phase = quadrature = 0.0
    omega = 2 * math.pi * freq
    for index in range(1, len(times)):
        lo, hi = max(times[index - 1], start), min(times[index], stop)
        if hi <= lo:
            continue
        t0, t1 = times[index - 1], times[index]
        slope = (values[index] - values[index - 1]) / (t1 - t0)
        # integrate (v0 + slope (t - t0)) cos and sin exactly over [lo, hi]
        for edge, sign in ((hi, 1), (lo, -1)):
            value = values[index - 1] + slope * (edge - t0)
            angle = omega * edge
            in_phase += sign * (value * math.sin(angle) / omega + slope * math.cos(angle) / omega ** 2)
            quadrature += sign * (-value * math.cos(angle) / omega + slope * math.sin(angle) / omega ** 2)
    length = stop - start
    return 2 * math.hypot(in_phase, quadrature) / length


TONE_NOMINAL = {1e3: 0.5, 21e3: 0.5 * 0.814}   # 400 /V x 50 mV x 50 mV / 2, the 21 kHz term after the loaded filter


def tones(times, values, start, stop):
    figures = {}
    for freq, nominal in TONE_NOMINAL.items():
        amplitude = tone_amplitude(times, values, start, stop, freq)
        figures[f"p{freq / 1e3:.0f}k_v"] = amplitude
        figures[f"p{freq / 1e3:.0f}k_err_pct"] = (amplitude / nominal - 1) * 100
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    for name in ("core-dc", "dcgrid"):
        item = sub.add_parser(name)
        item.add_argument("file", nargs="?")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args.command == "core-dc":
            figures = core_dc(folder / (args.file or "core_dc.csv"))
        elif args.command == "dcgrid":
            if args.file is None:
                dcgrid_record(folder / "dcgrid.dat", folder / "dcgrid.csv", folder / "dcgrid_state.dat",
                              folder / "dcgrid_demodulator.dat")
            figures = dcgrid(folder / (args.file or "dcgrid.csv"))
    except (MeasureError, OSError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
