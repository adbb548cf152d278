"""Behavioural model of the chopped multiplier, with parameters fitted from block simulations at one corner."""

import csv
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure

CLK_PERIOD = measure.CLK_PERIOD
GUARD = CLK_PERIOD / 2              # demodulator held open from each rising clk edge, 50 % duty
FULL_SCALE_INPUT = 0.05             # V, x and y
CORE_BIAS = 1.6e-6                  # Ibias of the core_dc bench
STEP_TIME = 40e-6                   # input edge of the chain step deck
SFDR_BAND = 50e3
PRODUCT_TERMS = (1e3, 21e3)
STEP_GRID = 25e-9                   # s, sampling of the step response and of the time-domain record


class ModelError(ValueError):
    pass


def trim_factor(code):
    return 0.82 + 0.36 * code / 31


# PARAMETERS

@dataclass
class Parameters:
    rf: float                       # ohm, each side
    rb: float
    rx: float
    ry: float
    vref: float = 1.2
    code: int = 16
    bias_ratio: float = 1.0         # Ibias from the bias block against vref t(code) / (2 Rb)
    gm_gain: float = 1.0            # transconductance times Rx
    gm_square: float = 0.0          # 1/V, second-order term of the transconductor
    gm_cube: float = 0.0            # 1/V^2
    core: dict = field(default_factory=lambda: {(1, 1): 1.0})   # w = sum c[i, j] p^i q^j
    settle_residual: float = 0.0    # share of a reversal left at the end of the guard
    settle_loss: float = 0.0        # mean settling error over the demodulator window, share of the output
    step_response: np.ndarray = None    # normalised chain response to a step, on STEP_GRID
    filter_tau: float = 2.7e-6      # s, filter with the demodulator conducting
    injection_v: float = 0.0        # output offset left by the output chopper's charge injection
    noise_nv: float = float("nan")  # input-referred on x at the chopping frequency, .noise estimate
    cs: float = float("nan")        # F, one sampling capacitor
    integ_ratio: float = 1.0        # W Cs / Ca
    integ_loop_gain: float = float("inf")   # integrator op-amp's DC loop gain

    def ibias(self):
        return self.bias_ratio * self.vref * trim_factor(self.code) / (2 * self.rb)


# GAIN

def gain_constant(p):
    """K = 8 Rf Rb / (Rx Ry Vref t(code)), the ideal gain of the resistor ratio."""
    return 8 * p.rf * p.rb / (p.rx * p.ry * p.vref * trim_factor(p.code))


def gain(p):
    """Small-signal gain of the chopped macro in /V."""
    core_gain = p.core.get((1, 1), 0.0)
    return gain_constant(p) * p.gm_gain ** 2 * core_gain / p.bias_ratio * (1 - p.settle_loss)


def drift_pct(room, corner):
    return (gain(corner) / gain(room) - 1) * 100


# STATIC CHAIN

def transconductor(p, volts, resistor):
    """Core input current Ix (2 Igx) for a chopped input voltage."""
    shaped = volts + p.gm_square * volts ** 2 + p.gm_cube * volts ** 3
    return 2 * p.gm_gain / resistor * shaped


def core(p, ix, iy):
    """I1 - I2 of the core from its normalised polynomial w = 2 (I1 - I2) / Ibias."""
    ibias = p.ibias()
    x, y = ix / ibias, iy / ibias
    w = np.zeros_like(x)
    for (i, j), c in p.core.items():
        w = w + c * x ** i * y ** j
    return w * ibias / 2


def tia_target(p, ux, uy):
    """Settled differential TIA output for chopped inputs ux, uy."""
    return 2 * p.rf * core(p, transconductor(p, ux, p.rx), transconductor(p, uy, p.ry))


# TIME DOMAIN
# The clock's rising edge changes cx, cy and co and opens the demodulator for the guard half
# period; the filter then integrates the demodulated TIA output until the next rising edge.

def chopping_states(periods):
    """cx, cy and co as +1 or -1 for clk period numbers; {cy, cx} steps 00, 01, 11, 10."""
    period = np.asarray(periods) % 4
    cx = np.where((period == 1) | (period == 2), -1.0, 1.0)
    cy = np.where(period >= 2, -1.0, 1.0)
    return cx, cy, cx * cy


