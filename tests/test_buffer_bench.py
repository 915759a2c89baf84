# Buffer schematic, testbench and rows against the first cut, ideal buffers and the kit model

import cmath
import json
import math
import re
import sys
import tomllib
from dataclasses import replace

import numpy as np
import pytest

import spice

PROTOTYPE = spice.ROOT / "prototype"
sys.path.insert(0, str(PROTOTYPE))
sys.path.insert(0, str(spice.ROOT / "xschem"))

import buffer as buffers  # noqa: E402
import buffer_tb  # noqa: E402
import kitruns  # noqa: E402
import network  # noqa: E402
import sizing  # noqa: E402

SIZING = json.loads((PROTOTYPE / "sizing.json").read_text())
FIRST_CUT = PROTOTYPE / "buffer_first_cut.spice"
NETLIST = spice.ROOT / "build/xschem/buffer.spice"
CONFIG = spice.ROOT / "signoff/section4.toml"
CASE = spice.ROOT / "tests/cases/ideal_buffer.spice"
CORNERS = {corner["name"]: corner for corner in
           tomllib.loads((spice.ROOT / "signoff/section4.limits.toml").read_text())["corner"]}
F0_HZ = 1260.7e3
BOLTZMANN = 1.380649e-23
DEVICE = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s+"
                    r"ng=(\d+)\s+m=(\d+)\s*$", re.I)


def rows():
    return {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}


def load():
    buffer = SIZING["buffer"]["load"]
    return {"c1": buffer["c1_pf"] * 1e-12, "rx": buffer["rx_kohm"] * 1e3, "cx": buffer["cx_ff"] * 1e-15}


# Schematic against the first cut

def subcircuit(text, prefix="xm"):
    """Ports and devices of the one subckt in a netlist: name less prefix -> (d, g, s, b, model, w, l, ng, m)."""
    lines = [line.strip() for line in re.sub(r"\n\+", " ", text).splitlines()]
    body = [line for line in lines if line and not line.startswith("*")]
    headers = [line for line in body if line.lower().startswith(".subckt")]
    if len(headers) != 1 or not any(line.lower().startswith(".ends") for line in body):
        raise ValueError("expected one complete .subckt")
    ports = [port.lower() for port in headers[0].split()[2:]]
    devices = {}
    inside = False
    for line in body:
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = True
            continue
        if lowered.startswith(".ends"):
            break
        if not inside:
            continue
        match = DEVICE.match(line)
        if not match:
            raise ValueError(f"unreadable device line '{line}'")
        if not match[1].lower().startswith(prefix):
            raise ValueError(f"device name '{match[1]}' does not start with {prefix.upper()}")
        devices[match[1].lower()[len(prefix):]] = tuple(word.lower() for word in match.groups()[1:6]) + (
            float(match[7]), float(match[8]), int(match[9]), int(match[10]))
    if not devices:
        raise ValueError("no sg13_hv devices in the subckt")
    return ports, devices


def differences(schematic, first_cut):
    """What differs between two (ports, devices) pairs, as readable lines."""
    found = []
    if schematic[0] != first_cut[0]:
        found.append(f"ports {schematic[0]} against {first_cut[0]}")
    for name in sorted(set(schematic[1]) | set(first_cut[1])):
        ours, theirs = schematic[1].get(name), first_cut[1].get(name)
        if ours != theirs:
            found.append(f"{name}: schematic {ours}, first cut {theirs}")
    return found


def feedback_tied(circuit):
    """The circuit with FB taken off its ports and joined to OUT, as the section ties them."""
    ports, devices = circuit
    tied = {name: tuple("out" if word == "fb" else word for word in device) for name, device in devices.items()}
    return [port for port in ports if port != "fb"], tied


def feedback_faults(circuit):
    """What keeps FB from being the feedback gate alone, as readable lines."""
    ports, devices = circuit
    found = []
    if ports != ["in", "out", "fb", "ibias", "vdd", "vss"]:
        found.append(f"ports {ports}")
    on_fb = sorted(f"{name} pin {index}" for name, device in devices.items()
                   for index, net in enumerate(device[:4]) if net == "fb")
    if on_fb != ["pair_fb pin 1"]:
        found.append(f"FB reaches {on_fb or 'nothing'}, not the feedback pair's gate alone")
    return found


def test_schematic_holds_the_first_cut():
    """Every device of the first cut with the same terminal nets, model, w, l, ng and m, once FB is tied to OUT."""
    schematic = subcircuit(NETLIST.read_text())
    first_cut = subcircuit(FIRST_CUT.read_text(), "x")
    print(f"schematic {len(schematic[1])} devices, first cut {len(first_cut[1])} devices")
    assert len(first_cut[1]) == 23
    assert feedback_faults(schematic) == []
    assert differences(feedback_tied(schematic), first_cut) == []


