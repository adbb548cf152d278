from ishkar_watt import trim_bench


def test_nominal_runs_are_simulated(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    monkeypatch.delenv("ISHKAR_SAMPLES", raising=False)
    assert trim_bench.refuse_samples("chop") is False


def test_samples_are_refused_with_the_reason(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.delenv("ISHKAR_SAMPLES", raising=False)
    assert trim_bench.refuse_samples("trim") is True
    assert "not simulated in CI" in capsys.readouterr().err


def test_samples_run_when_asked(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setenv("ISHKAR_SAMPLES", "1")
    assert trim_bench.refuse_samples("trim") is False


def test_trim_stimulus_loads_the_code_on_the_third_edge():
    lines, stop = trim_bench.stimulus([1, -1], [23, 23])
    load = next(line for line in lines if line.startswith("vld "))
    # reset is released at 12 us and clk rises at 13.75, 16.25 and 18.75 us: the pulse spans only the third
    assert "1.77e-05 0" in load and "2.02e-05" in load
    assert any("vt0 s_trim0 0 {vdig * 1}" in line for line in lines)
    assert stop == trim_bench.START + 2 * trim_bench.HOLD
