#!/usr/bin/env python3
"""Plot the samples of the typical pixel staircase against gain times the sampled input."""

import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import sespa_measure

PIXEL_WAVES = "build/signoff/*/spec/pixel/tt/wave.txt"


def newest_pixel_wave():
    found = glob.glob(PIXEL_WAVES)
    if not found:
        raise sespa_measure.MeasureError(f"no {PIXEL_WAVES}, run the pixel bench at tt first")
    return max(found, key=os.path.getmtime)


def read_samples(path):
    """The samples of a pixel bench record, at least one."""
    wave = sespa_measure.read_wave(path)
    wave.require(sespa_measure.COLUMNS["samples"])
    samples = sespa_measure.extract_samples(wave)
    if not samples:
        raise sespa_measure.MeasureError(f"{wave.path}: no sample found")
    return samples


def plot(samples, full_scale, out):
    figure, axes = plt.subplots(figsize=(4.0, 3.2), dpi=100)
    limit = max(max(abs(sample.target), abs(sample.out)) for sample in samples) * 1.05
    axes.plot([-limit, limit], [-limit, limit], color="0.75", linewidth=0.8)

    groups = [("x1", "o", lambda s: s.gain == 1 and not s.overrange(full_scale)),
              ("x4", "s", lambda s: s.gain == 4 and not s.overrange(full_scale)),
              ("overrange", "x", lambda s: s.overrange(full_scale))]
    for label, marker, member in groups:
        chosen = [sample for sample in samples if member(sample)]
        if chosen:
            axes.plot([sample.target for sample in chosen], [sample.out for sample in chosen],
                      marker, markersize=4, fillstyle="none", linestyle="none", label=label)

    axes.set_xlabel("gain x sampled input (V)")
    axes.set_ylabel("output sample (V)")
    axes.set_xlim(-limit, limit)
    axes.set_ylim(-limit, limit)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--wave", help=f"wrdata file (default: newest {PIXEL_WAVES})")
    parser.add_argument("--full-scale", type=float, default=0.8)
    parser.add_argument("--out", default="doc/staircase.png")
    args = parser.parse_args(argv)

    try:
        path = args.wave or newest_pixel_wave()
        samples = read_samples(path)
    except sespa_measure.MeasureError as error:
        print(f"plot_staircase: {error}", file=sys.stderr)
        return 1

    plot(samples, args.full_scale, args.out)
    print(f"{args.out}: {len(samples)} samples from {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
