#!/usr/bin/env python3
"""Least open-loop gain over the output levels that the dcgain bench reached."""

import argparse
import sys

from sespa_table import in_run_folder, read_table

LEVELS = [round(-0.8 + 0.1 * index, 1) for index in range(17)]
LEVEL_TOLERANCE = 1e-3
BALANCE_TOLERANCE = 1e-3
HEADER = ["level", "reached", "common", "balance", "gain_db"]


class LevelError(Exception):
    pass


def read_levels(path, levels=LEVELS):
    rows, commons = {}, {}
    for number, values in enumerate(read_table(path, HEADER, LevelError), 2):
        level, reached, common, balance, gain_db = values
        key = round(level, 1)
        if key not in levels or abs(level - key) > 1e-9:
            raise LevelError(f"{path}:{number}: {level} V is not one of the output levels")
        if key in rows:
            raise LevelError(f"{path}:{number}: level {key} V repeated")
        if abs(reached - level) > LEVEL_TOLERANCE:
            raise LevelError(f"{path}:{number}: output reached {reached} V for the {level} V level")
        if abs(balance) > BALANCE_TOLERANCE:
            raise LevelError(f"{path}:{number}: the cmfb is off balance by {balance} V "
                             f"at the {level} V level")
        rows[key] = gain_db
        commons[key] = common

    missing = [level for level in levels if level not in rows]
    if missing:
        raise LevelError(f"{path}: no gain at {', '.join(f'{level:+.1f}' for level in missing)} V")
    return rows, commons


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--levels", default="levels.txt", help="file written by the dcgain bench")
    parser.add_argument("--only", type=float, nargs="+", help="output levels held, of those of dcgain")
    parser.add_argument("--name", default="min_db", help="name of the printed figure")
    args = parser.parse_args(argv)
    path = in_run_folder(args.levels)
    levels = LEVELS
    if args.only:
        levels = [round(level, 1) for level in args.only]
        unknown = [level for level in levels if level not in LEVELS]
        if unknown:
            print(f"sespa_levels: {unknown} V not among the output levels", file=sys.stderr)
            return 1
    try:
        rows, commons = read_levels(path, levels)
    except LevelError as error:
        print(f"sespa_levels: {error}", file=sys.stderr)
        return 1
    worst = min(rows, key=rows.get)
    print(f"# least gain {rows[worst]:.2f} dB at {worst:+.1f} V"
          + (f", {rows[0.0]:.2f} dB at mid-scale" if 0.0 in rows else ""))
    low, high = min(commons, key=commons.get), max(commons, key=commons.get)
    print(f"# output common mode from vcm {commons[low] * 1e3:+.1f} mV at {low:+.1f} V "
          f"to {commons[high] * 1e3:+.1f} mV at {high:+.1f} V")
    print(f"{args.name} = {rows[worst]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
