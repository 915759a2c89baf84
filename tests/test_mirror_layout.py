# Cascode mirror generator in Magic

import re

import pytest

import magic


TRACK_TESTS = {"test_plain_rows_carry_their_own_tracks", "test_tracks_of_different_nets_are_apart",
               "test_gate_track_faces_the_source", "test_cascoded_halves_never_side_by_side"}
HALVES = "kind nmos w 1.5 l 10.0 wc 1.0 lc 1.0 pattern {ABABABA BABRBAB ABABABA}"


def case(test, params):
    """The procedure and arguments that a test draws."""
    if test == "test_cascoded_halves_never_side_by_side":
        return "track_trial", HALVES
    return ("track_trial" if test in TRACK_TESTS else "cascode_mirror"), params["arguments"]


@pytest.fixture(scope="module")
def batch(request, tmp_path_factory):
    """Draw the mirrors and track probes of every test here in one Magic run."""
    return magic.draw_module(request, tmp_path_factory.mktemp("mirrors"), case, TRACK_PRELUDE)


def draw(batch, arguments):
    """Look up one generator case and return (GDS written, files written, output)."""
    drawn = batch["cascode_mirror", arguments]
    return drawn.written, drawn.files, drawn.output


def units(batch, arguments):
    """Read the unit placements of the saved cell as {instance name: x} in Magic's internal units."""
    text = batch["cascode_mirror", arguments].mag.read_text()
    found = re.findall(r"^use \S+ +(\S+)\n(?:.*\n)*?transform 1 0 (-?\d+) 0 1 (-?\d+)$", text, re.MULTILINE)
    return {name: int(x) for name, x, _ in found}


def cascode_row(placed):
    """Return the letters of the cascode row from left to right, end dummies included."""
    row = sorted((x, name.split("_")[0]) for name, x in placed.items() if "_cascode_" in name)
    return "".join(letter for _, letter in row)


def ports(batch, arguments):
    """Read the port labels of the saved cell in port order as (name, layer)."""
    text = batch["cascode_mirror", arguments].mag.read_text()
    found = re.findall(r"^rlabel (\S+) .* (\S+)\nport (\d+) ", text, re.MULTILINE)
    return [(name, layer) for layer, name, _ in sorted(found, key=lambda item: int(item[2]))]


def drawn_ok(batch, arguments):
    written, _, output = draw(batch, arguments)
    assert written, output[-2000:]
    assert "generator error" not in output, output[-2000:]

    # Check that every port label sits on metal
    assert "Moving label" not in output, output[-2000:]


@pytest.mark.parametrize("arguments", [
    "kind nmos w 2.0 l 10.0 wc 2.0 lc 1.0 pattern {ARRB BRRA}",
    "kind pmos w 3.0 l 20.0 wc 2.5 lc 1.0 pattern {RAAR ARRA}",
    "kind nmos w 3.0 l 20.0 wc 1.0 lc 1.0 pattern {ABABABA BABRBAB ABABABA}",
], ids=["small", "medium", "large"])
def test_size_cells(batch, arguments):
    drawn_ok(batch, arguments)


@pytest.mark.parametrize("arguments", [
    "kind nmos w 1.0 l 0.45 wc 1.0 lc 0.45 pattern {ARA}",
    "kind pmos w 1.0 l 0.40 wc 1.0 lc 0.40 pattern {ARA}",
    "kind pmos w 1.0 l 20.0 wc 0 pattern {TTNRCTT}",
    "kind pmos w 1.0 l 16.0 wc 0 pattern {R}",
    "kind nmos w 1.0 l 1.0 wc 1.5 lc 2.0 pattern {AXRB BRXA}",
    "kind nmos w 1.0 l 1.0 wc 0 lc 0.1 pattern {AB}",
    "kind nmos w 1.0 l 1.0 wc 1.0 lc 1.0 pattern {ABRBA} ring 0.32 space 0.21",
    "kind pmos w 1.0 l 1.0 wc 1.0 lc 1.0 pattern {ABRBA} ring 1.0 space 3.0 gap 1.0",
], ids=["nmos_least", "pmos_least", "plain", "diode", "inner_dummy", "plain_ignores_lc", "ring_least", "ring_wide"])
def test_accepted_sizes(batch, arguments):
    drawn_ok(batch, arguments)


