#!/usr/bin/env python3
"""Loop-gain figures of the ac benches, from the probe records of the deck."""

import argparse
import sys

import numpy as np

from sespa_table import in_run_folder, read_table

PROBE_COLUMNS = ["vx1", "ix1", "vx2", "ix2"]


class LoopError(Exception):
    pass


def read_record(path, columns):
    """Read a wrdata file of complex vectors: frequency, then re and im of each."""
    header = ["frequency"] + [name for name in columns for _ in range(2)]
    rows = read_table(path, header, LoopError)
    if len(rows) < 2:
        raise LoopError(f"{path}: fewer than two frequency points")

    data = np.array(rows)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError(f"{path}: frequencies must be positive and rising")
    record = {"frequency": frequency}
    for index, name in enumerate(columns):
        record[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return record


def tian_loop_gain(record):
    """Loop gain from a voltage-injection run (1) and a current-injection run (2)."""
    vx1, ix1, vx2, ix2 = (record[name] for name in PROBE_COLUMNS)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -1 / (1 - 1 / (2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2))
    if not np.all(np.isfinite(gain)):
        raise LoopError("the probe records give no finite loop gain")
    return gain


def crossings(frequency, magnitude_db, level):
    """Frequencies where the curve crosses level, by log-linear interpolation."""
    found = []
    above = magnitude_db >= level
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        low, high = magnitude_db[index], magnitude_db[index + 1]
        share = (level - low) / (high - low)
        logs = np.log10(frequency[index:index + 2])
        found.append((index, share, 10 ** (logs[0] + share * (logs[1] - logs[0]))))
    return found


def margins(record):
    """Return (low-frequency gain in dB, [(crossover Hz, phase margin deg), ...])."""
    frequency = record["frequency"]
    gain = tian_loop_gain(record)
    gain_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise LoopError(f"loop gain at {frequency[0]:g} Hz has a phase of {phase[0]:.1f} deg, "
                        f"so the loop is not negative feedback there")
    results = []
    for index, share, crossover in crossings(frequency, gain_db, 0.0):
        at = phase[index] + share * (phase[index + 1] - phase[index])
        results.append((crossover, 180 + at))
    return gain_db[0], results


def closed_loop_bandwidth(record):
    """-3 dB frequency of T/(1+T), relative to its value at the lowest frequency."""
    frequency = record["frequency"]
    gain = tian_loop_gain(record)
    closed_db = 20 * np.log10(np.abs(gain / (1 + gain)))
    found = [point for point in crossings(frequency, closed_db, closed_db[0] - 3)
             if closed_db[point[0]] > closed_db[point[0] + 1]]
    if not found:
        raise LoopError("the closed loop does not fall by 3 dB in the record")
    return found[0][2]


def current_pole(record):
    """-3 dB frequency of a current gain and its peaking above the lowest frequency."""
    frequency = record["frequency"]
    gain_db = 20 * np.log10(np.abs(record["iout"]))
    peaking = float(np.max(gain_db) - gain_db[0])
    found = [point for point in crossings(frequency, gain_db, gain_db[0] - 3)
             if gain_db[point[0]] > gain_db[point[0] + 1]]
    if not found:
        raise LoopError("the current gain does not fall by 3 dB in the record")
    return found[0][2], peaking


def describe(name, low_db, results):
    if not results:
        return f"# {name}: {low_db:.1f} dB at the lowest frequency, no 0 dB crossing"
    listed = ", ".join(f"{crossover:.4g} Hz with {margin:.1f} deg" for crossover, margin in results)
    return f"# {name}: {low_db:.1f} dB at the lowest frequency, crossings at {listed}"


def command_margin(args):
    record = read_record(in_run_folder(args.loop), PROBE_COLUMNS)
    low_db, results = margins(record)
    print(describe(args.loop, low_db, results))
    if not results:
        raise LoopError(f"{args.loop}: the loop gain never crosses 0 dB, so it has no margin")
    print(f"{args.name} = {min(margin for _, margin in results):.4f}")


def command_boost(args):
    bandwidth = closed_loop_bandwidth(read_record(in_run_folder(args.bandwidth), PROBE_COLUMNS))
    print(f"# x1 closed-loop bandwidth {bandwidth:.4g} Hz")

    worst = None
    unity = {}
    for path in args.differential + args.common:
        low_db, results = margins(read_record(in_run_folder(path), PROBE_COLUMNS))
        print(describe(path, low_db, results))
        if path in args.differential:
            if not results:
                raise LoopError(f"{path}: a differential booster loop must cross 0 dB")
            unity[path] = max(crossover for crossover, _ in results)
        for _, margin in results:
            worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise LoopError("no booster loop crosses 0 dB")

    if len(args.fold_held) != len(args.fold_running):
        raise LoopError(f"{len(args.fold_held)} held and {len(args.fold_running)} running "
                        f"folding-pole records, which must pair up")
    poles = {}
    for held, running in zip(args.fold_held, args.fold_running):
        poles[held], _ = current_pole(read_record(in_run_folder(held), ["iout"]))
        _, peaking = current_pole(read_record(in_run_folder(running), ["iout"]))
        print(f"# folding pole {poles[held]:.4g} Hz in {held} with the cascode gates held, "
              f"peaking {peaking:.2f} dB in {running} with the boosters running")
    print(f"# booster unity-gain frequencies: "
          + ", ".join(f"{path} {value:.4g} Hz" for path, value in unity.items()))

    print(f"pm_deg = {worst:.4f}")
    print(f"ugf_over_bandwidth = {min(unity.values()) / bandwidth:.4f}")
    print(f"folding_pole_over_ugf = {min(poles.values()) / max(unity.values()):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    margin = commands.add_parser("margin", help="phase margin of one loop")
    margin.add_argument("--loop", required=True, help="probe record of the loop")
    margin.add_argument("--name", required=True, help="figure name to print")

    boost = commands.add_parser("boost", help="booster margins, unity-gain frequencies, folding pole")
    boost.add_argument("--bandwidth", required=True, help="probe record of the x1 loop")
    boost.add_argument("--differential", nargs="+", required=True,
                       help="probe records of the differential booster loops")
    boost.add_argument("--common", nargs="*", default=[],
                       help="probe records of the common-mode booster loops")
    boost.add_argument("--fold-held", nargs="+", required=True,
                       help="current gain from each folding node, its cascode gates held")
    boost.add_argument("--fold-running", nargs="+", required=True,
                       help="the same, boosters running, in the same order")

    args = parser.parse_args(argv)
    try:
        if args.command == "margin":
            command_margin(args)
        else:
            command_boost(args)
    except LoopError as error:
        print(f"sespa_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
