import math
from pathlib import Path

import numpy as np
import pytest

from ishkar_watt import model, model_bench

CASES = Path(__file__).parent / "cases"


def nominal():
    """The architecture's nominal design, whose gain is 400 /V at code 16."""
    return model.Parameters(rf=0.625e6 * model.trim_factor(16), rb=375e3, rx=62.5e3, ry=62.5e3)


# GAIN

def test_nominal_resistors_give_400_per_volt():
    assert model.gain_constant(nominal()) == pytest.approx(400, rel=1e-12)


@pytest.mark.parametrize("name", ["rf", "rb", "rx", "ry"])
def test_factor_of_two_in_a_resistor_is_caught(name):
    params = nominal()
    setattr(params, name, getattr(params, name) * 2)
    expected = 800 if name in ("rf", "rb") else 200
    assert model.gain_constant(params) == pytest.approx(expected, rel=1e-12)


def test_gain_carries_each_block_factor():
    params = nominal()
    params.bias_ratio, params.gm_gain, params.core = 1.02, 0.99, {(1, 1): 0.95}
    params.settle_loss = 0.004
    assert model.gain(params) == pytest.approx(400 * 0.99 ** 2 * 0.95 / 1.02 * 0.996, rel=1e-12)


def test_drift_from_room_to_corner():
    room, corner = nominal(), nominal()
    corner.core = {(1, 1): 0.97}
    assert model.drift_pct(room, corner) == pytest.approx(-3.0, abs=1e-9)


def test_reading_of_an_ideal_chain_is_full_scale():
    plus, ripple = model.reading(nominal(), 0.05, 0.05)
    minus, _ = model.reading(nominal(), 0.05, -0.05)
    assert plus == pytest.approx(1.0, abs=1e-4)
    assert minus == pytest.approx(-1.0, abs=1e-4)
    assert ripple < 1e-4


# OFFSET

def test_injection_offset_keeps_its_sign():
    params = nominal()
    params.injection_v = 1e-3
    offset, _ = model.reading(params, 0.0, 0.0)
    assert offset == pytest.approx(1e-3, abs=1e-6)
    params.injection_v = -1e-3
    offset, _ = model.reading(params, 0.0, 0.0)
    assert offset == pytest.approx(-1e-3, abs=1e-6)


# SPECTRUM

def test_known_square_law_gives_its_second_harmonic():
    step, amplitude, curvature = 1e-6, 0.5, 0.2
    times = np.arange(10000) * step
    wave = amplitude * np.sin(2 * np.pi * 1e3 * times)
    freqs, amplitudes = model.spectrum(wave + curvature * wave ** 2, step)
    assert amplitudes[20] == pytest.approx(curvature * amplitude ** 2 / 2, rel=1e-6)
    sfdr, _ = model.sfdr_db(freqs, amplitudes, exclude=(1e3,))
    assert sfdr == pytest.approx(20 * math.log10(amplitude / (curvature * amplitude ** 2 / 2)), abs=1e-3)


def test_pure_product_gives_no_spur():
    freqs, amplitudes = model.tone_run(nominal(), length=2e-3)
    sfdr, _ = model.sfdr_db(freqs, amplitudes)
    assert amplitudes[int(round(1e3 / (freqs[1] - freqs[0])))] == pytest.approx(0.5, rel=0.01)
    assert sfdr > 150


def test_cube_term_of_the_core_gives_its_19_khz_term():
    params = nominal()
    params.core = {(1, 1): 1.0, (3, 1): 0.04}
    params.filter_tau = 1e-9
    freqs, amplitudes = model.tone_run(params, length=2e-3)
    resolution = freqs[1] - freqs[0]
    # p = q = 1 at 50 mV: p^3 q puts 1/8 of c31 at 3 x 10 - 11 kHz, and 3/8 of it on the product
    expected = (0.04 / 8) / (0.5 + 3 * 0.04 / 8)
    ratio = amplitudes[int(round(19e3 / resolution))] / amplitudes[int(round(1e3 / resolution))]
    assert ratio == pytest.approx(expected, rel=0.02)
    sfdr, spur = model.sfdr_db(freqs, amplitudes)
    assert spur == pytest.approx(19e3)


