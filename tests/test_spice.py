import pytest

from ishkar_watt import spice

DECK = "title\n.control\nset xtrtol=15\noption method=gear reltol=2e-3\ntran 1n 1u\n.endc\n.end\n"


def test_abstol_is_added_to_the_option_line():
    text = spice.with_abstol(DECK)
    assert "option method=gear reltol=2e-3 abstol=1e-11\n" in text


def test_abstol_needs_its_option_line():
    with pytest.raises(spice.SimulationError):
        spice.with_abstol(DECK.replace("option method=gear reltol=2e-3\n", ""))


def test_steps_go_ahead_of_the_control_block():
    text = spice.with_steps(DECK, spice.EDGE_STEPS, spice.RAMP_STEPS)
    assert text.index("vedge1 ") < text.index("vramp ") < text.index(".control")
    with pytest.raises(spice.SimulationError):
        spice.with_steps(DECK.replace(".control\n", ""), spice.EDGE_STEPS)


def test_ladder_repeats_only_after_a_timestep_stop(tmp_path, monkeypatch):
    decks = []

    def fake_run(text, folder, name, timeout=1800):
        decks.append(text)
        (tmp_path / f"{name}.log").write_text("log\n")
        if len(decks) < 3:
            raise spice.SimulationError("chop: doAnalyses: TRAN:  Timestep too small; time = 1e-5")
        return "done"

    monkeypatch.setattr(spice, "run", fake_run)
    assert spice.run_ladder(DECK, tmp_path, "chop") == "done"
    assert decks[0] == DECK
    assert "vedge1" in decks[1] and "vramp" not in decks[1] and "abstol" not in decks[1]
    assert "vedge1" in decks[2] and "vramp" in decks[2] and "abstol=1e-11" in decks[2]
    assert (tmp_path / "chop.stop1.log").exists() and (tmp_path / "chop.stop2.log").exists()


def test_ladder_stops_on_other_errors(tmp_path, monkeypatch):
    calls = []

    def fake_run(text, folder, name, timeout=1800):
        calls.append(text)
        raise spice.SimulationError("chop: singular matrix")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError):
        spice.run_ladder(DECK, tmp_path, "chop")
    assert len(calls) == 1


def test_ladder_gives_up_after_its_last_rung(tmp_path, monkeypatch):
    def fake_run(text, folder, name, timeout=1800):
        (tmp_path / f"{name}.log").write_text("log\n")
        raise spice.SimulationError("chop: timestep too small")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SimulationError):
        spice.run_ladder(DECK, tmp_path, "chop")


def drop_shorted_tool():
    import importlib.util
    spec = importlib.util.spec_from_file_location("drop_shorted", spice.ROOT / "tools/drop_shorted.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_only_tied_off_dummies_are_dropped():
    module = drop_shorted_tool()
    text = ("X0 p2 rxp vdd vdd sg13_hv_pmos w=4u l=4u\n"
            "X1 vdd vdd vdd vdd sg13_hv_pmos w=3u l=16u\n"
            "X2 vss vss vss vss sg13_hv_nmos w=2u l=4u\n"
            "X3 vss vss vss vdd sg13_hv_pmos w=2u l=4u\n"
            "C0 vdd vss 1f\n")
    kept, dropped = module.drop_shorted(text)
    assert dropped == 2
    assert "X0 " in kept and "X3 " in kept and "C0 " in kept and "X1 " not in kept and "X2 " not in kept


def test_parallel_units_merge_into_one_device_with_m():
    module = drop_shorted_tool()
    text = ("X0 p2 rxp vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=4u l=4u pre_layout=0\n"
            "X1 vdd rxp p2 vdd sg13_hv_pmos ad=3p pd=8u as=1p ps=4u w=4u l=4u pre_layout=0\n"
            "X2 p2 rxp vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=4u pre_layout=0\n"
            "X3 p2 ryp vdd vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=4u l=4u pre_layout=0\n"
            "X4 n1 g vss vss sg13_hv_nmos w=1u l=1u m=2\n"
            "X5 n1 g vss vss sg13_hv_nmos w=1u l=1u\n"
            "C0 p2 vss 1f\n")
    merged_text, merged = module.merge_parallel(text)
    lines = merged_text.splitlines()
    assert merged == 2
    assert len([line for line in lines if line.startswith("X")]) == 4
    first = next(line for line in lines if line.startswith("X0 "))
    # X1 is X0 with drain and source swapped, so its junctions swap too: ad on p2 is (1p + 1p) / 2
    assert " m=2" in first and "ad=1e-12" in first and "as=2.5e-12" in first and "pd=4e-06" in first
    assert "X1 " not in merged_text and "X2 " in merged_text and "X3 " in merged_text and "C0 " in merged_text
    assert " m=3" in next(line for line in lines if line.startswith("X4 "))
    assert "X5 " not in merged_text


def test_only_floating_nets_get_the_weaker_tie():
    module = drop_shorted_tool()
    text = ("X0 a b vss rppd l=24.34u w=0.5u\n"
            "C0 body a 2f\n"
            "C1 body vss 9f\n"
            "Rfloat0 body 0 1e15\n"
            "Rfloat1 a 0 1e15\n"
            "R2 b 0 1e15\n")
    tied_text, tied = module.tie_floating(text)
    assert tied == 1
    assert "Rfloat0 body 0 1e9" in tied_text
    assert "Rfloat1 a 0 1e15" in tied_text and "R2 b 0 1e15" in tied_text
    assert "C0 body a 2f" in tied_text and "C1 body vss 9f" in tied_text


def test_a_timestep_stop_is_named_before_the_meas_it_broke(tmp_path, monkeypatch):
    import subprocess

    def fake_ngspice(command, cwd, capture_output, text, timeout):
        return subprocess.CompletedProcess(command, 0, stdout=" meas tran co_running when v(co)=0.6 cross=82 failed!\n",
                                           stderr="doAnalyses: TRAN:  Timestep too small; time = 2.6e-05\n")

    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice)
    with pytest.raises(spice.SimulationError, match="(?i)timestep too small"):
        spice.run("deck\n", tmp_path, "trim_room")
