#!/usr/bin/env python3
"""Run benches with `signoff sim` outside sign-off and write their figures as a table.

crossings: each block's shortest bench once at the corners of bench/crossings.toml
that the locked configuration does not hold. mismatch: settle, dcgain and startup
over fixed-seed mismatch samples at tt.
"""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

CROSSING_CORNERS = "bench/crossing_corners.toml"
# each bench with the configuration that holds it, at the crossing corners
CROSSING_BENCHES = {
    "settle": "bench/crossings.toml",
    "stair": "bench/crossings.toml",
    "loop": "bench/crossings.toml",
    "cmfb": "bench/crossings.toml",
    "boost": "bench/crossings.toml",
    "dcgain": "bench/crossings.toml",
    "noise": "bench/crossings.toml",
    "headroom": "bench/crossings_leaves.toml",
}
LOCKED_CONFIG = "signoff/sespa.toml"
MISMATCH_BENCHES = ["settle", "dcgain", "startup"]
MISMATCH_SAMPLES = 30

FIGURES = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<body>.*)$")
SPREAD = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+) mismatch: (?P<body>.*)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<rest>.*)$")
VALUE = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
FAILED_RUNS = re.compile(r"^\d+ of \d+ runs failed: ")
RANGE = re.compile(r"^(?P<name>\w+)=(?P<low>\S+?)\.\.(?P<high>\S+?)\(sigma (?P<sigma>\S+)\)$")


class ReportError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None


def split_figures(body):
    # figures are separated by ", " and a value never holds a space
    return [field.strip() for field in body.split(", ") if field.strip()]


def parse_sim(text, bench, corner):
    """Figures, mismatch spreads and row verdicts that one `signoff sim` printed."""
    figures = {}
    spreads = {}
    rows = {}
    errors = []
    for line in text.splitlines():
        spread = SPREAD.match(line)
        if spread and (spread["bench"], spread["corner"]) == (bench, corner):
            if FAILED_RUNS.match(spread["body"]):
                raise ReportError(f"{bench} at {corner}: {spread['body']}")
            for field in split_figures(spread["body"]):
                found = RANGE.match(field)
                if found:
                    where = f"{bench} at {corner}, {found['name']}"
                    spreads[found["name"]] = tuple(number(found[key], where)
                                                   for key in ("low", "high", "sigma"))
                    continue
                # one value for every sample, or none where some sample printed no number
                found = VALUE.match(field)
                if not found:
                    raise ReportError(f"{bench} at {corner}: unread mismatch figure '{field}'")
                if found["value"] == "none":
                    spreads[found["name"]] = None
                else:
                    try:
                        value = float(found["value"])
                    except ValueError:
                        raise ReportError(
                            f"{bench} at {corner}: unread mismatch figure '{field}'") from None
                    spreads[found["name"]] = (value, value, 0.0)
            continue
        figure = FIGURES.match(line)
        if figure and (figure["bench"], figure["corner"]) == (bench, corner):
            fields = split_figures(figure["body"])
            if not all(VALUE.match(field) for field in fields):
                errors.append(figure["body"])
                continue
            for field in fields:
                found = VALUE.match(field)
                figures[found["name"]] = number(found["value"], f"{bench} at {corner}")
            continue
        row = ROW.match(line)
        if row:
            rows[row["row"]] = f"{row['status']}: {row['rest']}"
    if not figures and not spreads:
        reason = errors[0] if errors else "no figure printed"
        raise ReportError(f"{bench} at {corner}: {reason}")
    return figures, spreads, rows


def row_bounds(*paths):
    """Figure name -> (least, greatest) allowed, None where a side is open, from the
    [[spec]] rows of the locked limits and of the project's configuration."""
    bounds = {}
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for spec in config.get("spec", []):
            if "min" not in spec and "max" not in spec:
                continue
            low, high = bounds.get(spec["figure"], (None, None))
            if "min" in spec:
                low = spec["min"] if low is None else max(low, spec["min"])
            if "max" in spec:
                high = spec["max"] if high is None else min(high, spec["max"])
            bounds[spec["figure"]] = (low, high)
    return bounds


