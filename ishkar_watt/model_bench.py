"""Model bench: block simulations at the corner, the model fit, and one transistor gain reading to compare."""

import math
import os
import re
import sys
from pathlib import Path

from . import loopgain, measure, model, spice, trim_bench

DRAWN = {"rf": ("tia", "outp", "inn"), "rb": ("bias", "vr", "vss"), "rx": ("gm", "xp", "xn")}

# Each resistor is read at the voltages it sees at full scale: Rf from a TIA output to an input,
# Rb at vref, Rx with 50 mV across it.
LEVELS = {"rf": (1.7, 1.2), "rb": (1.2, 0.0), "rx": (1.25, 1.2)}


def resistor_string(body, cell, start, end):
    """(w, l, count) of the rppd segments in series from net start to net end of a cell.

    A string of equal units, in the schematic or an extraction, is followed through nets that
    join exactly two segments, whatever the devices are called.
    """
    segments = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 4 and fields[0][0] in "Xx" and fields[4].lower() == "rppd":
            size = dict(re.findall(r"\b([wl])=(\S+)", line))
            if set(size) != {"w", "l"}:
                raise model.ModelError(f"{fields[0]} in {cell} lacks w or l")
            segments.append((fields[1], fields[2], size["w"], size["l"]))
    strings = []
    for first in (index for index, segment in enumerate(segments) if start in segment[:2]):
        net, index, sizes = start, first, []
        while True:
            a, b, w, l = segments[index]
            sizes.append((w, l))
            net = b if net == a else a
            onward = [other for other, segment in enumerate(segments) if net in segment[:2] and other != index]
            if net == end or net == start or len(onward) != 1:
                break
            index = onward[0]
        if net == end:
            strings.append(sizes)
    if len(strings) != 1:
        raise model.ModelError(f"no single rppd string from {start} to {end} in cell {cell}")
    sizes = strings[0]
    if len(set(sizes)) != 1:
        raise model.ModelError(f"the rppd string from {start} to {end} in cell {cell} has unequal segments")
    return sizes[0] + (len(sizes),)


def drawn_resistors(netlist):
    """(w, l, count) of Rf, Rb and Rx as drawn, from the cells' netlist."""
    found = {}
    for key, (cell, start, end) in DRAWN.items():
        body = re.search(rf"(?ms)^\.subckt {cell}\s.*?^\.ends", netlist)
        if not body:
            raise model.ModelError(f"no cell {cell} in the netlist")
        found[key] = resistor_string(body.group(0), cell, start, end)
    return found


def passives_deck(sizes):
    lines = []
    for key, (w, l, count) in sizes.items():
        high, low = LEVELS[key]
        nets = [f"a_{key}"] + [f"n_{key}_{unit}" for unit in range(1, count)] + [f"b_{key}"]
        lines += [f"v{key} a_{key} 0 {high}", f"v{key}_low b_{key} 0 {low}"]
        lines += [f"x{key}_{unit} {nets[unit]} {nets[unit + 1]} 0 rppd w={w} l={l} m=1 b=0" for unit in range(count)]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let {key}_ohm = {(LEVELS[key][0] - LEVELS[key][1]):g} / (-i(v{key}))" for key in sizes]
    lines += ["print " + " ".join(f"{key}_ohm" for key in sizes), ".endc", ".end"]
    return lines


def block_deck(path, header, netlist, extra=()):
    """A project deck under the corner header and the cells, with lines added ahead of .endc."""
    lines = spice.inline(Path(path).read_text()).splitlines()
    if extra:
        end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
        lines = lines[:end] + list(extra) + lines[end:]
    return "\n".join([lines[0], header, f".include {netlist}"] + lines[1:]) + "\n"


def fit_blocks(header, netlist, folder, corner_only=True):
    """Model parameters from the block simulations under one header."""
    netlist_text = Path(netlist).read_text()
    folder = Path(folder)

    # RESISTORS AS DRAWN
    text = "\n".join(["ishkar-watt drawn resistors", header] + passives_deck(drawn_resistors(netlist_text))) + "\n"
    log = spice.run(text, folder, "passives")
    rf, rb, rx = (model.log_figure(log, f"{key}_ohm") for key in ("rf", "rb", "rx"))

    # BIAS AT CODE 16
    log = spice.run(block_deck("benches/bias_trim.sp", header, netlist), folder, "bias_trim")
    ibias = model.log_figure(log, "ibias_code16_ua") * 1e-6
    params = model.Parameters(rf=rf, rb=rb, rx=rx, ry=rx)
    params.bias_ratio = ibias / (params.vref * model.trim_factor(params.code) / (2 * rb))

    # TRANSCONDUCTOR
    spice.run(block_deck("benches/gm_gain.sp", header, netlist, ["wrdata gm_sweep.dat vx idiff"]), folder, "gm_gain")
    _, vx, ix = model.read_columns(folder / "gm_sweep.dat", 2)
    for key, value in model.fit_transconductor(vx, ix, rx).items():
        setattr(params, key, value)

    # CORE
    spice.run(block_deck("benches/core_dc.sp", header, netlist), folder, "core_dc")
    params.core = model.fit_core(model.read_core_grid(folder / "core_dc.csv"))

    # CHAIN SETTLING
    spice.run(block_deck("benches/step.sp", header, netlist, ["wrdata step_record.dat vtia vout"]), folder, "step")
    times, tia, demodulated = model.read_columns(folder / "step_record.dat", 2)
    settling = model.fit_settling(times, tia, demodulated)
    params.step_response = settling["step_response"]
    params.settle_residual = settling["settle_residual"]
    params.settle_loss = settling["settle_loss"]
    if not corner_only:
        return params

    # FILTER, INJECTION AND NOISE
    log = spice.run(block_deck("benches/lpf_pole.sp", header, netlist), folder, "lpf_pole")
    params.filter_tau = 1 / (2 * math.pi * model.log_figure(log, "pole_khz") * 1e3)
    log = spice.run(block_deck("benches/lpf_chop.sp", header, netlist), folder, "lpf_chop")
    params.injection_v = model.log_figure(log, "mean_out")
    log = spice.run(block_deck("benches/noise.sp", header, netlist), folder, "noise")
    params.noise_nv = model.log_figure(log, "vn_x_nv")
    return params


