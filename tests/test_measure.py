import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from waves import write_wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "sespa_measure.py")
CASES = os.path.join(ROOT, "tests", "cases", "measure")
FIGURE = re.compile(r"^(\w+) = (\S+)$")

NS = 1e-9
VDD = 1.8
EDGE = 0.5 * NS
PERIOD = 200 * NS
STEP = 0.25 * NS
TAU = 10 * NS


def grid(stop, breakpoints=()):
    inside = [instant for instant in breakpoints if instant < stop]
    return np.unique(np.concatenate([np.arange(0, stop, STEP), inside]))


def pwl(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def clock(phases):
    points = [(0.0, 0.0)]
    for start, end in phases:
        points += [(start, 0.0), (start + EDGE, VDD), (end, VDD), (end + EDGE, 0.0)]
    return points


def phi1_phase(k):
    return (k * PERIOD + 1 * NS, k * PERIOD + 98 * NS)


def phi2_phase(k):
    return (k * PERIOD + 101 * NS, k * PERIOD + 198 * NS)


def rise50(phase):
    return phase[0] + EDGE / 2


def fall50(phase):
    return phase[1] + EDGE / 2


def constant(time, value):
    return np.full_like(time, value)


# running the tool

def run(*args, env=None):
    return subprocess.run([sys.executable, TOOL, *args], capture_output=True, text=True,
                          env=env, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
        else:
            assert line.startswith("#") and "=" not in line, line
    return found


def assert_fails(result):
    assert result.returncode != 0
    assert result.stderr.startswith("sespa_measure "), result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


# settle

def settle_wave(path, start_level=-0.8, final_level=0.8, hold=1.2e-6,
                stop_after=100 * NS, swap=False, common=(6e-3, 14e-3), tau=TAU, tail=None):
    phi1 = [phi1_phase(0), phi1_phase(1)]
    phi2 = [phi2_phase(0), (phi2_phase(1)[0], phi2_phase(1)[0] + hold)]
    begin, end = rise50(phi2[1]), fall50(phi2[1])
    time = grid(end + stop_after, [begin, end])

    out = constant(time, start_level)
    after = time >= begin
    out[after] = final_level - (final_level - start_level) * np.exp(-(time[after] - begin) / tau)
    if tail:
        size, slow = tail
        out[after] += size * np.exp(-(time[after] - begin) / slow)
    out[time > phi2[1][1] + EDGE] = 0.0

    # the output common mode leaves vcm in each phi2 phase and settles to
    # common[k] by its end, and is reset to vcm in phi1
    common_points = [(0.0, 0.0)]
    for (start, stop), level in zip(phi2, common):
        common_points += [(start, 0.0), (start + 20 * NS, level), (stop + EDGE, level),
                          (stop + 3 * EDGE, 0.0)]

    first, second = clock(phi1), clock(phi2)
    if swap:
        first, second = second, first
    return write_wave(path, time, {
        "ind": constant(time, 0.0), "outd": out, "common": pwl(common_points, time),
        "phi1p": pwl(first, time), "phi2p": pwl(second, time),
        "g4": constant(time, VDD), "supply": constant(time, VDD)})


def settle_answer(delay):
    return 1.6 * math.exp(-delay / TAU) * 1e3


def test_settle_known_tau(tmp_path):
    found = figures(run("settle", "--phase", "2", "--wave", settle_wave(tmp_path / "w.txt")))
    assert found["error_mv"] == pytest.approx(settle_answer(80 * NS), rel=0.01)
    assert found["error_45ns_mv"] == pytest.approx(settle_answer(45 * NS), rel=0.01)


def test_settle_tail_of_a_single_pole(tmp_path):
    # from 60 ns on the error is still the 10 ns pole, 1.6 V exp(-6) below the final value
    found = figures(run("settle", "--phase", "2", "--wave", settle_wave(tmp_path / "w.txt")))
    assert found["tail_tau_ns"] == pytest.approx(10.0, rel=0.01)
    assert found["tail_60ns_uv"] == pytest.approx(-1.6 * math.exp(-6) * 1e6, rel=0.01)


@pytest.mark.parametrize("size", [-2e-6, 2e-6])
def test_settle_slow_tail_known(tmp_path, size):
    # a 3 ns loop has settled by 60 ns, so a 30 ns tail is all that is left
    path = settle_wave(tmp_path / "w.txt", tau=3 * NS, tail=(size, 30 * NS))
    found = figures(run("settle", "--phase", "2", "--wave", path))
    assert found["tail_tau_ns"] == pytest.approx(30.0, rel=0.01)
    assert found["tail_60ns_uv"] == pytest.approx(size * math.exp(-2) * 1e6, rel=0.01)


def test_settle_tail_that_changes_sign_is_not_fitted(tmp_path):
    # a tail against the loop's own error crosses zero near 194 ns
    path = settle_wave(tmp_path / "w.txt", tau=10 * NS, tail=(1e-4, 20 * NS))
    result = run("settle", "--phase", "2", "--wave", path)
    found = figures(result)
    assert "error_mv" in found and "tail_tau_ns" not in found
    assert "tail not fitted: the error changes sign" in result.stdout


@pytest.mark.parametrize("common", [(6e-3, 14e-3), (-14e-3, 6e-3)])
def test_settle_common_mode_before_the_held_phase(tmp_path, common):
    path = settle_wave(tmp_path / "w.txt", common=common)
    result = run("settle", "--phase", "2", "--wave", path)
    assert figures(result)["cm_error_mv"] == pytest.approx(common[0] * 1e3, abs=1e-3)
    listed = re.findall(r"^# output common mode (\S+) mV", result.stdout, re.MULTILINE)
    assert [float(value) for value in listed] == pytest.approx([value * 1e3 for value in common])


def test_settle_common_mode_is_not_read_after_the_fall(tmp_path):
    # the common mode returns to vcm within 1.5 ns of the fall, so a reading
    # taken after the edge, or at phi2's rise, would give about zero
    found = figures(run("settle", "--phase", "2", "--wave", settle_wave(tmp_path / "w.txt")))
    assert found["cm_error_mv"] == pytest.approx(6.0, abs=1e-3)


def test_settle_common_mode_needs_a_phase_before(tmp_path):
    path = settle_wave(tmp_path / "w.txt")
    with open(path) as handle:
        lines = handle.read().splitlines()
    kept = [lines[0]] + [line for line in lines[1:]
                         if float(line.split()[0]) > phi1_phase(1)[0]]
    with open(path, "w") as handle:
        handle.write("\n".join(kept) + "\n")
    result = run("settle", "--phase", "1", "--wave", path)
    assert_fails(result)
    assert "no complete phi2 phase before" in result.stderr


def test_settle_tolerance_resolves_edge_choices():
    right = settle_answer(80 * NS)
    wrong = [settle_answer(80 * NS + EDGE / 2),   # timed from the start of the phi2 edge
             settle_answer(83 * NS),              # timed from the phi1 fall
             right * 2, right / 2]
    for value in wrong:
        assert value != pytest.approx(right, rel=0.01)


def test_settle_falling_step_has_same_magnitude(tmp_path):
    path = settle_wave(tmp_path / "w.txt", start_level=0.8, final_level=-0.8)
    found = figures(run("settle", "--phase", "2", "--wave", path))
    assert found["error_mv"] == pytest.approx(settle_answer(80 * NS), rel=0.01)


def test_settle_swapped_clocks_fail(tmp_path):
    assert_fails(run("settle", "--phase", "2", "--wave", settle_wave(tmp_path / "w.txt", swap=True)))


@pytest.mark.parametrize("hold", [60 * NS, 900 * NS])
def test_settle_short_phase_fails(tmp_path, hold):
    assert_fails(run("settle", "--phase", "2", "--wave", settle_wave(tmp_path / "w.txt", hold=hold)))


def test_settle_unfinished_phase_fails(tmp_path):
    path = settle_wave(tmp_path / "w.txt", stop_after=-200 * NS)
    assert_fails(run("settle", "--phase", "2", "--wave", path))


def test_settle_missing_phase_fails(tmp_path):
    assert_fails(run("settle", "--phase", "3", "--wave", settle_wave(tmp_path / "w.txt")))


# samples

SLOPE = 1e6


def staircase_wave(path, entries, full_scale_clip=None, drop_first_phi1=False, swap=False,
                   drop=None, gain_change=20 * NS):
    count = len(entries)
    phi1 = [phi1_phase(k) for k in range(count)]
    phi2 = [phi2_phase(k) for k in range(count)]
    time = grid(count * PERIOD, [fall50(p) for p in phi1] + [rise50(p) for p in phi2])

    ind = constant(time, 0.0)
    gain_points = [(0.0, VDD if entries[0][0] == 4 else 0.0)]
    out_points = [(0.0, 0.0)]
    for k, (gain, vin, error) in enumerate(entries):
        base = k * PERIOD
        window = (time >= base) & (time < base + PERIOD)
        ind[window] = vin + SLOPE * (time[window] - fall50(phi1[k]))

        if k:
            gain_points += [(base + gain_change, gain_points[-1][1]),
                            (base + gain_change + EDGE, VDD if gain == 4 else 0.0)]

        value = gain * vin + error
        if full_scale_clip is not None:
            value = max(-full_scale_clip, min(full_scale_clip, value))
        out_points += [(rise50(phi2[k]), 0.0), (rise50(phi2[k]) + 10 * NS, value),
                       (fall50(phi2[k]) - EDGE, value), (fall50(phi2[k]) + EDGE, 0.0)]

    if drop_first_phi1:
        phi1 = phi1[1:]
    first, second = clock(phi1), clock(phi2)
    if swap:
        first, second = second, first
    columns = {"ind": ind, "outd": pwl(out_points, time),
               "phi1p": pwl(first, time), "phi2p": pwl(second, time),
               "g4": pwl(gain_points, time), "supply": constant(time, VDD)}
    if drop:
        del columns[drop]
    return write_wave(path, time, columns)


def test_samples_known_answer(tmp_path):
    entries = [(1, 0.30, 0.5e-3), (4, 0.10, -3.0e-3), (4, -0.15, 1.0e-3), (1, -0.60, -0.2e-3)]
    result = run("samples", "--wave", staircase_wave(tmp_path / "w.txt", entries))
    found = figures(result)
    assert found["error_mv"] == pytest.approx(3.0, abs=1e-3)
    assert found["samples"] == 4
    assert "overrange_mv" not in found
    gains = re.findall(r"^# sample \d+ at \S+ s: x(\d)", result.stdout, re.MULTILINE)
    assert gains == ["1", "4", "4", "1"]


@pytest.mark.parametrize("errors", [(1e-3, 3e-3), (3e-3, 1e-3), (-3e-3, 1e-3), (1e-3, -3e-3)])
def test_samples_worst_in_either_order(tmp_path, errors):
    entries = [(4, 0.05, errors[0]), (4, -0.12, errors[1])]
    found = figures(run("samples", "--wave", staircase_wave(tmp_path / "w.txt", entries)))
    assert found["error_mv"] == pytest.approx(3.0, abs=1e-3)


def test_samples_gain_read_at_sampling_instant(tmp_path):
    # gain4 moves during the phi2 phase before each sample, so only its level at the phi1
    # fall gives the right gain
    entries = [(1, 0.30, 0.5e-3), (4, 0.10, 1.0e-3), (1, -0.20, 2.0e-3), (4, -0.15, 1.5e-3)]
    path = staircase_wave(tmp_path / "w.txt", entries, gain_change=-60 * NS)
    found = figures(run("samples", "--wave", path))
    assert found["error_mv"] == pytest.approx(2.0, abs=1e-3)


def test_samples_overrange_apart(tmp_path):
    entries = [(4, 0.10, 1e-3), (4, 0.30, 0.0), (4, -0.05, -2e-3)]
    path = staircase_wave(tmp_path / "w.txt", entries, full_scale_clip=0.95)
    found = figures(run("samples", "--wave", path))
    assert found["error_mv"] == pytest.approx(2.0, abs=1e-3)
    assert found["overrange_mv"] == pytest.approx(250.0, abs=1e-2)
    assert found["samples"] == 2


def test_samples_full_scale_margin(tmp_path):
    entries = [(4, 0.200125, 2e-3), (4, 0.200375, 5e-3)]
    found = figures(run("samples", "--wave", staircase_wave(tmp_path / "w.txt", entries)))
    assert found["error_mv"] == pytest.approx(2.0, abs=1e-3)
    assert found["overrange_mv"] == pytest.approx(5.0, abs=1e-3)
    found = figures(run("samples", "--full-scale", "0.9", "--wave", str(tmp_path / "w.txt")))
    assert found["error_mv"] == pytest.approx(5.0, abs=1e-3)


def test_samples_from(tmp_path):
    entries = [(4, 0.1, 40e-3), (4, 0.1, 1e-3), (4, 0.1, 2e-3)]
    path = staircase_wave(tmp_path / "w.txt", entries)
    assert figures(run("samples", "--wave", path))["error_mv"] == pytest.approx(40.0, abs=1e-3)
    start = fall50(phi1_phase(1)) - 0.1 * NS
    found = figures(run("samples", "--from", f"{start:.6e}", "--wave", path))
    assert found["error_mv"] == pytest.approx(2.0, abs=1e-3)
    assert found["samples"] == 2


def test_samples_need_a_phi1_phase_before(tmp_path):
    entries = [(4, 0.1, 40e-3), (4, 0.1, 1e-3), (4, 0.1, 2e-3)]
    path = staircase_wave(tmp_path / "w.txt", entries, drop_first_phi1=True)
    found = figures(run("samples", "--wave", path))
    assert found["error_mv"] == pytest.approx(2.0, abs=1e-3)
    assert found["samples"] == 2


def test_samples_none_in_range_fails(tmp_path):
    entries = [(4, 0.3, 0.0), (4, -0.4, 0.0)]
    assert_fails(run("samples", "--wave", staircase_wave(tmp_path / "w.txt", entries)))


def test_samples_swapped_clocks_change_the_answer(tmp_path):
    entries = [(4, 0.05, 1e-3), (4, -0.12, 3e-3), (1, 0.2, 1e-3)]
    result = run("samples", "--wave", staircase_wave(tmp_path / "w.txt", entries, swap=True))
    assert result.returncode != 0 or figures(result)["error_mv"] != pytest.approx(3.0, abs=0.5)


# distance of inner nodes from their steady value

def node_wave(path, nodes, periods=6):
    # nodes: {name: (steady, first distance, ratio per period)}; each node is
    # at steady + distance * ratio**k late in phi1 of period k, and is pulled
    # 0.3 V off in every phi2 phase, where it must not be read
    entries = [(4, 0.1, 1e-3)] * periods
    staircase_wave(path, entries)
    wave = np.loadtxt(path, skiprows=1)
    with open(path) as handle:
        names = handle.readline().split()
    time = wave[:, 0]
    columns = {name: wave[:, index] for index, name in enumerate(names) if name != "time"}
    for name, (steady, distance, ratio) in nodes.items():
        points = []
        for k in range(periods):
            level = steady + distance * ratio ** k
            start, stop = phi2_phase(k)
            points += [(k * PERIOD, level), (start, level), (start + 5 * NS, steady + 0.3),
                       (stop, steady + 0.3), (stop + 2 * EDGE, steady)]
        columns[name] = pwl(points, time)
    return write_wave(path, time, columns)


def test_node_distance_known_answer(tmp_path):
    path = node_wave(tmp_path / "w.txt", {"gnp": (1.0, 8e-3, 0.5), "vcmfb": (0.76, -2e-3, 0.5)})
    result = run("samples", "--nodes", "gnp", "vcmfb", "--wave", path)
    found = figures(result)
    # last period k = 5: gnp is 8 mV * (1 - 1/32) from it in the first
    assert found["node_distance_mv"] == pytest.approx(8 * (1 - 1 / 32), abs=1e-3)
    assert "# vcmfb at most 1.9375 mV" in result.stdout


@pytest.mark.parametrize("order", [("gnp", "fnn"), ("fnn", "gnp")])
def test_node_distance_worst_in_either_order(tmp_path, order):
    path = node_wave(tmp_path / "w.txt", {"gnp": (1.0, 3e-3, 0.0), "fnn": (1.2, -6e-3, 0.0)})
    found = figures(run("samples", "--nodes", *order, "--wave", path))
    assert found["node_distance_mv"] == pytest.approx(6.0, abs=1e-3)


def test_node_distance_from(tmp_path):
    path = node_wave(tmp_path / "w.txt", {"snp": (0.3, 16e-3, 0.5)})
    start = fall50(phi1_phase(2)) - 2 * NS
    found = figures(run("samples", "--from", f"{start:.6e}", "--nodes", "snp", "--wave", path))
    assert found["node_distance_mv"] == pytest.approx(16 * (0.25 - 1 / 32), abs=1e-3)


def test_node_distance_needs_two_periods(tmp_path):
    path = node_wave(tmp_path / "w.txt", {"snp": (0.3, 16e-3, 0.5)})
    start = fall50(phi1_phase(5)) - 2 * NS
    assert_fails(run("samples", "--from", f"{start:.6e}", "--nodes", "snp", "--wave", path))


def test_node_distance_missing_node_fails(tmp_path):
    path = node_wave(tmp_path / "w.txt", {"gnp": (1.0, 8e-3, 0.5)})
    result = run("samples", "--nodes", "gnp", "gnn", "--wave", path)
    assert_fails(result)
    assert "gnn" in result.stderr


# offset

def offset_wave(path, offset, reset, count=3, drop=None):
    slope = 1e5
    phi1 = [phi1_phase(k) for k in range(count)]
    phi2 = [phi2_phase(k) for k in range(count)]
    early = [(start, end - 1 * NS) for start, end in phi1]
    time = grid(count * PERIOD, [fall50(p) for p in early])

    points = []
    for k in range(count):
        base = k * PERIOD
        level = reset if k == count - 1 else 5 * reset + 1e-3
        output = 4 * (offset if k == count - 1 else 3 * offset + 1e-3)
        instant = fall50(early[k])
        points += [(base + 2 * NS, level + slope * (base + 2 * NS - instant)),
                   (base + 99 * NS, level + slope * (base + 99 * NS - instant)),
                   (rise50(phi2[k]) + 10 * NS, output), (fall50(phi2[k]) - EDGE, output)]

    columns = {"outd": pwl(points, time), "phi1p": pwl(clock(phi1), time),
               "phi2p": pwl(clock(phi2), time), "p1e": pwl(clock(early), time),
               "supply": constant(time, VDD)}
    if drop:
        del columns[drop]
    return write_wave(path, time, columns)


@pytest.mark.parametrize("offset, reset", [(2.0e-3, 0.6e-3), (-1.5e-3, -0.4e-3)])
def test_offset_known_answer(tmp_path, offset, reset):
    found = figures(run("offset", "--wave", offset_wave(tmp_path / "w.txt", offset, reset)))
    assert found["input_mv"] == pytest.approx(offset * 1e3, abs=1e-4)
    assert found["reset_mv"] == pytest.approx(reset * 1e3, abs=1e-3)


def test_offset_without_p1e_fails(tmp_path):
    assert_fails(run("offset", "--wave", offset_wave(tmp_path / "w.txt", 2e-3, 0.6e-3, drop="p1e")))


# power

def spike_peak(k):
    return 10e-3 * (k + 1)


def power_wave(path, periods=8, sign=1.0, supply=1.71):
    phi1 = [phi1_phase(k) for k in range(periods)]
    stop = (periods - 1) * PERIOD + 150 * NS
    time = grid(stop)

    current = [(0.0, 10e-3), (2 * PERIOD - 1 * NS, 10e-3), (2 * PERIOD, 1e-3)]
    for k in range(2, periods):
        middle = k * PERIOD + 50 * NS
        current += [(middle - 2 * NS, 1e-3), (middle, 1e-3 + spike_peak(k)), (middle + 2 * NS, 1e-3)]
    current.append((stop, 1e-3))

    return write_wave(path, time, {
        "phi1p": pwl(clock(phi1), time), "supply": constant(time, supply),
        "ivdd": sign * pwl(current, time)})


def power_answer(periods, supply=1.71):
    charge = sum(spike_peak(k) * 4 * NS / 2 for k in periods)
    return supply * (1e-3 + charge / (len(periods) * PERIOD)) * 1e3


def test_power_known_answer(tmp_path):
    path = power_wave(tmp_path / "w.txt")
    found = figures(run("power", "--cycles", "5", "--wave", path))
    assert found["total_mw"] == pytest.approx(power_answer(range(2, 7)), rel=1e-4)
    found = figures(run("power", "--cycles", "2", "--wave", path))
    assert found["total_mw"] == pytest.approx(power_answer(range(5, 7)), rel=1e-4)


def test_power_answers_are_apart():
    assert power_answer(range(2, 7)) != pytest.approx(power_answer(range(3, 8)), rel=0.01)


def test_power_too_few_periods_fails(tmp_path):
    assert_fails(run("power", "--cycles", "5", "--wave", power_wave(tmp_path / "w.txt", periods=5)))


def test_power_wrong_sign_fails(tmp_path):
    assert_fails(run("power", "--wave", power_wave(tmp_path / "w.txt", sign=-1.0)))


# broken inputs

def valid_samples_file(tmp_path):
    return staircase_wave(tmp_path / "wave.txt", [(4, 0.1, 1e-3), (1, 0.2, 2e-3)])


def replace_row(number, text):
    def damage(lines):
        lines[number] = text
        return lines
    return damage


def garble_field(lines):
    fields = lines[40].split()
    fields[2] = "0.1x3"
    lines[40] = " ".join(fields)
    return lines


def short_row(lines):
    lines[40] = " ".join(lines[40].split()[:-1])
    return lines


def nan_row(lines):
    fields = lines[40].split()
    fields[2] = "nan"
    lines[40] = " ".join(fields)
    return lines


def blank_row(lines):
    lines.insert(40, "")
    return lines


def no_header(lines):
    return lines[1:]


def empty(lines):
    return []


def backwards(lines):
    lines[40], lines[41] = lines[41], lines[40]
    return lines


@pytest.mark.parametrize("damage", [garble_field, short_row, nan_row, blank_row, no_header,
                                    empty, backwards])
def test_damaged_file_fails(tmp_path, damage):
    path = valid_samples_file(tmp_path)
    with open(path) as handle:
        lines = handle.read().splitlines()
    assert figures(run("samples", "--wave", path))["samples"] == 2
    with open(path, "w") as handle:
        handle.write("\n".join(damage(lines)) + "\n")
    assert_fails(run("samples", "--wave", path))


@pytest.mark.parametrize("command, column", [("samples", "g4"), ("samples", "ind"),
                                             ("settle", "outd"), ("settle", "common"),
                                             ("offset", "p1e")])
def test_missing_column_fails(tmp_path, command, column):
    if command == "offset":
        path = offset_wave(tmp_path / "w.txt", 1e-3, 0.0, drop=column)
    elif command == "settle":
        path = settle_wave(tmp_path / "w.txt")
        with open(path) as handle:
            text = handle.read().replace(f" {column} ", " unknown ", 1)
        with open(path, "w") as handle:
            handle.write(text)
    else:
        path = staircase_wave(tmp_path / "w.txt", [(4, 0.1, 1e-3)], drop=column)
    extra = ["--phase", "2"] if command == "settle" else []
    result = run(command, *extra, "--wave", path)
    assert_fails(result)
    assert column in result.stderr


def test_missing_file_fails(tmp_path):
    assert_fails(run("samples", "--wave", str(tmp_path / "absent.txt")))


def test_flat_clocks_fail(tmp_path):
    time = grid(400 * NS)
    path = write_wave(tmp_path / "w.txt", time, {
        "ind": constant(time, 0.1), "outd": constant(time, 0.4), "phi1p": constant(time, 0.0),
        "phi2p": constant(time, 0.0), "g4": constant(time, VDD), "supply": constant(time, VDD)})
    assert_fails(run("samples", "--wave", path))


def test_wave_from_signoff_dir(tmp_path):
    valid_samples_file(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(run("samples", env=env))["samples"] == 2
    env.pop("SIGNOFF_DIR")
    assert_fails(run("samples", env=env))


# the format that ngspice writes

@pytest.mark.parametrize("digits", [None, 10])
def test_ngspice_wrdata(tmp_path, digits):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    # a local .spiceinit keeps one in HOME from changing the digits
    setup = "set num_threads=1\n" + (f"set numdgt={digits}\n" if digits else "")
    (tmp_path / ".spiceinit").write_text(setup)
    deck = os.path.join(CASES, "wrdata_sampler.sp")
    done = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    path = str(tmp_path / "wave.txt")

    with open(path) as handle:
        header = handle.readline().split()
        row = handle.readline().split()
    assert header == ["time", "ind", "outd", "phi1p", "phi2p", "g4", "supply", "p1e", "ivdd"]
    assert len(row[0].split("e")[0]) == (digits or 8) + 2

    # x4 of 0.1 V through a 20 ns RC, read 96.5 ns after the phi2 50 % point
    found = figures(run("samples", "--wave", path))
    assert found["error_mv"] == pytest.approx(0.4 * math.exp(-96.5 / 20) * 1e3, rel=0.01)
    assert found["samples"] == 6

    found = figures(run("power", "--wave", path))
    assert found["total_mw"] == pytest.approx(1.8, rel=1e-3)


# staircase plot

def test_plot_staircase(tmp_path):
    path = staircase_wave(tmp_path / "w.txt", [(1, 0.3, 1e-3), (4, 0.1, 1e-3), (4, 0.3, 0.0)],
                          full_scale_clip=0.95)
    out = tmp_path / "doc" / "staircase.png"
    plot = os.path.join(ROOT, "tools", "plot_staircase.py")
    done = subprocess.run([sys.executable, plot, "--wave", path, "--out", str(out)],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"

    done = subprocess.run([sys.executable, plot, "--wave", str(tmp_path / "absent.txt"),
                           "--out", str(tmp_path / "none.png")], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode != 0
    assert not (tmp_path / "none.png").exists()