@pytest.mark.parametrize("change", ["gate", "extra", "port"])
def test_feedback_port_misplaced(change):
    """The feedback gate left on OUT, FB on a second device, or FB off the ports: the first cut alone would not tell."""
    edits = {
        "gate": (r"(XMpair_fb \S+) FB ", r"\1 OUT "),
        "extra": (r"(XMcomp \S+ \S+ \S+) VSS ", r"\1 FB "),
        "port": (r"(?m)^(\.subckt buffer IN OUT) FB (IBIAS VDD VSS)", r"\1 \2"),
    }
    pattern, replacement = edits[change]
    changed, count = re.subn(pattern, replacement, NETLIST.read_text())
    assert count == 1
    found = feedback_faults(subcircuit(changed))
    print(found)
    assert found


@pytest.mark.parametrize("change", ["w", "l", "ng", "net", "missing", "extra", "port"])
def test_changed_schematic_differs(change):
    text = NETLIST.read_text()
    edits = {
        "w": (r"(XMsink_fb .* w=)15u", r"\g<1>16u"),
        "l": (r"(XMpair_in .* l=)0.5u", r"\g<1>0.6u"),
        "ng": (r"(XMtail .* ng=)14", r"\g<1>13"),
        "net": (r"XMcasn_fb high_z", "XMcasn_fb mirror"),
        "missing": (r"(?m)^XMcomp .*\n", ""),
        "extra": (r"(?m)^(XMcomp .*)$", r"\1\nXMspare VSS high_z VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1"),
        "port": (r"(?m)^(\.subckt buffer IN OUT FB) IBIAS VDD VSS", r"\1 VDD IBIAS VSS"),
    }
    pattern, replacement = edits[change]
    changed, count = re.subn(pattern, replacement, text)
    assert count == 1
    found = differences(feedback_tied(subcircuit(changed)), subcircuit(FIRST_CUT.read_text(), "x"))
    print(found)
    assert found


@pytest.mark.parametrize("damage", ["size", "cut", "empty"])
def test_garbled_schematic_fails(damage):
    text = NETLIST.read_text()
    if damage == "size":
        text = text.replace("w=40u", "w=4O0u", 1)
    elif damage == "cut":
        text = text[:text.index("XMcomp")]
    else:
        text = ""
    with pytest.raises(ValueError):
        subcircuit(text)


# Testbench on ideal buffers

def ideal_deck(tmp_path, temp=0, bench="buffer_tb", **values):
    """A bench on the ideal buffer with the given parameters."""
    case = CASE.read_text()
    for name, value in values.items():
        case, count = re.subn(rf"\b{name}=\S+", f"{name}={value:.9g}", case)
        assert count == 1, name
    (tmp_path / "ideal.spice").write_text(case)
    deck = re.sub(r"(?ims)^\.subckt buffer .*?^\.ends\s*$", "", spice.bench(bench))
    deck = spice.with_include(deck, tmp_path / "ideal.spice")
    return deck.replace("\n.lib cornerMOShv.lib", f"\n.param vdd=3.3\n.temp {temp}\n.lib cornerMOShv.lib", 1)


def post(folder):
    """Run the bench's gain error and swing script as signoff does."""
    code, out, err, figures = spice.post("xschem/buffer_tb.py", folder)
    return code, out + err, figures


def run_ideal(tmp_path, temp=0, **values):
    code, output, figures = spice.run(ideal_deck(tmp_path, temp, **values), tmp_path)
    assert code == 0, output[-2000:]
    status, text, more = post(tmp_path)
    print(text)
    return figures, status, text, more


def run_ideal_op(tmp_path, **values):
    code, output, figures = spice.run(ideal_deck(tmp_path, bench="buffer_op_tb", **values), tmp_path)
    assert code == 0, output[-2000:]
    return figures


def stimulus(bench):
    """The bench's instance, sources, load and loop-probe voltage lines, without the injected currents."""
    lines = spice.bench(bench).split("\n")
    start = next(index for index, line in enumerate(lines) if line.startswith("Xbuf "))
    stop = next(index for index, line in enumerate(lines) if line.startswith(".lib"))
    return sorted(line for line in lines[start:stop] if line.strip() and not line.startswith(("Iprobe", "Itian")))


def test_operating_point_bench_drives_the_buffer_alike():
    """The mismatch samples run the operating-point bench, so it must hold the buffer as the main bench does."""
    print("\n".join(stimulus("buffer_op_tb")))
    assert stimulus("buffer_op_tb") == stimulus("buffer_tb")
    assert "Vtian fb out dc 0 ac 0" in stimulus("buffer_tb")


GRID = np.geomspace(1, 1e9, 200001)


