# Mirror testbench against ideal mirrors and the kit model

import json
import math
import re
import sys
import tomllib

import pytest

import spice

PROTOTYPE = spice.ROOT / "prototype"
sys.path.insert(0, str(PROTOTYPE))

import buffer  # noqa: E402
import kitruns  # noqa: E402
import sizing  # noqa: E402

SIZING = json.loads((PROTOTYPE / "sizing.json").read_text())
CASE = spice.ROOT / "tests/cases/ideal_mirrors.spice"
MARGIN = 0.1

# Outputs as the bench names them: letter, size, kind, count ratio to the reference
OUTPUTS = {"a_small": ("a", "small", "nmos", 2 / 4), "b_small": ("b", "small", "nmos", 2 / 4),
           "a_large": ("a", "large", "nmos", 10), "b_large": ("b", "large", "nmos", 10),
           "a_medium": ("a", "medium", "pmos", 1)}

# Unit sizes and letter counts of the plan's size cells
CELLS = {"small": ("nmos", 2, 10, 2, 1, {"R": 4, "A": 2, "B": 2}),
         "medium": ("pmos", 3, 20, 2.5, 1, {"R": 4, "A": 4}),
         "large": ("nmos", 1.5, 10, 1, 1, {"R": 1, "A": 10, "B": 10})}


# The testbench sweeps each output in 2 mV steps and interpolates the knee linearly
KNEE_V = 3e-3


def figure(name, out):
    letter, size = out.split("_")
    return f"{name}_{size}_{letter}"


def bench_values():
    """The .param and .csparam values of the bench's code block, in SI units, with expressions evaluated."""
    values = {}
    for line in re.findall(r"(?m)^\.(?:cs)?param .*$", spice.bench("mirror_tb")):
        for name, number, micro, expression in re.findall(r"(\w+)=(?:([-+0-9.eE]+)(u?)|\{([^}]*)\})(?=\s|$)", line):
            if expression:
                if not re.fullmatch(r"[\w\s.*/+-]+", expression):
                    raise ValueError(f"unexpected expression {expression!r} in the bench")
                values[name] = eval(expression, {"__builtins__": {}}, dict(values, vdd=3.3))
            else:
                values[name] = float(number) * (1e-6 if micro else 1)
    return values


def spec_rows():
    config = tomllib.loads((spice.ROOT / "signoff/primitives.toml").read_text())
    return {row["name"]: row for row in config["spec"]}


def wanted(out, values):
    letter, size, kind, ratio = OUTPUTS[out]
    return values[f"iref_{size}"] * ratio


def with_cells(deck, path, temp=0):
    """The bench with the given cell netlist, the supply parameter that signoff sets, and a temperature."""
    title, _, rest = spice.cells_removed(deck, "cascode_mirror_").partition("\n")
    return f"{title}\n.include {path}\n.param vdd=3.3\n.temp {temp}\n{rest}"


def ideal_deck(tmp_path, **settings):
    """The bench on ideal mirrors, with case parameters such as e_b_large=0.1 changed."""
    case = CASE.read_text()
    for name, value in settings.items():
        case, count = re.subn(rf"\b{name}=\S+", f"{name}={value:.9g}", case)
        assert count == 1, f"{name} is not a parameter of {CASE.name}"
    (tmp_path / "ideal.spice").write_text(case)
    return with_cells(spice.bench("mirror_tb"), tmp_path / "ideal.spice")


def run(deck, folder):
    code, output, figures = spice.run(deck, folder)
    assert code == 0, output[-2000:]
    return output, figures


def case_knee(out):
    return float(re.search(rf"\bk_{out}=(\S+)", CASE.read_text())[1])


def knee_compliance(out, values, e=0.0, r=1e15, k=None):
    """Where the ideal output's error first leaves the band from the top: its linear fall below the knee."""
    letter, size, kind, ratio = OUTPUTS[out]
    k = case_knee(out) if k is None else k
    band = values[f"band_{size}"] / 100
    return (1 - band) / ((1 + e / 100) / k + 1 / (r * wanted(out, values)))


# Arithmetic of the bench on ideal mirrors

