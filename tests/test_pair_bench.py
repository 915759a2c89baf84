# Pair testbench against ideal pairs and the kit model

import json
import math
import re
import statistics
import sys
import tomllib

import pytest

import spice

PROTOTYPE = spice.ROOT / "prototype"
sys.path.insert(0, str(PROTOTYPE))

import sizing  # noqa: E402

SIZING = json.loads((PROTOTYPE / "sizing.json").read_text())
SIZES = {"small": (10, 1.0, 2), "medium": (40, 0.5, 4), "large": (80, 0.5, 8)}
MODELS = spice.PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
CASE = spice.ROOT / "tests/cases/ideal_pairs.spice"
SAMPLES = 30


def bench_params():
    """The .param values of the bench's code block."""
    values = {}
    for line in re.findall(r"(?m)^\.param .*$", spice.bench("pair_tb")):
        values.update({name: float(value.rstrip("u")) * (1e-6 if value.endswith("u") else 1)
                       for name, value in re.findall(r"(\w+)=([-+0-9.eE]+u?)", line)})
    return values


def at_temperature(deck, temp):
    return deck.replace("\n.lib cornerMOShv.lib", f"\n.temp {temp}\n.lib cornerMOShv.lib", 1)


def ideal_deck(tmp_path, gm=None, dv=None, temp=27):
    """The bench on ideal pairs with the given gm (S) and threshold differences (V) per size."""
    case = CASE.read_text()
    for size, value in (gm or {}).items():
        case = re.sub(rf"\bg_{size}=\S+", f"g_{size}={value:.9e}", case)
    for size, value in (dv or {}).items():
        case = re.sub(rf"\bdv_{size}=\S+", f"dv_{size}={value:.9e}", case)
    (tmp_path / "ideal.spice").write_text(case)
    deck = spice.with_include(spice.cells_removed(spice.bench("pair_tb"), "diff_pair_"), tmp_path / "ideal.spice")
    return at_temperature(deck, temp)


GM = {"small": 61e-6, "medium": 127e-6, "large": 149e-6}


@pytest.mark.parametrize("sign", [1, -1])
def test_ideal_pairs_read_back(tmp_path, sign):
    """Known gm and offsets of both signs, the largest 1 mV inside the 50 mV sweep."""
    dv = {"small": 0.010 * sign, "medium": -0.020 * sign, "large": 0.049 * sign}
    code, output, figures = spice.run(ideal_deck(tmp_path, GM, dv), tmp_path)
    assert code == 0, output[-2000:]
    for size in SIZES:
        wanted = {"gm_us": GM[size] * 1e6, "id_ua": 7.0, "gm_id": GM[size] / 7e-6, "offset_mv": -1000 * dv[size]}
        for name, value in wanted.items():
            got = figures[f"{name}_{size}"]
            print(f"{name}_{size}: bench {got:.5g}, expected {value:.5g}")
            assert got == pytest.approx(value, rel=2e-3, abs=1e-3)


@pytest.mark.parametrize("dv", [0.0505, -0.0505])
def test_offset_past_the_sweep_fails(tmp_path, dv):
    """An offset just past either end of the sweep is not reported, and the run shows an error."""
    code, output, figures = spice.run(ideal_deck(tmp_path, dv={"medium": dv}), tmp_path)
    assert "offset_mv_medium" not in figures
    assert re.search(r"(?i)error|failed", output)


@pytest.mark.parametrize("temp, tail_ua", [(49.9, 14.0), (50.1, 14.0 * sizing.RISE[0])])
def test_tail_rises_from_the_hot_limit(tmp_path, temp, tail_ua):
    code, output, figures = spice.run(ideal_deck(tmp_path, temp=temp), tmp_path)
    assert code == 0, output[-2000:]
    for size in SIZES:
        assert figures[f"id_ua_{size}"] == pytest.approx(tail_ua / 2, rel=1e-4)


def test_missing_pair_netlist_fails(tmp_path):
    deck = spice.with_include(spice.cells_removed(spice.bench("pair_tb"), "diff_pair_"), tmp_path / "absent.spice")
    code, output, figures = spice.run(deck, tmp_path)
    assert code != 0 or "gm_us_medium" not in figures