@pytest.mark.parametrize("arguments, expected", [
    ("kind nmos w 3.0 l 20.0 wc 1.0 lc 1.0 pattern {ABABABA BABRBAB ABABABA}",
     "REF MR DA MA DB MB CG S VSS"),
    ("kind pmos w 3.0 l 20.0 wc 2.5 lc 1.0 pattern {RAAR ARRA}", "REF MR DA MA CG S NW"),
    ("kind pmos w 1.0 l 20.0 wc 0 pattern {TTNRCTT}", "REF DC DN DT S NW"),
    ("kind nmos w 3.0 l 20.0 wc 0 pattern {FFEFF}", "G DE DF S VSS"),
    ("kind nmos w 1.0 l 1.0 wc 1.0 lc 1.0 pattern {ABBA}", "G DA MA DB MB CG S VSS"),
    ("kind pmos w 1.0 l 16.0 wc 0 pattern {R}", "REF S NW"),
], ids=["cascoded", "cascoded_pmos", "plain", "plain_without_reference", "cascoded_without_reference", "diode"])
def test_ports(batch, arguments, expected):
    drawn_ok(batch, arguments)
    found = ports(batch, arguments)
    print(f"ports: {' '.join(name for name, _ in found)}")
    assert [name for name, _ in found] == expected.split()
    body = found[-1]
    assert body[1] == "metal1"
    assert all(layer == "metal3" for _, layer in found[:-1])


@pytest.mark.parametrize("arguments, message", [
    ("pattern {ABBA BAA}", "rows of unequal length"),
    ("pattern {ABBA BAAB ABBAB}", "rows of unequal length"),
    ("pattern {ADRA}", "letter 'D'"),
    ("pattern {AGRA}", "letter 'G'"),
    ("pattern {AMRA}", "letter 'M'"),
    ("pattern {ASRA}", "letter 'S'"),
    ("pattern {aRa}", "letter 'a'"),
    ("pattern {A1RA}", "letter '1'"),
    ("pattern {XXXX}", "no output letter"),
    ("pattern {}", "empty pattern"),
    ("pattern {{}}", "empty pattern"),
    ("w abc", "w must be a number"),
    ("l 0.5x", "l must be a number"),
    ("wc {}", "wc must be a number"),
    ("lc one", "lc must be a number"),
    ("gap x", "gap must be a number"),
    ("kind nmos w 0.99", "below the minimum for sg13_hv_nmos"),
    ("kind pmos l 0.39", "below the minimum for sg13_hv_pmos"),
    ("kind nmos l 0.44", "below the minimum for sg13_hv_nmos"),
    ("wc 0.99", "cascode wc=0.99"),
    ("wc -1.0", "cascode wc=-1.0"),
    ("kind nmos lc 0.44", "cascode wc=1.0 lc=0.44"),
    ("kind pmos lc 0.39", "cascode wc=1.0 lc=0.39"),
    ("w 3.005", "w=3.005 is not a multiple of 0.01 um"),
    ("l 20.001", "l=20.001 is not a multiple of 0.01 um"),
    ("wc 1.005", "wc=1.005 is not a multiple of 0.01 um"),
    ("lc 1.005", "lc=1.005 is not a multiple of 0.01 um"),
    ("gap 0.39", "gap 0.39 is below 0.40 um"),
    ("ring 0.31", "ring 0.31 is below 0.32 um"),
    ("space 0.20", "below the ring minimum"),
    ("kind npn", "unknown device kind 'npn'"),
    ("width 5.0", "unknown option 'width'"),
    ("wc 1.0 pattern {ARB}", "letters A, B, R have odd counts"),
    ("wc 1.0 pattern {AABR}", "letters B, R have odd counts"),
    ("wc 1.0 pattern {AXRB BRXB}", "letters A, B have odd counts"),
    ("w", "name and value pairs"),
    ("w 3.0 l", "name and value pairs"),
], ids=["short_row", "long_row", "letter_d", "letter_g", "letter_m", "letter_s", "lower_case", "digit",
        "no_output", "empty", "empty_row", "w_text", "l_text", "wc_empty", "lc_text", "gap_text",
        "w_small", "l_small_pmos", "l_small_nmos", "wc_small", "wc_negative", "lc_small_nmos",
        "lc_small_pmos", "w_grid", "l_grid", "wc_grid", "lc_grid", "gap", "ring", "space", "kind",
        "option", "odd_three", "odd_two", "odd_two_with_dummy", "missing_value", "missing_last_value"])
def test_refused(batch, arguments, message):
    written, files, output = draw(batch, arguments)
    assert not written and not files, files
    assert "generator error: cascode_mirror" in output, output[-2000:]
    assert message in output, output[-2000:]


