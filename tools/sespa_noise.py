#!/usr/bin/env python3
"""Input noise density and the sampled-noise estimate, from the noise bench."""

import argparse
import math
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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--noise", default="noise.txt", help="file written by the noise bench")
    args = parser.parse_args(argv)
    path = in_run_folder(args.noise)
    try:
        celsius, density, output_rms, reset_rms = read_noise(path)
    except NoiseError as error:
        print(f"sespa_noise: {error}", file=sys.stderr)
        return 1
    shares = sampled_shares(celsius, output_rms, reset_rms)
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    print(f"input_1mhz_nv = {density * 1e9:.4f}")
    for name, value in shares.items():
        print(f"sampled_{name}_uv = {value * 1e6:.3f}")
    print(f"sampled_input_uv = {total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
