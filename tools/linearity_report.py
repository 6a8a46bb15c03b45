#!/usr/bin/env python3
"""SFDR of the real-number model over output amplitude and input frequency, as a report.

At each corner the model bench runs once with `signoff sim`, which fits the
model's terms from that corner's block runs, and the model it built is then
driven with coherently sampled sines in the x4 range.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import sespa_model as bench
import sespa_model_fit as fit
from sespa_measure import MeasureError
from sweep_report import ReportError, parse_sim, table

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/sespa.toml"
CORNERS = ["tt", "ss_hot"]
AMPLITUDES = [0.2, 0.4, 0.8, 1.2, 1.6]
CYCLES = [11, 101, 251, 401, 509]
SAMPLE_RATE = 5e6
OUT = ROOT / "build" / "linearity"
TERM = re.compile(r"^localparam real (\w+) = (\S+);$", re.MULTILINE)


def fit_corner(corner):
    """Run the model bench at a corner; return its run folder and printed figures."""
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(OUT / corner)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise ReportError("signoff is not installed") from None
    text = done.stdout + done.stderr
    (OUT / f"{corner}.log").write_text(" ".join(command) + "\n" + text)
    figures, _, _ = parse_sim(text, "model", corner)
    folder = OUT / corner / "spec" / "model" / corner / "model"
    if not (folder / "sespa_model.vvp").is_file():
        raise ReportError(f"model at {corner}: the bench built no model in {folder}")
    return folder, figures


def read_terms(folder):
    """The terms that the bench wrote for the model, in SystemVerilog units."""
    try:
        text = (folder / "sespa_model_terms.svh").read_text()
    except OSError as error:
        raise ReportError(f"cannot read the model's terms in {folder}: {error.strerror}") from None
    try:
        terms = {name: float(value) for name, value in TERM.findall(text)}
    except ValueError as error:
        raise ReportError(f"{folder / 'sespa_model_terms.svh'}: {error}") from None
    if not terms:
        raise ReportError(f"{folder / 'sespa_model_terms.svh'} holds no term")
    return terms


def one_sine(program, folder, amplitude, cycles):
    """SFDR in dB for an output of amplitude Vpp, or None and the reason."""
    try:
        path = bench.run_sine(program, folder, amplitude / 2, cycles,
                              name=f"sine_{amplitude:g}_{cycles}")
        value, _ = fit.sfdr(bench.read_sine(path, bench.SINE_SAMPLES), cycles)
        return value, None
    except (bench.BenchError, fit.FitError, MeasureError) as error:
        return None, str(error)


def corner_section(corner, outcome):
    lines = [corner, "-" * len(corner), ""]
    if isinstance(outcome, ReportError):
        return lines + [f"No figure: {outcome}", ""]
    figures, _, results = outcome
    lines += [f"The bench printed sfdr_db = {figures.get('sfdr_db', float('nan')):.2f}, "
              f"error_mv = {figures.get('error_mv', float('nan')):.4g} and "
              f"agreement_mv = {figures.get('agreement_mv', float('nan')):.4g}. "
              "SFDR in dB over output amplitude and input frequency:", ""]
    header = ["Output (Vpp)"] + [f"{cycles / bench.SINE_SAMPLES * SAMPLE_RATE / 1e3:.1f} kHz"
                                for cycles in CYCLES]
    rows = [[f"{amplitude:g}"] + ["no figure" if results[amplitude, cycles][0] is None
                                  else f"{results[amplitude, cycles][0]:.1f}" for cycles in CYCLES]
            for amplitude in AMPLITUDES]
    lines += table(header, rows) + [""]
    reasons = [f"- {amplitude:g} Vpp, {cycles} cycles: {reason}"
               for (amplitude, cycles), (_, reason) in results.items() if reason]
    return lines + (reasons + [""] if reasons else [])


# units of the terms in the include file
UNITS = [("GAIN_DB_", "dB/V^n"), ("GAIN_SPAN", "V"), ("BETA_", ""), ("TAU_", "ns"),
         ("DELAY_", "ns"), ("SHARE_", ""), ("SWING_", "V"), ("SLEW_", "V/ns"),
         ("DOUBLET_TAU", "ns"), ("DOUBLET_WEIGHT", "")]


def unit(name):
    return next((text for prefix, text in UNITS if name.startswith(prefix)), "")


def terms_section(outcomes):
    fitted = [(corner, outcome[1]) for corner, outcome in outcomes
              if not isinstance(outcome, ReportError)]
    if not fitted:
        return []
    names = list(fitted[0][1])
    rows = [[name, unit(name)] + [f"{terms.get(name, float('nan')):.5g}" for _, terms in fitted]
            for name in names]
    return (["Terms", "-----", "",
             "The terms of the model as the bench fitted them at each corner "
             "(``sespa_model_terms.svh`` in its run folder). GAIN_DB_n is the coefficient of "
             "the n-th power of the output level in the open-loop gain in dB.", ""]
            + table(["Term", "Unit"] + [corner for corner, _ in fitted], rows) + [""])


def revision():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                          capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def report(outcomes, source):
    lines = [
        ".. Generated by tools/linearity_report.py (make sfdr); do not edit.",
        "",
        "Linearity of the model",
        "======================",
        "",
        "These figures come from the real-number model in the x4 range, never from the "
        "transistors. At each corner the model bench ran once (``signoff sim "
        f"{CONFIG} model --corner CORNER``) on the sources of revision {source}, which fitted "
        "the model's terms from that corner's block runs on the extracted core, and the model "
        f"it built was driven with sines sampled coherently at {SAMPLE_RATE / 1e6:g} MS/s, "
        f"{bench.SINE_SAMPLES} samples each. The SFDR is taken from the largest spur outside DC "
        "and the input bin. Each amplifying phase settles long before phi2 falls, so the input "
        "frequency changes the figures little, and the spurs come from the open-loop gain's "
        "change over output level.",
        "",
    ]
    for corner, outcome in outcomes:
        lines += corner_section(corner, outcome)
    return "\n".join(lines + terms_section(outcomes))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)

    outcomes = []
    failed = []
    for corner in CORNERS:
        try:
            folder, figures = fit_corner(corner)
            terms = read_terms(folder)
        except ReportError as error:
            outcomes.append((corner, error))
            failed.append(corner)
            continue
        program = folder / "sespa_model.vvp"
        cases = [(amplitude, cycles) for amplitude in AMPLITUDES for cycles in CYCLES]
        with ThreadPoolExecutor(max_workers=2) as pool:
            values = list(pool.map(lambda case: one_sine(program, folder, *case), cases))
        results = dict(zip(cases, values))
        failed += [f"{corner} {amplitude:g} Vpp {cycles} cycles"
                   for (amplitude, cycles), (value, _) in results.items() if value is None]
        outcomes.append((corner, (figures, terms, results)))

    text = report(outcomes, revision())
    Path(args.out).write_text(text)
    print(text)
    if failed:
        print(f"linearity_report: no figure from {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
