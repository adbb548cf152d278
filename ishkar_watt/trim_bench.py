"""Trim bench: four readings at 27 C and 3.3 V, the product trim routine, then the gain at the corner."""

import os
import sys
from pathlib import Path

from . import measure, spice, trim

HOLD = 54e-6
START = 20e-6           # supplies ramped, reset released at 12 us, code loaded
FIXTURE = ".include benches/include/macro_fixture.spice"
TIA_P = "xdut.xanalog.tiap"
TIA_N = "xdut.xanalog.tian"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def code_sources(code, load_at):
    """Trim pins: the code from the start, one trim_load pulse over one clk edge at load_at."""
    lines = [f"vt{bit} s_trim{bit} 0 {{vdig * {(code >> bit) & 1}}}" for bit in range(5)]
    lines.append(f"vld s_load 0 pwl(0 0 {load_at:.9g} 0 {load_at + 10e-9:.9g} {{vdig}} "
                 f"{load_at + 2.5e-6:.9g} {{vdig}} {load_at + 2.51e-6:.9g} 0)")
    return lines


def stimulus(y_signs, codes):
    """Decks hold x = +50 mV and step y through y_signs; the code changes where codes[k] differs."""
    x_points = [(0, 1.65), (START, 1.65), (START + 0.5e-6, 1.675)]
    ypos, yneg = [(0, 1.65), (START, 1.65)], [(0, 1.65), (START, 1.65)]
    for index, sign in enumerate(y_signs):
        begin = START + index * HOLD
        ypos += [(begin + 0.5e-6, 1.65 + 0.025 * sign), (begin + HOLD, 1.65 + 0.025 * sign)]
        yneg += [(begin + 0.5e-6, 1.65 - 0.025 * sign), (begin + HOLD, 1.65 - 0.025 * sign)]
    stop = START + len(y_signs) * HOLD
    x_points.append((stop, 1.675))
    lines = [
        "vclk s_clk 0 pulse(0 {vdig} 1.25u 2n 2n 1.248u 2.5u)",
        "vrst s_rst_n 0 pwl(0 0 12u 0 12.01u {vdig})",
        "ven s_chop_en 0 {vdig}", "vs1 s_state1 0 0", "vs0 s_state0 0 0",
        f"vxp xs_p 0 {pwl(x_points)}", f"vxn xs_n 0 {pwl([(t, 3.3 - v) for t, v in x_points])}",
        f"vyp ys_p 0 {pwl(ypos)}", f"vyn ys_n 0 {pwl(yneg)}",
    ]
    first = codes[0]
    changes = [k for k in range(1, len(codes)) if codes[k] != codes[k - 1]]
    if len(changes) > 1:
        raise ValueError("one code change at most")
    if changes:
        # trim_d carries the second code; the first is the reset value 16
        if first != 16:
            raise ValueError("a two-code deck starts at the reset code")
        lines += code_sources(codes[changes[0]], START + changes[0] * HOLD + 0.2e-6)
    else:
        lines += code_sources(first, 17.7e-6)
    return lines, stop


def run_readings(header, cells, folder, name, y_signs, codes):
    lines, stop = stimulus(y_signs, codes)
    deck = "\n".join([f"ishkar-watt trim {name}", header, cells, spice.inline(FIXTURE)] + lines + [
        ".control", "set num_threads=1", "set xtrtol=30", "option method=gear reltol=5e-3",
        f"save v(outp) v(outn) v(xdut.co) v({TIA_P}) v({TIA_N})", f"tran 200n {stop:.9g} uic",
        "let vout = v(outp) - v(outn)", f"wrdata {name}.dat vout", f"wrdata {name}_tia.dat v({TIA_P}) v({TIA_N})",
        # a frozen sequencer fails the run instead of reading a wrong gain
        f"meas tran co_running when v(xdut.co)=0.6 cross={int((stop - 20e-6) / 2.5e-6) - 4}",
        "quit", ".endc", ".end"]) + "\n"
    spice.run_ladder(deck, folder, name)
    times, values = measure.read_record(Path(folder) / f"{name}.dat")
    windows = [(START + (k + 1) * HOLD - measure.CX_PERIOD, START + (k + 1) * HOLD) for k in range(len(y_signs))]
    readings = [measure.reading(times, values, start, stop) for start, stop in windows]
    return readings, lowest_output(Path(folder) / f"{name}_tia.dat", windows)


def relative_gain(plus, minus):
    """Gain at x = +50 mV from the readings at y = +50 and -50 mV, relative to nominal."""
    return (plus - minus) / (2 * trim.NOMINAL_GAIN * 0.05 * 0.05)


def lowest_output(path, windows):
    """Lowest TIA output pin voltage inside the reading windows."""
    low = None
    for row in spice.read_columns(path):
        if len(row) != 4:
            raise measure.MeasureError(f"{path}: expected two time and value pairs a row")
        if any(start <= row[0] <= stop for start, stop in windows):
            low = min(row[1], row[3]) if low is None else min(low, row[1], row[3])
    if low is None:
        raise measure.MeasureError(f"{path}: no TIA output inside the reading windows")
    return low


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    try:
        # tester readings at 27 C and 3.3 V
        room = spice.corner_header(header, temp=27, vdd=3.3)
        values, room_low = run_readings(room, cells, folder, "trim_room", [1, -1, 1, -1], [16, 16, 0, 0])
        rows = ["x_mv,y_mv,code,vout_v"]
        for (y_mv, code), value in zip([(50, 16), (-50, 16), (50, 0), (-50, 0)], values):
            rows.append(f"50,{y_mv},{code},{value:.9g}")
        (folder / "meas.csv").write_text("\n".join(rows) + "\n")
        code, predicted = trim.find_code(trim.read_readings(folder / "meas.csv"))

        # the code held at the corner
        held, corner_low = run_readings(header, cells, folder, "trim_corner", [1, -1], [code, code])
    except (spice.SimulationError, measure.MeasureError, trim.TrimError, ValueError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        return 1
    gain = relative_gain(*held)
    print(f"trim_code = {code}")
    print(f"predicted_residual_pct = {predicted:.4g}")
    print(f"gain_error_pct = {(gain - 1) * 100:.4g}")
    print(f"tia_low_v = {min(room_low, corner_low):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
