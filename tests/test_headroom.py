import os
import shutil
import subprocess
import sys

import pytest

import sespa_headroom

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "sespa_headroom.py")
CASES = os.path.join(ROOT, "tests", "cases", "headroom")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
LEVELS = ["-0.8", "0", "0.8"]

NETLISTS = {
    "sespa_ota": ["XMSP fnp vpsrc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=240",
                  "XMKP snp vnsnk vss vss sky130_fd_pr__nfet_01v8 L=2 W=100"],
    "sespa_boost_ncas": ["XM2 fp snp tail vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4"],
    "sespa_boost_pcas": ["XM14 senta vpsrc vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2"],
    "sespa_bias": ["XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=1 W=3.2",
                   "XR1 rn vss vss sky130_fd_pr__res_high_po_0p35 L=24"],
}
DEVICES = ["xcore.xota.xmsp", "xcore.xota.xmkp", "xcore.xboostn.xm2", "xcore.xboostp.xm14",
           "xbias.xm0"]


def write_netlists(folder):
    for cell, lines in NETLISTS.items():
        (folder / f"{cell}.spice").write_text(f".subckt {cell} a b\n" + "\n".join(lines) + "\n.ends\n")


def write_table(folder, rows, header="level device id vds vdsat"):
    (folder / "headroom.txt").write_text(header + "\n" + "\n".join(rows) + "\n")


def plain_rows(margins=None):
    # 0.5 V of vds over 0.2 V of vdsat, unless a device and level are given
    # another vds; a pmos reads positive, as ngspice gives it
    margins = margins or {}
    rows = []
    for level in LEVELS:
        for device in DEVICES:
            vds = margins.get((device, level), 0.5)
            rows.append(f"{level} {device} 2.5e-05 {vds} 0.2")
    return rows


def run(folder):
    result = subprocess.run([sys.executable, TOOL, "--netlists", str(folder)], capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    figure = None
    for line in result.stdout.splitlines():
        if line.startswith("min_margin_mv ="):
            figure = float(line.split("=")[1])
    return result, figure


def test_least_margin_known_answer(tmp_path):
    write_netlists(tmp_path)
    write_table(tmp_path, plain_rows({("xcore.xota.xmsp", "0.8"): 0.27}))
    result, figure = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figure == pytest.approx(70.0, abs=0.01)
    assert "xcore.xota.xmsp at +0.8 V" in result.stdout


def test_worst_in_either_order(tmp_path):
    write_netlists(tmp_path)
    margins = {("xcore.xota.xmkp", "-0.8"): 0.23, ("xcore.xboostp.xm14", "0"): 0.26}
    rows = plain_rows(margins)
    write_table(tmp_path, rows)
    assert run(tmp_path)[1] == pytest.approx(30.0, abs=0.01)
    write_table(tmp_path, list(reversed(rows)))
    assert run(tmp_path)[1] == pytest.approx(30.0, abs=0.01)


def test_triode_and_backwards_devices_read_negative(tmp_path):
    write_netlists(tmp_path)
    write_table(tmp_path, plain_rows({("xcore.xboostp.xm14", "0"): 0.16,
                                      ("xbias.xm0", "0.8"): -0.3}))
    result, figure = run(tmp_path)
    assert figure == pytest.approx(-500.0, abs=0.01)
    assert "xbias.xm0 at +0.8 V" in result.stdout


def test_bsim4_senses_in_ngspice(tmp_path):
    # The margin takes ngspice's vds as the device's own, so check that
    # ngspice gives a forward pmos a positive vds and a backward one a
    # negative vds, on this machine's ngspice and models.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    with open(os.path.join(CASES, "senses.sp")) as handle:
        (tmp_path / "senses.sp").write_text(handle.read().replace("@LIB@", LIB))
    done = subprocess.run(["ngspice", "-b", "senses.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    lines = (tmp_path / "headroom.txt").read_text().splitlines()[1:]
    spare = {fields[1]: sespa_headroom.margin(float(fields[3]), float(fields[4]))
             for fields in (line.split() for line in lines)}
    assert len(spare) == 4
    assert spare["xforward"] > 1.0
    assert spare["xnmos"] > 1.0
    assert -0.1 < spare["xtriode"] < 0
    assert spare["xbackward"] < -0.7


@pytest.mark.parametrize("damage", ["missing_file", "header", "garbled", "nan", "missing_level",
                                    "repeated", "off_level", "unlisted_device", "stale_device",
                                    "no_netlists"])
def test_bad_tables_fail(tmp_path, damage):
    rows = plain_rows()
    if damage == "header":
        write_table(tmp_path, rows, "level device id vds")
    elif damage == "garbled":
        rows[3] = rows[3].replace("0.5", "O.5")
    elif damage == "nan":
        rows[3] = rows[3].replace("0.5", "nan")
    elif damage == "missing_level":
        rows = [row for row in rows if not row.startswith("0 ")]
    elif damage == "repeated":
        rows.append(rows[0])
    elif damage == "off_level":
        rows.append(rows[0].replace("-0.8", "0.4", 1))
    elif damage == "unlisted_device":
        rows = [row for row in rows if "xbias.xm0" not in row]
    elif damage == "stale_device":
        rows += [f"{level} xbias.xm99 1e-05 0.5 0.2" for level in LEVELS]
    if damage != "no_netlists":
        write_netlists(tmp_path)
    if damage not in ("missing_file", "header"):
        write_table(tmp_path, rows)
    result, figure = run(tmp_path)
    assert result.returncode != 0
    assert figure is None
