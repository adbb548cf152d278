import importlib.util
import shutil
from decimal import Decimal
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def make_run(folder, model=True):
    """A run folder named case from the files in tests/cases/datasheet."""
    run = folder / "case"
    (run / "spec").mkdir(parents=True)
    for name in ("table.md", "values.csv"):
        shutil.copy(CASES / name, run / "spec" / name)
    if model:
        (run / "spec" / "model" / "tt").mkdir(parents=True)
        for name in ("spectrum.csv", "parameters.csv"):
            shutil.copy(CASES / name, run / "spec" / "model" / "tt" / name)
    return run


def build(run, out):
    datasheet.build(run, "a test run", out, CASES / "case.toml", CASES / "pending")
    return (out / "datasheet.md").read_text()


def row(minimum=None, maximum=None, worst=None):
    as_decimal = lambda value: None if value is None else Decimal(value)  # noqa: E731
    return datasheet.Row("a row", "", as_decimal(minimum), as_decimal(maximum), as_decimal(worst),
                         "", "tt", "met", False)


# MARGINS

def test_margin_of_a_max_row():
    assert datasheet.margin(row(maximum="90", worst="76.56")) == Decimal("13.44")
    assert datasheet.margin(row(maximum="0.1", worst="0.10365")) == Decimal("-0.00365")


def test_margin_of_a_min_row():
    assert datasheet.margin(row(minimum="55", worst="67.55")) == Decimal("12.55")
    assert datasheet.margin(row(minimum="55", worst="54")) == Decimal("-1")


@pytest.mark.parametrize("worst, expected", [("0.9719", "4.0281"), ("-4.2", "0.8"), ("5.5", "-0.5"),
                                             ("-6", "-1")])
def test_margin_of_a_two_sided_row(worst, expected):
    assert datasheet.margin(row(minimum="-5", maximum="5", worst=worst)) == Decimal(expected)


def test_margin_of_a_row_not_measured():
    assert datasheet.margin(row(maximum="90")) is None


def test_margins_from_the_table():
    rows = datasheet.read_table(CASES / "table.md")
    margins = {entry.about: datasheet.margin(entry) for entry in rows}
    assert margins["Supply current"] == Decimal("13.44")
    assert margins["Gain error"] == Decimal("0.8")
    assert margins["TIA phase margin"] == Decimal("12.55")
    assert margins["1 kHz product term"] is None
    assert [entry.stretch for entry in rows] == [False] * 5 + [True]


def test_escaped_pipe_and_a_row_with_no_limit(tmp_path):
    path = tmp_path / "table.md"
    path.write_text((CASES / "table.md").read_text()
                    + "| Ripple \\| peak | no limit | 5.986 | mV | fast_hot | 0.98757 | 5.986 | measured (stretch) |\n")
    last = datasheet.read_table(path)[-1]
    assert last.about == "Ripple | peak" and last.result == "measured" and last.worst == Decimal("5.986")
    assert datasheet.margin(last) is None


# BROKEN INPUTS

def test_missing_table_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "spec" / "table.md").unlink()
    with pytest.raises(datasheet.DatasheetError, match="table.md: no such file"):
        build(run, tmp_path)


@pytest.mark.parametrize("bad, message", [
    ("| Supply current | below 90 | 76.56 | uA | tt | 76.56 | 76.56 | met |", "limit 'below 90'"),
    ("| Supply current | at most 90 | 76.56 | uA | tt | 76.56 | 76.56 | passed |", "status 'passed'"),
    ("| Supply current | at most 90 | 7x.56 | uA | tt | 76.56 | 76.56 | met |", "'7x.56' is not a number"),
    ("| Supply current | at most 90 | 76.56 | uA | tt |", "not a row of 8 cells"),
    ("| Supply current | at most 90 |  | uA | tt |  |  | met |", "does not fit the worst value"),
    ("| Supply current | no limit | 76.56 | uA | tt | 76.56 | 76.56 | met |", "does not fit the limit"),
])
def test_unparsed_row_fails(tmp_path, bad, message):
    lines = (CASES / "table.md").read_text().splitlines()
    lines[2] = bad
    path = tmp_path / "table.md"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=rf"table.md:3: .*{message}"):
        datasheet.read_table(path)


def test_row_missing_from_the_configuration_fails(tmp_path):
    run = make_run(tmp_path)
    table = run / "spec" / "table.md"
    table.write_text(table.read_text().replace("| Supply current |", "| Supply current at 3 V |"))
    with pytest.raises(datasheet.DatasheetError, match="'Supply current at 3 V' is in no"):
        build(run, tmp_path)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("76.56,uA", "76.5.6,uA"), "values.csv:2: value '76.5.6'"),
    (lambda text: text.replace("gain_error,tt,0.9719,%,schematic", "gain_error,tt,0.97"), "values.csv:3: 3 fields"),
    (lambda text: text.replace("row,where,value", "row,corner,value"), "values.csv:1: header"),
    (lambda text: text.replace("67.55,deg", "nan,deg"), "values.csv:5: value 'nan' is not finite"),
    (lambda text: text.splitlines()[0] + "\n", "no values"),
])
def test_garbled_values_fail(tmp_path, garble, message):
    run = make_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(garble(values.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        build(run, tmp_path)


def test_command_line_fails_with_a_message(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "nothing"), "a test run", "--out", str(tmp_path)]) == 1
    assert "table.md: no such file" in capsys.readouterr().err


