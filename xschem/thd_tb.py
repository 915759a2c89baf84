#!/usr/bin/env python3
"""Section distortion from the measured periods of the differential output"""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

import wrdata

WAVE = "thd_wave.txt"
WINDOW = "thd_window.txt"
CONDITIONS = ("fin_hz", "settling", "periods", "steps", "tuned")
HIGHEST = 9

# Allow the window's start and length this fraction of a period off whole periods. wrdata prints the times
# to 9 digits or more, and 1e-5 of a period leaks the fundamental into the next harmonic near -100 dB.
PERIOD_TOLERANCE = 1e-5

# Allow each time step this fraction of the declared step
STEP_TOLERANCE = 1e-4


def fail(message):
    print(f"thd_tb: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_window(path):
    """The conditions that the deck wrote: fin_hz, settling, periods, steps and tuned."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in CONDITIONS:
            raise ValueError(f"{path}:{number}: expected one of {', '.join(CONDITIONS)} = value, found '{line.strip()}'")
        if name in values:
            raise ValueError(f"{path}:{number}: {name} is given twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    missing = [name for name in CONDITIONS if name not in values]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    if values["tuned"] != 1:
        raise ValueError("the VC search found no -90 degree point, so the deck ran no transient at a tuned VC")
    for name in ("settling", "periods", "steps"):
        if values[name] != round(values[name]) or values[name] < (0 if name == "settling" else 1):
            raise ValueError(f"{path}: {name} = {values[name]:g} is not a count")
    if not values["fin_hz"] > 0:
        raise ValueError(f"{path}: fin_hz = {values['fin_hz']:g} is not a frequency")
    return values


def read_wave(path):
    """The (time, value) points that wrdata wrote."""
    return wrdata.read_pairs(path, "time", "value")


def check_window(points, window):
    """The samples of the measured periods, less the last point, which repeats the first one period on.

    The points must be those that the deck declared: a step of one 9th-harmonic period over steps, starting
    after the settling periods and spanning exactly the measured periods."""
    fin = window["fin_hz"]
    periods = int(window["periods"])
    steps = int(window["steps"])
    count = HIGHEST * steps * periods
    if count <= 2 * HIGHEST * periods:
        raise ValueError(f"{steps} steps in each period of harmonic {HIGHEST} are too few to resolve it "
                         f"({count} samples in {periods} periods)")
    if len(points) != count + 1:
        raise ValueError(f"{len(points)} points written, where {periods} periods of {HIGHEST * steps} steps "
                         f"need {count + 1}")
    step = 1 / (HIGHEST * fin * steps)
    for index in range(count):
        length = points[index + 1][0] - points[index][0]
        if abs(length - step) > STEP_TOLERANCE * step:
            raise ValueError(f"time step {length:.6g} s at {points[index][0]:.9g} s is not the uniform "
                             f"step {step:.6g} s")
    start = points[0][0] * fin
    if abs(start - window["settling"]) > PERIOD_TOLERANCE:
        raise ValueError(f"the window starts {start:.7g} periods in, not after {window['settling']:g} "
                         f"settling periods")
    span = (points[-1][0] - points[0][0]) * fin
    if abs(span - periods) > PERIOD_TOLERANCE * periods:
        raise ValueError(f"the window spans {span:.7g} periods of {fin:g} Hz, not {periods} whole periods")
    return [value for _, value in points[:-1]]


def amplitude(samples, index):
    """The amplitude of DFT bin index of a real record."""
    count = len(samples)
    total = sum(value * cmath.exp(-2j * math.pi * index * position / count)
                for position, value in enumerate(samples))
    return 2 * abs(total) / count


def harmonics(samples, periods):
    """The amplitude of each harmonic 1 to 9. The fundamental must be the strongest bin of the record."""
    strongest = max(range(1, len(samples) // 2), key=lambda index: amplitude(samples, index))
    if strongest != periods:
        raise ValueError(f"the strongest bin is {strongest}, not the fundamental's bin {periods}, so the record "
                         f"is not the declared input frequency")
    amplitudes = {order: amplitude(samples, order * periods) for order in range(1, HIGHEST + 1)}
    zero = [order for order, value in amplitudes.items() if value == 0]
    if zero:
        raise ValueError(f"harmonic {zero[0]} reads exactly zero, which no simulated record gives")
    return amplitudes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."),
                        help=f"run folder holding {WAVE} and {WINDOW} (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    try:
        window = read_window(folder / WINDOW)
        samples = check_window(read_wave(folder / WAVE), window)
        amplitudes = harmonics(samples, int(window["periods"]))
        fundamental = amplitudes[1]
        ratios = {order: amplitudes[order] / fundamental for order in range(2, HIGHEST + 1)}
        thd_db = 20 * math.log10(math.sqrt(sum(ratio ** 2 for ratio in ratios.values())))
        levels = {order: 20 * math.log10(ratio) for order, ratio in ratios.items()}
    except (OSError, ValueError) as error:
        fail(str(error))

    # Print the total, each harmonic and the fundamental
    print(f"thd_db = {thd_db:.6g}")
    for order, level in levels.items():
        print(f"hd{order}_db = {level:.6g}")
    print(f"fund_vpp = {2 * fundamental:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
