# MIM testbench against ideal arrays and the kit model

import re

import pytest

import spice

CAPACITORS = {"small": ["ca", "cb"], "medium": ["c1", "c2"], "large": ["c1p", "c2p", "c1n", "c2n"]}
RATIOS = {"small": ("ca", "cb", "small"), "medium": ("c1", "c2", "medium"),
          "large_p": ("c1p", "c2p", "large"), "large_n": ("c1n", "c2n", "large")}

# Drawn cells of each capacitor, as (count, width parameter, length parameter of the bench)
UNIT, FRACTION, HALF = ("unit_w", "unit_l"), ("unit_w", "fraction_l"), ("unit_w", "half_l")
CELLS = {
    "ca": [(2, *UNIT)], "cb": [(2, *UNIT)],
    "c1": [(6, *UNIT), (2, *HALF)], "c2": [(1, *UNIT)],
    "c1p": [(6, *UNIT), (1, *FRACTION)], "c2p": [(1, *UNIT)],
    "c1n": [(6, *UNIT), (1, *FRACTION)], "c2n": [(1, *UNIT)],
}

# Kit cap_cmim area (F/um2) and edge (F/um) terms at typ
CJ, CJSW = 1.5e-15, 40e-18
CASE = spice.ROOT / "tests/cases/ideal_arrays.spice"


