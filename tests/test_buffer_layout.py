# Buffer wiring helpers in Magic

import re

import pytest

import magic
from spice import ROOT

STACK_PRELUDE = """
proc nipra::stack_trial {cellname change} {
    nipra::triode_string $cellname w 2.0 l 2.0 units 1
    load $cellname
    units microns
    eval $change
    save $cellname
    puts "starts: [nipra::stack_starts $cellname [nipra::port_spots $cellname] 4]"
}
"""

WIRE_PRELUDE = """
proc nipra::wire_trial {cellname steps} {
    nipra::fresh $cellname
    nipra::wires_clear
    foreach step $steps {
        nipra::wire {*}$step
    }
    save $cellname
    puts "wires: [expr {[llength $nipra::wires] / 6}]"
}
"""

PORT_PRELUDE = """
proc nipra::port_trial {cellname placement port} {
    nipra::triode_string $cellname w 2.0 l 2.0 units 1
    set starts [nipra::stack_starts $cellname [nipra::port_spots $cellname] 4]
    puts "local: [dict get $starts A]"
    puts "placed: [nipra::placed_port $starts $placement $port]"
}
"""


EXTRACT = """
rename quit build_quit
proc quit {args} {}
source %s
load buffer
extract path [pwd]
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o [file join [pwd] buffer.spice]
exit 0
"""


def stack_case(change=""):
    return "stack_trial", f"{{{change}}}"


def wire_case(steps):
    return "wire_trial", "{" + " ".join("{" + " ".join(str(item) for item in step) + "}" for step in steps) + "}"


def port_case(placement, port="A"):
    return "port_trial", f"{{{placement}}} {port}"


def metal_near_stack(offset):
    """Tcl that paints metal3 beside port A at an offset from its label."""
    return ("findlabel A; lassign [box values] x y; "
            f"nipra::paint_um [expr {{$x + {offset}}}] [expr {{$y - 0.5}}] [expr {{$x + {offset} + 0.3}}] [expr {{$y + 0.5}}] m3")


OFF_METAL = ("box values 0.8 0.8 0.8 0.8; paint poly; label OFF c poly; "
             "select area label; port make 5; select clear")


def wire_beside(side, gap):
    """A wire of net a and one of net b a gap away on one side, on metal4."""
    first = ("a", "m4", 0, 0, 1, 1)
    second = {
        "left": ("b", "m4", -1 - gap, 0, -gap, 1),
        "right": ("b", "m4", 1 + gap, 0, 2 + gap, 1),
        "below": ("b", "m4", 0, -1 - gap, 1, -gap),
        "above": ("b", "m4", 0, 1 + gap, 1, 2 + gap),
    }[side]
    return [first, second]


OVERLAP = [("a", "m4", 0, 0, 1, 1), ("a", "m4", 0.5, 0, 2, 1)]
CROSSING = [("a", "m4", 0, 0, 1, 1), ("b", "m5", 0, 0, 1, 1)]
GOOD_WIRE = ("a", "m4", 5, 5, 6, 6)

# The case of each test, from its parameters
CASES = {
    "test_levels_follow_the_labels": lambda params: stack_case(),
    "test_foreign_metal_near_a_stack": lambda params: stack_case(metal_near_stack(params["offset"])),
    "test_port_off_metal_is_refused": lambda params: stack_case(OFF_METAL),
    "test_wire_spacing_to_another_net": lambda params: wire_case(wire_beside(params["side"], params["gap"])),
    "test_wire_of_the_same_net_may_overlap": lambda params: wire_case(OVERLAP),
    "test_wire_on_another_layer_may_cross": lambda params: wire_case(CROSSING),
    "test_garbled_wire_is_refused": lambda params: wire_case([GOOD_WIRE, params["step"]]),
    "test_port_is_moved_by_the_placement": lambda params: port_case("10 20 1 1"),
    "test_port_is_mirrored_by_the_placement": lambda params: port_case("10 20 -1 -1"),
    "test_missing_port_is_refused": lambda params: port_case("0 0 1 1", "Q"),
    "test_garbled_placement_is_refused": lambda params: port_case(params["placement"]),
}


