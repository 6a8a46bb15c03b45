import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "sespa_levels.py")
LEVELS = [round(-0.8 + 0.1 * index, 1) for index in range(17)]


HEADER = "level reached common balance gain_db"


def write(path, gains, reached=None, balance=None, header=HEADER, common=None):
    lines = [header]
    for level, gain in gains.items():
        lines.append(f"{level} {level if reached is None else reached.get(level, level)} "
                     f"{0.012 if common is None else common.get(level, 0.012)} "
                     f"{0 if balance is None else balance.get(level, 0)} {gain}")
    path.write_text("\n".join(lines) + "\n")


def run(folder):
    return subprocess.run([sys.executable, TOOL], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


def figure(output):
    for line in output.splitlines():
        if line.startswith("min_db ="):
            return float(line.split("=")[1])
    return None


def bowl(ends, middle):
    return {level: middle - (middle - ends) * (level / 0.8) ** 2 for level in LEVELS}


def test_least_gain_is_at_the_worse_end(tmp_path):
    gains = bowl(76.0, 90.0)
    gains[0.8] = 74.5
    write(tmp_path / "levels.txt", gains)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(74.5, abs=1e-3)


def test_worse_end_in_either_order(tmp_path):
    gains = bowl(76.0, 90.0)
    gains[-0.8] = 74.5
    reversed_gains = dict(reversed(list(gains.items())))
    write(tmp_path / "levels.txt", reversed_gains)
    assert figure(run(tmp_path).stdout) == pytest.approx(74.5, abs=1e-3)
    gains[-0.8], gains[0.8] = 76.0, 74.5
    write(tmp_path / "levels.txt", gains)
    assert figure(run(tmp_path).stdout) == pytest.approx(74.5, abs=1e-3)


def test_a_dip_inside_the_range_counts(tmp_path):
    gains = bowl(80.0, 90.0)
    gains[0.3] = 60.0
    write(tmp_path / "levels.txt", gains)
    assert figure(run(tmp_path).stdout) == pytest.approx(60.0, abs=1e-3)


def test_common_mode_error_is_reported_not_judged(tmp_path):
    common = {level: 0.015 + 0.05 * level for level in LEVELS}
    write(tmp_path / "levels.txt", bowl(76.0, 90.0), common=common)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "-25.0 mV at -0.8 V to +55.0 mV at +0.8 V" in result.stdout
    assert figure(result.stdout) == pytest.approx(76.0, abs=1e-3)


@pytest.mark.parametrize("damage", ["missing_file", "missing_level", "repeated", "off_level",
                                    "not_reached", "balance", "garbled", "header", "nan"])
def test_bad_levels_fail(tmp_path, damage):
    gains = bowl(76.0, 90.0)
    reached, balance, header = None, None, HEADER
    if damage == "missing_level":
        del gains[0.5]
    elif damage == "not_reached":
        reached = {0.8: 0.7975}
    elif damage == "balance":
        balance = {-0.8: -0.0021}
    elif damage == "header":
        header = "level reached common gain_db"
    elif damage == "nan":
        gains[0.1] = float("nan")
    if damage != "missing_file":
        write(tmp_path / "levels.txt", gains, reached, balance, header)
    path = tmp_path / "levels.txt"
    if damage == "repeated":
        path.write_text(path.read_text() + "0.2 0.2 0.012 0 88.0\n")
    elif damage == "off_level":
        path.write_text(path.read_text() + "0.85 0.85 0.012 0 88.0\n")
    elif damage == "garbled":
        path.write_text(path.read_text().replace("0.4 0.4", "0.4 O.4"))
    result = run(tmp_path)
    assert result.returncode != 0
    assert figure(result.stdout) is None


def run_three(folder, *extra):
    return subprocess.run([sys.executable, TOOL, "--only", "-0.8", "0", "0.8",
                           "--name", "dc_gain_db", *extra], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)))


@pytest.mark.parametrize("low, high", [(77.0, 79.5), (79.5, 77.0)])
def test_three_levels_take_the_worse_end(tmp_path, low, high):
    write(tmp_path / "levels.txt", {-0.8: low, 0: 91.0, 0.8: high})
    result = run_three(tmp_path)
    assert result.returncode == 0, result.stderr
    value = [line for line in result.stdout.splitlines() if line.startswith("dc_gain_db =")]
    assert value and float(value[0].split("=")[1]) == pytest.approx(77.0)


def test_three_levels_missing_end_fails(tmp_path):
    write(tmp_path / "levels.txt", {-0.8: 77.0, 0: 91.0})
    result = run_three(tmp_path)
    assert result.returncode != 0
    assert "dc_gain_db" not in result.stdout


def test_three_levels_refuse_other_levels(tmp_path):
    write(tmp_path / "levels.txt", {-0.8: 77.0, 0: 91.0, 0.8: 78.0, 0.4: 88.0})
    assert run_three(tmp_path).returncode != 0


def test_unknown_level_fails(tmp_path):
    write(tmp_path / "levels.txt", {0.85: 77.0})
    result = subprocess.run([sys.executable, TOOL, "--only", "0.85"], capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
