#!/usr/bin/env python3
"""Curves of the datasheet, drawn from the run folders of a signoff run."""

import argparse
import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import plot_staircase
import sespa_levels
import sespa_loop
import sespa_measure
import sespa_model
import sespa_model_fit

RUN = "build/signoff/sespa/spec"
SAMPLE_RATE = 5e6
SETTLE_LIMIT_MV = 0.8
FULL_SCALE = 0.8
LIMITS = "signoff/sespa.limits.toml"
TYPICAL = "tt"


class PlotError(Exception):
    pass


def corner_names(limits=LIMITS):
    try:
        with open(limits, "rb") as handle:
            corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as failure:
        raise PlotError(f"cannot read the corners of {limits}: {failure}") from None
    if not corners:
        raise PlotError(f"{limits} names no corner")
    return corners


def run_file(run, bench, corner, name):
    path = os.path.join(run, bench, corner, name)
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing, so the {bench} bench has not run at {corner}")
    return path


def gain_curves(run, corners):
    curves = {}
    for corner in corners:
        try:
            rows, _ = sespa_levels.read_levels(run_file(run, "dcgain", corner, "levels.txt"))
        except sespa_levels.LevelError as failure:
            raise PlotError(str(failure)) from None
        levels = sorted(rows)
        curves[corner] = (np.array(levels), np.array([rows[level] for level in levels]))
    return curves


def loop_curves(run, corners):
    curves = {}
    for corner in corners:
        try:
            record = sespa_loop.read_record(run_file(run, "loop", corner, "loop_x1.txt"),
                                            sespa_loop.PROBE_COLUMNS)
            gain = sespa_loop.tian_loop_gain(record)
        except sespa_loop.LoopError as failure:
            raise PlotError(str(failure)) from None
        phase = np.degrees(np.unwrap(np.angle(gain)))
        curves[corner] = (record["frequency"], 20 * np.log10(np.abs(gain)), phase)
    return curves


def settling_curves(run, corner):
    """Distance from the final value of the settle row's step, on the
    transistors and on the model, as the model bench recorded them."""
    try:
        transistors = sespa_measure.read_wave(run_file(run, "model", corner, "settle/wave.txt"))
        model = sespa_measure.read_wave(run_file(run, "model", corner, "model/step.txt"))
        phases = [sespa_model_fit.amplifying_phases(transistors)[sespa_model.SETTLE_PHASE - 1],
                  sespa_model_fit.amplifying_phases(model, threshold=0.5)[0]]
    except (sespa_measure.MeasureError, sespa_model_fit.FitError, IndexError) as failure:
        raise PlotError(f"settle row's step at {corner}: {failure}") from None
    return {name: (phase.time, np.abs(phase.error))
            for name, phase in zip(("extracted", "model"), phases)}


def spectrum(run, corner):
    """Output spectrum of the model's sine, in dB against the input tone."""
    path = run_file(run, "model", corner, "model/sine.txt")
    try:
        samples = sespa_model.read_sine(path, sespa_model.SINE_SAMPLES)
    except sespa_model.BenchError as failure:
        raise PlotError(str(failure)) from None
    magnitude = np.abs(np.fft.rfft(samples))
    level_db = 20 * np.log10(np.maximum(magnitude, 1e-30) / magnitude[sespa_model.SINE_CYCLES])
    frequency = np.arange(magnitude.size) * SAMPLE_RATE / samples.size
    return frequency[1:], level_db[1:]


def staircase(run, corner):
    try:
        return plot_staircase.read_samples(run_file(run, "pixel", corner, "wave.txt"))
    except sespa_measure.MeasureError as failure:
        raise PlotError(str(failure)) from None


def save(figure, out):
    figure.tight_layout()
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    figure.savefig(out)
    plt.close(figure)
    print(out)


STYLES = ["-", "--", "-.", ":", (0, (5, 1, 1, 1))]


def plot_gain(curves, out, floor_db):
    figure, axes = plt.subplots(figsize=(4.4, 3.2), dpi=100)
    for (corner, (levels, gain_db)), style in zip(curves.items(), STYLES * 2):
        axes.plot(levels, gain_db, linestyle=style, linewidth=1.1, label=corner)
    axes.axhline(floor_db, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("differential output level (V)")
    axes.set_ylabel("open-loop gain (dB)")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out)


def plot_loop(curves, out):
    figure, (magnitude, phase) = plt.subplots(2, 1, sharex=True, figsize=(4.4, 4.2), dpi=100)
    for (corner, (frequency, gain_db, phase_deg)), style in zip(curves.items(), STYLES * 2):
        magnitude.semilogx(frequency, gain_db, linestyle=style, linewidth=1.0, label=corner)
        phase.semilogx(frequency, phase_deg, linestyle=style, linewidth=1.0, label=corner)
    magnitude.axhline(0, color="0.5", linewidth=0.8)
    phase.axhline(-180, color="0.5", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.grid(linewidth=0.3)
    phase.grid(linewidth=0.3)
    magnitude.legend(fontsize=7)
    save(figure, out)


def plot_settling(curves, out):
    figure, axes = plt.subplots(figsize=(4.4, 3.2), dpi=100)
    for (name, (time, error)), style in zip(curves.items(), STYLES):
        axes.semilogy(time * 1e9, np.maximum(error * 1e3, 1e-6), linestyle=style,
                      linewidth=1.0, label=name)
    axes.axhline(SETTLE_LIMIT_MV, color="0.5", linewidth=0.8, linestyle="--")
    axes.axvline(80, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, 150)
    axes.set_ylim(1e-5, 2e3)
    axes.set_xlabel("time from the 50 % point of phi2 (ns)")
    axes.set_ylabel("distance from the final value (mV)")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7)
    save(figure, out)


def plot_spectrum(frequency, level_db, out):
    figure, axes = plt.subplots(figsize=(4.4, 3.2), dpi=100)
    axes.plot(frequency / 1e6, level_db, linewidth=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level against the input tone (dB)")
    axes.set_ylim(max(-200, float(np.min(level_db)) - 5), 5)
    axes.grid(linewidth=0.3)
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=RUN, help="spec folder of a signoff run of sespa.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        corners = corner_names()
        gains = gain_curves(args.run, corners)
        loops = loop_curves(args.run, corners)
        settling = settling_curves(args.run, TYPICAL)
        frequency, level_db = spectrum(args.run, TYPICAL)
        samples = staircase(args.run, TYPICAL)
    except PlotError as failure:
        print(f"plot_datasheet: {failure}", file=sys.stderr)
        return 1
    plot_gain(gains, os.path.join(args.out, "open_loop_gain.png"), 74)
    plot_loop(loops, os.path.join(args.out, "loop_x1.png"))
    plot_settling(settling, os.path.join(args.out, "settling_model.png"))
    plot_spectrum(frequency, level_db, os.path.join(args.out, "model_spectrum.png"))
    plot_staircase.plot(samples, FULL_SCALE, os.path.join(args.out, "staircase.png"))
    print(os.path.join(args.out, "staircase.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