@pytest.fixture(scope="module")
def batch(request, tmp_path_factory):
    """Draw the trials of every test here in one Magic run."""
    return magic.draw_module(request, tmp_path_factory.mktemp("wiring"),
                             lambda test, params: CASES[test](params) if test in CASES else None,
                             STACK_PRELUDE + WIRE_PRELUDE + PORT_PRELUDE)


def starts(batch, change=""):
    """Look up a one-unit string with a Tcl change applied to it, and return (levels by port, output)."""
    output = batch[stack_case(change)].output
    found = re.search(r"^starts: (.*)$", output, re.M)
    if not found:
        return None, output
    fields = re.findall(r"(\w+) \{([\d.]+) ([\d.]+) (\d)\}", found.group(1))
    return {name: int(level) for name, _, _, level in fields}, output


def wires(batch, steps):
    """Look up wires painted as (net, layer, x0, y0, x1, y1) and return (wires kept or None, output)."""
    output = batch[wire_case(steps)].output
    found = re.search(r"^wires: (\d+)$", output, re.M)
    return (int(found.group(1)) if found else None), output


def placed(batch, placement, port="A"):
    """Look up a one-unit string's port placed by a placement, and return ((x, y) local, (x, y, level) placed, output)."""
    output = batch[port_case(placement, port)].output
    local = re.search(r"^local: ([-\d.]+) ([-\d.]+) (\d)$", output, re.M)
    found = re.search(r"^placed: ([-\d.]+) ([-\d.]+) (\d)$", output, re.M)
    if not (local and found):
        return None, None, output
    return ((float(local.group(1)), float(local.group(2))),
            (float(found.group(1)), float(found.group(2)), int(found.group(3))), output)


# Via stacks

def test_levels_follow_the_labels(batch):
    levels, output = starts(batch)
    assert levels == {"A": 2, "B": 2, "VC": 2, "VSS": 1}, output[-2000:]


# Metal3 beside port A, whose stack passes metal3, closer than 0.35 um
# (refused) and just beyond it (accepted)
@pytest.mark.parametrize("offset, refused", [(0.30, True), (0.345, True), (0.36, False), (0.40, False)])
def test_foreign_metal_near_a_stack(batch, offset, refused):
    levels, output = starts(batch, metal_near_stack(offset))
    if refused:
        assert levels is None, output[-2000:]
        assert "metal3 of trial lies within 0.35 um of the stack on port A" in output
    else:
        assert levels is not None and levels["A"] == 2, output[-2000:]


def test_port_off_metal_is_refused(batch):
    levels, output = starts(batch, OFF_METAL)
    assert levels is None
    assert "port OFF of trial has no metal label of its own" in output


# Wire guard

@pytest.mark.parametrize("gap, refused", [(0.30, False), (0.295, True)])
@pytest.mark.parametrize("side", ["left", "right", "below", "above"])
def test_wire_spacing_to_another_net(batch, gap, refused, side):
    kept, output = wires(batch, wire_beside(side, gap))
    if refused:
        assert kept is None, output[-2000:]
        assert "wire: m4 of b at" in output and "runs into a at" in output
    else:
        assert kept == 2, output[-2000:]


def test_wire_of_the_same_net_may_overlap(batch):
    kept, output = wires(batch, OVERLAP)
    assert kept == 2, output[-2000:]


def test_wire_on_another_layer_may_cross(batch):
    kept, output = wires(batch, CROSSING)
    assert kept == 2, output[-2000:]


