# Generator limits, drawn and signed off

import json
import re
import subprocess

import pytest

import magic
from spice import ROOT

RING_PRELUDE = f"""
source {ROOT / 'layout/ring_cell.tcl'}
proc nipra::ring_cell_trial {{cellname args}} {{
    ring_cell $cellname {{*}}$args
}}
"""

MIRROR_FLOOR = "w 2.05 wc 2 lc 1 pattern {ARRB BRRA} ring 0.32 space 0.21"
MIRROR_WIDE = "wc 6 lc 6 pattern {ABCCBA CBXXBC ABCCBA}"
PAIR_ROWS = "kind nmos l 6 pattern {ABBAAB BAABBA ABBAAB}"

# Cases just past a limit: procedure, arguments and the words that the refusal must hold
REFUSED = {
    "string_ring_030": ("triode_string", "w 1.0 l 1.0 units 1 gap 0.40 margin 1.0 ring 0.30",
                        ["triode_string:", "ring 0.30", "below 0.32 um", "TGO.f"]),
    "string_ring_031": ("triode_string", "w 1.0 l 1.0 units 1 ring 0.31", ["triode_string:", "ring 0.31", "0.32 um"]),
    "string_margin": ("triode_string", "w 1.0 l 1.0 units 1 margin 0.34 ring 0.32",
                      ["triode_string:", "margin 0.34", "below 0.345 um"]),
    "string_latchup": ("triode_string", "w 37.50 l 1.0 units 30",
                       ["triode_string:", "w=37.50", "20.002 um from the tie ring", "LU.a and LU.b"]),
    "pair_issue": ("diff_pair", "kind pmos w 1.55 l 0.40 pattern AB gap 0.40 space 0.21 ring 0.30",
                   ["diff_pair:", "w=1.55", "below 1.56 um"]),
    "pair_ring_031": ("diff_pair", "kind pmos w 1.56 l 0.40 pattern AB ring 0.31",
                      ["diff_pair:", "ring 0.31", "below 0.32 um"]),
    "pair_nmos_ring_031": ("diff_pair", "kind nmos w 1.56 l 0.45 pattern AB ring 0.31",
                           ["diff_pair:", "ring 0.31", "below 0.32 um"]),
    "pair_latchup_issue": ("diff_pair", f"w 25 {PAIR_ROWS}", ["diff_pair:", "w=25 in 3 rows", "LU.a and LU.b"]),
    "pair_latchup": ("diff_pair", f"w 9.97 {PAIR_ROWS}", ["diff_pair:", "w=9.97", "20.005 um from the tie ring"]),
    "mirror_latchup_issue": ("cascode_mirror", f"kind pmos w 12 l 8 {MIRROR_WIDE}",
                             ["cascode_mirror:", "w=12", "LU.a and LU.b"]),
    "mirror_latchup": ("cascode_mirror", f"kind pmos w 2.27 l 8 {MIRROR_WIDE}",
                       ["cascode_mirror:", "w=2.27", "20.005 um from the tie ring"]),
    "mirror_ring_031": ("cascode_mirror", "kind nmos l 10.03 w 2.05 wc 2 lc 1 pattern {ARRB BRRA} ring 0.31",
                        ["cascode_mirror:", "ring 0.31", "below 0.32 um"]),
    "substrate_pad": ("ring_cell_trial", "nmos 6.71 1.51 0.45 0.27",
                      ["substrate_ring:", "space 0.27", "within 0.25 um", "top"]),
    "substrate_wide": ("ring_cell_trial", "nmos 1.66 1.17 1.17 0.35",
                       ["substrate_ring:", "space 0.35", "within 0.25 um", "top"]),
    "substrate_narrow": ("ring_cell_trial", "nmos 1.18 1.00 0.30 0.21", ["substrate_ring:", "width 0.30", "below 0.32 um"]),
    "substrate_room": ("ring_cell_trial", "nmos 1.18 1.00 0.50 0.640",
                       ["substrate_ring:", "space 0.640", "within 0.25 um", "top"]),
    "nwell_wide": ("ring_cell_trial", "pmos 1.97 1.11 1.04 0.23 0.78", ["nwell_ring:", "space 0.23", "within 0.25 um"]),
    "nwell_narrow": ("ring_cell_trial", "pmos 1.18 1.00 0.30 0.21", ["nwell_ring:", "width 0.30", "below 0.32 um"]),
    "nwell_room": ("ring_cell_trial", "pmos 1.18 1.00 0.50 0.640", ["nwell_ring:", "space 0.640", "within 0.25 um"]),
    "substrate_pad_past": ("ring_cell_trial", "nmos 6.71 1.51 0.45 0.385", ["substrate_ring:", "space 0.385", "top"]),
    "substrate_wide_past": ("ring_cell_trial", "nmos 1.66 1.17 1.17 0.555", ["substrate_ring:", "space 0.555", "top"]),
    "nwell_wide_past": ("ring_cell_trial", "pmos 1.97 1.11 1.04 0.585 0.78", ["nwell_ring:", "space 0.585", "top"]),
    "substrate_thick_031": ("ring_cell_trial", "nmos 6.0 6.0 0.31 1.0", ["substrate_ring:", "width 0.31", "below 0.32 um"]),
    "array_thin_029": ("mim_array", "unit_w 25.8 unit_l 25.8 dummy 3.0 pattern {AB BA} "
                       "map {A {CA 25.8} B {CB 25.8}} tracks {CA VSS CB} ring 0.295",
                       ["substrate_ring:", "width 0.295", "below 0.30 um"]),
}