# DOCUMENT

def test_document_tables_and_pending_reason(tmp_path):
    text = build(make_run(tmp_path), tmp_path)
    assert text.startswith("<!-- Generated by tools/datasheet.py")
    assert "a test run" in text.splitlines()[3]
    assert "| Supply current | at most 90 | 76.56 | uA | tt | 13.44 | met |" in text
    assert "| Gain error | at least -5, at most 5 | -4.2 | % | slow_cold | 0.8 | met |" in text
    assert "| Offset, stretch goal | at most 0.1 | 0.10365 | % FS | slow_cold sample 5 | -0.00365 | missed |" in text
    assert "1 kHz product term (product_1k): on the pending list: the tone run stops early" in text
    assert "The run has no dcgrid records" in text
    assert "The run has no tia_loop records" in text


def test_model_spectrum_is_plotted_with_its_sfdr(tmp_path):
    text = build(make_run(tmp_path), tmp_path)
    assert "![Model spectrum](datasheet/model_spectrum.png)" in text
    assert "tt: 55.2 dB" in text
    picture = tmp_path / "datasheet" / "model_spectrum.png"
    assert picture.is_file() and picture.stat().st_size < 100_000
    spectrum = datasheet.read_spectrum(CASES / "spectrum.csv")
    assert spectrum[0] == (1000.0, 0.0) and spectrum[-1] == (31000.0, -71.3)


def test_missing_model_records_are_stated(tmp_path):
    (tmp_path / "datasheet").mkdir()
    stale = tmp_path / "datasheet" / "model_spectrum.png"
    stale.write_bytes(b"old")
    text = build(make_run(tmp_path, model=False), tmp_path)
    assert "The run has no model records, so the model's output spectrum is not plotted" in text
    assert "model_spectrum.png" not in text
    assert not stale.exists()


def test_garbled_spectrum_fails(tmp_path):
    run = make_run(tmp_path)
    path = run / "spec" / "model" / "tt" / "spectrum.csv"
    path.write_text(path.read_text().replace("-62.1", "low"))
    with pytest.raises(datasheet.DatasheetError, match="spectrum.csv:5: unreadable"):
        build(run, tmp_path)


def test_ripple_over_the_samples_beside_the_nominal_figure():
    values = {("output_ripple", "tt"): [(1.5, "mV")],
              ("output_ripple_mismatch", "tt sample 1"): [(219.0, "mV")],
              ("output_ripple_mismatch", "tt sample 2"): [(69.0, "mV")]}
    text = " ".join(datasheet.ripple_lines(values, ["tt"]))
    assert "2 mismatch samples" in text and "69 to 219 mV" in text and "against 1.5 to 1.5 mV" in text
    # half of 219 mV on a 1 V full scale
    assert "11 % FS" in text
    swapped = dict(reversed(list(values.items())))
    assert " ".join(datasheet.ripple_lines(swapped, ["tt"])) == text


def test_ripple_without_sample_figures_is_stated():
    text = " ".join(datasheet.ripple_lines({("output_ripple", "tt"): [(1.5, "mV")]}, ["tt"]))
    assert "has no ripple figures of the mismatch samples" in text


def test_temperature_table_is_read_and_drawn(tmp_path):
    table = tmp_path / "trim_temperature.csv"
    table.write_text("# Generated by tools/trim_temperature.py from a sweep at commit abc1234\n"
                     "process,vdd_v,temp_c,code,gain_error_pct\n"
                     "tt,3.3,-40,16,-1.2\ntt,3.3,27,16,-0.07\nss,3,-40,17,0.5\n")
    lines = datasheet.temperature_lines(tmp_path, tmp_path / "figures", "label")
    text = "\n".join(lines)
    assert "a sweep at commit abc1234" in text
    assert "| tt, 3.3 V | -1.20 % (code 16) | -0.07 % (code 16) |" in text
    assert "| ss, 3 V | +0.50 % (code 17) | not run |" in text
    assert (tmp_path / "figures" / "trim_temperature.png").is_file()


def test_temperature_table_from_another_tool_is_refused(tmp_path):
    table = tmp_path / "trim_temperature.csv"
    table.write_text("process,vdd_v,temp_c,code,gain_error_pct\ntt,3.3,27,16,0.1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.temperature_lines(tmp_path, tmp_path / "figures", "label")


def test_each_drawn_block_gets_its_own_section(tmp_path):
    import json
    run = tmp_path / "gm"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "table.md", run / "spec" / "table.md")
    (run / "report.json").write_text(json.dumps({
        "verdict": "SIGNOFF PASS", "figures": {"gm.area_um2": 8416.6},
        "checks": {"drc": {"status": "pass"}, "lvs": {"status": "pass"}, "pex": {"status": "pass"}}}))
    text = "\n".join(datasheet.block_sections(tmp_path, "a run"))
    assert "### gm alone" in text and "DRC pass, LVS pass, PEX pass; verdict SIGNOFF PASS" in text
    assert "| Supply current |" in text
    assert "The run has no sign-off of the tia configuration" in text
    assert datasheet.block_report(tmp_path, "gm")["figures"]["gm.area_um2"] == 8416.6