def ideal_loop(frequency, a0, p1, p2, ro, cfb=0.0):
    """The loop gain of the ideal buffer with the section's load and FB's capacitance on OUT, and that load."""
    s = 2j * math.pi * frequency
    parts = load()
    branch = 1 / (s * parts["c1"]) + 1 / (1 / parts["rx"] + s * parts["cx"])
    outside = 1 / (1 / branch + s * cfb)
    return a0 / ((1 + s / (2 * math.pi * p1)) * (1 + s / (2 * math.pi * p2))) * outside / (outside + ro), outside


def crossing(loop):
    """Crossover in MHz and phase margin in degrees of a loop gain on GRID."""
    index = np.flatnonzero(np.abs(loop) < 1)[0]
    return GRID[index] / 1e6, 180 + math.degrees(cmath.phase(loop[index]))


def closed_reading(loop, pin):
    """H/(1 - H) of the closed loop when IN alone passes a pole at pin."""
    closed = loop / (1 + loop) / (1 + 1j * GRID / pin)
    return closed, closed / (1 - closed)


def expected(a0, p1, p2, ro, cfb=0.0, pin=math.inf):
    """Closed-loop and loop-break figures, closed-loop -3 dB, gain at 10 Hz and output impedance at f0."""
    loop = ideal_loop(GRID, a0, p1, p2, ro, cfb)[0]
    closed, reading = closed_reading(loop, pin)
    fu, pm = crossing(reading)
    loop_fu, loop_pm = crossing(loop)
    f3db = GRID[np.flatnonzero(np.abs(closed) < 1 / math.sqrt(2))[0]]
    loop_f0, outside = ideal_loop(F0_HZ, a0, p1, p2, ro, cfb)
    amplifier = loop_f0 * (outside + ro) / outside
    zout = abs(1 / (1 / outside + (1 + amplifier) / ro))
    return {"fu_mhz": fu, "pm_deg": pm, "loop_fu_mhz": loop_fu, "loop_pm_deg": loop_pm, "f3db_mhz": f3db / 1e6,
            "a0_db": 20 * math.log10(abs(ideal_loop(10, a0, p1, p2, ro, cfb)[0])), "zout_ohm": zout}


def two_pole(a0, p1, p2):
    """Crossover in MHz and phase margin of a0/((1 + s/p1)(1 + s/p2)) by hand: |L| = 1 is a quadratic in f^2."""
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - a0 ** 2
    fu = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return fu / 1e6, 180 - math.degrees(math.atan(fu / p1) + math.atan(fu / p2))


@pytest.mark.parametrize("a0, p1, p2, ro", [(1000, 40e3, 200e6, 1), (30000, 1.5e3, 60e6, 5000)])
def test_ideal_buffer_reads_back(tmp_path, a0, p1, p2, ro):
    """Closed-loop and loop-break readings, bandwidth and output impedance of known two-pole buffers."""
    figures, status, text, more = run_ideal(tmp_path, a0=a0, p1=p1, p2=p2, ro=ro)
    for name, value in expected(a0, p1, p2, ro).items():
        print(f"{name}: bench {figures[name]:.5g}, expected {value:.5g}")
        assert figures[name] == pytest.approx(value, rel=0.003, abs=1e-4)


@pytest.mark.parametrize("a0, p1, p2", [(1000, 40e3, 200e6), (3000, 10e3, 50e6)])
def test_loop_break_reads_a_two_pole_loop(tmp_path, a0, p1, p2):
    """The Tian probe's crossover and phase margin of a two-pole loop with a stiff output, against the hand figures."""
    figures, status, text, more = run_ideal(tmp_path, a0=a0, p1=p1, p2=p2, ro=1e-3)
    fu, pm = two_pole(a0, p1, p2)
    print(f"loop break: {figures['loop_fu_mhz']:.4f} MHz, {figures['loop_pm_deg']:.3f} degrees; "
          f"hand: {fu:.4f} MHz, {pm:.3f} degrees")
    assert figures["loop_fu_mhz"] == pytest.approx(fu, rel=0.003)
    assert figures["loop_pm_deg"] == pytest.approx(pm, abs=0.2)