def worst_of(low, high, bound):
    """The end of a spread that lies nearer its bound, or beyond it."""
    least, greatest = bound
    if least is None:
        return high
    if greatest is None:
        return low
    return low if low - least < greatest - high else high


def bound_text(bound):
    least, greatest = bound
    if least is None:
        return f"at most {greatest:g}"
    if greatest is None:
        return f"at least {least:g}"
    return f"within {least:g} to {greatest:g}"


def sim_command(config, bench, corner, samples=None):
    # a run folder for each job, so that the same bench at two corners can run
    # side by side
    out = f"build/sweep/runs/{Path(config).stem}.{bench}.{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", out]
    if samples:
        command += ["--samples", str(samples)]
    return command


def sim_log(bench, corner):
    return ROOT / "build" / "sweep" / f"{bench}.{corner}.log"


def run_sim(config, bench, corner, samples=None):
    command = sim_command(config, bench, corner, samples)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise ReportError("signoff is not installed") from None
    text = done.stdout + done.stderr
    # what signoff printed, kept beside the report's figures
    log = sim_log(bench, corner)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(" ".join(command) + "\n" + text)
    return text


def kept_sim(config, bench, corner, samples=None):
    """What an earlier run_sim of the same command printed, from its log."""
    log = sim_log(bench, corner)
    try:
        first, _, text = log.read_text().partition("\n")
    except OSError as error:
        raise ReportError(f"{bench} at {corner}: cannot read {log}: {error.strerror}") from None
    if first != " ".join(sim_command(config, bench, corner, samples)):
        raise ReportError(f"{bench} at {corner}: {log} holds another command: {first}")
    return text


def crossing_corners(config):
    with open(ROOT / config, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle).get("corner", [])]


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)), rule]
    lines += ["  ".join(f"{str(cell):<{width}}" for cell, width in zip(row, widths)) for row in rows]
    lines.append(rule)
    return lines


def crossings_report(results, corners):
    lines = [
        ".. Generated by tools/sweep_report.py (make crossings); do not edit.",
        "",
        "Crossings",
        "=========",
        "",
        "Each block's shortest bench was run once with ``signoff sim`` at the crossings of "
        "the specification's ranges that the locked corners do not hold, on the netlists of "
        "their configuration: every leaf extracted for the whole-amplifier benches, and "
        "for headroom the leaf schematics with the leaves' extracted wiring (its "
        "configuration probes devices by name). The corners are those of "
        "bench/crossing_corners.toml: " + ", ".join(corners) + ".",
        "",
    ]
    rows = []
    for (bench, corner), outcome in results:
        if isinstance(outcome, ReportError):
            rows.append((bench, corner, "no figure", str(outcome).replace("\n", " ")))
            continue
        figures, _, verdicts = outcome
        values = ", ".join(f"{name} {value:.4g}" for name, value in figures.items()
                           if not name.startswith("op_"))
        rows.append((bench, corner, values or "none", "; ".join(
            f"{row} {verdict.split(':')[0]}" for row, verdict in verdicts.items()) or "no row"))
    lines += table(["Bench", "Corner", "Figures", "Rows"], rows)
    return "\n".join(lines) + "\n"


# what a spread holds besides the figure's own scatter, where that bears on its bound
MISMATCH_NOTES = {
    "startup.error_mv": "startup.error_mv is the sample error against gain times the sampled "
                        "input, so under mismatch it holds the sample's output offset, four "
                        "times the input-referred offset that the offset row judges over the "
                        "same samples. The startup row is locked without mismatch samples.",
    "settle.cm_error_mv": "settle.cm_error_mv is judged by the project's cm_error row at the "
                          "corners without mismatch; under mismatch it also holds the offset "
                          "of the CMFB and of the sinks it steers.",
}


