# Triode string characterisation from kit-model runs

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import kitruns

COMMON_MODE = 0.8
SWEEP = (3.3, 1.5, -0.005)
LINE_VC = [1.8, 2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.2]
PROBE_HZ = 1e5


@dataclass(frozen=True)
class Geometry:
    name: str
    w: float
    l: float
    units: int

    @property
    def total_l(self):
        return self.l * self.units

    @property
    def area(self):
        return self.w * self.l * self.units


@dataclass
class Curves:
    """Kit-model figures of one string at one corner."""
    vc: np.ndarray
    resistance: np.ndarray
    line_vc: np.ndarray
    line_c: np.ndarray
    gate_c: np.ndarray

    def vc_for(self, resistance):
        """VC at which the string has the given resistance, interpolated in conductance."""
        conductance = 1 / self.resistance
        target = 1 / resistance
        order = np.argsort(conductance)
        if not conductance.min() <= target <= conductance.max():
            raise ValueError(f"{resistance / 1e3:.2f} kOhm lies outside the swept range "
                             f"{self.resistance.min() / 1e3:.2f} to {self.resistance.max() / 1e3:.2f} kOhm")
        return float(np.interp(target, conductance[order], self.vc[order]))

    def line_at(self, vc):
        return float(np.interp(vc, self.line_vc, self.line_c))

    def gate_at(self, vc):
        return float(np.interp(vc, self.line_vc, self.gate_c))


def string_devices(geometry):
    nodes = ["a"] + [f"n{index}" for index in range(1, geometry.units)] + ["b"]
    return "".join(
        f"XM{index + 1} {nodes[index]} vc {nodes[index + 1]} 0 sg13_hv_nmos "
        f"w={geometry.w:g}u l={geometry.l:g}u ng=1 m=1\n"
        for index in range(geometry.units))


def deck(geometry, corner):
    start, stop, step = SWEEP
    points = " ".join(f"{value:g}" for value in LINE_VC)
    return f"""* {geometry.name} string at {corner['name']}
{kitruns.corner_models(corner)}{string_devices(geometry)}VA a 0 dc {COMMON_MODE + 0.005} ac 1
VB b 0 {COMMON_MODE - 0.005}
VC vc 0 2.5
.control
set noaskquit
set wr_singlescale
dc VC {start} {stop} {step}
let res = -0.01/i(va)
wrdata resistance.txt res
alter VA dc = {COMMON_MODE}
alter VB dc = {COMMON_MODE}
foreach v {points}
  alter VC dc = $v
  alter VC ac = 0
  alter VA ac = 1
  ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
  let line = 3*imag(-i(va))/(2*pi*{PROBE_HZ:g})
  alter VA ac = 0
  alter VC ac = 1
  ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
  let gate = -imag(i(vc))/(2*pi*{PROBE_HZ:g})
  echo "line $v $&ac1.line $&gate"
  destroy all
end
quit
.endc
.end
"""


LINE = re.compile(r"^line\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def characterise(geometry, corner, folder):
    """Resistance against VC at 0.8 V common mode, and line and gate capacitance against VC."""
    folder = Path(folder)
    kitruns.run(deck(geometry, corner), folder)
    rows = kitruns.read_table(folder / "resistance.txt", 1)
    vc = np.array([row[0] for row in rows])
    resistance = np.array([row[1] for row in rows])
    if len(vc) != round((SWEEP[0] - SWEEP[1]) / -SWEEP[2]) + 1:
        raise kitruns.RunError(f"{folder}: the VC sweep is cut short")
    if np.any(resistance <= 0) or np.any(np.diff(resistance) <= 0):
        raise kitruns.RunError(f"{folder}: the string resistance does not rise as VC falls")
    lines = LINE.findall((folder / "run.txt").read_text())
    if len(lines) != len(LINE_VC):
        raise kitruns.RunError(f"{folder}: expected {len(LINE_VC)} capacitance lines, found {len(lines)}")
    values = np.array([[float(word) for word in line] for line in lines])
    return Curves(vc, resistance, values[:, 0], values[:, 1], values[:, 2])


def read_extracted(path, size):
    """vc_design and cgg_area of one string size per corner, from a signoff values table."""
    figures = {}
    with open(path, newline="") as handle:
        rows = [row for row in handle if not row.startswith("#")]
    for row in csv.DictReader(rows):
        try:
            figures[(row["row"], row["where"])] = float(row["value"])
        except (KeyError, ValueError):
            raise ValueError(f"{path}: unreadable row {row}")
    table = {}
    for key in (f"vc_design_{size}", f"cgg_{size}"):
        table[key] = {where: value for (row, where), value in figures.items() if row == key}
        if not table[key]:
            raise ValueError(f"{path} has no {key} rows")
    return table


def design_resistance(f0, q, c2):
    """Sallen-Key resistance with Ra = Rb and C1/C2 = 4 Q^2."""
    return 1 / (4 * math.pi * f0 * c2 * q)
