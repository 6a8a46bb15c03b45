#!/usr/bin/env python3
"""Figures of the whole-IP transient benches, from the wrdata file of the deck."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

SETTLE_INSTANTS = {"error_mv": 80e-9, "error_45ns_mv": 45e-9}
TAIL_WINDOW = (60e-9, 200e-9)
TAIL_POINTS = 20
FINAL_HOLD = 1e-6
OUTPUT_LEAD = 1e-9
RANGE_MARGIN = 1e-3
OFFSET_GAIN = 4

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")
NOT_FINITE = re.compile(r"^[+-]?(nan|inf|infinity)$", re.IGNORECASE)

COLUMNS = {
    "settle": ["outd", "common", "phi2p", "supply"],
    "samples": ["ind", "outd", "phi1p", "phi2p", "g4", "supply"],
    "offset": ["outd", "phi2p", "p1e", "supply"],
    "power": ["phi1p", "supply", "ivdd"],
}


class MeasureError(Exception):
    pass


class Wave:
    def __init__(self, path, names, data):
        self.path = path
        self.names = names
        self.data = data
        self.time = data[:, 0]

    def require(self, names):
        missing = [name for name in names if name not in self.names]
        if missing:
            raise MeasureError(f"{self.path}: no column {', '.join(missing)} "
                               f"(columns: {' '.join(self.names)})")

    def column(self, name):
        self.require([name])
        return self.data[:, self.names.index(name)]

    def at(self, name, instant):
        if not self.time[0] <= instant <= self.time[-1]:
            raise MeasureError(f"{name} is wanted at {instant:.6e} s, outside the record "
                               f"({self.time[0]:.6e} s to {self.time[-1]:.6e} s)")
        return float(np.interp(instant, self.time, self.column(name)))

    def level(self, name, instant):
        return self.at(name, instant) - self.at("supply", instant) / 2


def read_wave(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    if not lines or lines[0].split()[:1] != ["time"]:
        raise MeasureError(f"{path}: the first line must be a header of vector names "
                           f"starting with time")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in the header")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header "
                               f"names {len(names)}")
        for field in fields:
            if NOT_FINITE.match(field):
                raise MeasureError(f"{path}:{number}: non-finite value {field}")
            if not NUMBER.match(field):
                raise MeasureError(f"{path}:{number}: '{field}' is not a number")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    data = np.array(rows)
    backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
    if backwards.size:
        raise MeasureError(f"{path}:{backwards[0] + 3}: time runs backwards")
    return Wave(path, names, data)


def crossings(wave, name, threshold=None):
    """Rising and falling crossings of a column, against supply/2 unless a threshold is given."""
    level = wave.column(name) - (wave.column("supply") / 2 if threshold is None else threshold)
    high = level > 0
    time = wave.time

    def interpolate(index):
        before, after = level[index], level[index + 1]
        return time[index] + (time[index + 1] - time[index]) * before / (before - after)

    rising = interpolate(np.flatnonzero(~high[:-1] & high[1:]))
    falling = interpolate(np.flatnonzero(high[:-1] & ~high[1:]))
    if rising.size == 0 and falling.size == 0:
        raise MeasureError(f"{wave.path}: {name} never crosses "
                           + ("supply/2" if threshold is None else f"{threshold:g}"))
    return rising, falling


def phases(wave, name):
    """Complete high phases of a column as (rise, fall) pairs."""
    rising, falling = crossings(wave, name)
    pairs = []
    for rise in rising:
        later = falling[falling > rise]
        if later.size:
            pairs.append((float(rise), float(later[0])))
    return pairs


def step_phase(wave, phase):
    """Start, end and final output of the held phi2 phase number phase."""
    rising, falling = crossings(wave, "phi2p")
    if not 1 <= phase <= rising.size:
        raise MeasureError(f"phi2p has {rising.size} rising edges, phase {phase} is asked for")
    start = float(rising[phase - 1])
    later = falling[falling > start]
    if not later.size:
        raise MeasureError(f"phi2p phase {phase} does not end within the record")
    end = float(later[0])

    last = max(SETTLE_INSTANTS.values())
    if end < start + last:
        raise MeasureError(f"phi2p phase {phase} ends {(end - start) * 1e9:.1f} ns after "
                           f"its rise, before the {last * 1e9:.0f} ns instant")
    if end - start < FINAL_HOLD:
        raise MeasureError(f"phi2p phase {phase} is held {(end - start) * 1e9:.1f} ns, "
                           f"at least {FINAL_HOLD * 1e9:.0f} ns is needed for the final value")
    return start, end, wave.at("outd", end - OUTPUT_LEAD)


def settle_tail(wave, start, final, window=TAIL_WINDOW):
    """Time constant and size of what is left after the fast settling, by a
    straight-line fit of the log of the error over window after the phase start."""
    inside = (wave.time >= start + window[0]) & (wave.time <= start + window[1])
    time = wave.time[inside] - start
    error = wave.column("outd")[inside] - final
    if time.size < TAIL_POINTS:
        raise MeasureError(f"{time.size} samples between {window[0] * 1e9:.0f} and "
                           f"{window[1] * 1e9:.0f} ns, too few for the tail")
    if np.any(error == 0) or np.any(np.sign(error) != np.sign(error[0])):
        raise MeasureError("the error changes sign in the tail, so it is no single pole")
    slope, intercept = np.polyfit(time, np.log(np.abs(error)), 1)
    if slope >= 0:
        raise MeasureError("the error does not decay in the tail")
    tau = -1 / slope
    return tau, float(np.sign(error[0]) * math.exp(intercept - window[0] / tau))


def settle(wave, phase):
    start, _, final = step_phase(wave, phase)
    figures = {name: abs(wave.at("outd", start + delay) - final) * 1e3
               for name, delay in SETTLE_INSTANTS.items()}

    # the last ordinary phase before the held one, where the cmfb has settled
    # over the periods before the step and the adc model takes a real sample
    before = [fall for _, fall in phases(wave, "phi2p") if fall < start]
    if not before:
        raise MeasureError(f"no complete phi2 phase before phase {phase}, "
                           f"so no common mode at a sampling instant")
    figures["cm_error_mv"] = wave.at("common", before[-1]) * 1e3
    return figures


def common_mode_details(wave):
    """Output common mode from vcm where phi2 falls and the ADC model holds its sample."""
    return [f"# output common mode {wave.at('common', fall) * 1e3:+.3f} mV from vcm "
            f"when phi2 falls at {fall:.6e} s" for _, fall in phases(wave, "phi2p")]


def node_distance(wave, names, start):
    """Largest distance of each node from its value in the last period.

    Every node is read 1 ns before each fall of phi1 from start on, late in
    the reset phase, where no node follows the signal, and the last such
    instant gives its steady value.
    """
    _, falling = crossings(wave, "phi1p")
    instants = [float(fall) - OUTPUT_LEAD for fall in falling
                if fall - OUTPUT_LEAD >= max(start, wave.time[0])]
    if len(instants) < 2:
        raise MeasureError(f"phi1p falls {len(instants)} times from {start:.6e} s on, "
                           f"at least 2 are needed")
    distances = {}
    for name in names:
        values = np.array([wave.at(name, instant) for instant in instants])
        distances[name] = float(np.max(np.abs(values[:-1] - values[-1])))
    return distances


@dataclass
class Sample:
    time: float
    gain: int
    vin: float
    out: float

    @property
    def target(self):
        return self.gain * self.vin

    @property
    def error(self):
        return abs(self.out - self.target)

    def overrange(self, full_scale):
        return abs(self.target) > full_scale + RANGE_MARGIN


def extract_samples(wave, start=None):
    """One sample per phi2 phase that follows a complete phi1 phase.

    The input is taken where phi1 falls, the output 1 ns before phi2 falls.
    """
    sampling = phases(wave, "phi1p")
    amplifying = phases(wave, "phi2p")
    result = []
    previous_end = -math.inf
    for rise, fall in amplifying:
        before = [pair for pair in sampling if pair[0] >= previous_end and pair[1] <= rise]
        previous_end = fall
        if not before:
            continue
        sample_time = before[-1][1]
        if start is not None and sample_time < start:
            continue
        gain = 4 if wave.level("g4", sample_time) > 0 else 1
        result.append(Sample(sample_time, gain, wave.at("ind", sample_time),
                             wave.at("outd", fall - OUTPUT_LEAD)))
    return result


def judge_samples(samples, full_scale):
    in_range = [sample for sample in samples if not sample.overrange(full_scale)]
    if not in_range:
        raise MeasureError(f"no in-range sample among {len(samples)} found")
    figures = {"error_mv": max(sample.error for sample in in_range) * 1e3,
               "samples": len(in_range)}
    over = [sample.error for sample in samples if sample.overrange(full_scale)]
    if over:
        figures["overrange_mv"] = max(over) * 1e3
    return figures


def describe(index, sample, full_scale):
    # kept free of '=' so that no detail line reads as a figure
    text = (f"# sample {index} at {sample.time:.6e} s: x{sample.gain}, "
            f"vin {sample.vin:.6f} V, out {sample.out:.6f} V, error {sample.error * 1e3:.4f} mV")
    if sample.overrange(full_scale):
        text += ", overrange"
    return text


def offset(wave):
    _, falling = crossings(wave, "phi2p")
    if not falling.size:
        raise MeasureError("phi2p never falls")
    _, reset = crossings(wave, "p1e")
    if not reset.size:
        raise MeasureError("p1e never falls")
    return {"input_mv": wave.at("outd", float(falling[-1]) - OUTPUT_LEAD) / OFFSET_GAIN * 1e3,
            "reset_mv": wave.at("outd", float(reset[-1])) * 1e3}


def average_power(wave, cycles):
    rising, _ = crossings(wave, "phi1p")
    if rising.size < cycles + 1:
        raise MeasureError(f"phi1p has {rising.size} rising edges, {cycles + 1} are needed "
                           f"for {cycles} whole periods")
    start, end = float(rising[-cycles - 1]), float(rising[-1])

    power = wave.column("supply") * wave.column("ivdd")
    inside = (wave.time > start) & (wave.time < end)
    time = np.concatenate(([start], wave.time[inside], [end]))
    value = np.interp(time, wave.time, power)
    energy = float(np.sum((value[1:] + value[:-1]) / 2 * np.diff(time)))
    average = energy / (end - start)
    if average <= 0:
        raise MeasureError(f"supply power is {average * 1e3:.4g} mW, check the sign of ivdd")
    return {"total_mw": average * 1e3}


def wave_path(args):
    if args.wave:
        return args.wave
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no --wave given and SIGNOFF_DIR is not set")
    return os.path.join(folder, "wave.txt")


def positive_int(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive whole number")
    return value


def parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--wave", help="wrdata file (default: $SIGNOFF_DIR/wave.txt)")

    main_parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = main_parser.add_subparsers(dest="command", required=True)

    settle_parser = commands.add_parser("settle", parents=[common],
                                        help="distance from the final value 80 ns and 45 ns into a phi2 phase")
    settle_parser.add_argument("--phase", type=positive_int, required=True,
                               help="phi2 phase, counted from 1")

    samples_parser = commands.add_parser("samples", parents=[common],
                                         help="largest sample error against gain times the sampled input")
    samples_parser.add_argument("--from", dest="start", type=float,
                                help="skip samples taken before this time (s)")
    samples_parser.add_argument("--full-scale", type=float, default=0.8,
                                help="differential full scale (V)")
    samples_parser.add_argument("--nodes", nargs="+", default=[],
                                help="columns whose distance from their last-period value is printed")

    commands.add_parser("offset", parents=[common],
                        help="input-referred offset of the x4 range and the output at p1e fall")

    power_parser = commands.add_parser("power", parents=[common],
                                       help="average supply power over whole clock periods")
    power_parser.add_argument("--cycles", type=positive_int, default=5)
    return main_parser


def main(argv=None):
    args = parser().parse_args(argv)
    details = []
    try:
        wave = read_wave(wave_path(args))
        wave.require(COLUMNS[args.command])
        if args.command == "settle":
            figures = settle(wave, args.phase)
            details = common_mode_details(wave)
            start, _, final = step_phase(wave, args.phase)
            try:
                tau, size = settle_tail(wave, start, final)
                figures["tail_tau_ns"] = tau * 1e9
                figures["tail_60ns_uv"] = size * 1e6
            except MeasureError as error:
                details.append(f"# tail not fitted: {error}")
        elif args.command == "samples":
            wave.require(args.nodes)
            samples = extract_samples(wave, args.start)
            details = [describe(index, sample, args.full_scale)
                       for index, sample in enumerate(samples, 1)]
            figures = judge_samples(samples, args.full_scale)
            if args.nodes:
                distances = node_distance(wave, args.nodes, args.start or 0.0)
                details += [f"# {name} at most {value * 1e3:.4f} mV from its last-period value"
                            for name, value in distances.items()]
                figures["node_distance_mv"] = max(distances.values()) * 1e3
        elif args.command == "offset":
            figures = offset(wave)
        else:
            figures = average_power(wave, args.cycles)
    except MeasureError as error:
        print(f"sespa_measure {args.command}: {error}", file=sys.stderr)
        return 1

    for line in details:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
