# Buffer first cut from kit-model runs

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import kitruns
import network

DEVICE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$", re.I)
SIZE = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)(u?)")
NOISE_START, NOISE_STOP, NOISE_POINTS = 10, 5e6, 20
OP_FIGURES = ("ids", "gm", "gmb", "gds", "vgs", "vds", "vth", "vdss", "cgg", "cgd", "cgs", "cgb", "cgdol", "cgsol", "cjd")
PROBE_HZ = 1.26e6
PAIR_ROLE, FOLLOWER_ROLE = "pair", "follower"


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    ng: int
    m: int
    role: str = ""
    drain: str = ""
    gate: str = ""
    source: str = ""

    @property
    def area(self):
        return self.w * self.l * self.m

    @property
    def handle(self):
        return f"@n.xbuf.{self.name.lower()}.n{self.model}"


@dataclass
class Corner:
    """Kit-model figures of the buffer at one corner and bias."""
    name: str
    scale: float
    supply_ua: float
    devices: dict
    a0: float
    fu: float
    phase_margin: float
    closed_3db: float
    zout_ohm: float
    ro: float
    gain_error: dict
    noise_frequency: np.ndarray = field(repr=False, default=None)
    noise_density: np.ndarray = field(repr=False, default=None)
    noise_parts: dict = field(default_factory=dict)

    def model(self):
        return network.Buffer(a0=self.a0, fu=self.fu, ro=self.ro)


def read_devices(path, roles):
    """The devices of the buffer subcircuit, each with its role from the role table."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        match = DEVICE.match(line.strip())
        if not match:
            continue
        sizes = {key.lower(): float(value) * (1e-6 if unit == "u" else 1) for key, value, unit in SIZE.findall(match[7])}
        for key in ("w", "l"):
            if key not in sizes:
                raise ValueError(f"{path}: {match[1]} has no {key}")
        device = Device(match[1], match[6].lower(), sizes["w"] * 1e6 if sizes["w"] < 1e-3 else sizes["w"],
                        sizes["l"] * 1e6 if sizes["l"] < 1e-3 else sizes["l"],
                        int(sizes.get("ng", 1)), int(sizes.get("m", 1)),
                        drain=match[2].lower(), gate=match[3].lower(), source=match[4].lower())
        devices[device.name.lower()] = device
    if not devices:
        raise ValueError(f"{path} holds no sg13_hv devices")
    for role, names in roles.items():
        for name in names:
            if name.lower() not in devices:
                raise ValueError(f"{path} has no device {name} ({role})")
            devices[name.lower()].role = role
    unassigned = [device.name for device in devices.values() if not device.role]
    if unassigned:
        raise ValueError(f"{path}: no role for {', '.join(unassigned)}")
    return devices


def testbench(netlist, corner, ibias, load, vin=0.8, analysis=""):
    """The buffer in unity gain with the section's load at OUT: C1 in series with X's resistance and capacitance."""
    return f"""* buffer at {corner['name']}
{kitruns.corner_models(corner)}.include {netlist}
VDD vdd 0 {corner.get('vdd', 3.3)}
IBIAS ibias 0 {ibias:.6g}
VIN in 0 dc {vin} ac 1
XBUF in out ibias vdd 0 buffer_first_cut
CLOAD out x {load['c1']:.6g}
RLOAD x 0 {load['rx']:.6g}
CX x 0 {load['cx']:.6g}
{analysis}
.end
"""


def open_loop_copy(netlist, devices, folder):
    """A copy of the buffer with the feedback gate of the pair on a port of its own (FB)."""
    feedback = [device for device in devices.values() if device.role == PAIR_ROLE and device.gate == "out"]
    if len(feedback) != 1:
        raise ValueError(f"{netlist}: expected one pair device with its gate on OUT, found {len(feedback)}")
    lines = []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = f".subckt buffer_open_loop {' '.join(words[2:])} FB"
        elif words and words[0].lower() == feedback[0].name.lower():
            words[2] = "FB"
            line = " ".join(words)
        lines.append(line)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "buffer_open_loop.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_break(netlist, corner, ibias, load):
    """Open-loop run: the feedback gate follows OUT at DC through a large inductor and takes AC through a large capacitor."""
    return f"""* buffer loop at {corner['name']}
{kitruns.corner_models(corner)}.include {netlist}
VDD vdd 0 {corner.get('vdd', 3.3)}
IBIAS ibias 0 {ibias:.6g}
VIN in 0 dc 0.8
XBUF in out ibias vdd 0 fb buffer_open_loop
LBREAK out fb 1e6
CBREAK fb drive 1
VDRIVE drive 0 dc 0 ac 1
CLOAD out x {load['c1']:.6g}
RLOAD x 0 {load['rx']:.6g}
CX x 0 {load['cx']:.6g}
"""


def characterise(netlist, devices, corner, scale, ibias, load, folder, noise=True):
    """Operating point, loop gain, closed-loop response, output impedance and noise at one corner."""
    folder = Path(folder)
    current = ibias * scale
    prints = "\n".join(f"print {device.handle}[{figure}]" for device in devices.values() for figure in OP_FIGURES)
    points = f"dec 50 1e3 1e9"

    # Operating point and closed loop
    analysis = f""".control
