#!/usr/bin/env python3
"""Section output noise"""

import argparse
import math
import os
import sys
from pathlib import Path

import wrdata

SPECTRUM = "noise_spectrum.txt"
BAND = (10.0, 5e6)
SPOTS = {"out_nv_1k": 1e3, "out_nv_1m": 1e6}

# Band edges as written by wrdata with ten digits
EDGE_TOLERANCE = 1e-6

# Widest step, a fifth of a decade, so that a spectrum with lines lost fails
WIDEST_STEP = 10 ** 0.2


def fail(message):
    print(f"noise_tb: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_spectrum(path):
    """The (frequency, density in V/rtHz) points that the bench wrote."""
    points = wrdata.read_pairs(path, "frequency", "density")
    for frequency, density in points:
        if frequency <= 0:
            raise ValueError(f"{path}: frequency {frequency:g} Hz is not positive")
        if density <= 0:
            raise ValueError(f"{path}: density {density:g} at {frequency:g} Hz is not positive")
    if len(points) < 2:
        raise ValueError(f"{path} holds {len(points)} points, too few for a band")
    for (low, _), (high, _) in zip(points, points[1:]):
        if high <= low:
            raise ValueError(f"{path}: the frequency does not rise from {low:g} Hz to {high:g} Hz")
        if high > low * WIDEST_STEP * (1 + EDGE_TOLERANCE):
            raise ValueError(f"{path}: the spectrum skips from {low:g} Hz to {high:g} Hz, "
                             f"more than a fifth of a decade")
    return points


def check_band(points, band=BAND):
    """Fail unless the spectrum starts and ends on the band's edges."""
    for name, found, wanted in (("starts", points[0][0], band[0]), ("ends", points[-1][0], band[1])):
        if abs(found / wanted - 1) > EDGE_TOLERANCE:
            raise ValueError(f"the spectrum {name} at {found:.7g} Hz, not at {wanted:g} Hz")


def segment_power(low, high):
    """Integral of the power density over one segment, taken as a power law between its ends."""
    (f0, d0), (f1, d1) = low, high
    p0, p1 = d0 * d0, d1 * d1
    ratio = math.log(f1 / f0)
    exponent = math.log(p1 / p0) / ratio + 1
    if abs(exponent * ratio) < 1e-9:
        return p0 * f0 * ratio
    return p0 * f0 * math.expm1(exponent * ratio) / exponent


def rms(points):
    """rms over the whole spectrum, in V."""
    return math.sqrt(sum(segment_power(low, high) for low, high in zip(points, points[1:])))


def density_at(points, frequency):
    """The density at a frequency inside the spectrum, interpolated as a power law."""
    if not points[0][0] <= frequency <= points[-1][0]:
        raise ValueError(f"{frequency:g} Hz lies outside the spectrum ({points[0][0]:g} to {points[-1][0]:g} Hz)")
    for (f0, d0), (f1, d1) in zip(points, points[1:]):
        if f0 <= frequency <= f1:
            share = math.log(frequency / f0) / math.log(f1 / f0)
            return d0 * (d1 / d0) ** share


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help=f"run folder holding {SPECTRUM} (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    try:
        points = read_spectrum(Path(arguments.folder) / SPECTRUM)
        check_band(points)
        total = rms(points)
        spots = {name: density_at(points, frequency) for name, frequency in SPOTS.items()}
    except (OSError, ValueError) as error:
        fail(str(error))

    # Print the band's rms and the spot densities
    print(f"out_uvrms = {total * 1e6:.6g}")
    for name, density in spots.items():
        print(f"{name} = {density * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