def sizes():
    """The drawn sizes in um from the bench's .param line."""
    line = re.search(r"(?m)^\.param unit_w=.*$", spice.bench("mim_tb"))[0]
    return {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


def units(cap):
    drawn = sizes()
    return sum(count * drawn[width] * drawn[length] for count, width, length in CELLS[cap]) / (
        drawn["unit_w"] * drawn["unit_l"])


def kit(cap):
    drawn = sizes()
    return sum(count * (CJ * drawn[width] * drawn[length] + CJSW * 2 * (drawn[width] + drawn[length]))
               for count, width, length in CELLS[cap])


def ideal_deck(tmp_path, values):
    case = CASE.read_text()
    params = "".join(f".param {name}={value:.9e}\n" for name, value in values.items())
    case = re.sub(r"(?m)^\.param .*\n", "", case).replace("\n.subckt", params + "\n.subckt", 1)
    (tmp_path / "ideal.spice").write_text(case)
    return spice.with_include(spice.cells_removed(spice.bench("mim_tb"), "mim_array_"), tmp_path / "ideal.spice")


def ideal_values(errors, bottoms=None):
    """Capacitors 2 % above the kit with the given ratio errors in %, and bottom plates in fF per unit."""
    values = {}
    for tag, (one, two, size) in RATIOS.items():
        values[f"c_{two}"] = 1.02 * kit(two)
        values[f"c_{one}"] = values[f"c_{two}"] * units(one) / units(two) * (1 + errors[tag] / 100)
    for cap in CELLS:
        values[f"top_{cap}"] = 7e-15
        values[f"bot_{cap}"] = (bottoms or {}).get(cap, 12.0) * units(cap) * 1e-15
    return values


def expected(values):
    figures = {}
    for size, caps in CAPACITORS.items():
        for cap in caps:
            figures[f"{cap}_pf_{size}"] = values[f"c_{cap}"] * 1e12
            figures[f"{cap}_kit_pct_{size}"] = 100 * (values[f"c_{cap}"] / kit(cap) - 1)
            figures[f"cbot_ff_{cap}_{size}"] = values[f"bot_{cap}"] * 1e15 / units(cap)
        per_unit = [figures[f"cbot_ff_{cap}_{size}"] for cap in caps]
        figures[f"cbot_ff_{size}"] = max(per_unit)
        figures[f"cbot_worst_{size}"] = per_unit.index(max(per_unit)) + 1
    for tag, (one, two, size) in RATIOS.items():
        ratio = values[f"c_{one}"] / values[f"c_{two}"]
        figures[f"ratio_err_pct_{tag}"] = 100 * (ratio / (units(one) / units(two)) - 1)
    figures["pn_match_pct_large"] = 100 * (values["c_c1p"] / values["c_c2p"] / (values["c_c1n"] / values["c_c2n"]) - 1)
    return figures


def compare(figures, wanted):
    for name, value in wanted.items():
        assert name in figures, f"{name} was not printed"
        print(f"{name}: bench {figures[name]:.6g}, expected {value:.6g}")
        assert figures[name] == pytest.approx(value, rel=5e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_ideal_arrays_read_back(tmp_path, sign):
    """Ratio errors just past the 1 % rows, with both signs, and the P/N match that they give."""
    errors = {"small": 1.05 * sign, "medium": -1.05 * sign, "large_p": 1.05 * sign, "large_n": -1.05 * sign}

    # Give every capacitor its own bottom plate, because a tie leaves the worst one to rounding
    values = ideal_values(errors, {cap: 12.0 - 0.5 * place for place, cap in enumerate(CELLS)})
    code, output, figures = spice.run(ideal_deck(tmp_path, values), tmp_path)
    assert code == 0, output[-2000:]
    assert not re.search(r"(?m)^(Error|Warning from checkvalid)", output), output[-2000:]
    wanted = expected(values)
    assert sign * wanted["pn_match_pct_large"] > 2
    compare(figures, wanted)


@pytest.mark.parametrize("largest", range(4))
def test_largest_bottom_plate(tmp_path, largest):
    """The largest bottom plate per unit is taken, in every place, and not the largest in total."""
    bottoms = {}
    for caps in CAPACITORS.values():
        for place, cap in enumerate(caps):
            bottoms[cap] = 30.0 if place == largest % len(caps) else 10.0 + 2 * place
    values = ideal_values(dict.fromkeys(RATIOS, 0.5), bottoms)
    code, output, figures = spice.run(ideal_deck(tmp_path, values), tmp_path)
    assert code == 0, output[-2000:]
    wanted = expected(values)
    for size, caps in CAPACITORS.items():
        assert wanted[f"cbot_worst_{size}"] == largest % len(caps) + 1
    compare(figures, {name: value for name, value in wanted.items() if name.startswith("cbot_")})


def test_missing_include_fails(tmp_path):
    deck = spice.with_include(spice.cells_removed(spice.bench("mim_tb"), "mim_array_"), tmp_path / "absent.spice")
    code, output, figures = spice.run(deck, tmp_path)
    assert code != 0 or "ratio_err_pct_large_p" not in figures


@pytest.mark.parametrize("damage", ["cut", "value"])
def test_garbled_include_fails(tmp_path, damage):
    deck = ideal_deck(tmp_path, ideal_values(dict.fromkeys(RATIOS, 0.0)))
    text = (tmp_path / "ideal.spice").read_text()
    if damage == "cut":
        text = text[:text.index("C2N_BOT")]
    else:
        text = re.sub(r"c_c2p=\S+", "c_c2p=1p5p", text)
    (tmp_path / "ideal.spice").write_text(text)
    code, output, figures = spice.run(deck, tmp_path)
    assert code != 0 or "ratio_err_pct_large_p" not in figures


def schematic_cells(size):
    """{capacitor: [(w, l, m)]} of a netlisted array, w and l in um."""
    path = spice.ROOT / f"build/xschem/mim_array_{size}.spice"
    found = {}
    for plus, w, l, m in re.findall(r"(?im)^x\S+ (\w+)_T \w+_B cap_cmim w=([\d.]+)u l=([\d.]+)u m=(\d+)", path.read_text()):
        found.setdefault(plus.lower(), []).append((float(w), float(l), int(m)))
    return found


def test_drawn_sizes_match_schematics():
    """The bench's fixed drawn cells are the ones in the schematics."""
    drawn = sizes()
    for size, caps in CAPACITORS.items():
        cells = schematic_cells(size)
        print(f"{size}: {cells}")
        for cap in caps:
            wanted = sorted((drawn[width], drawn[length], count) for count, width, length in CELLS[cap])
            assert sorted(cells[cap]) == wanted


def layout_cells(size):
    """{capacitor: [(count, width and length parameters of the bench)]} from the pattern of the layout build script."""
    script = (spice.ROOT / "layout/mim_arrays.tcl").read_text()
    widths = {"unit": "unit_w"}
    lengths = {"": "unit_l", "fraction": "fraction_l", "half_fraction": "half_l"}
    block = re.search(rf"mim_array_{size} \[list(.*?)\]\]", script, re.S)[1]
    pattern = re.search(r"pattern \{([^}]*)\}", block)[1]
    found = {}
    for letter, cap, width, length in re.findall(r"(\w) \[list (\w+) \$(\w+)(?: \$(\w+))?", block):
        count = pattern.count(letter)
        if count:
            found.setdefault(cap.lower(), []).append((count, widths[width], lengths[length]))
    return found


def test_drawn_sizes_match_layout():
    """The bench's fixed drawn cells and sizes are the ones in the layout build script."""
    script = (spice.ROOT / "layout/mim_arrays.tcl").read_text()
    values = dict(re.findall(r"(?m)^set (unit|fraction|half_fraction) ([\d.]+)$", script))
    drawn = sizes()
    assert float(values["unit"]) == drawn["unit_w"] == drawn["unit_l"]
    assert float(values["fraction"]) == drawn["fraction_l"]
    assert float(values["half_fraction"]) == drawn["half_l"]
    for size, caps in CAPACITORS.items():
        cells = layout_cells(size)
        print(f"{size}: {cells}")
        assert {cap: sorted(cells[cap]) for cap in caps} == {cap: sorted(CELLS[cap]) for cap in caps}


def test_large_array_against_hand_values(tmp_path):
    """The schematic large array at typ against 1.5 fF/um2 of area and 0.04 fF/um of edge."""
    deck = spice.bench("mim_tb")
    for size in CAPACITORS:
        deck = spice.with_include(deck, spice.ROOT / f"build/xschem/mim_array_{size}.spice")
    code, output, figures = spice.run(spice.cells_removed(deck, "mim_array_"), tmp_path)
    assert code == 0, output[-2000:]
    for cap, cells in schematic_cells("large").items():
        hand = sum(m * (1.5 * w * l + 0.04 * 2 * (w + l)) for w, l, m in cells) / 1e3
        bench = figures[f"{cap}_pf_large"]
        print(f"{cap}: bench {bench:.4f} pF, hand {hand:.4f} pF")
        assert bench == pytest.approx(hand, rel=0.02)