set noaskquit
op
let supply_ua = -i(vdd)*1e6
print supply_ua
{prints}
ac {points}
let gain = v(out)
meas ac closed_3db when vdb(out)=-3.0103
alter VIN ac = 0
alter IBIAS ac = 0
.endc
"""
    op = kitruns.run(testbench(netlist, corner, current, load, analysis=analysis), folder / "op",
                     expect=["supply_ua", "closed_3db"])
    figures = {}
    for device in devices.values():
        figures[device.name] = {figure: op[f"{device.handle}[{figure}]".lower()] for figure in OP_FIGURES}

    # Loop gain
    control = f""".control
set noaskquit
ac {points}
let loop = -v(out)/v(fb)
let loop_db = db(loop)
let loop_phase = 180*cph(loop)/pi
meas ac a0_db find loop_db at=1e3
meas ac fu when loop_db=0
let fu_value = fu
meas ac phase_at_fu find loop_phase at=fu_value
.endc
.end
"""
    opened = open_loop_copy(netlist, devices, folder / "loop")
    loop = kitruns.run(loop_break(opened, corner, current, load) + control, folder / "loop",
                       expect=["a0_db", "fu", "phase_at_fu"])

    # Output impedance at f0
    control = f""".control
set noaskquit
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let zout = abs(v(out))
print zout
.endc
"""
    zout = kitruns.run(testbench(netlist, corner, current, load, analysis=control).replace(
        "VIN in 0 dc 0.8 ac 1", "VIN in 0 dc 0.8\nIPROBE 0 out dc 0 ac 1"), folder / "zout", expect=["zout"])

    # Gain error over the swing
    gain_error = {}
    for vin in (0.55, 0.8, 1.05):
        control = f""".control
set noaskquit
op
let error_pct = 100*(v(out)-v(in))/(v(in)-0.0001)
print error_pct
print v(out)
.endc
"""
        result = kitruns.run(testbench(netlist, corner, current, load, vin=vin, analysis=control),
                             folder / f"swing_{vin:g}", expect=["error_pct"])
        gain_error[vin] = result["error_pct"]

    follower = next(device for device in devices.values() if device.role == FOLLOWER_ROLE)
    follower_op = figures[follower.name]
    ro = 1 / (follower_op["gm"] + follower_op["gmb"] + follower_op["gds"])
    result = Corner(corner["name"], scale, op["supply_ua"], figures, 10 ** (loop["a0_db"] / 20), loop["fu"],
                    180 + loop["phase_at_fu"], op["closed_3db"], zout["zout"], ro, gain_error)
    if noise:
        result.noise_frequency, result.noise_density, result.noise_parts = noise_run(
            netlist, devices, corner, current, load, folder / "noise")
    return result


def noise_run(netlist, devices, corner, current, load, folder):
    """Input-referred noise density of the buffer in unity gain, and the integrated part of each device role."""
    control = f""".control
set noaskquit
set sqrnoise
noise v(out) VIN dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1
setplot noise1
wrdata inoise.txt inoise_spectrum
setplot noise2
print all
.endc
"""
    folder = Path(folder)
    output = kitruns.run(testbench(netlist, corner, current, load, analysis=control), folder)
    rows = kitruns.read_table(folder / "inoise.txt", 1)
    frequency = np.array([row[0] for row in rows])
    density = np.sqrt(np.array([row[1] for row in rows]))
    parts = {}
    # Sum each device's sources, because the total that ngspice prints per kit device is not their sum
    for device in devices.values():
        prefix = f"onoise_total_{device.handle[1:]}_"
        sources = [value for name, value in output.items() if name.startswith(prefix)]
        if not sources:
            raise kitruns.RunError(f"{folder}: no noise sources for {device.name}")
        parts[device.role] = parts.get(device.role, 0.0) + sum(sources)
    return frequency, density, parts


def node_capacitance(devices, operating_point, load):
    """Capacitance of the high-impedance node, and the follower's gain into the section's load at high frequency.

    The drains on the node add their junction and gate overlap capacitance. The follower's gate adds its
    gate-drain part in full and its gate-source part reduced by the follower's gain."""
    follower = next(device for device in devices.values() if device.role == FOLLOWER_ROLE)
    point = operating_point[follower.name]
    sink = [device for device in devices.values() if device.drain == follower.source and device is not follower]
    conductance = point["gm"] + point["gmb"] + point["gds"] + sum(operating_point[device.name]["gds"] for device in sink)
    gain = point["gm"] / (conductance + 1 / load["rx"])
    capacitance = abs(point["cgd"]) + point["cgdol"] + point["cgb"] + (point["cgs"] + point["cgsol"]) * (1 - gain)
    for device in devices.values():
        if device.drain == follower.gate:
            capacitance += operating_point[device.name]["cjd"] + operating_point[device.name]["cgdol"]
        elif device.gate == follower.gate and device is not follower:
            capacitance += operating_point[device.name]["cgg"]
    return capacitance, gain


def predicted_bandwidth(devices, operating_point, load):
    """Half the pair's gm over 2 pi C of the high-impedance node, times the follower's gain.

    Above the pole of the load mirror only the feedback half of the pair drives the node."""
    pair = next(device for device in devices.values() if device.role == PAIR_ROLE)
    capacitance, gain = node_capacitance(devices, operating_point, load)
    return operating_point[pair.name]["gm"] / 2 / (2 * math.pi * capacitance) * gain


def supply_ua(netlist, corner, ibias, load, folder):
    """Supply current of the buffer in unity gain at 0.8 V."""
    control = """.control
set noaskquit
op
let supply_ua = -i(vdd)*1e6
print supply_ua
.endc
"""
    return kitruns.run(testbench(netlist, corner, ibias, load, analysis=control), folder, expect=["supply_ua"])["supply_ua"]
