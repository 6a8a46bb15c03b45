#!/usr/bin/env python3
"""The model bench: block runs on the transistors, the model's terms, and the model against the x4 step."""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import sespa_model_fit as fit
from sespa_levels import LevelError, read_levels
from sespa_loop import PROBE_COLUMNS, LoopError, margins, read_record, tian_loop_gain
from sespa_measure import FINAL_HOLD, MeasureError, read_wave
from sespa_table import read_table

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCES = [ROOT / "model" / "sespa_model.sv", ROOT / "model" / "sespa_model_tb.sv"]

# decks and the file each must write, started in this order, two at once;
# the open-loop deck goes first, because its operating points take longest
# at the cold corner
DECKS = {
    "open": ("bench/model_open.sp", "levels.txt"),
    "steps": ("bench/model_steps.sp", "steps.txt"),
    "settle": ("bench/settle.sp", "wave.txt"),
}
SIMULATORS = 2

# output levels of bench/model_open.sp
GAIN_LEVELS = [round(-0.8 + 0.2 * index, 1) for index in range(9)]

# settle row: x4, -0.2 V then +0.2 V of input, the step phase held 1.1 us
SETTLE_PHASE = 12
STEP_INPUTS = (-0.2, 0.2)
STEP_HOLD = 1000.0
# the row's instant first, then those that still tell the two apart
INSTANTS = {"80ns": 80e-9, "20ns": 20e-9, "30ns": 30e-9, "45ns": 45e-9}
# instants where the step is still settling, judged relative to the transistors
RELATIVE_INSTANTS = ("30ns", "45ns")

# phases of bench/model_steps.sp, counted from 0
X4_LARGE = 4
X4_SMALL = (6, 7, 8)
X1_SMALL = (9, 10, 11)
X1_LARGE = 13
X4_LOW, X4_HIGH = 15, 17
STEPS_PHASES = 18

# sine of the sfdr row: x4, 1.6 Vpp differential output
GAIN_X4 = 4
GAIN_X1 = 1
SINE_OUTPUT = 0.8
SINE_SAMPLES = 1024
SINE_CYCLES = 101
SINE_WARMUP = 4

# ngspice in batch mode exits 0 after most errors, failed measures included
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|\sfailed!", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    pass


# decks on the netlists that signoff wrote

def cell_names(netlist):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from None
    return {name.lower() for name in SUBCIRCUIT.findall(text)}


def inline(path, cells, lines, seen=()):
    """The lines of a deck with its includes read in place and its own copies of cells dropped."""
    path = Path(path) if Path(path).is_absolute() else ROOT / path
    if path in seen:
        raise BenchError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    dropping = False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if dropping:
            dropping = keyword != ".ends"
            continue
        if keyword == ".include":
            if len(words) != 2:
                raise BenchError(f"{path}: unread include line '{line.strip()}'")
            inline(words[1].strip("\"'"), cells, lines, (*seen, path))
        elif keyword == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            dropping = True
        else:
            lines.append(line)
    return lines


def assemble(deck, header, netlist):
    lines = inline(deck, cell_names(netlist), [])
    if not lines:
        raise BenchError(f"{deck} is empty")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def run_deck(name, folder, header, netlist):
    deck, product = DECKS[name]
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / product).unlink(missing_ok=True)
    (folder / "run.sp").write_text(assemble(deck, header, netlist))
    # two files, because the streams interleave in the middle of lines
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as errors:
        try:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                  stderr=errors)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed") from None
    if done.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {done.returncode} (see {folder})")
    for log in ("run.log", "run.err"):
        failure = log_failure((folder / log).read_text(errors="replace"))
        if failure:
            raise BenchError(f"{deck}: {failure} (see {folder / log})")
    if not (folder / product).is_file():
        raise BenchError(f"{deck} wrote no {product} (see {folder / 'run.log'})")
    return folder


def log_failure(text):
    """The first line of an ngspice log that reports an error, or None."""
    for line in text.replace("\r", "\n").splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def run_decks(folder, header, netlist):
    with ThreadPoolExecutor(max_workers=SIMULATORS) as pool:
        folders = pool.map(lambda name: run_deck(name, folder, header, netlist), DECKS)
        return dict(zip(DECKS, folders))


# terms of the model

