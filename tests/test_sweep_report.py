from pathlib import Path

import pytest

import sweep_report
from sweep_report import ReportError, mismatch_report, parse_sim, row_bounds

CASES = Path(__file__).resolve().parent / "cases" / "sweep"


def read(name):
    return (CASES / name).read_text()


def test_corner_figures_and_rows():
    figures, spreads, rows = parse_sim(read("settle_corner.txt"), "settle", "ss_cold_rclow")
    assert figures["error_mv"] == pytest.approx(0.0002029)
    assert figures["error_45ns_mv"] == pytest.approx(0.0062493)
    assert spreads == {}
    assert rows["settle"].startswith("met on the schematic")


def test_other_corner_is_not_taken():
    with pytest.raises(ReportError, match="no figure printed"):
        parse_sim(read("settle_corner.txt"), "settle", "tt")


def test_mismatch_spread():
    figures, spreads, _ = parse_sim(read("settle_samples.txt"), "settle", "tt")
    assert figures["error_mv"] == pytest.approx(0.0014839)
    low, high, sigma = spreads["error_mv"]
    assert (low, high) == pytest.approx((0.0022717, 0.0044559))
    assert sigma == pytest.approx(0.00109)


def test_simulation_error_gives_no_figure():
    with pytest.raises(ReportError, match="unknown subckt"):
        parse_sim(read("dcgain_error.txt"), "dcgain", "ss_hot_rclow")


def test_garbled_spread_fails():
    text = "settle tt mismatch: error_mv=0.002..0.004(sigma\n"
    with pytest.raises(ReportError, match="unread mismatch figure"):
        parse_sim(text, "settle", "tt")


def test_garbled_value_fails():
    with pytest.raises(ReportError, match="not a number"):
        parse_sim("settle tt: error_mv=0.0.1\n", "settle", "tt")


def test_empty_output_fails():
    with pytest.raises(ReportError):
        parse_sim("", "settle", "tt")


def test_worst_follows_the_bound(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "a"\nfigure = "settle.error_mv"\nmax = 0.8\n'
                      '[[spec]]\nname = "b"\nfigure = "dcgain.min_db"\nmin = 74\n')
    directions = row_bounds(limits)
    assert directions == {"settle.error_mv": (None, 0.8), "dcgain.min_db": (74, None)}

    results = [(("settle", "tt"), ({}, {"error_mv": (0.3, 0.5, 0.1)}, {})),
               (("dcgain", "tt"), ({}, {"min_db": (76.0, 80.0, 1.0)}, {}))]
    text = mismatch_report(results, directions, 30)
    settle = next(line for line in text.splitlines() if line.startswith("settle.error_mv"))
    dcgain = next(line for line in text.splitlines() if line.startswith("dcgain.min_db"))
    assert settle.split()[4] == "0.5"
    assert dcgain.split()[4] == "76"

    # the same spreads with least and greatest swapped in magnitude
    results = [(("settle", "tt"), ({}, {"error_mv": (0.5, 0.9, 0.1)}, {})),
               (("dcgain", "tt"), ({}, {"min_db": (70.0, 76.0, 1.0)}, {}))]
    text = mismatch_report(results, directions, 30)
    assert "0.9" in next(line for line in text.splitlines() if line.startswith("settle."))
    assert next(line for line in text.splitlines()
                if line.startswith("dcgain.")).split()[4] == "70"


def test_failed_bench_is_recorded():
    results = [(("startup", "tt"), ReportError("startup at tt: no figure printed"))]
    text = mismatch_report(results, {}, 30)
    assert "startup" in text and "no figure printed" in text


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(OSError):
        row_bounds(tmp_path / "absent.toml")


def test_locked_config_names_exist():
    assert (sweep_report.ROOT / sweep_report.LOCKED_CONFIG).is_file()
    assert (sweep_report.ROOT / sweep_report.CROSSING_CORNERS).is_file()
    for config in sweep_report.CROSSING_BENCHES.values():
        assert (sweep_report.ROOT / config).is_file()


def test_spread_of_equal_samples_is_one_value():
    text = "settle tt mismatch: error_mv=0.002..0.004(sigma 0.001), op_time=2.1968e-06\n"
    _, spreads, _ = parse_sim(text, "settle", "tt")
    assert spreads["op_time"] == pytest.approx((2.1968e-06, 2.1968e-06, 0.0))
    assert spreads["error_mv"] == pytest.approx((0.002, 0.004, 0.001))


def test_spread_with_a_missing_sample_is_no_figure():
    text = "startup tt mismatch: error_mv=none, samples=6\n"
    _, spreads, _ = parse_sim(text, "startup", "tt")
    assert spreads["error_mv"] is None
    report = mismatch_report([(("startup", "tt"), ({}, spreads, {}))], {}, 30)
    assert "some sample printed no number" in report


def test_failed_sample_runs_fail():
    text = "dcgain tt mismatch: 3 of 30 runs failed: the post of bench dcgain exited with 1\n"
    with pytest.raises(ReportError, match="3 of 30 runs failed"):
        parse_sim(text, "dcgain", "tt")


def test_garbled_single_value_fails():
    with pytest.raises(ReportError, match="unread mismatch figure"):
        parse_sim("settle tt mismatch: samples=6x\n", "settle", "tt")


def test_two_sided_bound_takes_the_nearer_end(tmp_path):
    project = tmp_path / "project.toml"
    project.write_text('[[spec]]\nname = "c"\nfigure = "settle.cm_error_mv"\nmin = -20\nmax = 20\n')
    bounds = row_bounds(project)
    assert bounds == {"settle.cm_error_mv": (-20, 20)}
    for spread, worst, within in (((-32.9, 11.1, 9.5), "-32.9", "no"),
                                  ((-11.1, 32.9, 9.5), "32.9", "no"),
                                  ((-5.0, 3.0, 2.0), "-5", "yes")):
        text = mismatch_report([(("settle", "tt"), ({}, {"cm_error_mv": spread}, {}))], bounds, 30)
        line = next(line for line in text.splitlines() if line.startswith("settle.cm_error_mv"))
        assert line.split()[4] == worst
        assert line.split()[-1] == within
    assert "offset of the CMFB" in text


def test_tighter_of_two_rows_bounds_a_figure(tmp_path):
    locked = tmp_path / "locked.toml"
    locked.write_text('[[spec]]\nname = "a"\nfigure = "settle.error_mv"\nmax = 0.8\n')
    project = tmp_path / "project.toml"
    project.write_text('[[spec]]\nname = "b"\nfigure = "settle.error_mv"\nmax = 0.4\n')
    assert row_bounds(locked, project) == {"settle.error_mv": (None, 0.4)}
    assert row_bounds(project, locked) == {"settle.error_mv": (None, 0.4)}


def test_kept_log_of_another_command_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep_report, "ROOT", tmp_path)
    log = sweep_report.sim_log("settle", "tt")
    log.parent.mkdir(parents=True)
    command = " ".join(sweep_report.sim_command("signoff/sespa.toml", "settle", "tt"))
    assert command.startswith("signoff sim signoff/sespa.toml settle --corner tt --out ")
    log.write_text(command + "\nsettle tt: error_mv=0.1\n")
    with pytest.raises(ReportError, match="another command"):
        sweep_report.kept_sim("signoff/sespa.toml", "settle", "tt", 30)
    assert "error_mv=0.1" in sweep_report.kept_sim("signoff/sespa.toml", "settle", "tt")
    with pytest.raises(ReportError, match="cannot read"):
        sweep_report.kept_sim("signoff/sespa.toml", "startup", "tt")
