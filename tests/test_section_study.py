# Sizing prediction against a second simulation of the section

import json
import math
import re
import tomllib

import pytest

import spice

SIZING = json.loads((spice.ROOT / "prototype/sizing.json").read_text())
CORNERS = {corner["name"]: corner for corner in
           tomllib.loads((spice.ROOT / "signoff/section4.limits.toml").read_text())["corner"]}
MODELS = spice.PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
CASE = spice.ROOT / "tests/cases/section_study.spice"
BRACKET = 0.25


def study_deck(corner, settings, controls, strings):
    """The study deck at a corner, with its marked lines replaced and the string subcircuit included."""
    case = CASE.read_text()
    blocks = re.findall(r"\* set by the test\n(.*?)\* end of the lines set by the test\n", case, re.S)
    assert len(blocks) == 2, "the study deck must mark two blocks of lines that the test sets"
    case = case.replace(blocks[0], settings, 1).replace(blocks[1], controls, 1)
    title, _, rest = case.partition("\n")
    header = (f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}\n"
              f".lib {MODELS}/cornerCAP.lib cap_{corner['cap']}\n"
              f".temp {corner['temp']}\n{strings}\n")
    return f"{title}\n{header}{rest}"


def settings_for(name, fraction=None, buffer=None, wired=True):
    """The sizing's design point at a corner: its extracted buffer's bandwidth and its section wiring."""
    caps = SIZING["capacitors"]
    row = SIZING["corners"][name]
    a0, fu, ro = buffer or (10 ** (row["a0_db"] / 20), row["fu_extracted_mhz"] * 1e6, row["ro_ohm"])
    wiring = {name: max(1e-15 * SIZING["wiring"][f"c_{name}_ff"] if wired else 0, 1e-21)
              for name in ("x", "y", "out", "x_out")}
    return (f".param f0_target={SIZING['section']['f0_hz']}\n"
            f".param unit_um={caps['unit_w_um']} fraction_um={caps['fraction_l_um'] if fraction is None else fraction} "
            f"whole={caps['c1_whole_units']}\n"
            f".param a0={a0:.6g} fu={fu:.6g} ro={ro:.6g}\n"
            f".param cx={wiring['x']:.6g} cy={wiring['y']:.6g} cout={wiring['out']:.6g} cxo={wiring['x_out']:.6g}\n")


def controls_for(low, high):
    return f"let low = {low}\nlet high = {high}\nlet target = {SIZING['section']['f0_hz']}\n"


@pytest.mark.parametrize("name", ["typ_cold", "slow_hot", "fast_cold"])
def test_sizing_against_study_deck(tmp_path, name):
    """The script's VC within 20 mV and its Q within 1 % of the study deck's search (design review R1 and R3).

    The study deck has the single-pole buffer of the script's model, so it is held to the model's Q before the
    correction that the script takes from its run with the transistor-level buffer."""
    row = SIZING["corners"][name]
    strings = f".include {spice.ROOT / 'build/xschem/triode_string_medium.spice'}"
    deck = study_deck(CORNERS[name], settings_for(name),
                      controls_for(row["vc_kit"] - BRACKET, row["vc_kit"] + BRACKET), strings)
    code, output, figures = spice.run(deck, tmp_path)
    assert code == 0, output[-2000:]
    print(f"{name}: VC study {figures['vc_tuned']:.4f} V, script {row['vc_kit']:.4f} V; "
          f"Q study {figures['q_p']:.4f} (P) {figures['q_d']:.4f} (difference), script {row['q_model']:.4f}")
    assert figures["f0_p"] == pytest.approx(SIZING["section"]["f0_hz"], rel=2e-4)
    assert abs(figures["vc_tuned"] - row["vc_kit"]) <= 0.020
    for half in ("q_p", "q_n", "q_d"):
        assert figures[half] == pytest.approx(row["q_model"], rel=0.01)


def test_f0_of_ideal_section_by_hand(tmp_path):
    """With ideal strings of R and an ideal buffer, f0 = 1/(2 pi R C2 sqrt(m)) and Q = sqrt(m)/2."""
    caps = SIZING["capacitors"]
    resistance = 50e3
    side = caps["unit_w_um"]
    c2 = (1.5 * side * side + 0.04 * 4 * side) * 1e-15
    strings = (".subckt triode_string_medium A B VC VSS\n"
               f"R1 A B {resistance}\n"
               ".ends\n")
    deck = study_deck(CORNERS["typ_cold"], settings_for("typ_cold", fraction=0, buffer=(1e9, 1e12, 1e-3), wired=False),
                      controls_for(2.0, 2.1), strings)
    code, output, figures = spice.run(deck, tmp_path)
    assert code == 0, output[-2000:]
    m = caps["c1_whole_units"]
    hand = 1 / (2 * math.pi * resistance * c2 * math.sqrt(m))
    print(f"ideal section: f0 {figures['f0_p']:.1f} Hz, hand {hand:.1f} Hz; Q {figures['q_p']:.4f}, hand {math.sqrt(m) / 2:.4f}")
    assert figures["f0_p"] == pytest.approx(hand, rel=5e-3)
    assert figures["q_p"] == pytest.approx(math.sqrt(m) / 2, rel=5e-3)