# Cases at a limit, which must be drawn clean: procedure and parameters
AT_LIMIT = {
    "string_ring": ("triode_string", {"w": 1.0, "l": 1.0, "units": 1, "gap": 0.40, "margin": 1.0, "ring": 0.32}),
    "string_margin": ("triode_string", {"w": 1.0, "l": 1.0, "units": 1, "margin": 0.345, "ring": 0.32}),
    "string_latchup": ("triode_string", {"w": 37.49, "l": 1.0, "units": 30}),
    "pair_pmos_least": ("diff_pair", {"kind": "pmos", "w": 1.56, "l": 0.40, "pattern": "AB", "gap": 0.40,
                                      "space": 0.21, "ring": 0.32}),
    "pair_nmos_least": ("diff_pair", {"kind": "nmos", "w": 1.56, "l": 0.45, "pattern": "BA", "gap": 0.40,
                                      "space": 0.21, "ring": 0.32}),
    "pair_latchup": ("diff_pair", {"kind": "nmos", "w": 9.96, "l": 6, "pattern": "ABBAAB BAABBA ABBAAB"}),
    "mirror_latchup": ("cascode_mirror", {"kind": "pmos", "w": 2.26, "l": 8, "wc": 6, "lc": 6,
                                          "pattern": "ABCCBA CBXXBC ABCCBA"}),
    "mirror_floor_a": ("cascode_mirror", {"kind": "nmos", "w": 2.05, "l": 10.03, "wc": 2, "lc": 1,
                                          "pattern": "ARRB BRRA", "ring": 0.32, "space": 0.21}),
    "mirror_floor_b": ("cascode_mirror", {"kind": "nmos", "w": 2.05, "l": 10.09, "wc": 2, "lc": 1,
                                          "pattern": "ARRB BRRA", "ring": 0.32, "space": 0.21}),
    "mirror_floor_pmos": ("cascode_mirror", {"kind": "pmos", "w": 2.05, "l": 10.09, "wc": 2, "lc": 1,
                                             "pattern": "ARRB BRRA", "ring": 0.32, "space": 0.21}),
    "substrate_room": ("ring_cell_trial", {"kind": "nmos", "box_w": 1.18, "box_h": 1.00, "width": 0.50, "space": 0.645}),
    "nwell_room": ("ring_cell_trial", {"kind": "pmos", "box_w": 1.18, "box_h": 1.00, "width": 0.50, "space": 0.645}),
    "substrate_narrow": ("ring_cell_trial", {"kind": "nmos", "box_w": 1.18, "box_h": 1.00, "width": 0.32,
                                             "space": 0.645}),
    "nwell_narrow": ("ring_cell_trial", {"kind": "pmos", "box_w": 1.97, "box_h": 1.11, "width": 0.32,
                                         "space": 0.645, "well": 0.78}),
    "substrate_pad": ("ring_cell_trial", {"kind": "nmos", "box_w": 6.71, "box_h": 1.51, "width": 0.45, "space": 0.39}),
    "substrate_wide": ("ring_cell_trial", {"kind": "nmos", "box_w": 1.66, "box_h": 1.17, "width": 1.17, "space": 0.56}),
    "nwell_wide": ("ring_cell_trial", {"kind": "pmos", "box_w": 1.97, "box_h": 1.11, "width": 1.04, "space": 0.59,
                                       "well": 0.78}),
    "array_thin": ("mim_array", {"unit_w": 25.8, "unit_l": 25.8, "dummy": 3.0, "pattern": "AB BA",
                                 "map": "A {CA 25.8} B {CB 25.8}", "tracks": "CA VSS CB", "ring": 0.30}),
}