def test_loop_break_reads_the_loop_where_the_closed_loop_does_not(tmp_path):
    """A pole on IN alone and a capacitive FB: the probe reads the loop, and H/(1 - H) and the voltage run alone do not.

    The voltage run alone, -v(OUT)/v(FB), misses the current that FB draws, which the current run puts back."""
    values = {"a0": 1000, "p1": 40e3, "p2": 200e6, "ro": 1000, "cfb": 2e-12, "pin": 60e6}
    figures, status, text, more = run_ideal(tmp_path, **values)
    wanted = expected(**values)
    s = 2j * math.pi * GRID
    branch = ideal_loop(GRID, values["a0"], values["p1"], values["p2"], values["ro"])[1]
    amplifier = ideal_loop(GRID, values["a0"], values["p1"], values["p2"], 0.0)[0]
    voltage_only = crossing((s * values["cfb"] + amplifier / values["ro"]) / (1 / values["ro"] + 1 / branch))
    print(f"loop break: bench {figures['loop_fu_mhz']:.3f} MHz, {figures['loop_pm_deg']:.2f} degrees; "
          f"expected {wanted['loop_fu_mhz']:.3f} MHz, {wanted['loop_pm_deg']:.2f} degrees")
    print(f"closed loop: bench {figures['fu_mhz']:.3f} MHz, {figures['pm_deg']:.2f} degrees; "
          f"expected {wanted['fu_mhz']:.3f} MHz, {wanted['pm_deg']:.2f} degrees")
    print(f"voltage run alone would read {voltage_only[0]:.3f} MHz, {voltage_only[1]:.2f} degrees")
    for name in ("loop_fu_mhz", "fu_mhz"):
        assert figures[name] == pytest.approx(wanted[name], rel=0.003)
    for name in ("loop_pm_deg", "pm_deg"):
        assert figures[name] == pytest.approx(wanted[name], abs=0.2)
    assert abs(wanted["loop_fu_mhz"] / wanted["fu_mhz"] - 1) > 0.1
    assert abs(wanted["loop_pm_deg"] - wanted["pm_deg"]) > 2
    assert abs(voltage_only[0] / wanted["loop_fu_mhz"] - 1) > 0.1
    assert abs(voltage_only[1] - wanted["loop_pm_deg"]) > 2


@pytest.mark.parametrize("values", [{"a0": 0.5}, {"a0": 1e5, "p1": 1e5}], ids=["below_unity", "beyond_sweep"])
def test_loop_break_without_crossover_fails(tmp_path, values):
    """A loop that never crosses unity inside the sweep prints no loop figure and reports the failed measure."""
    code, output, figures = spice.run(ideal_deck(tmp_path, **values), tmp_path)
    print("\n".join(line for line in output.splitlines() if "loop_fu" in line or "tian" in line))
    assert "loop_fu_mhz" not in figures and "loop_pm_deg" not in figures
    assert "meas ac loop_fu_hz when tian_db=0 fall=1 failed" in output


@pytest.mark.parametrize("vos", [0.004, -0.007])
def test_ideal_offset_reads_back(tmp_path, vos):
    """An input offset less the gain error of a0 = 1000 at 0.8 V."""
    a0 = 1000
    figures = run_ideal_op(tmp_path, a0=a0, vos=vos)
    wanted = 1000 * (a0 * (0.8 + vos) / (1 + a0) - 0.8)
    print(f"offset: bench {figures['offset_mv']:.4f} mV, expected {wanted:.4f} mV")
    assert figures["offset_mv"] == pytest.approx(wanted, rel=1e-4)


@pytest.mark.parametrize("temp", [0, 85])
def test_ideal_noise_reads_back(tmp_path, temp):
    """An input resistor gives sqrt(4kTR) at the input at both frequencies."""
    rn = 30e3
    figures, status, text, more = run_ideal(tmp_path, temp=temp, rn=rn)
    wanted = math.sqrt(4 * BOLTZMANN * (273.15 + temp) * rn) * 1e9
    for name in ("noise_nv_100k", "noise_nv_1m"):
        print(f"{name} at {temp} degC: bench {figures[name]:.4f}, expected {wanted:.4f}")
        assert figures[name] == pytest.approx(wanted, rel=0.01)


@pytest.mark.parametrize("temp, low, high", [(49.9, 1.0, 1.0), (50.1, sizing.RISE[0], sizing.RISE[1])])
def test_ideal_supply_follows_the_bias_rise(tmp_path, temp, low, high):
    """33 times IBIAS from VDD, with the low rise on the bench's IBIAS and the high rise on idd_max, from 50 degC up."""
    figures, status, text, more = run_ideal(tmp_path, temp=temp, kdd=33)
    print(f"at {temp} degC: idd {figures['idd_ua']:.4f} uA, idd_max {figures['idd_max_ua']:.4f} uA")
    assert figures["idd_ua"] == pytest.approx(33 * low, rel=1e-4)
    assert figures["idd_max_ua"] == pytest.approx(33 * high, rel=1e-4)


def test_ideal_gain_error_inside_the_row(tmp_path):
    """A constant gain error just inside the row: the swing is the whole sweep."""
    band = rows()["buffer_err_080"]["max"]
    a0 = math.ceil(100 / band * 1.01 - 1)
    figures, status, text, more = run_ideal(tmp_path, a0=a0)
    assert status == 0
    for name in ("err_pct_055", "err_pct_080", "err_pct_105"):
        assert more[name] == pytest.approx(100 / (1 + a0), rel=1e-3)
    sweep = buffer_tb.read_sweep(tmp_path / "sweep.txt")
    assert (more["swing_lo_v"], more["swing_hi_v"]) == (pytest.approx(sweep[0][0]), pytest.approx(sweep[-1][0]))