@pytest.mark.parametrize("damage", ["cut", "value"])
def test_garbled_pair_netlist_fails(tmp_path, damage):
    deck = ideal_deck(tmp_path)
    text = (tmp_path / "ideal.spice").read_text()
    if damage == "cut":
        text = text[:text.index(".subckt diff_pair_medium")] + ".subckt diff_pair_medium GA GB DA DB S NW\nBA S DA"
    else:
        text = re.sub(r"\bg_medium=\S+", "g_medium=1u2u", text)
    (tmp_path / "ideal.spice").write_text(text)
    code, output, figures = spice.run(deck, tmp_path)
    assert code != 0 or "gm_us_medium" not in figures


def test_bias_follows_the_sizing():
    """The tail and drain voltage of the bench are the sizing's buffer at typ_cold, and its hot rise."""
    params = bench_params()
    tail = next(device for device in SIZING["buffer"]["devices"] if device["role"] == "tail")
    fold = SIZING["buffer"]["pair_corners"]["typ_cold"]["fold_v"]
    print(f"bench: tail {params['tail_cold'] * 1e6:g} uA, drains {params['fold_v']} V; "
          f"sizing: tail {tail['id_ua']} uA, folding node {fold} V")
    assert params["tail_cold"] * 1e6 == pytest.approx(tail["id_ua"], rel=0.01)
    assert params["fold_v"] == pytest.approx(fold, abs=0.005)
    assert params["rise_hot"] == sizing.RISE[0]
    assert params["hot_c"] == sizing.HOT_C