# Extreme sizes that the generator tests draw
AT_LIMIT.update({
    "string_least": ("triode_string", {"w": 1.0, "l": 1.0, "units": 1}),
    "string_dummy_gap": ("triode_string", {"w": 20.0, "l": 4.34, "units": 2}),
    "pair_wide_dummy": ("diff_pair", {"kind": "pmos", "w": 10.0, "l": 6.0, "pattern": "ABBA"}),
    "mirror_nmos_least": ("cascode_mirror", {"kind": "nmos", "w": 1.0, "l": 0.45, "wc": 1.0, "lc": 0.45,
                                             "pattern": "ARA"}),
    "mirror_pmos_least": ("cascode_mirror", {"kind": "pmos", "w": 1.0, "l": 0.40, "wc": 1.0, "lc": 0.40,
                                             "pattern": "ARA"}),
    "mirror_plain": ("cascode_mirror", {"kind": "pmos", "w": 1.0, "l": 20.0, "wc": 0, "pattern": "TTNRCTT"}),
    "mirror_plain_gate": ("cascode_mirror", {"kind": "nmos", "w": 3.0, "l": 20.0, "wc": 0, "pattern": "FFEFF"}),
    "mirror_diode": ("cascode_mirror", {"kind": "pmos", "w": 1.0, "l": 16.0, "wc": 0, "pattern": "R"}),
    "mirror_inner_dummy": ("cascode_mirror", {"kind": "nmos", "w": 1.0, "l": 1.0, "wc": 1.5, "lc": 2.0,
                                              "pattern": "AXRB BRXA"}),
    "mirror_gate": ("cascode_mirror", {"kind": "nmos", "w": 1.0, "l": 1.0, "wc": 1.0, "lc": 1.0, "pattern": "ABBA"}),
    "mirror_ring_wide": ("cascode_mirror", {"kind": "pmos", "w": 1.0, "l": 1.0, "wc": 1.0, "lc": 1.0,
                                            "pattern": "ABRBA", "ring": 1.0, "space": 3.0, "gap": 1.0}),
})

# Rings narrower than 0.415 um around boxes of several sizes, whose corner contacts Magic puts on its own grid
for kind in ("nmos", "pmos"):
    for box in (5.98, 5.99, 6.0):
        for width in (0.32, 0.36, 0.40, 0.41):
            key = f"corner_{kind}_{round(box * 100)}_{round(width * 100)}"
            AT_LIMIT[key] = ("ring_cell_trial", {"kind": kind, "box_w": box, "box_h": box, "width": width, "space": 1.0})


RING_CELL_ORDER = ("kind", "box_w", "box_h", "width", "space", "well")


def tcl_arguments(procedure, parameters):
    """Tcl arguments of a case: ring_cell's in its positional order, the generators' as names and values."""
    if procedure == "ring_cell_trial":
        return " ".join(str(parameters[name]) for name in RING_CELL_ORDER if name in parameters)
    words = []
    for name, value in parameters.items():
        value = str(value)
        words.append(f"{name} {{{value}}}" if " " in value else f"{name} {value}")
    return " ".join(words)


# Schematics of the cells at the limits, for LVS

def micron(value):
    return f"{float(value):g}u"


