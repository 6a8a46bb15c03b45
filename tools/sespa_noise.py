#!/usr/bin/env python3
"""Input noise density and the sampled-noise estimate, from the noise bench."""

import argparse
import math
import sys

from sespa_table import in_run_folder, read_table

BOLTZMANN = 1.380649e-23
HEADER = ["celsius", "density", "output_rms"]

# x4 range, per side: Cs = Cs1 + Cx, and the capacitance on the summing node
# when p1e opens (Cs, Cf and about 0.5 pF of gate, switch and wiring)
SAMPLING_CAPACITANCE = 2.0e-12
SUMMING_CAPACITANCE = 3.0e-12
GAIN = 4


class NoiseError(Exception):
    pass


def read_noise(path):
    rows = read_table(path, HEADER, NoiseError)
    if len(rows) != 1:
        raise NoiseError(f"{path}: expected one line of values, found {len(rows)}")
    values = rows[0]
    celsius, density, output_rms = values
    if density <= 0 or output_rms <= 0 or celsius < -273.15:
        raise NoiseError(f"{path}: noise must be positive and the temperature physical")
    return celsius, density, output_rms


def sampled_noise(celsius, output_rms):
    """Input-referred rms noise of one x4 sample, in V.

    kT/Cs of the sampling and the charge noise kT Csum of the summing-node
    reset, referred through Cs, on each side, and the ota noise of the
    amplifying phase divided by the gain. ngspice has no periodic noise
    analysis, so this is an estimate.
    """
    thermal = BOLTZMANN * (celsius + 273.15)
    sampling = 2 * thermal / SAMPLING_CAPACITANCE
    reset = 2 * thermal * SUMMING_CAPACITANCE / SAMPLING_CAPACITANCE ** 2
    return math.sqrt(sampling + reset + (output_rms / GAIN) ** 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--noise", default="noise.txt", help="file written by the noise bench")
    args = parser.parse_args(argv)
    path = in_run_folder(args.noise)
    try:
        celsius, density, output_rms = read_noise(path)
    except NoiseError as error:
        print(f"sespa_noise: {error}", file=sys.stderr)
        return 1
    print(f"# ota noise of the amplifying phase {output_rms / GAIN * 1e6:.1f} uV rms, input referred")
    print(f"input_1mhz_nv = {density * 1e9:.4f}")
    print(f"sampled_input_uv = {sampled_noise(celsius, output_rms) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
