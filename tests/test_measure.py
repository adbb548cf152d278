import math

import pytest

from ishkar_watt import measure


# READINGS

def square_record(start_state, stop):
    """0.5 V plus a +/-60 mV square term at 100 kHz, starting in a given counter state."""
    half = 2 * measure.CLK_PERIOD
    high = start_state < 2
    first_edge = ((2 - start_state) if high else (4 - start_state)) * measure.CLK_PERIOD
    times, values = [0.0], [0.5 + (0.06 if high else -0.06)]
    edge = first_edge
    while edge < stop:
        times += [edge, edge + 1e-12]
        values += [values[-1], 0.5 + (-0.06 if high else 0.06)]
        high = not high
        edge += half
    times.append(stop)
    values.append(values[-1])
    return times, values


@pytest.mark.parametrize("state", range(4))
@pytest.mark.parametrize("clocks", [4, 8, 12])
def test_reading_whole_cx_periods(state, clocks):
    times, values = square_record(state, 40e-6)
    start = 5e-6
    value = measure.reading(times, values, start, start + clocks * measure.CLK_PERIOD)
    assert value == pytest.approx(0.5, abs=2e-4)


def test_reading_refuses_odd_co_periods():
    times, values = square_record(0, 40e-6)
    with pytest.raises(measure.MeasureError):
        measure.reading(times, values, 5e-6, 5e-6 + 2 * measure.CLK_PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.reading(times, values, 5e-6, 5e-6 + 6 * measure.CLK_PERIOD)


def test_one_co_period_would_read_the_square_term():
    times, values = square_record(0, 40e-6)
    # the trapezoid over one co period, as the routine would take it if allowed
    area = sum((times[i] - times[i - 1]) * (values[i] + values[i - 1]) / 2
               for i in range(1, len(times)) if times[i] <= 2 * measure.CLK_PERIOD)
    assert area / (2 * measure.CLK_PERIOD) == pytest.approx(0.56)


def triangle_record(peak, stop):
    """A 1 V level with a 400 kHz triangle of the given peak on it, sampled every 0.625 us."""
    times = [index * measure.CLK_PERIOD / 4 for index in range(int(stop / (measure.CLK_PERIOD / 4)) + 1)]
    values = [1.0 + (0, peak, 0, -peak)[index % 4] for index in range(len(times))]
    return times, values


def test_ripple_peak_to_peak():
    times, values = triangle_record(0.005, 40e-6)
    assert measure.ripple(times, values, 20e-6, 30e-6) == pytest.approx(0.010)


def test_ripple_sees_a_spike_between_samples():
    times, values = triangle_record(0.0, 40e-6)
    times += [25.1e-6, 25.11e-6, 25.12e-6]
    values += [1.0, 1.03, 1.0]
    order = sorted(range(len(times)), key=lambda i: times[i])
    times, values = [times[i] for i in order], [values[i] for i in order]
    assert measure.ripple(times, values, 20e-6, 30e-6) == pytest.approx(0.03)


def test_ripple_refuses_a_partial_window():
    times, values = triangle_record(0.005, 40e-6)
    with pytest.raises(measure.MeasureError):
        measure.ripple(times, values, 20e-6, 25e-6)
    with pytest.raises(measure.MeasureError):
        measure.ripple(times, values, 35e-6, 45e-6)


def test_reading_outside_record_fails():
    times, values = square_record(0, 20e-6)
    with pytest.raises(measure.MeasureError):
        measure.reading(times, values, 15e-6, 25e-6)


# CHOP FIGURES

def quadrants(offset=0.0, x_residual=0.0, y_residual=0.0, gain=1.0):
    """Readings of a die: K (x + dx)(y + dy) + offset, full scale 1 V at 50 mV."""
    readings = {}
    for x in (-1, 0, 1):
        for y in (-1, 0, 1):
            readings[(x, y)] = gain * (x + x_residual) * (y + y_residual) + offset
    return readings


def test_offset_is_a_magnitude():
    figures = measure.chop_figures(quadrants(offset=-0.02))
    assert figures["offset_pct_fs"] == pytest.approx(2.0)


def test_offset_sees_x_path_residual_at_full_scale_y():
    # 0.4 mV of x residual is 0.008 of 50 mV: 8 mV at full-scale y, 0.8 % FS
    figures = measure.chop_figures(quadrants(x_residual=0.008))
    assert figures["offset_pct_fs"] == pytest.approx(0.8, rel=1e-6)
    assert measure.chop_figures(quadrants(x_residual=0.008, y_residual=0.008))["offset_pct_fs"] > 0.8


@pytest.mark.parametrize("residuals", [(0.006, 0.002), (0.002, 0.006)])
def test_offset_takes_the_worse_path_in_both_orders(residuals):
    figures = measure.chop_figures(quadrants(x_residual=residuals[0], y_residual=residuals[1]))
    assert figures["offset_pct_fs"] == pytest.approx(0.6, rel=0.005)


def test_gain_sign_and_size():
    assert measure.chop_figures(quadrants(gain=0.9))["gain_untrimmed_pct"] == pytest.approx(-10)
    assert measure.chop_figures(quadrants(gain=-1.0))["gain_untrimmed_pct"] == pytest.approx(-200)


def test_missing_reading_fails():
    readings = quadrants()
    del readings[(1, -1)]
    with pytest.raises(measure.MeasureError):
        measure.chop_figures(readings)


# GRIDS

def write_core_grid(path, bump=0.0, scale=1.0):
    lines = ["ix_a,iy_a,iop_a,ion_a"]
    for ix in (-1.6e-6, -0.8e-6, 0, 0.8e-6, 1.6e-6):
        for iy in (-1.6e-6, -0.8e-6, 0, 0.8e-6, 1.6e-6):
            product = ix * iy / 3.2e-6 * scale
            if ix == 1.6e-6 and iy == 1.6e-6:
                product += bump
            lines.append(f"{ix},{iy},{product + 20e-9},{-product + 20e-9}")
    path.write_text("\n".join(lines) + "\n")


def test_core_dc_known_residual(tmp_path):
    # 2 nA at a corner point; the fit keeps 0.64 of it (leverage 0.36), 1.28 nA of 0.8 uA
    write_core_grid(tmp_path / "core_dc.csv", bump=2e-9)
    figures = measure.core_dc(tmp_path / "core_dc.csv")
    assert figures["nonlin_pct_fs"] == pytest.approx(0.16, rel=1e-3)


def test_core_dc_pure_product_is_linear(tmp_path):
    write_core_grid(tmp_path / "core_dc.csv", scale=0.9)
    assert measure.core_dc(tmp_path / "core_dc.csv")["nonlin_pct_fs"] < 1e-6


@pytest.mark.parametrize("damage", ["truncate", "garble", "header"])
def test_core_dc_bad_file_fails(tmp_path, damage):
    path = tmp_path / "core_dc.csv"
    write_core_grid(path)
    lines = path.read_text().splitlines()
    if damage == "truncate":
        lines = lines[:20]
    elif damage == "garble":
        lines[7] = lines[7].replace(",", ";", 1)
    else:
        lines[0] = "ix,iy,iop,ion"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError):
        measure.core_dc(path)