def string_schematic(cell, p):
    units = int(p["units"])
    nets = ["A"] + [f"n{index}" for index in range(1, units)] + ["B"]
    lines = [f".subckt {cell} A B VC VSS"]
    for index in range(units):
        lines.append(f"XM{index + 1} {nets[index]} VC {nets[index + 1]} VSS sg13_hv_nmos "
                     f"w={micron(p['w'])} l={micron(p['l'])} ng=1 m=1")
    return lines + [".ends"]


def pair_schematic(cell, p):
    body = "NW" if p["kind"] == "pmos" else "VSS"
    fingers = p["pattern"].replace(" ", "").count("A")
    lines = [f".subckt {cell} GA GB DA DB S {body}"]
    for side in "AB":
        lines.append(f"XM{side} D{side} G{side} S {body} sg13_hv_{p['kind']} w={micron(fingers * p['w'])} "
                     f"l={micron(p['l'])} ng={fingers} m=1")
    return lines + [".ends"]


def mirror_schematic(cell, p):
    body = "NW" if p["kind"] == "pmos" else "VSS"
    letters = p["pattern"].replace(" ", "")
    outputs = sorted(set(letters) - {"R", "X"})
    reference = "R" in letters
    cascoded = float(p["wc"]) > 0
    gate = "REF" if reference else "G"
    ports = [gate] + (["MR"] if reference and cascoded else [])
    for letter in outputs:
        ports += [f"D{letter}", f"M{letter}"] if cascoded else [f"D{letter}"]
    ports += ["CG", "S", body] if cascoded else ["S", body]
    lines = [f".subckt {cell} {' '.join(ports)}"]
    device = f"sg13_hv_{p['kind']}"
    for letter in (["R"] if reference else []) + outputs:
        count = letters.count(letter)
        drain = "REF" if letter == "R" else f"D{letter}"
        bottom = f"M{letter}" if cascoded else drain
        if cascoded:
            lines.append(f"XM{letter}_cascode {drain} CG M{letter} {body} {device} w={micron(count * p['wc'])} "
                         f"l={micron(p['lc'])} ng={count} m=1")
        lines.append(f"XM{letter}_bottom {bottom} {gate} S {body} {device} w={micron(count * p['w'])} "
                     f"l={micron(p['l'])} ng={count} m=1")
    return lines + [".ends"]


def ring_schematic(cell, p):
    tie = "NW" if p["kind"] == "pmos" else "VSS"
    return [f".subckt {cell} D G S {tie}",
            f"XM1 D G S {tie} sg13_hv_{p['kind']} w=1u l=0.5u ng=1 m=1", ".ends"]


def array_schematic(cell, p):
    return [f".subckt {cell} CA_T CA_B CB_T CB_B VSS",
            "XCA CA_T CA_B cap_cmim w=25.8u l=25.8u m=2",
            "XCB CB_T CB_B cap_cmim w=25.8u l=25.8u m=2", ".ends"]


SCHEMATICS = {"triode_string": string_schematic, "diff_pair": pair_schematic, "cascode_mirror": mirror_schematic,
              "ring_cell_trial": ring_schematic, "mim_array": array_schematic}


