#!/usr/bin/env python3
"""Buffer gain error and swing"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import wrdata

CONFIG = Path("signoff/section4.toml")
POINTS = {"055": 0.55, "080": 0.80, "105": 1.05}
MIDDLE = 0.80


def fail(message):
    print(f"buffer_tb: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_sweep(path):
    """The (vin, vout) points that the bench wrote, in rising vin."""
    points = wrdata.read_pairs(path, "vin", "vout")
    if len(points) < 3:
        raise ValueError(f"{path} holds {len(points)} points, too few for a slope")
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError(f"{path}: the input does not rise from point to point")
    return points


def gain_error(points):
    """1 - dVout/dVin in %, by central differences (one-sided at the ends)."""
    errors = []
    for index in range(len(points)):
        low = points[max(index - 1, 0)]
        high = points[min(index + 1, len(points) - 1)]
        errors.append(100 * (1 - (high[1] - low[1]) / (high[0] - low[0])))
    return errors


def error_at(points, errors, vin):
    """The gain error at vin, interpolated between sweep points."""
    if not points[0][0] <= vin <= points[-1][0]:
        raise ValueError(f"{vin} V lies outside the sweep ({points[0][0]} to {points[-1][0]} V)")
    for index in range(1, len(points)):
        if points[index][0] >= vin:
            x0, x1 = points[index - 1][0], points[index][0]
            share = (vin - x0) / (x1 - x0)
            return errors[index - 1] + share * (errors[index] - errors[index - 1])


def edge(points, errors, start, step, low, high):
    """The input where the gain error leaves [low, high], walking from index start by step.

    A sweep that stays inside gives its end."""
    inside = lambda value: low <= value <= high
    index = start
    while 0 <= index + step < len(points):
        following = index + step
        if not inside(errors[following]):
            value = errors[following]
            bound = high if value > high else low
            share = (bound - errors[index]) / (value - errors[index])
            return points[index][0] + share * (points[following][0] - points[index][0])
        index = following
    return points[index][0]


def swing(points, errors, low, high):
    """The lowest and highest input of the range around 0.8 V in which the gain error stays in its row."""
    start = min(range(len(points)), key=lambda index: abs(points[index][0] - MIDDLE))
    if abs(points[start][0] - MIDDLE) > 1e-9 + (points[-1][0] - points[0][0]) / (len(points) - 1):
        raise ValueError(f"the sweep does not reach {MIDDLE} V")
    if not low <= errors[start] <= high:
        raise ValueError(f"the gain error at {points[start][0]:.4g} V is {errors[start]:.4g} %, outside its row "
                         f"({low} to {high} %), so there is no swing")
    return edge(points, errors, start, -1, low, high), edge(points, errors, start, 1, low, high)


def error_limits(config):
    """The band of the gain error rows, which must all be the same."""
    rows = [row for row in tomllib.loads(config.read_text()).get("spec", [])
            if row.get("figure", "").startswith("buffer.err_pct_")]
    bands = {(row.get("min"), row.get("max")) for row in rows}
    if len(rows) != len(POINTS) or len(bands) != 1 or None in next(iter(bands)):
        raise ValueError(f"{config}: expected {len(POINTS)} gain error rows with one min and max, found "
                         f"{sorted(row['name'] for row in rows)} with {sorted(bands, key=str)}")
    return next(iter(bands))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding sweep.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--config", type=Path, default=CONFIG)
    arguments = parser.parse_args(argv)
    try:
        low, high = error_limits(arguments.config)
        points = read_sweep(Path(arguments.folder) / "sweep.txt")
        errors = gain_error(points)

        # Print the gain error at each input
        for name, vin in POINTS.items():
            print(f"err_pct_{name} = {error_at(points, errors, vin):.6g}")

        # Print the swing
        lowest, highest = swing(points, errors, low, high)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        fail(str(error))
    print(f"swing_lo_v = {lowest:.6g}")
    print(f"swing_hi_v = {highest:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
