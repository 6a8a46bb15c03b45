#!/usr/bin/env python3
"""Vds minus Vdsat of every OTA, booster and bias device, from the headroom bench."""

import argparse
import os
import re
import sys

from sespa_table import in_run_folder, read_table

LEVELS = [-0.8, 0.0, 0.8]
HEADER = ["level", "device", "id", "vds", "vdsat"]

# instance path of each block in the bench, below xdut
BLOCKS = {
    "sespa_ota": "xcore.xota",
    "sespa_boost_ncas": "xcore.xboostn",
    "sespa_boost_pcas": "xcore.xboostp",
    "sespa_bias": "xbias",
}


class HeadroomError(Exception):
    pass


def read_headroom(path):
    """{device: {level: (id, vds, vdsat)}} with every device at every level."""
    table = {}
    rows = read_table(path, HEADER, HeadroomError, text={1})
    for number, (level, device, current, vds, vdsat) in enumerate(rows, 2):
        key = next((known for known in LEVELS if abs(level - known) < 1e-9), None)
        if key is None:
            raise HeadroomError(f"{path}:{number}: {level} V is not one of the output levels")
        device = device.lower()
        if key in table.setdefault(device, {}):
            raise HeadroomError(f"{path}:{number}: {device} repeated at {key:+.1f} V")
        table[device][key] = (current, vds, vdsat)

    if not table:
        raise HeadroomError(f"{path}: no device")
    for device, levels in table.items():
        missing = [level for level in LEVELS if level not in levels]
        if missing:
            raise HeadroomError(f"{path}: {device} has no row at "
                                f"{', '.join(f'{level:+.1f}' for level in missing)} V")
    return table


def netlist_devices(folder):
    """Device paths of the blocks' MOS transistors, as the bench names them."""
    found = set()
    for cell, prefix in BLOCKS.items():
        path = os.path.join(folder, f"{cell}.spice")
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as failure:
            raise HeadroomError(f"cannot read {path}: {failure.strerror}") from None
        names = re.findall(r"(?im)^(x\S+)\s.*\bsky130_fd_pr__[np]fet_\w+", text)
        if not names:
            raise HeadroomError(f"{path}: no transistor")
        found.update(f"{prefix}.{name.lower()}" for name in names)
    return found


def margin(vds, vdsat):
    """Vds minus Vdsat in the device's own sense.

    ngspice gives a BSIM4 device's vds and vdsat positive when it conducts
    forward, for a PMOS too, so a device that runs backwards keeps its negative
    vds and fails, where abs(vds) would pass it.
    """
    return vds - abs(vdsat)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--headroom", default="headroom.txt", help="file written by the bench")
    parser.add_argument("--netlists", default=os.path.join("build", "netlist"),
                        help="folder of the block netlists whose devices must all be listed")
    args = parser.parse_args(argv)
    try:
        table = read_headroom(in_run_folder(args.headroom))
        expected = netlist_devices(args.netlists)
        missing = sorted(expected - set(table))
        if missing:
            raise HeadroomError(f"no row for {', '.join(missing)}")
        stale = sorted(set(table) - expected)
        if stale:
            raise HeadroomError(f"{', '.join(stale)} not in the netlists")
    except HeadroomError as error:
        print(f"sespa_headroom: {error}", file=sys.stderr)
        return 1

    heading = "".join(f"{level:+9.1f}" for level in LEVELS)
    print(f"# {'device':<24}{'id (uA) at':>12}{heading}   {'vds - vdsat (mV) at':>20}{heading}")
    worst = None
    for device in sorted(table):
        rows = table[device]
        margins = {level: margin(rows[level][1], rows[level][2]) for level in LEVELS}
        currents = "".join(f"{abs(rows[level][0]) * 1e6:9.2f}" for level in LEVELS)
        spares = "".join(f"{margins[level] * 1e3:9.1f}" for level in LEVELS)
        print(f"# {device:<24}{'':>12}{currents}   {'':>20}{spares}")
        for level, value in margins.items():
            if worst is None or value < worst[0]:
                worst = (value, device, level)
    print(f"# least margin {worst[0] * 1e3:.1f} mV, {worst[1]} at {worst[2]:+.1f} V")
    print(f"min_margin_mv = {worst[0] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
