import pytest

import datasheet_table

CASES = "tests/cases/datasheet"


def table(tmp_path, values=f"{CASES}/values.csv", views=("gain=model", "spread=schematic")):
    out = tmp_path / "table.rst"
    code = datasheet_table.main([values, "--config", f"{CASES}/rows.toml", "--view", *views,
                                 "--run", "a test", "--out", str(out)])
    return code, out.read_text() if out.exists() else ""


def entry(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.split("- ", 1)[1] if "- " in line else "" for line in lines[start + 1:start + 7]]


def test_least_typical_greatest_with_corners(tmp_path):
    code, text = table(tmp_path)
    assert code == 0
    assert entry(text, "gain") == ["74.25 (slow)", "80.5", "91 (fast)", "dB", "at least 70", "model"]


def test_statistic_rows_give_the_statistic_alone(tmp_path):
    code, text = table(tmp_path)
    assert entry(text, "spread")[:3] == ["", "1.5 (sigma of 30 samples)", ""]


def test_order_of_the_values_does_not_matter(tmp_path):
    swapped = tmp_path / "values.csv"
    lines = open(f"{CASES}/values.csv").read().splitlines()
    swapped.write_text("\n".join([lines[0], lines[3], lines[2], lines[1], lines[4]]) + "\n")
    code, text = table(tmp_path, values=str(swapped))
    assert entry(text, "gain")[:3] == ["74.25 (slow)", "80.5", "91 (fast)"]


@pytest.mark.parametrize("body", ["", "row,where,value\n",
                                  "row,where,value,unit,netlist\ngain,tt,high,dB,schematic\n",
                                  "row,where,value,unit,netlist\ngain,tt,nan,dB,schematic\n"])
def test_garbled_values_fail(tmp_path, body):
    bad = tmp_path / "bad.csv"
    bad.write_text(body)
    assert table(tmp_path, values=str(bad))[0] == 1


def test_missing_values_or_views_fail(tmp_path):
    assert table(tmp_path, values=str(tmp_path / "none.csv"))[0] == 1
    assert table(tmp_path, views=("gain=model",))[0] == 1
    assert table(tmp_path, views=("gain", "spread=schematic"))[0] == 1


def test_row_without_a_value_fails(tmp_path):
    partial = tmp_path / "values.csv"
    partial.write_text("\n".join(open(f"{CASES}/values.csv").read().splitlines()[:4]) + "\n")
    assert table(tmp_path, values=str(partial))[0] == 1
