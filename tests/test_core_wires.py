import subprocess
import sys
from pathlib import Path

import pytest

from core_wires import WireError, core_nets, lump, subcircuit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "wires"
TOOL = ROOT / "tools" / "core_wires.py"


def pairs():
    _, nets = core_nets((CASES / "core_level.spice").read_text())
    return lump((CASES / "extracted.spice").read_text(), nets)


def test_core_level_nets():
    ports, nets = core_nets((CASES / "core_level.spice").read_text())
    assert ports == ["inp", "inn", "outp", "outn", "vdd", "vss"]
    assert {"fnp", "fnn"} <= nets
    assert "xota_tail" not in nets


def test_coupling_is_summed_in_either_order():
    assert pairs()[("fnp", "outp")] == pytest.approx(62.0e-15)


def test_inner_net_goes_to_vss_and_inner_pairs_drop():
    found = pairs()
    assert found[("fnp", "vss")] == pytest.approx(2e-15)
    assert not any(net.startswith("xota") for pair in found for net in pair)


def test_unit_suffix_is_read():
    assert pairs()[("outn", "vss")] == pytest.approx(40e-15)


def test_written_values_in_femtofarads():
    text, order = subcircuit(pairs(), ["inp", "inn", "outp", "outn", "vdd", "vss"])
    assert "fnp outp 62.00f" in text
    assert "outn vss 40.00f" in text
    # a capacitor that rounds to nothing is left out
    assert "fnn" not in text
    assert order[:2] == ["outp", "outn"]
    assert text.splitlines()[3].startswith(".subckt sespa_core_wires outp outn")


def test_garbled_capacitor_fails():
    _, nets = core_nets((CASES / "core_level.spice").read_text())
    with pytest.raises(WireError, match="not a capacitance"):
        lump("Cw0 fnp outp 6x1\n", nets)
    with pytest.raises(WireError, match="unread"):
        lump("Cw0 fnp outp\n", nets)


def test_no_capacitor_fails():
    _, nets = core_nets((CASES / "core_level.spice").read_text())
    with pytest.raises(WireError, match="no wiring capacitor"):
        lump("X0 a b c d nfet\n", nets)


def test_missing_core_level_fails():
    with pytest.raises(WireError, match="no .subckt sespa_core"):
        core_nets(".subckt other a b\n.ends\n")


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, TOOL, str(tmp_path / "absent.spice"),
                           str(CASES / "core_level.spice"), "--out", str(tmp_path / "w.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "w.spice").exists()
