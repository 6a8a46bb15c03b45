#!/usr/bin/env python3
"""Input noise density and the sampled-noise estimate, from the noise bench."""

import argparse
import math
import re
import sys

from sespa_table import in_run_folder, read_table

BOLTZMANN = 1.380649e-23
HEADER = ["celsius", "density", "output_rms", "reset_rms"]

# x4 range: Cs = Cs1 + Cx per side
SAMPLING_CAPACITANCE = 2.0e-12
GAIN = 4


class NoiseError(Exception):
    pass


def read_noise(path):
    rows = read_table(path, HEADER, NoiseError)
    if len(rows) != 1:
        raise NoiseError(f"{path}: expected one line of values, found {len(rows)}")
    celsius, density, output_rms, reset_rms = rows[0]
    if min(density, output_rms, reset_rms) <= 0 or celsius < -273.15:
        raise NoiseError(f"{path}: noise must be positive and the temperature physical")
    return celsius, density, output_rms, reset_rms


def sampled_shares(celsius, output_rms, reset_rms):
    """Input-referred rms shares of one x4 sample, in V.

    The charge that p1e leaves on each summing node carries kT/Cs once per
    side. The ota's noise of the amplifying phase and the output noise that
    Cf keeps from the reset phase (the ota's noise current across the output
    reset, gm R) both reach the output unscaled, so each is divided by the
    gain. ngspice has no periodic noise analysis, so this is an estimate.
    """
    thermal = BOLTZMANN * (celsius + 273.15)
    return {
        "ktc": math.sqrt(2 * thermal / SAMPLING_CAPACITANCE),
        "amplifying": output_rms / GAIN,
        "reset": reset_rms / GAIN,
    }


# a device's whole noise, not one of its parts (.id, .1overf, _thermal)
DEVICE_NOISE = re.compile(r"^onoise\.m\.(?P<path>\S+)\.m(?P<model>sky130_fd_pr__\w+)$|"
                          r"^onoise_r\.(?P<resistor>\S+?)(?<!_thermal)(?<!_1overf)$")
# the cell of each instance below xdut, for the device's terminals
BLOCKS = {"xcore": "sespa_core", "xbias": "sespa_bias", "xgain": "sespa_gain",
          "xphases": "sespa_phases"}
LARGEST = 6


def read_device_noise(path):
    """Output noise density of each device and the total, from `print all`."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as failure:
        raise NoiseError(f"cannot read {path}: {failure.strerror}") from None
    total, devices = None, {}
    for number, line in enumerate(lines, 1):
        name, equal, value = (part.strip() for part in line.partition("="))
        if not equal:
            raise NoiseError(f"{path}:{number}: no value in '{line.strip()}'")
        try:
            value = float(value)
        except ValueError:
            raise NoiseError(f"{path}:{number}: '{value}' is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path}:{number}: {name} is {value}")
        if name == "onoise_spectrum":
            total = value
        found = DEVICE_NOISE.match(name)
        if found:
            devices[found["path"] or found["resistor"]] = value
    if not total:
        raise NoiseError(f"{path}: no onoise_spectrum")
    if not devices:
        raise NoiseError(f"{path}: no device noise")
    return total, devices


def subcircuit_lines(cells):
    """Element lines of each .subckt in a netlist, continuations joined."""
    found, current = {}, None
    for raw in cells.splitlines():
        line = raw.strip()
        if line.startswith("+") and current is not None and found[current]:
            found[current][-1] += " " + line[1:]
            continue
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current is not None:
            found[current].append(line)
    return found


def device_line(path, cells):
    """(cell, view, words) of the device's element line in the run's netlists, or None."""
    parts = path.lower().split(".")
    cell = BLOCKS.get(parts[1]) if len(parts) > 2 and parts[0] == "xdut" else None
    lines = cells.get(cell, []) if cell else []
    view = "extracted" if any(line.lower().startswith("cw") for line in lines) else "schematic"
    inside = ".".join(parts[2:])
    for line in lines:
        words = line.split()
        if words[0].lower() == inside:
            return cell, view, words
    return None


def describe(path, cells):
    """The device's terminals, size and view, from the netlists of the run."""
    found = device_line(path, cells)
    if found is None:
        return f"{path} (not found in the run's netlists)"
    cell, view, words = found
    nodes = [word for word in words[1:] if "=" not in word]
    sizes = [word for word in words[1:] if word.lower().startswith(("w=", "l="))]
    terminals = " ".join(f"{pin}={net}" for pin, net in zip("dgsb", nodes[:4]))
    return f"{cell} {words[0]} ({view}), {nodes[-1]} {' '.join(sizes)}, {terminals}"


def likeness(path, cells):
    """What the fingers of one drawn device share: cell, model, L, gate, bulk and
    the two channel nets in either order. Extraction makes each finger a device
    of its own; a device not found stands alone."""
    found = device_line(path, cells)
    if found is None:
        return ("alone", path)
    cell, _, words = found
    nodes = [word.lower() for word in words[1:] if "=" not in word]
    length = [word.lower() for word in words[1:] if word.lower().startswith("l=")]
    if len(nodes) < 5:
        return ("alone", path)
    drain, gate, source, bulk = nodes[:4]
    return (cell, nodes[-1], tuple(length), gate, bulk, frozenset((drain, source)))


def largest_shares(total, devices, cells, count=LARGEST):
    """The devices that give most of the output noise power, largest first, the
    fingers of one drawn device taken together: (share in %, fingers, first path)."""
    groups = {}
    for path in sorted(devices):
        power = (devices[path] / total) ** 2 * 100
        key = likeness(path, cells)
        share, fingers, first = groups.get(key, (0.0, 0, path))
        groups[key] = (share + power, fingers + 1, first)
    return sorted(groups.values(), key=lambda group: (-group[0], group[2]))[:count]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--noise", default="noise.txt", help="file written by the noise bench")
    parser.add_argument("--devices", default="noise_devices.txt",
                        help="each device's noise at 1 MHz, as the bench printed it")
    parser.add_argument("--cells", default="cells.spice", help="netlists of the run")
    args = parser.parse_args(argv)
    try:
        celsius, density, output_rms, reset_rms = read_noise(in_run_folder(args.noise))
        total, devices = read_device_noise(in_run_folder(args.devices))
        try:
            with open(in_run_folder(args.cells)) as handle:
                cells = subcircuit_lines(handle.read())
        except OSError as failure:
            raise NoiseError(f"cannot read {args.cells}: {failure.strerror}") from None
    except NoiseError as error:
        print(f"sespa_noise: {error}", file=sys.stderr)
        return 1
    for share, fingers, path in largest_shares(total, devices, cells):
        together = f"{fingers} fingers like " if fingers > 1 else ""
        print(f"# {share:5.1f} % of the noise power at 1 MHz: {together}{describe(path, cells)}")
    shares = sampled_shares(celsius, output_rms, reset_rms)
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    print(f"input_1mhz_nv = {density * 1e9:.4f}")
    for name, value in shares.items():
        print(f"sampled_{name}_uv = {value * 1e6:.3f}")
    print(f"sampled_input_uv = {total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