def test_dcgrid_averages_states(tmp_path):
    lines = ["x_mv,y_mv,state,vout_v"]
    for state in range(4):
        sign_x = -1 if state & 1 else 1
        sign_y = -1 if state & 2 else 1
        for x in measure.GRID_MV:
            for y in measure.GRID_MV:
                # an offset and even terms that the four states cancel
                value = x * y / 2500 + 0.01 * sign_x * sign_y + 0.002 * sign_x * (x / 50) ** 2
                if (x, y) == (50, 50):
                    value += 0.004
                lines.append(f"{x},{y},{state},{value}")
    path = tmp_path / "dcgrid.csv"
    path.write_text("\n".join(lines) + "\n")
    assert measure.dcgrid(path)["nonlin_pct_fs"] == pytest.approx(0.256, rel=1e-3)


# TONES

def test_tone_amplitudes():
    times = [index * 0.1e-6 for index in range(11001)]
    values = [0.45 * math.cos(2 * math.pi * 1e3 * t + 0.2) - 0.5 * math.sin(2 * math.pi * 21e3 * t)
              + 0.03 * math.sin(2 * math.pi * 100e3 * t) for t in times]
    figures = measure.tones(times, values, 0.05e-3, 1.05e-3)
    assert figures["p1k_err_pct"] == pytest.approx(-10, abs=1e-3)
    assert figures["p21k_v"] == pytest.approx(0.5, rel=1e-4)


def test_tone_window_must_hold_whole_periods():
    times = [index * 0.1e-6 for index in range(11001)]
    values = [0.0] * len(times)
    with pytest.raises(measure.MeasureError):
        measure.tones(times, values, 0.05e-3, 1.0e-3)


def write_dcgrid_records(folder, frozen_state=None):
    """A dcgrid record of a clean product and its cx, cy record; frozen_state stops the sequencer."""
    schedule = measure.dcgrid_schedule()
    times, values, states = [0.0], [0.0], [0]
    for end, x_mv, y_mv, state in schedule:
        begin = end - measure.DCGRID_HOLD
        times += [begin + 1e-9, end]
        values += [x_mv * y_mv / 2500] * 2
        states += [state if frozen_state is None else frozen_state] * 2
    (folder / "dcgrid.dat").write_text("".join(f"{t} {v}\n" for t, v in zip(times, values)))
    (folder / "dcgrid_demodulator.dat").write_text(
        "".join(f"{t} {v + 1e-3}\n" for t, v in zip(times, values)))
    (folder / "dcgrid_state.dat").write_text(
        "".join(f"{t} {1.2 * (s & 1)} {t} {1.2 * (s >> 1)}\n" for t, s in zip(times, states)))


def test_dcgrid_record_reads_a_clean_product(tmp_path):
    write_dcgrid_records(tmp_path)
    measure.dcgrid_record(tmp_path / "dcgrid.dat", tmp_path / "dcgrid.csv", tmp_path / "dcgrid_state.dat")
    assert measure.dcgrid(tmp_path / "dcgrid.csv")["nonlin_pct_fs"] < 1e-9


def test_dcgrid_record_refuses_a_stopped_sequencer(tmp_path):
    write_dcgrid_records(tmp_path, frozen_state=0)
    with pytest.raises(measure.MeasureError):
        measure.dcgrid_record(tmp_path / "dcgrid.dat", tmp_path / "dcgrid.csv", tmp_path / "dcgrid_state.dat")



def test_dcgrid_record_refuses_a_wrong_demodulator_sign(tmp_path):
    write_dcgrid_records(tmp_path)
    rows = (tmp_path / "dcgrid_demodulator.dat").read_text().splitlines()
    flipped = [f"{t} {-float(v)}" for t, v in (row.split() for row in rows)]
    (tmp_path / "dcgrid_demodulator.dat").write_text("\n".join(flipped) + "\n")
    with pytest.raises(measure.MeasureError, match="demodulator"):
        measure.dcgrid_record(tmp_path / "dcgrid.dat", tmp_path / "dcgrid.csv", tmp_path / "dcgrid_state.dat",
                              tmp_path / "dcgrid_demodulator.dat")
