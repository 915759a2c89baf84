# Sizing script tests

import json
import math
import sys
import tomllib

import numpy as np
import pytest

import guard
import spice

PROTOTYPE = spice.ROOT / "prototype"
sys.path.insert(0, str(PROTOTYPE))

import network  # noqa: E402
import sizing  # noqa: E402
import sizing_report  # noqa: E402
import strings  # noqa: E402

F0 = 1260706.3
Q = 1.225669


def ideal_half(c2=1e-12, m=6.0, **settings):
    r = 1 / (2 * math.pi * F0 * c2 * math.sqrt(m))
    return network.Half(r=r, c1=m * c2, c2=c2, **settings)


# Network model

def test_ideal_half_has_textbook_f0_and_q():
    half = ideal_half()
    f0, q = network.f0_and_q(half)
    print(f"ideal half: f0 {f0:.1f} Hz, Q {q:.5f}")
    assert f0 == pytest.approx(F0, rel=1e-5)
    assert q == pytest.approx(math.sqrt(6) / 2, rel=1e-5)


def test_lumped_gate_capacitance_by_hand():
    """Each string puts half its capacitance on either end, so X takes C and Y takes C/2 of a short line."""
    half = ideal_half(c_line=2e-15)
    c1, c2, c = half.c1, half.c2, half.c_line
    x = c
    y = c / 2
    f0, q = network.f0_and_q(half)
    # Sallen-Key with Cx at X and Cy at Y, the bridges neglected at first order in c
    hand = math.sqrt((c2 + y) * (c1 + x)) / (2 * (c2 + y) + x)
    print(f"Q with 2 fF of line: model {q:.6f}, lumped {hand:.6f}")
    assert q == pytest.approx(hand, rel=2e-3)


@pytest.mark.parametrize("c2, expected_uv", [(0.5e-12, 244.0), (1e-12, 173.0)])
def test_resistor_noise_against_review(c2, expected_uv):
    """The ideal section's resistor noise at 27 C as the design review gives it (R2)."""
    half = network.tune(network.Half(r=1, c1=4 * Q * Q * c2, c2=c2), F0)
    frequency = np.geomspace(10, 5e6, 2000)
    total, resistors, buffer = network.noise_density(half, frequency, 27, np.zeros_like(frequency))
    value = math.sqrt(2) * network.integrate(frequency, resistors) * 1e6
    print(f"C2 {c2 * 1e12:g} pF: {value:.1f} uV, review {expected_uv} uV")
    assert value == pytest.approx(expected_uv, rel=0.02)


def test_noise_grows_as_kt_over_c():
    frequency = np.geomspace(10, 5e6, 2000)
    values = []
    for c2 in (1e-12, 4e-12):
        half = network.tune(network.Half(r=1, c1=4 * Q * Q * c2, c2=c2), F0)
        values.append(network.integrate(frequency, network.noise_density(half, frequency, 27, 0 * frequency)[1]))
    assert values[0] / values[1] == pytest.approx(2.0, rel=0.01)


def test_unknown_noise_source_fails():
    with pytest.raises(ValueError):
        network.solve(ideal_half(), [1e6], "nowhere")


# Report helpers

@pytest.mark.parametrize("values, expected", [
    ({"a": 1.0, "b": -3.0, "c": 2.0}, "b"),
    ({"a": -3.0, "b": 1.0, "c": 2.0}, "a"),
    ({"a": 2.0, "b": 1.0, "c": -3.0}, "c"),
])
def test_worst_in_any_order(values, expected):
    assert sizing_report.worst(values)[0] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        sizing_report.worst({})


@pytest.mark.parametrize("figure, sense, short", [
    (300.01, "max", True), (299.99, "max", False), (100.0, "max", False),
    (39.99, "min", True), (40.01, "min", False),
])
def test_verdict_just_past_each_limit(figure, sense, short):
    limit = {"max": 300.0, "min": 40.0}[sense] if figure != 100.0 else 100.0
    missed = sizing_report.verdict({"row": figure}, {"row": (limit, sense)})
    assert bool(missed) == short
    if short:
        assert missed[0]["short_by"] == pytest.approx(abs(figure - limit))


@pytest.mark.parametrize("figures, limits", [
    ({}, {"noise": (300, "max")}),
    ({"noise": float("nan")}, {"noise": (300, "max")}),
    ({"noise": 1.0}, {"noise": (300, "below")}),
])
def test_verdict_refuses_bad_input(figures, limits):
    with pytest.raises(ValueError):
        sizing_report.verdict(figures, limits)


def test_tidy_rounds_to_four_digits():
    assert sizing_report.tidy({"a": [1.234567, 0.0, 12345.67], "b": "text"}) == {"a": [1.235, 0.0, 12350.0], "b": "text"}


# Inputs

def test_section_is_read_from_the_table():
    index, f0, q = sizing.read_section(PROTOTYPE / "sections.json")
    assert (index, round(f0, 1), round(q, 6)) == (4, F0, Q)


@pytest.mark.parametrize("text", ["", "{", '{"sections": []}', '{"sections": [{"index": 4, "f0_hz": "x", "q": 1}]}',
                                  '{"sections": [{"index": 4, "f0_hz": 1e6, "q": 0.3}]}'])
def test_garbled_sections_fail(tmp_path, text):
    path = tmp_path / "sections.json"
    path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.read_section(path)