def test_ideal_gain_error_past_the_row(tmp_path):
    """A constant gain error just past the row: the errors print, and the swing fails."""
    band = rows()["buffer_err_080"]["max"]
    a0 = math.floor(100 / band / 1.01 - 1)
    figures, status, text, more = run_ideal(tmp_path, a0=a0)
    assert more["err_pct_080"] == pytest.approx(100 / (1 + a0), rel=1e-3)
    assert more["err_pct_080"] > band
    assert status != 0 and "no swing" in text
    assert "swing_lo_v" not in more and "swing_hi_v" not in more


# Gain error and swing script

def write_sweep(folder, error, start=0.1, stop=2.0, step=0.001):
    """A sweep whose gain error in % is error(vin)."""
    count = round((stop - start) / step)
    vin = [start + index * step for index in range(count + 1)]
    vout = [0.0]
    for low, high in zip(vin, vin[1:]):
        middle = (low + high) / 2
        vout.append(vout[-1] + (high - low) * (1 - error(middle) / 100))
    (folder / "sweep.txt").write_text("".join(f" {x:.15e}  {y:.15e} \n" for x, y in zip(vin, vout)))
    return vin


def band():
    return buffer_tb.error_limits(CONFIG)


def bump(centre, width, height):
    return lambda vin: height if abs(vin - centre) < width else 0.001


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("scale, leaves", [(1.01, True), (0.99, False)])
def test_swing_just_past_and_inside_the_row(tmp_path, side, scale, leaves):
    """An excursion to 1 % past either bound of the row ends the swing there, and 1 % inside does not."""
    low, high = band()
    height = (high if side == "high" else low) * scale
    write_sweep(tmp_path, bump(0.45, 0.02, height))
    status, text, figures = post(tmp_path)
    print(text)
    assert status == 0
    if leaves:
        assert figures["swing_lo_v"] == pytest.approx(0.47, abs=0.002)
    else:
        assert figures["swing_lo_v"] == pytest.approx(0.1)
    assert figures["swing_hi_v"] == pytest.approx(2.0)


@pytest.mark.parametrize("order", [(0.30, 0.45), (0.45, 0.30)])
def test_nearest_excursion_sets_the_swing(tmp_path, order):
    """Two excursions below 0.8 V in either order of height: the one nearer 0.8 V bounds the swing."""
    low, high = band()
    nearer, farther = (0.45, 0.30)
    heights = dict(zip(order, (2 * high, 1.5 * high)))
    write_sweep(tmp_path, lambda vin: heights[nearer] if abs(vin - nearer) < 0.02 else
                heights[farther] if abs(vin - farther) < 0.02 else 0.001)
    status, text, figures = post(tmp_path)
    print(text)
    assert figures["swing_lo_v"] == pytest.approx(nearer + 0.02, abs=0.002)


@pytest.mark.parametrize("edges", [(0.5, 1.6), (0.6, 1.3)])
def test_both_edges_read_back(tmp_path, edges):
    """The error rising outside a window in both directions: both edges, each at its own side."""
    low, high = band()
    write_sweep(tmp_path, lambda vin: 2 * high if vin < edges[0] else -2 * high if vin > edges[1] else 0.001)
    status, text, figures = post(tmp_path)
    print(text)
    assert (figures["swing_lo_v"], figures["swing_hi_v"]) == (pytest.approx(edges[0], abs=0.002),
                                                               pytest.approx(edges[1], abs=0.002))


def test_errors_read_back(tmp_path):
    write_sweep(tmp_path, lambda vin: 0.01 + 0.1 * (vin - 0.8))
    status, text, figures = post(tmp_path)
    print(text)
    for name, vin in (("err_pct_055", 0.55), ("err_pct_080", 0.80), ("err_pct_105", 1.05)):
        assert figures[name] == pytest.approx(0.01 + 0.1 * (vin - 0.8), abs=1e-6)


def test_never_inside_fails(tmp_path):
    low, high = band()
    write_sweep(tmp_path, lambda vin: 1.01 * high)
    status, text, figures = post(tmp_path)
    print(text)
    assert status != 0 and "no swing" in text
    assert "swing_lo_v" not in figures