# Cascode row order

@pytest.mark.parametrize("arguments, expected", [
    ("kind nmos w 3.0 l 20.0 wc 1.0 lc 1.0 pattern {ABABABA BABRBAB ABABABA}", "ABABABABABRBABABABABA"),
    ("kind nmos w 2.0 l 10.0 wc 2.0 lc 1.0 pattern {ARRB BRRA}", "ABRRRRBA"),
    ("kind pmos w 3.0 l 20.0 wc 2.5 lc 1.0 pattern {RAAR ARRA}", "AARRRRAA"),
    ("kind nmos w 1.0 l 1.0 wc 1.5 lc 2.0 pattern {AXRB BRXA}", "ABRRBA"),
    ("kind nmos w 1.0 l 1.0 wc 1.0 lc 1.0 pattern {ABRRBAA}", "ABRARBA"),
    ("kind nmos w 1.0 l 1.0 wc 1.0 lc 1.0 pattern {AXRB BRRA}", "ABRRRBA"),
    ("kind nmos w 1.0 l 1.0 wc 1.0 lc 1.0 pattern {AAAB BAAA}", "ABAAAABA"),
    ("kind nmos w 1.0 l 1.0 wc 1.0 lc 1.0 pattern {ABBA}", "ABBA"),
    ("kind pmos w 1.0 l 1.0 wc 1.0 lc 1.0 pattern {R}", "R"),
], ids=["large", "small", "medium", "inner_dummy", "odd_output", "odd_dummy", "unequal", "no_reference",
       "reference_alone"])
def test_cascode_order(batch, arguments, expected):
    drawn_ok(batch, arguments)
    placed = units(batch, arguments)
    row = cascode_row(placed)
    print(f"cascode row: {row}")
    assert row == f"D{expected}D"
    assert row == row[::-1]

    # Check the letter counts against the bottom rows
    bottoms = [name[0] for name in placed if "_cascode_" not in name and name[0] not in "DX"]
    assert sorted(bottoms) == sorted(expected)


@pytest.mark.parametrize("arguments", [
    "kind nmos w 3.0 l 20.0 wc 1.0 lc 1.0 pattern {ABABABA BABRBAB ABABABA}",
    "kind nmos w 2.0 l 10.0 wc 2.0 lc 1.0 pattern {ARRB BRRA}",
    "kind pmos w 3.0 l 20.0 wc 2.5 lc 1.0 pattern {RAAR ARRA}",
    "kind nmos w 1.0 l 1.0 wc 1.0 lc 1.0 pattern {AAAB BAAA}",
    "kind nmos w 1.0 l 0.45 wc 1.0 lc 4.0 pattern {ABBA}",
], ids=["large", "small", "medium", "unequal", "cascode_row_wider"])
def test_cascode_row_centred(batch, arguments):
    drawn_ok(batch, arguments)
    placed = units(batch, arguments)
    bottom = [x for name, x in placed.items() if "_cascode_" not in name]
    centre = (min(bottom) + max(bottom)) / 2

    # Check that every letter's cascodes share the centre of the bottom rows
    letters = {name.split("_")[0] for name in placed if "_cascode_" in name} - {"D"}
    for letter in sorted(letters):
        xs = [x for name, x in placed.items() if name.startswith(f"{letter}_cascode_")]
        mean = sum(xs) / len(xs)
        print(f"{letter}: {len(xs)} cascodes about {mean:.1f}, bottom rows about {centre:.1f}")
        assert abs(mean - centre) <= 1, (letter, mean, centre)


# Channel tracks

TRACK_PRELUDE = """
proc nipra::track_trial {cellname args} {
    nipra::cascode_mirror $cellname {*}$args
    load $cellname
    units microns
    select top cell
    lassign [box values] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2.0 + 0.30}]
    set inside 0
    for {set y $y0} {$y < $y1} {set y [expr {$y + 0.05}]} {
        box values $x $y [expr {$x + 0.01}] [expr {$y + 0.01}]
        select clear
        select area metal2
        set on [expr {"metal2" in [lindex [what -list] 0]}]
        if {$on && !$inside} {
            set start $y
        }
        if {!$on && $inside} {
            set middle [expr {($start + $y) / 2.0}]
            box values $x $middle [expr {$x + 0.01}] [expr {$middle + 0.01}]
            select clear
            select area metal2
            puts [format "track: %.2f %.2f %s" $start $y [getnode]]
        }
        set inside $on
    }
    select clear
}
"""


