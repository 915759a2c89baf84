# Triode string generator in Magic

import re

import pytest

import guard
import magic


@pytest.fixture(scope="module")
def batch(request, tmp_path_factory):
    """Draw the strings of every test here in one Magic run."""
    return magic.draw_module(request, tmp_path_factory.mktemp("strings"),
                             lambda test, params: ("triode_string", params["arguments"]))


def draw(batch, arguments):
    """Look up one generator case and return (GDS written, output)."""
    drawn = batch["triode_string", arguments]
    return drawn.written, drawn.output


@pytest.mark.parametrize("arguments", [
    "w 1.0 l 1.0 units 1",
    "w 1.0 l 2.0 units 5",
])
def test_accepted_sizes(batch, arguments):
    written, output = draw(batch, arguments)
    assert written, output[-2000:]
    assert "generator error" not in output


@pytest.mark.parametrize("arguments, message", [
    ("w 0.995 l 2.0 units 5", "bad size"),
    ("w 1.0 l 0.995 units 5", "bad size"),
    ("w 1.0 l 2.0 units 0", "bad size"),
    ("w 1.0 l 2.0 units 2.5", "bad size"),
    ("w abc l 2.0 units 5", "w must be a number"),
    ("w 1.0 l 2.0 units", "name and value pairs"),
    ("w 1.0 l 2.0 widht 5", "unknown option 'widht'"),
])
def test_refused_sizes(batch, arguments, message):
    written, output = draw(batch, arguments)
    assert not written
    assert "generator error" in output and message in output, output[-2000:]


KLAYOUT_GAP = """
import pya
for gds in paths.split(","):
    try:
        layout = pya.Layout()
        layout.read(gds)
        top = layout.top_cell()
        metal1 = pya.Region(top.begin_shapes_rec(layout.find_layer(8, 0))).merged()
        polygons = sorted(metal1.each(), key=lambda polygon: polygon.area(), reverse=True)
        ring = pya.Region(polygons[0])
        rest = pya.Region()
        for polygon in polygons[1:]:
            rest.insert(polygon)
        distance = min(edge_pair.distance() for edge_pair in ring.separation_check(rest, 2000)) * layout.dbu
        print(f"gap {gds} = {distance:.4f}")
    except Exception as error:
        print(f"gap {gds} not measured: {error}")
"""


@pytest.fixture(scope="module")
def gaps(batch, tmp_path_factory):
    """Measure every written string in one KLayout run and return its output."""
    paths = [drawn.gds for drawn in batch.drawn.values() if not drawn.problem and drawn.written]
    script = tmp_path_factory.mktemp("gaps") / "gap.py"
    script.write_text(KLAYOUT_GAP)
    print(f"measuring the dummy gaps of {len(paths)} strings in one KLayout run", flush=True)
    result = guard.run(["klayout", "-b", "-r", str(script), "-rd", f"paths={','.join(str(path) for path in paths)}"],
                       f"KLayout on {script}", capture_output=True, text=True)
    return result.stdout + result.stderr


def dummy_gap(gaps, gds):
    """Least metal1 space from the ring and the dummies' straps to any other metal1, in um."""
    match = re.search(rf"^gap {re.escape(str(gds))} = ([0-9.]+)$", gaps, re.MULTILINE)
    assert match, gaps
    return float(match[1])


@pytest.mark.parametrize("arguments, gap", [
    ("w 20.0 l 10.0 units 12", 0.60),
    ("w 1.0 l 2.0 units 5", 0.40),
    ("w 20.0 l 4.3 units 2", 0.40),
    ("w 20.0 l 4.34 units 2", 0.60),
])
def test_dummy_gap_for_wide_straps(batch, gaps, arguments, gap):
    """The dummies move out to 0.6 um (M1.f) only where their strap is wider than 5 um."""
    written, output = draw(batch, arguments)
    assert written, output[-2000:]
    measured = dummy_gap(gaps, batch["triode_string", arguments].gds)
    print(f"{arguments}: dummy gap {measured:.3f} um")
    assert measured == pytest.approx(gap, abs=1e-3)
