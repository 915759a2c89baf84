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
        assert "mos_tt_mismatch\n" in deck and f".option seed={seed}\n" in deck
        code, output, figures = spice.run(deck, tmp_path / f"seed{seed}")
        assert code == 0, output[-2000:]
        offsets.append(figures["offset_mv"])
    sampled = statistics.stdev(offsets)
    predicted = SIZING["offset"]["sigma_mv"]
    print(f"offset sigma: Pelgrom {predicted:.3f} mV, {SAMPLES} samples {sampled:.3f} mV (mean {statistics.mean(offsets):.3f} mV)")
    assert len(set(offsets)) == SAMPLES
    assert 0.6 < predicted / sampled < 1.6


def test_buffer_noise_against_hand_calculation():
    """The buffer's input noise at 1 MHz against 8kT gamma/gm of the pair with the sinks' and loads' share.

    Only the channel noise of pair, sinks and loads is counted, with gamma = 2/3, so the hand figure reads low by
    the tail, bias and flicker noise. The bound still catches a factor of 2."""
    kelvin = 273.15 + CORNERS["typ_cold"]["temp"]
    gm = {role: DEVICES[name]["gm_us"] * 1e-6 for role, name in
          (("pair", "Xpair_in"), ("sink", "Xsink_in"), ("load", "Xload_in"))}
    hand = math.sqrt(2 * 4 * 1.380649e-23 * kelvin * 2 / 3 *
                     (1 / gm["pair"] + (gm["sink"] + gm["load"]) / gm["pair"] ** 2))
    measured = SIZING["buffer"]["density_nv"]["typ_cold"]["1e+06"] * 1e-9
    print(f"buffer noise at 1 MHz, typ_cold: kit run {measured * 1e9:.2f} nV/rtHz, hand {hand * 1e9:.2f} nV/rtHz")
    assert 0.6 < measured / hand < 1.6


def test_minimum_bandwidth_in_the_study_deck(tmp_path):
    """The study deck with the buffer slowed to the sizing's minimum loop bandwidth raises Q by the 2 % allowance."""
    sys.path.insert(0, str(spice.ROOT / "tests"))
    import test_section_study as study

    row = SIZING["corners"]["typ_cold"]
    strings = f".include {spice.ROOT / 'build/xschem/triode_string_medium.spice'}"
    a0, ro = 10 ** (row["a0_db"] / 20), row["ro_ohm"]
    q = {}
    for name, fu in (("typical", row["fu_mhz"] * 1e6), ("minimum", SIZING["buffer"]["fu_min_mhz"] * 1e6)):
        deck = study.study_deck(CORNERS["typ_cold"], study.settings_for("typ_cold", buffer=(a0, fu, ro)),
                                study.controls_for(row["vc_kit"] - 0.3, row["vc_kit"] + 0.3), strings)
        code, output, figures = spice.run(deck, tmp_path / name)
        assert code == 0, output[-2000:]
        q[name] = figures["q_p"]
    rise = 100 * (q["minimum"] / q["typical"] - 1)
    print(f"Q at the minimum loop bandwidth: {rise:+.2f} % over the typical buffer's")
    assert rise == pytest.approx(2.0, abs=0.3)
