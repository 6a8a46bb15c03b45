import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "sespa_noise.py")
CASES = os.path.join(ROOT, "tests", "cases", "noise")
HEADER = "celsius density output_rms reset_rms\n"
GOOD = HEADER + "27 7.85e-09 3.2e-4 8e-5\n"


def run(folder, text, devices=None, cells=None):
    if text is not None:
        (folder / "noise.txt").write_text(text)
    for name, given in (("noise_devices.txt", devices), ("cells.spice", cells)):
        if given is None:
            shutil.copy(os.path.join(CASES, name), folder / name)
        elif given is not False:
            (folder / name).write_text(given)
    result = subprocess.run([sys.executable, TOOL], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    found = {}
    for line in result.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, _, value = line.partition("=")
            found[name.strip()] = float(value)
    return result, found


def test_density_in_nanovolts(tmp_path):
    result, found = run(tmp_path, HEADER + "27 7.85e-09 3.2e-4 8e-5\n")
    assert result.returncode == 0, result.stderr
    assert found["input_1mhz_nv"] == pytest.approx(7.85, rel=1e-6)


def test_sampled_noise_known_answer(tmp_path):
    # 27 C: kT/2pF once per side is 2kT/2pF = 4.14e-9 V^2 (64.4 uV), the
    # amplifying phase (320 uV / 4)^2 = 6.4e-9 V^2, the reset (80 uV / 4)^2
    result, found = run(tmp_path, HEADER + "27 7.85e-09 3.2e-4 8e-5\n")
    kt = 1.380649e-23 * 300.15
    assert found["sampled_ktc_uv"] == pytest.approx(math.sqrt(2 * kt / 2e-12) * 1e6, rel=1e-4)
    assert found["sampled_ktc_uv"] == pytest.approx(64.4, abs=0.1)
    assert found["sampled_amplifying_uv"] == pytest.approx(80.0, rel=1e-4)
    assert found["sampled_reset_uv"] == pytest.approx(20.0, rel=1e-4)
    expected = math.sqrt(2 * kt / 2e-12 + (3.2e-4 / 4) ** 2 + (8e-5 / 4) ** 2)
    assert found["sampled_input_uv"] == pytest.approx(expected * 1e6, rel=1e-4)
    assert found["sampled_input_uv"] == pytest.approx(104.6, abs=0.2)


def test_each_share_moves_its_own_figure(tmp_path):
    _, cold = run(tmp_path, HEADER + "-40 7e-09 3.2e-4 8e-5\n")
    _, hot = run(tmp_path, HEADER + "85 7e-09 3.2e-4 8e-5\n")
    _, noisy = run(tmp_path, HEADER + "85 7e-09 6.4e-4 8e-5\n")
    _, reset = run(tmp_path, HEADER + "85 7e-09 3.2e-4 1.6e-4\n")
    assert cold["sampled_ktc_uv"] < hot["sampled_ktc_uv"]
    assert noisy["sampled_amplifying_uv"] == pytest.approx(2 * hot["sampled_amplifying_uv"])
    assert reset["sampled_reset_uv"] == pytest.approx(2 * hot["sampled_reset_uv"])
    assert cold["sampled_input_uv"] < hot["sampled_input_uv"] < reset["sampled_input_uv"] \
        < noisy["sampled_input_uv"]


@pytest.mark.parametrize("text", [
    None,
    "",
    "celsius density output_rms\n27 7.85e-09 3.2e-4\n",
    HEADER + "27 7.85e-O9 3.2e-4 8e-5\n",
    HEADER + "27 nan 3.2e-4 8e-5\n",
    HEADER + "27 -7.85e-09 3.2e-4 8e-5\n",
    HEADER + "27 7.85e-09 3.2e-4 0\n",
    HEADER + "27 7.85e-09 3.2e-4 8e-5\n27 7.85e-09 3.2e-4 8e-5\n",
])
def test_bad_noise_file_fails(tmp_path, text):
    result, found = run(tmp_path, text)
    assert result.returncode != 0
    assert not found


def share_lines(result):
    return [line for line in result.stdout.splitlines() if "of the noise power" in line]


def test_largest_shares_known_answer(tmp_path):
    # 0.4 uV of 0.5 uV total is 64 % of the power; the three fingers of one
    # device (0.2, 0.1 and 0.1 uV, one with drain and source swapped) together
    # 16 + 4 + 4 = 24 %
    result, _ = run(tmp_path, GOOD)
    assert result.returncode == 0, result.stderr
    lines = share_lines(result)
    assert "64.0 %" in lines[0] and "sespa_core X7 (extracted)" in lines[0]
    assert "24.0 %" in lines[1] and "3 fingers like sespa_core X3 (extracted)" in lines[1]
    assert "d=fnp g=inp s=tail" in lines[1] and "w=20 l=0.5" in lines[1]
    assert "sespa_bias xmp2 (schematic)" in lines[2]
    # parts of a device (.id, .1overf) and of a resistor (_thermal) are not devices
    assert len(lines) == 4


def test_largest_share_first_in_either_order(tmp_path):
    # X3 and X7 exchange their noise: the fingers (0.4, 0.1, 0.1 uV) now lead
    swapped = open(os.path.join(CASES, "noise_devices.txt")).read()
    swapped = swapped.replace("x3.", "x9.").replace("x7.", "x3.").replace("x9.", "x7.")
    swapped = swapped.replace("x3.msky130_fd_pr__pfet_01v8", "x3.msky130_fd_pr__nfet_01v8_lvt")
    swapped = swapped.replace("x7.msky130_fd_pr__nfet_01v8_lvt", "x7.msky130_fd_pr__pfet_01v8")
    result, _ = run(tmp_path, GOOD, devices=swapped)
    lines = share_lines(result)
    assert "72.0 %" in lines[0] and "3 fingers like sespa_core X3 (extracted)" in lines[0]
    assert "16.0 %" in lines[1] and "sespa_core X7 (extracted)" in lines[1]


@pytest.mark.parametrize("devices", [
    False,
    "onoise_spectrum = 5e-07\n",
    "onoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt = 3e-07\n",
    "onoise_spectrum = 5e-07\nonoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt = 3e-O7\n",
    "onoise_spectrum = 5e-07\nonoise.m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt\n",
])
def test_bad_device_noise_fails(tmp_path, devices):
    result, found = run(tmp_path, GOOD, devices=devices)
    assert result.returncode != 0
    assert not found


def test_missing_netlists_fail(tmp_path):
    result, found = run(tmp_path, GOOD, cells=False)
    assert result.returncode != 0
    assert not found
