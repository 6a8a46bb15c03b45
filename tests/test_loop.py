import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

import sespa_loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "sespa_loop.py")
CASES = os.path.join(ROOT, "tests", "cases", "loop")

FREQUENCY = np.logspace(2, 10, 321)


def two_pole(gain, first, second, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def analytic_margin(gain, first, second):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / first) / math.hypot(1, middle / second)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    return crossover, 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))


def write_probe(path, loop_gain, frequency=FREQUENCY):
    # An ideal break (driven side stiff, loaded side open): the voltage run
    # leaves 1/(1+T) at the probe and no current, the current run all of it.
    columns = {
        "vx1": 1 / (1 + loop_gain),
        "ix1": np.zeros_like(loop_gain),
        "vx2": np.zeros_like(loop_gain),
        "ix2": np.ones_like(loop_gain),
    }
    write_complex(path, columns, frequency)


def write_complex(path, columns, frequency=FREQUENCY):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" frequency " + " ".join(f"{name} {name}" for name in names) + "\n")
        for index, value in enumerate(frequency):
            fields = [f"{value:.10e}"]
            for name in names:
                fields += [f"{columns[name][index].real:.10e}", f"{columns[name][index].imag:.10e}"]
            handle.write(" " + " ".join(fields) + "\n")


def run(*args, folder=None):
    environment = dict(os.environ)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True,
                          env=environment)


def figures(output):
    found = {}
    for line in output.splitlines():
        if "=" in line and not line.startswith("#"):
            name, _, value = line.partition("=")
            found[name.strip()] = float(value)
    return found


def test_ideal_break_gives_the_loop_gain_back(tmp_path):
    loop_gain = two_pole(1000, 1e5, 2e8)
    write_probe(tmp_path / "loop.txt", loop_gain)
    record = sespa_loop.read_record(str(tmp_path / "loop.txt"), sespa_loop.PROBE_COLUMNS)
    assert np.allclose(sespa_loop.tian_loop_gain(record), loop_gain, rtol=1e-8)


def test_margin_of_two_pole_loop(tmp_path):
    write_probe(tmp_path / "loop.txt", two_pole(1000, 1e5, 2e8))
    result = run("margin", "--loop", "loop.txt", "--name", "pm_deg", folder=tmp_path)
    assert result.returncode == 0, result.stderr
    _, expected = analytic_margin(1000, 1e5, 2e8)
    assert figures(result.stdout)["pm_deg"] == pytest.approx(expected, abs=0.2)


def test_margin_sees_twice_the_gain(tmp_path):
    _, once = analytic_margin(1000, 1e5, 2e8)
    _, twice = analytic_margin(2000, 1e5, 2e8)
    assert abs(once - twice) > 5
    write_probe(tmp_path / "loop.txt", two_pole(2000, 1e5, 2e8))
    result = run("margin", "--loop", "loop.txt", "--name", "pm_deg", folder=tmp_path)
    assert figures(result.stdout)["pm_deg"] == pytest.approx(twice, abs=0.2)


def test_positive_feedback_fails(tmp_path):
    write_probe(tmp_path / "loop.txt", -two_pole(1000, 1e5, 2e8))
    result = run("margin", "--loop", "loop.txt", "--name", "pm_deg", folder=tmp_path)
    assert result.returncode != 0
    assert "not negative feedback" in result.stderr