@pytest.mark.parametrize("sign", [1, -1])
def test_ideal_mirrors_read_back(tmp_path, sign):
    """Known ratio errors of both signs, output resistances and knees come back for every output."""
    values = bench_values()
    errors = {"a_small": 0.6, "b_small": -0.4, "a_large": 0.12, "b_large": -0.08, "a_medium": 0.9}
    resistances = {"a_small": 3e9, "b_small": 5e9, "a_large": 2e9, "b_large": 1e9, "a_medium": 4e9}
    knees = {"a_small": 0.31, "b_small": 0.27, "a_large": 0.52, "b_large": 0.44, "a_medium": 0.37}
    settings = {}
    for out in OUTPUTS:
        settings.update({f"e_{out}": sign * errors[out], f"r_{out}": resistances[out], f"k_{out}": knees[out]})
    output, figures = run(ideal_deck(tmp_path, **settings), tmp_path)
    for out in OUTPUTS:
        hold = values[f"hold_{out}"]
        e, r, k = sign * errors[out], resistances[out], knees[out]
        expected = {"ratio_err_pct": e + 100 * hold / (r * wanted(out, values)), "rout_mohm": r / 1e6,
                    "compliance_v": knee_compliance(out, values, e, r, k)}
        for name, value in expected.items():
            got = figures[figure(name, out)]
            print(f"{figure(name, out)}: bench {got:.6g}, expected {value:.6g}")
        assert figures[figure("ratio_err_pct", out)] == pytest.approx(expected["ratio_err_pct"], abs=1e-4)
        assert figures[figure("rout_mohm", out)] == pytest.approx(expected["rout_mohm"], rel=1e-4)
        assert figures[figure("compliance_v", out)] == pytest.approx(expected["compliance_v"], abs=KNEE_V)


@pytest.mark.parametrize("dipped, other", [("a_large", "b_large"), ("b_large", "a_large")])
def test_compliance_is_the_highest_exit(tmp_path, dipped, other):
    """A dip out of the band above the knee sets the compliance of its own output only, in either order."""
    values = bench_values()
    output, figures = run(ideal_deck(tmp_path, **{f"dip_{dipped}": 0.5, f"dip_lo_{dipped}": 1.3,
                                                 f"dip_hi_{dipped}": 1.4025}), tmp_path)
    got, clean = figures[figure("compliance_v", dipped)], figures[figure("compliance_v", other)]
    print(f"dip on {dipped}: compliance {got:.4f} V; {other} {clean:.4f} V")
    assert 1.4 <= got <= 1.405
    assert clean == pytest.approx(knee_compliance(other, values), abs=KNEE_V)


@pytest.mark.parametrize("out", ["b_large", "a_medium", "a_small"])
@pytest.mark.parametrize("past", [False, True])
def test_band_edge_at_the_top(tmp_path, out, past):
    """An error just past the band over the whole sweep prints a failure and no compliance; just inside, a value."""
    values = bench_values()
    band = values[f"band_{OUTPUTS[out][1]}"]
    e = band + 0.005 if past else band - 0.005
    output, figures = run(ideal_deck(tmp_path, **{f"e_{out}": e}), tmp_path)
    name = figure("compliance_v", out)
    print(f"{out}: error {e:.3f} % against a band of {band} %, compliance {figures.get(name)}")
    if past:
        assert name not in figures
        assert f"{name} failed" in output
    else:
        assert figures[name] == pytest.approx(knee_compliance(out, values, e), abs=KNEE_V)


@pytest.mark.parametrize("out", list(OUTPUTS))
@pytest.mark.parametrize("side", [-1, 1])
def test_compliance_just_past_the_row(tmp_path, out, side):
    """A knee that puts the compliance 5 mV either side of the row's bound reads on that side."""
    values = bench_values()
    letter, size, kind, ratio = OUTPUTS[out]
    bound = spec_rows()[f"compliance_{size}_{letter}"]["max"]
    target = bound + side * 0.005
    band = values[f"band_{size}"] / 100
    output, figures = run(ideal_deck(tmp_path, **{f"k_{out}": target / (1 - band)}), tmp_path)
    got = figures[figure("compliance_v", out)]
    print(f"{out}: compliance {got:.4f} V against the row's {bound} V")
    assert got == pytest.approx(target, abs=KNEE_V)
    assert (got > bound) == (side > 0)


