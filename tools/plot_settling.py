#!/usr/bin/env python3
"""Plot the x4 settling error of the settle bench against time, on a log scale."""

import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import sespa_measure

SETTLE_WAVES = "build/signoff/*/spec/settle/tt/wave.txt"
LIMIT_MV = 0.8


def newest_settle_wave():
    found = glob.glob(SETTLE_WAVES)
    if not found:
        raise sespa_measure.MeasureError(f"no {SETTLE_WAVES}, run the settle bench at tt first")
    return max(found, key=os.path.getmtime)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--wave", help=f"wrdata file (default: newest {SETTLE_WAVES})")
    parser.add_argument("--phase", type=int, default=12, help="held phi2 phase of the step")
    parser.add_argument("--out", default="doc/settling.png")
    args = parser.parse_args(argv)

    try:
        wave = sespa_measure.read_wave(args.wave or newest_settle_wave())
        wave.require(sespa_measure.COLUMNS["settle"])
        start, end, final = sespa_measure.step_phase(wave, args.phase)
    except sespa_measure.MeasureError as error:
        print(f"plot_settling: {error}", file=sys.stderr)
        return 1

    chosen = (wave.time >= start) & (wave.time <= min(end, start + 250e-9))
    time_ns = (wave.time[chosen] - start) * 1e9
    error_mv = np.maximum(np.abs(wave.column("outd")[chosen] - final) * 1e3, 1e-6)

    figure, axes = plt.subplots(figsize=(4.4, 3.2), dpi=100)
    axes.semilogy(time_ns, error_mv, linewidth=0.9)
    axes.axhline(LIMIT_MV, color="0.5", linewidth=0.8, linestyle="--")
    axes.axvline(80, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("time from the 50 % point of phi2 (ns)")
    axes.set_ylabel("distance from the final value (mV)")
    axes.set_ylim(1e-5, 2e3)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    figure.savefig(args.out)
    plt.close(figure)
    print(f"{args.out}: step of phase {args.phase} from {wave.path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
