# String testbench against ideal strings and the kit model

import math
import re

import pytest

import spice

SIZES = {"small": 0.5e-12, "medium": 1e-12, "large": 2e-12}
AREA = {"small": 10.0, "medium": 20.0, "large": 40.0}
VT, GAMMA, CG = 1.0, 0.6, 50e-15
R25 = {"small": 80e3, "medium": 40e3, "large": 20e3}


def design_resistance(c2):
    """R of a unity-gain Sallen-Key with Ra = Rb, C1 = m C2 and Q = sqrt(m)/2."""
    target = spice.read_params(spice.ROOT / "prototype/section4.spice")
    m = 4 * target["q_target"] ** 2
    return 1 / (2 * math.pi * target["f0_target"] * c2 * math.sqrt(m))


def slopes(vt=VT, gamma=GAMMA):
    return {size: 1 / (R25[size] * (2.5 - vt - gamma * 0.8)) for size in SIZES}


def ideal_deck(tmp_path, vt=VT, gamma=GAMMA, k=None):
    k = k or slopes(vt, gamma)
    case = (spice.ROOT / "tests/cases/ideal_strings.spice").read_text()
    params = f".param vt_ideal={vt} gamma_ideal={gamma} cg_ideal={CG}\n" + "".join(
        f".param k_{size}={value:.9e}\n" for size, value in k.items())
    case = case.replace(".param vt_ideal=1.0 gamma_ideal=0.6 cg_ideal=50f\n", params)
    (tmp_path / "ideal.spice").write_text(case)
    return spice.with_include(spice.bench("string_tb"), tmp_path / "ideal.spice")


def expected(size, vt=VT, gamma=GAMMA):
    k = slopes(vt, gamma)[size]
    rd = design_resistance(SIZES[size])
    overdrive = 1 / (k * rd)
    vc = vt + gamma * 0.8 + overdrive
    low = 1 / (k * (overdrive + gamma * 0.01))
    high = 1 / (k * (overdrive - gamma * 0.01))
    return {
        "r25_kohm": R25[size] / 1e3,
        "r33_kohm": 1 / (k * (3.3 - vt - gamma * 0.8)) / 1e3,
        "vc_design": vc,
        "cm_pct": 50 * (high - low) / rd,
        "cgg_area": CG * {"small": 1, "medium": 2, "large": 4}[size] / 1e-15 / AREA[size],
    }


def test_ideal_strings_read_back(tmp_path):
    code, output, figures = spice.run(ideal_deck(tmp_path), tmp_path)
    assert code == 0, output[-2000:]
    for size in SIZES:
        for name, value in expected(size).items():
            got = figures[f"{name}_{size}"]
            print(f"{name}_{size}: bench {got:.5g}, expected {value:.5g}")
            assert got == pytest.approx(value, rel=5e-3)


def test_common_mode_sense(tmp_path):
    """A string whose resistance falls with common mode reads negative."""
    code, output, figures = spice.run(ideal_deck(tmp_path, gamma=-0.3), tmp_path)
    assert code == 0, output[-2000:]
    for size in SIZES:
        value = expected(size, gamma=-0.3)["cm_pct"]
        assert value < 0
        assert figures[f"cm_pct_{size}"] == pytest.approx(value, rel=5e-3)


@pytest.mark.parametrize("vc, found", [(4.48, True), (4.52, False), (1.52, True), (1.48, False)])
def test_design_vc_at_sweep_end(tmp_path, vc, found):
    """The search reports a VC just inside its 1.5 V to 4.5 V sweep and fails just past either end."""
    vt = vc - GAMMA * 0.8 - 1 / (slopes()["medium"] * design_resistance(SIZES["medium"]))
    k = slopes()
    code, output, figures = spice.run(ideal_deck(tmp_path, vt=vt, k=k), tmp_path)
    if found:
        assert figures["vc_design_medium"] == pytest.approx(vc, abs=2e-3)
    else:
        assert "vc_design_medium" not in figures
        assert "cm_pct_medium" not in figures
        assert re.search(r"(?i)error|failed", output)


def test_missing_target_file_fails(tmp_path):
    deck = spice.bench("string_tb").replace(str(spice.ROOT / "prototype/section4.spice"), str(tmp_path / "absent.spice"))
    code, output, figures = spice.run(deck, tmp_path)
    assert code != 0 or "vc_design_medium" not in figures


def test_garbled_target_file_fails(tmp_path):
    (tmp_path / "garbled.spice").write_text(".param f0_target=abc\n.param q_target=\n")
    deck = spice.bench("string_tb").replace(str(spice.ROOT / "prototype/section4.spice"), str(tmp_path / "garbled.spice"))
    code, output, figures = spice.run(deck, tmp_path)
    assert code != 0 or "vc_design_medium" not in figures


def test_string_against_one_device(tmp_path):
    """Five devices in series at 0.8 V give five times one device's 1/gds from its operating point."""
    device = """* one device at 0.8 V common mode
.lib cornerMOShv.lib mos_tt
VG g 0 2.5
VS s 0 0.8
VD d 0 0.802
XM1 d g s 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
.control
op
let gds_single = @n.xm1.nsg13_hv_nmos[gds]
print gds_single
quit
.endc
.end
"""
    code, output, single = spice.run(device, tmp_path / "device")
    assert code == 0, output[-2000:]
    hand = 5 / single["gds_single"] / 1e3
    code, output, figures = spice.run(spice.bench("string_tb"), tmp_path / "bench")
    assert code == 0, output[-2000:]
    print(f"medium string at 2.5 V: bench {figures['r25_kohm_medium']:.3f} kOhm, five devices {hand:.3f} kOhm")
    assert figures["r25_kohm_medium"] == pytest.approx(hand, rel=0.02)
