import pytest

from ishkar_watt import measure, trim_bench


def test_trim_stimulus_loads_the_code_on_the_third_edge():
    lines, stop = trim_bench.stimulus([1, -1], [23, 23])
    load = next(line for line in lines if line.startswith("vld "))
    # reset is released at 12 us and clk rises at 13.75, 16.25 and 18.75 us: the pulse spans only the third
    assert "1.77e-05 0" in load and "2.02e-05" in load
    assert any("vt0 s_trim0 0 {vdig * 1}" in line for line in lines)
    assert stop == trim_bench.START + 2 * trim_bench.HOLD


def test_lowest_output_reads_only_the_windows(tmp_path):
    record = tmp_path / "tia.dat"
    record.write_text("1e-6 0.1 1e-6 2.0\n5e-6 1.3 5e-6 0.7\n6e-6 0.9 6e-6 1.5\n9e-6 0.2 9e-6 0.2\n")
    assert trim_bench.lowest_output(record, [(4e-6, 7e-6)]) == 0.7


def test_lowest_output_refuses_a_record_outside_the_windows(tmp_path):
    record = tmp_path / "tia.dat"
    record.write_text("1e-6 0.1 1e-6 2.0\n")
    with pytest.raises(measure.MeasureError):
        trim_bench.lowest_output(record, [(4e-6, 7e-6)])