def fit_terms(levels_path, loop_path, steps_path):
    try:
        levels, _ = read_levels(levels_path, GAIN_LEVELS)
        record = read_record(loop_path, PROBE_COLUMNS)
        low_db, crossings = margins(record)
        loop_gain = tian_loop_gain(record)[0]
    except (LevelError, LoopError) as error:
        raise BenchError(str(error)) from None

    terms = {}
    coefficients, low, high = fit.gain_polynomial(levels)
    if -low != high:
        raise BenchError(f"the gain levels span {low:+.2f} V to {high:+.2f} V, not a symmetric range")
    terms["GAIN_SPAN"] = high
    terms.update({f"GAIN_DB_{order}": value for order, value in enumerate(coefficients)})
    terms["BETA_X4"] = fit.feedback_factor(loop_gain, levels[0.0])
    # Cs + Cf is the whole array in both ranges, so the feedback factor
    # scales with Cf, that is with 1 / (1 + gain)
    terms["BETA_X1"] = terms["BETA_X4"] * (1 + GAIN_X4) / (1 + GAIN_X1)

    steps = read_wave(steps_path)
    phases = fit.amplifying_phases(steps)
    if len(phases) != STEPS_PHASES:
        raise BenchError(f"{steps_path}: {len(phases)} phi2 phases, {STEPS_PHASES} expected")
    ranges = {index: phases[index].x4 for index in (X4_LARGE, *X4_SMALL, X4_LOW, X4_HIGH)}
    ranges.update({index: not phases[index].x4 for index in (*X1_SMALL, X1_LARGE)})
    wrong = [index for index, right in ranges.items() if not right]
    if wrong:
        raise BenchError(f"{steps_path}: phases {wrong} are in the other range")

    # the ideal output of each sample, from the input it holds when phi2 rises
    def target(index, gain):
        return gain * steps.at("ind", phases[index].start)

    for name, small in (("X4", X4_SMALL), ("X1", X1_SMALL)):
        tau, start_error = fit.time_constant(phases[small[0]])
        errors = [start_error] + [fit.amplitude(phases[index], tau) for index in small[1:]]
        share, delay = fit.share_and_delay(tau, [
            (error, phases[index].final, phases[index - 1].final)
            for error, index in zip(errors, small)])
        terms[f"TAU_{name}"] = tau
        terms[f"SHARE_{name}"] = share
        terms[f"DELAY_{name}"] = delay

    terms["SWING_LOW"] = fit.swing(phases[X4_LOW], target(X4_LOW, GAIN_X4))
    terms["SWING_HIGH"] = fit.swing(phases[X4_HIGH], target(X4_HIGH, GAIN_X4))
    terms["SLEW_X4"] = sum(fit.slew_rate(phases[index], terms["TAU_X4"], terms["DELAY_X4"],
                                         target(index, GAIN_X4))
                           for index in (X4_LOW, X4_HIGH)) / 2
    terms["SLEW_X1"] = fit.slew_rate(phases[X1_LARGE], terms["TAU_X1"], terms["DELAY_X1"],
                                     target(X1_LARGE, GAIN_X1))

    # The large step settles more slowly than the small ones once its slewing
    # is over; the model's time constant grows with the square of the output
    # level, by the term fitted from the large step between 20 ns and 45 ns.
    terms["LEVEL_SLOWING_X4"] = fit.level_term(fit.large_step_time_constant(phases[X4_LARGE]),
                                           terms["TAU_X4"], phases[X4_LARGE].final,
                                           terms["GAIN_SPAN"])

    # The slow tail is fitted on a large step, because the slewing of a large
    # step moves the output common mode and the bias lines, whose recovery a
    # small step never shows.
    tail = phases[X4_LARGE]
    x4_step = tail.final - terms["SHARE_X4"] * phases[X4_LARGE - 1].final
    terms["DOUBLET_TAU"], terms["DOUBLET_WEIGHT"] = fit.doublet(tail, terms["TAU_X4"], x4_step)
    details = [f"x4 loop gain {low_db:.2f} dB at the lowest frequency"]
    details += [f"x4 loop crossover {frequency:.4g} Hz with {margin:.1f} deg of margin"
                for frequency, margin in crossings]
    return terms, details


# terms in SystemVerilog units: ns, V and V/ns
NANOSECONDS = ("TAU_", "DELAY_", "DOUBLET_TAU")
PER_NANOSECOND = ("SLEW_",)


def terms_include(terms, corner):
    lines = [f"// terms of sespa_model at {corner}, fitted by tools/sespa_model.py"]
    for name, value in terms.items():
        if name.startswith(NANOSECONDS):
            value *= 1e9
        elif name.startswith(PER_NANOSECOND):
            value *= 1e-9
        lines.append(f"localparam real {name} = {value:.9e};")
    return "\n".join(lines) + "\n"


def build_model(folder, terms, corner):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sespa_model_terms.svh").write_text(terms_include(terms, corner))
    command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(folder / "sespa_model.vvp"),
               *map(str, MODEL_SOURCES)]
    run_tool(command, folder, "iverilog.log")
    return folder / "sespa_model.vvp"


