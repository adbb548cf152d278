import random
import subprocess
import sys

import pytest

from ishkar_watt import trim


def die_readings(true_code, offset=0.003):
    """A die whose gain goes as t(true_code) / t(code), so true_code brings it to nominal."""
    rows = []
    for code in (16, 0):
        gain = trim.trim_factor(true_code) / trim.trim_factor(code)
        for y_mv in (50, -50):
            rows.append((50, y_mv, code, gain * 400 * 0.05 * y_mv / 1000 + offset))
    return rows


def write(path, rows, header="x_mv,y_mv,code,vout_v"):
    path.write_text("\n".join([header] + [",".join(str(v) for v in row) for row in rows]) + "\n")
    return path


@pytest.mark.parametrize("true_code", [3, 16, 23, 29])
def test_known_code(tmp_path, true_code):
    code, residual = trim.find_code(trim.read_readings(write(tmp_path / "m.csv", die_readings(true_code))))
    assert code == true_code
    assert abs(residual) < 1e-6


def test_both_orders_agree(tmp_path):
    rows = die_readings(23)
    forward = trim.find_code(trim.read_readings(write(tmp_path / "a.csv", rows)))
    backward = trim.find_code(trim.read_readings(write(tmp_path / "b.csv", rows[::-1])))
    shuffled = rows[:]
    random.Random(7).shuffle(shuffled)
    mixed = trim.find_code(trim.read_readings(write(tmp_path / "c.csv", shuffled)))
    assert forward == backward == mixed


def test_residual_between_codes(tmp_path):
    # a die halfway between two codes is left with about half a step, 0.58 %
    rows = []
    true_t = (trim.trim_factor(20) + trim.trim_factor(21)) / 2
    for code in (16, 0):
        for y_mv in (50, -50):
            rows.append((50, y_mv, code, true_t / trim.trim_factor(code) * y_mv / 50))
    code, residual = trim.find_code(trim.read_readings(write(tmp_path / "m.csv", rows)))
    assert code in (20, 21)
    assert 0.5 < abs(residual) < 0.65


def test_swapped_sign_is_refused(tmp_path):
    rows = [(x, -y, c, v) for x, y, c, v in die_readings(16)]
    with pytest.raises(trim.TrimError):
        trim.find_code(trim.read_readings(write(tmp_path / "m.csv", rows)))


@pytest.mark.parametrize("damage", ["truncated", "garbled", "incomplete", "duplicate", "header", "extra"])
def test_bad_files_fail(tmp_path, damage):
    rows = die_readings(20)
    path = tmp_path / "m.csv"
    if damage == "truncated":
        text = "x_mv,y_mv,code,vout_v\n" + "\n".join(",".join(map(str, r)) for r in rows)
        path.write_text(text[:-6])
    elif damage == "garbled":
        write(path, rows[:3] + [(50, -50, 0, "0.4x1")])
    elif damage == "incomplete":
        write(path, rows[:3])
    elif damage == "duplicate":
        write(path, rows[:3] + [rows[0]])
    elif damage == "header":
        write(path, rows, header="x,y,code,vout")
    else:
        write(path, rows + [(50, 50, 31, 0.9)])
    with pytest.raises(trim.TrimError):
        trim.read_readings(path)
    result = subprocess.run([sys.executable, "-m", "ishkar_watt.trim", str(path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stderr.startswith("trim: ")
    assert result.stdout == ""


def test_command_prints_code(tmp_path):
    path = write(tmp_path / "m.csv", die_readings(9))
    result = subprocess.run([sys.executable, "-m", "ishkar_watt.trim", str(path)],
                            capture_output=True, text=True, check=True)
    assert "code = 9" in result.stdout