@pytest.mark.parametrize("damage", ["missing", "word", "columns", "falling", "short", "middle"])
def test_garbled_sweep_fails(tmp_path, damage):
    write_sweep(tmp_path, lambda vin: 0.001)
    path = tmp_path / "sweep.txt"
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "word":
        lines[700] = lines[700].replace("e-01", "e-0l", 1)
    elif damage == "columns":
        lines[700] += " 1.0"
    elif damage == "falling":
        lines[700], lines[701] = lines[701], lines[700]
    elif damage == "short":
        lines = lines[:2]
    else:
        lines = lines[:500]
    if damage != "missing":
        path.write_text("\n".join(lines) + "\n")
    status, text, figures = post(tmp_path)
    print(text)
    assert status != 0 and "error" in text
    assert "swing_lo_v" not in figures


@pytest.mark.parametrize("damage", ["uneven", "missing", "one_sided"])
def test_error_rows_must_agree(tmp_path, damage):
    text = CONFIG.read_text()
    if damage == "uneven":
        text = text.replace("max = 0.174", "max = 0.175", 1)
    elif damage == "missing":
        text = text.replace('figure = "buffer.err_pct_105"', 'figure = "buffer.err_105"')
    else:
        text = re.sub(r"min = -0.174\n", "", text)
    config = tmp_path / "section4.toml"
    config.write_text(text)
    with pytest.raises(ValueError):
        buffer_tb.error_limits(config)


# Rows against the sizing and the section's model

def typical_half(buffer_model=network.Buffer()):
    """The schematic section at typ_cold, from which the sizing derives the buffer's rows."""
    row = SIZING["buffer"]["section_half"]
    half = network.Half(r=row["r_kohm"] * 1e3, c1=row["c1_pf"] * 1e-12, c2=row["c2_pf"] * 1e-12,
                        c_line=row["line_ff"] * 1e-15, buffer=buffer_model)
    return network.tune(half, SIZING["section"]["f0_hz"])


def q_per_gain_error():
    """Q change in % for 1 % of closed-loop DC gain error, from 0.1 % of error."""
    half = typical_half()
    slowed = replace(half, buffer=network.Buffer(a0=100 / 0.1 - 1))
    return 100 * (network.f0_and_q(slowed)[1] / network.f0_and_q(half)[1] - 1) / 0.1


def q_per_ohm():
    """Q change in % for 1 Ohm of output impedance at f0, the follower's output resistance varied at typ_cold."""
    row = SIZING["corners"]["typ_cold"]
    model = network.Buffer(a0=10 ** (row["a0_db"] / 20), fu=row["fu_mhz"] * 1e6, ro=0.0)
    half = typical_half(model)
    f0 = network.f0_and_q(half)[0]
    gain = model.open_loop(np.array([2j * math.pi * f0]))[0]
    ro = row["ro_ohm"]
    shifted = network.f0_and_q(replace(half, buffer=replace(model, ro=ro)))[1]
    return 100 * (shifted / network.f0_and_q(half)[1] - 1) / abs(ro / (1 + gain))


def test_gain_error_row_follows_the_q_budget():
    allowance = next(entry["allowance_pct"] for entry in SIZING["q_budget"] if entry["contribution"] == "buffer gain error")
    sensitivity = q_per_gain_error()
    bound = allowance / abs(sensitivity)
    print(f"Q moves {sensitivity:.3f} % per 1 % of gain error, so {allowance} % of Q allows {bound:.4f} % of gain error")
    # A row once written is never eased, so it may stay a little inside a bound that the sizing later widens
    for name in ("buffer_err_055", "buffer_err_080", "buffer_err_105"):
        assert rows()[name]["min"] == -rows()[name]["max"]
        assert 0.97 * bound <= rows()[name]["max"] <= bound + 5e-4


def test_sizing_q_per_gain_error_is_per_closed_loop_error():
    sensitivity = q_per_gain_error()
    print(f"sizing {SIZING['buffer']['q_per_gain_error']:.4f} % per %, section model {sensitivity:.3f} % per %")
    assert abs(SIZING["buffer"]["q_per_gain_error"]) == pytest.approx(abs(sensitivity), rel=0.2)


def test_zout_row_follows_the_q_budget():
    """A quarter of the buffer-bandwidth allowance, 0.5 % of Q, for the output impedance at f0, the row rounded down."""
    allowance = next(entry["allowance_pct"] for entry in SIZING["q_budget"] if entry["contribution"] == "buffer bandwidth")
    per_ohm = q_per_ohm()
    bound = allowance / 4 / per_ohm
    typical = SIZING["corners"]["typ_cold"]["zout_ohm"]
    print(f"Q moves {100 * per_ohm:.4f} % per 100 Ohm at f0, so {allowance / 4} % of Q allows {bound:.1f} Ohm; "
          f"the sizing's {typical:.1f} Ohm spends {per_ohm * typical:.3f} %")
    assert 0.97 * bound <= rows()["buffer_zout"]["max"] <= bound
    assert per_ohm * typical < allowance / 4