# INTEGRATOR
# Cs and Ca are the coupling capacitances of the integ_caps array in the cells' netlist, so the
# extraction's wiring enters the ratio. Cs is the mean of the four sampling units, Ca the mean of
# the two sides.
CAPACITOR_BENCH = "benches/integ_caps_ratio.sp"


def fit_integrator(params, header, header_path, netlist, folder):
    """Cs, W Cs / Ca and the op-amp's DC loop gain while holding, from block simulations."""
    folder = Path(folder)
    log = spice.run(block_deck(CAPACITOR_BENCH, header, netlist), folder, "capacitors")
    cs = sum(model.log_figure(log, f"cs_{unit}_ff") for unit in ("pa", "na", "pb", "nb")) / 4 * 1e-15
    ca = sum(model.log_figure(log, f"ca_{side}_ff") for side in ("p", "n")) / 2 * 1e-15
    params.cs = cs
    params.integ_ratio = model.WINDOW_TRANSFERS * cs / ca
    # only the hold loop carries the DC gain, so the other three loops of the fixture are left out
    fixture = [line for line in Path("benches/integ_loop.sp").read_text().splitlines()
               if not line.startswith("*@loop") or "dc=gain_hold_db" in line]
    hold = folder / "integ_loop_hold.sp"
    hold.parent.mkdir(parents=True, exist_ok=True)
    hold.write_text("\n".join(fixture) + "\n")
    figures = dict(loopgain.measure(hold, header_path, netlist, folder / "integ_loop"))
    if "gain_hold_db" not in figures:
        raise model.ModelError("integ_loop printed no gain_hold_db")
    params.integ_loop_gain = 10 ** (figures["gain_hold_db"] / 20)


def model_gain(params):
    """Relative gain from the model's own readings at x = +50 mV, y = +50 and -50 mV."""
    full = model.FULL_SCALE_INPUT
    plus, _ = model.reading(params, full, full)
    minus, _ = model.reading(params, full, -full)
    return trim_bench.relative_gain(plus, minus)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    header_path, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header_path or not netlist:
        print("model bench: needs SIGNOFF_HEADER and SIGNOFF_NETLIST", file=sys.stderr)
        return 2
    header = Path(header_path).read_text().rstrip()
    netlist = str(Path(netlist).resolve())
    try:
        corner = fit_blocks(header, netlist, folder / "blocks")
        room_header = spice.corner_header(header, temp=27, vdd=3.3)
        if room_header == header:
            room = corner
        else:
            room = fit_blocks(room_header, netlist, folder / "blocks_room", corner_only=False)
            room.filter_tau, room.injection_v = corner.filter_tau, corner.injection_v

        # MODEL FIGURES
        gain_model = model_gain(corner)
        _, ripple = model.reading(corner, model.FULL_SCALE_INPUT, model.FULL_SCALE_INPUT)
        freqs, amplitudes = model.tone_run(corner)
        sfdr, spur_hz = model.sfdr_db(freqs, amplitudes)

        # INTEGRATING OUTPUT
        fit_integrator(corner, header, header_path, netlist, folder / "integrator")
        full = model.FULL_SCALE_INPUT
        pavg_relative = trim_bench.relative_gain(model.pavg(corner, full, full), model.pavg(corner, full, -full))
        temp = re.search(r"(?m)^\.temp\s+(\S+)", header)
        if not temp:
            raise model.ModelError("the corner's header has no .temp")
        ktc, chain = model.pavg_noise(corner, float(temp.group(1)))
        rows = model.parameter_rows(corner, room) + [
            ("gain_relative", gain_model, ""), ("ripple_mv", ripple * 1e3, "mV"),
            ("sfdr_db", sfdr, "dB"), ("spur_khz", spur_hz / 1e3, "kHz"),
            ("cs_ff", corner.cs * 1e15, "fF"), ("integ_ratio", corner.integ_ratio, ""),
            ("integ_loop_gain_db", 20 * math.log10(corner.integ_loop_gain), "dB"),
            ("pavg_relative", pavg_relative, ""),
            ("pavg_noise_ktc_mv_estimate", ktc * 1e3, "mV"), ("pavg_noise_chain_mv_estimate", chain * 1e3, "mV"),
            ("pavg_noise_mv_estimate", math.hypot(ktc, chain) * 1e3, "mV")]
        model.write_parameters(folder / "model_parameters.csv", rows)
        model.write_spectrum(folder / "model_spectrum.csv", freqs, amplitudes)

        # TRANSISTOR READING
        cells = Path(netlist).read_text()
        readings, _ = trim_bench.run_readings(header, cells, folder, "transistor", [1, -1], [16, 16])
        gain_transistor = trim_bench.relative_gain(*readings)
    except (spice.SimulationError, measure.MeasureError, model.ModelError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value, _ in rows:
        print(f"{name} = {value:.6g}")
    print(f"gain_transistor = {gain_transistor:.6g}")
    print(f"gain_agree_pct = {abs(gain_model / gain_transistor - 1) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