@pytest.mark.parametrize("out", ["b_large", "a_medium"])
@pytest.mark.parametrize("factor", [0.99, 1.01])
def test_rout_just_past_the_row(tmp_path, out, factor):
    letter, size, kind, ratio = OUTPUTS[out]
    bound = spec_rows()[f"rout_{size}_{letter}"]["min"]
    output, figures = run(ideal_deck(tmp_path, **{f"r_{out}": bound * 1e6 * factor}), tmp_path)
    got = figures[figure("rout_mohm", out)]
    print(f"{out}: {got:.3f} MOhm against the row's {bound} MOhm")
    assert got == pytest.approx(bound * factor, rel=1e-4)
    assert (got >= bound) == (factor > 1)


def test_missing_mirror_netlist_fails(tmp_path):
    code, output, figures = spice.run(with_cells(spice.bench("mirror_tb"), tmp_path / "absent.spice"), tmp_path)
    assert code != 0 or not any(name.startswith("ratio_err_pct") for name in figures)


@pytest.mark.parametrize("damage", ["cut", "value"])
def test_garbled_mirror_netlist_fails(tmp_path, damage):
    deck = ideal_deck(tmp_path)
    text = (tmp_path / "ideal.spice").read_text()
    if damage == "cut":
        text = text[:text.index(".subckt cascode_mirror_large")] + ".subckt cascode_mirror_large REF MR DA\nBA DA"
    else:
        text = re.sub(r"\bk_b_large=\S+", "k_b_large=0.5u1u", text)
    (tmp_path / "ideal.spice").write_text(text)
    code, output, figures = spice.run(deck, tmp_path)
    assert code != 0 or "ratio_err_pct_large_b" not in figures


# Bench settings against the buffer and the rows

def buffer_extremes(tmp_path):
    """Lowest and highest IBIAS, mirror and high_z voltages of the first-cut buffer over the six corners,
    with the hot corners also under the constant-gm bias rises, and the input at 0.55 V and 1.05 V."""
    corners = tomllib.loads((spice.ROOT / "signoff/primitives.limits.toml").read_text())["corner"]
    load = SIZING["buffer"]["load"]
    load = {"c1": load["c1_pf"] * 1e-12, "rx": load["rx_kohm"] * 1e3, "cx": load["cx_ff"] * 1e-15}
    control = ".control\nop\nprint v(ibias) v(xbuf.mirror) v(xbuf.high_z)\n.endc\n"
    seen = {"ibias": [], "mirror": [], "high_z": []}
    for corner in corners:
        for scale in (1.0,) + (sizing.RISE if corner["temp"] >= sizing.HOT_C else ()):
            for vin in (0.55, 1.05):
                deck = buffer.testbench(PROTOTYPE / "buffer_first_cut.spice", corner, 1e-6 * scale, load, vin, control)
                folder = tmp_path / f"{corner['name']}_{scale:g}_{vin:g}"
                print(f"buffer at {corner['name']}, bias x{scale:g}, input {vin} V", flush=True)
                result = kitruns.run(deck, folder, expect=["v(ibias)", "v(xbuf.mirror)", "v(xbuf.high_z)"])
                seen["ibias"].append(result["v(ibias)"])
                seen["mirror"].append(result["v(xbuf.mirror)"])
                seen["high_z"].append(result["v(xbuf.high_z)"])
    return {node: (min(found), max(found)) for node, found in seen.items()}


def test_holds_follow_the_buffer(tmp_path):
    """Each hold and sweep top lies 0.1 V to 0.11 V past the buffer's extreme at that output."""
    values = bench_values()
    extremes = buffer_extremes(tmp_path)
    vdd = 3.3
    nodes = {"a_small": "ibias", "b_small": "ibias", "a_large": "mirror", "b_large": "high_z", "a_medium": "high_z"}
    for out, node in nodes.items():
        low, high = extremes[node]
        if OUTPUTS[out][2] == "nmos":
            hold, top = low - MARGIN, high + MARGIN
        else:
            hold, top = vdd - high - MARGIN, vdd - low + MARGIN
        print(f"{out} on {node} ({low:.4f} to {high:.4f} V): hold {values[f'hold_{out}']} V for {hold:.4f}, "
              f"top {values[f'top_{out}']} V for {top:.4f}")
        assert hold - 0.01 <= values[f"hold_{out}"] <= hold
        assert top <= values[f"top_{out}"] <= top + 0.01


