# Sallen-Key half with distributed strings

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


@dataclass(frozen=True)
class Buffer:
    """Single-pole voltage buffer: open-loop gain a0, unity-gain frequency fu, open-loop output resistance ro."""
    a0: float = math.inf
    fu: float = math.inf
    ro: float = 0.0
    gain: float = 1.0

    def open_loop(self, s):
        if math.isinf(self.fu):
            return np.full_like(s, self.a0 if not math.isinf(self.a0) else 1e12, dtype=complex)
        if math.isinf(self.a0):
            return 2 * math.pi * self.fu / s
        pole = 2 * math.pi * self.fu / self.a0
        return self.a0 / (1 + s / pole)


@dataclass(frozen=True)
class Half:
    """One half of the section. Each string is a uniform RC line of resistance r and shunt capacitance c_line."""
    r: float
    c1: float
    c2: float
    c_line: float = 0.0
    c_x: float = 0.0
    c_y: float = 0.0
    c_out: float = 0.0
    buffer: Buffer = Buffer()


def line_admittance(r, c, s):
    """(y11, y12) of a uniform RC line."""
    theta = np.sqrt(s * r * c + 0j)
    small = np.abs(theta) < 1e-6
    safe = np.where(small, 1.0, theta)
    y11 = np.where(small, (1 + s * r * c / 3) / r, safe / np.tanh(safe) / r)
    y12 = np.where(small, -(1 - s * r * c / 6) / r, -safe / np.sinh(safe) / r)
    return y11, y12


def solve(half, frequency, inject=None):
    """Node voltages X, Y, OUT per frequency for a unit input, or for a unit injection when inject is given.

    inject names a source: 'ra' and 'rb' are noise currents across the strings (into X, and from Y to X),
    'buffer' is a voltage in series with the buffer input."""
    s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    y11, y12 = line_admittance(half.r, half.c_line, s)
    gain = half.buffer.gain * half.buffer.open_loop(s)
    ro = half.buffer.ro
    c1, c2 = s * half.c1, s * (half.c2 + half.c_y)
    cx, co = s * half.c_x, s * half.c_out
    size = len(s)
    matrix = np.zeros((size, 3, 3), dtype=complex)
    vector = np.zeros((size, 3), dtype=complex)

    # Node X
    matrix[:, 0, 0] = 2 * y11 + c1 + cx
    matrix[:, 0, 1] = y12
    matrix[:, 0, 2] = -c1

    # Node Y
    matrix[:, 1, 0] = y12
    matrix[:, 1, 1] = y11 + c2

    # Buffer output, written as ro times the current balance so that ro = 0 stays finite
    matrix[:, 2, 0] = -ro * c1
    matrix[:, 2, 1] = -gain
    matrix[:, 2, 2] = gain + 1 + ro * (c1 + co)

    if inject is None:
        vector[:, 0] = -y12
    elif inject == "ra":
        vector[:, 0] = 1
    elif inject == "rb":
        vector[:, 0] = 1
        vector[:, 1] = -1
    elif inject == "buffer":
        vector[:, 2] = gain
    else:
        raise ValueError(f"unknown source {inject!r}")
    return np.linalg.solve(matrix, vector[..., None])[..., 0]


def response_at_y(half, frequency):
    return solve(half, frequency)[:, 1]


def f0_and_q(half, low=1e4, high=1e8):
    """f0 at -90 degrees of Y over the input, and Q as the gain there over the DC gain."""
    grid = np.geomspace(low, high, 200)
    angles = np.unwrap(np.angle(response_at_y(half, grid))) + math.pi / 2
    crossing = np.nonzero((angles[:-1] > 0) & (angles[1:] <= 0))[0]
    if len(crossing) == 0:
        raise ValueError("no -90 degree crossing between "
                         f"{low:g} and {high:g} Hz")
    index = crossing[0]
    f0 = brentq(lambda f: np.angle(response_at_y(half, f)[0] * 1j), grid[index], grid[index + 1], xtol=1e-6)
    dc = abs(response_at_y(half, low / 100)[0])
    return f0, abs(response_at_y(half, f0)[0]) / dc


def tune(half, f0_target):
    """The half with r set so that f0 at Y is on target."""
    def error(r):
        f0 = f0_and_q(replace(half, r=r), f0_target / 30, f0_target * 30)[0]
        return math.log(f0 / f0_target)

    guess = 1 / (2 * math.pi * f0_target * math.sqrt(half.c1 * half.c2))
    r = brentq(error, guess / 3, guess * 3, xtol=1e-3)
    return replace(half, r=r)


def noise_density(half, frequency, temperature, buffer_density):
    """Output noise density (V/rtHz) of one half at OUT, and its parts: strings and buffer."""
    kelvin = temperature + ZERO_CELSIUS
    current = 4 * BOLTZMANN * kelvin / half.r
    ra = np.abs(solve(half, frequency, "ra")[:, 2]) ** 2 * current
    rb = np.abs(solve(half, frequency, "rb")[:, 2]) ** 2 * current
    buffer = np.abs(solve(half, frequency, "buffer")[:, 2]) ** 2 * np.asarray(buffer_density) ** 2
    return np.sqrt(ra + rb + buffer), np.sqrt(ra + rb), np.sqrt(buffer)


def integrate(frequency, density):
    """rms of a density over its frequency grid, trapezoidal on the power."""
    power = np.asarray(density) ** 2
    return float(math.sqrt(np.trapezoid(power, frequency)))
