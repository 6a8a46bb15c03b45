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

import sespa_levels
import sespa_loop

RUN = "build/signoff/sespa/spec"
LIMITS = "signoff/sespa.limits.toml"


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=RUN, help="spec folder of a signoff run of sespa.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)
    try:
        corners = corner_names()
        gains = gain_curves(args.run, corners)
        loops = loop_curves(args.run, corners)
    except PlotError as failure:
        print(f"plot_datasheet: {failure}", file=sys.stderr)
        return 1
    plot_gain(gains, os.path.join(args.out, "open_loop_gain.png"), 74)
    plot_loop(loops, os.path.join(args.out, "loop_x1.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