# Drawing and sign-off

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Draw every case of this module in one Magic run."""
    cases = {key: (procedure, text) for key, (procedure, text, _) in REFUSED.items()}
    cases = {f"refused_{key}": value for key, value in cases.items()}
    for key, (procedure, parameters) in AT_LIMIT.items():
        cases[f"limit_{key}"] = (procedure, tcl_arguments(procedure, parameters))
    return magic.draw_all(tmp_path_factory.mktemp("limits"), cases, RING_PRELUDE)


@pytest.fixture(scope="module")
def signed(drawn):
    """Sign off DRC and LVS of every cell at a limit in one run, and return its report's items by check and cell."""
    folder = ROOT / "build/tests/generator_limits"
    folder.mkdir(parents=True, exist_ok=True)
    for path in folder.iterdir():
        path.unlink()
    cells = []
    for key, (procedure, parameters) in AT_LIMIT.items():
        cell = f"limit_{key}"
        if not drawn[cell].written:
            continue
        (folder / f"{cell}.gds").write_bytes(drawn[cell].gds.read_bytes())
        (folder / f"{cell}.spice").write_text("\n".join(SCHEMATICS[procedure](cell, parameters)) + "\n")
        cells.append(cell)
    assert cells, "no cell at a limit was drawn"
    relative = folder.relative_to(ROOT)
    config = folder / "generator_limits.toml"
    config.write_text(
        'include = "signoff/primitives.limits.toml"\n'
        'name = "generator_limits"\n'
        "[library]\n"
        f"cells = [{', '.join(f'{chr(34)}{cell}{chr(34)}' for cell in cells)}]\n"
        f'layout = "{relative}/{{cell}}.gds"\n'
        f'schematic = "{relative}/{{cell}}.spice"\n'
        'parasitics = "c"\n')
    print(f"signing off {len(cells)} cells at their limits (drc, lvs)", flush=True)
    result = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "drc,lvs"], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout[-3000:])
    report = ROOT / "build/signoff/generator_limits/report.json"
    assert report.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    checks = json.loads(report.read_text())["checks"]
    items = {}
    for check in ("drc", "lvs"):
        assert check in checks, f"the sign-off did not run {check}: {result.stdout[-2000:]}"
        for item in checks[check]["items"]:
            items.setdefault(check, {})[item["name"]] = (item["status"], item.get("text", ""))
    return items


@pytest.mark.parametrize("key", REFUSED)
def test_refused_past_the_limit(drawn, key):
    case = drawn[f"refused_{key}"]
    print(case.output.strip()[-600:])
    assert not case.written and not case.saved
    assert "generator error:" in case.output, case.output[-2000:]
    error = case.output.split("generator error:", 1)[1]
    for words in REFUSED[key][2]:
        assert words in error, error


@pytest.mark.parametrize("key", AT_LIMIT)
def test_drawn_at_the_limit(drawn, key):
    case = drawn[f"limit_{key}"]
    assert case.written, case.output[-2000:]
    assert "generator error" not in case.output


@pytest.mark.parametrize("key", AT_LIMIT)
def test_signed_off_at_the_limit(signed, key):
    cell = f"limit_{key}"
    for check in ("drc", "lvs"):
        status, text = signed[check].get(cell, ("missing", "no item"))
        print(f"{cell} {check}: {status} {text}")
        assert status == "pass", f"{cell} {check}: {status} {text}"


def test_arguments():
    assert tcl_arguments("diff_pair", {"w": 1.0, "pattern": "AB BA"}) == "w 1.0 pattern {AB BA}"
    assert tcl_arguments("ring_cell_trial", {"kind": "pmos", "box_w": 1, "box_h": 2, "width": 0.5, "space": 1,
                                             "well": 0.78}) == "pmos 1 2 0.5 1 0.78"


@pytest.mark.parametrize("pattern, wc, ports, counts", [
    ("ARRB BRRA", 1, "REF MR DA MA DB MB CG S VSS", {"R": 4, "A": 2, "B": 2}),
    ("ABCCBA CBXXBC ABCCBA", 1, "G DA MA DB MB DC MC CG S VSS", {"A": 4, "B": 6, "C": 6}),
    ("TTNRCTT", 0, "REF DC DN DT S VSS", {"R": 1, "C": 1, "N": 1, "T": 4}),
])
def test_mirror_schematic(pattern, wc, ports, counts):
    """The mirror schematic takes the generator's port order, with G where there is no reference, and one
    bottom device per letter with its unit count, and one cascode device in a cascoded mirror."""
    lines = mirror_schematic("cell", {"kind": "nmos", "w": 1.5, "l": 10, "wc": wc, "lc": 1, "pattern": pattern})
    assert lines[0].split()[2:] == ports.split()
    found = {line.split()[0]: int(re.search(r"ng=(\d+)", line)[1]) for line in lines[1:-1]}
    expected = {}
    for letter, count in counts.items():
        expected[f"XM{letter}_bottom"] = count
        if wc:
            expected[f"XM{letter}_cascode"] = count
    assert found == expected
    bottom = next(line for line in lines if line.startswith(f"XM{max(counts, key=counts.get)}_bottom"))
    assert f"w={1.5 * max(counts.values()):g}u l=10u" in bottom