def test_square_terms_are_chopped_out():
    params = nominal()
    params.core = {(1, 1): 1.0, (2, 0): 0.05, (0, 2): 0.05}
    params.gm_square = 2.0
    freqs, amplitudes = model.tone_run(params, length=2e-3)
    sfdr, _ = model.sfdr_db(freqs, amplitudes)
    assert sfdr > 100


# FITS

def test_transconductor_fit_recovers_its_terms():
    _, vx, ix = model.read_columns(CASES / "model_gm_sweep.dat", 2)
    fit = model.fit_transconductor(vx, ix, 62.5e3)
    assert fit["gm_gain"] == pytest.approx(1.0, rel=1e-6)
    assert fit["gm_square"] == pytest.approx(0.5, rel=1e-4)
    assert fit["gm_cube"] == pytest.approx(3.0, rel=1e-4)


def test_core_fit_recovers_its_terms():
    fit = model.fit_core(model.read_core_grid(CASES / "model_core_dc.csv"))
    assert fit[(1, 1)] == pytest.approx(0.95, rel=1e-6)
    assert fit[(3, 1)] == pytest.approx(0.02, rel=1e-5)
    assert abs(fit[(2, 0)]) < 1e-9


def step_record(pull):
    """Chain step at 40 us, 300 ns settling, with the TIA drooping by pull times the filter drop."""
    times = np.arange(0, 50e-6, 5e-9)
    after = times - model.STEP_TIME
    ideal = np.where(after < 0, -1.0, 1.0 - 2.0 * np.exp(-np.clip(after, 0, None) / 300e-9))
    drop = np.where(after < 0, 0.0, 0.05 * np.exp(-np.clip(after, 0, None) / 2.7e-6))
    return times, ideal - pull * drop, ideal - pull * drop - drop


@pytest.mark.parametrize("pull", [0.0, 0.8])
def test_settling_fit_removes_the_filter_droop(pull):
    fit = model.fit_settling(*step_record(pull), fit_from=3e-6)
    residual = math.exp(-model.GUARD / 300e-9)
    assert fit["settle_residual"] == pytest.approx(residual, rel=0.02)
    assert fit["droop_ratio"] == pytest.approx(-pull, abs=0.01)


# BLOCK RESULTS

def test_missing_block_result_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_columns(tmp_path / "gm_sweep.dat", 2)
    with pytest.raises(model.ModelError):
        model.read_core_grid(tmp_path / "core_dc.csv")


def test_garbled_sweep_fails():
    with pytest.raises(model.ModelError, match="unreadable"):
        model.read_columns(CASES / "model_gm_garbled.dat", 2)


def test_truncated_core_grid_fails():
    with pytest.raises(model.ModelError, match="5 x 5"):
        model.read_core_grid(CASES / "model_core_truncated.csv")


@pytest.mark.parametrize("log", ["", "pole_khz = nan", "pole_khz = 2x9", "other = 3"])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(model.ModelError):
        model.log_figure(log, "pole_khz")


def test_drawn_resistors_are_read_from_the_cells():
    netlist = "\n".join([
        ".subckt tia vdd vss", "XRF1 outp inn vss rppd w=0.5e-6 l=1304e-6 m=1 b=0", ".ends tia",
        ".subckt bias vdd vss", "XRB vr vss vss rppd w=0.5e-6 l=738.2e-6 m=1 b=0", ".ends bias",
        ".subckt gm vdd vss", "XRX xp xn vss rppd w=0.5e-6 l=122.8e-6 m=1 b=0", ".ends gm"])
    assert model_bench.drawn_resistors(netlist) == {
        "rf": ("0.5e-6", "1304e-6", 1), "rb": ("0.5e-6", "738.2e-6", 1), "rx": ("0.5e-6", "122.8e-6", 1)}
    with pytest.raises(model.ModelError):
        model_bench.drawn_resistors(netlist.replace("XRX xp", "XRX xq"))


