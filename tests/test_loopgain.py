
import pytest

from ishkar_watt import loopgain

CASES = "tests/cases"


def test_return_ratio_of_a_unilateral_break():
    # load admittance 1, source admittance 2, transconductance -12: return ratio 4
    load, source, gm = 1.0, 2.0, -12.0
    total = load + source - gm
    v_forward = source / total
    i_return = (gm - source) / total
    assert loopgain.return_ratio(v_forward, i_return) == pytest.approx(4.0)


def test_margins_of_two_poles():
    import cmath
    import math
    freqs = [10 * 1.01 ** k for k in range(1500)]
    gains = [100 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 1e5)) for f in freqs]
    margin, crossing = loopgain.margins(freqs, gains)
    assert crossing == pytest.approx(78.6e3, rel=2e-3)
    assert margin == pytest.approx(52.56, abs=0.05)
    assert cmath.phase(gains[0]) == pytest.approx(0, abs=math.radians(1))


def test_margins_refuse_a_loop_under_unity():
    with pytest.raises(ValueError):
        loopgain.margins([1, 10, 100], [0.5, 0.4, 0.1])


def test_two_pole_loop_in_ngspice(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    results = dict(loopgain.measure(f"{CASES}/loop_fixture.sp", header, f"{CASES}/loop_cell.spice", tmp_path))
    assert results["pm_deg"] == pytest.approx(52.56, abs=0.1)
    assert results["cross_mhz"] == pytest.approx(0.0786, rel=5e-3)


def test_low_frequency_loop_gain(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text("two-pole loop fixture\n*@loop pm_deg xloop single b:g2.3 dc=gain_db\nxloop 0 twopole\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    results = dict(loopgain.measure(fixture, header, f"{CASES}/loop_cell.spice", tmp_path))
    assert results["gain_db"] == pytest.approx(40.0, abs=0.05)


def test_differential_and_common_mode_loops(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    results = dict(loopgain.measure(f"{CASES}/loop_pair_fixture.sp", header, f"{CASES}/loop_pair.spice", tmp_path))
    assert results["pm_dm_deg"] == pytest.approx(52.56, abs=0.1)
    assert results["pm_cm_deg"] == pytest.approx(90.11, abs=0.1)
    assert results["cm_mhz"] == pytest.approx(0.0099, rel=5e-3)


def test_break_on_a_missing_device_fails(tmp_path):
    fixture = tmp_path / "fixture.sp"
    fixture.write_text("bad\n*@loop pm xloop single b:g9.3\nxloop 0 twopole\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    with pytest.raises(ValueError):
        loopgain.measure(fixture, header, f"{CASES}/loop_cell.spice", tmp_path)


def test_break_by_nets_names_every_matching_device():
    body = [".subckt pair a b vdd", "xm1 a g vdd vdd pmos w=1u", "xm2 vdd g a vdd pmos w=1u",
            "xm3 b g vdd vdd pmos w=1u", "c1 a g 1f", ".ends"]
    found = loopgain.expand_patterns(body, "pair", [("a/g/vdd/vdd", 2), ("a/g/vdd/vdd", 1)])
    assert found == [("xm1", 2), ("xm2", 2), ("xm1", 1), ("xm2", 3)]
    assert loopgain.expand_patterns(body, "pair", [("a/g", 2)]) == [("xm1", 2)]


def test_break_by_nets_on_no_device_fails():
    body = [".subckt pair a b vdd", "xm1 a g vdd vdd pmos w=1u", ".ends"]
    with pytest.raises(ValueError):
        loopgain.expand_patterns(body, "pair", [("b/g/vdd/vdd", 2)])


def test_break_by_model_and_far_net():
    body = [".subckt amp out in vss",
            "x1 out a vss rppd w=0.5e-6 l=24.34e-6",
            "x2 in out cap_cmim w=8.9e-6 l=8.9e-6",
            "x3 miller out cap_cmim w=11.5e-6 l=11.5e-6",
            "x4 out in vss vss sg13_hv_nmos w=1u l=2u",
            ".ends"]
    splits = [("out", [("rppd~*", None), ("cap_cmim~in", None)])]
    copy = loopgain.broken_copy(body, "amp", splits).splitlines()
    assert copy[1].split()[1] == "lg_load1"
    assert copy[2].split()[2] == "lg_load1"
    assert copy[3].split()[2] == "out"
    assert copy[4].split()[1] == "out"


def test_break_by_model_with_no_match_fails():
    body = [".subckt amp out in vss", "x1 out in vss vss sg13_hv_nmos w=1u l=2u", ".ends"]
    with pytest.raises(ValueError):
        loopgain.broken_copy(body, "amp", [("out", [("rppd~*", None)])])