def run_tool(command, folder, log_name):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    (Path(folder) / log_name).write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise BenchError(f"{' '.join(command[:2])} failed: "
                         f"{(done.stdout + done.stderr).strip()[-400:]}")


def run_step(program, folder):
    path = Path(folder) / "step.txt"
    path.unlink(missing_ok=True)
    run_tool(["vvp", "-n", str(program), "+test=step", f"+out={path}",
              f"+first={STEP_INPUTS[0]:.6f}",
              f"+step={STEP_INPUTS[1]:.6f}", f"+hold={STEP_HOLD}"], folder, "step.log")
    return path


def run_sine(program, folder, output_amplitude, cycles, samples=SINE_SAMPLES, name="sine"):
    path = Path(folder) / f"{name}.txt"
    path.unlink(missing_ok=True)
    run_tool(["vvp", "-n", str(program), "+test=sine", f"+out={path}",
              f"+amplitude={output_amplitude / GAIN_X4:.9f}", f"+cycles={cycles}",
              f"+samples={samples}", f"+warmup={SINE_WARMUP}"], folder, f"{name}.log")
    return path


def read_sine(path, samples):
    rows = read_table(path, ["sample", "input", "output"], BenchError)
    indices = [int(row[0]) for row in rows]
    if indices != list(range(samples)):
        raise BenchError(f"{path}: samples 0 to {samples - 1} expected, "
                         f"found {len(indices)} samples")
    return np.array([row[2] for row in rows])


def step_errors(wave, phase, threshold=None):
    """Errors of the settle row's step, held long enough for its final value."""
    found = fit.amplifying_phases(wave, threshold)
    if len(found) < phase:
        raise BenchError(f"{wave.path}: {len(found)} phi2 phases, phase {phase} is asked for")
    step = found[phase - 1]
    if step.end - step.start < FINAL_HOLD:
        raise BenchError(f"{wave.path}: phase {phase} is held {(step.end - step.start) * 1e9:.1f} ns, "
                         f"at least {FINAL_HOLD * 1e9:.0f} ns is needed for the final value")
    if step.x4 is False:
        raise BenchError(f"{wave.path}: phase {phase} is in the x1 range")
    return fit.errors_at(step, INSTANTS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        environment = {name: os.environ.get(f"SIGNOFF_{name}")
                       for name in ("DIR", "HEADER", "NETLIST", "CORNER")}
        missing = [f"SIGNOFF_{name}" for name, value in environment.items() if not value]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
        folder = Path(environment["DIR"])

        runs = run_decks(folder, environment["HEADER"], environment["NETLIST"])
        terms, details = fit_terms(runs["open"] / "levels.txt", runs["open"] / "loop_x4.txt",
                                   runs["steps"] / "steps.txt")

        program = build_model(folder / "model", terms, environment["CORNER"])
        model = step_errors(read_wave(run_step(program, folder / "model")), 1, threshold=0.5)
        transistors = step_errors(read_wave(runs["settle"] / "wave.txt"), SETTLE_PHASE)
        sine = read_sine(run_sine(program, folder / "model", SINE_OUTPUT, SINE_CYCLES),
                         SINE_SAMPLES)
        sfdr_db, spur = fit.sfdr(sine, SINE_CYCLES)
        relative = fit.relative_agreement(model, transistors, RELATIVE_INSTANTS)
    except (BenchError, fit.FitError, MeasureError) as error:
        print(f"sespa_model: {error}", file=sys.stderr)
        return 1

    for line in details:
        print(f"# {line}")
    for name, value in terms.items():
        print(f"# term {name} {value:.6g}")
    for name, instant in INSTANTS.items():
        print(f"# {instant * 1e9:.0f} ns: model {model[name] * 1e3:.5f} mV, "
              f"transistors {transistors[name] * 1e3:.5f} mV")
    print(f"# largest spur in bin {spur} of {SINE_SAMPLES}, input in bin {SINE_CYCLES}")

    agreement = {name: abs(model[name] - transistors[name]) * 1e3 for name in INSTANTS}
    print(f"error_mv = {model['80ns'] * 1e3:.6g}")
    print(f"agreement_mv = {agreement['80ns']:.6g}")
    for name in ("20ns", "30ns", "45ns"):
        print(f"agreement_{name}_mv = {agreement[name]:.6g}")
    for name in RELATIVE_INSTANTS:
        print(f"agreement_{name}_pct = {relative[name]:.6g}")
    print(f"sfdr_db = {sfdr_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