@pytest.mark.parametrize("step, message", [
    (("b", "m6", 0, 0, 1, 1), "wire: unknown layer 'm6' for net b"),
    (("b", "m4", 0, "1.0x", 1, 1), "wire: y0 of net b is not a number: '1.0x'"),
    (("b", "m4", 1, 0, 1, 1), "wire: m4 of b at 1.0 0.0 1.0 1.0 is empty"),
    (("b", "m4", 0, 0, 1), "wrong # args"),
])
def test_garbled_wire_is_refused(batch, step, message):
    kept, output = wires(batch, [GOOD_WIRE, step])
    assert kept is None, output[-2000:]
    assert message in output


# Port finder

def test_port_is_moved_by_the_placement(batch):
    local, found, output = placed(batch, "10 20 1 1")
    assert local is not None, output[-2000:]
    assert found == (pytest.approx(local[0] + 10), pytest.approx(local[1] + 20), 2)


def test_port_is_mirrored_by_the_placement(batch):
    local, found, output = placed(batch, "10 20 -1 -1")
    assert local is not None, output[-2000:]
    assert found == (pytest.approx(10 - local[0]), pytest.approx(20 - local[1]), 2)


def test_missing_port_is_refused(batch):
    _, found, output = placed(batch, "0 0 1 1", port="Q")
    assert found is None
    assert "placed_port: no port Q (ports: A B VC VSS)" in output


@pytest.mark.parametrize("placement, message", [
    ("10 20 1", "placed_port: placement '10 20 1' is not dx dy sx sy"),
    ("10 2e 1 1", "placed_port: dy '2e' is not a number"),
    ("10 20 2 1", "placed_port: mirror signs '2 1' are not 1 or -1"),
    ("", "placed_port: placement '' is not dx dy sx sy"),
])
def test_garbled_placement_is_refused(batch, placement, message):
    _, found, output = placed(batch, placement)
    assert found is None
    assert message in output


# Feedback port of the built buffer

@pytest.fixture(scope="module")
def buffer_devices(tmp_path_factory):
    """Draw the buffer with its build script, extract it flat in Magic, and return (ports, [(d, g, s, model, w)])."""
    folder = tmp_path_factory.mktemp("buffer")
    script = folder / "extract.tcl"
    script.write_text(EXTRACT % (ROOT / "layout/buffer.tcl"))
    print(f"drawing and extracting the buffer in {folder}", flush=True)
    output = magic.magic(script, folder, env={"NIPRA_GDS": str(folder)})
    netlist = folder / "buffer.spice"
    assert netlist.is_file(), output[-2000:]
    text = re.sub(r"\n\+", " ", netlist.read_text())
    header = re.search(r"^\.subckt buffer (.*)$", text, re.M)
    assert header, text[:2000]
    devices = [(m[1], m[2], m[3], m[4], float(m[5])) for m in
               re.finditer(r"^X\S+ (\S+) (\S+) (\S+) \S+ (sg13_hv_[np]mos) .*?\bw=([0-9.]+)u", text, re.M)]
    assert devices, text[:2000]
    return header[1].split(), devices


def test_buffer_ports_in_schematic_order(buffer_devices):
    ports, devices = buffer_devices
    print(f"ports {ports}, {len(devices)} devices")
    assert ports == ["IN", "OUT", "FB", "IBIAS", "VDD", "VSS"]


def test_feedback_gate_is_cut_from_out(buffer_devices):
    """FB gates the pair's four B fingers and nothing else, OUT gates nothing and stays on the follower, so the loop
    is open in the cell. Magic may put either diffusion first."""
    ports, devices = buffer_devices
    gated = {net: sorted((model, width) for drain, gate, source, model, width in devices if gate == net)
             for net in ("IN", "FB", "OUT")}
    print(gated)
    assert gated["FB"] == [("sg13_hv_pmos", 10.0)] * 4
    assert gated["IN"] == gated["FB"]
    assert gated["OUT"] == []
    assert not any("FB" in (drain, source) for drain, gate, source, model, width in devices)
    assert any("OUT" in (drain, source) and gate == "high_z" and width == 20.0
               for drain, gate, source, model, width in devices)
