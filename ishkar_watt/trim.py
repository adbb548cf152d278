"""Gain trim from four tester readings: x = +50 mV, y = +/-50 mV, at codes 16 and 0."""

import argparse
import csv
import math
import sys
from pathlib import Path

HEADER = ["x_mv", "y_mv", "code", "vout_v"]
READINGS = {(50.0, 50.0, 16), (50.0, -50.0, 16), (50.0, 50.0, 0), (50.0, -50.0, 0)}
NOMINAL_GAIN = 400.0     # per volt
CODES = range(32)


class TrimError(ValueError):
    pass


def trim_factor(code):
    """Nominal I_bias trim factor; gain goes as its inverse."""
    return 0.82 + 0.36 * code / 31


def read_readings(path):
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"{path}: no such file")
    text = path.read_text()
    if not text.endswith("\n"):
        raise TrimError(f"{path}: truncated (no end of line after the last reading)")
    rows = list(csv.reader(text.splitlines()))
    if not rows or [field.strip() for field in rows[0]] != HEADER:
        raise TrimError(f"{path}: header must be {','.join(HEADER)}")
    readings = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(HEADER):
            raise TrimError(f"{path}:{number}: {len(row)} fields, expected {len(HEADER)}")
        try:
            x_mv, y_mv, code, vout = (float(field) for field in row)
        except ValueError:
            raise TrimError(f"{path}:{number}: unreadable reading {row}") from None
        if not all(math.isfinite(v) for v in (x_mv, y_mv, code, vout)) or code != int(code):
            raise TrimError(f"{path}:{number}: unreadable reading {row}")
        key = (x_mv, y_mv, int(code))
        if key not in READINGS:
            raise TrimError(f"{path}:{number}: ({x_mv:g} mV, {y_mv:g} mV, code {int(code)}) "
                            "is not one of the four trim readings")
        if key in readings:
            raise TrimError(f"{path}:{number}: reading ({x_mv:g} mV, {y_mv:g} mV, code {int(code)}) repeated")
        readings[key] = vout
    missing = READINGS - set(readings)
    if missing:
        raise TrimError(f"{path}: incomplete, missing {sorted(missing)}")
    return readings


def relative_gain(readings, code):
    """Gain at a code against nominal, from the y = +/-50 mV pair (offset cancels)."""
    swing = readings[(50.0, 50.0, code)] - readings[(50.0, -50.0, code)]
    return swing / (2 * NOMINAL_GAIN * 0.050 * 0.050)


def find_code(readings):
    """Code that brings the gain nearest nominal, and the predicted residual in %.

    The gain goes as 1/t(code) with t linear in the code, so 1/gain is fitted as a line
    through the two measured codes.
    """
    gain_16, gain_0 = relative_gain(readings, 16), relative_gain(readings, 0)
    if gain_16 <= 0 or gain_0 <= 0:
        raise TrimError(f"gain is not positive (code 16: {gain_16:.4g}, code 0: {gain_0:.4g})")
    intercept = 1 / gain_0
    slope = (1 / gain_16 - intercept) / 16
    if slope <= 0:
        raise TrimError("gain does not fall as the code rises")
    residual = {code: (1 / (intercept + slope * code) - 1) * 100 for code in CODES}
    code = min(CODES, key=lambda c: abs(residual[c]))
    return code, residual[code]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", help="tester readings, header x_mv,y_mv,code,vout_v")
    args = parser.parse_args(argv)
    try:
        code, residual = find_code(read_readings(args.csv))
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 2
    print(f"code = {code}")
    print(f"predicted_residual_pct = {residual:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