def mismatch_report(results, bounds, samples):
    lines = [
        ".. Generated by tools/sweep_report.py (make mismatch); do not edit.",
        "",
        "Mismatch",
        "========",
        "",
        f"Each bench was run with ``signoff sim`` over {samples} fixed-seed mismatch samples "
        "at tt, on the netlists of the sign-off configuration (every leaf extracted). "
        "The worst sample is the one nearer the bound of the row that judges the figure "
        "(locked or the project's), and the last column says whether every sample is within "
        "it.",
        "",
    ]
    rows = []
    notes = []
    for (bench, _), outcome in results:
        if isinstance(outcome, ReportError):
            rows.append((bench, "no figure", "", "", "", str(outcome), ""))
            continue
        _, spreads, _ = outcome
        if not spreads:
            rows.append((bench, "no figure", "", "", "", "no mismatch spread printed", ""))
            continue
        for name, spread in spreads.items():
            if name.startswith("op_"):
                continue
            figure = f"{bench}.{name}"
            if spread is None:
                rows.append((figure, "no figure", "", "", "", "some sample printed no number", ""))
                continue
            low, high, sigma = spread
            bound = bounds.get(figure)
            if bound is None:
                rows.append((figure, f"{low:.4g}", f"{high:.4g}", f"{sigma:.3g}", "",
                             "no row", ""))
                continue
            least, greatest = bound
            within = (least is None or low >= least) and (greatest is None or high <= greatest)
            rows.append((figure, f"{low:.4g}", f"{high:.4g}", f"{sigma:.3g}",
                         f"{worst_of(low, high, bound):.4g}", bound_text(bound),
                         "yes" if within else "no"))
            if figure in MISMATCH_NOTES:
                notes.append(MISMATCH_NOTES[figure])
    lines += table(["Figure", "Least", "Greatest", "Sigma", "Worst", "Bound", "Within"], rows)
    if notes:
        lines += [""] + [f"- {note}" for note in notes]
    return "\n".join(lines) + "\n"


def collect(jobs, workers, sim=run_sim):
    """Jobs of one bench run in turn, because a bench's run folder is emptied by each run."""
    by_bench = {}
    for job in jobs:
        by_bench.setdefault(job[1], []).append(job)

    def one_bench(bench_jobs):
        results = []
        for config, bench, corner, samples in bench_jobs:
            try:
                text = sim(config, bench, corner, samples)
                results.append(((bench, corner), parse_sim(text, bench, corner)))
            except ReportError as error:
                results.append(((bench, corner), error))
        return results

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return [result for results in pool.map(one_bench, by_bench.values()) for result in results]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["crossings", "mismatch"])
    parser.add_argument("--out", required=True)
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--from-logs", action="store_true",
                        help="report again from the logs that the last run kept in build/sweep")
    args = parser.parse_args(argv)
    sim = kept_sim if args.from_logs else run_sim

    if args.kind == "crossings":
        corners = crossing_corners(CROSSING_CORNERS)
        if not corners:
            print(f"sweep_report: {CROSSING_CORNERS} holds no corner", file=sys.stderr)
            return 1
        jobs = [(config, bench, corner, None)
                for corner in corners for bench, config in CROSSING_BENCHES.items()]
        results = collect(jobs, args.workers, sim)
        text = crossings_report(results, corners)
    else:
        jobs = [(LOCKED_CONFIG, bench, "tt", MISMATCH_SAMPLES) for bench in MISMATCH_BENCHES]
        results = collect(jobs, 1, sim)
        text = mismatch_report(results, row_bounds(ROOT / "signoff/sespa.limits.toml",
                                                   ROOT / LOCKED_CONFIG), MISMATCH_SAMPLES)

    Path(args.out).write_text(text)
    failed = [f"{bench} at {corner}" for (bench, corner), outcome in results
              if isinstance(outcome, ReportError)
              or (args.kind == "mismatch" and (not outcome[1] or None in outcome[1].values()))]
    print(text)
    if failed:
        print(f"sweep_report: no figure from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