def test_other_rows_follow_the_sizing():
    table = rows()
    buffer = SIZING["buffer"]
    assert table["buffer_fu"]["min"] == pytest.approx(buffer["fu_min_mhz"], abs=0.005)
    assert table["buffer_a0"]["min"] == buffer["a0_min_db"]
    assert table["buffer_offset"]["max"] == pytest.approx(3 * SIZING["offset"]["budget_sigma_mv"], abs=0.01)
    assert table["buffer_offset"]["min"] == -table["buffer_offset"]["max"]
    assert (table["buffer_offset"]["samples"], table["buffer_offset"]["statistic"]) == (30, "3sigma")
    assert table["buffer_idd"]["corners"] == ["typ_cold"]
    assert SIZING["current"]["typ_cold"]["section_ua"] / 2 <= table["buffer_idd"]["max"]
    assert SIZING["current"]["fast_hot"]["section_ua"] / 2 <= table["buffer_idd_max"]["max"]
    assert all(not row.get("stretch", False) for row in table.values())


# Second calculations on the kit model at typ_cold

@pytest.fixture(scope="module")
def kit_bench(tmp_path_factory):
    """The bench on the schematic netlist at typ_cold."""
    folder = tmp_path_factory.mktemp("kit_bench")
    deck = spice.bench("buffer_tb").replace(".lib cornerMOShv.lib mos_tt\n",
                                            kitruns.corner_models(CORNERS["typ_cold"]) + ".param vdd=3.3\n", 1)
    code, output, figures = spice.run(deck, folder)
    assert code == 0, output[-2000:]
    status, text, more = post(folder)
    assert status == 0, text
    figures.update(more)
    print(", ".join(f"{name} {value:.5g}" for name, value in figures.items()))
    return figures


@pytest.fixture(scope="module")
def operating_point(tmp_path_factory):
    """Devices and kit operating point of the schematic netlist at typ_cold, bench bias, with FB tied to OUT."""
    folder = tmp_path_factory.mktemp("kit_op")
    netlist = folder / "buffer_first_cut.spice"
    text, count = re.subn(r"(?m)^\.subckt buffer IN OUT FB ", ".subckt buffer_first_cut IN OUT ", NETLIST.read_text())
    text, ties = re.subn(r"(?m)^(XMpair_fb \S+) FB ", r"\1 OUT ", text)
    assert (count, ties) == (1, 1)
    netlist.write_text(text)
    roles = {role: [name.replace("X", "XM", 1) for name in names] for role, names in sizing.BUFFER_ROLES.items()}
    devices = buffers.read_devices(netlist, roles)
    prints = "\n".join(f"print {device.handle}[{figure}]" for device in devices.values() for figure in buffers.OP_FIGURES)
    analysis = f".control\nset noaskquit\nop\n{prints}\n.endc\n"
    figures = kitruns.run(buffers.testbench(netlist, CORNERS["typ_cold"], sizing.IBIAS_A, load(), analysis=analysis),
                          folder)
    point = {device.name: {figure: figures[f"{device.handle}[{figure}]".lower()] for figure in buffers.OP_FIGURES}
             for device in devices.values()}
    return devices, point


def by_role(devices, role, drain=None):
    return next(device for device in devices.values() if device.role == role and drain in (None, device.drain))


def test_fu_against_node_capacitance(kit_bench, operating_point):
    """Half the pair's gm over 2 pi C at high_z, times the follower's gain into the load.

    The tail makes the source follow half of OUT, so the feedback device passes gm/2 of OUT, and above the load
    mirror's pole only that half reaches high_z. The hand figure leaves out the folding node's pole and reads high."""
    devices, point = operating_point
    capacitance, gain = buffers.node_capacitance(devices, point, load())
    hand = buffers.predicted_bandwidth(devices, point, load()) / 1e6
    print(f"high_z {capacitance * 1e15:.1f} fF, follower gain {gain:.3f}, hand {hand:.2f} MHz, "
          f"bench {kit_bench['fu_mhz']:.2f} MHz")
    assert 0.6 < hand / kit_bench["fu_mhz"] < 1.6