def tracks(batch, arguments):
    """Look up a drawn mirror's metal2 tracks across the middle column, bottom to top, as (low, high, net)."""
    output = batch["track_trial", arguments].output
    found = [(float(low), float(high), net)
             for low, high, net in re.findall(r"^track: ([\d.]+) ([\d.]+) (\S+)$", output, re.M)]
    assert found, output[-2000:]

    # Merge pieces of one net that lie next to each other, such as a via landing
    merged = [found[0]]
    for low, high, net in found[1:]:
        if net == merged[-1][2]:
            merged[-1] = (merged[-1][0], high, net)
        else:
            merged.append((low, high, net))
    print("tracks: " + " ".join(net for _, _, net in merged))
    return merged


@pytest.mark.parametrize("arguments, expected", [
    ("kind nmos w 1.5 l 10.0 wc 0 pattern {FFFFF FFEFF}", "G DE DF S G DF S"),
    ("kind pmos w 1.0 l 20.0 wc 0 pattern {TTTTTT TNRXCT TTTTTT}",
     "REF DT S REF DC DT REF DN S REF DT S"),
    ("kind pmos w 1.0 l 16.0 wc 0 pattern {R}", "REF S"),
    ("kind nmos w 1.0 l 1.0 wc 0 pattern {AB BA}", "G DA DB S G DA DB S"),
], ids=["follower_sink", "bias", "diode", "two_outputs"])
def test_plain_rows_carry_their_own_tracks(batch, arguments, expected):
    found = tracks(batch, arguments)
    assert [net for _, _, net in found] == expected.split()


@pytest.mark.parametrize("arguments", [
    "kind nmos w 1.5 l 10.0 wc 0 pattern {FFFFF FFEFF}",
    "kind pmos w 1.0 l 20.0 wc 0 pattern {TTTTTT TNRXCT TTTTTT}",
    "kind nmos w 1.0 l 1.0 wc 0 pattern {AB BA}",
    "kind nmos w 1.5 l 10.0 wc 1.0 lc 1.0 pattern {ABABABA BABRBAB ABABABA}",
], ids=["follower_sink", "bias", "two_outputs", "sinks"])
def test_tracks_of_different_nets_are_apart(batch, arguments):
    found = tracks(batch, arguments)
    for (_, high, net), (low, _, other) in zip(found, found[1:]):
        if net != other:
            assert low - high >= 1.0 - 0.05, (net, other, high, low)


@pytest.mark.parametrize("arguments", [
    "kind nmos w 1.5 l 10.0 wc 0 pattern {FFFFF FFEFF}",
    "kind nmos w 1.0 l 1.0 wc 0 pattern {AB BA AB}",
], ids=["follower_sink", "three_rows"])
def test_gate_track_faces_the_source(batch, arguments):
    found = [net for _, _, net in tracks(batch, arguments)]
    below = [found[index - 1] for index, net in enumerate(found) if net == "G" and index > 0]
    assert below and set(below) == {"S"}, found


def test_cascoded_halves_never_side_by_side(batch):
    found = [net for _, _, net in tracks(batch, HALVES)]
    bottom = found[:found.index("DA")]
    assert bottom[:13] == "REF MB S MA REF MA MR S MB REF MB S MA".split(), found
    for net, other in zip(bottom, bottom[1:]):
        assert {net, other} != {"MA", "MB"}, found


@pytest.mark.parametrize("arguments", [
    "kind nmos w 1.5 l 10.0 wc 1.0 lc 1.0 pattern {ABABABA BABRBAB ABABABA}",
    "kind pmos w 1.0 l 20.0 wc 0 pattern {TTTTTT TNRXCT TTTTTT}",
    "kind nmos w 1.0 l 1.0 wc 0 pattern {ABAB BRXA ABAB BABA}",
], ids=["sinks", "bias", "four_rows"])
def test_rows_keep_one_pitch(batch, arguments):
    drawn_ok(batch, arguments)
    text = batch["cascode_mirror", arguments].mag.read_text()
    found = re.findall(r"^use \S+ +(\S+)\n(?:.*\n)*?transform 1 0 -?\d+ 0 1 (-?\d+)$", text, re.MULTILINE)
    rows = sorted({int(y) for name, y in found if "_cascode_" not in name})
    steps = {upper - lower for lower, upper in zip(rows, rows[1:])}
    print(f"bottom rows at {rows}")
    assert len(rows) == len(arguments.split("{")[1].split()) and len(steps) == 1, rows
