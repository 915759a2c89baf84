# Sizing figures against hand calculations and second simulations on the kit models

import json
import math
import statistics
import sys
import tomllib

import numpy as np
import pytest

import spice

PROTOTYPE = spice.ROOT / "prototype"
sys.path.insert(0, str(PROTOTYPE))

import buffer as buffers  # noqa: E402
import network  # noqa: E402
import sizing  # noqa: E402

SIZING = json.loads((PROTOTYPE / "sizing.json").read_text())
NETLIST = PROTOTYPE / "buffer_first_cut.spice"
MODELS = spice.PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {corner["name"]: corner for corner in
           tomllib.loads((spice.ROOT / "signoff/section4.limits.toml").read_text())["corner"]}
DEVICES = {device["name"]: device for device in SIZING["buffer"]["devices"]}
SAMPLES = 30


def load():
    buffer = SIZING["buffer"]["load"]
    return {"c1": buffer["c1_pf"] * 1e-12, "rx": buffer["rx_kohm"] * 1e3, "cx": buffer["cx_ff"] * 1e-15}


def test_unit_capacitance_by_hand(tmp_path):
    """The unit from the kit run against 1.5 fF/um2 of area and 0.04 fF/um of perimeter."""
    side = SIZING["capacitors"]["unit_w_um"]
    hand = 1.5 * side * side + 0.04 * 4 * side
    print(f"unit {side} um: sizing {SIZING['capacitors']['unit_pf'] * 1e3:.1f} fF, hand {hand:.1f} fF")
    assert SIZING["capacitors"]["unit_pf"] * 1e3 == pytest.approx(hand, rel=0.01)
    assert SIZING["capacitors"]["unit_pf"] >= 1.0


def test_pair_gm_against_finite_difference(tmp_path):
    """gm of one pair device at its current against the slope of a lone device's current over 2 mV of VGS."""
    pair = DEVICES["Xpair_in"]
    current = pair["id_ua"] * 1e-6
    deck = f"""* lone pair device
.lib {MODELS}/cornerMOShv.lib mos_tt
.temp 0
VS s 0 3.3
VD d 0 2.5
VG g 0 2.0
XM1 d g s s sg13_hv_pmos w={pair['w_um']}u l={pair['l_um']}u ng={pair['ng']} m=1
.control
set noaskquit
dc VG 1.5 3.3 0.001
let id = abs(i(vd))
meas dc vg_op when id={current:.6g}
let vg_low = vg_op - 0.001
let vg_high = vg_op + 0.001
meas dc id_low find id at=vg_low
meas dc id_high find id at=vg_high
let gm_fd = abs(id_high - id_low)/0.002
print gm_fd
.endc
.end
"""
    code, output, figures = spice.run(deck, tmp_path)
    assert code == 0, output[-2000:]
    print(f"pair gm: sizing {pair['gm_us']:.1f} uS, finite difference {figures['gm_fd'] * 1e6:.1f} uS")
    assert pair["gm_us"] * 1e-6 == pytest.approx(figures["gm_fd"], rel=0.1)


def test_predicted_bandwidth_against_loop_run():
    """Half the pair's gm over 2 pi C of the high-impedance node, against the loop-gain crossover of the kit-model run.

    The hand figure leaves out the folding node's pole and the load's capacitance at X, so it reads about a third
    high. The bound still catches a factor of 2."""
    predicted = SIZING["buffer"]["fu_predicted_mhz"]
    measured = SIZING["corners"]["typ_cold"]["fu_mhz"]
    print(f"loop bandwidth at typ_cold: predicted {predicted:.1f} MHz, loop run {measured:.1f} MHz")
    assert 0.6 < predicted / measured < 1.6


def test_supply_current_is_the_sum_of_branches():
    """The buffer's supply current against the drain currents of every device with its source or drain at VDD."""
    devices = buffers.read_devices(NETLIST, sizing.BUFFER_ROLES)
    total = sum(DEVICES[device.name]["id_ua"] for device in devices.values() if "vdd" in (device.source, device.drain))
    measured = SIZING["corners"]["typ_cold"]["buffer_ua"]
    print(f"buffer at typ_cold: supply {measured:.2f} uA, branches from VDD {total:.2f} uA")
    assert total == pytest.approx(measured, rel=0.02)


def test_offset_against_mismatch_samples(tmp_path):
    """The offset sigma from the kit's Pelgrom coefficients against 30 fixed-seed mismatch samples of the buffer."""
    corner = dict(CORNERS["typ_cold"])
    offsets = []
    for seed in range(1, SAMPLES + 1):
        deck = buffers.testbench(NETLIST, corner, SIZING["buffer"]["ibias_ua"] * 1e-6, load(),
                                 analysis=".control\nset noaskquit\nop\nlet offset_mv = 1000*(v(out)-v(in))\n"
                                          "print offset_mv\n.endc\n")
        deck = deck.replace("mos_tt\n", "mos_tt_mismatch\n", 1).replace("\n.include", f"\n.option seed={seed}\n.include", 1)
        code, output, figures = spice.run(deck, tmp_path / f"seed{seed}")
        assert code == 0, output[-2000:]
        offsets.append(figures["offset_mv"])
    sampled = statistics.stdev(offsets)
    predicted = SIZING["offset"]["sigma_mv"]
    print(f"offset sigma: Pelgrom {predicted:.3f} mV, {SAMPLES} samples {sampled:.3f} mV (mean {statistics.mean(offsets):.3f} mV)")
    assert len(set(offsets)) == SAMPLES
    assert 0.6 < predicted / sampled < 1.6