def test_fu_against_the_sizing_loop_break(kit_bench, tmp_path):
    """The closed-loop H/(1 - H) against the sizing's run of the first cut with its loop broken at the feedback gate."""
    devices = buffers.read_devices(FIRST_CUT, sizing.BUFFER_ROLES)
    result = buffers.characterise(FIRST_CUT, devices, CORNERS["typ_cold"], 1.0, sizing.IBIAS_A, load(), tmp_path,
                                  noise=False)
    print(f"loop break: fu {result.fu / 1e6:.2f} MHz, a0 {20 * math.log10(result.a0):.2f} dB, "
          f"phase margin {result.phase_margin:.2f} degrees; bench: fu {kit_bench['fu_mhz']:.2f} MHz, "
          f"a0 {kit_bench['a0_db']:.2f} dB, phase margin {kit_bench['pm_deg']:.2f} degrees")
    assert kit_bench["fu_mhz"] == pytest.approx(result.fu / 1e6, rel=0.10)

    # The sizing drives the gate from an ideal source, so OUT loses the gate's load and the margin reads high
    print(f"probe: fu {kit_bench['loop_fu_mhz']:.2f} MHz, phase margin {kit_bench['loop_pm_deg']:.2f} degrees")
    assert kit_bench["loop_fu_mhz"] == pytest.approx(result.fu / 1e6, rel=0.03)
    assert 0 < result.phase_margin - kit_bench["loop_pm_deg"] < 5


def test_loop_break_against_the_closed_loop(kit_bench):
    """The probe's loop against H/(1 - H) on the schematic at typ_cold.

    The crossovers agree, and the closed-loop reading shows a few degrees more margin, because IN reaches the pair
    through the tail's common-mode path as well as through the loop."""
    ratio = kit_bench["loop_fu_mhz"] / kit_bench["fu_mhz"]
    excess = kit_bench["pm_deg"] - kit_bench["loop_pm_deg"]
    print(f"probe {kit_bench['loop_fu_mhz']:.2f} MHz, {kit_bench['loop_pm_deg']:.2f} degrees, {kit_bench['loop_a0_db']:.2f} dB; "
          f"H/(1 - H) {kit_bench['fu_mhz']:.2f} MHz, {kit_bench['pm_deg']:.2f} degrees, {kit_bench['a0_db']:.2f} dB; "
          f"crossover ratio {ratio:.4f}, margin {excess:+.2f} degrees")
    assert ratio == pytest.approx(1, abs=0.02)
    assert 2 < excess < 7
    assert kit_bench["loop_a0_db"] == pytest.approx(kit_bench["a0_db"], abs=1)


def test_a0_against_output_resistance(kit_bench, operating_point):
    """The pair's gm times gm ro ro of each side at high_z in parallel, times the follower's DC gain."""
    devices, point = operating_point
    pair = point[by_role(devices, "pair", "fold_fb").name]
    sink = point[by_role(devices, "sink", "fold_fb").name]
    n_cascode = point[by_role(devices, "n cascode", "high_z").name]
    p_cascode = point[by_role(devices, "p cascode", "high_z").name]
    load_fb = point[by_role(devices, "load", "load_fb").name]
    follower = point[by_role(devices, "follower").name]
    follower_sink = point[by_role(devices, "follower sink").name]
    lower = (n_cascode["gm"] + n_cascode["gmb"]) / n_cascode["gds"] / (sink["gds"] + pair["gds"])
    upper = (p_cascode["gm"] + p_cascode["gmb"]) / p_cascode["gds"] / load_fb["gds"]
    rout = lower * upper / (lower + upper)
    follower_gain = follower["gm"] / (follower["gm"] + follower["gmb"] + follower["gds"] + follower_sink["gds"])
    hand = 20 * math.log10(pair["gm"] * rout * follower_gain)
    print(f"high_z: {lower / 1e6:.1f} MOhm down, {upper / 1e6:.1f} MOhm up, {rout / 1e6:.1f} MOhm; "
          f"follower {follower_gain:.3f}; hand {hand:.2f} dB, bench {kit_bench['a0_db']:.2f} dB")
    assert 0.6 < 10 ** ((hand - kit_bench["a0_db"]) / 20) < 1.6


def test_noise_against_channel_noise(kit_bench, operating_point):
    """Channel noise of both pair devices, with the folding sinks' and loads' share, at 1 MHz.

    gamma = 2/3 throughout. The sinks and loads run in strong inversion. The pair runs in moderate inversion,
    where gamma lies between the weak-inversion 1/2 and 2/3. Tail, bias, cascode and flicker noise are left out."""
    devices, point = operating_point
    kelvin = 273.15 + CORNERS["typ_cold"]["temp"]
    gm = {role: point[by_role(devices, role).name]["gm"] for role in ("pair", "sink", "load")}
    hand = math.sqrt(2 * 4 * BOLTZMANN * kelvin * 2 / 3 / gm["pair"] * (1 + (gm["sink"] + gm["load"]) / gm["pair"]))
    print(f"gm: pair {gm['pair'] * 1e6:.1f} uS, sink {gm['sink'] * 1e6:.1f} uS, load {gm['load'] * 1e6:.1f} uS; "
          f"hand {hand * 1e9:.2f} nV/rtHz, bench {kit_bench['noise_nv_1m']:.2f} nV/rtHz")
    assert 0.6 < kit_bench["noise_nv_1m"] / (hand * 1e9) < 1.6