def test_rows_follow_the_sizing():
    """The binding gm row is the sizing's minimum, and the offset rows the pair's share of the budget."""
    config = tomllib.loads((spice.ROOT / "signoff/primitives.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    # A row once written is never eased, so it may stay a little above a minimum that the sizing later lowers
    assert SIZING["buffer"]["gm_pair_min_us"] - 0.05 <= rows["gm_medium"]["min"] <= 1.03 * SIZING["buffer"]["gm_pair_min_us"]
    assert not rows["gm_medium"].get("stretch", False)
    offset = SIZING["offset"]
    others = sum(value ** 2 for role, value in offset["parts_mv"].items() if role != "pair")
    share = 3 * math.sqrt(offset["budget_sigma_mv"] ** 2 - others)
    print(f"pair share of the offset: 3 sigma {share:.3f} mV")
    for size in SIZES:
        row = rows[f"offset_{size}"]
        assert (row["min"], row["max"]) == (pytest.approx(-share, abs=0.01), pytest.approx(share, abs=0.01))
        assert row["samples"] == SAMPLES and row["statistic"] == "3sigma"
        assert row["corners"] == ["typ_cold", "typ_hot"]


def test_pair_sizes_match_the_schematics():
    for size, (w, l, ng) in SIZES.items():
        text = (spice.ROOT / f"build/xschem/diff_pair_{size}.spice").read_text()
        devices = re.findall(r"(?im)^x\S+ (\w+) (\w+) s nw sg13_hv_pmos w=([\d.]+)u l=([\d.]+)u ng=(\d+) m=1$", text)
        print(f"diff_pair_{size}: {devices}")
        assert sorted(devices) == [("DA", "GA", f"{w:g}", f"{l:g}", str(ng)), ("DB", "GB", f"{w:g}", f"{l:g}", str(ng))]


def one_device_deck(params, w, l, ng):
    """One pair device at the bench's typ_cold bias: half the tail forced into its source, the drain held."""
    return f"""* one pair device
.lib {MODELS}/cornerMOShv.lib mos_tt
.temp 0
VG g 0 0.8
VD d 0 {params['fold_v']}
IT 0 s {params['tail_cold'] / 2:.6g}
XM1 d g s s sg13_hv_pmos w={w:.6g}u l={l:.6g}u ng={ng} m=1
.control
set noaskquit
op
let gm_device = @n.xm1.nsg13_hv_pmos[gm]
let id_device = @n.xm1.nsg13_hv_pmos[ids]
let vsg_device = v(s) - v(g)
print gm_device
print id_device
print vsg_device
quit
.endc
.end
"""


def test_gm_against_one_device(tmp_path):
    """The bench's gm at typ_cold against @m[gm] of one kit-model device at the same current and voltages."""
    params = bench_params()
    code, output, figures = spice.run(at_temperature(spice.bench("pair_tb"), 0), tmp_path / "bench")
    assert code == 0, output[-2000:]
    for size, (w, l, ng) in SIZES.items():
        code, output, device = spice.run(one_device_deck(params, w, l, ng), tmp_path / size)
        assert code == 0, output[-2000:]
        hand = device["gm_device"] * 1e6
        print(f"{size}: bench {figures[f'gm_us_{size}']:.2f} uS, one device {hand:.2f} uS "
              f"at {abs(device['id_device']) * 1e6:.2f} uA")
        assert figures[f"gm_us_{size}"] == pytest.approx(hand, rel=0.03)
        assert figures[f"gm_id_{size}"] == pytest.approx(hand / (params["tail_cold"] / 2 * 1e6), rel=0.03)


def kit_mismatch():
    """The hv pmos mismatch parameters of the kit: delvto and factuo per sqrt(um2), dw and dl in m."""
    text = (MODELS / "sg13g2_moshv_mismatch.lib").read_text()
    found = dict(re.findall(r"(?m)^\.param\s+sg13g2_hv_pmos_(\w+)_mm\s*=\s*([-+0-9.eE]+)", text))
    return {name: float(found[name]) for name in ("delvto", "factuo", "dw", "dl")}


def test_offset_sigma_against_pelgrom(tmp_path):
    """The offset sigma of 30 fixed-seed samples at typ_cold against the kit's mismatch parameters.

    The Pelgrom term sqrt(2) A_VT / sqrt(W L) is taken with the kit's length and width mismatch, which are not
    scaled by area, each turned into an input voltage by one nominal device with its L or W changed by one sigma,
    and the mobility term over gm/Id. At L = 0.5 um the length term is near the threshold term."""
    params = bench_params()
    kit = kit_mismatch()
    assert kit["delvto"] == sizing.mismatch_parameters()["sg13_hv_pmos"]
    offsets = {size: [] for size in SIZES}
    deck = at_temperature(spice.bench("pair_tb"), 0)
    for seed in range(1, SAMPLES + 1):
        sample = deck.replace("mos_tt\n", "mos_tt_mismatch\n", 1).replace(
            "\n.temp 0", f"\n.temp 0\n.option seed={seed}", 1)
        assert "mos_tt_mismatch\n" in sample and f".option seed={seed}\n" in sample
        code, output, figures = spice.run(sample, tmp_path / f"seed{seed}")
        assert code == 0, output[-2000:]
        for size in SIZES:
            offsets[size].append(figures[f"offset_mv_{size}"])
    for size, (w, l, ng) in SIZES.items():
        shifts = {}
        for name, (dw, dl) in {"nominal": (0, 0), "w": (kit["dw"] * 1e6, 0), "l": (0, kit["dl"] * 1e6)}.items():
            code, output, device = spice.run(one_device_deck(params, w + dw, l + dl, ng), tmp_path / f"{size}_{name}")
            assert code == 0, output[-2000:]
            shifts[name] = device["vsg_device"]
            if name == "nominal":
                gm_id = device["gm_device"] / abs(device["id_device"])
        pelgrom = kit["delvto"] / math.sqrt(w * l) * 1e3
        length = abs(shifts["l"] - shifts["nominal"]) * 1e3
        width = abs(shifts["w"] - shifts["nominal"]) * 1e3
        mobility = kit["factuo"] / math.sqrt(w * l) / gm_id * 1e3
        hand = math.sqrt(2) * math.sqrt(pelgrom ** 2 + length ** 2 + width ** 2 + mobility ** 2)
        sampled = statistics.stdev(offsets[size])
        print(f"{size}: {SAMPLES} samples {sampled:.3f} mV (mean {statistics.mean(offsets[size]):+.3f} mV); "
              f"hand {hand:.3f} mV, of which A_VT alone {math.sqrt(2) * pelgrom:.3f} mV, "
              f"L {math.sqrt(2) * length:.3f} mV, W {math.sqrt(2) * width:.3f} mV, mobility {math.sqrt(2) * mobility:.3f} mV")
        assert len(set(offsets[size])) == SAMPLES
        assert 0.7 < sampled / hand < 1.4