def test_drawn_resistor_strings_are_followed_through_their_nets():
    # an extraction renumbers the segments, lists them in any order and adds tied-off dummies
    body = "\n".join([".subckt gm vdd vss",
                      "X4 net_2 net_4 vss rppd l=24.34u w=0.5u", "X6 vss vss vss rppd l=24.34u w=0.5u",
                      "X14 net_2 xp vss rppd l=24.34u w=0.5u", "X18 xn net_8 vss rppd l=24.34u w=0.5u",
                      "X42 net_6 net_8 vss rppd l=24.34u w=0.5u", "X51 net_6 net_4 vss rppd l=24.34u w=0.5u",
                      "C1 net_2 vss 1f", ".ends gm"])
    assert model_bench.resistor_string(body, "gm", "xp", "xn") == ("0.5u", "24.34u", 5)
    with pytest.raises(model.ModelError):
        model_bench.resistor_string(body.replace("X42 net_6 net_8 vss rppd l=24.34u", "X42 net_6 net_8 vss rppd l=20u"),
                                    "gm", "xp", "xn")
    with pytest.raises(model.ModelError):
        model_bench.resistor_string(body + "\nX60 net_4 vdd vss rppd l=24.34u w=0.5u", "gm", "xp", "xn")


def test_drawn_resistor_string_leaves_other_resistors_on_its_end():
    body = "\n".join([".subckt tia vdd vss", "XRF1 outp inn vss rppd w=0.5e-6 l=1304e-6 m=1 b=0",
                      "XRS1 outp cm vss rppd w=0.5e-6 l=3937e-6 m=1 b=0", ".ends tia"])
    assert model_bench.resistor_string(body, "tia", "outp", "inn") == ("0.5e-6", "1304e-6", 1)


def test_sfdr_of_a_simulator_record_on_an_uneven_time_grid():
    from ishkar_watt import tone_bench
    rng = np.random.default_rng(7)
    steps = rng.uniform(50e-9, 250e-9, 8000)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    values = 0.5 * np.sin(2 * np.pi * 1e3 * times) + 0.005 * np.sin(2 * np.pi * 31e3 * times)
    freqs, amplitudes = tone_bench.record_spectrum(times, values, 0.1e-3, 1.1e-3)
    sfdr, spur = model.sfdr_db(freqs, amplitudes)
    assert abs(sfdr - 40.0) < 0.2
    assert spur == pytest.approx(31e3)


def test_a_record_shorter_than_the_window_is_refused():
    from ishkar_watt import measure, tone_bench
    times = np.linspace(0, 1.0e-3, 1001)
    with pytest.raises(measure.MeasureError):
        tone_bench.record_spectrum(times, np.zeros_like(times), 0.1e-3, 1.1e-3)


def test_pavg_of_an_ideal_chain_is_the_analog_reading():
    p = nominal()
    analog, _ = model.reading(p, 0.05, 0.05)
    assert model.pavg(p, 0.05, 0.05) == pytest.approx(1.0, rel=1e-9)
    assert model.pavg(p, 0.05, 0.05) == pytest.approx(analog, rel=1e-4)
    assert model.pavg(p, 0.05, -0.05) == pytest.approx(-analog, rel=1e-4)


def test_finite_loop_gain_and_capacitor_ratio_scale_pavg():
    p = nominal()
    ideal = model.pavg(p, 0.05, 0.05)
    p.integ_loop_gain, p.integ_ratio = 1000.0, 0.99
    assert model.pavg(p, 0.05, 0.05) == pytest.approx(ideal * 0.99 / 1.001, rel=1e-9)


def test_noise_bandwidth_of_a_single_pole_is_a_quarter_over_tau():
    tau = 100e-9
    times = np.arange(4000) * model.STEP_GRID
    assert model.noise_bandwidth(1 - np.exp(-times / tau)) == pytest.approx(1 / (4 * tau), rel=0.05)


def test_pavg_noise_needs_its_parameters():
    with pytest.raises(model.ModelError):
        model.pavg_noise(nominal(), 27)
