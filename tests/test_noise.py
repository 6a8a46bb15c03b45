import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "sespa_noise.py")


def run(folder, text):
    if text is not None:
        (folder / "noise.txt").write_text(text)
    result = subprocess.run([sys.executable, TOOL], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    found = {}
    for line in result.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, _, value = line.partition("=")
            found[name.strip()] = float(value)
    return result, found


def test_density_in_nanovolts(tmp_path):
    result, found = run(tmp_path, "celsius density output_rms\n27 7.85e-09 3.2e-4\n")
    assert result.returncode == 0, result.stderr
    assert found["input_1mhz_nv"] == pytest.approx(7.85, rel=1e-6)


def test_sampled_noise_known_answer(tmp_path):
    # 27 C: 2kT/2pF = 4.14e-9, 2kT 3pF/(2pF)^2 = 6.22e-9, ota (320 uV / 4)^2 = 6.4e-9 V^2
    result, found = run(tmp_path, "celsius density output_rms\n27 7.85e-09 3.2e-4\n")
    kt = 1.380649e-23 * 300.15
    expected = math.sqrt(2 * kt / 2e-12 + 2 * kt * 3e-12 / 4e-24 + (3.2e-4 / 4) ** 2)
    assert found["sampled_input_uv"] == pytest.approx(expected * 1e6, rel=1e-4)
    assert found["sampled_input_uv"] == pytest.approx(129.5, abs=0.5)


def test_sampled_noise_grows_with_temperature_and_ota_noise(tmp_path):
    _, cold = run(tmp_path, "celsius density output_rms\n-40 7e-09 3.2e-4\n")
    _, hot = run(tmp_path, "celsius density output_rms\n85 7e-09 3.2e-4\n")
    _, noisy = run(tmp_path, "celsius density output_rms\n85 7e-09 6.4e-4\n")
    assert cold["sampled_input_uv"] < hot["sampled_input_uv"] < noisy["sampled_input_uv"]


@pytest.mark.parametrize("text", [
    None,
    "",
    "celsius density\n27 7.85e-09\n",
    "celsius density output_rms\n27 7.85e-O9 3.2e-4\n",
    "celsius density output_rms\n27 nan 3.2e-4\n",
    "celsius density output_rms\n27 -7.85e-09 3.2e-4\n",
    "celsius density output_rms\n27 7.85e-09 3.2e-4\n27 7.85e-09 3.2e-4\n",
])
def test_bad_noise_file_fails(tmp_path, text):
    result, found = run(tmp_path, text)
    assert result.returncode != 0
    assert not found