def test_bench_currents_are_the_plan():
    values = bench_values()
    assert (values["iref_small"], values["iref_medium"], values["iref_large"]) == (2e-6, 3e-6, 1e-6)
    for out in OUTPUTS:
        assert values[f"want_{out}"] == pytest.approx(wanted(out, values), rel=1e-9)


def test_bands_are_the_binding_rows():
    """The compliance search uses each cell's binding ratio-error row, and each compliance row bounds at the hold."""
    values = bench_values()
    rows = spec_rows()
    for out, (letter, size, kind, ratio) in OUTPUTS.items():
        row = rows[f"ratio_err_{size}_{letter}"]
        assert not row.get("stretch", False) and "samples" not in row
        assert row["max"] == -row["min"] == values[f"band_{size}"]
        compliance = rows[f"compliance_{size}_{letter}"]
        assert not compliance.get("stretch", False)
        assert compliance["max"] == values[f"hold_{out}"]


def test_rows_follow_the_sizing():
    """Ratio, resistance and mismatch bounds from the first cut's currents, the least pair gm and the offset budget."""
    rows = spec_rows()
    buffer_figures = SIZING["buffer"]
    gm = buffer_figures["gm_pair_min_us"] * 1e-6
    offset = SIZING["offset"]
    currents = {device["role"]: device["id_ua"] * 1e-6 for device in buffer_figures["devices"]}
    sink, load = currents["sink"], currents["load"]

    # systematic offset of 0.5 mV per buffer, from two sinks at opposite limits or one load
    # A row once written is never eased, so it may stay a little inside a bound that the sizing later widens
    allowance = 0.5e-3
    for name, bound in (("ratio_err_large_b", 100 * allowance * gm / (2 * sink)),
                        ("ratio_err_medium_a", 100 * allowance * gm / load)):
        print(f"{name}: bound {bound:.4f} %, row {rows[name]['max']} %")
        assert 0.97 * bound <= rows[name]["max"] <= bound

    # resistance for 60 dB with 6 dB of margin, shared by the sink and the load
    needed = 10 ** (buffer_figures["a0_min_db"] / 20) / (gm * buffer_figures["follower_gain"])
    print(f"R(high_z) for {buffer_figures['a0_min_db']} dB: {needed / 1e6:.2f} MOhm")
    for name in ("rout_large_b", "rout_medium_a"):
        assert 4 * needed / 1e6 <= rows[name]["min"] <= 1.03 * 4 * needed / 1e6
        assert not rows[name].get("stretch", False)

    # mismatch shares of the offset budget, as the pair's rows take theirs
    parts = offset["parts_mv"]
    for role, name, current, outputs in (("sink", "large", sink, 2), ("load", "medium", load, 1)):
        others = sum(value ** 2 for part, value in parts.items() if part != role)
        share = math.sqrt(offset["budget_sigma_mv"] ** 2 - others) * 1e-3
        bound = 100 * 3 * share * gm / (math.sqrt(outputs) * current)
        print(f"{role}: share {share * 1e3:.3f} mV sigma, ratio error 3 sigma {bound:.3f} %")
        for letter in "ab"[:outputs]:
            row = rows[f"ratio_err_{name}_{letter}_mismatch"]
            assert row["max"] == -row["min"]
            assert 0.97 * bound <= row["max"] <= bound
            assert row["samples"] == 30 and row["statistic"] == "3sigma"
            assert row["corners"] == ["typ_cold", "typ_hot"]
            assert not row.get("stretch", False)