def test_loop_without_crossing_has_no_margin(tmp_path):
    write_probe(tmp_path / "loop.txt", two_pole(0.5, 1e5, 2e8))
    result = run("margin", "--loop", "loop.txt", "--name", "pm_deg", folder=tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in figures(result.stdout)


def peaked(frequency=FREQUENCY):
    # a single-pole loop crossing near 30 MHz, with a resonance of Q = 30 at
    # 300 MHz that lifts it over 0 dB twice more
    ratio = frequency / 3e8
    return two_pole(300, 1e5, 1e15, frequency) / (1 - ratio ** 2 + 1j * ratio / 30)


def test_worst_of_several_crossings(tmp_path):
    loop_gain = peaked()
    write_probe(tmp_path / "loop.txt", loop_gain)
    record = sespa_loop.read_record(str(tmp_path / "loop.txt"), sespa_loop.PROBE_COLUMNS)
    _, results = sespa_loop.margins(record)
    assert len(results) == 3
    margins = [margin for _, margin in results]
    assert max(margins) - min(margins) > 10
    result = run("margin", "--loop", "loop.txt", "--name", "pm_deg", folder=tmp_path)
    assert figures(result.stdout)["pm_deg"] == pytest.approx(min(margins), abs=1e-3)


def test_closed_loop_bandwidth_of_single_pole():
    record = {"frequency": FREQUENCY}
    loop_gain = two_pole(100, 1e6, 1e15)
    record.update(vx1=1 / (1 + loop_gain), ix1=0 * loop_gain, vx2=0 * loop_gain,
                  ix2=1 + 0 * loop_gain)
    assert sespa_loop.closed_loop_bandwidth(record) == pytest.approx(101e6, rel=0.01)


def test_current_pole_and_peaking():
    record = {"frequency": FREQUENCY, "iout": 1 / (1 + 1j * FREQUENCY / 1e9)}
    pole, peaking = sespa_loop.current_pole(record)
    assert pole == pytest.approx(1e9, rel=0.01)
    assert peaking == pytest.approx(0, abs=1e-6)
    ratio = FREQUENCY / 5e8
    record["iout"] = 1 / (1 - ratio ** 2 + 1j * 0.5 * ratio)
    pole, peaking = sespa_loop.current_pole(record)
    assert peaking == pytest.approx(20 * math.log10(1 / (0.5 * math.sqrt(1 - 0.0625))), abs=0.05)
    assert pole > 5e8


def boost_case(folder, first_gain, second_gain, pmos_pole=2e9, nmos_pole=3e9):
    write_probe(folder / "x1.txt", two_pole(1000, 1e5, 1e15))
    write_probe(folder / "first.txt", two_pole(first_gain, 1e6, 6e8))
    write_probe(folder / "second.txt", two_pole(second_gain, 1e6, 6e8))
    write_probe(folder / "common.txt", two_pole(0.1, 1e6, 6e8))
    write_complex(folder / "pmos_held.txt", {"iout": 1 / (1 + 1j * FREQUENCY / pmos_pole)})
    write_complex(folder / "nmos_held.txt", {"iout": 1 / (1 + 1j * FREQUENCY / nmos_pole)})
    write_complex(folder / "running.txt", {"iout": 1 / (1 + 1j * FREQUENCY / 4e9)})


def boost_run(folder, order, held=("pmos_held.txt", "nmos_held.txt"),
              running=("running.txt", "running.txt")):
    return run("boost", "--bandwidth", "x1.txt", "--differential", *order,
               "--common", "common.txt", "--fold-held", *held,
               "--fold-running", *running, folder=folder)


def boost_figures(folder, order, held=("pmos_held.txt", "nmos_held.txt")):
    result = boost_run(folder, order, held)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def test_boost_picks_the_worse_booster_in_either_order(tmp_path):
    boost_case(tmp_path, 100, 400)
    forward = boost_figures(tmp_path, ["first.txt", "second.txt"])
    backward = boost_figures(tmp_path, ["second.txt", "first.txt"])
    assert forward == backward

    slow, slow_margin = analytic_margin(100, 1e6, 6e8)
    fast, fast_margin = analytic_margin(400, 1e6, 6e8)
    assert forward["pm_deg"] == pytest.approx(min(slow_margin, fast_margin), abs=0.2)
    bandwidth = 1e5 * 1001
    assert forward["ugf_over_bandwidth"] == pytest.approx(slow / bandwidth, rel=0.01)
    assert forward["folding_pole_over_ugf"] == pytest.approx(2e9 / fast, rel=0.01)


@pytest.mark.parametrize("poles", [(2e9, 3e9), (3e9, 2e9)])
def test_boost_takes_the_lower_folding_pole(tmp_path, poles):
    boost_case(tmp_path, 100, 400, *poles)
    fast, _ = analytic_margin(400, 1e6, 6e8)
    for held in (("pmos_held.txt", "nmos_held.txt"), ("nmos_held.txt", "pmos_held.txt")):
        found = boost_figures(tmp_path, ["first.txt", "second.txt"], held)
        assert found["folding_pole_over_ugf"] == pytest.approx(2e9 / fast, rel=0.01)


def test_boost_prints_each_pole_with_its_peaking(tmp_path):
    boost_case(tmp_path, 100, 400)
    ratio = FREQUENCY / 5e9
    write_complex(tmp_path / "peaked.txt", {"iout": 1 / (1 - ratio ** 2 + 1j * 0.5 * ratio)})
    result = boost_run(tmp_path, ["first.txt", "second.txt"],
                       running=("running.txt", "peaked.txt"))
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if "folding pole" in line]
    assert len(lines) == 2
    read = [re.search(r"pole (\S+) Hz in (\S+) .* peaking (\S+) dB in (\S+) ", line).groups()
            for line in lines]
    assert float(read[0][0]) == pytest.approx(2e9, rel=0.01)
    assert read[0][1:] == ("pmos_held.txt", "0.00", "running.txt")
    assert float(read[1][0]) == pytest.approx(3e9, rel=0.01)
    peaking = 20 * math.log10(1 / (0.5 * math.sqrt(1 - 0.0625)))
    assert float(read[1][2]) == pytest.approx(peaking, abs=0.05)
    assert read[1][3] == "peaked.txt"