def settle(p, target):
    """TIA output: the settled target through the chain's step response."""
    if p.step_response is None:
        return target
    impulse = np.diff(np.concatenate(([0.0], p.step_response)))
    padded = np.concatenate((np.full(len(impulse), target[0]), target))
    return np.convolve(padded, impulse)[len(impulse):len(impulse) + len(target)]


def output_record(p, vx, vy, duration, step=STEP_GRID):
    """Filtered differential output for input functions vx(t), vy(t) in volts."""
    index = np.arange(int(round(duration / step)))
    times = index * step
    per_clk = int(round(CLK_PERIOD / step))
    cx, cy, co = chopping_states(index // per_clk)
    tia = settle(p, tia_target(p, cx * vx(times), cy * vy(times)))
    demodulated = co * tia + p.injection_v
    conducting = index % per_clk >= int(round(GUARD / step))
    weight = 1 - math.exp(-step / p.filter_tau)
    out = np.empty_like(times)
    level = 0.0
    for index in range(len(times)):
        if conducting[index]:
            level += (demodulated[index] - level) * weight
        out[index] = level
    return times, out


# INTEGRATING OUTPUT
# A bank samples the TIA outputs just before each rising clk edge and delivers the sample into Ca with
# that period's co sign. After W transfers pavg holds (W Cs / Ca) times the mean sample, less the
# share that the op-amp's finite loop gain leaves on the summing nodes.

WINDOW_TRANSFERS = 20
SAMPLE_LEAD = 25e-9                 # s, sampling instant before the rising clk edge
BOLTZMANN = 1.380649e-23


def pavg(p, x, y, settle_time=60e-6):
    """Held pavg for DC inputs x, y in volts, after settle_time."""
    per_clk = int(round(CLK_PERIOD / STEP_GRID))
    first = int(round(settle_time / CLK_PERIOD))
    index = np.arange((first + WINDOW_TRANSFERS) * per_clk)
    cx, cy, co = chopping_states(index // per_clk)
    tia = settle(p, tia_target(p, cx * x, cy * y))
    taken = (first + 1 + np.arange(WINDOW_TRANSFERS)) * per_clk - int(round(SAMPLE_LEAD / STEP_GRID)) - 1
    return p.integ_ratio / (1 + 1 / p.integ_loop_gain) * float(np.mean(tia[taken] * co[taken]))


def noise_bandwidth(step_response, step=STEP_GRID):
    """Equivalent noise bandwidth in Hz of the chain whose normalised step response is given."""
    impulse = np.diff(np.concatenate(([0.0], np.asarray(step_response, float)))) / step
    area = impulse.sum() * step
    if not area > 0:
        raise ModelError("the step response has no positive final value")
    return 0.5 * float(np.sum(impulse ** 2)) * step / area ** 2


def pavg_noise(p, temp_c):
    """(kT/C, chain) rms noise of one held window in volts, an estimate.

    Each point sample takes the kT/C noise of both Cs and the chain's white noise at the TIA output
    over the chain's noise bandwidth; samples 2.5 us apart are taken as uncorrelated."""
    if p.step_response is None or math.isnan(p.noise_nv) or math.isnan(p.cs):
        raise ModelError("pavg noise needs the step response, the noise floor and Cs")
    ktc = math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / p.cs)
    density = p.noise_nv * 1e-9 * gain(p) * FULL_SCALE_INPUT
    chain = density * math.sqrt(noise_bandwidth(p.step_response))
    root = math.sqrt(WINDOW_TRANSFERS)
    return p.integ_ratio * ktc / root, p.integ_ratio * chain / root


def reading(p, x, y, settle_time=60e-6):
    """Mean output over the last cx period of a DC hold, as the transistor benches read it."""
    duration = settle_time + measure.CX_PERIOD
    times, out = output_record(p, lambda t: np.full_like(t, x), lambda t: np.full_like(t, y), duration)
    window = times >= settle_time
    return float(out[window].mean()), float(out[window].max() - out[window].min())


# SPECTRUM

def spectrum(values, step):
    """One-sided amplitude spectrum with a Hann window; tones on bin centres read their amplitude."""
    window = np.hanning(len(values) + 1)[:-1]       # periodic Hann
    amplitudes = np.abs(np.fft.rfft(values * window)) * 2 / window.sum()
    amplitudes[0] /= 2
    return np.fft.rfftfreq(len(values), step), amplitudes


def sfdr_db(freqs, amplitudes, fundamental=1e3, exclude=PRODUCT_TERMS, band=SFDR_BAND):
    """Fundamental against the largest other term from 0 to band; each excluded tone takes its Hann main lobe."""
    resolution = freqs[1] - freqs[0]
    inside = freqs <= band + resolution / 2
    for tone in exclude:
        inside &= np.abs(freqs - tone) > 1.5 * resolution
    fundamental_bin = int(round(fundamental / resolution))
    spur_bin = int(np.flatnonzero(inside)[np.argmax(amplitudes[inside])])
    return 20 * math.log10(amplitudes[fundamental_bin] / amplitudes[spur_bin]), freqs[spur_bin]


def tone_run(p, amplitude=FULL_SCALE_INPUT, settle_time=0.2e-3, length=10e-3):
    """Model output with 10 and 11 kHz tones, then its spectrum over a whole number of 1 kHz periods."""
    times, out = output_record(p, lambda t: amplitude * np.sin(2 * np.pi * 10e3 * t),
                               lambda t: amplitude * np.sin(2 * np.pi * 11e3 * t), settle_time + length)
    kept = times >= settle_time - STEP_GRID / 2
    return spectrum(out[kept][:int(round(length / STEP_GRID))], STEP_GRID)


# FITS OF BLOCK RESULTS

def fit_transconductor(vx, ix, rx):
    """Gain against 1/Rx and the normalised square and cube terms from a sweep of Ix against Vx."""
    vx, ix = np.asarray(vx, float), np.asarray(ix, float)
    if len(vx) < 5 or np.ptp(vx) <= 0:
        raise ModelError("transconductor sweep needs at least five distinct points")
    c0, c1, c2, c3 = np.polynomial.polynomial.polyfit(vx, ix, 3)
    if c1 <= 0:
        raise ModelError("transconductor sweep has no positive slope")
    return {"gm_gain": c1 * rx / 2, "gm_square": c2 / c1, "gm_cube": c3 / c1}


CORE_TERMS = [(i, j) for i in range(4) for j in range(4) if i + j <= 4]


def fit_core(rows, ibias=CORE_BIAS):
    """Polynomial w(p, q) of the core from its grid rows (ix, iy, iop, ion), p = Ix / Ibias."""
    rows = np.asarray(rows, float)
    p, q = rows[:, 0] / ibias, rows[:, 1] / ibias
    w = (rows[:, 2] - rows[:, 3]) / ibias
    matrix = np.column_stack([p ** i * q ** j for i, j in CORE_TERMS])
    coeffs, _, rank, _ = np.linalg.lstsq(matrix, w, rcond=None)
    if rank < len(CORE_TERMS):
        raise ModelError("core grid does not span the fitted terms")
    return {term: float(c) for term, c in zip(CORE_TERMS, coeffs)}


def fit_settling(times, tia, demodulated, step_time=STEP_TIME, guard=GUARD, period=CLK_PERIOD, length=6e-6,
                 fit_from=1e-6):
    """Step response of the chain from the static step deck, without the pull of the output filter.

    With the choppers static the demodulator conducts all the time, so after the step the TIA also
    charges the filter, and its output droops with that current. The droop is taken as proportional
    to the drop across the demodulator and removed by a least-squares fit from fit_from after the step.
    """
    times, tia, demodulated = (np.asarray(a, float) for a in (times, tia, demodulated))
    if times[0] > step_time - 5e-6 or times[-1] < step_time + length:
        raise ModelError("step record does not span the step")
    load = tia - demodulated
    late = times >= step_time + fit_from
    (final, pull), *_ = np.linalg.lstsq(np.column_stack([np.ones(late.sum()), load[late]]), tia[late], rcond=None)
    unloaded = tia - pull * load
    early = (times >= step_time - 5e-6) & (times < step_time)
    before = unloaded[early].mean()
    if abs(final - before) < 1e-3:
        raise ModelError("step record holds no step")
    grid = step_time + np.arange(int(round(length / STEP_GRID))) * STEP_GRID
    response = (np.interp(grid, times, unloaded) - before) / (final - before)
    after = grid - step_time
    window = (after >= guard) & (after < period)
    return {"step_response": response,
            "settle_residual": float(1 - response[int(round(guard / STEP_GRID))]),
            "settle_loss": float(2 * np.mean(1 - response[window])),
            "droop_ratio": float(pull)}


# READERS OF BLOCK RESULTS

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def log_figure(text, name):
    """A figure printed as 'name = value' in an ngspice log; a missing or unreadable one fails."""
    values = [match.group(2) for match in map(FIGURE.match, text.splitlines()) if match and match.group(1) == name]
    if not values:
        raise ModelError(f"no {name} in the block result")
    try:
        value = float(values[-1])
    except ValueError:
        raise ModelError(f"{name} = {values[-1]!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def read_columns(path, count):
    """Columns of a wrdata file with count value columns, each after its own time column."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise ModelError(f"{path}:{number}: {len(fields)} fields, expected {2 * count}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: unreadable {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise ModelError(f"{path}:{number}: not a finite number")
        rows.append([values[0]] + values[1::2])
    if len(rows) < 5:
        raise ModelError(f"{path}: too short a record")
    return np.array(rows).T


def read_core_grid(path):
    try:
        return measure.read_grid(path, ["ix_a", "iy_a", "iop_a", "ion_a"])
    except measure.MeasureError as error:
        raise ModelError(str(error)) from None


# PARAMETER FILE

def parameter_rows(p, room=None):
    """(name, value, unit) rows of the fitted parameters and the figures that follow from them."""
    rows = [("rf_kohm", p.rf / 1e3, "kOhm"), ("rb_kohm", p.rb / 1e3, "kOhm"),
            ("rx_kohm", p.rx / 1e3, "kOhm"), ("ry_kohm", p.ry / 1e3, "kOhm"),
            ("code", p.code, ""), ("bias_ratio", p.bias_ratio, ""),
            ("gm_gain", p.gm_gain, ""), ("gm_square_per_v", p.gm_square, "1/V"),
            ("gm_cube_per_v2", p.gm_cube, "1/V2")]
    rows += [(f"core_c{i}{j}", c, "") for (i, j), c in sorted(p.core.items())]
    rows += [("settle_residual_pct", p.settle_residual * 100, "%"), ("settle_loss_pct", p.settle_loss * 100, "%"),
             ("filter_tau_us", p.filter_tau * 1e6, "us"), ("injection_mv", p.injection_v * 1e3, "mV"),
             ("noise_x_nv_estimate", p.noise_nv, "nV/rtHz"),
             ("gain_constant", gain_constant(p), "/V"), ("gain", gain(p), "/V")]
    if room is not None:
        rows += [("gain_room", gain(room), "/V"), ("drift_pct", drift_pct(room, p), "%")]
    return rows


def write_parameters(path, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["name", "value", "unit"])
        for name, value, unit in rows:
            writer.writerow([name, f"{value:.9g}", unit])


def write_spectrum(path, freqs, amplitudes, stop=100e3):
    """Spectrum in dB against the 1 kHz term, for the datasheet's plot."""
    reference = amplitudes[int(np.argmin(np.abs(np.asarray(freqs) - 1e3)))]
    if not reference > 0:
        raise ModelError("no 1 kHz term in the model spectrum")
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "amplitude_dbc"])
        for freq, amplitude in zip(freqs, amplitudes):
            if freq > stop:
                break
            level = 20 * math.log10(amplitude / reference) if amplitude > 0 else -400.0
            writer.writerow([f"{freq:.6g}", f"{level:.6g}"])