def test_cell_sizes_match_the_plan():
    """One device per letter and row kind, total width count x unit width and count fingers."""
    for size, (kind, w, l, wc, lc, counts) in CELLS.items():
        text = (spice.ROOT / f"build/xschem/cascode_mirror_{size}.spice").read_text()
        body = "VSS" if kind == "nmos" else "NW"
        found = sorted(re.findall(rf"(?im)^x\S+ (\w+) (\w+) (\w+) {body} sg13_hv_{kind} "
                                  r"w=([\d.]+)u l=([\d.]+)u ng=(\d+) m=1$", text))
        expected = []
        for letter, count in counts.items():
            drain = "REF" if letter == "R" else f"D{letter}"
            expected.append((f"M{letter}", "REF", "S", f"{w * count:g}", f"{l:g}", str(count)))
            expected.append((drain, "CG", f"M{letter}", f"{wc * count:g}", f"{lc:g}", str(count)))
        print(f"cascode_mirror_{size}: {found}")
        assert found == sorted(expected)


# Output resistance against the hand formula

def one_output_deck(values, hold):
    """The large mirror's B output with its reference and the bench's cascode stack, in kit devices."""
    kind, w, l, wc, lc, counts = CELLS["large"]
    count = counts["B"]
    return f"""* one cascoded output
.lib {kitruns.MODELS}/cornerMOShv.lib mos_tt
.temp 0
VDD vdd 0 3.3
ICAS vdd cas_n {values['cas_feed']:.6g}
XSTACK_TOP cas_n cas_n cas_n_low 0 sg13_hv_nmos w=2.5u l=1u ng=1 m=1
XSTACK_BOTTOM cas_n_low cas_n_low 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
IREF vdd ref {values['iref_large']:.6g}
XREF_CASCODE ref cas_n mr 0 sg13_hv_nmos w={wc:g}u l={lc:g}u ng=1 m=1
XREF_BOTTOM mr ref 0 0 sg13_hv_nmos w={w:g}u l={l:g}u ng=1 m=1
VOUT d 0 {hold}
XCASCODE d cas_n m 0 sg13_hv_nmos w={wc * count:g}u l={lc:g}u ng={count} m=1
XBOTTOM m ref 0 0 sg13_hv_nmos w={w * count:g}u l={l:g}u ng={count} m=1
.control
set noaskquit
option abstol=1e-15
op
let gm_cascode = @n.xcascode.nsg13_hv_nmos[gm]
let gmb_cascode = @n.xcascode.nsg13_hv_nmos[gmb]
let gds_cascode = @n.xcascode.nsg13_hv_nmos[gds]
let gds_bottom = @n.xbottom.nsg13_hv_nmos[gds]
let id_out = -i(vout)
print gm_cascode
print gmb_cascode
print gds_cascode
print gds_bottom
print id_out
quit
.endc
.end
"""


def test_rout_against_the_hand_formula(tmp_path):
    """The large mirror's B output resistance at typ_cold against gm_cascode x ro_cascode x ro_bottom."""
    values = bench_values()
    netlists = "\n".join((spice.ROOT / f"build/xschem/cascode_mirror_{size}.spice").read_text() for size in CELLS)
    (tmp_path / "cells.spice").write_text(netlists)
    output, figures = run(with_cells(spice.bench("mirror_tb"), tmp_path / "cells.spice"), tmp_path / "bench")
    output, device = run(one_output_deck(values, values["hold_b_large"]), tmp_path / "hand")
    hand = device["gm_cascode"] / (device["gds_cascode"] * device["gds_bottom"]) / 1e6
    with_body = (device["gm_cascode"] + device["gmb_cascode"]) / (device["gds_cascode"] * device["gds_bottom"]) / 1e6
    bench = figures["rout_mohm_large_b"]
    print(f"large B at {values['hold_b_large']} V and {device['id_out'] * 1e6:.3f} uA: bench {bench:.1f} MOhm, "
          f"gm ro ro {hand:.1f} MOhm, with the body term {with_body:.1f} MOhm; "
          f"gm {device['gm_cascode'] * 1e6:.2f} uS, gmb {device['gmb_cascode'] * 1e6:.2f} uS, "
          f"ro cascode {1e-6 / device['gds_cascode']:.2f} MOhm, ro bottom {1e-6 / device['gds_bottom']:.1f} MOhm")
    assert device["id_out"] == pytest.approx(10 * values["iref_large"], rel=0.01)
    assert 0.6 < bench / hand < 1.6