def test_boost_needs_paired_pole_records(tmp_path):
    boost_case(tmp_path, 100, 400)
    result = boost_run(tmp_path, ["first.txt", "second.txt"], running=("running.txt",))
    assert result.returncode != 0
    assert "folding_pole_over_ugf" not in figures(result.stdout)


def test_boost_needs_a_differential_crossing(tmp_path):
    boost_case(tmp_path, 0.5, 400)
    result = boost_run(tmp_path, ["first.txt", "second.txt"])
    assert result.returncode != 0


@pytest.mark.parametrize("damage", ["missing", "header", "garbled", "nan", "short", "order"])
def test_bad_record_fails(tmp_path, damage):
    write_probe(tmp_path / "loop.txt", two_pole(1000, 1e5, 2e8))
    path = tmp_path / "loop.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "header":
        lines[0] = lines[0].replace("ix1 ix1", "ix1")
    elif damage == "garbled":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "nan":
        fields = lines[5].split()
        fields[2] = "nan"
        lines[5] = " ".join(fields)
    elif damage == "short":
        lines = lines[:2]
    elif damage == "order":
        lines[3], lines[4] = lines[4], lines[3]
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    result = run("margin", "--loop", "loop.txt", "--name", "pm_deg", folder=tmp_path)
    assert result.returncode != 0
    assert "pm_deg" not in figures(result.stdout)


def test_loaded_break_in_ngspice(tmp_path):
    # An amplifier with 10 kOhm input and 2 kOhm output resistance in a
    # resistive loop: the loading gives T = 1000 * 0.832 * 0.0917 = 76.3 at
    # low frequency, where a plain voltage injection reads 83.4.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(os.path.join(CASES, "loaded_break.sp"), tmp_path)
    result = subprocess.run(["ngspice", "-b", "loaded_break.sp"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    record = sespa_loop.read_record(str(tmp_path / "loop.txt"), sespa_loop.PROBE_COLUMNS)
    loop_gain = sespa_loop.tian_loop_gain(record)
    shunt = 1 / (1 / 1e3 + 1 / 10e3)
    expected = 1000 * (9e3 + shunt) / (2e3 + 9e3 + shunt) * shunt / (9e3 + shunt)
    assert expected == pytest.approx(76.33, rel=1e-3)
    assert abs(loop_gain[0]) == pytest.approx(expected, rel=0.005)
    assert abs(np.angle(loop_gain[0], deg=True)) < 1