def test_missing_sections_fail(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.read_section(tmp_path / "absent.json")


def test_corners_need_typ_cold_and_fast_hot(tmp_path):
    text = (spice.ROOT / "signoff/section4.limits.toml").read_text().replace('name = "fast_hot"', 'name = "other"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError, match="fast_hot"):
        sizing.read_corners(path)


def test_extracted_figures_need_the_size(tmp_path):
    path = tmp_path / "figures.csv"
    path.write_text("row,where,value,unit,netlist\nvc_design_small,typ_cold,2.2,V,layout\n")
    with pytest.raises(ValueError, match="medium"):
        strings.read_extracted(path, "medium")


def test_garbled_extracted_figures_fail(tmp_path):
    path = tmp_path / "figures.csv"
    path.write_text("row,where,value,unit,netlist\nvc_design_medium,typ_cold,two,V,layout\n")
    with pytest.raises(ValueError):
        strings.read_extracted(path, "medium")


def test_script_stops_on_a_missing_input(tmp_path):
    script = PROTOTYPE / "sizing.py"
    result = guard.run([sys.executable, str(script), "--sections", str(tmp_path / "absent.json"),
                        "--out", str(tmp_path / "out")], str(script), capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "sizing.py: error:" in result.stderr and "Traceback" not in result.stderr
    assert not (tmp_path / "out/sizing.json").exists()


def test_arrays_follow_the_sizing():
    """The unit and the fraction of C1 in the array build script and schematics are the sizing's."""
    import re
    capacitors = json.loads((PROTOTYPE / "sizing.json").read_text())["capacitors"]
    script = (spice.ROOT / "layout/mim_arrays.tcl").read_text()
    assert float(re.search(r"^set unit (\S+)$", script, re.M)[1]) == capacitors["unit_w_um"]
    assert float(re.search(r"^set fraction (\S+)$", script, re.M)[1]) == capacitors["fraction_l_um"]
    assert float(re.search(r"^set half_fraction (\S+)$", script, re.M)[1]) == capacitors["fraction_l_um"] / 2
    unit = (capacitors["unit_w_um"], capacitors["unit_l_um"])
    fraction = (capacitors["fraction_w_um"], capacitors["fraction_l_um"])
    half = (capacitors["fraction_w_um"], capacitors["fraction_l_um"] / 2)
    for size, expected in (("medium", {unit, half}), ("large", {unit, fraction})):
        text = (spice.ROOT / f"xschem/mim_array_{size}.sch").read_text()
        drawn = {(float(w), float(l)) for w, l in re.findall(r"\bw=([0-9.]+)u\s+l=([0-9.]+)u", text)}
        print(f"mim_array_{size}: cells {sorted(drawn)}")
        assert drawn == expected


def test_array_area_against_drawn_cell():
    """The area formula against mim_array_large as drawn, 125.46 by 145.26 um in the lvs figure of signoff."""
    assert sizing.array_area_um2(25.8, 4, 4, 2) == pytest.approx(125.46 * 145.26, rel=0.01)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_highest_q_section_in_any_order(tmp_path, order):
    sections = [{"index": 1, "f0_hz": 1.0e6, "q": 0.51}, {"index": 4, "f0_hz": 1.26e6, "q": 1.23},
                {"index": 3, "f0_hz": 1.12e6, "q": 0.71}]
    path = tmp_path / "sections.json"
    path.write_text(json.dumps({"sections": [sections[index] for index in order]}))
    assert sizing.read_section(path) == (4, 1.26e6, 1.23)


@pytest.mark.parametrize("size", sorted(sizing.STRING_SIZES))
def test_string_devices_match_the_schematic(size):
    """The strings that the sizing simulates have the devices of the netlisted size cell."""
    import re
    geometry = sizing.STRING_SIZES[size][0]
    pattern = r"(?im)^x\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_hv_nmos\s+w=([\d.]+)u\s+l=([\d.]+)u"
    schematic = re.findall(pattern, (spice.ROOT / f"build/xschem/{geometry.name}.spice").read_text())
    own = re.findall(pattern, strings.string_devices(geometry))
    print(f"{geometry.name}: schematic {schematic}, sizing {own}")
    assert sorted(own) == sorted(schematic) and len(own) == geometry.units


# Pair gm that the buffer needs

@pytest.mark.parametrize("order", [["cold", "hot"], ["hot", "cold"]])
def test_pair_gm_minimum_takes_the_largest_in_any_order(order):
    """The corner whose loop bandwidth is lowest for its gm sets the minimum, whichever comes first."""
    gm = {"cold": 120e-6, "hot": 130e-6}
    fu = {"cold": 45e6, "hot": 40e6}
    corner, value, _ = sizing.pair_gm_minimum({name: gm[name] for name in order}, {name: fu[name] for name in order}, 26.5e6)
    assert corner == "hot"
    assert value == pytest.approx(130e-6 * 26.5 / 40)


def test_pair_gm_minimum_at_the_bandwidth_itself():
    """A corner that just meets the minimum bandwidth needs exactly its own gm."""
    assert sizing.pair_gm_minimum({"typ": 100e-6}, {"typ": 26.5e6}, 26.5e6)[1] == pytest.approx(100e-6)


@pytest.mark.parametrize("gm, fu", [
    ({}, {}),
    ({"typ": 1e-4}, {"hot": 4e7}),
    ({"typ": 1e-4}, {"typ": 0.0}),
    ({"typ": float("nan")}, {"typ": 4e7}),
    ({"typ": -1e-4}, {"typ": 4e7}),
])
def test_pair_gm_minimum_refuses_bad_input(gm, fu):
    with pytest.raises(ValueError):
        sizing.pair_gm_minimum(gm, fu, 26.5e6)


def test_folding_node_from_magnitudes():
    """A pmos at 0.8 V on its gate with |VGS| 0.666 V and |VDS| 0.777 V has its drain at 0.689 V."""
    for signs in (1, -1):
        point = {"vgs": signs * 0.666, "vds": signs * 0.777}
        assert sizing.folding_node_v(point, 0.8) == pytest.approx(0.689)
